"""Figures of the cp bench from the sweeps and pulse runs that it wrote."""

import argparse
import math
import os
import sys
from pathlib import Path

CONTROL_LOW = 0.4
CONTROL_HIGH = 1.4
CONTROL_STEP = 0.05
CONTROL_MIDDLE = 0.9
PULSE_CONTROLS = (0.4, 0.9, 1.4)
# upb and dnb against up and dn in each pulse run, in ps
SKEWS = {0: "", -20: "_early", 20: "_late"}
PERIOD_S = 80e-9
GRID_TOLERANCE = 1e-3

# scale names that wrdata writes for a DC sweep and a transient
SWEEP = "v-sweep"
TIME = "time"

# a pump whose current stays under this has not turned on; its mismatch means nothing
MIN_CURRENT_A = 1e-6


class BenchError(Exception):
    pass


def read_table(path, names, scale):
    """Columns of a wrdata file whose header is the scale and then the given names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise BenchError(f"{path}: not a text file") from None
    if not lines:
        raise BenchError(f"{path}: empty")
    header = [name.lower() for name in lines[0].split()]
    if header != [scale] + [name.lower() for name in names]:
        raise BenchError(f"{path}: header '{lines[0].strip()}' is not {scale} and {' '.join(names)}")
    columns = [[] for _ in header]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise BenchError(f"{path}:{number}: expected {len(header)} columns, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        # float() takes nan and inf, which would slip through every max() below
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: a value that is not finite in '{line.strip()}'")
        if columns[0] and values[0] <= columns[0][-1]:
            raise BenchError(f"{path}:{number}: the {scale} does not rise")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise BenchError(f"{path}: fewer than two points")
    return columns


def control_grid():
    count = int(round((CONTROL_HIGH - CONTROL_LOW) / CONTROL_STEP)) + 1
    return [CONTROL_LOW + index * CONTROL_STEP for index in range(count)]


def check_grid(path, controls):
    """The sweep must hold exactly the control grid, so that no end of the range is missed."""
    grid = control_grid()
    if len(controls) != len(grid) or any(
            abs(found - wanted) > GRID_TOLERANCE for found, wanted in zip(controls, grid)):
        raise BenchError(
            f"{path}: sweep is not {CONTROL_LOW} to {CONTROL_HIGH} V in {CONTROL_STEP} V steps")


def pump_current(path):
    """Control voltages and the magnitude of the pump's current into vctrl."""
    controls, currents = read_table(path, ["i(vc)"], SWEEP)
    check_grid(path, controls)
    return controls, currents


def mismatch_percent(up_currents, down_currents):
    """Worst |I_up - I_dn| over their mean, in percent, over the whole sweep.

    UP must push current into vctrl (positive) and DN must pull it out (negative); a pump
    that is off or flows the wrong way is an undecided result, never a small mismatch.
    """
    worst = 0.0
    for up, down in zip(up_currents, down_currents):
        if up < MIN_CURRENT_A:
            raise BenchError(f"UP current {up * 1e6:.3g} uA does not flow into vctrl")
        if -down < MIN_CURRENT_A:
            raise BenchError(f"DN current {-down * 1e6:.3g} uA does not flow out of vctrl")
        mean = (up - down) / 2
        worst = max(worst, abs(up + down) / mean * 100)
    return worst


def charge(times, currents, start=0.0, stop=PERIOD_S):
    """Charge between start and stop, trapezoidal on the simulator's own time points."""
    if times[0] > start + 1e-15 or times[-1] < stop - 1e-15:
        raise BenchError(
            f"run covers {times[0] * 1e9:.3g} to {times[-1] * 1e9:.3g} ns, not the whole period")
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        span = times[index] - times[index - 1]

        def at(time):
            fraction = (time - times[index - 1]) / span
            return currents[index - 1] + fraction * (currents[index] - currents[index - 1])

        total += (right - left) * (at(left) + at(right)) / 2
    return total


def pulse_name(control, skew=0):
    return f"cp_pulse_{control:.1f}_{skew}.txt"


def figures(folder):
    """Every figure of the bench, and the reasons for those that failed."""
    folder = Path(folder)
    results = {}
    failures = []

    try:
        controls, up = pump_current(folder / "cp_up.txt")
        _, down = pump_current(folder / "cp_dn.txt")
        middle = min(range(len(controls)), key=lambda index: abs(controls[index] - CONTROL_MIDDLE))
        results["updn_mismatch_pct"] = mismatch_percent(up, down)
        results["icp_ua"] = (up[middle] - down[middle]) / 2 * 1e6
    except BenchError as error:
        failures.append(f"currents: {error}")

    try:
        path = folder / "cp_idle.txt"
        idle_controls, idle, leak, supply = read_table(path, ["v(xdut.idle)", "i(vc)", "i(vdd)"], SWEEP)
        check_grid(path, idle_controls)
        results["buffer_offset_mv"] = max(
            abs(node - control) for node, control in zip(idle, idle_controls)) * 1e3
        middle = min(range(len(idle_controls)),
                     key=lambda index: abs(idle_controls[index] - CONTROL_MIDDLE))
        results["cp_supply_ua"] = -supply[middle] * 1e6
        results["idle_leak_pa"] = max(abs(current) for current in leak) * 1e12
    except BenchError as error:
        failures.append(f"idle: {error}")

    charges = {}
    for skew in SKEWS:
        for control in PULSE_CONTROLS:
            try:
                times, currents = read_table(folder / pulse_name(control, skew), ["i(vc)"], TIME)
                charges[control, skew] = charge(times, currents) * 1e15
            except BenchError as error:
                failures.append(f"pulse at {control:.1f} V, skew {skew} ps: {error}")
    for (control, skew), value in charges.items():
        results[f"net_charge_{int(round(control * 10))}{SKEWS[skew]}_fc"] = value

    # each skew's charge of the largest magnitude, signed, then the worst of every case
    if "icp_ua" in results:
        for skew, suffix in SKEWS.items():
            values = [charges[control, skew] for control in PULSE_CONTROLS
                      if (control, skew) in charges]
            if len(values) == len(PULSE_CONTROLS):
                largest = max(values, key=abs)
                results[f"net_charge{suffix or '_exact'}_ps"] = largest / results["icp_ua"] * 1e3
    if len(charges) == len(PULSE_CONTROLS) * len(SKEWS):
        worst = max(abs(value) for value in charges.values())
        results["net_charge_fc"] = worst
        if "icp_ua" in results:
            results["net_charge_ps"] = worst / results["icp_ua"] * 1e3
    return results, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    if not options.folder:
        print("cp_post: no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    results, failures = figures(options.folder)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"cp_post: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
