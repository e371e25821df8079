"""Figures of the vco bench from the output waveforms that its runs wrote."""

import argparse
import os
import sys
from pathlib import Path

CONTROL_GRID = (0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4)
CONTROL_LOW = 0.4
CONTROL_HIGH = 1.4
LOCK_FREQUENCY_MHZ = 200.0

# start-up of the ring and the bias
START_S = 10e-9
MIN_EDGES = 8
SETTLE_TOLERANCE = 0.01


class BenchError(Exception):
    pass


def read_wave(path):
    """Time, output voltage and supply current columns of a wrdata file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error.strerror})") from None
    if not lines or lines[0].split()[:2] != ["time", "v(out)"]:
        raise BenchError(f"{path}: no 'time v(out)' header")
    times, volts, currents = [], [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if len(values) != 3:
            raise BenchError(f"{path}:{number}: expected 3 columns, found {len(values)}")
        times.append(values[0])
        volts.append(values[1])
        currents.append(values[2])
    if len(times) < 2:
        raise BenchError(f"{path}: fewer than two time points")
    return times, volts, currents


def rising_edges(times, volts, threshold):
    """Times at which the waveform crosses the threshold going up."""
    edges = []
    for index in range(1, len(times)):
        before, after = volts[index - 1], volts[index]
        if before < threshold <= after:
            fraction = (threshold - before) / (after - before)
            edges.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return edges


def frequency(edges, start=START_S):
    """Frequency from the first and last rising edges after start-up.

    Too few edges or a period that still drifts is an undecided result, never
    a low frequency, so both raise.
    """
    settled = [edge for edge in edges if edge >= start]
    if len(settled) < MIN_EDGES:
        raise BenchError(f"{len(settled)} rising edges after start-up, {MIN_EDGES} needed")
    periods = [later - earlier for earlier, later in zip(settled, settled[1:])]
    half = len(periods) // 2
    first = sum(periods[:half]) / half
    second = sum(periods[-half:]) / half
    if abs(second - first) > SETTLE_TOLERANCE * min(first, second):
        raise BenchError(f"period not settled: {first * 1e9:.4f} ns then {second * 1e9:.4f} ns")
    return (len(settled) - 1) / (settled[-1] - settled[0])


def lock_point(controls, frequencies, target):
    """Control voltage and tuning slope where the curve crosses the target.

    A parabola through the three grid points nearest the crossing gives both.
    """
    for earlier, later in zip(frequencies, frequencies[1:]):
        if later <= earlier:
            raise BenchError("tuning curve is not rising over the control grid")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise BenchError(
            f"{target:g} MHz lies outside {frequencies[0]:.1f} to {frequencies[-1]:.1f} MHz")
    above = next(index for index, value in enumerate(frequencies) if value >= target)
    first = min(max(above - 1, 0), len(controls) - 3)
    x0, x1, x2 = controls[first:first + 3]
    y0, y1, y2 = frequencies[first:first + 3]

    # Newton form of the parabola
    d01 = (y1 - y0) / (x1 - x0)
    d12 = (y2 - y1) / (x2 - x1)
    curvature = (d12 - d01) / (x2 - x0)

    def value(x):
        return y0 + d01 * (x - x0) + curvature * (x - x0) * (x - x1)

    def slope(x):
        return d01 + curvature * (2 * x - x0 - x1)

    low, high = controls[max(above - 1, 0)], controls[above]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if value(middle) < target:
            low = middle
        else:
            high = middle
    control = 0.5 * (low + high)
    return control, slope(control)


def mean_over_time(times, values):
    """Time average of a sampled waveform, trapezoidal between its points."""
    area = sum((later - earlier) * (first + second) / 2
               for earlier, later, first, second in zip(times, times[1:], values, values[1:]))
    return area / (times[-1] - times[0])


def wave_name(control):
    return "vco_vdd.txt" if control is None else f"vco_{control:.1f}.txt"


def figures(folder, vdd):
    """Every figure of the bench, and the reasons for those that failed."""
    threshold = vdd / 2
    results = {}
    failures = []
    curve = {}

    def measure(control):
        times, volts, currents = read_wave(Path(folder) / wave_name(control))
        return frequency(rising_edges(times, volts, threshold)), mean_over_time(times, currents)

    for control in CONTROL_GRID + (None,):
        try:
            hertz, current = measure(control)
        except BenchError as error:
            label = "VDD" if control is None else f"{control:.1f} V"
            failures.append(f"control at {label}: {error}")
            continue
        curve[control] = hertz / 1e6
        if control == CONTROL_HIGH:
            results["supply_1v4_ua"] = -current * 1e6

    names = {CONTROL_LOW: "f_min_mhz", CONTROL_HIGH: "f_max_mhz", None: "f_vdd_mhz"}
    for control, name in names.items():
        if control in curve:
            results[name] = curve[control]

    if all(control in curve for control in CONTROL_GRID):
        try:
            control, slope = lock_point(
                list(CONTROL_GRID), [curve[c] for c in CONTROL_GRID], LOCK_FREQUENCY_MHZ)
        except BenchError as error:
            failures.append(f"kvco: {error}")
        else:
            results["vctrl_200mhz_v"] = control
            results["kvco_mhz_per_v"] = slope
    else:
        failures.append("kvco: the tuning curve has gaps")
    return results, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=None,
                        help="supply in V (default: $SIGNOFF_VDD)")
    options = parser.parse_args(argv)

    if not options.folder:
        print("vco_post: no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    vdd = options.vdd
    if vdd is None:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            print("vco_post: no supply: give --vdd or set SIGNOFF_VDD", file=sys.stderr)
            return 2
    if not 0 < vdd < 5:
        print(f"vco_post: supply {vdd} V is not a 1.8 V-class supply", file=sys.stderr)
        return 2

    results, failures = figures(options.folder, vdd)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"vco_post: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
