"""Figures of the dividers bench: the VCO's frequency at control = VDD and the edges that fb and the phases miss or add."""

import argparse
import bisect
import math
import os
import sys
from pathlib import Path

SIGNALS = ("v(out)", "v(fb)", "v(ph0)", "v(ph1)", "v(ph2)", "v(ph3)")
PHASES = ("ph0", "ph1", "ph2", "ph3")
FB_RATIO = 16
PHASE_RATIO = 4
WAVE = "dividers.txt"

# Neither divider has a reset, so we take the first 16 VCO rising edges as start-up (30 to
# 55 ns over the corners). By then every stage of div16 has been clocked at least twice and
# the Johnson counter has gone round four times. Edges before that are neither counted nor
# used as references.
START_EDGES = 16
MIN_VCO_EDGES = 32
MIN_FB_EDGES = 3
MIN_PHASE_EDGES = 3


class BenchError(Exception):
    pass


def read_table(path):
    """Time and the six voltages of the wrdata file, checked for a rising time scale."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise BenchError(f"{path}: not a text file") from None
    if not lines:
        raise BenchError(f"{path}: empty")
    header = [name.lower() for name in lines[0].split()]
    if header != ["time", *SIGNALS]:
        raise BenchError(f"{path}: header '{lines[0].strip()}' is not time and {' '.join(SIGNALS)}")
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


def rising_edges(times, volts, threshold):
    """Times at which the waveform crosses the threshold going up."""
    edges = []
    for index in range(1, len(times)):
        before, after = volts[index - 1], volts[index]
        if before < threshold <= after:
            fraction = (threshold - before) / (after - before)
            edges.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return edges


def start_time(clock):
    """Time of the last start-up edge of the VCO."""
    if len(clock) < START_EDGES + MIN_VCO_EDGES:
        raise BenchError(
            f"{len(clock)} VCO rising edges, {START_EDGES + MIN_VCO_EDGES} needed")
    return clock[START_EDGES - 1]


def after_start(edges, start):
    return [edge for edge in edges if edge > start]


def edge_errors(clock, edges, anchor, shift, ratio, start):
    """Count of missing and extra edges of a divided train against every ratio-th clock edge.

    The train is expected at anchor + clock[i] - clock[a] for i = a + shift + ratio * m, where a is
    the last clock edge at or before the anchor. An edge further than half a clock period from
    every expected time, or a second edge at one, is extra. An expected time between start-up and
    the last clock edge with no edge near it is missing.
    """
    reference = bisect.bisect_right(clock, anchor) - 1
    settled = [edge for edge in clock if edge >= start]
    period = (settled[-1] - settled[0]) / (len(settled) - 1)
    tolerance = period / 2
    expected = [anchor + clock[index] - clock[reference]
                for index in range(len(clock)) if (index - reference - shift) % ratio == 0]
    stop = clock[-1]

    taken = set()
    extra = 0
    for edge in edges:
        if not start <= edge <= stop:
            continue
        place = bisect.bisect_left(expected, edge)
        nearest = min((index for index in (place - 1, place) if 0 <= index < len(expected)),
                      key=lambda index: abs(expected[index] - edge))
        if abs(expected[nearest] - edge) > tolerance or nearest in taken:
            extra += 1
        else:
            taken.add(nearest)
    missing = sum(1 for index, time in enumerate(expected)
                  if start + tolerance <= time <= stop - tolerance and index not in taken)
    return missing + extra


def figures(folder, vdd):
    """Every figure of the bench, and the reasons for those that failed."""
    results = {}
    try:
        times, *volts = read_table(Path(folder) / WAVE)
    except BenchError as error:
        return results, [str(error)]
    threshold = vdd / 2
    clock, fb, *phases = (rising_edges(times, wave, threshold) for wave in volts)

    try:
        start = start_time(clock)
    except BenchError as error:
        return results, [f"vco: {error}"]
    settled = after_start(clock, start)
    results["f_vco_mhz"] = (len(settled) - 1) / (settled[-1] - settled[0]) / 1e6

    failures = []
    trains = {"fb": after_start(fb, start)}
    trains.update((name, after_start(edges, start)) for name, edges in zip(PHASES, phases))
    for name, edges in trains.items():
        needed = MIN_FB_EDGES if name == "fb" else MIN_PHASE_EDGES
        if len(edges) < needed:
            failures.append(f"{name}: {len(edges)} rising edges after start-up, {needed} needed")
    if failures:
        return results, failures

    errors = edge_errors(clock, trains["fb"], trains["fb"][0], 0, FB_RATIO, start)
    for shift, name in enumerate(PHASES):
        errors += edge_errors(clock, trains[name], trains["ph0"][0], shift, PHASE_RATIO, start)
    results["edge_errors"] = errors
    return results, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=None,
                        help="supply in V (default: $SIGNOFF_VDD)")
    options = parser.parse_args(argv)

    if not options.folder:
        print("dividers_post: no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    vdd = options.vdd
    if vdd is None:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            print("dividers_post: no supply: give --vdd or set SIGNOFF_VDD", file=sys.stderr)
            return 2
    if not 0 < vdd < 5:
        print(f"dividers_post: supply {vdd} V is not a 1.8 V-class supply", file=sys.stderr)
        return 2

    results, failures = figures(options.folder, vdd)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"dividers_post: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
