Design notes
============

Each entry is a failure met while the first cut was built, with its cause and
the fix that went in. Figures name the run that gave them.

Benches
-------

The link bench did not finish in its 20-minute guard
   The first ``signoff sim signoff/ascent_bridge.toml link --corner tt`` ran
   out of time. A 0.1 us slice of carrier at tt took 110 s at
   ``method=gear reltol=1e-4``: 17,030 accepted and 7,446 rejected steps,
   with about 4 ms of device evaluation per step, so the 3.2 us of carrier in
   ``link`` would have taken about an hour a corner. The same slice with the
   trapezoidal rule at ``reltol=1e-3 trtol=15`` took 20 s and read the
   rectifier input at 59.75 mV against 60.35 mV from the tight run. The
   ``link`` deck now sets those options for itself. The whole bench then took
   6.4 minutes of CPU at tt.

ngspice vectors do not cross plots
   A vector made before an analysis is not visible after the next one, and
   a variable name cannot be built on the read side. The coupler test keeps
   each reading in a control variable and names the six coil pairs one by
   one. The ``bias_loop`` bench carries its operating point the same way.

The link bench ran out of its 20-minute guard at tt
   With the extracted core (132 kit devices, the pairs split into units with
   dummies, against 72 in the schematic)
   and the start circuit, ``link`` at tt did not finish in 20 minutes. A
   0.3 us slice of carrier took 126 s: 8,080 accepted and 4,395 rejected
   steps at about 2.8 ms a Newton iteration. KLU and a looser ``abstol`` and
   ``vntol`` each saved under 10%, so neither was kept. The guard is now 45
   minutes, and the whole run took 23 minutes at tt, 18 at ff and 9 at ss.
   CI therefore takes about 45 minutes against its 30-minute aim.

The link bench read the carrier low at the cold corners
   With the step left to the truncation-error control at ``trtol=15`` it
   took about six steps a carrier period at ss_cold. In a 0.3 us slice of
   the deck that read the carrier at the rectifier input 4% low and the
   falling delay 1.0 ns early against a 25 ps maximum step. A global 35 or
   50 ps maximum step fixed the delays but spent as many steps on the 3.4 us
   keyed off as on the carrier. ``trtol=7`` or ``trtol=1`` alone took 2.9
   and 5.8 times the CPU of the old settings in the slice and rejected 34
   and 28% of their steps. The deck now holds its step to about 48 ps or less from
   2 ns before each PWM rise to 12 ns after each fall, with the
   ``benches/pacer.spice`` of the carrier bench, and lets it grow while keyed
   off.

The same CI run cost 170 and 239 CPU minutes
   Two clean runs of ``.ci/run`` with the same simulations and the same
   figures printed 170 CPU minutes (commit 9048955) and 239 CPU minutes
   (commit cf16a92) on this machine with nothing else running. Every bench
   took 30 to 50% more CPU in the second, so the cost is in the host's speed
   and not in a step count. The budget of 220 minutes has no margin against
   that spread, and ``ci_cpu_budget`` stays in ``signoff/pending``. The next
   cut in the cost is the extracted core, which is about half of each link
   step (a 0.3 us slice at tt took 177 s with it, 126 s with the schematic
   core and 90 s with no core), mostly its 56 rectifier fingers and dummies.

The chatter run stopped on a timestep too small
   With its noise stepped every 1 ns, ``benches/chatter.spice`` stopped at
   18.023 us at tt and ss_hot, under the trapezoidal rule and under gear
   alike. That time is a repeated corner of the envelope and lies on the
   noise's 1 ns grid. The noise now steps every 0.9731 ns, and all ten draws
   run at both corners (``doc/chatter.rst``).

The planted split fault stopped applying
   The first clean CI run of this change, on commit 8452974, failed because
   ``tests/faults/rx_split_swapped.patch`` no longer applied: the keeper
   comments beside the switches it edits had been rewritten after it was
   made. The patch was made again from the present rectifier, and the next
   clean run, on 7e564c1, caught the fault with ``hysteresis_noise``.

The link bench's falling delay moved with how its PWM times were written
   The PWM and pacing times of ``benches/link.spice`` were rewritten as
   expressions of each period's duty, for the steady PWM record, with the
   same values. At ff_cold the falling delay then read 24.58 ns against
   23.87 ns and the 30% duty error 0.77 against 0.74 points, and both decks
   repeated their own figures exactly (runs ``link_old`` and ``link_new``).
   The pacing window ended 12 ns after each PWM fall, where the carrier
   stops, so the output's fall, 23 to 27 ns after it, was taken on free
   steps. The window now runs to 40 ns after each fall, in ``link`` and in
   the model's transistor period. Four runs at ff_cold with the falls moved
   by a quarter carrier period each (run ``link_phase``) then agreed within
   0.05 ns on the falling delay. Against runs of the same deck at a 25 ps
   maximum step (run ``link_ref_ff``) the falling delay reads 0.23 ns early
   at tt and 0.48 ns early at ff_cold, where the old window read it 1.16 ns
   early, and the duty errors agree within 0.03 points.

The readiness bench set its carrier during a supply ramp
   ``benches/readiness.spice`` sets its drive from the AC transfer at the
   operating point and corrects it on a short burst. In the first cut that
   short run used the power-up supply, which falls to 0 V after the
   operating point and ramps back, so the correction read a collapsing
   receiver. The deck now makes the short run with the supply held, and
   restores the power-up afterwards. The transfer alone left the carrier
   about 5% low in the paced run (47.3 mV against 50 mV at tt), because the
   trapezoidal rule shifts the tanks at a 52 ps step and the rectifier loads
   them more at full carrier, so the short run is now paced as the main run
   is, and it sets the carrier within 1% of 50 mV.

TX
--

The pairs do not run in hard class-D
   With these coils (Q of 4, halves coupled at 0.5, a stiff centre tap) each
   pair settles into a near-sinusoidal mode, and the drains peak at 2 to 2.4
   times the stage supply rather than the 3.3 to 3.44 times of the plan. A
   forced class-D initial condition fell back to the same mode. The ballast
   (about 14 ohm of rppd, 8% of ``vtx``) is kept as planned, but the
   oscillator devices now peak at 0.98 V or less, and ``vds_peak_v`` is set
   by the logic rails at ``vtx``.

Gate bias through R_B would draw about 1 mA a gate while clamped
   With R_B of about 520 ohm from a fixed bias, each clamped gate would pull
   a large current from the bias node. Each stage now has a replica diode
   that sets its gate bias, and ``tx_drive`` switches a mirrored current into
   it (sourced for the NMOS stages, sunk for the PMOS stage) with a boost of
   about 1 ns at each edge. ``tx_bias`` gives the mirror gates ``ref`` and
   ``refn``, so ``tx_drive`` and ``tx_bias`` each have ports beyond the plan.

ff_hot locked with the middle stage dead
   With a higher gate bias, a stage that is keyed on but not oscillating drew
   more than the running stack current, and at ff_hot the stack settled with
   stage 2 stopped and stages 1 and 3 in antiphase. The replica density now
   sets about 6 mA for a stalled stage at tt, below the running current.

The PMOS stage started out of phase
   Stage 3 took the inverted PWM, and its clamp lines were crossed so that
   its n side was released first, which started it in phase with the NMOS
   stages. The start circuit, which kicks every tank the same way, later
   took over that job, and the clamp lines of ``tx_stage_p`` are no longer
   crossed.

The stage-1 clamp saw 1.32 V gate to drain at the stop edge
   Its gate node dipped about 80 mV below ``gtx`` as the tank rang down.
   Doubling the NMOS clamps to 32 um brought the worst gate-drain peak to
   1.28 V at ff_hot.

The start-window NAND saw 1.38 V at each stop
   In ``tx_timing`` the window NAND had ``c0`` on its lower NMOS. At a
   burst's stop ``c0`` fell first and turned that device off, and its gate
   coupling pulled the floating node ``w1`` to about -0.19 V while the
   PMOS still held ``fw`` at ``vtx``, for 0.3 to 0.8 ns until ``c3b`` rose.
   The upper NMOS then saw 1.380 V drain to source at ff_cold, and the
   carrier bench's device list, which treated the chain as one logic device,
   missed it. ``c0`` now drives the upper NMOS, so ``w1`` sits near
   ``vtx`` minus a threshold while keyed on and falls to ground only when
   ``c3b`` rises. Neither NAND device is then the worst of any corner in
   the carrier bench (run ``carrier_final``).

The kick lines rode past the rails through the burst
   The three p drains swing in phase behind the kick capacitors, and the
   12u and 24u finals let the kick lines ride 0.1 V above ``vtx`` and below
   ``gtx``, so the off final saw 1.29 V at ff_hot. The finals and their
   predrivers are twice as wide. The start figures moved by less than
   0.02 ns at tt.

The oscillator starts in 8 to 23 ns, not 5 ns
   Start-up is limited by charging the gate bias and by small-signal growth
   from a nearly symmetric state. A kick switch on one drain and a longer
   clamp stagger made no difference or made it worse, so both were taken out
   and the stagger is about 0.2 ns. The start circuit below replaced them.

The oscillator's start depends on the integration step
   In a rerun of the tt ``link`` deck with the envelope nodes saved, the
   carrier at the rectifier input reached 50% 33 ns after the PWM edge in the
   first and last bursts and 50 ns in the burst after the 0.4 us off-time,
   while the ``carrier`` bench, with a 10 ps step, reads 14.3 ns to 90%. The
   RX then adds only about 5 ns, so the rising delays of 40, 56 and 39 ns come
   from the TX. The clamp stagger does not give the tank a kick large enough
   to set the start, so growth from numerical asymmetry most likely decides
   it. The start circuit below sets the start by switch edges instead.

The carrier bench took 7.4 minutes of CPU
   At gear and ``reltol=1e-4`` one 300 ns burst took 446 s at tt. The deck
   now uses the trapezoidal rule at ``reltol=1e-3`` with the 10 ps step kept,
   which took 177 s with every figure within 1% of the tight run.

The carrier bench's device list missed most of the chain
   The hand-written list named the oscillator pairs, the start switches and
   the drives, and treated ``tx_timing`` as one logic device between
   ``vtx`` and ground. It missed the NAND device above and the kick finals,
   and it reported a body-to-drain voltage under a device's name as if it
   were drain to source. ``tools/tx_devices.py`` now writes the list from
   the netlists (97 MOS and 40 MIM), the bench reads every terminal, and it
   prints the device, the kind of voltage, the time and the phase of each
   peak. ``bash tests/tx_devices_test.sh`` fails if the committed list and
   the netlists disagree.

The carrier bench spent most of its steps keyed off
   With a fixed 10 ps step, 400 of its 640 ns were idle, and one run took
   7.6 to 8.6 CPU minutes on a loaded machine (runs ``carrier_ref_*``). A
   grid of breakpoints did not help, because ngspice cuts the step after a
   breakpoint to a tenth of the distance to the next. An XSPICE
   ``triangle`` source, which sets temporary breakpoints, left slivers of
   under 1 ps behind each one where the circuit's own step fell short,
   after which the step regrew by a factor of 2 at a time, and ngspice cuts
   ``trtol`` to 1 when an A device is present. The bench now paces its step
   with sines on capacitors of their own (``benches/pacer.spice``): 10 ps
   around each edge, 20 ps through the bursts and up to 1 ns keyed off. A
   run took 2.5 CPU minutes on average (run ``carrier_final``), and every
   figure is within 0.5% of the 10 ps run at tt, ss_cold and ff_cold except
   ``stop_ns`` (within 2.7%) and the stop peaks below.

The stop peaks depend on the carrier's phase at the falling edge
   When the stage-1 clamp closes, the opposite drain is still ringing and
   pulls the gate through C_B up to about 70 mV below ``gtx`` before the
   clamp holds it. The PMOS start switches, whose body sits at ``vtx``,
   then see ``vtx`` plus that dip across their drain junction. Over four
   phases of the first stop (``make carrier-phase``, run
   ``carrier_phase``) the peak read 1.248 to 1.273 V at ff_cold and 1.269
   to 1.273 V at ff_hot, and the fixed 10 ps run read 1.2755 V at ff_cold.
   One run samples one phase, so ``vds_peak_v`` carries about 15 mV of
   spread at the fast corners. All of it is under 1.28 V.

TX start
--------

The start circuit holds each stage's gate bias on a capacitor (10 pF, 30 pF
in the PMOS stage) fed by its replica at all times. One chain in
``tx_timing`` opens a window from t0 (0.76 ns after the edge at tt) to t3
(about 1.4 ns) in which low-resistance switches in ``tx_start`` and
``tx_start_m`` tie every gate to its bias node, and capacitors on the same
chain give back the charge that the gates take. At t3 96 fF capacitors kick
every p drain up and every n drain down. The matched level shifters of the
plan were not built, because the chain's lines drive every stage's switches
directly (PMOS only in the middle stage, NMOS and PMOS together in the
others). The start was reviewed as a proposal before it was built, and the
findings are rows T1 to T8 of ``doc/design_review.rst``.

The proposed PMOS-stage window switch was current-limited
   A 300 um NMOS pulling the PMOS gates down from ``vtxi`` is saturated
   over most of the swing and moved only 38 to 44% of it in the window. The
   stage 3 switch is now 200 um NMOS with 300 um PMOS.

The stage 1 switches could not pass the bias at ss_cold
   With 0.455 V of gate drive and 0.625 V of back bias a 140 um NMOS read
   6.4 kohm. Stage 1 takes NMOS and PMOS together on both the window path and
   the R_B path, and reaches 0.83 of its bias at ss_cold by the window's end.

A sink returning stage 2's bias current pulled node B down
   Stage 2's replica runs while keyed off, and its current returns into node
   B. An open-loop sink sized as the proposal had it pulled node B to about
   0.1 V. The sink is kept, and the divider now carries about 1 mA (380 ohm
   legs, 253 ohm seen from node B), so a 25 uA mismatch moves node B by
   about 6 mV. Node B sits at 0.378 V at tt.

Stage 3 would have been seeded in antiphase
   Closing the p side first in every stage swings coil 3 against coils 1 and
   2, because the PMOS stage is the mirror image. The kick is now a charge
   step on every drain, p up and n down, and the three coils swing the same
   way (+26, +28 and +30 mV at 1.3 ns at tt).

The middle stage's clamp opened after the window
   Its drive input turned on only once ``pwmi`` was a threshold above node B,
   0.51 ns after the edge at tt and 1.17 ns at ss_cold. The drives now take
   the inverted PWM on a PMOS at ``vtx``, and clamp 2 releases at 0.26 ns at
   tt and 0.41 ns at ss_cold, ahead of t0.

The chain was slower than planned
   Its inverters took about 0.14 ns each rather than 0.1 ns, which put t0 at
   0.97 ns. Two delay stages were removed. The kick then arrived 0.15 ns
   before the window closed, so two stages were added to the kick path.

The charge lines moved the bias nodes
   With 100u/200u finals the return capacitors lifted the bias nodes by
   0.14 V before the gates drew their charge, and with 30u/60u the nodes
   sagged by 14%. The finals are 50u/100u. The sag left is 2 to 7% at tt
   and 7 to 8% at ss_cold.

Node A dipped 0.16 V at the start
   Gate charge drawn through C_B comes out of the centre taps. Capacitors on
   the chain's lines return it to node A (2.7 pF) and node B (0.9 pF), and
   the lowest node A at tt rose from 0.584 to 0.665 V.

The start devices detuned the tanks
   Their capacitance took the carrier to 1.917 GHz and stage 3's share to
   32.0%. The three Cp MIMs were retuned to 33.5, 37.5 and 19.5 um sides,
   which gives 1.985 GHz and shares of 33.4, 33.2 and 33.3% at tt.

The stage shares drift at the far corners
   Stage 3 takes 34.4% at ss_cold and 31.3 to 31.6% at ff, against a third
   within 1%. This has no row of its own and was not diagnosed. Every device
   stays within 1.32 V there (1.265 V at ff_hot).

Several TX MIMs are larger than one MIM may be
   The TX is not drawn, but the stack divider's 80u MIMs, the 82u hold
   MIMs and stage 3's 141u hold MIM exceed the 5625 um² that rule MIM.g
   allows a single MIM, as the RX coupling capacitors did. They must be split
   into units in the schematic before the TX is drawn.

RX bias
-------

The planted start-up fault is caught only at the cold corners
   With the start-up device open, the beta-multiplier still leaves its
   zero-current state at tt (5.3 us), ss_hot (0.70 us) and ff_hot (0.21 us),
   because at very low current the degeneration does nothing and the loop
   gain is K = 8, so junction leakage is enough to start it. At ss_cold and
   ff_cold it stays at zero for the whole 25 us run, so ``bias_startup``
   fails and the fault is caught. Making the zero state stable so that the
   fault fails at every corner would weaken the design, so nothing was
   changed.

First bias current too high
   With 54 um of rppd degeneration the ports carried 6.3 uA at tt. The
   resistor was lengthened to 68 um, which gives 4.9 uA.

RX rectifier and comparator
---------------------------

The rectifier pairs cannot sit on a grounded diode bias
   The 256 um² lv NMOS in weak inversion needs a gate-source voltage at or
   below 0 V at ff and 125 C, so a diode-biased gate with grounded sources
   has no room. Both pairs now share one tail current source, with the gates
   at a 2u/2u diode near 0.45 V, and the common source finds its own level.

A threshold step made from the bias current is PTAT
   A step of ibias times R grows with temperature, which is the R6 failure
   over again. The step current comes from ``vdd`` through a poly resistor,
   so the gate step is fixed and the threshold falls as 1/T.

The load drop spread 2.5 times across corners
   The PTAT bias alone runs from 3.1 to 7.9 uA over the corners. Adding the
   ``vdd``-derived step current to the bias diode narrows the drop to 0.21
   to 0.37 V. The ff_hot figure is over the planned 0.35 V.

Wide PMOS fingers carry less than narrow ones in the kit model
   A single 24 um finger carried less current than a 16 um one, so the
   hysteresis ratios came out wrong. The comparator uses PMOS fingers of
   about 4 um.

PMOS diode loads starved the comparator's input pair
   With its inputs only 0.2 to 0.36 V below ``vdd``, the NMOS pair went into
   triode under PMOS diode loads and the stage never latched. A
   preamplifier with rppd loads now sits ahead of the hysteresis stage.

The single-stage latch was slow
   It needed more than 40 ns to flip at a few mV of overdrive. Preamplifier
   gain, a short and lightly loaded latch and more tail current fixed it.

A large comparator input pair slowed the envelope
   A 72 um² input pair set an envelope time constant of about 15 ns. The
   pair is now 28 um², the load resistance is halved and the rectifier
   current doubled, with W/L of 144 to stay in weak inversion.

Replica gates tied straight to the bias followed the source node
   Through their gate capacitance they followed each step of the common
   source, while the AC-coupled signal gates did not, which put a 0.6 mV
   bump on the 1 mV threshold and a 30 ns tail on every edge. The replica
   gates now get the same coupling capacitors (to ``grx``) and bias
   resistors as the signal gates.

Hysteresis grew tenfold at high temperature
   A cross-coupled ratio of 1.25 gave ±1 mV at -40 C and ±10 mV at ff_hot,
   close to the idle level, so the comparator could fail to release. The
   ratio is now 1.125.

The mismatch bench took its maximum step from ``tran``
   With ``tran 20p``, ngspice limited every step to 20 ps and a run took over
   3 minutes. It now uses ``tran 1n``.

The mismatch bench counted decoded bursts as missed
   In the first full sign-off run, four of the 40 samples at ss_cold read
   ``missed_40mv`` of up to 3, although sample 13 rose 11.5 ns into each
   burst and fell 12.7 ns after it. The bench counted edges as a mean times
   a length, which is not an exact whole number, so a count that printed as
   1 failed the test for 1. The counts are now rounded, in
   ``benches/rx_mismatch_count.ctl``, and ``tests/measure_test.sh`` runs it
   on known waveforms, one of which fails without the rounding.

The mismatch bench counted a late fall as a miss
   An output fall within 10 ns of a burst's end landed in the next window.
   The windows were corrected, and each burst must give exactly two edges.

The mismatch bench cost 136 CPU minutes for its 40 samples
   Three bursts at each level and a 200 ns sweep took up to 6.3 minutes a
   sample. The bench now drives one 40 mV burst, one 10 mV burst and a ramp
   from 10 to 45 mV and back, and a sample takes 0.85 CPU minutes (run
   ``mismatch_mc40``). Gear at ``reltol=1e-3`` damped the carrier at the
   rectifier input to 26.5 mV for a drive that gives 38.5 mV at a 25 ps
   step, and the trapezoidal rule on its own long steps let the amplitude
   wander by 1 to 2%. The bench integrates with the trapezoidal rule at a
   step of a tenth of the carrier period, and its margins are within
   0.08 mV and its delays within 0.17 ns of a 25 ps run at tt and ss_cold.

The trip point was read on the carrier ripple
   The count script took ``rect - ref`` at the instant of the output edge,
   which carries about 1.1 mV peak to peak at twice the carrier. The trip is
   now the average over 1 ns around the edge.

The 10 mV margin was read against the rising trip
   On a moving input the rising trip reads late by the comparator's lag,
   which made the 10 mV margin optimistic. It is now read against the
   falling trip on the way down, so both margins are pessimistic by the lag
   (about 1.3 mV at tt and 2.0 mV at ss_cold with the 160 ns ramp).
   ``--at ramp_time=640n`` gives the near-static trips. The mean 10 mV
   margin at ss_cold fell from 10.13 to 6.17 mV, by about the gap between
   the two trips, and no design change is behind it.

A fixed gate step missed 40 mV at ff_hot
   The step fell as 1/T while the response fell as 1/T², and a core run
   missed every 40 mV burst at ff_hot (margin -6.4 mV). The replica gates
   now sit dV above and below the signal gates' bias, so both pairs follow
   the same Bessel law and the threshold is a carrier amplitude.

dV taken as a share of vdd moved the threshold
   It ran from 10.3 mV at ss to 12.7 mV at ff, which would have put the
   threshold near 38 mV at ff. dV is now a share of the bias diode's voltage
   (0.42 to 0.45 V at every corner), 8.3 to 8.7 mV.

The load drop reached 0.40 V at ff_hot
   The PTAT share of the diode current was one cause, and the 2u/2u tail
   was the other: with 0.19 V across it, it carried 9% less than the diode
   at ss_cold, which widened the spread. The diode and tail are six 4u/4u
   units each, more of the diode current comes from ``vdd`` and the loads
   are shorter. The drop is now 0.21 to 0.35 V.

The preamplifier's input pair sat in triode at the hot corners
   Its loads dropped 0.58 V and left 0.09 to 0.10 V across the pair, for a
   gain under 1 and delays of 18 and 28 ns at ss_hot. Halving the
   preamplifier tail brought them to 10.0 and 15.4 ns.

The latch was slow to release
   Its nodes swing about 0.3 V, and after 2.4 mV of overdrive it took 8 to
   10 ns. Doubling its tail brought ss_hot to 9.8 ns rising and 10.5 ns
   falling on the schematic. A second gain stage bought almost nothing.

The mismatch margins were unbalanced
   At dV of 7.2 mV the 40-sample means at ss_cold were 12.4 mV at 40 mV and
   7.6 mV at 10 mV. At about 8.5 mV they are 9.8 and 10.2 mV.

The burst count's readability check never fired
   ngspice reads ``>`` inside ``let`` as output redirection. The script uses
   ``gt`` and ``ge``, and a known-answer case now feeds it a missing input.

Two of 40 samples failed at ss_hot
   With the pairs' gates driven against a common source, the nominal
   margins at ss_hot were about 4 mV against a sigma near 2 mV, and the
   recorded 40-sample run at ss_hot had one sample that missed every 40 mV
   burst and one that toggled at 10 mV. The response to the carrier falls
   as 1/T^2 in weak inversion, so the span of ``rect - ref`` between the
   10 mV and 40 mV carriers was 8 mV at ss_hot against 20 mV at ss_cold,
   while the offsets stay. Each rectifier device now takes one coil end on
   its gate and the other on its source. In weak inversion the source
   counts n times the gate, so the response is about five times larger for
   the same devices and no extra current. The span at ss_hot is now about
   47 mV (schematic, split held in each state).

The comparator had no hysteresis, so noise chattered the output
   A carrier that passed slowly through the threshold gave 2 to 6 extra
   output edges with seeded noise of the size that ``.noise`` gives. The
   replica split now switches with the output between 5.0% and 4.3% of the
   bias diode's voltage, so the hysteresis is a fixed carrier step (about
   29 mV rising and 25 mV falling at every corner) and scales with the
   response at every temperature. A capacitive kick carries the step to the
   replica gates at once, because their 200 ns gate networks would
   otherwise delay it. The split then holds within 0.3 mV of its step for
   100 ns at tt (schematic), because the kick is sized to the ladder's share.

One split switch was driven from an analog node
   The first cut drove the output-high switches from the comparator's
   ``stage`` node. The operating point then settled with ``stage`` at
   0.68 V, both switches of a pair off and ``out`` high at idle. Both switch
   gates now come from full-swing logic (``stage_b`` and an inverter).

A floating split gave a third operating point
   With both switches of a pair off, the split node floats, and at ss_cold
   the operating point settled with ``out`` high and ``rect - ref`` at
   -0.3 mV with no carrier. A ``.nodeset`` or ``.ic`` on ``out`` did not move
   it. A keeper now holds each split node at its output-low tap. The first
   keepers were weak NMOS devices, which do not conduct below a ``vdd`` of
   about 1 V, so on a slow power-up the replica gates fell up to 210 mV
   below the signal gates and ``out`` went high (review row R42). The
   keepers are now 114 kohm rppd resistors, which leave the output-high
   split within 0.1 mV of its tap.

The keepers let the replica gates lag on power-up
   With 114 kohm keepers, a 5 us ramp of ``vdd`` from 0 V (no carrier,
   schematic core) drove ``rect - ref`` down to -104 mV at tt and -176 mV at
   ss_cold, and ``out`` stayed high from 0.55 V of ``vdd`` until 0.1 us after
   the ramp at ss_cold. Below about 1 V neither split switch conducts, so
   the replica gates charged their 10 pF coupling capacitors through the
   keepers while the signal gates charged through 20 kohm. The keepers now
   match the gate resistors, and ``rect - ref`` dips by at most 4 mV on the
   same ramp. ``out`` still goes high while ``vdd`` is between about 0.3 and
   0.8 V, where the comparator cannot decide, and holding it low there is
   the supply monitor's task (R22 and R42 in ``doc/design_review.rst``).

A slow falling crossing glitched the output at ss_hot
   On the hysteresis bench's slow ramp (2 mV/us near the trip) the
   comparator's ``stage`` node sat near mid-rail, ``decision`` and
   ``decision_b`` both stayed near 0.6 V for about 5 ns, and both kick
   switches of each pair conducted. The kick nodes then moved out of step,
   because a pull-down to ``grx`` is much stronger than an NMOS passing
   0.4 V, so at the falling edge both replica gates dipped together and
   ``rect - ref`` fell by 1.3 mV. The output fell to 0.43 V, came back high
   for 168 ns and only then fell for good. The kick switches also drew
   ``ibias`` down by 17 mV while both conducted. A weak inverter from
   ``decision`` back onto ``stage_b`` now latches the pair, so both switch
   within a fraction of a nanosecond, and the kicks draw their high level
   from a filtered copy of ``ibias`` (114 kohm and 2.4 pF).

The source-driven pair loaded and detuned the tank
   The first cut of the gate-to-source drive, with the six-unit tail,
   brought the carrier at the rectifier input down from 50.1 to 33.8 mV at
   ss_hot and from 62 to 42 mV at tt (schematic core, carrier bench). Two
   causes were found. The signal pair draws its tail current from the coil
   ends, and the pair's gate to source capacitance now sits across the
   coil, which put the loaded tank near 1.8 GHz with the old 0.35 pF load
   estimate. The tail is now three units and the load estimate 0.5 pF, and
   the carrier reads 60.2 mV at tt and 48.7 mV at ss_hot on the schematic
   core. The loads went from 10.7 to 20 kohm to keep the span.

The comparator sets most of the offset at 125 C
   Forty samples at ss_hot (schematic, MOS mismatch only) gave a margin
   sigma of about 2.2 mV. Runs with the mismatch turned off per device
   (``mm_ok=0``, 20 samples each) put about 1.2 mV on the rectifier and
   2.3 mV on the comparator, whose decision stage and loads are 1 to 2 um^2
   devices behind a preamplifier gain of about 3. A decision stage of twice
   the width cut its share but added 1.7 ns to each edge at ss_hot, which
   the ramp in the mismatch bench reads as lost margin, so it was not kept.
   The larger span of the gate-to-source drive is what carries the hot
   corner.

The extracted core is 5 ns slower than the schematic
   At ss_hot the extracted core rose 18.3 ns after the carrier against
   12.8 ns on the schematic. Removing the comparator's wiring capacitance
   from the extracted netlist took 3.3 ns off the rise at tt, and the rest
   is spread over the rectifier's nodes. The mismatch bench reads its trips
   on a moving ramp, so each nanosecond costs margin, about 3.5 mV at
   ss_hot in all.

The first burst after a fast power-up rose far late
   After a 100 ns ramp of ``vdd`` from 0 V, ``rect - ref`` rose to about
   +178 mV at 0.5 us at tt and at 0.9 us at ss_cold, and at tt it was still
   +95 mV at 1 us against +44 mV settled. The rectifier's gate networks
   (about 20 kohm and 10 pF) charge long after the bias currents have
   settled. The first carrier must pull the extra through the threshold,
   so a burst 1 us after the ramp rose 174.7 ns late at ss_cold and a burst
   at 0.5 us 657 ns late (run ``readiness``). No fix is in the circuit. The
   datasheet gives the time after which edges come with their settled
   delay (1.5 to 2.5 us), and the supply monitor's power-on hold (R22) is to
   cover it.

The mismatch margins carried the hysteresis
   Averaged over the nanosecond around an output edge, each trip mixed the
   levels before and after the split's step, and the 40 mV level was read
   with the output high. The trips are now read over the nanosecond that
   ends 0.5 ns before each edge, the step is read across each edge with the
   ramp's own slope taken out, and each level is brought to the output-low
   state before it is compared, so both margins are net of the hysteresis.

RX core layout
--------------

The coupling capacitors broke rule MIM.g
   One MIM may cover at most 5625 um², and each 80u x 80u coupling
   capacitor covered 6400 um². The rule cannot be met in layout alone,
   because netgen compares a capacitor's perimeter within 1%. Each is now two
   80u x 40u units in the schematic, drawn stacked with their plates joined.

LVS found ``ibias_rect`` open
   The decoupling capacitor's top plate carried the port label instead of a
   wire to the net. Every plate is now wired to its net's track.

The wiring channel shorted nets through the guard ring
   The channel was placed before the lower band of devices and overlapped
   the array's guard ring. It is now placed after that band.

Metal2 spacing on the short-channel devices
   Their stripes are only 0.51 um apart, so full-width Metal2 broke M2.b.
   Those terminals now take a 0.26 um Metal2 stub.

The array dummies did not drop out of LVS
   A dummy with its gate on ``grx`` and its drain and source shared is not
   dropped. Each dummy's gate is now tied to its own source stripe, so all
   three terminals sit on ``source``.

The first extraction doubled the receiver's delay
   The extracted core rose 24 ns after the burst against 13 ns on the
   schematic, and the 40 mV margin fell from 3.1 to 1.0 mV. A run with the
   comparator's wiring capacitance removed brought the figures back, while
   one without the dummies' gate capacitance barely changed them. The
   comparator's inner nodes carried 26 to 47 fF, much of it between partner
   nets. The input pair was moved next to the array, the shorter blocks were
   raised to the channel, the track pitch went from 0.8 to 1.0 um, partner
   nets were put at opposite ends of the channel and ``rect`` and ``ref``
   were given quiet tracks.

Only the first diode stripe of the rectifier bias row was wired
   The new 4u/4u mirror units hold six diode units, and LVS failed on the
   row. A bus now serves every drain stripe.

Model
-----

The development runs below are ``signoff sim signoff/ascent_bridge.toml
model`` on the commits named, each with the comparator deck of that time.

The model's fits took 41 CPU minutes over five corners
   The TX fit ran one 100 ns burst at a 10 ps step and the RX fit 1000 ns at
   10 ps. The TX fit now runs a 70 ns burst at 15 ps, which gave the same
   start and carrier within 0.2% at tt and ss_cold. At ss_cold the carrier
   still grows by 5% between 30 and 90 ns into a burst, so a 46 ns burst read
   ``rx_amp_mv`` 3.6% low. The RX fit runs a 300 ns burst, 140 ns off and six
   carrier levels at a fixed 25 ps step. The trapezoidal rule moves a tank's
   response from omega to 2/h tan(omega h/2), which read the carrier at the
   rectifier 1.1% low at a fixed 20 ps step and 2.5% low at error-controlled
   steps of about 25 ps, so the deck drives the coils at
   2/h atan(omega h/2) and the bench stops if the record did not keep its
   step. The two fits took 11.9 CPU minutes over five corners (runs
   ``model_cut`` and ``model_cut3``).

The fitted stop and slow pole depend on the record
   ``tx_off_ns`` and ``tx_ring_ns`` change with where the burst ends, by up
   to 0.13 ns between bursts of 46 and 100 ns at tt, and they enter the
   model's falling delay almost one for one. The rectifier's tail is slower
   than one pole, so ``rect_slow_ns`` falls with a shorter record (62 to
   58 ns at tt, 74 to 60 ns at ss_cold). The model's falling delay moved by
   0.7 ns at tt and ss_cold, and ``delay_error_ns`` stayed within 1.5 ns at
   every corner.

A free rectifier offset made the gain fit ambiguous
   Fitted with an offset, the tt levels from 0 to 124 mV at the rectifier
   input were matched as well by a balance of 61 mV and an offset of 29 mV
   as by a balance of 24.5 mV and none, so the printed balance meant nothing
   (commit 0ff996a). Without mismatch the loads match, so the offset is held
   at zero. The balance then comes out at 23 to 25 mV at every corner, close
   to the 2 sqrt(2) dV that the replica split sets.

One rectifier pole missed the slow tail
   After a burst the rectifier output falls within about 10 ns to a few mV
   above its rest level and then creeps the rest of the way over about
   100 ns. At tt it still sat 5.7 mV above rest 75 ns after a 124 mV level.
   One pole fitted over such steps came out at 8 ns and put the falling
   edge late. The model's rectifier now has a second, slow pole in parallel,
   and the two are fitted together over a 400 ns burst from rest at the
   link's level. The gain levels come after that burst, because strong
   levels leave the longest tail.

The comparator delays depend on how the rectifier output moves
   Timed from the circuit's own threshold crossing in the RX fit, the
   comparator delays left the model's edges up to 0.6 ns off the fit's own
   output edges, because the two poles miss the first nanoseconds of the
   rise. The delays are now timed from the fitted curve's crossing, and the
   RX fit's burst grows and rings down as the fitted TX does, not as a step.

The link bench's steps under-resolve the carrier at the cold corners
   With no maximum step, ngspice takes about six steps a carrier period in
   ``link``. At ss_cold the carrier at the rectifier then read 43.9 mV
   against 56.1 mV with a 25 ps maximum step, and one 50% period's delays
   read 18.18 and 17.22 ns against 17.67 and 19.08 ns (runs of
   ``model/fit/link_period.spice`` at ss_cold on commit 0ff996a). The earlier
   check of the tt link at a 0.1 ns maximum step did not constrain the step,
   because the integrator was already taking steps of about 0.09 ns. The
   model bench's transistor period now runs at a 50 ps maximum step. The
   ``link`` bench keeps its own steps, because its tt run already takes
   23 minutes against a 45-minute guard, so its delays at the cold corners
   are off by up to 1.9 ns, far inside the 40 ns and 3-point limits.
   ``signoff/pending`` lists this as ``link_step_cold``.

The model's fall is late at the cold corners
   At ff_cold the model's falling edge comes about 2 ns after the
   transistor period's. After the 1 us burst of the link, the rectifier
   output falls to about 0.75 mV below where it falls after the fit's 400 ns
   burst, and near the threshold it moves at only about 0.4 mV/ns. A fit
   burst as long as the link's would cost about 3 minutes a corner. The
   difference stays under the 3 ns of ``model_agreement``.

The comparator has no DC hysteresis
   The DC sweep up and down finds the same threshold in both directions at
   every locked corner, and a slow transient ramp at tt differs only by the
   comparator's delay on the ramp (``doc/comparator_thresholds.rst``). The
   cross-coupled loads, 12% wider than the diodes, do not make the stage
   bistable, and the source comment that gave 0.24 to 0.32 mV of hysteresis
   was wrong. The model takes the two equal thresholds from the sweep, and
   its comparator accepts them. The receiver's hysteresis is now made by the
   rectifier's switched split instead, and the comparator keeps none of its
   own.

Most circuit slips were not caught by any row
   The second planted fault had to move a fitted figure and fail a row.
   Each slip below was applied to a copy of commit 2d1085f and run in
   ``carrier`` at one corner. A kick line or one Cs plate left on no other
   net stopped ngspice at the operating point, and a crash is no catch. All
   six kicks on the rising line made the start 9.2 ns at tt and 19.6 ns at
   ss_cold, against 2.8 and 7.5 ns, but the delay stays under 40 ns. Without
   the Cs pair between stages 2 and 3, or with the stage 1 to 2 pair at a
   tenth, the carrier at ss_hot read 48.6 and 48.5 mV against 49.3 mV, and a
   ballast ten times wider raised the drain peak at ff_hot only to 1.273 V.
   The RX tank load written a decade low dropped the carrier at ss_hot to
   29.6 mV, so that slip is the planted fault
   (``tests/faults/rx_tune_decade.patch``), caught by ``carrier_amplitude``.

The split put the model's falling edge 3 to 6 ns late
   With the hysteresis in the replica split, ``model`` runs on commit
   22f1975 (run ``model_v8``) missed ``model_agreement`` at tt, ss_hot and
   ff_cold by up to 6.1 ns, the model's fall always late. The model's
   rectifier has no split, so the fit read the output-high levels as part of
   its curve, and the comparator's falling delay absorbed both the split's
   step and a pole error that was larger on the fit's 300 ns burst than on
   the compared 1 us period. The fit now brings ``ref - rect`` to the
   split's output-low state, moves the hysteresis into the model
   comparator's falling threshold (``cmp_dn_mv``, which the
   ``hysteresis`` deck's ``hysteresis_mv`` lowers), and drives the RX fit
   with a 1 us burst, as long as the compared period. Timing the comparator
   from the circuit's own crossings instead of the fitted curve was tried
   and put the model's fall 2 to 6 ns early. Offline refits of the saved
   run ``model_v9`` agreed within 0.6 to 1.5 ns at the five corners. The RX
   fit now costs about 1.5 CPU minutes more a corner.
