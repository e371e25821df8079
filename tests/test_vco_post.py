import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import vco_post  # noqa: E402

VDD = 1.8


def square_wave(edges, stop, rise=50e-12):
    """Corner points of an output with a rising edge at each given time."""
    times, volts = [0.0], [0.0]
    for index, edge in enumerate(edges):
        following = edges[index + 1] if index + 1 < len(edges) else stop
        fall = edge + (following - edge) / 2
        times += [edge - rise / 2, edge + rise / 2, fall - rise / 2, fall + rise / 2]
        volts += [0.0, VDD, VDD, 0.0]
    times.append(stop)
    volts.append(0.0)
    return times, volts


def write_wave(path, times, volts, current=-50e-6):
    lines = [" time             v(out)           i(vdd)"]
    lines += [f" {t:.9e}  {v:.9e} {current:.9e}" for t, v in zip(times, volts)]
    path.write_text("\n".join(lines) + "\n")


def periodic(frequency, start, stop):
    period = 1 / frequency
    count = int((stop - start) / period) + 1
    return [start + index * period for index in range(count) if start + index * period < stop]


# edges

def test_rising_edges_interpolates_the_crossing():
    times = [0.0, 1e-9, 2e-9, 3e-9]
    volts = [0.0, 0.6, 1.2, 1.8]
    assert vco_post.rising_edges(times, volts, 0.9) == pytest.approx([1.5e-9])


def test_falling_crossings_are_not_edges():
    times = [0.0, 1e-9, 2e-9]
    volts = [1.8, 0.9, 0.0]
    assert vco_post.rising_edges(times, volts, 0.9) == []


def test_rising_edges_of_a_sampled_square_wave():
    edges = periodic(200e6, 2e-9, 60e-9)
    times, volts = square_wave(edges, 62e-9)
    found = vco_post.rising_edges(times, volts, VDD / 2)
    assert found == pytest.approx(edges, abs=1e-12)


# frequency

def test_frequency_from_first_and_last_edges():
    edges = periodic(173e6, 12e-9, 200e-9)
    assert vco_post.frequency(edges) == pytest.approx(173e6, rel=1e-9)


def test_edges_before_start_up_are_left_out():
    early = [1e-9, 3e-9, 6e-9]
    edges = early + periodic(100e6, 10e-9, 200e-9)
    assert vco_post.frequency(edges) == pytest.approx(100e6, rel=1e-9)


def test_edge_at_start_up_time_counts_and_one_before_does_not():
    edges = [9.999e-9] + periodic(100e6, 10e-9, 10e-9 + 7.5e-8)
    assert vco_post.frequency(edges) == pytest.approx(100e6, rel=1e-9)
    with pytest.raises(vco_post.BenchError, match="7 rising edges"):
        vco_post.frequency(edges[:-1])


def test_eight_edges_are_enough():
    edges = periodic(100e6, 10e-9, 10e-9 + 7.5e-8)
    assert len(edges) == 8
    assert vco_post.frequency(edges) == pytest.approx(100e6, rel=1e-9)


def test_seven_edges_fail():
    edges = periodic(100e6, 10e-9, 10e-9 + 6.5e-8)
    assert len(edges) == 7
    with pytest.raises(vco_post.BenchError, match="7 rising edges"):
        vco_post.frequency(edges)


def test_no_edges_is_no_frequency():
    with pytest.raises(vco_post.BenchError, match="0 rising edges"):
        vco_post.frequency([])


def test_late_start_fails_instead_of_reading_low():
    # a 175 MHz ring that only starts near the end of a 300 ns window
    edges = periodic(175e6, 270e-9, 300e-9)
    with pytest.raises(vco_post.BenchError, match="rising edges"):
        vco_post.frequency(edges)


def chirp(first_period, second_period, start=10e-9, count=20):
    edges = [start]
    for index in range(count - 1):
        period = first_period if index < (count - 1) // 2 else second_period
        edges.append(edges[-1] + period)
    return edges


def test_period_just_inside_settling_tolerance_passes():
    edges = chirp(5.0e-9, 5.0e-9 * 1.009)
    assert vco_post.frequency(edges) > 0


def test_period_just_past_settling_tolerance_fails():
    edges = chirp(5.0e-9, 5.0e-9 * 1.011)
    with pytest.raises(vco_post.BenchError, match="not settled"):
        vco_post.frequency(edges)


def test_slowing_period_fails_as_well():
    edges = chirp(5.0e-9 * 1.011, 5.0e-9)
    with pytest.raises(vco_post.BenchError, match="not settled"):
        vco_post.frequency(edges)


# supply current

def test_mean_over_time_weights_uneven_steps():
    times = [0.0, 1e-9, 1.1e-9, 4e-9]
    values = [1.0, 1.0, 3.0, 3.0]
    expected = (1.0 * 1e-9 + 2.0 * 0.1e-9 + 3.0 * 2.9e-9) / 4e-9
    assert vco_post.mean_over_time(times, values) == pytest.approx(expected, rel=1e-12)


def test_mean_over_time_of_a_constant():
    assert vco_post.mean_over_time([0.0, 2e-9, 7e-9], [-5e-5] * 3) == pytest.approx(-5e-5)


# lock point and kvco

GRID = list(vco_post.CONTROL_GRID)


def test_lock_point_on_a_straight_curve():
    curve = [50 + 250 * (control - 0.4) for control in GRID]
    control, slope = vco_post.lock_point(GRID, curve, 200)
    assert control == pytest.approx(1.0, abs=1e-9)
    assert slope == pytest.approx(250, rel=1e-9)


def test_lock_point_on_a_parabola_is_exact():
    def tuning(control):
        return 40 + 100 * control + 150 * control ** 2

    curve = [tuning(control) for control in GRID]
    control, slope = vco_post.lock_point(GRID, curve, 200)
    expected = (-100 + math.sqrt(100 ** 2 + 4 * 150 * 160)) / (2 * 150)
    assert control == pytest.approx(expected, abs=1e-9)
    assert slope == pytest.approx(100 + 300 * expected, rel=1e-9)


@pytest.mark.parametrize("crossing", [0.42, 1.38])
def test_lock_point_near_either_end_of_the_grid(crossing):
    curve = [200 + 300 * (control - crossing) for control in GRID]
    control, slope = vco_post.lock_point(GRID, curve, 200)
    assert control == pytest.approx(crossing, abs=1e-9)
    assert slope == pytest.approx(300, rel=1e-9)


def test_lock_point_in_the_last_interval_takes_the_last_three_points():
    # straight up to 1.2 V and a parabola from there, so that a window one point lower gives another answer
    def tuning(control):
        bend = max(control - 1.2, 0.0)
        return 55 + 100 * control + 400 * bend ** 2

    curve = [tuning(control) for control in GRID]
    assert curve[-2] < vco_post.LOCK_FREQUENCY_MHZ < curve[-1]
    control, slope = vco_post.lock_point(GRID, curve, vco_post.LOCK_FREQUENCY_MHZ)
    bend = (-100 + math.sqrt(100 ** 2 + 4 * 400 * 25)) / (2 * 400)
    assert control == pytest.approx(1.2 + bend, abs=1e-9)
    assert slope == pytest.approx(100 + 800 * bend, rel=1e-9)


def test_target_above_the_curve_fails():
    curve = [100 + 50 * index for index in range(len(GRID))]
    with pytest.raises(vco_post.BenchError, match="outside"):
        vco_post.lock_point(GRID, curve, 700)


def test_target_below_the_curve_fails():
    curve = [250 + 50 * index for index in range(len(GRID))]
    with pytest.raises(vco_post.BenchError, match="outside"):
        vco_post.lock_point(GRID, curve, 200)


def test_falling_curve_fails():
    curve = [400 - 20 * index for index in range(len(GRID))]
    with pytest.raises(vco_post.BenchError, match="not rising"):
        vco_post.lock_point(GRID, curve, 300)


def test_flat_step_in_the_curve_fails():
    curve = [100 + 30 * index for index in range(len(GRID))]
    curve[5] = curve[4]
    with pytest.raises(vco_post.BenchError, match="not rising"):
        vco_post.lock_point(GRID, curve, 200)


# whole run folder

def tuning_mhz(control):
    return 60 + 240 * (control - 0.4)


def run_folder(folder, overrides=None):
    overrides = overrides or {}
    for control in GRID + [None]:
        name = vco_post.wave_name(control)
        if name in overrides:
            if overrides[name] is not None:
                (folder / name).write_text(overrides[name])
            continue
        hertz = tuning_mhz(VDD if control is None else control) * 1e6
        stop = 400e-9 if control == 0.4 else 120e-9
        edges = periodic(hertz, 2e-9, stop - 1e-9)
        times, volts = square_wave(edges, stop)
        write_wave(folder / name, times, volts)
    return folder


def test_figures_of_a_synthetic_run(tmp_path):
    results, failures = vco_post.figures(run_folder(tmp_path), VDD)
    assert failures == []
    assert results["f_min_mhz"] == pytest.approx(60, rel=1e-4)
    assert results["f_max_mhz"] == pytest.approx(300, rel=1e-4)
    assert results["f_vdd_mhz"] == pytest.approx(tuning_mhz(VDD), rel=1e-4)
    assert results["vctrl_200mhz_v"] == pytest.approx(0.4 + 140 / 240, abs=1e-3)
    assert results["kvco_mhz_per_v"] == pytest.approx(240, rel=1e-3)
    assert results["supply_1v4_ua"] == pytest.approx(50, rel=1e-9)


def test_main_prints_figures_and_exits_zero(tmp_path, capsys):
    run_folder(tmp_path)
    assert vco_post.main([str(tmp_path), "--vdd", "1.8"]) == 0
    printed = capsys.readouterr().out
    assert "f_min_mhz = 60" in printed
    assert "kvco_mhz_per_v = 240" in printed


def test_missing_run_file_fails(tmp_path, capsys):
    run_folder(tmp_path, {"vco_0.4.txt": None})
    assert vco_post.main([str(tmp_path), "--vdd", "1.8"]) == 1
    captured = capsys.readouterr()
    assert "f_min_mhz" not in captured.out
    assert "f_max_mhz = 300" in captured.out
    assert "control at 0.4 V" in captured.err and "cannot read" in captured.err


def test_garbled_run_file_fails(tmp_path, capsys):
    run_folder(tmp_path, {"vco_1.4.txt": " time v(out) i(vdd)\n 0.0 abc 1.0\n"})
    assert vco_post.main([str(tmp_path), "--vdd", "1.8"]) == 1
    captured = capsys.readouterr()
    assert "f_max_mhz" not in captured.out
    assert "not a number" in captured.err
    assert "kvco" in captured.err


def test_file_without_header_fails(tmp_path, capsys):
    run_folder(tmp_path, {"vco_vdd.txt": "0 0 0\n1e-9 1.8 0\n"})
    assert vco_post.main([str(tmp_path), "--vdd", "1.8"]) == 1
    assert "header" in capsys.readouterr().err


def test_stopped_ring_fails_rather_than_reading_zero(tmp_path, capsys):
    flat = " time             v(out)           i(vdd)\n" + "".join(
        f" {index * 1e-9:.9e}  {0.0:.9e} {-1e-6:.9e}\n" for index in range(400))
    run_folder(tmp_path, {"vco_0.4.txt": flat})
    assert vco_post.main([str(tmp_path), "--vdd", "1.8"]) == 1
    captured = capsys.readouterr()
    assert "f_min_mhz" not in captured.out
    assert "0 rising edges" in captured.err


def test_no_folder_is_an_error(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert vco_post.main(["--vdd", "1.8"]) == 2
    assert "no run folder" in capsys.readouterr().err


def test_no_supply_is_an_error(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert vco_post.main([str(tmp_path)]) == 2
    assert "no supply" in capsys.readouterr().err


def test_supply_from_the_environment(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vco_post.main([]) == 0
    assert "f_max_mhz = 300" in capsys.readouterr().out
