#!/usr/bin/env python3
# Datasheet plots

import argparse
import csv
import math
import os
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
DELAY_LIMIT_NS = 40
STRETCH_LIMIT_NS = 20
DUTY_LIMIT_PCT = 3
SIZE_INCHES = (6, 4)
DPI = 100


def say(text):
    print("plots: " + text, flush=True)


def run_name(values_path):
    # take the run folder, the parent of spec/
    spec = os.path.dirname(os.path.abspath(values_path))
    return os.path.basename(os.path.dirname(spec))


def shown(path):
    relative = os.path.relpath(path, start=os.getcwd())
    return path if relative.startswith("..") else relative


def footnote(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35", ha="left", va="bottom")


def save(figure, out_dir, name):
    path = os.path.join(out_dir, name)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    say("wrote %s (%d bytes)" % (path, os.path.getsize(path)))


def read_values(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def corner_values(rows, row_name):
    found = {}
    for row in rows:
        if row["row"] == row_name and row["where"] in CORNERS and row["value"]:
            found[row["where"]] = float(row["value"])
    return found


def has_all_corners(path):
    try:
        rows = read_values(path)
    except (OSError, KeyError, csv.Error):
        return False
    for row_name in ("delay_rise", "delay_fall"):
        if set(corner_values(rows, row_name)) != set(CORNERS):
            return False
    return True


def choose_link_values(path):
    if has_all_corners(path):
        return path
    say("%s does not hold delay_rise and delay_fall at all five corners" % path)

    # take the newest sibling run that does
    runs_dir = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(path))))
    candidates = []
    if os.path.isdir(runs_dir):
        for name in os.listdir(runs_dir):
            other = os.path.join(runs_dir, name, "spec", "values.csv")
            if os.path.isfile(other) and has_all_corners(other):
                candidates.append((os.path.getmtime(other), other))
    if not candidates:
        say("no link run under %s holds all five corners" % runs_dir)
        return None
    return max(candidates)[1]


# plot the carrier's start and stop at tt
def plot_wave(path, out_dir):
    say("reading waveform %s" % path)
    data = np.loadtxt(path, skiprows=1)
    time_ns = data[:, 0] * 1e9
    pwm = data[:, 1]
    carrier_mv = data[:, 2] * 1e3
    say("  %d points from %.1f to %.1f ns" % (len(time_ns), time_ns[0], time_ns[-1]))

    # find the PWM edges at half the swing
    half = 0.5 * (pwm.max() + pwm.min())
    above = pwm > half
    changes = np.nonzero(np.diff(above.astype(int)))[0]
    if len(changes) < 2:
        sys.exit("plots: the waveform holds no complete PWM burst")
    rise_ns = np.interp(half, pwm[changes[0]:changes[0] + 2], time_ns[changes[0]:changes[0] + 2])
    fall_ns = np.interp(half, pwm[changes[1] + 1:changes[1] - 1:-1], time_ns[changes[1] + 1:changes[1] - 1:-1])
    say("  PWM rises at %.2f ns and falls at %.2f ns" % (rise_ns, fall_ns))

    figure = plt.figure(figsize=SIZE_INCHES)
    grid = figure.add_gridspec(3, 2, height_ratios=[1, 2, 2], left=0.11, right=0.98,
                               top=0.93, bottom=0.16, hspace=0.75, wspace=0.3)
    pwm_axes = figure.add_subplot(grid[0, :])
    burst_axes = figure.add_subplot(grid[1, :], sharex=pwm_axes)
    start_axes = figure.add_subplot(grid[2, 0])
    stop_axes = figure.add_subplot(grid[2, 1], sharey=start_axes)

    pwm_axes.plot(time_ns, pwm, color="tab:orange", linewidth=1)
    pwm_axes.set_ylabel("pwm (V)", fontsize=8)
    burst_axes.plot(time_ns, carrier_mv, color="tab:blue", linewidth=0.4)
    burst_axes.set_ylabel("rp - rn (mV)", fontsize=8)
    burst_axes.set_xlabel("time (ns)", fontsize=8)
    burst_axes.set_xlim(time_ns[0], time_ns[-1])

    # zoom on both edges
    for axes, edge, label in ((start_axes, rise_ns, "start"), (stop_axes, fall_ns, "stop")):
        window = (time_ns > edge - 2) & (time_ns < edge + 10)
        axes.plot(time_ns[window] - edge, carrier_mv[window], color="tab:blue", linewidth=0.7)
        axes.axvline(0, color="tab:orange", linestyle="--", linewidth=0.8)
        axes.set_xlim(-2, 10)
        axes.set_xlabel("time from PWM %s (ns)" % ("rise" if label == "start" else "fall"), fontsize=8)
        axes.set_title(label, fontsize=8)
    start_axes.set_ylabel("rp - rn (mV)", fontsize=8)

    for axes in (pwm_axes, burst_axes, start_axes, stop_axes):
        axes.tick_params(labelsize=7)
        axes.grid(True, linewidth=0.3)
    figure.suptitle("Carrier at the RX input over one 100 ns burst, tt", fontsize=9)
    footnote(figure, "run %s: carrier_wave at tt, 10 ps step, TX schematic, extracted RX core"
             % shown(os.path.dirname(path)))
    save(figure, out_dir, "carrier_burst.png")


# plot the edge delay over the corners
def plot_delay(path, out_dir):
    chosen = choose_link_values(path)
    if chosen is None:
        say("skipping link_delay.png")
        return
    say("reading link figures %s (run %s)" % (chosen, run_name(chosen)))
    rows = read_values(chosen)
    rise = corner_values(rows, "delay_rise")
    fall = corner_values(rows, "delay_fall")
    for corner in CORNERS:
        say("  %-8s rise %6.2f ns  fall %6.2f ns" % (corner, rise[corner], fall[corner]))

    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    figure.subplots_adjust(left=0.11, right=0.98, top=0.91, bottom=0.17)
    places = np.arange(len(CORNERS))
    width = 0.38
    axes.bar(places - width / 2, [rise[c] for c in CORNERS], width, label="rising edge", color="tab:blue")
    axes.bar(places + width / 2, [fall[c] for c in CORNERS], width, label="falling edge", color="tab:green")
    axes.axhline(DELAY_LIMIT_NS, color="tab:red", linewidth=1, label="limit, 40 ns")
    axes.axhline(STRETCH_LIMIT_NS, color="tab:red", linewidth=1, linestyle="--", label="stretch, 20 ns")
    axes.set_xticks(places)
    axes.set_xticklabels(CORNERS, fontsize=8)
    axes.set_ylabel("PWM edge to RX output edge (ns)", fontsize=8)
    axes.set_ylim(0, 52)
    axes.tick_params(labelsize=7)
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right", ncol=2)
    axes.set_title("Edge delay, worst of 30, 50 and 80% duty", fontsize=9)
    footnote(figure, "run %s: link at five corners, TX schematic, extracted RX core" % run_name(chosen))
    save(figure, out_dir, "link_delay.png")


# plot the duty error against duty from the model
def plot_duty(path, out_dir):
    if not os.path.isfile(path):
        say("no model records at %s, skipping model_duty.png" % path)
        return
    say("reading model records %s" % path)
    duty, error, rise, fall = [], [], [], []
    try:
        for row in read_values(path):
            duty.append(float(row["duty_pct"]))
            error.append(float(row["duty_error_pct"]))
            rise.append(float(row["delay_rise_ns"]))
            fall.append(float(row["delay_fall_ns"]))
    except (KeyError, TypeError, ValueError) as problem:
        sys.exit("plots: %s is not a duty record with duty_pct, delay_rise_ns, delay_fall_ns "
                 "and duty_error_pct (%s)" % (path, problem))
    if not duty:
        sys.exit("plots: %s holds no duty points" % path)
    say("  %d duty points from %g to %g%%" % (len(duty), min(duty), max(duty)))

    figure, (error_axes, delay_axes) = plt.subplots(2, 1, sharex=True, figsize=SIZE_INCHES)
    figure.subplots_adjust(left=0.12, right=0.98, top=0.91, bottom=0.17, hspace=0.2)
    error_axes.plot(duty, error, marker="o", color="tab:blue")
    for limit in (-DUTY_LIMIT_PCT, DUTY_LIMIT_PCT):
        error_axes.axhline(limit, color="tab:red", linewidth=1)
    error_axes.set_ylabel("duty error (points)", fontsize=8)
    delay_axes.plot(duty, rise, marker="o", color="tab:blue", label="rising edge")
    delay_axes.plot(duty, fall, marker="s", color="tab:green", label="falling edge")
    delay_axes.set_ylabel("delay (ns)", fontsize=8)
    delay_axes.set_xlabel("PWM duty (%)", fontsize=8)
    delay_axes.legend(fontsize=7)
    for axes in (error_axes, delay_axes):
        axes.tick_params(labelsize=7)
        axes.grid(True, linewidth=0.3)
    error_axes.set_title("Duty error and edge delay against duty, model", fontsize=9)
    footnote(figure, "model records %s" % shown(path))
    save(figure, out_dir, "model_duty.png")


# read and plot the mismatch margins per sample
def read_margins(values_path):
    run_dir = os.path.dirname(values_path)
    samples = sorted({row["where"] for row in read_values(values_path) if "sample" in row["where"]},
                     key=lambda where: int(where.split()[-1]))
    if not samples:
        return None, []
    corner = samples[0].split()[0]
    margins = []
    for where in samples:
        number = int(where.split()[-1])
        log = os.path.join(run_dir, "rx_mismatch", "%s_sample_%d" % (corner, number), "run.log")
        figures = {}
        with open(log) as handle:
            for line in handle:
                parts = line.split("=")
                if len(parts) == 2 and parts[0].strip() in ("margin_40mv_mv", "margin_10mv_mv"):
                    figures[parts[0].strip()] = float(parts[1])
        if len(figures) != 2:
            sys.exit("plots: %s holds no margins" % log)
        margins.append((number, figures["margin_40mv_mv"], figures["margin_10mv_mv"]))
    return corner, margins


def describe(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, min(values)


def plot_mismatch(path, out_dir):
    say("reading mismatch samples %s (run %s) and each sample's run.log" % (path, run_name(path)))
    corner, margins = read_margins(path)
    if not margins:
        say("no samples in %s, skipping mismatch_margins.png" % path)
        return
    numbers = [entry[0] for entry in margins]
    margin_40 = [entry[1] for entry in margins]
    margin_10 = [entry[2] for entry in margins]
    for label, values in (("40 mV", margin_40), ("10 mV", margin_10)):
        mean, sigma, least = describe(values)
        say("  %s margin over %d samples: mean %.2f, sigma %.2f, least %.2f mV"
            % (label, len(values), mean, sigma, least))

    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    figure.subplots_adjust(left=0.11, right=0.98, top=0.91, bottom=0.17)
    mean, sigma, least = describe(margin_40)
    axes.plot(numbers, margin_40, "o", color="tab:blue", markersize=4,
              label="40 mV decoded (mean %.1f, sigma %.1f, least %.1f mV)" % (mean, sigma, least))
    mean, sigma, least = describe(margin_10)
    axes.plot(numbers, margin_10, "s", color="tab:green", markersize=4,
              label="10 mV rejected (mean %.1f, sigma %.1f, least %.1f mV)" % (mean, sigma, least))
    axes.axhline(0, color="tab:red", linewidth=1)
    axes.set_xlabel("mismatch sample", fontsize=8)
    axes.set_ylabel("margin (mV)", fontsize=8)
    axes.set_ylim(min(0, min(margin_40 + margin_10)) - 1, max(margin_40 + margin_10) + 5)
    axes.tick_params(labelsize=7)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title("Receiver margins, %d mismatch samples at %s" % (len(margins), corner), fontsize=9)
    footnote(figure, "run %s: rx_mismatch at %s, extracted RX core" % (run_name(path), corner))
    save(figure, out_dir, "mismatch_margins.png")


def main():
    parser = argparse.ArgumentParser(description="Make the datasheet plots from named runs.")
    parser.add_argument("--wave", required=True, help="carrier_wave.txt of a carrier_wave run")
    parser.add_argument("--link", required=True, help="spec/values.csv of a link run at five corners")
    parser.add_argument("--mismatch", required=True, help="spec/values.csv of an rx_mismatch run")
    parser.add_argument("--model", required=True, help="CSV of the model's duty records")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    arguments = parser.parse_args()

    plot_wave(arguments.wave, arguments.out)
    plot_delay(arguments.link, arguments.out)
    plot_duty(arguments.model, arguments.out)
    plot_mismatch(arguments.mismatch, arguments.out)
    say("layout picture doc/rx_core_layout.png is made by make layout")


if __name__ == "__main__":
    main()
