Design review
=============

The plan was reviewed against the specification before any circuit was drawn.
Rows R10 to R18 come from a second reading of the plan against the first
cut, and rows T1 to T8 from a review of the proposed TX start circuit, made
before it was built. Rows R19 to R25 come from runs of the signed-off design
beyond its benches, and R26 to R30 from a fresh review of their fixes. Rows
R31 to R41 come from a further round of runs and reviews of the plan, and
R42 to R48 from a fresh review of the gate-to-source rectifier and the
switched split, given the specification and the proposal.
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
       and ``--corner ff_hot`` (``vds_peak_v`` over the whole burst), and
       ``make kp-sweep``, which records ``carrier`` at ff_hot and ss_hot for
       kp from -0.03 to +0.03 (``doc/kp_sweep.rst``).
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
       samples at ss_cold and prints the margins in mV; ``make mismatch-100``
       records 100 samples (``doc/mismatch.rst``). ``make
       comparator-thresholds`` records the comparator's two thresholds by
       a DC sweep at ss_cold, nominal and over 40 samples
       (``doc/comparator_thresholds.rst``).
   * - R6
     - A fixed-fraction threshold of 7.5% misses a 40 mV carrier at 125 C,
       where the response falls to 5.1%.
     - Serious
     - The threshold is a fixed gate-voltage step between the signal and
       replica pairs. It falls as 1/T while the response falls as 1/T², so
       a carrier of 60 mV or more stays above it at every corner.
     - Superseded by R18. ``make mismatch-hot`` records 40 samples at
       ss_hot.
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
     - ``signoff run signoff/rx_core.toml`` (DRC, LVS, extraction,
       ``core_decode`` and the planted fault
       ``tests/faults/rx_core_centroid_slip.patch``).
   * - R10
     - The 0.2 ns clamp stagger leaves a 0.76 mV seed that has decayed
       before the gate bias settles, so the start is seeded by integration
       error: 11.5 ns at tt with a 10 ps step, 33 to 105 ns in ``link``.
     - Serious
     - The start circuit: bias held on a capacitor, a timed window of low-
       resistance switches, then a charge kick on every drain
       (``spice/tx_timing.spice``, ``spice/tx_start.spice``,
       ``spice/tx_start_m.spice``).
     - ``make carrier-start`` reruns ``carrier`` (two bursts) at tt and
       ss_hot with a 10 ps step and with the link's integration settings;
       ``delay_rise`` at every corner in ``signoff run``.
   * - R11
     - ``startup`` biased stand-in diodes, so the start-up row said nothing
       of the receiver's own load.
     - Serious
     - ``startup`` and ``bias_loop`` bias whole receivers, with the coil
       ends grounded through the RX coil.
     - ``signoff sim signoff/ascent_bridge.toml startup --corner tt``, and
       the planted fault ``tests/faults/rx_bias_startup_open.patch``.
   * - R12
     - The receiver rose 7.4 ns after the carrier was full and fell 11 ns
       after it stopped, and the stretch budget was counted from full
       amplitude.
     - Minor
     - The receiver budget counts from the carrier's half-amplitude
       crossing; the core bench prints the receiver's own delays
       (``rx_delay_rise_ns``, ``rx_delay_fall_ns``).
     - The stretch rows in ``signoff run`` (printed, not gating),
       ``carrier`` start figures and the ``core`` bench.
   * - R13
     - Over 40 samples at ss_cold the margins were 1.8 mV at 40 mV and 5.4
       mV at 10 mV, so the threshold sat near the 40 mV response.
     - Serious
     - The replica split was set so that the worst margins at ss_cold come
       out about equal.
     - ``rx_mismatch`` on 40 samples in ``signoff run``; ``make
       mismatch-100`` and ``make mismatch-hot`` (records in
       ``doc/mismatch.rst``).
   * - R14
     - Gates charged through R_B (520 ohm, 1.75 pF) reach 95% in 2.7 ns,
       and a kick released through R_B reaches the tank at a tenth of its
       size.
     - Serious
     - Window switches of tens of ohms tie each gate to its bias node, and
       the kick is a charge step on the drains.
     - ``carrier`` prints each stage's gate fraction of its bias at the
       window's end and ``start_ns`` at every corner.
   * - R15
     - Pre-charging the bias through clamped gates carries about 1.1 mA a
       gate, and stage 2's share lifts node B by 0.15 V a nanosecond.
     - Serious
     - R_B is switched off while keyed off, and the bias node holds its
       value on its own capacitor.
     - ``carrier`` at ff_cold and ff_hot (``vds_peak_v`` and the lowest
       node A and B through each start).
   * - R16
     - The middle stage's drive runs from about 0.76 V, so a locally timed
       kick comes 1.7 to 2.4 times late while stages 1 and 3 pull node B
       down.
     - Serious
     - All three stages' switches and kicks take their lines from one chain
       between ``gtx`` and ``vtx``.
     - ``carrier`` prints ``release_skew_ps`` at every corner. The 50 ps
       aim is met at tt, ss_hot and ff but not at ss_cold (209 ps), where
       the link still passes.
   * - R17
     - ``rx_core``, ``rx_rectifier`` and ``rx_comparator`` held 22 ideal
       capacitors, and ideal elements fail LVS.
     - Serious
     - The drawn cells hold kit devices only, and the extraction supplies
       the wiring.
     - ``signoff run signoff/rx_core.toml`` (LVS).
   * - R18
     - A fixed gate step falls as 1/T while the response falls as 1/T², and
       the core bench missed every 40 mV burst at ff_hot (margin -6.4 mV).
     - Serious
     - The replica gates are split by plus and minus dV about the signal
       bias, so the threshold is a carrier amplitude near sqrt(2) dV at
       every temperature.
     - ``core_decode`` at every corner in ``signoff run
       signoff/rx_core.toml``, and ``make mismatch-hot``.
   * - R19
     - The series NMOS of the start-window NAND reaches 1.38 V at ff_cold
       at each stop, and the carrier bench's hand-written device list
       cannot see it.
     - Serious
     - ``c0`` on the upper NMOS of the NAND and the kick finals doubled
       (``spice/tx_timing.spice``). ``vds_peak_v`` taken over every MOS and
       MIM read out of the netlists by ``tools/tx_devices.py``.
     - ``carrier`` at every corner in ``signoff run
       signoff/ascent_bridge.toml`` (``vds_peak_v`` with its device and
       phase), ``bash tests/tx_devices_test.sh``, and the
       ``carrier_measure_series_dip`` case of ``bash tests/measure_test.sh``.
   * - R20
     - The comparator has no hysteresis, and a slow crossing with noise
       gives 2 to 6 extra output edges.
     - Serious
     - Hysteresis made by switching the replica split, at least 5 times the
       rms noise at ``rect - ref``.
     - ``hysteresis`` at every corner (``hysteresis_noise``, at least 5),
       and the chatter record ``make chatter`` (``doc/chatter.rst``).
   * - R21
     - The receiver has about 2 sigma of mismatch margin at ss_hot, and 2 of
       40 samples fail.
     - Serious
     - An offset budget per contributor, and gain ahead of the offsets.
     - The locked rows at ss_cold, and ``make mismatch-hot``
       (``doc/mismatch.rst``). Each device is now driven gate to source by
       the whole carrier, for about five times the response.
   * - R22
     - A ``vdd`` dip or a fast power-up moves the output with no carrier.
     - Serious
     - ``rx_ready``, a supply monitor with a power-on hold that gates the
       output stage.
     - Not built yet. ``make readiness`` records the pulses on ``out`` and
       the late first edges after a 100 ns ramp (``doc/readiness.rst``),
       which the hold must cover.
   * - R23
     - Six steps a carrier period read the carrier 22% low at ss_cold and
       the delays up to 1.9 ns off a 25 ps run.
     - Serious
     - The link bench paces its step to about 40 ps where the carrier runs
       and lets it grow while keyed off (``benches/pacer.spice``).
     - ``make link-reference``, recorded in ``doc/link_resolution.rst``.
   * - R24
     - The model agrees with the transistors only on the period it was
       fitted on.
     - Serious
     - Fits of the idle level, the build-up and an overdrive-dependent
       comparator delay, compared over 30, 50 and 80% duty and a short pulse.
     - Not built yet.
   * - R25
     - A clean CI run costs 354 CPU minutes, about three hours on two cores.
     - Serious
     - Each bench cut to what its rows need.
     - ``bash .ci/run``, which prints its CPU total, and the README's CPU
       table.
   * - R26
     - Hysteresis made in the comparator grows at 125 C while the span
       shrinks, and samples would stay high after a 40 mV burst.
     - Serious
     - The hysteresis in the rectifier's replica split, bounded by the noise
       below and a quarter of the span above.
     - ``hysteresis`` at every corner (``hysteresis_noise`` and
       ``hysteresis_span``), and the split's step in every ``rx_mismatch``
       and ``core`` run.
   * - R27
     - Larger pairs or more preamplifier gain cannot give ss_hot 4 sigma.
     - Serious
     - Gain ahead of the offsets at the same reference point, and the budget
       on extracted figures.
     - The offset and noise budget in ``doc/mismatch.rst``, the locked rows
       at ss_cold and ``make mismatch-hot``, all on the extracted core.
   * - R28
     - ``ready`` rising during a burst or the fall delay cuts or starts an
       output pulse.
     - Serious
     - The output gate opens only once the decision has been seen low.
     - Not built yet.
   * - R29
     - 200 CPU minutes cannot hold the mismatch and resolution runs as first
       written.
     - Minor
     - A budget of 220 CPU minutes split by bench, with the 25 ps references,
       the ss_hot samples and the chatter run as make targets.
     - ``bash .ci/run`` (CPU total), ``make link-reference``, ``make
       mismatch-hot`` and ``make chatter``.
   * - R30
     - A carrier gain stage moves the threshold with its gain spread and
       spends 3 to 8 mW.
     - Minor
     - The gain spread as a threshold term, its power in the budget, and the
       gate-to-source drive considered first.
     - The gate-to-source drive was taken, so no gain stage spends power.
       ``power`` at tt.
   * - R31
     - The falling delay grows with the pulse and the carrier (10.5 to
       21.8 ns at ff_cold), so the 20 ns stretch and a 2 ns pulse-width
       distortion are missed.
     - Serious
     - A bounded excursion of the rectifier past its threshold and a fast
       return.
     - Not built yet.
   * - R32
     - The refitted model agrees only on its own period, not on single
       pulses.
     - Serious
     - As R24, once the fall no longer depends on the pulse.
     - Not built yet.
   * - R33
     - Two cores leave CI no room for the 30 to 50% spread of its own cost.
     - Serious
     - The whole of ``.ci/run`` within 150 CPU minutes by its printout, 220
       at most.
     - ``bash .ci/run`` (CPU total) and the README's CPU table.
   * - R34
     - Bounding the fall alone cannot give 2 ns of distortion at ff_cold.
     - Serious
     - A distortion budget per corner before the circuit changes.
     - Not built yet.
   * - R35
     - A supply-events bench with PWM through whole ramps would cost more
       than the rest of CI.
     - Serious
     - Short carrier bursts only near each ``ready`` edge, dip and step.
     - Not built yet.
   * - R36
     - The hysteresis cannot be read on the comparator alone, whose own DC
       sweep finds none.
     - Serious
     - Both trips read with the rectifier's split switching, and the noise
       at ``rect - ref``.
     - ``hysteresis`` at every corner.
   * - R37
     - A ``vdd`` step inside the range holds the output high 240 to 600 ns
       after the PWM falls, or cuts a pulse at ss_hot.
     - Serious
     - Signal and replica paths that see the supply alike.
     - Not built yet.
   * - R38
     - The tail's share from ``vdd`` and unequal gate networks turn a
       240 mV step into 2 to 3 mV of ``rect - ref`` for hundreds of ns.
     - Serious
     - A bias that a ``vdd`` step does not move, or stiff taps.
     - Not built yet.
   * - R39
     - A 40 ns window counts a 12 ns late edge as right.
     - Serious
     - Each edge's shift against the unstepped pulse, at most 2 ns.
     - Not built yet.
   * - R40
     - Step cases with a carrier at every corner do not fit the CPU budget.
     - Minor
     - Step responses read on the hysteresis bench's stand-in.
     - Not built yet.
   * - R41
     - Between the hold threshold and 1.08 V a drop moves ``rect - ref`` by
       3.5 to 5.5 mV at ss_hot.
     - Serious
     - The receiver decodes down to the hold threshold.
     - Not built yet.
   * - R42
     - The split and kick switches and the first keepers are NMOS devices
       that pass the 0.4 V taps only with ``vdd`` above about 1 V. On a 5 us
       power-up ``out`` went high at 0.55 V of ``vdd`` and stayed high to
       1.05 V at tt, and a 100 ns ramp gave false pulses of 11 and 2 ns.
     - Serious
     - Keepers of 114 kohm rppd hold each split at its output-low tap. The
       output is held low while ``vdd`` is low by the supply monitor
       (R22), which is not built yet.
     - ``startup`` at every corner. The ramps with ``out`` held low belong
       to ``supply_events``, not built yet.
   * - R43
     - With the old 0.35 pF load estimate the loaded RX tank resonated at
       1.71 to 1.79 GHz against a 1.985 GHz carrier, so 22 to 36% of the
       carrier was lost, and the core took 8% of the tank's resistance.
     - Serious
     - The load estimate set to 0.5 pF from AC runs of the loaded tank and
       from the carrier bench at tt and ss_hot.
     - ``carrier_amplitude`` at every corner on the extracted core.
   * - R44
     - The comparator has no hysteresis of its own, so ``rect - ref`` just
       before any output edge is the comparator's trip whatever the split
       does, and a trip difference read on a moving ramp is lag. A DC
       sweep cannot see the kick.
     - Serious
     - The DC sweep reads the split in ``rect - ref`` units through a
       stand-in shift between the rectifier and the comparator. Every
       ``rx_mismatch`` and ``core`` run reads the split's step across both
       ramp edges and takes it out of the margins.
     - ``hysteresis`` and ``core`` at every corner, and ``rx_mismatch``. The
       planted fault ``tests/faults/rx_split_swapped.patch`` swaps the
       p-side split's switch gates and must fail ``hysteresis_noise``.
   * - R45
     - A sample with two 160 ns ramps needs 1 to 2 CPU minutes, so 40
       samples at each slow corner would not fit CI.
     - Minor
     - Only the locked 40 samples at ss_cold run in CI. The ss_hot samples
       are the record ``make mismatch-hot``.
     - The CPU table of the README.
   * - R46
     - A 120 mV carrier at tt lifts the tap by up to 93 mV, which only the
       tail can pull back, so the fall takes 21 ns.
     - Minor
     - The tap capacitor was removed. The excursion is to be bounded with
       R31.
     - Not built yet (R31).
   * - R47
     - The split is a share of ``ibias``, which follows ``vdd`` through the
       tail resistor, so the rising threshold moves from about 30 to 32 mV
       between 1.08 and 1.32 V at ss_hot, and a 150 ns step drops
       ``rect - ref`` at 10 mV from 22 to 11.7 mV.
     - Serious
     - A bias that a ``vdd`` step does not move (R38).
     - Not built yet (R37, R38).
   * - R48
     - The first budget used single-device sigmas for the comparator's
       pairs and left out the rppd loads, which the kit's mismatch library
       covers (about 0.76 mV at the threshold).
     - Minor
     - The budget in ``doc/mismatch.rst`` uses pair sigmas and the loads,
       and the mismatch runs load the kit's resistor and capacitor
       mismatch.
     - ``make mismatch-hot`` against the budget.
   * - T1
     - The proposed 300 um NMOS window switch of the PMOS stage is
       saturated over most of its swing and moves only 38 to 44% of the
       gate in the window.
     - Serious
     - 200 um NMOS and 300 um PMOS together.
     - ``carrier`` prints the stage 3 gate fraction at the window's end
       (0.89 at tt, 0.84 at ss_cold).
   * - T2
     - The stage 1 NMOS switches read 6.4 kohm (window) and 37.6 kohm (R_B
       path) at ss_cold, so the gate stalls near 80% of its bias.
     - Serious
     - NMOS and PMOS together on both paths, sized at ss_cold.
     - ``carrier`` at ss_cold (stage 1 gate fraction 0.83).
   * - T3
     - An open-loop sink returning stage 2's replica current pulls node B
       to 0.08 to 0.14 V while keyed off, with 25 uA of mismatch sigma.
     - Serious
     - The sink is kept and the divider carries about 1 mA, so 25 uA moves
       node B by about 6 mV. The 40-sample run of the sink was not made.
     - ``carrier`` prints the lowest node A and B through each start at
       every corner.
   * - T4
     - Closing the p side first in every stage seeds coil 3 against coils 1
       and 2.
     - Serious
     - The kick is a charge step on every drain, p up and n down, and the
       three coils start in phase.
     - ``carrier`` start figures; the coil voltages at 1.3 ns were read at
       tt.
   * - T5
     - The middle stage's clamp opens 0.51 ns after the edge at tt and 1.17
       ns at ss_cold, after the window would open.
     - Serious
     - The drives take the inverted PWM on a PMOS at ``vtx``; clamp 2 now
       releases at 0.26 ns at tt and 0.41 ns at ss_cold.
     - ``carrier`` at ss_cold.
   * - T6
     - Charge-return capacitors scale with ``vtx`` while the gate charge
       scales with the bias, about 10% of the bias at the far corners.
     - Minor
     - Accepted. The sag is 2 to 7% at tt and 7 to 8% at ss_cold. It was
       not measured at ff.
     - ``carrier`` start figures at every corner.
   * - T7
     - A ``reset`` drops options set in ``.control``, so a loose rerun can
       run at default tolerances.
     - Minor
     - ``carrier`` uses no reset, sets its options before ``tran`` and
       prints ``time_points``.
     - ``make carrier-start`` (64032 points at 10 ps against 5991 at tt
       with the link's settings).
   * - T8
     - The half-bias crossing cannot see a PMOS gate that moves down or a
       gate that stalls near 80%.
     - Minor
     - ``carrier`` prints each stage's gate fraction of its bias, and
       ``release_skew_ps`` measures each gate's swing away from its source.
     - ``bash tests/measure_test.sh`` (``carrier_measure_*`` cases, one
       with a stage 3 gate moving the wrong way).
   * - m1
     - The model without keying and stop delays misses the 3 ns agreement on
       the falling edge by construction.
     - Minor
     - The model carries both delays and the envelope time constant.
     - ``signoff sim signoff/ascent_bridge.toml model --corner tt``
       (``model_agreement``).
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
