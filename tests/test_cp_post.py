import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import cp_post  # noqa: E402

GRID = cp_post.control_grid()


def write_sweep(path, values, controls=None, names=("i(vc)",)):
    controls = GRID if controls is None else controls
    rows = [" v-sweep " + " ".join(names)]
    for control, row in zip(controls, values):
        row = row if isinstance(row, tuple) else (row,)
        rows.append(f" {control:.9e} " + " ".join(f"{value:.9e}" for value in row))
    path.write_text("\n".join(rows) + "\n")


def write_pulse(path, times, currents):
    rows = [" time i(vc)"] + [f" {t:.9e} {i:.9e}" for t, i in zip(times, currents)]
    path.write_text("\n".join(rows) + "\n")


def triangle(area_fc, stop=cp_post.PERIOD_S):
    """A current pulse of the given charge at 5 ns, zero elsewhere, up to stop."""
    peak = 2 * area_fc * 1e-15 / 200e-12
    return [0.0, 5e-9, 5.1e-9, 5.2e-9, stop], [0.0, 0.0, peak, 0.0, 0.0]


def run_folder(folder, up=60e-6, down=-60e-6, idle_offset=0.01, charges=(0.5, -1.0, 2.0),
               supply=-150e-6, early=(-0.4, -1.5, -1.8), late=(0.3, 0.6, -0.9)):
    write_sweep(folder / "cp_up.txt", [up] * len(GRID))
    write_sweep(folder / "cp_dn.txt", [down] * len(GRID))
    write_sweep(folder / "cp_idle.txt",
                [(control + idle_offset, 1e-12, supply) for control in GRID],
                names=("v(xdut.idle)", "i(vc)", "i(vdd)"))
    for skew, areas in ((0, charges), (-20, early), (20, late)):
        for control, area in zip(cp_post.PULSE_CONTROLS, areas):
            write_pulse(folder / cp_post.pulse_name(control, skew), *triangle(area))


# reading

def test_missing_file_fails(tmp_path):
    with pytest.raises(cp_post.BenchError, match="cannot read"):
        cp_post.read_table(tmp_path / "cp_up.txt", ["i(vc)"], cp_post.SWEEP)


def test_empty_file_fails(tmp_path):
    (tmp_path / "cp_up.txt").write_text("")
    with pytest.raises(cp_post.BenchError, match="empty"):
        cp_post.read_table(tmp_path / "cp_up.txt", ["i(vc)"], cp_post.SWEEP)


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "cp_up.txt"
    write_sweep(path, [60e-6] * len(GRID))
    path.write_text(path.read_text().replace("6.000000000e-05", "6.0000e-0x", 1))
    with pytest.raises(cp_post.BenchError, match=":2: not a number"):
        cp_post.read_table(path, ["i(vc)"], cp_post.SWEEP)


def test_short_row_fails(tmp_path):
    path = tmp_path / "cp_idle.txt"
    path.write_text(" v-sweep v(xdut.idle) i(vc) i(vdd)\n 4e-01 4e-01 1e-12\n")
    with pytest.raises(cp_post.BenchError, match="expected 4 columns, found 3"):
        cp_post.read_table(path, ["v(xdut.idle)", "i(vc)", "i(vdd)"], cp_post.SWEEP)


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "cp_up.txt"
    write_sweep(path, [60e-6] * len(GRID), names=("i(vdd)",))
    with pytest.raises(cp_post.BenchError, match="header"):
        cp_post.read_table(path, ["i(vc)"], cp_post.SWEEP)


# sweep grid

def test_grid_runs_from_0v4_to_1v4():
    assert len(GRID) == 21
    assert GRID[0] == pytest.approx(0.4) and GRID[-1] == pytest.approx(1.4)


def test_sweep_that_stops_short_of_1v4_fails(tmp_path):
    path = tmp_path / "cp_up.txt"
    write_sweep(path, [60e-6] * (len(GRID) - 1), controls=GRID[:-1])
    with pytest.raises(cp_post.BenchError, match="not 0.4 to 1.4"):
        cp_post.pump_current(path)


def test_grid_point_within_tolerance_passes(tmp_path):
    path = tmp_path / "cp_up.txt"
    write_sweep(path, [60e-6] * len(GRID), controls=GRID[:-1] + [1.4 + 0.0009])
    controls, _ = cp_post.pump_current(path)
    assert len(controls) == len(GRID)


def test_grid_point_just_past_tolerance_fails(tmp_path):
    path = tmp_path / "cp_up.txt"
    write_sweep(path, [60e-6] * len(GRID), controls=GRID[:-1] + [1.4 + 0.0011])
    with pytest.raises(cp_post.BenchError, match="not 0.4 to 1.4"):
        cp_post.pump_current(path)


# mismatch

def test_mismatch_of_equal_currents_is_zero():
    assert cp_post.mismatch_percent([60e-6] * 3, [-60e-6] * 3) == pytest.approx(0, abs=1e-12)


def test_mismatch_is_taken_over_the_mean():
    assert cp_post.mismatch_percent([61.5e-6], [-58.5e-6]) == pytest.approx(5.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_mismatch_at_either_end_of_the_sweep(order):
    up = [60e-6, 60e-6, 60e-6, 61.2e-6][::order]
    down = [-59.4e-6, -60e-6, -60e-6, -60e-6][::order]
    assert cp_post.mismatch_percent(up, down) == pytest.approx(1.2 / 60.6 * 100)


@pytest.mark.parametrize("up, down", [(61e-6, -60e-6), (60e-6, -61e-6)])
def test_mismatch_is_a_magnitude_whichever_current_is_larger(up, down):
    assert cp_post.mismatch_percent([up], [down]) == pytest.approx(1 / 60.5 * 100)


def test_current_just_above_the_floor_counts():
    assert cp_post.mismatch_percent([1.01e-6], [-1.01e-6]) == pytest.approx(0, abs=1e-9)


def test_up_current_just_under_the_floor_fails():
    with pytest.raises(cp_post.BenchError, match="UP current"):
        cp_post.mismatch_percent([60e-6, 0.99e-6], [-60e-6, -60e-6])


def test_down_current_just_under_the_floor_fails():
    with pytest.raises(cp_post.BenchError, match="DN current"):
        cp_post.mismatch_percent([60e-6, 60e-6], [-60e-6, -0.99e-6])


def test_currents_of_the_wrong_sign_fail():
    with pytest.raises(cp_post.BenchError, match="UP current"):
        cp_post.mismatch_percent([-60e-6], [60e-6])


# charge

def test_charge_of_a_triangle():
    times, currents = triangle(1.5)
    assert cp_post.charge(times, currents) * 1e15 == pytest.approx(1.5, rel=1e-9)


def test_charge_keeps_its_sign():
    times, currents = triangle(-0.7)
    assert cp_post.charge(times, currents) * 1e15 == pytest.approx(-0.7, rel=1e-9)


def test_charge_of_a_constant_leak_over_the_period():
    times = [0.0, 10e-9, 80e-9]
    assert cp_post.charge(times, [1e-9] * 3) == pytest.approx(80e-18, rel=1e-12)


def test_charge_stops_at_the_end_of_the_period():
    times = [0.0, 79e-9, 81e-9]
    currents = [0.0, 0.0, 2e-6]
    # the ramp reaches 1 uA at 80 ns: 1 ns under a line from 0 to 1 uA
    assert cp_post.charge(times, currents) == pytest.approx(0.5e-15, rel=1e-9)


def test_run_that_ends_before_the_period_fails():
    times, currents = triangle(1.0, stop=79.9e-9)
    with pytest.raises(cp_post.BenchError, match="not the whole period"):
        cp_post.charge(times, currents)


# whole run folder

def test_figures_of_a_complete_folder(tmp_path):
    run_folder(tmp_path, up=60.3e-6, down=-59.7e-6)
    results, failures = cp_post.figures(tmp_path)
    assert failures == []
    assert results["icp_ua"] == pytest.approx(60.0)
    assert results["updn_mismatch_pct"] == pytest.approx(1.0)
    assert results["buffer_offset_mv"] == pytest.approx(10.0, rel=1e-6)
    assert results["cp_supply_ua"] == pytest.approx(150.0)
    assert results["net_charge_4_fc"] == pytest.approx(0.5, rel=1e-6)
    assert results["net_charge_9_fc"] == pytest.approx(-1.0, rel=1e-6)
    assert results["net_charge_14_early_fc"] == pytest.approx(-1.8, rel=1e-6)
    assert results["net_charge_9_late_fc"] == pytest.approx(0.6, rel=1e-6)
    assert results["net_charge_exact_ps"] == pytest.approx(2.0 / 60.0 * 1e3, rel=1e-6)
    assert results["net_charge_early_ps"] == pytest.approx(-1.8 / 60.0 * 1e3, rel=1e-6)
    assert results["net_charge_late_ps"] == pytest.approx(-0.9 / 60.0 * 1e3, rel=1e-6)
    assert results["net_charge_fc"] == pytest.approx(2.0, rel=1e-6)
    assert results["net_charge_ps"] == pytest.approx(2.0 / 60.0 * 1e3, rel=1e-6)


@pytest.mark.parametrize("charges, worst", [((0.3, -2.5, 1.0), 2.5), ((2.5, -0.3, -1.0), 2.5),
                                            ((0.3, 1.0, -2.5), 2.5)])
def test_worst_charge_is_the_largest_magnitude(tmp_path, charges, worst):
    run_folder(tmp_path, charges=charges)
    results, failures = cp_post.figures(tmp_path)
    assert failures == []
    assert results["net_charge_fc"] == pytest.approx(worst, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_charge_over_the_skewed_cases_in_either_order(tmp_path, order):
    early, late = ((0.1, -2.2, 0.2), (0.1, 0.2, 2.1))[::order]
    run_folder(tmp_path, charges=(0.5, -1.0, 0.8), early=early, late=late)
    results, failures = cp_post.figures(tmp_path)
    assert failures == []
    assert results["net_charge_fc"] == pytest.approx(2.2, rel=1e-6)
    assert results["net_charge_ps"] == pytest.approx(2.2 / 60.0 * 1e3, rel=1e-6)
    assert results["net_charge_early_ps"] == pytest.approx(max(early, key=abs) / 60.0 * 1e3)
    assert results["net_charge_late_ps"] == pytest.approx(max(late, key=abs) / 60.0 * 1e3)


def test_a_skewed_case_just_past_the_row(tmp_path):
    """60 ps of net charge over 60 uA is 3.6 fC; 3.61 fC in one skewed case prints past it."""
    run_folder(tmp_path, late=(0.3, 3.61, -0.9))
    results, _ = cp_post.figures(tmp_path)
    assert results["net_charge_ps"] == pytest.approx(60.1667, rel=1e-4)


@pytest.mark.parametrize("offset", [0.012, -0.012])
def test_buffer_offset_is_a_magnitude(tmp_path, offset):
    run_folder(tmp_path, idle_offset=offset)
    results, _ = cp_post.figures(tmp_path)
    assert results["buffer_offset_mv"] == pytest.approx(12.0, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_buffer_offset_at_either_end(tmp_path, order):
    run_folder(tmp_path)
    offsets = [0.0] * len(GRID)
    offsets[0], offsets[-1] = (0.025, -0.005)[::order]
    write_sweep(tmp_path / "cp_idle.txt",
                [(control + offset, 0.0, -150e-6) for control, offset in zip(GRID, offsets)],
                names=("v(xdut.idle)", "i(vc)", "i(vdd)"))
    results, _ = cp_post.figures(tmp_path)
    assert results["buffer_offset_mv"] == pytest.approx(25.0, rel=1e-6)


@pytest.mark.parametrize("skew", [0, -20, 20])
def test_missing_pulse_run_fails_and_gives_no_worst_charge(tmp_path, skew):
    run_folder(tmp_path)
    (tmp_path / cp_post.pulse_name(1.4, skew)).unlink()
    results, failures = cp_post.figures(tmp_path)
    assert any(f"pulse at 1.4 V, skew {skew} ps" in failure for failure in failures)
    assert "net_charge_fc" not in results and "net_charge_ps" not in results


def test_dead_pump_fails(tmp_path):
    run_folder(tmp_path, up=0.0)
    results, failures = cp_post.figures(tmp_path)
    assert "updn_mismatch_pct" not in results
    assert any("UP current" in failure for failure in failures)


def test_main_exits_nonzero_with_a_reason(tmp_path, capsys):
    run_folder(tmp_path)
    (tmp_path / "cp_dn.txt").write_text(" v-sweep i(vc)\n 4e-01 junk\n")
    assert cp_post.main([str(tmp_path)]) == 1
    assert "cp_post: currents:" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, capsys):
    run_folder(tmp_path)
    assert cp_post.main([str(tmp_path)]) == 0
    assert re.search(r"^net_charge_fc = 2$", capsys.readouterr().out, re.M)


def test_main_without_a_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cp_post.main([]) == 2
    assert "no run folder" in capsys.readouterr().err


# second opinion on the extracted cells

EXTRACTED = ROOT / "build" / "extracted"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
HEADER = f"""* tt, 27 C
.lib {MODELS} tt
.temp 27
.param vdd=1.8
.include {EXTRACTED / "bias.spice"}
.include {EXTRACTED / "cp.spice"}
"""


def ngspice(folder, deck):
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                          capture_output=True, text=True, timeout=1800)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def test_net_charge_agrees_with_ngspice_integ(tmp_path):
    for name in ("bias.spice", "cp.spice"):
        assert (EXTRACTED / name).exists(), "run make extract first"
    bench = tmp_path / "bench"
    bench.mkdir()
    body = (ROOT / "benches" / "cp.spice").read_text().split("\n", 1)[1]
    ngspice(bench, "cp bench at tt\n" + HEADER + body)
    results, failures = cp_post.figures(bench)
    assert failures == []

    # the case with the largest charge, on a finer step ceiling than the bench's
    def name(control, skew):
        return f"net_charge_{int(round(control * 10))}{cp_post.SKEWS[skew]}_fc"

    control, skew = max(((control, skew) for control in cp_post.PULSE_CONTROLS
                         for skew in cp_post.SKEWS), key=lambda case: abs(results[name(*case)]))
    deck = body.split(".control", 1)[0].replace("Vc vctrl 0 0.9", f"Vc vctrl 0 {control}")
    deck = deck.replace(".param skew_ps=0 ", f".param skew_ps={skew} ")
    assert f".param skew_ps={skew} " in deck
    deck += """.control
tran 5p 80n 0 5p
meas tran charge integ i(vc) from=0 to=80n
.endc
.end
"""
    second = tmp_path / "second"
    second.mkdir()
    output = ngspice(second, "cp pulse charge by meas integ\n" + HEADER + deck)
    found = re.search(r"^charge\s*=\s*(\S+)", output, re.M)
    assert found, output[-2000:]
    expected = float(found.group(1)) * 1e15
    assert abs(expected) > 0.1, "the charge is too small to check the sign against"
    assert results[name(control, skew)] == pytest.approx(expected, rel=0.1)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
@pytest.mark.parametrize("row", [0, 10, 20])
def test_a_value_that_is_not_finite_fails(tmp_path, value, row):
    """float() takes nan and inf, and max() would then hide them as a mismatch of 0."""
    controls = cp_post.control_grid()
    path = tmp_path / "cp_up.txt"
    lines = [" v-sweep i(vc)"] + [f" {control:.6e} {-60e-6:.6e}" for control in controls]
    lines[row + 1] = f" {controls[row]:.6e} {value}"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(cp_post.BenchError, match="not finite"):
        cp_post.read_table(path, ["i(vc)"], cp_post.SWEEP)


def test_a_pulse_file_whose_time_does_not_rise_fails(tmp_path):
    path = tmp_path / "cp_pulse_0.9_0.txt"
    path.write_text(" time i(vc)\n 0 0\n 2e-9 1e-6\n 1e-9 1e-6\n 3e-9 0\n")
    with pytest.raises(cp_post.BenchError, match="the time does not rise"):
        cp_post.read_table(path, ["i(vc)"], cp_post.TIME)


def test_a_sweep_read_as_a_pulse_fails(tmp_path):
    path = tmp_path / "cp_pulse_0.9_0.txt"
    path.write_text(" v-sweep i(vc)\n 0.4 0\n 0.45 1e-6\n")
    with pytest.raises(cp_post.BenchError, match="is not time and i"):
        cp_post.read_table(path, ["i(vc)"], cp_post.TIME)


def test_a_file_that_is_not_text_fails(tmp_path):
    path = tmp_path / "cp_up.txt"
    path.write_bytes(b" v-sweep i(vc)\n \xff\xfe 4e-01\n")
    with pytest.raises(cp_post.BenchError, match="not a text file"):
        cp_post.read_table(path, ["i(vc)"], cp_post.SWEEP)
