# ascent-bridge

ascent-bridge is the isolated PWM channel of a GaN gate-driver power-management chip on IHP SG13G2. A TX die keys a 2 GHz carrier with the PWM signal. Its oscillator is three capacitively coupled class-D stages stacked between the TX supply and ground, so they share one current, and their three coil voltages add in a single RX coil across the molding compound. The RX die resonates that coil at the carrier, rectifies the envelope with a differential MOS rectifier, and restores the PWM edges with a hysteretic comparator. A beta-multiplier with its own start-up circuit biases the receiver. The PWM runs at 500 kHz. The RX supply `vdd` is 1.08 to 1.32 V, the TX stack supply `vtx` is 1.08 to 1.2 V, and the temperature range is -40 to 125 C.

```
 pwm ─► tx_drive ×3 ─► tx_stage 3 (P)       ─ coil 3 ┐
 (vtx)  shifted gate    tx_stage 2 (N, iso)  ─ coil 2 ├─ k = 0.008 each ─► RX coil ─ C_rx ─► rx_rectifier ─► rx_comparator ─► out
        clamps + bias   tx_stage 1 (N)       ─ coil 1 ┘   (molding)       (tap to grx)    signal + replica   hysteresis     (vdd)
        ballast, Cs between neighbours                                                          ▲                 ▲
                                                                                           rx_bias (beta-multiplier + start-up)
```

This is the first cut of the whole circuit. Every analog block is transistors on the kit's devices, simulated as a schematic with estimated wire loads. The RX core is not drawn yet, and the model is not written yet.

## Results

Every figure below comes from the schematic (no layout is extracted yet), in the run `bash .ci/run` on a clean clone of commit c9e08ed, which ran `signoff run signoff/ascent_bridge.toml`. Its verdict was SIGNOFF OPEN: every row that fails is listed in `signoff/pending`.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| `function_tt`, `function` (decode errors) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| `carrier_amplitude` (mV) | at least 40 | 64.2 | 59.7 | 54.2 | 70.4 | 66.9 | met |
| `carrier_frequency` (GHz) | 1.8 to 2.2 | 1.986 | 1.943 | 1.965 | 2.021 | 2.048 | met |
| `tx_vds_peak` (V) | at most 1.32 | 1.14 | 1.08 | 1.08 | 1.20 | 1.20 | met |
| `delay_rise` (ns) | at most 40 | 56.1 | 90.5 | 104.8 | 13.6 | 22.4 | missed, pending |
| `delay_fall` (ns) | at most 40 | 16.0 | 20.0 | 23.3 | 15.8 | 18.4 | met |
| `duty_error_30` (points) | ±3 | -2.02 | -3.23 | -3.59 | 0.10 | -0.21 | missed, pending |
| `duty_error_50` (points) | ±3 | -1.16 | -3.56 | -4.09 | 0.09 | -0.20 | missed, pending |
| `duty_error_80` (points) | ±3 | -1.22 | -3.52 | -3.53 | 0.12 | -0.22 | missed, pending |
| `power` (mW, 50% duty) | at most 14 | 3.96 | | | | | met |
| `bias_startup` (us) | at most 10 | 0.097 | 0.104 | 0.109 | 0.089 | 0.089 | met |
| `bias_loop_gain` (dB) | at most -3 | -9.12 | -8.97 | -8.89 | -9.28 | -9.09 | met |
| `model_agreement`, `model_bench` | 3 ns, 0 | | | | | | not built, pending |

The stretch rows, 20 ns on each edge, are missed on the rising edge at every corner but ff_cold (13.6 ns), and on the falling edge at ss_hot (23.3 ns). At ss_cold, 40 fixed-seed mismatch samples give `decode_40mv` and `reject_10mv` met, with no missed 40 mV burst and no toggle at 10 mV in any sample. The smallest margins over those samples are 1.8 mV at 40 mV and 5.4 mV at 10 mV. The planted fault `tests/faults/rx_bias_startup_open.patch` was caught: with the start-up device open, `bias_startup` read 25 us at ss_cold and ff_cold, against 10 us.

The rising edge is the open problem. At tt the carrier takes 33 to 50 ns to reach half its amplitude at the rectifier in the `link` run, while the receiver adds about 5 ns, so the TX start is what must be mended (see `doc/design_notes.rst`). The duty-error misses at the slow corners follow from the same edge.

## Using it

You need ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which the project needs and does not ship. Only a run whose last line is SIGNOFF PASS is signed off. Until every part of the specification is built, the verdict is SIGNOFF OPEN, and `signoff/pending` lists each open item with its reason.

| Command | What it does |
|---|---|
| `make` | runs the `link` bench at tt and prints its figures |
| `make test` | runs all that CI runs: the coupler test, the measurement tests, `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

To run one bench at one corner while you design, use `signoff sim signoff/ascent_bridge.toml BENCH --corner tt`.

## Blocks

Each block is one hand-written SPICE subcircuit under `spice/`. The leaves are the cells that the sign-off configuration lists. The levels are included by the benches.

| Block | Ports | Content |
|---|---|---|
| `tx_stage_n` | dp dn src body clamp_p clamp_n bias | NMOS cross-coupled pair with C_B and R_B gate coupling, a replica diode that sets the gate bias, a clamp on each gate, and Cp as single-ended MIMs to the source |
| `tx_stage_p` | dp dn src clamp_p clamp_n bias | the same with PMOS, source and n-well at the ballasted `vtx` |
| `tx_drive` | pwm hi lo bias_out clamp_p clamp_n ref refn | keying of one stage between its own rails: clamp drive with about 0.2 ns of stagger, and a switched bias current with a short boost at each edge |
| `tx_bias` | vtx gtx ref refn | resistor-fed PMOS diode giving the mirror gates of the three drives |
| `rx_rectifier` | inp inn rect ref vdd grx ibias | signal and replica pairs of 256 um² per device on a shared tail, AC-coupled gates, rppd loads, and the threshold as a fixed gate step |
| `rx_comparator` | rect ref out vdd grx ibias | preamplifier with rppd loads, hysteresis stage with cross-coupled PMOS loads, and a CMOS output stage |
| `rx_bias` | vdd grx ibias_rect ibias_cmp | beta-multiplier in weak inversion with K = 8 and a start-up circuit, sourcing about 5 uA into each port |
| `tx_top` | pwm vtx gtx t1p t1n t1c t2p t2n t2c t3p t3n t3c | the three stages and drives, the ballast, Cs between neighbours, the stack divider and its decoupling, and the input buffer |
| `coupler` | t1p t1n t1c t2p t2n t2c t3p t3n t3c rp rn rc | the lumped coils: 5 nH end to end, Q of 4 at 2 GHz, k of 0.008 to RX, kp of -0.02 between neighbours |
| `rx_core` | inp inn out vdd grx ibias_rect ibias_cmp | rectifier and comparator, the part that will be drawn |
| `rx_top` | rp rn rc vdd grx out | C_rx, the core and the bias |
| `link` | pwm vtx gtx vdd grx out | the whole IP |

The coils are ideal L, K and R elements, because the kit has no inductor model for ngspice. The stack runs from `vtx` through an rppd ballast of about 14 ohm. Nodes A and B of the stack are the centre taps `t2c` (with `t3c`) and `t1c`.

## Benches

Every bench is a plain ngspice deck under `benches/`. PWM enters through a kit buffer with real edges, the supplies are fed through 0.5 ohm, and the RX output drives a kit inverter and 50 fF.

| Bench | Circuit and stimulus | Figures |
|---|---|---|
| `link` | whole IP, one PWM period each at 80, 30 and 50% duty | `decode_errors`, `delay_rise_ns`, `delay_fall_ns`, `duty_error_30_pct`, `duty_error_50_pct`, `duty_error_80_pct`, `power_mw` |
| `carrier` | whole IP, one 300 ns burst | `carrier_peak_mv`, `carrier_ghz`, `vds_peak_v`, with the gate peaks, each stage's share of the stack, `start_ns` and `stop_ns` |
| `rx_mismatch` | `rx_top` through the coupler, bursts set to 40 mV and then 10 mV peak at the loaded rectifier input | `missed_40mv`, `toggles_10mv`, and the margins in mV |
| `startup` | `rx_bias` loaded by a diode-connected NMOS on each port, in three runs: `vdd` ramped from 0 V, held with `.ic` forcing the zero-current state, and a 1 us brown-out to 0.3 V | `settle_us` and the start-up device's residual current |
| `bias_loop` | `rx_bias` broken at the mirror gate, AC | `loop_gain_db` |

Note that `startup` loads the bias with stand-in diodes, not with `rx_top`. The link figures are read by `benches/link_measure.ctl` and the mismatch counts by `benches/rx_mismatch_count.ctl`, which `tests/measure_test.sh` checks on known waveforms. The `link` and `carrier` decks integrate with the trapezoidal rule at `reltol=1e-3`, because the global `method=gear reltol=1e-4` made `link` take about an hour a corner (see `doc/design_notes.rst`).

### CPU time

The minutes below are each run's time from its deck being written to its log being closed, in the same CI run, with every run on one thread and the 8 cores shared. The whole `bash .ci/run` took 1103 s of wall time (18.4 minutes).

| Bench | Runs | Minutes a run |
|---|---|---|
| `link` | 5 corners | 6.7 (ss_cold) to 15.3 (tt) |
| `carrier` | 5 corners | 3.1 to 3.5 |
| `rx_mismatch` | 40 samples at ss_cold | 1.3 to 2.0 |
| `startup` | 5 corners, and 5 more under the planted fault | under 0.1 |
| `bias_loop` | 5 corners | under 0.1 |

## Documents

`doc/design_review.rst` lists each fault found in the plan with the test that covers it, and `doc/design_notes.rst` records each design failure met while building, with its cause and fix. The specification's rows and corners are in `signoff/ascent_bridge.limits.toml`, a copy of the locked file that the configuration includes.
