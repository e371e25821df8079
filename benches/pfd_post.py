"""Figures of the pfd bench from the output waveforms that its run wrote."""

import argparse
import math
import os
import sys
from pathlib import Path

WAVES = "pfd.txt"
COLUMNS = ("v(ref)", "v(fb)", "v(up)", "v(upb)", "v(dn)", "v(dnb)")

# fb against ref in each cycle after the warm-up cycle (positive: fb late)
CASES = (("0", 0.0), ("p50", 50e-12), ("m50", -50e-12), ("p1000", 1e-9), ("m1000", -1e-9))
OFFSET_TOLERANCE_S = 1e-12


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


def crossings(times, volts, threshold, start=None, stop=None):
    """Rising and falling times at which the waveform crosses the threshold, interpolated."""
    rising, falling = [], []
    for index in range(1, len(times)):
        before, after = volts[index - 1], volts[index]
        if (before < threshold) == (after < threshold):
            continue
        fraction = (threshold - before) / (after - before)
        time = times[index - 1] + fraction * (times[index] - times[index - 1])
        if (start is not None and time < start) or (stop is not None and time >= stop):
            continue
        (rising if after >= threshold else falling).append(time)
    return rising, falling


def pulse(times, volts, threshold, start, stop, high):
    """One pulse inside [start, stop): its two crossings and its peak.

    A high pulse rises and then falls, and a low pulse (a complement) falls and then rises.
    No crossing from the resting level is a missing pulse, returned as None with the peak
    that the output reached, so that a dead zone shows in the figures. Any other pattern
    is an error.
    """
    rising, falling = crossings(times, volts, threshold, start, stop)
    inside = [volt for time, volt in zip(times, volts) if start <= time < stop]
    if not inside:
        raise BenchError(f"no time point between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
    if not rising and not falling:
        if (inside[0] >= threshold) == high:
            raise BenchError(f"stays {'high' if high else 'low'} through the cycle")
        return None, max(inside) if high else min(inside)
    first, second = (rising, falling) if high else (falling, rising)
    if len(first) != 1 or len(second) != 1 or second[0] <= first[0]:
        kind = "high" if high else "low"
        raise BenchError(
            f"not one {kind} pulse: {len(rising)} rising and {len(falling)} falling crossings")
    during = [volt for time, volt in zip(times, volts) if first[0] <= time <= second[0]]
    peak = max(during) if high else min(during)
    return (first[0], second[0]), peak


def case_windows(ref_edges, fb_edges):
    """Start and stop of each measured cycle, checked against the cases' offsets.

    A cycle runs from the midpoint between its reference edge and the one before to the
    midpoint with the one after. The last cycle runs to the end of the file.
    """
    if len(ref_edges) != len(CASES) + 1 or len(fb_edges) != len(CASES) + 1:
        raise BenchError(f"{len(ref_edges)} ref and {len(fb_edges)} fb rising edges, "
                         f"{len(CASES) + 1} of each expected")
    windows = []
    for index, (label, offset) in enumerate(CASES, start=1):
        found = fb_edges[index] - ref_edges[index]
        if abs(found - offset) > OFFSET_TOLERANCE_S:
            raise BenchError(f"case {label}: fb is {found * 1e12:.1f} ps after ref, "
                             f"not {offset * 1e12:.0f} ps")
        start = (ref_edges[index - 1] + ref_edges[index]) / 2
        stop = ((ref_edges[index] + ref_edges[index + 1]) / 2
                if index + 1 < len(ref_edges) else math.inf)
        windows.append((label, start, stop))
    return windows


def figures(folder, vdd):
    """Every figure of the bench, and the reasons for those that failed."""
    threshold = vdd / 2
    results = {}
    failures = []
    try:
        times, ref, fb, up, upb, dn, dnb = read_table(Path(folder) / WAVES)
        windows = case_windows(crossings(times, ref, threshold)[0],
                               crossings(times, fb, threshold)[0])
    except BenchError as error:
        return results, [str(error)]

    # pulses holds every pulse of the four outputs as (width, swing over VDD), where a
    # complement's swing is its depth below VDD
    widths = {}
    pulses = []
    skews = {"up": [], "dn": []}
    for label, start, stop in windows:
        for name, signal, complement in (("up", up, upb), ("dn", dn, dnb)):
            try:
                edges, peak = pulse(times, signal, threshold, start, stop, high=True)
                pulses.append((0.0 if edges is None else edges[1] - edges[0], peak / vdd))
                other, trough = pulse(times, complement, threshold, start, stop, high=False)
                pulses.append((0.0 if other is None else other[1] - other[0],
                               (vdd - trough) / vdd))
            except BenchError as error:
                failures.append(f"case {label}: {name}: {error}")
                continue
            if edges is None or other is None:
                missing = name if edges is None else name + "b"
                failures.append(f"case {label}: no {missing} pulse, so no complement skew")
                continue
            widths[name, label] = edges[1] - edges[0]
            skews[name] += [abs(other[0] - edges[0]), abs(other[1] - edges[1])]

    for label, _ in CASES:
        for name in ("up", "dn"):
            if (name, label) in widths:
                results[f"{name}_width_{label}_ps"] = widths[name, label] * 1e12
    if ("up", "0") in widths and ("dn", "0") in widths:
        results["reset_pulse_ps"] = min(widths["up", "0"], widths["dn", "0"]) * 1e12
    for label in ("p50", "m50"):
        if ("up", label) in widths and ("dn", label) in widths:
            difference = widths["up", label] - widths["dn", label]
            results[f"width_difference_{label}_ps"] = difference * 1e12
    if pulses:
        width, peak = min(pulses)
        results["min_pulse_ps"] = width * 1e12
        results["min_pulse_peak_pct"] = peak * 100
    if not failures:
        results["complement_skew_up_ps"] = max(skews["up"]) * 1e12
        results["complement_skew_dn_ps"] = max(skews["dn"]) * 1e12
        results["complement_skew_ps"] = max(skews["up"] + skews["dn"]) * 1e12
    return results, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=None,
                        help="supply in V (default: $SIGNOFF_VDD)")
    options = parser.parse_args(argv)

    if not options.folder:
        print("pfd_post: no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    vdd = options.vdd
    if vdd is None:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            print("pfd_post: no supply: give --vdd or set SIGNOFF_VDD", file=sys.stderr)
            return 2
    if not 0 < vdd < 5:
        print(f"pfd_post: supply {vdd} V is not a 1.8 V-class supply", file=sys.stderr)
        return 2

    results, failures = figures(options.folder, vdd)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"pfd_post: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
