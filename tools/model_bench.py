"""Model bench"""

import math
import os
import re
import subprocess
import sys
import time

import numpy as np

import model_fit as fit

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SEED_FRAC = 0.05

# At tt the coils pass about 9% less to the RX from a 5 ohm source than from
# the stack, so the RX fit drives them 9% above the stack's amplitude to put
# its burst near the link's level.
RX_DRIVE_SCALE = 1.09
MODEL_SOURCES = ["tx_oscillator.sv", "rx_tank.sv", "rx_rectifier.sv",
                 "rx_comparator.sv", "link_model.sv", "link_model_tb.sv"]


def log(message):
    print(f"model: {message}", flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise fit.FitError(f"{name} is not set; run this through signoff")
    return value


# Decks

def write_spiceinit(folder):
    kit = os.path.join(environment("PDK_ROOT"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {os.path.join(kit, name)}"
              for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_deck(source, folder, params=None):
    """Put the corner's header and cells ahead of a fit deck's body."""
    stdcells = os.path.join(environment("PDK_ROOT"), "ihp-sg13g2", "libs.ref",
                            "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    with open(source) as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        include = re.match(r"\.include\s+(\S+)", line)
        if include:
            path = os.path.normpath(os.path.join(os.path.dirname(source), include.group(1)))
            line = f".include {path}"
        for name, value in (params or {}).items():
            if re.match(rf"\.param\s+{name}\s*=", line):
                line = f".param {name} = {value:.6g}"
        line = line.replace("$ROOT", ROOT)
        body.append(line)
    deck = [lines[0],
            f".include {environment('SIGNOFF_HEADER')}",
            f".include {environment('SIGNOFF_NETLIST')}",
            f".include {stdcells}"] + body
    name = os.path.splitext(os.path.basename(source))[0]
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    return name, path


def start(source, folder, params=None):
    name, path = write_deck(source, folder, params)
    log(f"running {name}")
    handle = open(os.path.join(folder, f"{name}.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", path], cwd=folder,
                               stdout=handle, stderr=subprocess.STDOUT)
    return name, process, time.time()


def finish(job):
    name, process, started = job
    _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    process.returncode = code
    cpu = usage.ru_utime + usage.ru_stime
    log(f"{name} ended with status {code} after {time.time() - started:.0f} s, "
        f"{cpu:.0f} s CPU ({cpu / 60:.2f} CPU minutes)")
    if code != 0:
        raise fit.FitError(f"ngspice failed on {name} (status {code}); see {name}.log")


def read_figures(folder, name, keys):
    """Read 'name = number' lines that a deck printed into its log."""
    figures = {}
    with open(os.path.join(folder, f"{name}.log")) as handle:
        for line in handle:
            found = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if found and found.group(1) in keys:
                try:
                    figures[found.group(1)] = float(found.group(2))
                except ValueError:
                    raise fit.FitError(f"{name}: unparsed figure line: {line.strip()}")
    missing = [key for key in keys if key not in figures]
    if missing:
        raise fit.FitError(f"{name} printed no {', '.join(missing)}")
    return figures


# Fits

def fit_tx(folder):
    table = fit.read_table(os.path.join(folder, "tx_envelope.txt"), ["v(pwm)", "tx", "rx"])
    t, pwm = table["time"], table["v(pwm)"]
    level = np.max(pwm) / 2
    t_rise = fit.crossings(t, pwm, level, +1)[0]
    t_fall = fit.crossings(t, pwm, level, -1)[0]
    ghz = fit.carrier_frequency(t, table["tx"], t_fall - 30e-9, t_fall) / 1e9
    grid, tx_env = fit.envelope(t, table["tx"], 1e-9 / ghz)
    _, rx_env = fit.envelope(t, table["rx"], 1e-9 / ghz, step=grid[1] - grid[0])
    rx_env = rx_env[:len(grid)]
    tx_amp = fit.settled(grid, tx_env, t_fall - 20e-9, t_fall - 1e-9)
    rx_amp = fit.settled(grid, rx_env, t_fall - 20e-9, t_fall - 1e-9)
    tx_level = tx_env / tx_amp
    t_on, tau_grow = fit.fit_start(grid, tx_level, t_rise, t_fall - 1e-9, SEED_FRAC)
    t_off, tau_ring = fit.fit_stop(grid, tx_level, t_fall, grid[-1])
    tau_tank = fit.fit_lag(grid, tx_level, rx_env / rx_amp)
    return {
        "carrier_ghz": ghz,
        "tx_amp_v": tx_amp,
        "tx_on_ns": t_on * 1e9,
        "tx_seed_frac": SEED_FRAC,
        "tx_grow_ns": tau_grow * 1e9,
        "tx_off_ns": t_off * 1e9,
        "tx_ring_ns": tau_ring * 1e9,
        "rx_amp_mv": rx_amp * 1e3,
        "rx_tank_ns": tau_tank * 1e9,
    }


# windows of rx_response.spice in ns: rest, the burst, and the settled levels
RX_REST = (0, 6)
RX_BURST = (7, 1007)
RX_QUIET = (1007, 1147)
RX_LEVELS = [RX_REST, (986, 1006)] + [(stop - 12, stop) for stop in range(1178, 1339, 32)]
RX_STEP = 25e-12


def split_low_state(delta, out, out_level, hysteresis):
    """Return delta (mV) in the split's output-low state, the only one the model's rectifier has.

    While out is high the narrower split lifts ref - rect by the hysteresis.
    """
    delta, out = np.asarray(delta, dtype=float), np.asarray(out, dtype=float)
    if delta.shape != out.shape or not np.isfinite(hysteresis) or hysteresis <= 0:
        raise fit.FitError("the split correction needs delta and out of one length and a positive hysteresis")
    return delta - hysteresis * (out > out_level)


def fit_rx(folder, thresholds, vdd, hysteresis):
    table = fit.read_table(os.path.join(folder, "rx_response.txt"),
                           ["v(level)", "rx", "delta", "v(out)"])
    t = table["time"]

    # the drive is prewarped for one fixed step, so check that ngspice kept it
    fixed = np.mean(np.abs(np.diff(t) - RX_STEP) < 0.01 * RX_STEP)
    if fixed < 0.99:
        raise fit.FitError(f"rx_response kept its {RX_STEP * 1e12:g} ps step on only "
                           f"{fixed:.1%} of its steps")

    ghz = fit.carrier_frequency(t, table["rx"], (RX_BURST[1] - 100) * 1e-9,
                                (RX_BURST[1] - 1) * 1e-9) / 1e9
    grid, rx_env = fit.envelope(t, table["rx"], 1e-9 / ghz)

    delta = split_low_state(np.interp(grid, t, table["delta"]) * 1e3,
                            np.interp(grid, t, table["v(out)"]), vdd / 2, hysteresis)
    amplitude = [fit.settled(grid, rx_env, a * 1e-9, b * 1e-9) * 1e3 for a, b in RX_LEVELS]
    response = [fit.settled(grid, delta, a * 1e-9, b * 1e-9) for a, b in RX_LEVELS]
    nut, balance, swing = fit.fit_rectifier(amplitude, response)
    offset = 0.0

    # time constants over the burst from rest, driven by the measured envelope
    steps = (grid >= RX_REST[0] * 1e-9) & (grid <= RX_QUIET[1] * 1e-9)
    static = fit.rectifier_static(rx_env[steps] * 1e3, nut, balance, swing, offset)
    fast, slow, share = fit.fit_two_lags(grid[steps], static, delta[steps])

    # comparator delays after the fitted rectifier crosses each threshold
    # Timing from the fitted curve rather than the circuit's own output puts
    # what the two poles miss at the crossing into the delays, so the model
    # keeps the burst's output edges. The burst is as long as the compared
    # period's, because the miss grows with the burst.
    fitted = ((1 - share) * fit.lag(grid[steps], static, fast)
              + share * fit.lag(grid[steps], static, slow))
    burst_time = grid[steps]
    out_level = vdd / 2
    up = (burst_time >= RX_BURST[0] * 1e-9) & (burst_time < RX_BURST[1] * 1e-9)
    down = (burst_time >= RX_QUIET[0] * 1e-9) & (burst_time < RX_QUIET[1] * 1e-9)
    crossed_up = fit.crossings(burst_time[up], fitted[up], thresholds["cmp_up_mv"], +1)
    crossed_dn = fit.crossings(burst_time[down], fitted[down], thresholds["cmp_dn_mv"], -1)
    out_rise = fit.crossings(t, table["v(out)"], out_level, +1)
    out_fall = fit.crossings(t, table["v(out)"], out_level, -1)
    if len(crossed_dn) == 0 or len(crossed_up) == 0:
        raise fit.FitError("the rectifier burst did not cross the comparator thresholds")
    later_rise = out_rise[out_rise > crossed_up[0]]
    later_fall = out_fall[out_fall > crossed_dn[0]]
    if len(later_fall) == 0 or len(later_rise) == 0:
        raise fit.FitError("the comparator did not switch after the rectifier burst")
    return {
        "rx_check_ghz": ghz,
        "rect_nut_mv": nut,
        "rect_balance_mv": balance,
        "rect_swing_mv": swing,
        "rect_offset_mv": offset,
        "rect_tau_ns": fast * 1e9,
        "rect_slow_ns": slow * 1e9,
        "rect_slow_frac": share,
        "cmp_rise_ns": (later_rise[0] - crossed_up[0]) * 1e9,
        "cmp_fall_ns": (later_fall[0] - crossed_dn[0]) * 1e9,
        "rect_levels": list(zip(amplitude, response)),
    }


def link_delays(folder, vdd):
    table = fit.read_table(os.path.join(folder, "link_period.txt"), ["v(pwm)", "v(out)"])
    t, pwm = table["time"], table["v(pwm)"]
    return fit.edge_delays(t, pwm, table["v(out)"], np.max(pwm) / 2, vdd / 2)


# Model runs

def compile_model(folder):
    binary = os.path.join(folder, "link_model.vvp")
    sources = [os.path.join(ROOT, "model", name) for name in MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, check=True)
    return binary


def run_model(binary, params, extra, folder, name):
    args = [f"+{key}={value:.6g}" for key, value in params.items()] + extra
    result = subprocess.run(["vvp", "-n", binary] + args, cwd=folder,
                            capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise fit.FitError(f"the model run {name} failed; see {name}.log")
    figures = {}
    for line in result.stdout.splitlines():
        found = re.match(r"(\w+) = (\S+)$", line.strip())
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                # a missing edge prints "none"
                figures[found.group(1)] = math.inf
    for key in ("delay_rise_ns", "delay_fall_ns", "bench_failures"):
        if key not in figures:
            raise fit.FitError(f"the model run {name} printed no {key}")
    return figures, result.stdout


MODEL_PARAMS = ["tx_on_ns", "tx_seed_frac", "tx_grow_ns", "tx_off_ns", "tx_ring_ns",
                "rx_amp_mv", "rx_tank_ns", "rect_nut_mv", "rect_balance_mv",
                "rect_swing_mv", "rect_offset_mv", "rect_tau_ns", "rect_slow_ns", "rect_slow_frac",
                "cmp_up_mv", "cmp_dn_mv", "cmp_rise_ns", "cmp_fall_ns"]


def main():
    folder = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))
    log(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, run folder {folder}")
    write_spiceinit(folder)
    fits = os.path.join(ROOT, "model", "fit")

    # start the transistor period beside the block fits
    link_job = start(os.path.join(fits, "link_period.spice"), folder)
    tx_job = start(os.path.join(fits, "tx_envelope.spice"), folder)
    finish(tx_job)
    tx = fit_tx(folder)
    log("TX fit " + ", ".join(f"{k}={v:.4g}" for k, v in tx.items()))

    comparator_job = start(os.path.join(ROOT, "benches", "comparator_dc.spice"), folder)
    finish(comparator_job)
    thresholds = read_figures(folder, "comparator_dc", ["cmp_up_mv", "cmp_dn_mv", "hysteresis_mv"])

    # move the split's hysteresis into the model comparator's falling threshold
    hysteresis = thresholds.pop("hysteresis_mv")
    if not 0 < hysteresis < 100:
        raise fit.FitError(f"comparator_dc read no hysteresis ({hysteresis:g} mV)")
    thresholds["cmp_dn_mv"] -= hysteresis

    rx_job = start(os.path.join(fits, "rx_response.spice"), folder,
                   {"fit_ghz": tx["carrier_ghz"],
                    "fit_drive_v": tx["tx_amp_v"] * RX_DRIVE_SCALE,
                    "fit_grow": tx["tx_grow_ns"] * 1e-9,
                    "fit_ring": tx["tx_ring_ns"] * 1e-9,
                    "fit_step": RX_STEP})
    finish(rx_job)
    rx = fit_rx(folder, thresholds, vdd, hysteresis)
    levels = rx.pop("rect_levels")
    log("rectifier levels (mV in, mV out): "
        + ", ".join(f"{a:.1f}:{d:.2f}" for a, d in levels))

    params = {**tx, **thresholds, **rx}
    params = {key: params[key] for key in MODEL_PARAMS}
    with open(os.path.join(folder, "model_params.txt"), "w") as handle:
        handle.write(f"# fitted at {os.environ.get('SIGNOFF_CORNER', '?')} by tools/model_bench.py\n")
        for key, value in params.items():
            handle.write(f"{key} = {value:.6g}\n")

    finish(link_job)
    rises, falls, problems = link_delays(folder, vdd)
    for problem in problems:
        log(f"transistor period: {problem}")

    binary = compile_model(folder)
    period, _ = run_model(binary, params,
                          ["+period_ns=2000", "+duties=1", "+duty0=50", "+start_ns=500"],
                          folder, "model_period")
    bench, _ = run_model(binary, params, [], folder, "model_bench")

    # compare the two runs edge by edge
    transistor_rise, transistor_fall = fit.worst(rises), fit.worst(falls)
    error = max(abs(period["delay_rise_ns"] - transistor_rise),
                abs(period["delay_fall_ns"] - transistor_fall))
    if problems or not math.isfinite(error):
        error = 1e3

    for key, value in params.items():
        print(f"{key} = {value:.6g}")
    print(f"carrier_ghz = {tx['carrier_ghz']:.6g}")
    print(f"transistor_rise_ns = {transistor_rise:.4g}")
    print(f"transistor_fall_ns = {transistor_fall:.4g}")
    print(f"model_rise_ns = {period['delay_rise_ns']:.4g}")
    print(f"model_fall_ns = {period['delay_fall_ns']:.4g}")
    print(f"model_delay_rise_ns = {bench['delay_rise_ns']:.4g}")
    print(f"model_delay_fall_ns = {bench['delay_fall_ns']:.4g}")
    print(f"delay_error_ns = {error:.4g}")
    print(f"bench_failures = {int(bench['bench_failures'])}")


if __name__ == "__main__":
    try:
        main()
    except (fit.FitError, subprocess.CalledProcessError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
