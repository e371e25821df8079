import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import hold_post  # noqa: E402

VDD = 1.8
NS = 1e-9
HOLD = 80.0
EDGE = 0.1
DELAY = 0.2
RESET = 0.28

# ref and fb as the deck drives them, (rise, fall) in ns
REF = [(2, 4), (8, 10), (14, 16), (16 + HOLD, 16 + 2 * HOLD), (20 + 3 * HOLD, 20 + 4 * HOLD),
       (24 + 4 * HOLD, 26 + 4 * HOLD), (32 + 6 * HOLD, 34 + 6 * HOLD),
       (38 + 6 * HOLD, 40 + 6 * HOLD)]
FB = [(2, 4), (8, 10), (16 + 2 * HOLD, 18 + 2 * HOLD), (20 + 3 * HOLD, 20 + 4 * HOLD),
      (24 + 4 * HOLD, 26 + 4 * HOLD), (30 + 4 * HOLD, 32 + 4 * HOLD),
      (32 + 5 * HOLD, 32 + 6 * HOLD), (38 + 6 * HOLD, 40 + 6 * HOLD)]
END = 530.0

# the divider's clock as the deck builds it
START = 2.0
PERIOD = 5.0
ANCHOR = 16
DIVIDE = hold_post.DIVIDE


class Wave:
    """A piecewise-linear wave in ns and V, with triangular bumps added on top."""

    def __init__(self, points):
        self.points = points
        self.bumps = []

    def bump(self, centre, height, half=5.0):
        self.bumps.append((centre, height, half))

    def times(self):
        return {time for time, _ in self.points} | {
            time for centre, _, half in self.bumps for time in (centre - half, centre, centre + half)}

    def __call__(self, time):
        points = self.points
        value = points[-1][1]
        if time <= points[0][0]:
            value = points[0][1]
        else:
            for (t0, v0), (t1, v1) in zip(points, points[1:]):
                if time <= t1:
                    value = v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
                    break
        for centre, height, half in self.bumps:
            value += height * max(0.0, 1 - abs(time - centre) / half)
        return value


def square(intervals, ramp=EDGE):
    points = [(0.0, 0.0)]
    for rise, fall in sorted(intervals):
        points += [(rise, 0.0), (rise + ramp, VDD), (fall, VDD), (fall + ramp, 0.0)]
    return Wave(points)


def ideal_pfd(ref, fb, scale=None):
    """up and dn pulses of an ideal PFD; scale widens both pulses of the pair at a time."""
    events = sorted({rise for rise, _ in ref} | {rise for rise, _ in fb})
    refs, fbs = {rise for rise, _ in ref}, {rise for rise, _ in fb}
    up, dn = [], []
    up_on = dn_on = None
    for time in events:
        if time in refs and up_on is None:
            up_on = time + DELAY
        if time in fbs and dn_on is None:
            dn_on = time + DELAY
        if up_on is not None and dn_on is not None:
            off = time + DELAY + RESET * (scale or {}).get(time, 1.0)
            up.append((up_on, off))
            dn.append((dn_on, off))
            up_on = dn_on = None
    return up, dn


def cut(pulses, start, stop):
    """The pulses with [start, stop) forced low."""
    kept = []
    for rise, fall in pulses:
        if fall <= start or rise >= stop:
            kept.append((rise, fall))
            continue
        if rise < start:
            kept.append((rise, start))
        if fall > stop:
            kept.append((stop, fall))
    return kept


def clock_edges(held=True, low_stop=HOLD + 2.5):
    """Rising edges and high times of the divider's clock, anchored as the deck does.

    low_stop is the time from the fall before the low stop to the rise after it.
    """
    edges = []
    for index in range(ANCHOR + 49):
        time = START + (index + 16 * (index >= ANCHOR + 25)) * PERIOD
        if index >= ANCHOR + 8:
            time += low_stop - PERIOD / 2
        high = PERIOD / 2 + (HOLD if held and index == ANCHOR + 24 else 0)
        edges.append((time, high))
    return edges


def write_run(folder, ref=REF, fb=FB, scale=None, cuts=(), extra=(), bumps=(), held=True,
              divided_edges=None, first_divided=0, low_stop=HOLD + 2.5):
    """hold.txt of ideal flops, with faults: cuts and extra as (output, start, stop) in ns,
    bumps as (output, centre, mV), divided_edges as the clock edges on which divided rises."""
    up, dn = ideal_pfd(ref, fb, scale)
    pulses = {"up": up, "dn": dn}
    for name, start, stop in cuts:
        pulses[name] = cut(pulses[name], start, stop)
    for name, start, stop in extra:
        pulses[name] = pulses[name] + [(start, stop)]

    edges = clock_edges(held, low_stop)
    if divided_edges is None:
        divided_edges = range(first_divided, len(edges), DIVIDE)
    divided = []
    for index in divided_edges:
        rise = edges[index][0] + 0.3
        fall = edges[min(index + DIVIDE // 2, len(edges) - 1)][0] + 0.3
        divided.append((rise, fall))

    waves = {"ref": square(ref), "fb": square(fb), "up": square(pulses["up"], 0.03),
             "dn": square(pulses["dn"], 0.03),
             "clk": square([(rise, rise + high) for rise, high in edges], 0.05),
             "divided": square(divided, 0.05)}
    for name, centre, millivolts in bumps:
        waves[name].bump(centre, millivolts / 1e3)

    times = sorted(set().union(*(wave.times() for wave in waves.values())) | {END})
    times = [time for time in times if time <= END]
    names = ["ref", "fb", "up", "dn", "clk", "divided"]
    rows = [" time " + " ".join(f"v({name})" for name in names)]
    for time in times:
        rows.append(f" {time * NS:.12e} " + " ".join(f"{waves[name](time):.9e}" for name in names))
    (folder / hold_post.WAVES).write_text("\n".join(rows) + "\n")



def figures(folder):
    return hold_post.figures(folder, VDD)


# clean run

def test_ideal_flops_lose_nothing(tmp_path):
    write_run(tmp_path)
    results, failures, notes = figures(tmp_path)
    assert failures == [] and notes == []
    assert results["states_lost"] == 0
    assert results["pfd_states_lost"] == 0 and results["div16_states_lost"] == 0
    assert results["droop_mv"] == pytest.approx(0, abs=1e-6)
    assert results["pfd_pulse_change_pct"] == pytest.approx(0, abs=1e-6)


# PFD

def test_up_dropped_in_a_hold_is_one_lost_state(tmp_path):
    write_run(tmp_path, cuts=[("up", 60, 96.2)])
    results, failures, notes = figures(tmp_path)
    assert failures == []
    assert results["pfd_states_lost"] == 1 and results["states_lost"] == 1
    assert len(notes) == 1 and notes[0].startswith("pfd: up left high between 16")


def test_a_pulse_in_the_reset_state_held_high_loses_both(tmp_path):
    start = 20 + 3 * HOLD + 60
    write_run(tmp_path, extra=[("up", start, start + 0.3), ("dn", start, start + 0.3)])
    results, _, notes = figures(tmp_path)
    assert results["pfd_states_lost"] == 2
    assert all("left low" in note for note in notes)


def test_dn_set_in_the_reset_state_held_low(tmp_path):
    write_run(tmp_path, extra=[("dn", 200, 230)])
    results, _, _ = figures(tmp_path)
    assert results["pfd_states_lost"] == 1


def test_a_pulse_within_the_tolerance_is_normal(tmp_path):
    write_run(tmp_path, scale={20 + 3 * HOLD: 1.09})
    results, _, _ = figures(tmp_path)
    assert results["pfd_states_lost"] == 0
    assert results["pfd_pulse_change_pct"] == pytest.approx(9, abs=0.05)


@pytest.mark.parametrize("scale", [1.11, 0.89])
def test_a_pulse_just_past_the_tolerance_is_lost(tmp_path, scale):
    write_run(tmp_path, scale={24 + 4 * HOLD: scale})
    results, _, notes = figures(tmp_path)
    assert results["pfd_states_lost"] == 2
    assert any(note.startswith("pfd: up after the pair at 344") for note in notes)


def test_a_missing_pulse_after_a_hold_is_lost(tmp_path):
    pair = 38 + 6 * HOLD
    write_run(tmp_path, cuts=[("dn", pair, pair + 1)])
    results, _, notes = figures(tmp_path)
    assert results["pfd_states_lost"] == 1
    assert "no single pulse" in notes[0]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pfd_droop_whichever_hold_has_it(tmp_path, order):
    # up is held high at 50 ns and dn low at 220 ns
    depths = [40.0, 25.0][::order]
    write_run(tmp_path, bumps=[("up", 50, -depths[0]), ("dn", 220, depths[1])])
    results, failures, _ = figures(tmp_path)
    assert failures == []
    assert results["pfd_droop_mv"] == pytest.approx(40, rel=1e-6)
    assert results["pfd_states_lost"] == 0


def test_droop_in_the_last_edge_tail_is_not_counted(tmp_path):
    write_run(tmp_path, bumps=[("up", 14 + 4, -30.0)])
    results, _, _ = figures(tmp_path)
    assert results["pfd_droop_mv"] == pytest.approx(0, abs=1e-6)


def test_a_schedule_without_the_dn_holds_fails(tmp_path):
    fb = [edge for edge in FB if edge[0] not in (30 + 4 * HOLD, 32 + 5 * HOLD)]
    ref = [edge for edge in REF if edge[0] != 32 + 6 * HOLD]
    write_run(tmp_path, ref=ref, fb=fb)
    results, failures, _ = figures(tmp_path)
    assert failures == ["pfd: the PFD is never held for 80 ns with dn set with fb low, "
                        "dn set with fb high"]
    assert "states_lost" not in results and "pfd_states_lost" not in results
    assert results["div16_states_lost"] == 0


# div16

def test_a_missing_divided_edge_is_one_lost_state(tmp_path):
    edges = [index for index in range(0, ANCHOR + 49, DIVIDE) if index != 2 * DIVIDE]
    write_run(tmp_path, divided_edges=edges)
    results, failures, notes = figures(tmp_path)
    assert failures == []
    assert results["div16_states_lost"] == 1
    assert len(notes) == 1 and notes[0].startswith("div16: 32 clock edges in the period from 82.3")


def test_a_divided_edge_one_early_loses_two_periods(tmp_path):
    edges = [0, DIVIDE, 2 * DIVIDE - 1, 3 * DIVIDE, 4 * DIVIDE]
    write_run(tmp_path, divided_edges=edges)
    results, _, notes = figures(tmp_path)
    assert results["div16_states_lost"] == 2
    assert [note.split(" in ")[0] for note in notes] == ["div16: 15 clock edges", "div16: 17 clock edges"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_divided_droop_whichever_stop_has_it(tmp_path, order):
    low, high = clock_edges()[ANCHOR + 7][0] + 40, clock_edges()[ANCHOR + 24][0] + 40
    depths = [30.0, 12.0][::order]
    # divided is high in the low stop and low in the high stop
    write_run(tmp_path, bumps=[("divided", low, -depths[0]), ("divided", high, depths[1])])
    results, failures, _ = figures(tmp_path)
    assert failures == []
    assert results["div16_droop_mv"] == pytest.approx(30, rel=1e-6)
    assert results["droop_mv"] == pytest.approx(30, rel=1e-6)


def test_a_clock_that_never_stops_high_fails(tmp_path):
    write_run(tmp_path, held=False)
    results, failures, _ = figures(tmp_path)
    assert failures == ["div16: the clock stops 2 times low and 0 times high for 80 ns, "
                        "once each expected"]
    assert "states_lost" not in results


@pytest.mark.parametrize("low_stop, counted", [(HOLD + 0.1, True), (HOLD - 0.1, False)])
def test_a_stop_counts_from_80_ns(tmp_path, low_stop, counted):
    write_run(tmp_path, low_stop=low_stop)
    results, failures, _ = figures(tmp_path)
    if counted:
        assert failures == [] and results["div16_states_lost"] == 0
    else:
        assert failures == ["div16: the clock stops 0 times low and 1 times high for 80 ns, "
                            "once each expected"]


def test_a_stop_before_the_first_divided_edge_fails(tmp_path):
    write_run(tmp_path, first_divided=ANCHOR + 8)
    _, failures, _ = figures(tmp_path)
    assert len(failures) == 1 and "outside the counted periods" in failures[0]


def test_lost_states_of_both_cells_add_up(tmp_path):
    edges = [index for index in range(0, ANCHOR + 49, DIVIDE) if index != 2 * DIVIDE]
    write_run(tmp_path, divided_edges=edges, cuts=[("up", 60, 96.2)])
    results, _, _ = figures(tmp_path)
    assert results["states_lost"] == 2


# reading

def test_missing_file_fails(tmp_path):
    results, failures, _ = figures(tmp_path)
    assert results == {} and "cannot read" in failures[0]


def test_wrong_header_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / hold_post.WAVES
    path.write_text(path.read_text().replace("v(divided)", "v(fb16)", 1))
    _, failures, _ = figures(tmp_path)
    assert "header" in failures[0]


def test_garbled_number_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / hold_post.WAVES
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    _, failures, _ = figures(tmp_path)
    assert ":8: not a number" in failures[0]


def test_a_value_that_is_not_finite_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / hold_post.WAVES
    lines = path.read_text().splitlines()
    fields = lines[20].split()
    fields[6] = "nan"
    lines[20] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    _, failures, _ = figures(tmp_path)
    assert ":21: a value that is not finite" in failures[0]


def test_a_truncated_run_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / hold_post.WAVES
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 3]) + "\n")
    results, failures, _ = figures(tmp_path)
    assert failures and "states_lost" not in results


# command line

def test_main_prints_figures(tmp_path, capsys):
    write_run(tmp_path, cuts=[("up", 60, 96.2)])
    assert hold_post.main([str(tmp_path), "--vdd", "1.8"]) == 0
    captured = capsys.readouterr()
    assert re.search(r"^states_lost = 1$", captured.out, re.M)
    assert "hold_post: lost: pfd: up left high" in captured.err


def test_main_exits_nonzero_with_a_reason(tmp_path, capsys):
    write_run(tmp_path, held=False)
    assert hold_post.main([str(tmp_path), "--vdd", "1.8"]) == 1
    assert "hold_post: div16: the clock stops" in capsys.readouterr().err


def test_main_without_a_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert hold_post.main(["--vdd", "1.8"]) == 2
    assert "no run folder" in capsys.readouterr().err


def test_main_reads_the_supply_from_signoff(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert hold_post.main([str(tmp_path)]) == 0
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    assert hold_post.main([str(tmp_path)]) == 2
    assert "no supply" in capsys.readouterr().err
