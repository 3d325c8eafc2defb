Receiver mismatch records
=========================

The receiver's threshold is untrimmed, so its margins are set by the random
offset of the rectifier's signal and replica pairs and of the comparator.
The ``rx_mismatch`` bench drives the receiver through the coupler with three
40 mV bursts, three 10 mV bursts and a slow sweep, all at the loaded
rectifier input, and prints two margins: how far the weakest 40 mV burst
lies beyond the comparator's trip point, and how far the idle and 10 mV
levels stay short of it. Both must be positive. The trip point is read on
the moving sweep, which lags the static trip by 0.5 to 2 mV, so
``margin_10mv_mv`` reads that much high.

The specification's rows hold 40 samples at ss_cold. The two records below
are longer runs, kept out of CI for their run time. You can repeat them with
``make mismatch-100`` and ``make mismatch-hot``.

Results
-------

Both records were run on commit 0e9c863 with the receiver core simulated
from its schematic, which carries no wire loads. Since then the link and
mismatch benches simulate the extracted core, so a new run of the targets
reads the drawn core.

.. list-table::
   :header-rows: 1

   * - Record
     - Samples failing
     - 40 mV margin, mean / sigma / least (mV)
     - 10 mV margin, mean / sigma / least (mV)
   * - ``make mismatch-100`` (ss_cold, 100 samples)
     - 0
     - 10.14 / 2.48 / 3.36 (sample 64)
     - 9.85 / 2.47 / 2.79 (sample 91)
   * - The first 40 of those samples (the seeds of the locked rows)
     - 0
     - 9.84 / 2.20 / 3.78 (sample 35)
     - 10.15 / 2.18 / 6.15 (sample 5)
   * - ``make mismatch-hot`` (ss_hot, 40 samples)
     - 2
     - 3.68 / 2.05 / -1.92
     - 4.23 / 2.04 / 0.34

The 40 samples of the locked rows were run again on the extracted core with
``signoff sim signoff/ascent_bridge.toml rx_mismatch --corner ss_cold
--samples 40 -j 3`` on commit 15d0dff. None failed. The 40 mV margin had a
mean of 8.84 mV, a sigma of 2.90 mV and a least value of 1.83 mV (sample 3),
and the 10 mV margin 10.13, 2.96 and 5.15 mV (sample 14). The wiring moves
the 40 mV margin down by about 1 mV and widens both spreads.

At ss_cold the two margins are balanced, with means 3.9 to 4.1 sigma from
zero. At ss_hot they are 1.8 to 2.1 sigma from zero, and two samples fail:
sample 39 misses all three 40 mV bursts, and sample 26 toggles six times at
10 mV. The receiver delays of the 38 samples that decode reach 26.7 ns on
the rising edge and 20.6 ns on the falling edge. The specification holds
mismatch at ss_cold only, so no row fails, but the hot corner has no margin
for mismatch and is listed as open in ``doc/design_notes.rst``.
