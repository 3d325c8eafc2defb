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

``benches/comparator_dc.spice`` builds the receiver path as the core does:
``rx_rectifier`` feeding ``rx_comparator``, both biased by ``rx_bias``, the
rectifier inputs grounded through the RX coil, and the output loaded by a
kit inverter and 50 fF. One DC source is placed in series between the
rectifier's ``rect`` output and the comparator's input, so the rectifier
sets the common mode and the source impedance that the comparator sees.
The source is swept with ``.dc`` over 30 mV either side of the idle point
in 5 uV steps, once so that delta rises and once so that it falls.
``benches/comparator_dc_measure.ctl`` reads each threshold where the output
crosses half of ``vdd``, with linear interpolation between the two points
on either side. The sweep cannot resolve hysteresis below its step, so two
thresholds read between the same two points are both given as their mean.

The bench takes the rectifier and comparator from their schematics,
although the other receiver benches simulate the drawn core. The core is extracted
with capacitance only, so its DC behaviour is that of the schematic.

Each DC point starts from the solution of the one before, so the sweep
carries the latch state along. This was checked on a copy of the tt deck
with the cross-coupled loads widened from 4.5 to 6 um, which gave ±3.8 mV
of hysteresis in the DC sweeps and ±3.9 mV on a slow transient ramp up and
down. With the design's loads, a ramp of 7 mV in 20 us each way at tt put
the two thresholds at 0.245 and 0.235 mV, where the DC sweeps read
0.241 mV for both. The 10 uV between the transient's thresholds is the
comparator's delay on the ramp.

The bench prints the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``cmp_up_mv``
     - Rising threshold, delta at which the output goes high
   * - ``cmp_dn_mv``
     - Falling threshold, delta at which the output goes low
   * - ``cmp_hysteresis_mv``
     - ``cmp_up_mv`` minus ``cmp_dn_mv``
   * - ``cmp_offset_mv``
     - Midpoint of the two thresholds
   * - ``rect_load_drop_mv``
     - Drop across the rectifier's ``rect`` load at idle, vdd - v(rect)

If either sweep cannot be read, does not run from one output level to the
other in the expected direction, or crosses half of ``vdd`` more than once,
the four comparator figures read 1000. ``tests/measure_test.sh`` runs the
measurement on the known sweeps in ``tests/cases/comparator_dc_measure_*``.

Results
-------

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
