"""Known-answer tests of the model fits"""

import math
import os
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import model_bench as bench  # noqa: E402
import model_fit as fit  # noqa: E402

results = []


def check(name, condition, detail=""):
    results.append(condition)
    print(f"{'pass' if condition else 'FAIL'} {name} {detail}", flush=True)


def close(value, target, tolerance):
    return abs(value - target) <= tolerance * abs(target)


def raises(function, *args):
    try:
        function(*args)
    except fit.FitError:
        return True
    return False


# Pulse pair with known delays
ns = 1e-9
time = np.arange(0, 3000 * ns, 0.5 * ns)
pwm = np.where((time > 500 * ns) & (time < 1500 * ns), 1.2, 0.0)
out = np.where((time > 512 * ns) & (time < 1527 * ns), 1.2, 0.0)
rises, falls, problems = fit.edge_delays(time, pwm, out, 0.6, 0.6)
check("edge delays", close(rises[0], 12, 0.05) and close(falls[0], 27, 0.05) and not problems,
      f"rise {rises[0]:.2f} fall {falls[0]:.2f}")

# Missing output edge
flat = np.zeros_like(time)
rises, falls, problems = fit.edge_delays(time, pwm, flat, 0.6, 0.6)
check("missing output edge", len(problems) == 2 and math.isinf(fit.worst(rises)))

# Inverted output
rises, falls, problems = fit.edge_delays(time, pwm, 1.2 - out, 0.6, 0.6)
check("inverted output", rises[0] > 900 or bool(problems), f"rise {rises[0]:.1f}")

# Worst in both orders
check("worst first", fit.worst([30.0, 10.0]) == 30.0)
check("worst last", fit.worst([10.0, 30.0]) == 30.0)

# Envelope and frequency of a 2 GHz carrier
time = np.arange(0, 100 * ns, 0.01 * ns)
carrier = 0.3 * np.sin(2 * math.pi * 2e9 * time)
grid, level = fit.envelope(time, carrier, 0.5 * ns)
middle = level[(grid > 10 * ns) & (grid < 90 * ns)]
check("envelope", close(np.mean(middle), 0.3, 0.01), f"{np.mean(middle):.4f}")
ghz = fit.carrier_frequency(time, carrier, 10 * ns, 90 * ns) / 1e9
check("carrier frequency", close(ghz, 2.0, 0.005), f"{ghz:.4f}")

# Logistic start
time = np.arange(0, 60 * ns, 0.01 * ns)
level = fit.logistic_start(time, 11.5 * ns, 0.4 * ns, 0.05)
t_on, tau = fit.fit_start(time, level, 10 * ns, 50 * ns, 0.05)
check("start delay", close(t_on / ns, 1.5, 0.03), f"{t_on / ns:.3f} ns")
check("start growth", close(tau / ns, 0.4, 0.03), f"{tau / ns:.3f} ns")

# Ring-down
level = fit.ring_down(time, 20.8 * ns, 0.5 * ns)
t_off, tau = fit.fit_stop(time, level, 20 * ns, 50 * ns)
check("stop delay", close(t_off / ns, 0.8, 0.03), f"{t_off / ns:.3f} ns")
check("ring-down", close(tau / ns, 0.5, 0.03), f"{tau / ns:.3f} ns")

# Envelope that never starts
check("no start", raises(fit.fit_start, time, np.zeros_like(time), 10 * ns, 50 * ns, 0.05))

# First-order lag
drive = np.where(time > 5 * ns, 1.0, 0.0)
response = 1 - np.exp(-np.maximum(time - 5 * ns, 0) / (0.7 * ns))
tau = fit.fit_lag(time, drive, response)
check("lag", close(tau / ns, 0.7, 0.03), f"{tau / ns:.3f} ns")

# Two lags in parallel, off the coarse grid, slow share small and large
time = np.arange(0, 600 * ns, 0.1 * ns)
drive = np.where((time > 10 * ns) & (time < 400 * ns), 1.0, 0.0)
for share in (0.1, 0.7):
    response = (1 - share) * fit.lag(time, drive, 4.4e-9) + share * fit.lag(time, drive, 71e-9)
    fast, slow, got = fit.fit_two_lags(time, drive, response)
    check(f"two lags, slow share {share}",
          close(fast / ns, 4.4, 0.01) and close(slow / ns, 71, 0.01) and abs(got - share) < 0.005,
          f"{fast / ns:.3f} ns, {slow / ns:.2f} ns, {got:.4f}")

# No slower time constant to pair with
check("no lag pair", raises(fit.best_lag_pair, time, drive, drive, np.array([5e-9]), np.array([2e-9])))

# Rectifier curve, unequal levels in both orders
amplitude = np.array([0, 10, 20, 30, 40, 60, 80, 110, 150])
delta = fit.rectifier_static(amplitude, 36.0, 24.0, 120.0, 0.0)
nut, balance, swing = fit.fit_rectifier(amplitude, delta)
check("rectifier", close(nut, 36, 0.03) and close(balance, 24, 0.03) and close(swing, 120, 0.03),
      f"{nut:.1f} {balance:.1f} {swing:.1f}")
nut, balance, swing = fit.fit_rectifier(amplitude[::-1], delta[::-1])
check("rectifier reversed", close(balance, 24, 0.03), f"{balance:.1f}")
check("not the square law", abs(fit.rectifier_static(150, 36, 24, 120, 0) - 120) < 60)

# Files: missing, garbled, missing vector
folder = tempfile.mkdtemp()
good = os.path.join(folder, "good.txt")
with open(good, "w") as handle:
    handle.write("time v(a)\n0 1\n1 2\n2 3\n")
check("table", fit.read_table(good, ["v(a)"])["v(a)"][2] == 3)
check("missing file", raises(fit.read_table, os.path.join(folder, "none.txt"), ["v(a)"]))
garbled = os.path.join(folder, "garbled.txt")
with open(garbled, "w") as handle:
    handle.write("time v(a)\n0 1\n1 x\n2 3\n")
check("garbled file", raises(fit.read_table, garbled, ["v(a)"]))
check("missing vector", raises(fit.read_table, good, ["v(b)"]))

# RX record at a step other than the one its drive is prewarped for
record = os.path.join(folder, "rx_response.txt")
with open(record, "w") as handle:
    handle.write("time v(level) rx delta v(out)\n")
    for index in range(2000):
        handle.write(f"{index * 10e-12:.6e} 0 0 0 0\n")
try:
    bench.fit_rx(folder, {"cmp_up_mv": 0.2, "cmp_dn_mv": 0.2}, 1.2, 5.0)
    message = "no error"
except fit.FitError as error:
    message = str(error)
check("RX record at 10 ps", "25 ps step" in message, message)

# Split correction: the high-state stretch comes down by the hysteresis
low = bench.split_low_state([5, 5, 8, 8, 6], [0, 0, 1.2, 1.2, 0], 0.6, 3.0)
check("split to the low state", np.allclose(low, [5, 5, 5, 5, 6]), f"{low}")
low = bench.split_low_state([9, 4], [1.2, 0], 0.6, 2.0)
check("split, high first", np.allclose(low, [7, 4]), f"{low}")
check("split, short output", raises(bench.split_low_state, [5, 5], [0], 0.6, 3.0))
check("split, no hysteresis", raises(bench.split_low_state, [5, 5], [0, 0], 0.6, -1000.0))

failed = results.count(False)
print(f"model-fit-test: {len(results) - failed} passed, {failed} failed")
sys.exit(1 if failed else 0)
