import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import pfd_post  # noqa: E402

VDD = 1.8
PERIOD = 5e-9
FIRST = 2e-9
EDGE = 100e-12
RAMP = 40e-12
DELAY = 150e-12
RESET = 280e-12
LABELS = [label for label, _ in pfd_post.CASES]


def level(points, time):
    """Value of a piecewise-linear wave given as (time, value) points."""
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def pulse_points(pulses, high=True, peak=VDD):
    """Points of a wave that rests low (or high, for a complement) with pulses of (start, stop)."""
    rest, active = (0.0, peak) if high else (VDD, VDD - peak)
    points = [(0.0, rest)]
    for start, stop in pulses:
        points += [(start - RAMP / 2, rest), (start + RAMP / 2, active),
                   (stop - RAMP / 2, active), (stop + RAMP / 2, rest)]
    return points


def clock_points(edges):
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + EDGE, VDD), (edge + PERIOD / 2, VDD),
                   (edge + PERIOD / 2 + EDGE, 0.0)]
    return points


def write_run(folder, offsets=None, widths=None, skews=None, peaks=None, missing=(), extra=()):
    """A pfd.txt of ideal edges: the warm-up cycle and then the cases.

    widths maps (output, label) to a pulse width that replaces the ideal one, skews maps
    (output, label, edge) to the complement's delay on that edge (0 rise, 1 fall), peaks
    maps (output, label) to a pulse's top, missing lists (output, label) pulses left out
    (the output still rises to its peak, under VDD/2), and extra adds pulses as
    (output, start, stop).
    """
    offsets = [0.0] + [offset for _, offset in pfd_post.CASES] if offsets is None else offsets
    widths, skews, peaks = widths or {}, skews or {}, peaks or {}
    refs = [FIRST + index * PERIOD for index in range(len(offsets))]
    fbs = [ref + offset for ref, offset in zip(refs, offsets)]
    waves = {"ref": clock_points(refs), "fb": clock_points(fbs)}
    for name in ("up", "dn"):
        signal, complement = [], []
        for index, (ref, fb) in enumerate(zip(refs, fbs)):
            label = "warm" if index == 0 else LABELS[index - 1]
            start = (ref if name == "up" else fb) + DELAY
            stop = max(ref, fb) + DELAY + RESET
            if (name, label) in widths:
                stop = start + widths[name, label]
            if (name, label) in missing:
                signal.append((start, stop, 0.6))
                complement.append((start, stop, 0.6))
                continue
            peak = peaks.get((name, label), VDD)
            signal.append((start, stop, peak))
            complement.append((start + skews.get((name, label, 0), 0.0),
                               stop + skews.get((name, label, 1), 0.0), peak))
        for output, start, stop in extra:
            if output == name:
                signal.append((start, stop, VDD))
                complement.append((start, stop, VDD))
        waves[name] = merge([pulse_points([(a, b)], True, p) for a, b, p in union(signal)], 0.0)
        waves[name + "b"] = merge([pulse_points([(a, b)], False, p)
                                   for a, b, p in union(complement)], VDD)

    times = sorted({time for points in waves.values() for time, _ in points}
                   | {refs[-1] + PERIOD})
    names = ["ref", "fb", "up", "upb", "dn", "dnb"]
    rows = [" time " + " ".join(f"v({name})" for name in names)]
    for time in times:
        rows.append(f" {time:.12e} " + " ".join(f"{level(waves[name], time):.9e}" for name in names))
    (folder / pfd_post.WAVES).write_text("\n".join(rows) + "\n")


def union(pulses):
    """Pulses as (start, stop, peak), overlapping ones joined."""
    joined = []
    for start, stop, peak in sorted(pulses):
        if joined and start <= joined[-1][1] + RAMP:
            joined[-1] = (joined[-1][0], max(stop, joined[-1][1]), max(peak, joined[-1][2]))
        else:
            joined.append((start, stop, peak))
    return joined


def merge(pieces, rest):
    """One wave from single-pulse waves that do not overlap."""
    points = [(0.0, rest)]
    for piece in pieces:
        points += piece[1:]
    return points


def figures(folder):
    return pfd_post.figures(folder, VDD)


# a complete run

def test_figures_of_ideal_edges(tmp_path):
    write_run(tmp_path)
    results, failures = figures(tmp_path)
    assert failures == []
    assert results["up_width_0_ps"] == pytest.approx(280, abs=0.01)
    assert results["dn_width_0_ps"] == pytest.approx(280, abs=0.01)
    assert results["up_width_p50_ps"] == pytest.approx(330, abs=0.01)
    assert results["dn_width_p50_ps"] == pytest.approx(280, abs=0.01)
    assert results["dn_width_m1000_ps"] == pytest.approx(1280, abs=0.01)
    assert results["reset_pulse_ps"] == pytest.approx(280, abs=0.01)
    assert results["width_difference_p50_ps"] == pytest.approx(50, abs=0.01)
    assert results["width_difference_m50_ps"] == pytest.approx(-50, abs=0.01)
    assert results["min_pulse_ps"] == pytest.approx(280, abs=0.01)
    assert results["min_pulse_peak_pct"] == pytest.approx(100, abs=0.01)
    assert results["complement_skew_ps"] == pytest.approx(0, abs=0.01)


def test_reset_pulse_is_the_shorter_at_zero_offset(tmp_path):
    for order in ((270e-12, 290e-12), (290e-12, 270e-12)):
        write_run(tmp_path, widths={("up", "0"): order[0], ("dn", "0"): order[1]})
        results, failures = figures(tmp_path)
        assert failures == []
        assert results["reset_pulse_ps"] == pytest.approx(270, abs=0.01)


# complement skew

@pytest.mark.parametrize("skew", [4e-12, -4e-12])
@pytest.mark.parametrize("output, label, edge", [("up", "0", 0), ("up", "p1000", 1),
                                                 ("dn", "m50", 0), ("dn", "m1000", 1)])
def test_complement_skew_is_a_magnitude_on_either_edge(tmp_path, output, label, edge, skew):
    write_run(tmp_path, skews={(output, label, edge): skew})
    results, failures = figures(tmp_path)
    assert failures == []
    assert results["complement_skew_ps"] == pytest.approx(4, abs=0.01)
    assert results[f"complement_skew_{output}_ps"] == pytest.approx(4, abs=0.01)


@pytest.mark.parametrize("first, second", [(3e-12, 7e-12), (7e-12, 3e-12)])
def test_worst_complement_skew_whichever_comes_first(tmp_path, first, second):
    write_run(tmp_path, skews={("up", "p50", 0): first, ("dn", "m1000", 1): -second})
    results, failures = figures(tmp_path)
    assert failures == []
    assert results["complement_skew_ps"] == pytest.approx(7, abs=0.01)
    assert results["complement_skew_up_ps"] == pytest.approx(first * 1e12, abs=0.01)
    assert results["complement_skew_dn_ps"] == pytest.approx(second * 1e12, abs=0.01)


def test_a_skew_just_past_the_row_is_printed_past_it(tmp_path):
    write_run(tmp_path, skews={("dn", "p50", 1): 10.1e-12})
    results, _ = figures(tmp_path)
    assert results["complement_skew_ps"] == pytest.approx(10.1, abs=0.01)
    assert results["complement_skew_ps"] > 10


# the smallest pulse and its peak

def crossed_width(width, peak):
    """Width in ps at VDD/2 of a pulse whose ramps of RAMP reach only its peak."""
    return width - 2 * (VDD / 2 / peak - 0.5) * RAMP * 1e12


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_pulse_whichever_case_has_it(tmp_path, order):
    keys = [("up", "m50"), ("dn", "p1000")][::order]
    write_run(tmp_path, widths={keys[0]: 200e-12, keys[1]: 240e-12},
              peaks={keys[0]: 1.5, keys[1]: 1.7})
    results, failures = figures(tmp_path)
    assert failures == []
    assert results["min_pulse_ps"] == pytest.approx(crossed_width(200, 1.5), abs=0.01)
    assert results["min_pulse_peak_pct"] == pytest.approx(1.5 / VDD * 100, abs=0.01)


def test_missing_pulse_shows_as_a_dead_zone_and_fails(tmp_path):
    write_run(tmp_path, missing=[("up", "p50")])
    results, failures = figures(tmp_path)
    assert any("case p50: no up pulse" in failure for failure in failures)
    assert results["min_pulse_ps"] == 0
    assert results["min_pulse_peak_pct"] == pytest.approx(0.6 / VDD * 100, abs=0.01)
    assert "complement_skew_ps" not in results
    assert "up_width_p50_ps" not in results


def test_an_output_stuck_high_is_no_dead_zone(tmp_path):
    write_run(tmp_path, widths={("up", "m50"): 10e-9})
    results, failures = figures(tmp_path)
    assert any("case p1000: up: stays high through the cycle" in failure for failure in failures)
    assert "complement_skew_ps" not in results


def test_two_pulses_in_one_cycle_fail(tmp_path):
    write_run(tmp_path, extra=[("dn", FIRST + 3 * PERIOD + 1.5e-9, FIRST + 3 * PERIOD + 1.8e-9)])
    results, failures = figures(tmp_path)
    assert any("case m50: dn: not one high pulse" in failure for failure in failures)
    assert "complement_skew_ps" not in results


# the cases' offsets

def test_offset_within_a_picosecond_passes(tmp_path):
    offsets = [0.0] + [offset for _, offset in pfd_post.CASES]
    offsets[2] += 0.9e-12
    write_run(tmp_path, offsets=offsets)
    _, failures = figures(tmp_path)
    assert failures == []


def test_offset_just_past_a_picosecond_fails(tmp_path):
    offsets = [0.0] + [offset for _, offset in pfd_post.CASES]
    offsets[2] += 1.1e-12
    write_run(tmp_path, offsets=offsets)
    _, failures = figures(tmp_path)
    assert len(failures) == 1 and "case p50: fb is 51.1 ps after ref" in failures[0]


def test_a_missing_cycle_fails(tmp_path):
    offsets = [0.0] + [offset for _, offset in pfd_post.CASES][:-1]
    write_run(tmp_path, offsets=offsets)
    results, failures = figures(tmp_path)
    assert failures and "5 ref and 5 fb rising edges, 6 of each expected" in failures[0]
    assert results == {}


# reading

def test_missing_file_fails(tmp_path):
    results, failures = figures(tmp_path)
    assert results == {} and "cannot read" in failures[0]


def test_empty_file_fails(tmp_path):
    (tmp_path / pfd_post.WAVES).write_text("")
    _, failures = figures(tmp_path)
    assert "empty" in failures[0]


def test_wrong_header_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / pfd_post.WAVES
    path.write_text(path.read_text().replace("v(upb)", "v(dnb)", 1))
    _, failures = figures(tmp_path)
    assert "header" in failures[0]


def test_garbled_number_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / pfd_post.WAVES
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    _, failures = figures(tmp_path)
    assert ":6: not a number" in failures[0]


def test_short_row_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / pfd_post.WAVES
    lines = path.read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    _, failures = figures(tmp_path)
    assert ":4: expected 7 columns, found 6" in failures[0]


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_a_value_that_is_not_finite_fails(tmp_path, value):
    write_run(tmp_path)
    path = tmp_path / pfd_post.WAVES
    lines = path.read_text().splitlines()
    fields = lines[10].split()
    fields[3] = value
    lines[10] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    _, failures = figures(tmp_path)
    assert ":11: a value that is not finite" in failures[0]


def test_time_that_does_not_rise_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / pfd_post.WAVES
    lines = path.read_text().splitlines()
    lines[8], lines[9] = lines[9], lines[8]
    path.write_text("\n".join(lines) + "\n")
    _, failures = figures(tmp_path)
    assert "the time does not rise" in failures[0]


def test_a_file_that_is_not_text_fails(tmp_path):
    (tmp_path / pfd_post.WAVES).write_bytes(b" time v(ref)\n \xff\xfe\n")
    _, failures = figures(tmp_path)
    assert "not a text file" in failures[0]


# command line

def test_main_prints_figures(tmp_path, capsys):
    write_run(tmp_path, skews={("up", "m50", 0): 2.5e-12})
    assert pfd_post.main([str(tmp_path), "--vdd", "1.8"]) == 0
    assert re.search(r"^complement_skew_ps = 2\.5\d*$", capsys.readouterr().out, re.M)


def test_main_exits_nonzero_with_a_reason(tmp_path, capsys):
    write_run(tmp_path, missing=[("dn", "p1000")])
    assert pfd_post.main([str(tmp_path), "--vdd", "1.8"]) == 1
    assert "pfd_post: case p1000: no dn pulse" in capsys.readouterr().err


def test_main_without_a_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pfd_post.main(["--vdd", "1.8"]) == 2
    assert "no run folder" in capsys.readouterr().err


def test_main_without_a_supply_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert pfd_post.main([str(tmp_path)]) == 2
    assert "no supply" in capsys.readouterr().err


# second opinion on the extracted cells

EXTRACTED = ROOT / "build" / "extracted"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
HEADER = f"""* tt, 27 C
.lib {MODELS} tt
.temp 27
.param vdd={VDD}
.include {EXTRACTED / "pfd.spice"}
.include {EXTRACTED / "cp.spice"}
.include {EXTRACTED / "bias.spice"}
"""


def ngspice(folder, deck):
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                          capture_output=True, text=True, timeout=1800)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def test_widths_and_skew_agree_with_ngspice_meas(tmp_path, compare):
    """The bench's own run, with meas lines added after its tran, timed both ways."""
    for name in ("pfd.spice", "cp.spice", "bias.spice"):
        assert (EXTRACTED / name).exists(), "run make extract first"
    half = VDD / 2
    lines = []
    for index, label in enumerate(LABELS, start=2):
        for name in ("up", "dn"):
            lines += [f"meas tran {name}_on_{label} when v({name})={half} rise={index}",
                      f"meas tran {name}_off_{label} when v({name})={half} fall={index}",
                      f"meas tran {name}b_on_{label} when v({name}b)={half} fall={index}",
                      f"meas tran {name}b_off_{label} when v({name}b)={half} rise={index}"]
    body = (ROOT / "benches" / "pfd.spice").read_text().split("\n", 1)[1]
    body = body.replace(".endc", "\n".join(lines) + "\n.endc")
    output = ngspice(tmp_path, "pfd bench at tt with meas\n" + HEADER + body)
    results, failures = pfd_post.figures(tmp_path, VDD)
    assert failures == []

    def measured(name):
        found = re.search(rf"^{name}\s*=\s*(\S+)", output, re.M)
        assert found, f"no {name} in the ngspice output"
        return float(found.group(1))

    worst = {}
    for label in LABELS:
        for name in ("up", "dn"):
            on, off = measured(f"{name}_on_{label}"), measured(f"{name}_off_{label}")
            width = (off - on) * 1e12
            assert results[f"{name}_width_{label}_ps"] == pytest.approx(width, abs=0.2)
            skews = [abs(measured(f"{name}b_on_{label}") - on),
                     abs(measured(f"{name}b_off_{label}") - off)]
            worst[name] = max(worst.get(name, 0.0), *skews)
    for name in ("up", "dn"):
        expected = worst[name] * 1e12
        compare(f"complement skew of {name}", f"{expected:.2f}",
                f"{results[f'complement_skew_{name}_ps']:.2f}", "ps", "within 0.2 ps")
        assert results[f"complement_skew_{name}_ps"] == pytest.approx(expected, abs=0.2)
