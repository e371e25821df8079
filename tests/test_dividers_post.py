import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dividers_post  # noqa: E402

VDD = 1.8
PERIOD = 2e-9
STOP = 240e-9
FB_LATENCY = 0.25e-9
PHASE_LATENCY = 0.3e-9


def vco_edges(period=PERIOD, first=1e-9, stop=STOP):
    return list(np.arange(first, stop - period / 2, period))


def divided(clock, first, ratio, latency):
    return [clock[index] + latency for index in range(first, len(clock), ratio)]


def clean_trains(clock):
    trains = {"fb": divided(clock, 5, 16, FB_LATENCY)}
    for shift, name in enumerate(dividers_post.PHASES):
        trains[name] = divided(clock, 2 + shift, 4, PHASE_LATENCY)
    return trains


def corners(edges, stop, rise=40e-12):
    """Corner points of a square wave with a rising edge at each given time."""
    times, volts = [0.0], [0.0]
    for index, edge in enumerate(edges):
        following = edges[index + 1] if index + 1 < len(edges) else stop
        fall = edge + (following - edge) / 2
        times += [edge - rise / 2, edge + rise / 2, fall - rise / 2, fall + rise / 2]
        volts += [0.0, VDD, VDD, 0.0]
    times.append(stop)
    volts.append(0.0)
    return times, volts


def write_run(folder, clock, trains, stop=STOP):
    waves = [corners(clock, stop)] + [corners(trains[name], stop)
                                      for name in ("fb",) + dividers_post.PHASES]
    grid = np.unique(np.round(np.concatenate([times for times, _ in waves]), 15))
    columns = [grid] + [np.interp(grid, times, volts) for times, volts in waves]
    lines = [" time " + " ".join(dividers_post.SIGNALS)]
    lines += [" " + " ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    (folder / dividers_post.WAVE).write_text("\n".join(lines) + "\n")
    return folder


def judge(folder, clock, trains):
    write_run(folder, clock, trains)
    return dividers_post.figures(folder, VDD)


# a clean run

def test_clean_run_has_no_errors_and_the_vco_frequency(tmp_path):
    clock = vco_edges()
    results, failures = judge(tmp_path, clock, clean_trains(clock))
    assert failures == []
    assert results["edge_errors"] == 0
    assert results["f_vco_mhz"] == pytest.approx(500, rel=1e-6)


def test_main_prints_both_figures_and_exits_zero(tmp_path, capsys):
    clock = vco_edges()
    write_run(tmp_path, clock, clean_trains(clock))
    assert dividers_post.main([str(tmp_path), "--vdd", "1.8"]) == 0
    printed = capsys.readouterr().out
    assert "f_vco_mhz = 500" in printed
    assert "edge_errors = 0" in printed


@pytest.mark.parametrize("first", [0, 7, 15])
def test_any_starting_count_of_fb_is_legal(tmp_path, first):
    clock = vco_edges()
    trains = clean_trains(clock)
    trains["fb"] = divided(clock, first, 16, FB_LATENCY)
    assert judge(tmp_path, clock, trains)[0]["edge_errors"] == 0


def test_latency_over_one_vco_period_is_legal(tmp_path):
    clock = vco_edges()
    trains = clean_trains(clock)
    trains["fb"] = divided(clock, 5, 16, 1.3 * PERIOD)
    assert judge(tmp_path, clock, trains)[0]["edge_errors"] == 0


# missing and extra edges

def test_missing_fb_edge_is_counted(tmp_path):
    clock = vco_edges()
    trains = clean_trains(clock)
    del trains["fb"][5]
    assert judge(tmp_path, clock, trains)[0]["edge_errors"] == 1


def test_extra_fb_edge_is_counted(tmp_path):
    clock = vco_edges()
    trains = clean_trains(clock)
    trains["fb"] = sorted(trains["fb"] + [trains["fb"][4] + 8 * PERIOD])
    assert judge(tmp_path, clock, trains)[0]["edge_errors"] == 1


def test_fb_at_f_over_17_is_counted(tmp_path):
    clock = vco_edges()
    trains = clean_trains(clock)
    trains["fb"] = divided(clock, 5, 17, FB_LATENCY)
    assert judge(tmp_path, clock, trains)[0]["edge_errors"] >= 4


def test_fb_at_f_over_32_is_counted(tmp_path):
    clock = vco_edges()
    trains = clean_trains(clock)
    trains["fb"] = divided(clock, 5, 32, FB_LATENCY)
    assert judge(tmp_path, clock, trains)[0]["edge_errors"] == 4


def test_missing_phase_edge_is_counted(tmp_path):
    clock = vco_edges()
    trains = clean_trains(clock)
    del trains["ph2"][20]
    assert judge(tmp_path, clock, trains)[0]["edge_errors"] == 1


def test_extra_phase_edge_is_counted(tmp_path):
    clock = vco_edges()
    trains = clean_trains(clock)
    trains["ph3"] = sorted(trains["ph3"] + [trains["ph3"][20] + 2 * PERIOD])
    assert judge(tmp_path, clock, trains)[0]["edge_errors"] == 1


def test_swapped_phases_are_counted(tmp_path):
    clock = vco_edges()
    trains = clean_trains(clock)
    trains["ph1"], trains["ph2"] = trains["ph2"], trains["ph1"]
    results = judge(tmp_path, clock, trains)[0]
    assert results["edge_errors"] > 0


def test_phase_two_periods_after_the_last_is_counted(tmp_path):
    clock = vco_edges()
    trains = clean_trains(clock)
    trains["ph1"] = divided(clock, 4, 4, PHASE_LATENCY)
    trains["ph2"] = divided(clock, 5, 4, PHASE_LATENCY)
    assert judge(tmp_path, clock, trains)[0]["edge_errors"] > 0


def test_a_phase_one_vco_period_late_throughout_is_counted(tmp_path):
    clock = vco_edges()
    trains = clean_trains(clock)
    trains["ph3"] = [edge + PERIOD for edge in trains["ph3"]]
    assert judge(tmp_path, clock, trains)[0]["edge_errors"] > 0


# how far an edge may move

@pytest.mark.parametrize("sign", [1, -1])
def test_edge_just_inside_half_a_period_matches(tmp_path, sign):
    clock = vco_edges()
    trains = clean_trains(clock)
    trains["ph1"][25] += sign * 0.49 * PERIOD
    assert judge(tmp_path, clock, trains)[0]["edge_errors"] == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_edge_just_past_half_a_period_is_missing_and_extra(tmp_path, sign):
    clock = vco_edges()
    trains = clean_trains(clock)
    trains["ph1"][25] += sign * 0.51 * PERIOD
    assert judge(tmp_path, clock, trains)[0]["edge_errors"] == 2


def test_two_edges_near_one_expected_time_count_one_extra(tmp_path):
    clock = vco_edges()
    trains = clean_trains(clock)
    trains["ph0"] = sorted(trains["ph0"] + [trains["ph0"][25] + 0.3 * PERIOD])
    assert judge(tmp_path, clock, trains)[0]["edge_errors"] == 1


# start-up and the end of the run

def test_glitch_during_start_up_is_not_counted(tmp_path):
    clock = vco_edges()
    trains = clean_trains(clock)
    trains["fb"] = sorted(trains["fb"] + [clock[10] + FB_LATENCY])
    trains["ph0"] = sorted(trains["ph0"] + [clock[15] - 0.5e-9])
    assert judge(tmp_path, clock, trains)[0]["edge_errors"] == 0


def test_glitch_just_after_start_up_is_counted(tmp_path):
    clock = vco_edges()
    trains = clean_trains(clock)
    trains["ph1"] = sorted(trains["ph1"] + [clock[15] + 0.9e-9])
    assert judge(tmp_path, clock, trains)[0]["edge_errors"] == 1


def test_edge_due_after_the_last_vco_edge_is_not_missing(tmp_path):
    clock = vco_edges()
    trains = clean_trains(clock)
    assert trains["ph0"][-1] > clock[-1]
    del trains["ph0"][-1]
    assert judge(tmp_path, clock, trains)[0]["edge_errors"] == 0


def test_edge_missing_just_before_the_end_is_counted(tmp_path):
    clock = vco_edges()
    trains = clean_trains(clock)
    assert trains["ph2"][-1] < clock[-1] - PERIOD / 2
    del trains["ph2"][-1]
    assert judge(tmp_path, clock, trains)[0]["edge_errors"] == 1


# too few edges

def test_three_fb_edges_after_start_up_are_enough(tmp_path):
    clock = vco_edges()[:54]
    trains = clean_trains(clock)
    assert len([edge for edge in trains["fb"] if edge > clock[15]]) == 3
    results, failures = judge(tmp_path, clock, trains)
    assert failures == [] and results["edge_errors"] == 0


def test_two_fb_edges_after_start_up_fail(tmp_path):
    clock = vco_edges()
    trains = clean_trains(clock)
    trains["fb"] = trains["fb"][:3]
    assert len([edge for edge in trains["fb"] if edge > clock[15]]) == 2
    results, failures = judge(tmp_path, clock, trains)
    assert "edge_errors" not in results
    assert failures == ["fb: 2 rising edges after start-up, 3 needed"]


def test_stopped_fb_fails_rather_than_counting(tmp_path, capsys):
    clock = vco_edges()
    trains = clean_trains(clock)
    trains["fb"] = []
    write_run(tmp_path, clock, trains)
    assert dividers_post.main([str(tmp_path), "--vdd", "1.8"]) == 1
    captured = capsys.readouterr()
    assert "edge_errors" not in captured.out
    assert "fb: 0 rising edges" in captured.err


def test_stopped_phase_fails_rather_than_counting(tmp_path):
    clock = vco_edges()
    trains = clean_trains(clock)
    trains["ph2"] = trains["ph2"][:3]
    results, failures = judge(tmp_path, clock, trains)
    assert "edge_errors" not in results
    assert failures == ["ph2: 0 rising edges after start-up, 3 needed"]


def test_two_phase_edges_after_start_up_fail(tmp_path):
    clock = vco_edges()
    trains = clean_trains(clock)
    trains["ph2"] = trains["ph2"][:5]
    results, failures = judge(tmp_path, clock, trains)
    assert "edge_errors" not in results
    assert failures == ["ph2: 2 rising edges after start-up, 3 needed"]


def test_vco_with_just_enough_edges_passes(tmp_path):
    clock = vco_edges()[:48]
    trains = {name: [edge for edge in train if edge < clock[-1]]
              for name, train in clean_trains(vco_edges()).items()}
    trains["fb"] = divided(clock, 15, 16, FB_LATENCY)
    assert dividers_post.figures(write_run(tmp_path, clock, trains), VDD)[1] == []


def test_vco_with_one_edge_too_few_fails(tmp_path):
    clock = vco_edges()[:47]
    results, failures = judge(tmp_path, clock, clean_trains(clock))
    assert results == {}
    assert failures == ["vco: 47 VCO rising edges, 48 needed"]


# reading

def test_missing_file_fails(tmp_path, capsys):
    assert dividers_post.main([str(tmp_path), "--vdd", "1.8"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cannot read" in captured.err


def test_garbled_number_fails(tmp_path):
    clock = vco_edges()
    write_run(tmp_path, clock, clean_trains(clock))
    path = tmp_path / dividers_post.WAVE
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 2)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(dividers_post.BenchError, match=":41: not a number"):
        dividers_post.read_table(path)


def test_not_a_number_value_fails(tmp_path):
    path = tmp_path / dividers_post.WAVE
    path.write_text(" time " + " ".join(dividers_post.SIGNALS) + "\n 0 0 0 0 0 0 0\n 1e-9 nan 0 0 0 0 0\n")
    with pytest.raises(dividers_post.BenchError, match="not finite"):
        dividers_post.read_table(path)


def test_wrong_header_fails(tmp_path):
    path = tmp_path / dividers_post.WAVE
    path.write_text(" time v(out) v(fb)\n 0 0 0\n 1e-9 0 0\n")
    with pytest.raises(dividers_post.BenchError, match="header"):
        dividers_post.read_table(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / dividers_post.WAVE
    path.write_text(" time " + " ".join(dividers_post.SIGNALS) + "\n 0 0 0 0 0 0 0\n 1e-9 0 0 0 0 0\n")
    with pytest.raises(dividers_post.BenchError, match="expected 7 columns, found 6"):
        dividers_post.read_table(path)


def test_time_that_does_not_rise_fails(tmp_path):
    path = tmp_path / dividers_post.WAVE
    path.write_text(" time " + " ".join(dividers_post.SIGNALS) + "\n 1e-9 0 0 0 0 0 0\n 1e-9 0 0 0 0 0 0\n")
    with pytest.raises(dividers_post.BenchError, match="does not rise"):
        dividers_post.read_table(path)


def test_empty_file_fails(tmp_path):
    (tmp_path / dividers_post.WAVE).write_text("")
    with pytest.raises(dividers_post.BenchError, match="empty"):
        dividers_post.read_table(tmp_path / dividers_post.WAVE)


def test_binary_file_fails(tmp_path):
    (tmp_path / dividers_post.WAVE).write_bytes(b"\xff\xfe\x00\x01")
    with pytest.raises(dividers_post.BenchError, match="not a text file"):
        dividers_post.read_table(tmp_path / dividers_post.WAVE)


# arguments

def test_no_folder_is_an_error(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dividers_post.main(["--vdd", "1.8"]) == 2
    assert "no run folder" in capsys.readouterr().err


def test_no_supply_is_an_error(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert dividers_post.main([str(tmp_path)]) == 2
    assert "no supply" in capsys.readouterr().err


def test_folder_and_supply_from_the_environment(tmp_path, monkeypatch, capsys):
    clock = vco_edges()
    write_run(tmp_path, clock, clean_trains(clock))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dividers_post.main([]) == 0
    assert "edge_errors = 0" in capsys.readouterr().out
