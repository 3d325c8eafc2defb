# ascent-bridge

ascent-bridge is the isolated PWM channel of a GaN gate-driver power-management chip on IHP SG13G2. A TX die keys a 2 GHz carrier with the PWM signal. Its oscillator is three capacitively coupled class-D stages stacked between the TX supply and ground, so they share one current, and their three coil voltages add in a single RX coil across the molding compound. The RX die resonates that coil at the carrier, rectifies the envelope with a differential MOS rectifier whose devices take the carrier from gate to source, and restores the PWM edges with a comparator. The receiver's hysteresis is made in the rectifier, where its threshold is. A beta-multiplier with its own start-up circuit biases the receiver. The PWM runs at 500 kHz. The RX supply `vdd` is 1.08 to 1.32 V, the TX stack supply `vtx` is 1.08 to 1.2 V, and the temperature range is -40 to 125 C.

```
 pwm ─► tx_drive ×3 ─► tx_stage 3 (P)       ─ coil 3 ┐
 (vtx)  tx_timing       tx_stage 2 (N, iso)  ─ coil 2 ├─ k = 0.008 each ─► RX coil ─ C_rx ─► rx_core: rectifier ─► comparator ─► out
        tx_start ×3     tx_stage 1 (N)       ─ coil 1 ┘   (molding)       (tap to grx)    signal + replica   hysteresis     (vdd)
        tx_bias, ballast, Cs between neighbours                                                 ▲                 ▲
                                                                                           rx_bias (beta-multiplier + start-up)
```

Every analog block is transistors on the kit's devices. The TX is simulated as a schematic with estimated wire loads, and the RX core from its drawn and extracted layout. A real-number SystemVerilog model of the link (`model/`) takes its parameters from block simulations at each corner, agrees with a transistor period on edge delay within 1.53 ns, and carries the records that are too long for transistors. `doc/datasheet.rst` is the user's datasheet.


The TX starts each burst from switch edges rather than from noise. Each stage's gate bias is held on a capacitor between bursts, and one timing chain (`tx_timing`) ties every gate to its bias through low-resistance switches (`tx_start`, `tx_start_m`) for about 0.6 ns after the PWM edge, then kicks every tank with a charge step on its drains. The carrier reaches half its amplitude 2.6 ns after the edge at tt, the same for every burst. Each RX signal device has one coil end on its gate and the other on its source, and the shared tail sits on the coil's centre tap, so a device sees the whole carrier from gate to source and gives about five times the response of a gate-driven pair. The RX threshold is set by splitting the replica pair's gates by about 4.9% of the bias diode's voltage above and below the signal pair's bias, so the threshold is a carrier amplitude (about 29 mV) at every temperature. While the output is high the comparator's decision narrows the split to 4.2%, which lowers the threshold to about 25 mV: that is the receiver's hysteresis, a fixed carrier step that scales with the response at every corner. The RX core is drawn (`layout/rx_core.py`), and every receiver figure below comes from its extraction.

## Results

Every figure below comes from one clean `bash .ci/run` with an empty `HOME` on commit 93e9158, unless it names another run. The benches that commit left as they were on commit 7e564c1 gave the same figures as that commit's CI run, and the `link` bench and the model's transistor period, whose pacing reaches further since, moved by up to 0.7 ns. Its `signoff run` ended SIGNOFF PASS on both configurations. The TX, the coupler and `rx_bias` are simulated from their schematics and the RX core from its extracted layout (capacitance only), except the `hysteresis` rows, which are read on the schematic rectifier and comparator by a DC stand-in that the extraction, capacitance only, would not change. `hysteresis_noise` and `hysteresis_span` are rows of the project's own in `signoff/ascent_bridge.toml`, not of the specification.

| Row | Source | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|---|
| `function_tt`, `function` (decode errors) | `link`: TX schematic, RX extracted | 0 | 0 | 0 | 0 | 0 | 0 | met |
| `carrier_amplitude` (mV) | `carrier`: TX schematic, RX extracted | at least 40 | 59.4 | 55.2 | 51.3 | 64.3 | 60.3 | met |
| `carrier_frequency` (GHz) | `carrier` | 1.8 to 2.2 | 1.975 | 1.935 | 1.957 | 2.007 | 2.032 | met |
| `tx_vds_peak` (V), every TX device | `carrier` | at most 1.32 | 1.203 | 1.145 | 1.146 | 1.250 | 1.279 | met |
| `delay_rise` (ns) | `link` | at most 40 | 12.44 | 20.66 | 18.76 | 9.13 | 10.95 | met |
| `delay_fall` (ns) | `link` | at most 40 | 25.95 | 25.35 | 26.39 | 24.55 | 24.83 | met |
| `duty_error_30` (points) | `link` | ±3 | 0.68 | 0.23 | 0.38 | 0.77 | 0.69 | met |
| `duty_error_50` (points) | `link` | ±3 | 0.69 | 0.28 | 0.43 | 0.76 | 0.70 | met |
| `duty_error_80` (points) | `link` | ±3 | 0.66 | 0.27 | 0.41 | 0.74 | 0.68 | met |
| `power` (mW, 50% duty) | `link` | at most 14 | 5.69 |  |  |  |  | met |
| `bias_startup` (us) | `startup`: bias schematic, RX extracted | at most 10 | 0.101 | 0.112 | 0.112 | 0.092 | 0.090 | met |
| `bias_loop_gain` (dB) | `bias_loop`: bias schematic, RX extracted | at most -3 | -9.12 | -8.97 | -8.89 | -9.28 | -9.09 | met |
| `decode_40mv`, `reject_10mv` (40 samples at ss_cold) | `rx_mismatch`: RX extracted | 0 | | 0 | | | | met |
| `core_decode` (errors, `signoff/rx_core.toml`) | `core`: RX extracted | 0 | 0 | 0 | 0 | 0 | 0 | met |
| `hysteresis_noise` (hysteresis over rms noise, own row) | `hysteresis`: RX schematic | at least 5 | 30.0 | 33.7 | 17.6 | 44.2 | 21.0 | met |
| `hysteresis_span` (hysteresis over the 10 to 40 mV span, own row) | `hysteresis`: RX schematic | at most 0.25 | 0.136 | 0.111 | 0.141 | 0.131 | 0.152 | met |
| `model_agreement` (ns) | `model`: model against a transistor period | at most 3 | 0.61 | 1.53 | 0.94 | 1.00 | 0.59 | met |
| `model_bench` (failed checks) | `model`: model | 0 | 0 | 0 | 0 | 0 | 0 | met |

To rerun a bench as CI does, use `signoff sim signoff/ascent_bridge.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5` (`core` is in `signoff/rx_core.toml`, and `rx_mismatch` runs `--corner ss_cold --samples 40`).

The `link` bench reads one period of each duty in the order 80, 30 and 50% from the settled operating point, so the 30% row is read after an 80% period. In steady PWM (`make link-steady`, run `link_steady`), on periods that each follow one of their own duty, the duty error is 0.35 to 0.82 points at 30% duty, 0.27 to 0.75 at 50% and 0.19 to 0.71 at 80%. After a power-up from 0 V the receiver needs 1.5 to 2.5 us before an edge comes with its settled delay (`make readiness`, `doc/readiness.rst`), and `link` does not see this because it starts from the operating point.

The stretch rows, 20 ns on each edge, are met on the rising edge at every corner but ss_cold (20.66 ns) and missed on the falling edge at every corner (24.55 to 26.39 ns). The `link` bench holds its step to about 48 ps or less from 2 ns before each PWM rise to 40 ns after each fall, past the output's fall. The same deck at a 25 ps maximum step (runs `link_ref_ff` at tt and ff_cold and `link_ref_rest` at ss_cold, ss_hot and ff_hot, `signoff sim records/link_reference.toml link_reference --corner CORNERS --at link_max_step=25p`) read the falling delay 0.18 to 0.48 ns later, the rising delay within 0.34 ns and the duty errors within 0.03 points at every corner. On the earlier receiver `make link-reference` made the same comparison at tt and ss_cold (`doc/link_resolution.rst`), and that record has not been remade on the present receiver (`signoff/pending`). The carrier's peak is the `carrier` bench's figure.

`vds_peak_v` is taken over all 97 MOS instances and 40 MIMs of the TX, read out of the netlists by `tools/tx_devices.py`, as drain to source, body to drain, body to source and across each MIM. The peak falls at a burst's stop at the fast corners, on the body-to-drain junction of a stage-1 start switch (`xsw1.xfpp` at ff_cold, `xsw1.xfpn` at ff_hot), where the opposite drain pulls the gate about 70 mV below `gtx` through C_B before the clamp holds it. That dip depends on the carrier's phase at the PWM edge, so the figure moves by up to about 28 mV from run to run at the fast corners (1.248 to 1.273 V at ff_cold in the `make carrier-phase` run `carrier_phase`, 1.2755 V in the fixed 10 ps run `carrier_ref_ff_cold`). It stays under the 1.28 V target in every run made. The largest gate-to-source and gate-to-drain voltages are 1.242 and 1.281 V, under the 1.65 V of the kit's gate oxide. `vds_peak_v` itself reads 1.279 V at ff_hot, just under the 1.28 V target.

At ss_cold all 40 fixed-seed mismatch samples decode the 40 mV burst and none toggles at 10 mV (`decode_40mv` and `reject_10mv` met). Over those samples the 40 mV margin, read on the rising trip of a ramp and net of the split's step, has a mean of 31.08 mV, a sigma of 2.78 mV and a least value of 26.48 mV (sample 30), and the 10 mV margin, read on the falling trip, 29.03, 2.16 and 25.12 mV (sample 14). Both are in mV of `rect - ref` and read a few mV low because the trips lag the ramp (`doc/mismatch.rst`). At ss_hot, which the specification does not hold, the 40-sample record `make mismatch-hot` (run `mismatch_hot_final`, commit c8cad25) has no failing sample: 14.38, 2.52 and 8.86 mV at 40 mV (5.7 sigma) and 9.94, 1.78 and 6.14 mV at 10 mV (5.6 sigma).

Without mismatch the `core` bench reads the margins, the split's step and the receiver's own delays below, from the carrier's half-amplitude crossing to the output edge. The bench holds its step to a tenth of the carrier period (about 50 ps). The same bench at a 25 ps maximum step (`signoff sim signoff/rx_core.toml core --corner tt,ss_hot --at max_step=25p`, run `core_25p` on commit e1cb862) moved each delay by under 0.1 ns, each margin by under 0.4 mV and the step by under 0.4 mV.

| Figure (`core`, extracted) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| margin at 40 mV / 10 mV / idle, net of the split's step (mV) | 26.19 / 20.01 / 28.42 | 30.47 / 29.40 / 39.99 | 14.14 / 10.22 / 14.71 | 45.39 / 33.76 / 48.15 | 16.62 / 13.02 / 18.75 |
| split's step across the ramp edges (mV) | 12.67 | 14.79 | 6.56 | 20.84 | 9.95 |
| receiver delay, rise / fall (ns) | 14.78 / 16.49 | 16.56 / 17.13 | 17.83 / 21.36 | 12.18 / 13.67 | 14.78 / 16.24 |

In the same CI run the drawn core passed the kit's KLayout DRC with no error, matched its schematic in netgen, and was extracted by Magic. It measures 326.2 um by 337.0 um (`rx_core.area_um2` of 109936). Each rectifier device is two units of three 32 um fingers in a common centroid with dummies, where the earlier array had twelve 16 um fingers a device, and Magic extracts every finger as a device. The planted wiring slip `tests/faults/rx_core_centroid_slip.patch`, one signal unit's drain stripe on `ref`, was caught by LVS, the planted open start-up device `tests/faults/rx_bias_startup_open.patch` by `bias_startup`, the RX tank load written a decade low (`tests/faults/rx_tune_decade.patch`) by `carrier_amplitude`, and the p-side split's switch gates swapped (`tests/faults/rx_split_swapped.patch`) by `hysteresis_noise`.

![RX core layout](doc/rx_core_layout.png)

The TX start figures from `carrier` are below (same run). The start is the time from the PWM edge to half the settled amplitude at the rectifier input, for the first burst and for a second one after 400 ns off.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| start, first / second burst (ns) | 2.57 / 2.57 | 6.70 / 6.70 | 3.96 / 3.96 | 1.91 / 1.91 | 1.97 / 1.97 |
| stop (ns) | 2.23 | 2.69 | 2.53 | 2.03 | 1.98 |
| release skew between stages (ps) | 27 | 211 | 46 | 5 | 31 |
| stage shares (%) | 33.4 / 33.2 / 33.4 | 32.3 / 33.3 / 34.4 | 32.9 / 33.8 / 33.2 | 35.0 / 33.4 / 31.6 | 34.9 / 33.8 / 31.3 |
| lowest node A / B through the start (V) | 0.688 / 0.345 | 0.642 / 0.317 | 0.653 / 0.322 | 0.745 / 0.381 | 0.744 / 0.378 |
| `vds_peak_v` device, kind, phase | `xsw1.xfpp` body-drain, stop | `xdr3.xina` drain-source, start | `xtim.xkaa` drain-source, run | `xsw1.xfpp` body-drain, stop | `xsw1.xfpn` body-drain, stop |

The start is slowest at ss_cold (6.7 ns), where the release skew between the stages is 211 ps against the plan's 50 ps. The stage shares stray outside 1% of a third at ss_cold and at ff. Both are recorded in `doc/design_notes.rst`, and neither moves a row. The paced `carrier` bench (run `carrier_final`) agrees with fixed 10 ps runs at tt, ss_cold and ff_cold (runs `carrier_ref_*`) within 0.5% on every figure but `stop_ns` (2.7%) and the phase-dependent stop peaks (`doc/design_notes.rst`).

## Model

`model/` holds a real-number SystemVerilog model of the link, one module a file, which runs in Icarus Verilog. `tx_oscillator` keys the TX envelope: at `tx_on_ns` after the PWM edge it takes the seed `tx_seed_frac` and grows as a logistic with time constant `tx_grow_ns`, and at `tx_off_ns` after the falling edge it rings down with `tx_ring_ns`. `rx_tank` lags it by `rx_tank_ns` and scales it to `rx_amp_mv` at the rectifier input. `rx_rectifier` gives the weak-inversion law of two pairs on one tail, `swing * (I0(a/nUT) - I0(balance/nUT)) / (I0(a/nUT) + I0(balance/nUT))`, which saturates at the tail current for strong carriers, through a fast and a slow pole in parallel. `rx_comparator` switches at its two thresholds and delays each edge. Every parameter is a plusarg, and the model prints each one that it was given.

The `model` bench (`tools/model_bench.py`, a command bench that simulates the blocks through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`) fits these parameters at each corner in its own run folder. It runs `model/fit/tx_envelope.spice` (the whole link, one 70 ns burst at a 15 ps step) for the start, stop, carrier amplitude and tank lag, `benches/comparator_dc.spice` for the comparator's two thresholds and the split's hysteresis, read on a ramp of the shift between `rect` and the comparator, down and back, and `model/fit/rx_response.spice` (the RX driven through the coils at a fixed 25 ps step, with the carrier's frequency prewarped for the trapezoidal rule at that step, one 1 us burst shaped like the fitted TX envelope, as long as the compared period, 140 ns off, then six carrier levels) for the rectifier curve, its poles and the comparator delays. The model's rectifier has no split, so the fit brings `ref - rect` to the split's output-low state and lowers the model comparator's falling threshold by the hysteresis. Beside them it runs one 50% period of the link on transistors (`model/fit/link_period.spice`, paced like the `link` bench), then the model on the same period and on the self-checking testbench `model/link_model_tb.sv` (one period each at 30, 50 and 80% duty, each edge checked for delay, duty error, a missing or extra edge and an unknown output). It prints `delay_error_ns`, the larger difference on either edge, and `bench_failures`, and its log gives each ngspice run's CPU time. The fitting functions are tested on known signals by `tests/model_fit_test.py`, and the model and its testbench by `tests/model_test.sh` (19 cases in `tests/cases/model_*.params`, made by `tests/cases/make_model_cases.py`).

The parameters below were fitted in the CI run on commit 93e9158, and are the same as in the run on commit 7e564c1.

| Fitted parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| `tx_on_ns` | 1.07 | 2.14 | 1.79 | 0.52 | 0.70 |
| `tx_grow_ns` | 0.29 | 1.25 | 0.515 | 0.194 | 0.216 |
| `tx_off_ns` | 0.503 | 0.827 | 0.601 | 0.568 | 0.461 |
| `tx_ring_ns` | 0.439 | 0.618 | 0.581 | 0.375 | 0.423 |
| `rx_amp_mv` | 59.1 | 54.9 | 51.0 | 64.0 | 60.0 |
| `rx_tank_ns` | 0.67 | 0.73 | 0.68 | 0.66 | 0.63 |
| `rect_nut_mv` | 49.5 | 41.5 | 63.5 | 39.5 | 59.5 |
| `rect_balance_mv` | 32.50 | 32.25 | 31.00 | 33.00 | 33.00 |
| `rect_swing_mv` | 946 | 877 | 856 | 995 | 912 |
| `rect_tau_ns` | 3.71 | 4.00 | 9.83 | 4.47 | 8.45 |
| `rect_slow_ns`, share | 9.3, 87.8% | 10.4, 80.3% | 9.9, 40.4% | 11.8, 40.5% | 8.5, 52.2% |
| `cmp_up_mv` / `cmp_dn_mv` | 0.28 / -11.06 | 0.36 / -11.70 | 0.33 / -6.43 | 0.24 / -17.33 | 0.34 / -8.14 |
| `cmp_rise_ns` | 4.67 | 5.86 | 6.96 | 3.70 | 4.34 |
| `cmp_fall_ns` | 12.78 | 13.59 | 13.18 | 13.28 | 11.58 |

`tx_seed_frac` is 0.05 and `rect_offset_mv` 0 at every corner. `cmp_dn_mv` is the comparator's own falling threshold less the split's hysteresis from the `hysteresis` deck.

| One 50% period (ns) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| transistors, rise / fall | 11.45 / 25.30 | 19.21 / 25.28 | 17.32 / 26.19 | 8.52 / 23.68 | 10.19 / 24.19 |
| model, rise / fall | 10.89 / 25.91 | 17.68 / 25.98 | 16.38 / 27.09 | 7.99 / 24.67 | 9.97 / 24.79 |
| `delay_error_ns` | 0.61 | 1.53 | 0.94 | 1.00 | 0.59 |

`make model-records MODEL_RUN=FOLDER` ran the model on each corner's parameters from the CI run on commit 7e564c1 and wrote `doc/model_records_CORNER.rst`. Over duty from 10 to 90% at 500 kHz the duty error stays within 0.42 to 0.83 points, the same at every duty of a corner, because the model's delays do not depend on the pulse. The shortest pulse that comes out as one clean pulse is 4.0 ns at ff_cold and 12.2 ns at ss_cold. The PWM frequency can rise to 1.80 MHz at ff_cold, 1.99 MHz at tt, 2.02 MHz at ff_hot, 2.80 MHz at ss_hot and 3.61 MHz at ss_cold before the duty error passes 3 points, which is what ends decoding first at every corner, because the falling edge is slower than the rising one. The model still follows the receiver only on the period it is compared on (R24, R32), so these records are the model's, not the transistors'.

The planted fault `tests/faults/rx_tune_decade.patch` writes the RX tank load a decade low, so the RX tank tunes near 1.59 GHz. In the CI run on commit 93e9158 `carrier_amplitude` caught it at every corner, with the carrier at 19.3 (ss_hot) to 29.1 mV (ff_cold). In a `model` run at ss_hot on a patched copy of commit 783ea18 the fitted `rx_amp_mv` fell from 49.2 to 29.5 mV, and the transistor period's rising delay grew to 40.2 ns.

## Using it

You need ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module for the layout, Magic and netgen, Icarus Verilog (`iverilog`, `vvp`) and NumPy for the model, and the sign-off command `signoff`, which the project needs and does not ship. Only a run whose last line is SIGNOFF PASS is signed off. Both configurations end SIGNOFF PASS. `signoff/pending` lists the project's own open items, records not made and figures outside the plan's budgets that no row holds, each with its reason, and CI prints it. A row that is missed and not listed there makes `signoff run` end in SIGNOFF FAIL with exit status 1, so `make test` and CI fail.

| Command | What it does |
|---|---|
| `make` | runs the `link` bench at tt, which takes about 19 minutes on one core and prints nothing until it ends. It says so before it starts, then prints each row's figure, and exits 1 (make ends in `Error 1`) if a row is missed |
| `make test` | runs all that CI runs: the coupler test, the measurement tests, the TX device list test, the model-fit and model tests, the layout, `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. It exits 1 if any part fails |
| `make model` | runs the `model` bench at tt: the block fits, the model in Icarus and one transistor period, about 9 minutes on two cores |
| `make layout` | draws the RX core into `build/rx_core.gds` and its picture into `doc/rx_core_layout.png` |

To run one bench at one corner while you design, use `signoff sim signoff/ascent_bridge.toml BENCH --corner tt`.

These records are kept out of CI for their run time. Each writes its logs under `build/signoff/`. Only `make mismatch-hot`, `make chatter`, `make model-records`, `make readiness` and `make link-steady` have been run on the present receiver, with the rectifier driven gate to source and its split switched. The others describe the earlier receiver, and their documents name the commits they were made on (`records_earlier_receiver` in `signoff/pending`).

| Command | What it runs | Results |
|---|---|---|
| `make carrier-start` | `carrier` at tt and ss_hot paced, at a fixed 10 ps step and at the link's integration settings | not rerun since the carrier bench was paced; the paced bench against a fixed 10 ps step at tt, ss_cold and ff_cold is in `doc/design_notes.rst` |
| `make carrier-phase` | `carrier` at ff_cold and ff_hot with the first stop moved by 0 to 0.375 ns, where the stop peaks depend on the carrier's phase | `doc/design_notes.rst` |
| `make link-reference` | `link` at tt and ss_cold with a 25 ps maximum step and with its own pacing, about 105 CPU minutes | `doc/link_resolution.rst` |
| `make crossed` | `carrier`, `startup`, `bias_loop` and `core` at ten crossed corners | `doc/crossed_corners.rst` |
| `make mismatch-100` | `rx_mismatch`, 100 samples at ss_cold | `doc/mismatch.rst` |
| `make mismatch-hot` | `rx_mismatch`, 40 samples at ss_hot | `doc/mismatch.rst` (none fails, both margins 5.6 sigma or more) |
| `make readiness` | `readiness` (`records/readiness.toml`): the RX through the coupler after a 100 ns `vdd` ramp from 0 V, one 50 mV burst 0.5 to 5 us after it, and the settled case, at five corners, about 45 CPU minutes | `doc/readiness.rst` (ready 1.5 to 2.5 us after the ramp) |
| `make link-steady` | `link` with all three periods at 30, 50 or 80% duty, 15 runs, about 2.6 CPU hours | `doc/datasheet.rst` (steady duty error 0.19 to 0.82 points) |
| `make chatter` | `chatter` (`records/chatter.toml`): ten slow carrier ramps with seeded noise on `rect` and `ref`, at tt and ss_hot, schematic receiver, about 20 CPU minutes a corner | `doc/chatter.rst` (no extra edge) |
| `make kp-sweep` | `carrier` at ff_hot and ss_hot with the neighbouring TX coils' kp from -0.03 to +0.03, about an hour on two cores | `doc/kp_sweep.rst` (every limit met) |
| `make comparator-thresholds` | `comparator_dc` at ss_cold, nominal and 40 mismatch samples | `doc/comparator_thresholds.rst` (made on the comparator before the split switched; not remade) |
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
| `rx_core` | inp inn tap out vdd grx ibias_rect ibias_cmp | the drawn core, `rx_rectifier` and `rx_comparator`, kit devices only |
| `rx_rectifier` | inp inn tap rect ref vdd grx ibias decision decision_b | signal pair of 256 um² per device driven gate to source across the coil, replica pair on the same tail at the centre tap, AC-coupled gates, the replica gates split by plus and minus dV with dV switched by the decision and kicked through small MIMs, rppd loads |
| `rx_comparator` | rect ref out vdd grx ibias decision stage_b | preamplifier with rppd loads, decision stage with cross-coupled PMOS loads and no hysteresis of its own, a CMOS output stage, and the latched decision for the rectifier's split |
| `rx_bias` | vdd grx ibias_rect ibias_cmp | beta-multiplier in weak inversion with K = 8 and a start-up circuit, sourcing about 5 uA into each port |
| `tx_top` | pwm vtx gtx t1p t1n t1c t2p t2n t2c t3p t3n t3c | the three stages with their drives and start switches, the chain, the ballast, Cs between neighbours, the kick MIMs, the stack divider and its decoupling, and the input buffer |
| `coupler` | t1p t1n t1c t2p t2n t2c t3p t3n t3c rp rn rc | the lumped coils: 5 nH end to end, Q of 4 at 2 GHz, k of 0.008 to RX, kp of -0.02 between neighbours |
| `rx_top` | rp rn rc vdd grx out | C_rx, the core with the coil's centre tap as its tail node, and the bias |
| `link` | pwm vtx gtx vdd grx out | the whole IP |

The coils are ideal L, K and R elements, because the kit has no inductor model for ngspice. The stack runs from `vtx` through an rppd ballast of about 14 ohm. Nodes A and B of the stack are the centre taps `t2c` (with `t3c`) and `t1c`, held at 2/3 and 1/3 of the stack by a 1 mA divider while keyed off.

## Benches

Every bench is a plain ngspice deck under `benches/`. PWM enters through a kit buffer with real edges, the supplies are fed through 0.5 ohm, and the RX output drives a kit inverter and 50 fF.

| Bench | Circuit and stimulus | Figures |
|---|---|---|
| `link` | whole IP, one PWM period each at 80, 30 and 50% duty, the step held to about 48 ps or less from each PWM rise to 40 ns after each fall | `decode_errors`, `delay_rise_ns`, `delay_fall_ns`, `duty_error_30_pct`, `duty_error_50_pct`, `duty_error_80_pct`, `power_mw`, `time_points` |
| `carrier` | whole IP, a 150 ns burst and a 60 ns burst after 400 ns off, the step paced to 10 ps around each edge and 20 ps through the bursts | `carrier_peak_mv`, `carrier_ghz`, `vds_peak_v`, `vgs_peak_v` and `vgd_peak_v` over every TX device (`tx_mos_count`, `tx_mim_count`) with the device, kind, time and phase of each peak, each stage's share, `start_1_ns`, `start_2_ns`, `start_ns`, `stop_ns`, `release_skew_ps`, each stage's gate fraction of its bias at the window's end, and the lowest node A and B |
| `rx_mismatch`, `core` | `rx_top` through the coupler, one burst set to 40 mV and one to 10 mV peak at the loaded rectifier input, then a ramp from 10 to 45 mV and back | `missed_40mv`, `toggles_10mv`, `decode_errors` (their sum), the 40 mV margin on the rising trip, the 10 mV and idle margins on the falling trip, each net of the split's step (mV of `rect - ref`), the trips, the step (`hysteresis_mv`) and the receiver's own delays |
| `hysteresis` | the schematic rectifier and comparator with the split switching, grounded through the coupler, with a shift between `rect` and the comparator ramped down and back, `.noise` at idle, and a 10 mV and a 40 mV carrier | both trips and `hysteresis_mv` in mV of `rect - ref`, `noise_rms_mv` (1 kHz to 10 GHz, from `.noise`), `span_mv` between the 10 mV and 40 mV levels, `hysteresis_noise_ratio`, `hysteresis_span_share`, and the comparator's own thresholds for the model |
| `startup` | `rx_top` with its coil grounded through the coupler, in three runs: `vdd` ramped from 0 V, held with `.ic` forcing the zero-current state, and a 1 us brown-out to 0.3 V | `settle_us` and the start-up device's residual current |
| `bias_loop` | `rx_bias` broken at the mirror gate, each copy biasing an `rx_core`, AC | `loop_gain_db` |

The figures are read by sourced control scripts (`benches/*_measure.ctl`, `benches/rx_mismatch_count.ctl`), which `tests/measure_test.sh` checks on known waveforms. The carrier bench reads its device list from `benches/tx_devices.ctl`, which `tools/tx_devices.py` generates from the TX netlists and `tests/tx_devices_test.sh` checks against them. The `link` and `carrier` decks integrate with the trapezoidal rule at `reltol=1e-3`, because the global `method=gear reltol=1e-4` made `link` take about an hour a corner. ngspice has no maximum step that changes with time, so both pace their step with sines on capacitors of their own (`benches/pacer.spice`), which the truncation-error control follows where the carrier runs, and the step grows freely while keyed off (see `doc/design_notes.rst`).

### CPU time

`bash .ci/run` on a clean clone of commit 93e9158 with an empty `HOME` ended `make test: 6 passed, 0 failed` with SIGNOFF PASS on both configurations, and printed `ci wall time: 1358 s, CPU time: 8333 s (138 minutes)` on 8 cores. The CPU time is the user and system time of every child of the script, from bash's `times`. The minutes by bench below are the CPU time of each simulator run of that CI run, sampled once a second from `/proc` while it ran, so each run's figure may be up to a second short. Every ngspice run is on one thread. The clean run on commit 62fa112, before the pacing reached past the output's fall, also printed 138 minutes.

| Bench | Runs in CI | CPU minutes, all runs | One run |
|---|---|---|---|
| `link` | 5 corners | 51.9 | 7.0 (ss_hot) to 12.9 (tt) |
| `model` | 5 corners, four ngspice runs each | 34.8 | the transistor period and the RX fit on its 1 us burst are the largest, up to 4.2 |
| `rx_mismatch` | 40 samples at ss_cold | 18.4 | 0.35 to 0.57 |
| `carrier` and `rx_tune_decade` | 5 corners each | 7.2 and 7.2 | 1.1 to 1.7 |
| `hysteresis` and `rx_split_swapped` | 5 corners each | 5.0 and 4.7 | 0.8 to 1.1 |
| `core`, `startup`, `bias_startup_open`, `bias_loop` | 5 corners each | 2.3, 1.7, 1.8 and 0.2 | under 1 |
| the measurement cases, layout, DRC, LVS, extraction, Icarus and Python | | about 3 | |

The longest single run is `link` at tt (12.9 CPU minutes), under the 40 minutes that one run may take. The total, 138 minutes, is under the 150 minutes that leave room for the 30 to 50% spread seen between two runs of one tree on this machine, and under the 220 minutes that nothing may pass. The clean run on commit d992c9c, the same benches, printed 152 minutes with three 25 ps `link` runs beside it on the machine, and the run on commit 7e564c1 printed 189 minutes for the same benches but the pacing (`link` 77.4 and `model` 43.3 minutes), so the aim holds only in some runs (`ci_cpu_budget` in `signoff/pending`).

## Documents

`doc/datasheet.rst` is the user's datasheet, with the electrical characteristics, the typical curves and the design explanation. `doc/design_review.rst` lists each fault found in the plan and in the start circuit's proposal, with the test that covers it. `doc/design_notes.rst` records each design failure met while building, with its cause and fix. `doc/crossed_corners.rst`, `doc/mismatch.rst`, `doc/kp_sweep.rst`, `doc/comparator_thresholds.rst`, `doc/link_resolution.rst` and `doc/model_records_CORNER.rst` hold the records. The specification's rows and corners are in `signoff/ascent_bridge.limits.toml` and `signoff/rx_core.limits.toml`, copies of the locked files that the two configurations include.
