Receiver mismatch records
=========================

The receiver's threshold is untrimmed, so its margins are set by the random
offsets of the rectifier's signal and replica pairs, of its loads and of the
comparator. The ``rx_mismatch`` bench drives the receiver through the
coupler with one 40 mV burst, one 10 mV burst and a ramp of the carrier
from 10 mV to 45 mV and back, all at the loaded rectifier input, and reads
the following in every sample:

* the rising trip, ``rect - ref`` averaged over the nanosecond that ends
  0.5 ns before the output rises on the ramp up, and the falling trip, the
  same before the output falls on the ramp down;
* the split's step, the change of ``rect - ref`` across each of those edges
  with the ramp's own slope taken out (``hysteresis_mv`` is the mean of the
  two steps);
* ``margin_40mv_mv``, how far the 40 mV level lies beyond the rising trip,
  and ``margin_10mv_mv``, how far the lower of the idle and 10 mV levels
  stays short of the falling trip (``margin_idle_mv`` is the idle level
  alone).

All margins are in mV of ``rect - ref`` and must be positive. Every level
and trip is brought to the output-low state of the split before it is
compared, so both margins are net of the hysteresis: the 40 mV level is read
with the output high and gets the rising step back, and the falling trip is
read with the output high and gets the falling step added. Each trip is
read late on the moving ramp by the comparator's delay, so both margins read
about 2 to 4 mV low at ss_hot.

The specification's rows hold 40 samples at ss_cold, which run in CI. The
40 samples at ss_hot are a record, kept out of CI for their run time. You
can repeat it with ``make mismatch-hot``.

Offset and noise budget
-----------------------

The budget below is in mV of ``rect - ref``, one sigma, at ss_hot, where
the response is smallest. Each line comes from 20 samples of the schematic
core with the kit's mismatch turned off (``mm_ok=0``) on every device but
the group named, on the receiver of commit 22f1975, whose keepers were
114 kohm (scratch runs of ``rx_mismatch``, MOS, resistor and capacitor
mismatch). The budget at ss_cold was not broken down this way.

.. list-table::
   :header-rows: 1

   * - Contributor
     - 40 mV margin
     - 10 mV margin
   * - Signal and replica pairs (four 256 um^2 devices)
     - 1.24
     - 1.12
   * - Loads (two 20 kohm rppd)
     - 0.65
     - 0.57
   * - Comparator (input pair, decision stage, loads, output stage)
     - 1.99
     - 1.82
   * - Sum of the three, root of the sum of squares
     - 2.43
     - 2.21
   * - All devices, extracted core, 40 samples (below)
     - 2.52
     - 1.78

The comparator is the largest term, because its decision stage and loads
are devices of 1 to 2 um^2 behind a preamplifier gain of about 3. The three
terms account for the whole spread of the extracted run within the
accuracy of 20 samples (about 16% on a sigma). The rms noise of ``rect - ref`` from ``.noise`` at
idle is 0.34 to 0.40 mV over the corners (``hysteresis`` bench), small
against these offsets.

Without mismatch the split's step is 6.5 to 18 mV of ``rect - ref`` over
the corners (``hysteresis`` bench) and the span between the 10 mV and 40 mV
responses is 46 mV at ss_hot and 105 mV at ss_cold, so the step takes 13 to
15% of the span.

Results
-------

Both runs below are on the extracted core.

.. list-table::
   :header-rows: 1

   * - Run
     - Samples failing
     - 40 mV margin, mean / sigma / least (mV)
     - 10 mV margin, mean / sigma / least (mV)
   * - ``mismatch_hot_final``: ss_hot, 40 samples, commit c8cad25
     - 0
     - 14.38 / 2.52 / 8.86 (sample 11), 5.7 sigma
     - 9.94 / 1.78 / 6.14 (sample 4), 5.6 sigma
   * - CI run on commit 8452974: ss_cold, 40 samples
     - 0
     - 31.08 / 2.78 / 26.48 (sample 30), 11.2 sigma
     - 29.03 / 2.16 / 25.12 (sample 14), 13.4 sigma

At ss_hot the idle margin has a mean of 14.43 mV and a sigma of 1.82 mV
(least 10.58 mV, sample 4), and the split's step reads 6.63 mV with a sigma
of 0.08 mV. The receiver's own delays over those samples run from 15.1 to
20.6 ns on the rising edge and from 18.3 to 27.1 ns on the falling edge.
At ss_cold the idle margin has a mean of 39.63 mV and a sigma of 2.21 mV,
the step reads 14.73 mV, and the delays run from 15.2 to 17.6 ns rising and
15.8 to 18.7 ns falling. The ss_hot run was made with ``signoff sim
signoff/ascent_bridge.toml rx_mismatch --corner ss_hot --samples 40 -j 5``,
which is what ``make mismatch-hot`` runs with three jobs.

Earlier receivers
-----------------

Before the gate-to-source drive, with the pair's gates driven against a
common source, the 40-sample run at ss_hot on the schematic core failed 2
samples (least 40 mV margin -1.92 mV), and the extracted core at ss_cold
held its 40 mV and 10 mV margins 3.2 and 2.5 sigma from zero. The
``make mismatch-100`` record (100 samples at ss_cold, commit 0e9c863) is of
that receiver and has not been repeated.

The attempts at 4 sigma at ss_hot, each a 40-sample run:

.. list-table::
   :header-rows: 1

   * - Receiver
     - 40 mV margin, mean / sigma
     - 10 mV margin, mean / sigma
   * - gate-to-source drive, two tail units, 16 kohm loads (schematic, MOS mismatch only)
     - 7.51 / 2.23 (3.4 sigma)
     - 10.39 / 1.95 (5.3 sigma)
   * - three tail units, 20 kohm loads (schematic, MOS mismatch only)
     - 15.43 / 2.37 (6.5 sigma)
     - 13.51 / 1.96 (6.9 sigma)
   * - the same, extracted core, all mismatch (run ``mismatch_hot``)
     - 11.87 / 3.21 (3.7 sigma)
     - 11.96 / 2.29 (5.2 sigma)
   * - split lowered by 3% (run ``mismatch_hot_v5``)
     - 13.52 / 3.10 (4.4 sigma)
     - 10.93 / 2.27 (4.8 sigma)
   * - decision latched, kicks from a filtered bias (run ``mismatch_hot_v7``)
     - 12.53 / 3.02 (4.2 sigma)
     - 11.06 / 2.07 (5.3 sigma)
   * - keepers matched to the gate resistors (run ``mismatch_hot_final``)
     - 14.38 / 2.52 (5.7 sigma)
     - 9.94 / 1.78 (5.6 sigma)
