"""Figures of the hold bench: states that the PFD and div16 lost while their clocks stood."""

import argparse
import math
import os
import sys
from pathlib import Path

WAVES = "hold.txt"
COLUMNS = ("v(ref)", "v(fb)", "v(up)", "v(dn)", "v(clk)", "v(divided)")

HOLD_S = 80e-9
# outputs settle within this after an input edge (the reset pulse is under 0.6 ns)
SETTLE_S = 2e-9
# droop is read from this long into a hold, past the tail of the last edge
DROOP_FROM_S = 10e-9
# ref and fb edges closer than this are one pair
PAIR_S = 10e-12
# a pair's pulses after a hold may differ from the first checked pair's by this fraction
PULSE_TOLERANCE = 0.1
DIVIDE = 16

# (up, dn, ref, fb) of each state that the deck must hold for 80 ns
PFD_HOLDS = {
    (1, 0, 0, 0): "up set with ref low",
    (1, 0, 1, 0): "up set with ref high",
    (0, 1, 0, 0): "dn set with fb low",
    (0, 1, 0, 1): "dn set with fb high",
    (0, 0, 0, 0): "reset with both low",
    (0, 0, 1, 1): "reset with both high",
}


class BenchError(Exception):
    pass


def read_table(path, names=COLUMNS):
    """Columns of a wrdata file whose header is time and then the given names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise BenchError(f"{path}: not a text file") from None
    if not lines:
        raise BenchError(f"{path}: empty")
    header = [name.lower() for name in lines[0].split()]
    if header != ["time"] + [name.lower() for name in names]:
        raise BenchError(f"{path}: header '{lines[0].strip()}' is not time and {' '.join(names)}")
    columns = [[] for _ in header]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise BenchError(f"{path}:{number}: expected {len(header)} columns, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: a value that is not finite in '{line.strip()}'")
        if columns[0] and values[0] <= columns[0][-1]:
            raise BenchError(f"{path}:{number}: the time does not rise")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise BenchError(f"{path}: fewer than two points")
    return columns


def crossings(times, volts, threshold):
    """(time, rising) of every crossing of the threshold, interpolated."""
    found = []
    for index in range(1, len(times)):
        before, after = volts[index - 1], volts[index]
        if (before < threshold) == (after < threshold):
            continue
        fraction = (threshold - before) / (after - before)
        found.append((times[index - 1] + fraction * (times[index] - times[index - 1]),
                      after >= threshold))
    return found


def rising(times, volts, threshold):
    return [time for time, up in crossings(times, volts, threshold) if up]


def between(times, volts, start, stop):
    return [volt for time, volt in zip(times, volts) if start <= time < stop]


def input_events(ref_edges, fb_edges):
    """Rising input edges in time order as (time, ref, fb), with a pair as one event."""
    events = [(time, 1, 0) for time in ref_edges] + [(time, 0, 1) for time in fb_edges]
    events.sort()
    merged = []
    for time, ref, fb in events:
        if merged and time - merged[-1][0] < PAIR_S:
            merged[-1] = (merged[-1][0], merged[-1][1] | ref, merged[-1][2] | fb)
        else:
            merged.append((time, ref, fb))
    return merged


def pulse_width(times, volts, threshold, start, stop):
    """Width of the one pulse inside [start, stop), or None when there is not exactly one."""
    found = [(time, up) for time, up in crossings(times, volts, threshold) if start <= time < stop]
    if len(found) != 2 or not found[0][1] or found[1][1]:
        return None
    return found[1][0] - found[0][0]


def pfd_figures(times, ref, fb, up, dn, vdd):
    """States lost by the PFD, the worst droop of a held output and the worst pulse change.

    The outputs are checked against an ideal PFD driven by the same edges, from the settled
    end of the first reset on. Each output that leaves its expected level somewhere in the
    stretch between two input edges is one lost state, and so is each pulse of a later pair
    of edges that is missing or off the first checked pair's width by more than the tolerance.
    """
    threshold = vdd / 2
    events = input_events(rising(times, ref, threshold), rising(times, fb, threshold))
    if not events:
        raise BenchError("no rising edge of ref or fb")
    lost = 0
    droop = 0.0
    reasons = []
    held = set()
    reference = None
    change = 0.0
    state = [0, 0]
    checking = False
    for index, (time, ref_edge, fb_edge) in enumerate(events):
        state[0] |= ref_edge
        state[1] |= fb_edge
        if state == [1, 1]:
            state = [0, 0]
            if ref_edge and fb_edge and checking:
                widths = [pulse_width(times, signal, threshold, time, time + SETTLE_S)
                          for signal in (up, dn)]
                if reference is None:
                    if None in widths:
                        raise BenchError(f"no clean reset pulse for the pair at {time * 1e9:.4g} ns")
                    reference = widths
                else:
                    for name, width, normal in zip(("up", "dn"), widths, reference):
                        if width is None or abs(width / normal - 1) > PULSE_TOLERANCE:
                            lost += 1
                            shown = "no single pulse" if width is None else f"{width * 1e12:.0f} ps"
                            reasons.append(f"{name} after the pair at {time * 1e9:.4g} ns: {shown}, "
                                           f"{normal * 1e12:.0f} ps expected")
                        else:
                            change = max(change, abs(width / normal - 1))
            checking = True
        if not checking:
            continue

        start = time + SETTLE_S
        stop = events[index + 1][0] if index + 1 < len(events) else times[-1]
        if stop <= start:
            continue
        for name, signal, expected in (("up", up, state[0]), ("dn", dn, state[1])):
            volts = between(times, signal, start, stop)
            if not volts:
                continue
            if (min(volts) < threshold) if expected else (max(volts) >= threshold):
                lost += 1
                reasons.append(f"{name} left {'high' if expected else 'low'} between "
                               f"{start * 1e9:.4g} and {stop * 1e9:.4g} ns")
            elif stop - start >= HOLD_S - 2 * SETTLE_S:
                volts = between(times, signal, time + DROOP_FROM_S, stop)
                droop = max(droop, vdd - min(volts) if expected else max(volts))
        if stop - start >= HOLD_S - 2 * SETTLE_S:
            middle = (start + stop) / 2
            levels = [between(times, signal, middle, stop) for signal in (ref, fb)]
            if all(levels):
                held.add((state[0], state[1], int(levels[0][0] >= threshold),
                          int(levels[1][0] >= threshold)))

    missing = [about for key, about in PFD_HOLDS.items() if key not in held]
    if missing:
        raise BenchError(f"the PFD is never held for {HOLD_S * 1e9:.0f} ns with "
                         + ", ".join(missing))
    if reference is None:
        raise BenchError("no pair of ref and fb edges after the first reset")
    return lost, droop, change, reasons


def divider_figures(times, clock, divided, vdd):
    """States lost by div16 and the worst droop of its output while the clock stood.

    Every period of the output between two rising edges must hold exactly 16 rising clock
    edges, and each that does not is one lost state. The clock must stop once low and once
    high for 80 ns, each inside a counted period.
    """
    threshold = vdd / 2
    edges = crossings(times, clock, threshold)
    stops = []
    for (start, up), (stop, _) in zip(edges, edges[1:]):
        if stop - start >= HOLD_S:
            stops.append((start, stop, up))
    kinds = [up for _, _, up in stops]
    if sorted(kinds) != [False, True]:
        raise BenchError(f"the clock stops {kinds.count(False)} times low and {kinds.count(True)} "
                         f"times high for {HOLD_S * 1e9:.0f} ns, once each expected")

    outputs = rising(times, divided, threshold)
    if len(outputs) < 2:
        raise BenchError(f"{len(outputs)} rising edges of the divided clock, at least 2 needed")
    for start, stop, up in stops:
        if start < outputs[0] or stop > outputs[-1]:
            raise BenchError(f"the clock stop at {start * 1e9:.4g} ns is outside the counted periods")

    clock_edges = [time for time, up in edges if up]
    lost = 0
    reasons = []
    for first, second in zip(outputs, outputs[1:]):
        count = sum(1 for time in clock_edges if first < time <= second)
        if count != DIVIDE:
            lost += 1
            reasons.append(f"{count} clock edges in the period from {first * 1e9:.4g} ns")

    # a stop in which the output switched is already a lost period, not a droop
    droop = 0.0
    for start, stop, _ in stops:
        volts = between(times, divided, start + DROOP_FROM_S, stop)
        if volts and (min(volts) >= threshold or max(volts) < threshold):
            droop = max(droop, vdd - min(volts) if volts[0] >= threshold else max(volts))
    return lost, droop, reasons


def figures(folder, vdd):
    """Every figure of the bench, the reasons for those that failed and the lost states."""
    results = {}
    failures = []
    try:
        times, ref, fb, up, dn, clock, divided = read_table(Path(folder) / WAVES)
    except BenchError as error:
        return results, [str(error)], []

    parts = {}
    try:
        lost, droop, change, reasons = pfd_figures(times, ref, fb, up, dn, vdd)
        parts["pfd"] = (lost, droop, reasons)
        results["pfd_pulse_change_pct"] = change * 100
    except BenchError as error:
        failures.append(f"pfd: {error}")
    try:
        parts["div16"] = divider_figures(times, clock, divided, vdd)
    except BenchError as error:
        failures.append(f"div16: {error}")

    for name, (lost, droop, _) in parts.items():
        results[f"{name}_states_lost"] = lost
        results[f"{name}_droop_mv"] = droop * 1e3
    if len(parts) == 2:
        results["states_lost"] = sum(lost for lost, _, _ in parts.values())
        results["droop_mv"] = max(droop for _, droop, _ in parts.values()) * 1e3
    notes = [f"{name}: {reason}" for name, (_, _, reasons) in parts.items() for reason in reasons]
    return results, failures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=None,
                        help="supply in V (default: $SIGNOFF_VDD)")
    options = parser.parse_args(argv)

    if not options.folder:
        print("hold_post: no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    vdd = options.vdd
    if vdd is None:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            print("hold_post: no supply: give --vdd or set SIGNOFF_VDD", file=sys.stderr)
            return 2
    if not 0 < vdd < 5:
        print(f"hold_post: supply {vdd} V is not a 1.8 V-class supply", file=sys.stderr)
        return 2

    results, failures, notes = figures(options.folder, vdd)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(f"hold_post: lost: {note}", file=sys.stderr)
    for failure in failures:
        print(f"hold_post: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
