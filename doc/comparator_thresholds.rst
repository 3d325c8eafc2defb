Comparator thresholds
=====================

The receiver's comparator (``spice/rx_comparator.spice``) follows the
rectifier and compares its ``rect`` and ``ref`` outputs. A preamplifier
with rppd loads drives a stage with cross-coupled PMOS loads, which is
meant to give the comparator its hysteresis, and a CMOS output stage
follows. The output is high while ``rect`` lies below ``ref``. Its two
thresholds are given here as delta = v(ref) - v(rect) at the comparator's
own inputs, in mV. The rising threshold is where the output goes high as
delta rises, and the falling threshold where it goes low as delta falls.
The receiver's threshold is untrimmed, so the comparator's offset must stay
at most 0.5% of the rectifier's load drop.

Bench
-----

``benches/comparator_dc.spice``, the ``hysteresis`` bench, builds the
receiver path as ``rx_top`` does: ``rx_rectifier`` feeding
``rx_comparator``, both biased by ``rx_bias``, the RX coil with its tuning
capacitor and wire loads, the three TX coils driven in phase through
10 ohm, and the output loaded by a kit inverter and 50 fF. The comparator's
``decision`` outputs switch the rectifier's replica split, so the
hysteresis is made in the rectifier and can only be seen with both blocks
in the loop. One source, the shift, is placed in series between ``rect``
and the comparator's input, so the rectifier sets the common mode and the
source impedance that the comparator sees. A negative shift lowers the
comparator's input as a carrier lowers ``rect``.

The bench takes the rectifier and comparator from their schematics,
although the other receiver benches simulate the drawn core. The core is
extracted with capacitance only, so its DC behaviour is that of the
schematic.

The trips are read on a transient ramp of the shift, not on DC sweeps. On
DC steps of 0.1 mV and less the falling trip follows an equilibrium in
which the comparator's middle stage half opens the split and kick
switches, and their leak lowers the rectifier bias. The circuit leaves
that equilibrium in transient, so the DC sweeps put the falling trip tens
of mV late, by an amount that depended on the step. A coarse DC sweep in
0.5 mV steps only places the ramp. The ramp runs from idle down past the
rising trip and back to idle at 50 mV/us, and at 2 mV/us over 2 mV on
either side of each expected trip, with a 0.5 ns time step. At 1 ns and
2 ns the output rang through half of ``vdd`` at some falling edges.

``benches/comparator_dc_measure.ctl`` reads each trip as the shift where
the output crosses half of ``vdd``. The comparator's own thresholds are
delta = v(ref) - v(rect_in) on the branch ahead of each edge, read 20 ns
before the crossing, because the split moves ``ref`` within a few ns of
the edge. Thresholds within 0.05 mV of each other are given as their mean,
because the comparator's delay on the ramp moves them apart by up to that
much.

The deck also estimates the noise of ``rect - ref`` with ``.noise`` at
idle, from 1 kHz to 10 GHz. ngspice devices make no noise in transient, so
this is a small-signal figure. The same run checks that a lone rppd gives
4kTR within 2% from 100 kHz to 1 MHz, since a silent resistor model or the
KLU solver would make the noise read low.

Last, ``rect - ref`` is settled with a 10 mV carrier from 8 to 305 ns and a
40 mV carrier from 308 to 1010 ns at the loaded rectifier input, each
averaged over the last 20 carrier periods of its stretch. The drive for
each level is set as in ``rx_mismatch``, from the AC transfer at the
carrier and a short RMS correction run. The 40 mV level still moves by a
few tenths of a mV per 100 ns at the end of its stretch.

The bench prints the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Failing value
   * - ``trip_rise_mv``
     - Shift at which the output rises
     - 1000
   * - ``trip_fall_mv``
     - Shift at which the output falls
     - 1000
   * - ``hysteresis_mv``
     - ``trip_fall_mv`` minus ``trip_rise_mv``
     - -1000
   * - ``cmp_up_mv``
     - Rising threshold, delta at which the output goes high
     - 1000
   * - ``cmp_dn_mv``
     - Falling threshold, delta at which the output goes low
     - 1000
   * - ``cmp_hysteresis_mv``
     - ``cmp_up_mv`` minus ``cmp_dn_mv``
     - 1000
   * - ``cmp_offset_mv``
     - Midpoint of the two thresholds
     - 1000
   * - ``noise_rms_mv``
     - RMS noise of ``rect - ref`` at idle
     - -1000
   * - ``carrier_10mv_peak_mv``, ``carrier_40mv_peak_mv``
     - Carrier peaks at the rectifier input, sqrt(2) times their RMS
     - -1000
   * - ``level10_mv``
     - ``rect - ref`` at 10 mV, output low
     - -1000
   * - ``level40_mv``
     - ``rect - ref`` at 40 mV, output high
     - 1000
   * - ``span_mv``
     - ``level10_mv`` minus ``level40_mv``
     - -1000
   * - ``hysteresis_noise_ratio``
     - ``hysteresis_mv`` over ``noise_rms_mv``
     - -1000
   * - ``hysteresis_span_share``
     - ``hysteresis_mv`` over ``span_mv``
     - -1000
   * - ``rect_load_drop_mv``
     - Drop across the rectifier's ``rect`` load at idle, vdd - v(rect)
     -

The trip and threshold figures fail if either sweep cannot be read, does
not run from one output level to the other in the expected direction,
crosses half of ``vdd`` more than once, crosses where the shift moves by
more than 5 mV/us, or crosses within 20 ns of its start. The noise fails
unless the rppd check passes and the output is low at idle. A level fails
if its carrier is more than 5% off or the output is in the wrong state
over its stretch (low throughout the 10 mV stretch, high from 100 ns into
the 40 mV stretch on). A figure that must be positive fails as -1000,
which fails a lower limit and, by its sign, a lone upper one. The two
ratios fail if any of their inputs failed. ``tests/measure_test.sh`` runs
each control file on the known cases in ``tests/cases/comparator_dc_*``.

Results
-------

The records below were made with the DC sweeps of earlier commits, before
commit eb2490b switched the replica split from the comparator.
You can repeat the record with::

   make comparator-thresholds

which runs ``signoff sim records/comparator.toml comparator_dc --corner
ss_cold``, then the same with ``--samples 40 -j 2``. The two tables come
from that target run on commit b16989b. There the two thresholds differed
by less than 1e-6 mV in every run, which is rounding. From commit b2468ec
on they are merged as described above, and a nominal run on that commit
read the same thresholds at ss_cold with a hysteresis of exactly 0.

.. list-table:: ss_cold, nominal (``signoff sim records/comparator.toml comparator_dc --corner ss_cold``)
   :header-rows: 1

   * - Figure
     - Value
   * - Rising threshold
     - 0.177 mV
   * - Falling threshold
     - 0.177 mV
   * - Hysteresis
     - 0.000 mV
   * - Offset
     - 0.177 mV
   * - Rectifier load drop
     - 210.2 mV

.. list-table:: ss_cold, 40 mismatch samples (``... --corner ss_cold --samples 40 -j 2``)
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
   * - Offset (mV)
     - 0.52
     - 1.32
     - -3.63 (sample 7)
     - 2.91 (sample 5)
   * - Hysteresis (mV)
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - Rectifier load drop (mV)
     - 210.8
     - 2.0
     - 205.0 (sample 25)
     - 215.4 (sample 14)

In every sample the rising and falling thresholds are equal, so each
threshold row would repeat the offset row.

At ss_cold the output switches from 0 to 1.08 V within one 5 uV step and
at the same delta in both directions. Neither the nominal run nor any of
the 40 samples shows hysteresis larger than the 5 uV step of the sweep.
The same holds at the other locked corners. Nominal runs of the bench as
committed in f3549e8 (``signoff sim records/comparator.toml comparator_dc
--corner tt``, then ``--corner ss_cold,ss_hot,ff_cold,ff_hot -j 2``) read
offsets of 0.241 mV at tt, 0.258 mV at ss_hot, 0.205 mV at ff_cold and
0.312 mV at ff_hot, each with zero hysteresis, and the same 0.177 mV at
ss_cold.

The comparator therefore acts in DC as a plain comparator of high gain,
and the comment in ``spice/rx_comparator.spice`` that gives 0.24 to
0.32 mV of hysteresis does not hold. The cross-coupled loads are 12% wider
than the diode loads. In copies of the tt deck, loads 5 um wide gave
±0.18 mV of hysteresis and loads 5.5 um wide ±1.9 mV.

Mismatch budget
---------------

The budget allows a comparator offset of 0.5% of the load drop, which is
1.05 mV at the nominal 210.2 mV. The comparator misses it.

- The sigma of the offset over the 40 samples is 1.32 mV, 0.63% of the
  mean load drop.
- 20 of the 40 samples have an offset of more than 0.5% of their own load
  drop.
- The worst sample (sample 7) is 3.63 mV off, 1.74% of its drop.

The locked mismatch rows, which hold the whole receiver's margins, still
pass at ss_cold (``doc/mismatch.rst``). There is no hysteresis to budget
against the 3.5 sigma of the offset (4.6 mV).
