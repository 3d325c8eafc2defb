# ascent-bridge

ascent-bridge is the isolated PWM channel of a GaN gate-driver power-management chip on IHP SG13G2. A TX die keys a 2 GHz carrier with the PWM signal. Its oscillator is three capacitively coupled class-D stages stacked between the TX supply and ground, so they share one current, and their three coil voltages add in a single RX coil across the molding compound. The RX die resonates that coil at the carrier, rectifies the envelope with a differential MOS rectifier, and restores the PWM edges with a hysteretic comparator. A beta-multiplier with its own start-up circuit biases the receiver. The PWM runs at 500 kHz. The RX supply `vdd` is 1.08 to 1.32 V, the TX stack supply `vtx` is 1.08 to 1.2 V, and the temperature range is -40 to 125 C.

```
 pwm ─► tx_drive ×3 ─► tx_stage 3 (P)       ─ coil 3 ┐
 (vtx)  tx_timing       tx_stage 2 (N, iso)  ─ coil 2 ├─ k = 0.008 each ─► RX coil ─ C_rx ─► rx_core: rectifier ─► comparator ─► out
        tx_start ×3     tx_stage 1 (N)       ─ coil 1 ┘   (molding)       (tap to grx)    signal + replica   hysteresis     (vdd)
        tx_bias, ballast, Cs between neighbours                                                 ▲                 ▲
                                                                                           rx_bias (beta-multiplier + start-up)
```

Every analog block is transistors on the kit's devices. The TX is simulated as a schematic with estimated wire loads, and the RX core from its drawn and extracted layout. A real-number SystemVerilog model of the link (`model/`) takes its parameters from block simulations at each corner, agrees with a transistor period on edge delay within 2.1 ns, and carries the records that are too long for transistors. `doc/datasheet.rst` is the user's datasheet.


The TX starts each burst from switch edges rather than from noise. Each stage's gate bias is held on a capacitor between bursts, and one timing chain (`tx_timing`) ties every gate to its bias through low-resistance switches (`tx_start`, `tx_start_m`) for about 0.6 ns after the PWM edge, then kicks every tank with a charge step on its drains. The carrier reaches half its amplitude 2.8 ns after the edge at tt, the same for every burst and within 0.5 ns at the link's integration settings. The RX threshold is set by splitting the replica pair's gates by plus and minus 8.5 mV about the signal pair's bias, so the threshold is a carrier amplitude at every temperature. The RX core is drawn (`layout/rx_core.py`), and every receiver figure below comes from its extraction.

## Results

The transistor figures below come from `signoff sim` runs of the design as merged in commit 46662ff, whose circuits later commits leave unchanged, and the model figures from the run `build/signoff/model_final` of the `model` bench on commit 64ee65f. The TX, the coupler and `rx_bias` are simulated from their schematics and the RX core from its extracted layout (capacitance only). Each bench was run with the command in the table below the results.

| Row | Source | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|---|
| `function_tt`, `function` (decode errors) | `link`: TX schematic, RX extracted | 0 | 0 | 0 | 0 | 0 | 0 | met |
| `carrier_amplitude` (mV) | `carrier`: TX schematic, RX extracted | at least 40 | 61.8 | 56.2 | 49.3 | 70.1 | 63.9 | met |
| `carrier_frequency` (GHz) | `carrier` | 1.8 to 2.2 | 1.985 | 1.946 | 1.970 | 2.017 | 2.047 | met |
| `tx_vds_peak` (V) | `carrier` | at most 1.32 | 1.205 | 1.145 | 1.130 | 1.248 | 1.264 | met |
| `delay_rise` (ns) | `link` | at most 40 | 10.5 | 18.2 | 17.0 | 7.4 | 9.4 | met |
| `delay_fall` (ns) | `link` | at most 40 | 19.4 | 17.5 | 19.7 | 21.6 | 19.6 | met |
| `duty_error_30` (points) | `link` | ±3 | 0.44 | -0.04 | 0.13 | 0.70 | 0.51 | met |
| `duty_error_50` (points) | `link` | ±3 | 0.44 | -0.03 | 0.13 | 0.69 | 0.50 | met |
| `duty_error_80` (points) | `link` | ±3 | 0.44 | -0.03 | 0.13 | 0.71 | 0.51 | met |
| `power` (mW, 50% duty) | `link` | at most 14 | 5.73 | | | | | met |
| `bias_startup` (us) | `startup`: bias schematic, RX extracted | at most 10 | 0.100 | 0.113 | 0.106 | 0.098 | 0.092 | met |
| `bias_loop_gain` (dB) | `bias_loop`: bias schematic, RX extracted | at most -3 | -9.12 | -8.97 | -8.89 | -9.28 | -9.09 | met |
| `decode_40mv`, `reject_10mv` (40 samples at ss_cold) | `rx_mismatch`: RX extracted | 0 | | 0 | | | | met |
| `core_decode` (errors, `signoff/rx_core.toml`) | `core`: RX extracted | 0 | 0 | 0 | 0 | 0 | 0 | met |
| `model_agreement` (ns) | `model`: model against a transistor period | at most 3 | 0.45 | 1.52 | 1.14 | 2.09 | 0.16 | met |
| `model_bench` (failed checks) | `model`: model | 0 | 0 | 0 | 0 | 0 | 0 | met |

| Bench | Command |
|---|---|
| `link` | `signoff sim signoff/ascent_bridge.toml link --corner tt` and `--corner ss_cold,ss_hot,ff_cold,ff_hot -j 5` |
| `carrier` | `signoff sim signoff/ascent_bridge.toml carrier --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 4` |
| `startup`, `bias_loop` | `signoff sim signoff/ascent_bridge.toml startup bias_loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3` |
| `core` | `signoff sim signoff/rx_core.toml core --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3` |
| `rx_mismatch` | `signoff sim signoff/ascent_bridge.toml rx_mismatch --corner ss_cold --samples 40 -j 3` |
| `model` | `signoff sim signoff/ascent_bridge.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5 --out build/signoff/model_final` |

The stretch rows, 20 ns on each edge, are met on the rising edge at every corner and on the falling edge at every corner but ff_cold (21.6 ns). The `link` bench takes about six steps a carrier period, which under-resolves the carrier at the cold corners: at ss_cold it reads 43.9 mV at the rectifier against 56.1 mV with a 25 ps step. The `model` bench runs one 50% period of the same circuit at a 50 ps maximum step, and its delays (below) differ from the `link` figures by up to 1.9 ns, on the falling edge at ss_cold. A finer step in `link` itself would take its tt run past the 45-minute guard, so this stays listed in `signoff/pending` (`link_step_cold`). An earlier rerun of the tt `link` deck at a 0.1 ns maximum step did not tighten the step, because the integrator was already taking about 0.09 ns.

At ss_cold all 40 fixed-seed mismatch samples decode every 40 mV burst and none toggles at 10 mV (`decode_40mv` and `reject_10mv` met). Over those samples the 40 mV margin has a mean of 8.84 mV, a sigma of 2.90 mV and a least value of 1.83 mV (sample 3), and the 10 mV margin a mean of 10.13 mV, a sigma of 2.96 mV and a least value of 5.15 mV (sample 14). At ss_hot the receiver has no margin for mismatch: 2 of 40 samples fail in the recorded run of `doc/mismatch.rst`, which the specification does not hold but `signoff/pending` lists.

Without mismatch the `core` bench reads the margins and the receiver's own delays below, from the carrier's half-amplitude crossing to the output edge.

| Figure (`core`, extracted) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| margin at 40 mV / 10 mV (mV) | 5.94 / 7.47 | 8.65 / 10.33 | 3.38 / 4.05 | 9.97 / 11.62 | 3.34 / 4.77 |
| receiver delay, rise / fall (ns) | 11.15 / 11.14 | 11.84 / 11.82 | 14.07 / 14.60 | 9.09 / 8.89 | 11.98 / 10.60 |

In `signoff run signoff/rx_core.toml --only drc,lvs,pex` on commit 46662ff the drawn core passed the kit's KLayout DRC with no error, matched its schematic in netgen, and was extracted by Magic. It measures 451.8 um by 201.5 um (`rx_core.area_um2` of 91047) and adds 1032 fF of wiring (`rx_core.wiring_fF`), most of it the MIM bottom plates on `grx`. The planted wiring slip `tests/faults/rx_core_centroid_slip.patch`, one signal unit's drain on `ref`, must fail LVS, and the planted open start-up device `tests/faults/rx_bias_startup_open.patch` must fail `bias_startup`. It did so at ss_cold and ff_cold in a `signoff run --only faults` with the new `startup` bench on commit 2d07c2e. Both are checked in every CI run.

![RX core layout](doc/rx_core_layout.png)

The TX start figures from `carrier` are below (same run). The start is the time from the PWM edge to half the settled amplitude at the rectifier input, for the first burst and for a second one after 400 ns off. `make carrier-start` reruns tt and ss_hot with a 10 ps step and with the link's integration settings. In its run on commit 520f34c, whose TX is the one above, the start read 2.79 and 3.15 ns at tt and 4.22 and 4.68 ns at ss_hot, both bursts alike within 0.01 ns.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| start, first / second burst (ns) | 2.80 / 2.80 | 7.47 / 7.46 | 4.22 / 4.22 | 1.92 / 1.92 | 2.18 / 2.18 |
| stop (ns) | 2.40 | 2.85 | 2.76 | 1.91 | 2.06 |
| release skew between stages (ps) | 28 | 209 | 47 | 5 | 30 |
| stage shares (%) | 33.4 / 33.2 / 33.3 | 32.4 / 33.3 / 34.4 | 33.0 / 33.9 / 33.2 | 35.0 / 33.4 / 31.6 | 35.0 / 33.7 / 31.3 |
| lowest node A / B through the start (V) | 0.665 / 0.339 | 0.635 / 0.332 | 0.628 / 0.322 | 0.700 / 0.372 | 0.718 / 0.372 |

The start is slowest at ss_cold (7.5 ns), where the release skew between the stages is 209 ps against the plan's 50 ps. The stage shares stray outside 1% of a third at ss_cold and at ff. Both are recorded in `doc/design_notes.rst`, and neither moves a row.

## Model

`model/` holds a real-number SystemVerilog model of the link, one module a file, which runs in Icarus Verilog. `tx_oscillator` keys the TX envelope: at `tx_on_ns` after the PWM edge it takes the seed `tx_seed_frac` and grows as a logistic with time constant `tx_grow_ns`, and at `tx_off_ns` after the falling edge it rings down with `tx_ring_ns`. `rx_tank` lags it by `rx_tank_ns` and scales it to `rx_amp_mv` at the rectifier input. `rx_rectifier` gives the weak-inversion law of two pairs on one tail, `swing * (I0(a/nUT) - I0(balance/nUT)) / (I0(a/nUT) + I0(balance/nUT))`, which saturates at the tail current for strong carriers, through a fast and a slow pole in parallel. `rx_comparator` switches at its two thresholds and delays each edge. Every parameter is a plusarg, and the model prints each one that it was given.

The `model` bench (`tools/model_bench.py`, a command bench that simulates the blocks through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`) fits these parameters at each corner in its own run folder. It runs `model/fit/tx_envelope.spice` (the whole link, one 100 ns burst at a 10 ps step) for the start, stop, carrier amplitude and tank lag, `benches/comparator_dc.spice` for the two thresholds by a DC sweep up and down, and `model/fit/rx_response.spice` (the RX driven through the coils, one 400 ns burst shaped like the fitted TX envelope, then nine carrier levels) for the rectifier curve, its poles and the comparator delays. Beside them it runs one 50% period of the link on transistors (`model/fit/link_period.spice`, 50 ps maximum step), then the model on the same period and on the self-checking testbench `model/link_model_tb.sv` (one period each at 30, 50 and 80% duty, each edge checked for delay, duty error, a missing or extra edge and an unknown output). It prints `delay_error_ns`, the larger difference on either edge, and `bench_failures`. The fitting functions are tested on known signals by `tests/model_fit_test.py`, and the model and its testbench by `tests/model_test.sh` (19 cases in `tests/cases/model_*.params`, made by `tests/cases/make_model_cases.py`).

| Fitted parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| `tx_on_ns` | 1.06 | 2.79 | 1.81 | 0.52 | 0.71 |
| `tx_grow_ns` | 0.297 | 1.21 | 0.527 | 0.196 | 0.216 |
| `tx_off_ns` | 0.497 | 0.863 | 0.718 | 0.425 | 0.357 |
| `tx_ring_ns` | 0.439 | 0.589 | 0.581 | 0.384 | 0.418 |
| `rx_amp_mv` | 61.6 | 56.1 | 49.2 | 70.0 | 63.8 |
| `rx_tank_ns` | 0.71 | 0.87 | 0.71 | 0.65 | 0.65 |
| `rect_nut_mv` | 75.5 | 57.0 | 94.0 | 62.0 | 102.5 |
| `rect_balance_mv` | 24.0 | 24.75 | 24.0 | 23.25 | 24.75 |
| `rect_swing_mv` | 440 | 356 | 373 | 496 | 499 |
| `rect_tau_ns` | 4.07 | 4.57 | 4.85 | 3.42 | 3.85 |
| `rect_slow_ns`, share | 62, 8.9% | 74, 7.7% | 88, 5.7% | 59, 13.4% | 62, 9.3% |
| `cmp_up_mv` = `cmp_dn_mv` | 0.241 | 0.177 | 0.258 | 0.205 | 0.312 |
| `cmp_rise_ns` | 5.95 | 7.01 | 9.02 | 4.50 | 5.98 |
| `cmp_fall_ns` | 8.97 | 9.21 | 11.58 | 8.32 | 9.14 |

`tx_seed_frac` is 0.05 and `rect_offset_mv` 0 at every corner. The two comparator thresholds are equal because the comparator shows no hysteresis in its DC sweep (`doc/comparator_thresholds.rst`).

| One 50% period (ns) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| transistors, rise / fall | 10.23 / 19.62 | 17.90 / 18.97 | 16.48 / 19.84 | 7.27 / 21.20 | 9.22 / 19.39 |
| model, rise / fall | 9.78 / 19.77 | 16.39 / 19.67 | 15.34 / 20.43 | 6.99 / 23.29 | 9.09 / 19.24 |
| `delay_error_ns` | 0.45 | 1.52 | 1.14 | 2.09 | 0.16 |

`make model-records MODEL_RUN=build/signoff/model_final` ran the model on each corner's parameters, on commit bea8467, and wrote `doc/model_records_CORNER.rst`. Over duty from 10 to 90% at 500 kHz the duty error stays within 0.16 to 0.82 points. The shortest pulse that comes out as one clean pulse is 2.6 ns at ff_cold and 10.5 ns at ss_cold. The PWM frequency can rise to 1.85 MHz at ff_cold, 3.0 MHz at tt and ff_hot, 6.2 MHz at ss_hot and 11.4 MHz at ss_cold before the duty error passes 3 points, which is what ends decoding first at every corner, because the falling edge is slower than the rising one.

The planted fault `tests/faults/rx_tune_decade.patch` writes the RX tank load a decade low, so the RX tank tunes near 1.78 GHz. In `carrier` at ss_hot the carrier fell from 49.3 to 29.6 mV, below the 40 mV of `carrier_amplitude`, which catches it in every CI run. In a `model` run at ss_hot on a patched copy of commit 783ea18 the fitted `rx_amp_mv` fell from 49.2 to 29.5 mV, and the transistor period's rising delay grew to 40.2 ns.

## Using it

You need ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module for the layout, Magic and netgen, Icarus Verilog (`iverilog`, `vvp`) and NumPy for the model, and the sign-off command `signoff`, which the project needs and does not ship. Only a run whose last line is SIGNOFF PASS is signed off. Both configurations end SIGNOFF PASS. `signoff/pending` lists the project's own open items, records not made and figures outside the plan's budgets that no row holds, each with its reason, and CI prints it. A row that is missed and not listed there makes `signoff run` end in SIGNOFF FAIL with exit status 1, so `make test` and CI fail.

| Command | What it does |
|---|---|
| `make` | runs the `link` bench at tt, which takes about 23 minutes on one core and prints nothing until it ends. It says so before it starts, then prints each row's figure, and exits 1 (make ends in `Error 1`) if a row is missed |
| `make test` | runs all that CI runs: the coupler test, the measurement tests, the model-fit and model tests, the layout, `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. It exits 1 if any part fails |
| `make model` | runs the `model` bench at tt: the block fits, the model in Icarus and one transistor period, about 9 minutes on two cores |
| `make layout` | draws the RX core into `build/rx_core.gds` and its picture into `doc/rx_core_layout.png` |

To run one bench at one corner while you design, use `signoff sim signoff/ascent_bridge.toml BENCH --corner tt`.

These records are kept out of CI for their run time. Each writes its logs under `build/signoff/`.

| Command | What it runs | Results |
|---|---|---|
| `make carrier-start` | `carrier` at tt and ss_hot with a 10 ps step and with the link's integration settings | above |
| `make crossed` | `carrier`, `startup`, `bias_loop` and `core` at ten crossed corners | `doc/crossed_corners.rst` |
| `make mismatch-100` | `rx_mismatch`, 100 samples at ss_cold | `doc/mismatch.rst` |
| `make mismatch-hot` | `rx_mismatch`, 40 samples at ss_hot | `doc/mismatch.rst` (2 of 40 fail) |
| `make kp-sweep` | `carrier` at ff_hot and ss_hot with the neighbouring TX coils' kp from -0.03 to +0.03, about an hour on two cores | `doc/kp_sweep.rst` (every limit met) |
| `make comparator-thresholds` | `comparator_dc` at ss_cold, nominal and 40 mismatch samples | `doc/comparator_thresholds.rst` (no hysteresis, offset sigma over budget) |
| `make model-records MODEL_RUN=build/signoff/NAME` | the model on each corner's fitted parameters from a `model` run: duty 10 to 90%, the shortest pulse, the highest PWM frequency | `doc/model_records_CORNER.rst` |
| `make plots LINK_RUN=... MISMATCH_RUN=... MODEL_CSV=...` | the `carrier_wave` bench at tt, then `tools/plots.py` on the runs named; needs matplotlib (`python3 -m pip install matplotlib`) | `doc/*.png`, shown in `doc/datasheet.rst` |

## Blocks

Each block is one hand-written SPICE subcircuit under `spice/`. The leaves are the cells that the sign-off configurations list. The levels are included by the benches.

| Block | Ports | Content |
|---|---|---|
| `tx_stage_n` | dp dn src body clamp hold rb gp gn | NMOS cross-coupled pair with C_B and R_B gate coupling, the replica diode on the hold node, a clamp on each gate, and Cp as single-ended MIMs to the source |
| `tx_stage_p` | dp dn src clamp hold rb gp gn | the same with PMOS, source and n-well at the ballasted `vtx` |
| `tx_start` | hold rb gp gn src charge fast fast_b run run_b vtx gtx | start switches of stages 1 and 3: NMOS and PMOS window switches from each gate to the hold node, the R_B switch, the hold MIM and the charge-return MIM |
| `tx_start_m` | hold rb gp gn src charge fast_b run_b vtx | the same for the middle stage, PMOS only |
| `tx_timing` | pwmi vtx gtx fast fast_b comp comp_b kick kick_b | one delay chain between `gtx` and `vtx` giving the start window, the charge-return lines and the kick lines of all three stages |
| `tx_drive` | pwm hi lo clamp | the clamp drive of one stage between its own rails |
| `tx_bias` | vtx gtx feed1 feed2 feed3 node_b | resistor-fed reference, the always-on feeds of the three hold nodes, and the sink that returns stage 2's feed from node B |
| `rx_core` | inp inn out vdd grx ibias_rect ibias_cmp | the drawn core, `rx_rectifier` and `rx_comparator`, kit devices only |
| `rx_rectifier` | inp inn rect ref vdd grx ibias | signal and replica pairs of 256 um² per device on a shared tail, AC-coupled gates, the replica gates split by plus and minus dV, rppd loads |
| `rx_comparator` | rect ref out vdd grx ibias | preamplifier with rppd loads, hysteresis stage with cross-coupled PMOS loads, and a CMOS output stage |
| `rx_bias` | vdd grx ibias_rect ibias_cmp | beta-multiplier in weak inversion with K = 8 and a start-up circuit, sourcing about 5 uA into each port |
| `tx_top` | pwm vtx gtx t1p t1n t1c t2p t2n t2c t3p t3n t3c | the three stages with their drives and start switches, the chain, the ballast, Cs between neighbours, the kick MIMs, the stack divider and its decoupling, and the input buffer |
| `coupler` | t1p t1n t1c t2p t2n t2c t3p t3n t3c rp rn rc | the lumped coils: 5 nH end to end, Q of 4 at 2 GHz, k of 0.008 to RX, kp of -0.02 between neighbours |
| `rx_top` | rp rn rc vdd grx out | C_rx, the core and the bias |
| `link` | pwm vtx gtx vdd grx out | the whole IP |

The coils are ideal L, K and R elements, because the kit has no inductor model for ngspice. The stack runs from `vtx` through an rppd ballast of about 14 ohm. Nodes A and B of the stack are the centre taps `t2c` (with `t3c`) and `t1c`, held at 2/3 and 1/3 of the stack by a 1 mA divider while keyed off.

## Benches

Every bench is a plain ngspice deck under `benches/`. PWM enters through a kit buffer with real edges, the supplies are fed through 0.5 ohm, and the RX output drives a kit inverter and 50 fF.

| Bench | Circuit and stimulus | Figures |
|---|---|---|
| `link` | whole IP, one PWM period each at 80, 30 and 50% duty | `decode_errors`, `delay_rise_ns`, `delay_fall_ns`, `duty_error_30_pct`, `duty_error_50_pct`, `duty_error_80_pct`, `power_mw` |
| `carrier` | whole IP, a 150 ns burst and a 60 ns burst after 400 ns off | `carrier_peak_mv`, `carrier_ghz`, `vds_peak_v`, with the gate peaks, each stage's share, `start_1_ns`, `start_2_ns`, `start_ns`, `stop_ns`, `release_skew_ps`, each stage's gate fraction of its bias at the window's end, and the lowest node A and B |
| `rx_mismatch`, `core` | `rx_top` through the coupler, bursts set to 40 mV and then 10 mV peak at the loaded rectifier input, then a slow sweep | `missed_40mv`, `toggles_10mv`, `decode_errors` (their sum), the margins in mV and the receiver's own delays |
| `startup` | `rx_top` with its coil grounded through the coupler, in three runs: `vdd` ramped from 0 V, held with `.ic` forcing the zero-current state, and a 1 us brown-out to 0.3 V | `settle_us` and the start-up device's residual current |
| `bias_loop` | `rx_bias` broken at the mirror gate, each copy biasing an `rx_core`, AC | `loop_gain_db` |

The figures are read by sourced control scripts (`benches/*_measure.ctl`, `benches/rx_mismatch_count.ctl`), which `tests/measure_test.sh` checks on known waveforms. The `link` and `carrier` decks integrate with the trapezoidal rule at `reltol=1e-3`, because the global `method=gear reltol=1e-4` made `link` take about an hour a corner (see `doc/design_notes.rst`).

### CPU time

The minutes below are each run's time from its deck being written to its log being closed. The `link`, `carrier` and `model` figures are from the CI run on commit 840aa5d below, the others from the runs named above, with every ngspice run on one thread and the runs sharing the 8 cores.

| Bench | Runs in CI | Minutes a run |
|---|---|---|
| `link` | 5 corners | 7.7 (ss) to 18.7 (tt) |
| `carrier` | 5 corners | 5.5 to 6.0 |
| `rx_mismatch` | 40 samples at ss_cold | 2.9 to 6.1 |
| `core` | 5 corners, in `signoff/rx_core.toml` | 3.4 to 4.4 |
| `startup` | 5 corners, and 5 more under the planted fault | under 0.5 |
| `bias_loop` | 5 corners | under 0.1 |
| `model` | 5 corners | 11.4 to 12.3, against an aim of 8: the fits (2.7 to 3.1, 0.7 to 1.0 and 7.5 to 7.9 minutes) beside the transistor period (11.4 to 12.3 minutes), two ngspice runs at a time |
| `carrier` under `rx_tune_decade` | 5 corners | as `carrier` |

The `link` bench at tt is the longest single run, so a CI run takes at least about 20 minutes however many cores it has, against an aim of 30 minutes in all. `bash .ci/run` on a clean clone of commit 840aa5d with an empty `HOME` took 3487 s (58 minutes) on 8 cores, over that aim, and ended `make test: 5 passed, 0 failed` with SIGNOFF PASS on both configurations. The spec check of `signoff/ascent_bridge.toml` took 41 minutes and its two planted faults 12 minutes more: `rx_tune_decade` was caught by `carrier_amplitude` (29.6 mV at ss_hot and below 40 mV at one more corner) and `bias_startup_open` by `bias_startup` (25 us at ss_cold). Its worst figures for every row are the same as those above.

## Documents

`doc/datasheet.rst` is the user's datasheet, with the electrical characteristics, the typical curves and the design explanation. `doc/design_review.rst` lists each fault found in the plan and in the start circuit's proposal, with the test that covers it. `doc/design_notes.rst` records each design failure met while building, with its cause and fix. `doc/crossed_corners.rst`, `doc/mismatch.rst`, `doc/kp_sweep.rst`, `doc/comparator_thresholds.rst` and `doc/model_records_CORNER.rst` hold the records. The specification's rows and corners are in `signoff/ascent_bridge.limits.toml` and `signoff/rx_core.limits.toml`, copies of the locked files that the two configurations include.
