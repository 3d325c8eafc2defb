#!/usr/bin/env python3
"""Link model records

Runs the compiled link model testbench on one parameter file and writes
doc/model_records.rst: a duty sweep at 500 kHz, the shortest PWM pulse that
the link passes, and the PWM frequency at which decoding fails.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

PERIOD_NS = 2000.0
LONGEST_PULSE_NS = 1000.0
PULSE_RESOLUTION_NS = 0.01
FREQUENCY_RESOLUTION = 0.005
HIGHEST_FREQUENCY_MHZ = 1000.0
FREQUENCY_PERIODS = 4
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")
EDGE = re.compile(r"^edge (rise|fall) (\d+) pwm_ns=(\S+) out_ns=(\S+) delay_ns=(\S+)$")
PARAMETER = re.compile(r"^model parameter (\S+) = (\S+)$")
OUTPUT = re.compile(r"^out (rise|fall) at (\S+) ns$")


def read_params(path):
    """Return the plusargs of a name = value file."""
    plusargs = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"([A-Za-z0-9_]+)\s*=\s*(\S.*)", line)
        if not match:
            sys.exit(f"{path}:{number}: not a name = value line: {line}")
        plusargs.append(f"+{match.group(1)}={match.group(2)}")
    return plusargs


class Bench:
    def __init__(self, vvp, params):
        self.vvp = vvp
        self.params = params
        self.runs = 0

    def run(self, stimulus):
        """Run the testbench once and return its figures, edges and failures."""
        command = ["vvp", "-n", self.vvp] + self.params + stimulus
        result = subprocess.run(command, capture_output=True, text=True)
        self.runs += 1
        if result.returncode != 0:
            sys.exit(f"the model stopped on {' '.join(stimulus)}:\n{result.stdout}{result.stderr}")
        run = {"figures": {}, "edges": {}, "failures": [], "parameters": [], "output": []}
        for line in result.stdout.splitlines():
            if OUTPUT.match(line):
                kind, time = OUTPUT.match(line).groups()
                run["output"].append((kind, float(time)))
            elif line.startswith("FAIL "):
                run["failures"].append(line[5:])
            elif EDGE.match(line):
                kind, number, pwm, out, delay = EDGE.match(line).groups()
                run["edges"][(kind, int(number))] = (float(pwm), None if out == "none" else float(out),
                                                     None if delay == "none" else float(delay))
            elif PARAMETER.match(line):
                run["parameters"].append(PARAMETER.match(line).groups())
            elif FIGURE.match(line):
                name, value = FIGURE.match(line).groups()
                run["figures"][name] = value
        if "bench_failures" not in run["figures"]:
            sys.exit(f"the testbench printed no verdict on {' '.join(stimulus)}")
        return run


def pulse_passes(run):
    """Return whether the output made one rise and then one fall, however late."""
    unknown = any(failure.startswith(("unknown", "out is")) for failure in run["failures"])
    return not unknown and [kind for kind, _ in run["output"]] == ["rise", "fall"]


def decoding_passes(run):
    """Return whether the edges pass and every duty error is within the limit."""
    return all(failure.startswith("delay ") for failure in run["failures"])


def pulse_run(bench, pulse_ns):
    run = bench.run([f"+period_ns={PERIOD_NS:g}", "+duties=1", f"+pulse_ns={pulse_ns:.6g}"])
    return pulse_passes(run), run


def frequency_run(bench, frequency_mhz):
    period_ns = 1000.0 / frequency_mhz
    stimulus = [f"+period_ns={period_ns:.9g}", f"+duties={FREQUENCY_PERIODS}"]
    stimulus += [f"+duty{k}=50" for k in range(FREQUENCY_PERIODS)]
    run = bench.run(stimulus)
    return decoding_passes(run), run


def number(value, digits=2):
    return "none" if value is None else f"{value:.{digits}f}"


def duty_sweep(bench):
    duties = list(range(10, 100, 10))
    stimulus = [f"+period_ns={PERIOD_NS:g}", f"+duties={len(duties)}"]
    stimulus += [f"+duty{k}={duty}" for k, duty in enumerate(duties)]
    run = bench.run(stimulus)
    rows = []
    for k, duty in enumerate(duties, 1):
        rise = run["edges"][("rise", k)][2]
        fall = run["edges"][("fall", k)][2]
        error = run["figures"].get(f"duty_error_{duty}_pct", "none")
        rows.append([f"{duty}", number(rise), number(fall), "none" if error == "none" else f"{float(error):.3f}"])
    return run, rows


def shortest_pulse(bench):
    passing, failing = None, LONGEST_PULSE_NS
    passing_run = None
    ok, run = pulse_run(bench, failing)
    if not ok:
        return None, failing, None
    while ok:
        passing, passing_run = failing, run
        failing = passing / 2
        if failing < PULSE_RESOLUTION_NS:
            return passing, None, passing_run
        ok, run = pulse_run(bench, failing)
    while passing - failing > PULSE_RESOLUTION_NS:
        middle = (passing + failing) / 2
        ok, run = pulse_run(bench, middle)
        if ok:
            passing, passing_run = middle, run
        else:
            failing = middle
    return passing, failing, passing_run


def highest_frequency(bench):
    passing, failing = 1000.0 / PERIOD_NS, None
    ok, run = frequency_run(bench, passing)
    if not ok:
        return None, passing, run
    failing_run = None
    while failing is None:
        trial = passing * 2
        if trial > HIGHEST_FREQUENCY_MHZ:
            return passing, None, None
        ok, run = frequency_run(bench, trial)
        if ok:
            passing = trial
        else:
            failing, failing_run = trial, run
    while failing / passing - 1 > FREQUENCY_RESOLUTION:
        middle = (passing + failing) / 2
        ok, run = frequency_run(bench, middle)
        if ok:
            passing = middle
        else:
            failing, failing_run = middle, run
    return passing, failing, failing_run


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def git_commit():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return None
    return commit.stdout.strip() + (" with local changes" if status.stdout.strip() else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", required=True, help="parameter file, one name = value a line")
    parser.add_argument("--vvp", required=True, help="compiled link_model_tb")
    parser.add_argument("--out", required=True, help="reStructuredText file to write")
    parser.add_argument("--csv", help="also write the duty sweep here, for tools/plots.py")
    options = parser.parse_args()
    bench = Bench(options.vvp, read_params(options.params))

    # run the three records
    print("model records: duty sweep")
    sweep_run, sweep_rows = duty_sweep(bench)
    print("model records: shortest pulse")
    pulse_pass, pulse_fail, pulse_run = shortest_pulse(bench)
    print("model records: highest frequency")
    frequency_pass, frequency_fail, frequency_fail_run = highest_frequency(bench)
    print(f"model records: {bench.runs} runs")
    if options.csv:
        os.makedirs(os.path.dirname(os.path.abspath(options.csv)), exist_ok=True)
        with open(options.csv, "w") as handle:
            handle.write("duty_pct,delay_rise_ns,delay_fall_ns,duty_error_pct\n")
            for row in sweep_rows:
                handle.write(",".join(row) + "\n")
        print(f"model records: wrote {options.csv}")

    # write the page
    commit = git_commit()
    text = [
        "Link model records",
        "==================",
        "",
        "This file is generated by ``make model-records`` (``tools/model_records.py``)",
        f"from the parameter file ``{options.params}``" + (f" on commit {commit}." if commit else "."),
        "Edit the generator or rerun the target, not this page.",
        "",
        "Every figure here comes from the real-number link model in ``model/``, run in",
        "Icarus Verilog by ``model/link_model_tb.sv``, not from transistors. Delays run",
        "from a PWM edge at the TX pin to the matching edge at the RX output, and the",
        "duty error is the change in high time as a share of the period, in",
        "percentage points. The specification's limits are 40 ns of delay on each",
        "edge and 3 points of duty error. You can repeat the records on another",
        "run of the model bench with ``make model-records MODEL_RUN=FOLDER``.",
        "",
        "Parameters",
        "----------",
        "",
    ]
    text += table(["Parameter", "Value"], [[f"``{name}``", value] for name, value in sweep_run["parameters"]])

    text += [
        "Duty sweep",
        "----------",
        "",
        "The PWM runs at 500 kHz with one period at each duty from 10 to 90%, in that",
        "order, after a 500 ns lead-in. The testbench counted "
        f"{sweep_run['figures']['bench_failures']} failed checks on this run.",
        "",
    ]
    text += table(["Duty (%)", "Rise delay (ns)", "Fall delay (ns)", "Duty error (points)"], sweep_rows)

    text += ["Shortest pulse", "--------------", ""]
    if pulse_pass is None:
        text += [f"The link does not pass even a {LONGEST_PULSE_NS:g} ns pulse at 500 kHz.", ""]
    else:
        pwm_rise = pulse_run["edges"][("rise", 1)][0]
        out_rise, out_fall = (time for _, time in pulse_run["output"])
        text += [
            "A single pulse at 500 kHz is halved from 1 us until the output no longer makes",
            f"exactly one rise and then one fall, and the boundary is then bisected to {PULSE_RESOLUTION_NS:g} ns.",
            "The output edges may come after the PWM fall, so a pulse shorter than the",
            "rise delay can pass here while the testbench would count its edges as",
            "misplaced.",
            "",
        ]
        rows = [["Shortest passing pulse", f"{pulse_pass:.3f} ns"],
                ["Its output pulse", f"{out_fall - out_rise:.2f} ns"],
                ["Its rise and fall delays", f"{out_rise - pwm_rise:.2f} and {out_fall - pwm_rise - pulse_pass:.2f} ns"]]
        rows.append(["Longest failing pulse", f"{pulse_fail:.3f} ns" if pulse_fail is not None
                     else f"none down to {PULSE_RESOLUTION_NS:g} ns"])
        text += table(["Figure", "Value"], rows)

    text += ["Highest frequency", "-----------------", ""]
    text += [
        f"The PWM runs at 50% duty for {FREQUENCY_PERIODS} periods after a 500 ns lead-in. Its frequency is",
        "doubled from 500 kHz until decoding fails, and the boundary is then bisected",
        f"to {FREQUENCY_RESOLUTION * 100:g}%. Decoding fails on a missing or extra output edge or on a duty",
        "error over 3 points. Delay alone does not fail it.",
        "",
    ]
    if frequency_pass is None:
        text += ["Decoding already fails at 500 kHz.", ""]
    elif frequency_fail is None:
        text += [f"Decoding still passes at {frequency_pass:g} MHz, the highest frequency tried.", ""]
    else:
        reasons = [failure for failure in frequency_fail_run["failures"] if not failure.startswith("delay ")]
        rows = [["Last passing frequency", f"{frequency_pass:.3f} MHz"],
                ["First failing frequency", f"{frequency_fail:.3f} MHz"],
                ["First failure there", reasons[0].replace("*", "\\*")]]
        text += table(["Figure", "Value"], rows)

    Path(options.out).write_text("\n".join(text).rstrip() + "\n")
    print(f"model records: wrote {options.out}")


if __name__ == "__main__":
    main()
