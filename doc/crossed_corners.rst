Crossed corners
===============

The locked corners pair slow devices with the low supplies and slow
passives, and fast devices with the high supplies and fast passives. The
crossed corners below break those pairings within the specification's
ranges, and each block's shortest bench is run once at each of them. They
are records, kept out of CI, and the locked corners stay as they are. You
can repeat them with ``make crossed``, which reads the corners from
``records/corners.toml``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd / vtx (V)
     - Temperature (C)
     - Passives
   * - ss_cold_high
     - ss
     - 1.32 / 1.2
     - -40
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 / 1.08
     - 125
     - bcs
   * - ss_cold_bcs, ss_hot_bcs
     - ss
     - 1.08 / 1.08
     - -40, 125
     - bcs
   * - ff_cold_wcs, ff_hot_wcs
     - ff
     - 1.32 / 1.2
     - -40, 125
     - wcs
   * - sf_cold, fs_cold
     - sf, fs
     - 1.32 / 1.2
     - -40
     - typical
   * - sf_hot, fs_hot
     - sf, fs
     - 1.08 / 1.08
     - 125
     - typical

TX and RX dies at different corners are not run, because ngspice loads one
process corner for both dies. The passives at the opposite corner to the
transistors stand in for the MIM spread between the dies.

Results
-------

Every figure below comes from one ``make crossed`` run started on commit 3ec8cb9,
with the TX on its schematic and the RX core extracted from its layout.
Every row that these benches hold was met at every crossed corner, and no
block stopped working, so nothing was mended.

.. list-table:: TX and coupler (``carrier``)
   :header-rows: 1

   * - Corner
     - Carrier (mV)
     - Carrier (GHz)
     - Peak device voltage (V)
     - Start (ns)
     - Stop (ns)
     - Release skew (ps)
     - Stage shares (%)
   * - ss_cold_high
     - 67.2
     - 1.921
     - 1.259
     - 3.26
     - 2.50
     - 65
     - 32.5 / 32.7 / 34.8
   * - ff_hot_low
     - 54.2
     - 2.063
     - 1.148
     - 2.37
     - 2.21
     - 20
     - 34.8 / 34.1 / 31.1
   * - ss_cold_bcs
     - 56.8
     - 2.071
     - 1.145
     - 6.03
     - 2.58
     - 193
     - 33.4 / 33.8 / 32.8
   * - ss_hot_bcs
     - 50.5
     - 2.097
     - 1.137
     - 3.90
     - 2.45
     - 35
     - 33.8 / 34.3 / 32.0
   * - ff_cold_wcs
     - 70.6
     - 1.890
     - 1.272
     - 2.07
     - 2.14
     - 14
     - 33.4 / 32.8 / 33.8
   * - ff_hot_wcs
     - 63.7
     - 1.918
     - 1.273
     - 2.35
     - 2.20
     - 41
     - 33.4 / 33.3 / 33.3
   * - sf_cold
     - 69.7
     - 1.960
     - 1.269
     - 2.43
     - 2.30
     - 4
     - 33.8 / 33.1 / 33.1
   * - sf_hot
     - 53.0
     - 2.007
     - 1.132
     - 3.20
     - 2.30
     - 10
     - 33.8 / 34.2 / 32.0
   * - fs_cold
     - 68.3
     - 1.969
     - 1.267
     - 2.42
     - 2.24
     - 45
     - 33.4 / 32.9 / 33.8
   * - fs_hot
     - 51.2
     - 2.016
     - 1.123
     - 2.99
     - 2.51
     - 94
     - 33.5 / 33.7 / 32.8

.. list-table:: RX core (``core``, extracted) and RX bias (``startup``, ``bias_loop``)
   :header-rows: 1

   * - Corner
     - Decode errors
     - 40 mV / 10 mV margin (mV)
     - RX delay rise / fall (ns)
     - Bias settles (us)
     - Loop gain (dB)
   * - ss_cold_high
     - 0
     - 9.31 / 13.97
     - 11.85 / 9.94
     - 0.110
     - -9.23
   * - ff_hot_low
     - 0
     - 3.32 / 3.69
     - 11.29 / 12.39
     - 0.093
     - -8.97
   * - ss_cold_bcs
     - 0
     - 6.05 / 11.03
     - 11.26 / 9.48
     - 0.103
     - -8.69
   * - ss_hot_bcs
     - 0
     - 2.28 / 4.31
     - 13.73 / 11.47
     - 0.103
     - -8.59
   * - ff_cold_wcs
     - 0
     - 12.88 / 11.54
     - 9.28 / 11.03
     - 0.104
     - -9.56
   * - ff_hot_wcs
     - 0
     - 4.90 / 4.37
     - 11.90 / 13.40
     - 0.098
     - -9.44
   * - sf_cold
     - 0
     - 9.09 / 13.15
     - 10.98 / 9.13
     - 0.099
     - -9.23
   * - sf_hot
     - 0
     - 3.02 / 4.13
     - 13.53 / 13.67
     - 0.098
     - -8.87
   * - fs_cold
     - 0
     - 11.43 / 11.28
     - 9.68 / 9.46
     - 0.102
     - -9.31
   * - fs_hot
     - 0
     - 3.82 / 3.54
     - 11.63 / 12.74
     - 0.103
     - -8.98

The weakest cases are the hot ones with slow devices or fast passives. At
ss_hot_bcs the 40 mV margin is 2.3 mV without mismatch, so the hot mismatch
weakness of ``doc/mismatch.rst`` is worse there. The start at ss_cold_bcs
(6.0 ns, 193 ps of skew) follows the ss_cold locked corner (7.5 ns, 209 ps).
The highest device voltage, 1.273 V at ff_hot_wcs, is on the stage 1
window switch, as at the locked ff corners.
