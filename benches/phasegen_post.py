"""Figures of the phasegen bench: each phase's mean delay from its launching vco_clk edge, and their skew."""

import argparse
import bisect
import math
import os
import sys
from pathlib import Path

CLOCK = "v(xdut.vco_clk)"
PHASES = ("ph0", "ph1", "ph2", "ph3")
SIGNALS = (CLOCK,) + tuple(f"v({name})" for name in PHASES)
WAVE = "phasegen.txt"

# the first vco_clk edge loads the retiming flops from the preset counter
START_CLOCK_EDGES = 1
MIN_EDGES = 2


class BenchError(Exception):
    pass


def read_table(path):
    """Time, vco_clk and the four phases from the wrdata file, checked for a rising time scale."""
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


def launches(clock, edges):
    """Index of the launching clock edge and the delay from it, for every edge after start-up.

    The launching edge is the last clock edge before the phase edge. That holds only while the
    delay stays under half a clock period, so a longer delay is an error rather than a guess.
    """
    if len(clock) < START_CLOCK_EDGES + 2:
        raise BenchError(f"{len(clock)} vco_clk rising edges, {START_CLOCK_EDGES + 2} needed")
    period = (clock[-1] - clock[0]) / (len(clock) - 1)
    found = []
    for edge in edges:
        index = bisect.bisect_left(clock, edge) - 1
        if index < START_CLOCK_EDGES:
            continue
        delay = edge - clock[index]
        if delay >= period / 2:
            raise BenchError(
                f"edge at {edge * 1e9:.4f} ns is {delay * 1e12:.1f} ps after the last vco_clk edge,"
                f" not under half a period")
        found.append((index, delay))
    return found


def phase_delays(clock, trains):
    """Mean delay of each phase, after checking that the phases follow each other on every clock edge."""
    first = {}
    delays = {}
    for name, edges in zip(PHASES, trains):
        found = launches(clock, edges)
        if len(found) < MIN_EDGES:
            raise BenchError(f"{name}: {len(found)} rising edges after start-up, {MIN_EDGES} needed")
        indices = [index for index, _ in found]
        for earlier, later in zip(indices, indices[1:]):
            if later - earlier != len(PHASES):
                raise BenchError(f"{name}: launched by vco_clk edges {earlier} and {later},"
                                 f" not {len(PHASES)} apart")
        first[name] = indices[0]
        delays[name] = sum(delay for _, delay in found) / len(found)
    for shift, name in enumerate(PHASES):
        if (first[name] - first[PHASES[0]]) % len(PHASES) != shift:
            raise BenchError(f"{name} is not launched {shift} vco_clk edges after {PHASES[0]}")
    return delays


def skew_sigma(delays):
    """Rms over the phases of each mean delay less the mean of all four."""
    common = sum(delays) / len(delays)
    return math.sqrt(sum((delay - common) ** 2 for delay in delays) / len(delays))


def figures(folder, vdd):
    """Every figure of the bench, and the reasons for those that failed."""
    results = {}
    try:
        times, clock, *phases = read_table(Path(folder) / WAVE)
        threshold = vdd / 2
        delays = phase_delays(rising_edges(times, clock, threshold),
                              [rising_edges(times, wave, threshold) for wave in phases])
    except BenchError as error:
        return results, [str(error)]
    for name in PHASES:
        results[f"delay_{name}_ps"] = delays[name] * 1e12
    results["skew_sigma_ps"] = skew_sigma(list(delays.values())) * 1e12
    return results, []


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=None,
                        help="supply in V (default: $SIGNOFF_VDD)")
    options = parser.parse_args(argv)

    if not options.folder:
        print("phasegen_post: no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    vdd = options.vdd
    if vdd is None:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            print("phasegen_post: no supply: give --vdd or set SIGNOFF_VDD", file=sys.stderr)
            return 2
    if not 0 < vdd < 5:
        print(f"phasegen_post: supply {vdd} V is not a 1.8 V-class supply", file=sys.stderr)
        return 2

    results, failures = figures(options.folder, vdd)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"phasegen_post: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
