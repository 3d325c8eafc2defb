Design review
=============

The plan was reviewed against the specification before any circuit was drawn.
Each finding below was worked through by hand on a concrete case, and the
architecture carries its fix. The last column names the test or run that
covers it, as a command you can run from the project root. Commands marked
"not built yet" are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Two 2.5 nH halves at k = 0.5 make 7.5 nH end to end, with Q of 6 and
       k of 0.0107; tuned for 5 nH the carrier lands at 1.63 GHz.
     - Serious
     - Halves of 1.667 nH, half-to-half couplings at 3/4 of the end-to-end
       values, 2 ohm in series at each end and 341 ohm across the inductance
       (``spice/coupler.spice``).
     - ``bash tests/coupler_test.sh`` reads L, Q, k and kp of every coil and
       pair within 1%, and must catch the cases
       ``tests/cases/coupler_*.patch`` (the 7.5 nH coil among them).
   * - R2
     - The class-D drain peaks at 3.3 to 3.44 times the stage supply, so at
       ff (0.40 V a stage) it reaches 1.31 to 1.375 V against 1.32 V.
     - Serious
     - A fixed rppd ballast drop in the stack feed, realistic winding
       resistance in the coil model, and no stronger switches.
     - ``signoff sim signoff/ascent_bridge.toml carrier --corner ff_cold``
       and ``--corner ff_hot`` (``vds_peak_v`` over the whole burst). The kp
       sweep from -0.03 to +0.03 is not built yet.
   * - R3
     - With Cs of 1 to 1.5 pF the two upper stages run 18 to 24% slow, and
       stage 1 takes about 8% more than its third of the stack.
     - Serious
     - Each stage's Cp sized so that the free-running frequencies, Cs and
       parasitics included, agree within 2%.
     - ``signoff sim signoff/ascent_bridge.toml carrier --corner tt`` prints
       ``share_1_pct`` to ``share_3_pct`` beside every device's peak.
   * - R4
     - Keying through R_B takes 3 to 7 ns, and with the bias at the source
       the pair runs on in class C after the stop edge.
     - Serious
     - A clamp switch on each gate, driven by the stage's own shifted
       control, one clamp released about 0.3 ns before the other, and Cp as
       single-ended MIMs to the stage's source.
     - ``carrier`` prints ``start_ns`` and ``stop_ns`` at every corner;
       ``link`` prints ``decode_errors`` at ff_hot.
   * - R5
     - With 64 um² rectifier devices, sigma is 1.9% of the load drop, and
       hysteresis or a 5x coupling capacitor gives a 10% to 89% chance that
       one of 40 samples fails.
     - Serious
     - 256 um² per rectifier device with L of at least 1 um, Cc at least 10
       times the gate load, rppd loads, and the threshold at the midpoint of
       the simulated ss_cold responses with the hysteresis budgeted against
       3.5 sigma.
     - ``signoff run signoff/ascent_bridge.toml`` runs ``rx_mismatch`` on 40
       samples at ss_cold and prints the margins in mV. The 300-sample run
       and the DC sweep of the comparator thresholds are not built yet.
   * - R6
     - A fixed-fraction threshold of 7.5% misses a 40 mV carrier at 125 C,
       where the response falls to 5.1%.
     - Serious
     - The threshold is a fixed gate-voltage step between the signal and
       replica pairs. It falls as 1/T while the response falls as 1/T², so
       a carrier of 60 mV or more stays above it at every corner.
     - ``link`` and ``carrier`` at ss_hot and ff_hot. The 40-sample
       ``rx_mismatch`` at ss_hot is not built yet.
   * - R7
     - A ramp from 0 V starts the beta-multiplier through its mirror's gate
       charge, so the start-up row would pass with the start-up device
       removed.
     - Serious
     - ``startup`` also holds ``vdd`` with ``.ic`` forcing the zero-current
       state and runs a brown-out to 0.3 V.
     - ``signoff sim signoff/ascent_bridge.toml startup --corner tt``, and
       the planted fault ``tests/faults/rx_bias_startup_open.patch``, which
       ``signoff run`` must see fail ``bias_startup``.
   * - R8
     - A fixed 10 ps step made ``link`` 30 minutes a corner, and faults rerun
       their rows at every corner.
     - Serious
     - No maximum time step, a ``minutes`` guard on every bench, and faults
       aimed at short benches.
     - The CI log; each bench's minutes are recorded in ``README.md``.
   * - R9
     - Kind ``models`` runs no DRC, LVS or extraction, so the extracted link
       rows could pass on a core that matches nothing.
     - Serious
     - ``signoff/rx_core.toml`` of kind ``analog`` with its own locked row,
       holding the layout checks and the layout fault.
     - Not built yet: the core is not drawn.
   * - m1
     - The model without keying and stop delays misses the 3 ns agreement on
       the falling edge by construction.
     - Minor
     - The model carries both delays and the envelope time constant.
     - Not built yet: the model.
   * - m2
     - A strong-inversion beta-multiplier with K = 4 has a loop gain of
       -3.5 dB against the -3 dB row.
     - Minor
     - Weak or moderate inversion.
     - ``signoff sim signoff/ascent_bridge.toml bias_loop --corner tt``.
   * - m3
     - ``link`` ran its 80% period last, so no burst followed the 0.4 us
       off-time.
     - Minor
     - The 80% period runs first.
     - ``benches/link.spice``.
