Chatter record
==============

A carrier that passes slowly through the receiver's threshold, with noise on
``rect - ref``, is where a receiver without hysteresis gives extra output
edges. Each one would be a switching event of the GaN gate driver. This
record runs ``benches/chatter.spice`` with ``make chatter``: the schematic
rectifier and comparator, wired as in ``rx_top`` and driven through the
coupler, with the carrier at the loaded rectifier input held at 40 mV,
ramped down to 10 mV over 1 us, held, and ramped back up to 40 mV over
1 us. Ten such ramps (draws) follow each other in one transient at tt and
at ss_hot.

ngspice's devices make no noise in transient, so two seeded ``trrandom``
current sources, one into ``rect`` and one into ``ref``, stand in for it.
The deck first reads the rms noise of ``rect - ref`` at idle by ``.noise``
from 1 kHz to 10 GHz, then sizes the two currents on a 1 us run with the
carrier off so that ``rect - ref`` carries that rms. The noise is therefore
an estimate from ``.noise``. It steps every 0.9731 ns, so its spectrum
reaches well past the 30 to 40 MHz envelope pole that shapes the circuit's
own noise.

In every draw the output must fall once on the ramp down and rise once on
the ramp up. ``benches/chatter_count.ctl`` counts every other edge in each
draw as extra, and ``tests/measure_test.sh`` checks it on known waveforms.

Results
-------

Run ``chatter`` (``make chatter``) on commit 7e564c1, schematic core:

.. list-table::
   :header-rows: 1

   * - Corner
     - rms noise of ``rect - ref`` (mV)
     - Extra edges in each of the 10 draws
     - Extra edges in all
   * - tt
     - 0.371
     - 0 0 0 0 0 0 0 0 0 0
     - 0
   * - ss_hot
     - 0.367
     - 0 0 0 0 0 0 0 0 0 0
     - 0

The receiver's hysteresis at these corners is 11.1 mV (tt) and 6.5 mV
(ss_hot) of ``rect - ref``, 30 and 18 times the rms noise (``hysteresis``
bench in the CI run). Before the split was switched, the same kind of ramp
with noise of this size gave 2 to 6 extra edges at tt and at ss_hot.

The first two attempts at this run, on the receiver before its keepers
were matched to the gate resistors, stopped at 18.02 us on a timestep too
small, under the trapezoidal rule and under gear, where a repeated corner
of the envelope falls on a 1 ns noise grid. The second, under gear, had
counted seven draws at each corner without an extra edge.
