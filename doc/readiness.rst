Readiness after power-up
========================

The receiver's bias currents settle within about 0.1 us of a supply ramp
(``startup`` bench), but the rectifier does not. Its signal and replica
gates sit on coupling networks of about 20 kohm and 10 pF, which charge
behind the bias. After a 100 ns ramp ``rect - ref`` rose to about +178 mV
and took microseconds to come down to its idle level (+95 mV at 1 us
against +44 mV settled at tt). Until it has settled, the first carrier
must pull it further through the threshold, and the rising output edge
comes late. This record gives the time after a power-up from which a PWM
edge is recovered with its settled delay.

Bench
-----

``make readiness`` runs ``benches/readiness.spice`` through
``records/readiness.toml`` at the five corners. The deck drives ``rx_top``
(core extracted, ``rx_bias`` schematic) through the coupler from the three
TX coils, each end through 10 ohm, with a 1 us burst of the carrier at
1.985 GHz. The burst's envelope rises in 3 ns and falls in 1.5 ns, as the
oscillator does, and its level is set so that the carrier at the RX coil
ends is 50 mV peak, below the carrier of every corner in the ``carrier``
bench (51.3 to 64.3 mV). ``out`` drives a kit inverter.

``vdd`` ramps from 0 V to the corner's supply in 100 ns through 0.5 ohm,
with every node at 0 V at the start (``uic``), and the burst starts
``burst_us`` after the end of the ramp. At ff, where ``vdd`` is 1.32 V, the
ramp passes 1.08 V 18 ns before its end. The settled case
(``power_up=0``) starts from the operating point with the burst at 1.1 us.
The delays run from the envelope's half-amplitude times to the crossings
of ``out`` through half of ``vdd``, so they leave out the TX start.

``benches/readiness_measure.ctl`` reads the delays and counts every output
edge. One rise from the burst's start to its fall and one fall after it
are expected, and every other edge in or after the burst is counted in
``burst_edge_errors``. Edges before the burst are counted apart, in
``edges_before_burst``, with the time of the last one.
``tests/measure_test.sh`` checks the script on known waveforms.

The receiver is ready at a burst time when both of its delays lie within
1 ns of the settled ones and the burst gives no wrong edge.

Results
-------

Runs ``readiness`` and ``readiness_settled`` (``make readiness``), with
the bursts at 0.5, 1, 1.5, 2, 2.5, 3, 4 and 5 us after the ramp. Each cell
gives the rising and falling delay in ns. Every burst gave exactly one
rising and one falling edge.

.. list-table::
   :header-rows: 1

   * - Burst after the ramp
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 0.5 us
     - 231.82 / 18.83
     - 669.20 / 14.97
     - 183.77 / 21.26
     - 114.25 / 17.82
     - 17.99 / 19.14
   * - 1 us
     - 19.36 / 20.28
     - 187.18 / 19.65
     - 23.59 / 23.65
     - 12.77 / 18.04
     - 12.03 / 19.40
   * - 1.5 us
     - 12.62 / 20.92
     - 21.41 / 21.34
     - 15.99 / 24.75
     - 10.00 / 18.23
     - 11.18 / 19.46
   * - 2 us
     - 11.46 / 21.16
     - 14.79 / 22.15
     - 14.20 / 25.11
     - 9.56 / 18.27
     - 11.03 / 19.48
   * - 2.5 us
     - 11.19 / 21.21
     - 13.22 / 22.53
     - 13.65 / 25.23
     - 9.48 / 18.29
     - 11.00 / 19.48
   * - 3 us
     - 11.12 / 21.23
     - 12.73 / 22.65
     - 13.48 / 25.28
     - 9.46 / 18.28
     - 11.00 / 19.48
   * - 5 us
     - 11.10 / 21.24
     - 12.49 / 22.73
     - 13.40 / 25.30
     - 9.46 / 18.28
     - 11.00 / 19.48
   * - Settled
     - 11.10 / 21.23
     - 12.48 / 22.73
     - 13.40 / 25.30
     - 9.46 / 18.28
     - 11.00 / 19.47
   * - Ready from
     - 2 us
     - 2.5 us
     - 2 us
     - 1.5 us
     - 1.5 us

The rows at 4 us lie within 0.05 ns of the settled delays at every corner
and are left out of the table. The receiver is ready 1.5 to 2.5 us after
the ramp, latest at ss_cold, where a burst at 2 us still rises 2.3 ns late.
These times are the first burst times of the run that pass, so the true
readiness lies up to 0.5 us earlier.

Before that, the rising edge is late and the falling edge early, so the
first output pulse is short. A burst 1 us after the ramp rose 174.7 ns
late and fell 3.1 ns early at ss_cold, which cuts a 1 us pulse by 178 ns
(8.9 points of duty error at 500 kHz). At 0.5 us it rose 105 to 657 ns late
at every corner but ff_hot. The carrier at the coil ends read up to 55 mV
in the first microsecond against 50 mV settled, while the rectifier was
still settling.

The delays above leave out the TX start, 1.91 to 6.70 ns from the PWM edge
to half the carrier (``carrier`` bench, CI run on commit 93e9158). Adding it
as an estimate, the rising edge is within the 40 ns limit of the
specification from 0.5 us after the ramp at ff_hot, from 1 us at tt, ss_hot
and ff_cold, and from 1.5 us at ss_cold.

Output pulses during the power-up
---------------------------------

With no carrier, ``out`` crosses half of ``vdd`` during the power-up at
three corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Edges before the burst
     - Last of them, from the start of the ramp (ns)
   * - tt
     - 2
     - 68.8
   * - ss_cold
     - 2
     - 162.6
   * - ss_hot
     - 0
     -
   * - ff_cold
     - 4
     - 131.0
   * - ff_hot
     - 0
     -

At tt a pulse of about 6 ns reaches 0.64 V while ``vdd`` is still
ramping through 0.8 V. At ss_cold a full-swing pulse of 32 ns starts 30 ns
after ``vdd`` has reached 1.08 V. At ff_cold one pulse follows the ramp
from 0.77 to 1.11 V of ``vdd``, and a full-swing pulse of 23 ns follows
once ``vdd`` has reached 1.32 V. These were read on the waveforms of the
runs with the burst at 1 us, rerun with their nodes written out from an
earlier sweep whose pacing window ended 12 ns after the burst, which gave
the same edges before the burst. Each comes
while ``rect - ref`` is still within 1.2 mV of zero, so the comparator has no
input to decide on. Holding ``out`` low through the power-up is the task of
the supply monitor (R22 and R42 in ``doc/design_review.rst``), which is
not built yet.

Integration step
----------------

The deck paces its step to about 52 ps from 2 ns before the burst to
40 ns after it, as the ``link`` bench does. Runs ``readiness_25p`` and
``readiness_25p_settled`` repeat the bursts at 1, 2 and 3 us and the
settled case at tt and ss_cold with a 25 ps maximum step (corners
``tt_step_25p`` and ``ss_cold_step_25p`` of ``records/readiness.toml``).
They were made while the pacing window still ended 12 ns after the burst,
which a 25 ps maximum step makes moot. Each delay's difference from its
settled value agrees within 0.1 ns with the paced runs at 2 and 3 us, and
the same bursts pass and fail at both steps. The falling delays themselves
read about 0.45 ns earlier at 25 ps. The one large change is the rising
edge 1 us after the ramp at ss_cold, 209.1 ns at 25 ps against 187.2 ns
paced: there ``rect - ref`` crosses the threshold slowly, so a small change
of the carrier moves the edge far. Both are far beyond the 40 ns limit.

.. code-block:: sh

   signoff sim records/readiness.toml readiness --corner tt_step_25p,ss_cold_step_25p \
     --at burst_us=1,2,3 -j 3 --out build/signoff/readiness_25p
   signoff sim records/readiness.toml readiness --corner tt_step_25p,ss_cold_step_25p \
     --at power_up=0 -j 2 --out build/signoff/readiness_25p_settled
