import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import phasegen_post  # noqa: E402

VDD = 1.8
PERIOD = 5e-9
FIRST_CLOCK = 0.75e-9
STOP = 43e-9
DELAYS = (211e-12, 212e-12, 210e-12, 215e-12)


def clock_edges(count=9):
    return [FIRST_CLOCK + index * PERIOD for index in range(count)]


def phase_trains(clock, delays=DELAYS):
    """Rising edges of each phase, launched one clock edge after the phase before it."""
    return [[clock[index] + delay for index in range(1 + shift, len(clock), 4)]
            for shift, delay in enumerate(delays)]


def corners(edges, stop, rise=40e-12):
    """Corner points of a square wave with a rising edge at each given time."""
    times, volts = [0.0], [0.0]
    for index, edge in enumerate(edges):
        following = edges[index + 1] if index + 1 < len(edges) else stop
        fall = edge + min(following - edge, 2 * PERIOD) / 2
        times += [edge - rise / 2, edge + rise / 2, fall - rise / 2, fall + rise / 2]
        volts += [0.0, VDD, VDD, 0.0]
    times.append(stop)
    volts.append(0.0)
    return times, volts


def write_run(folder, clock, trains):
    stop = max([STOP, clock[-1] + PERIOD] + [train[-1] + PERIOD for train in trains if train])
    waves = [corners(clock, stop)] + [corners(train, stop) for train in trains]
    grid = np.unique(np.round(np.concatenate([times for times, _ in waves]), 15))
    columns = [grid] + [np.interp(grid, times, volts) for times, volts in waves]
    lines = [" time " + " ".join(phasegen_post.SIGNALS)]
    lines += [" " + " ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    (folder / phasegen_post.WAVE).write_text("\n".join(lines) + "\n")
    return folder


def judge(folder, clock, trains):
    write_run(folder, clock, trains)
    return phasegen_post.figures(folder, VDD)


def rms_about_mean(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / len(values))


# figures of a clean run

def test_delays_and_skew_of_a_clean_run(tmp_path):
    clock = clock_edges()
    results, failures = judge(tmp_path, clock, phase_trains(clock))
    assert failures == []
    for name, delay in zip(phasegen_post.PHASES, DELAYS):
        assert results[f"delay_{name}_ps"] == pytest.approx(delay * 1e12, abs=1e-6)
    assert results["skew_sigma_ps"] == pytest.approx(rms_about_mean(DELAYS) * 1e12, abs=1e-6)


def test_equal_delays_give_no_skew(tmp_path):
    clock = clock_edges()
    results, _ = judge(tmp_path, clock, phase_trains(clock, (250e-12,) * 4))
    assert results["skew_sigma_ps"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("delays", [(205e-12, 210e-12, 210e-12, 210e-12),
                                    (210e-12, 210e-12, 210e-12, 205e-12)])
def test_skew_is_the_same_whichever_phase_is_off(tmp_path, delays):
    clock = clock_edges()
    results, _ = judge(tmp_path, clock, phase_trains(clock, delays))
    assert results["skew_sigma_ps"] == pytest.approx(5 * math.sqrt(3) / 4, abs=1e-6)


def test_delays_are_averaged_over_the_edges_of_a_phase(tmp_path):
    clock = clock_edges(13)
    trains = phase_trains(clock)
    trains[2] = [clock[3] + 208e-12, clock[7] + 210e-12, clock[11] + 215e-12]
    results, _ = judge(tmp_path, clock, trains)
    assert results["delay_ph2_ps"] == pytest.approx(211, abs=1e-6)


def test_skew_sigma_is_the_rms_not_the_worst(tmp_path):
    assert phasegen_post.skew_sigma([0.0, 0.0, 0.0, 4.0]) == pytest.approx(math.sqrt(3))
    assert phasegen_post.skew_sigma([4.0, 0.0, 0.0, 0.0]) == pytest.approx(math.sqrt(3))


def test_main_prints_every_figure_and_exits_zero(tmp_path, capsys):
    clock = clock_edges()
    write_run(tmp_path, clock, phase_trains(clock))
    assert phasegen_post.main([str(tmp_path), "--vdd", "1.8"]) == 0
    printed = capsys.readouterr().out
    for name in phasegen_post.PHASES:
        assert f"delay_{name}_ps = " in printed
    assert "skew_sigma_ps = 1.87083" in printed


# start-up

def test_edges_launched_by_the_first_clock_edge_are_left_out(tmp_path):
    clock = clock_edges()
    trains = phase_trains(clock)
    trains[2] = [clock[0] + 400e-12] + trains[2]
    trains[3] = [clock[0] + 100e-12] + trains[3]
    results, failures = judge(tmp_path, clock, trains)
    assert failures == []
    assert results["delay_ph2_ps"] == pytest.approx(210, abs=1e-6)
    assert results["delay_ph3_ps"] == pytest.approx(215, abs=1e-6)


def test_edge_before_the_first_clock_edge_is_left_out(tmp_path):
    clock = clock_edges()
    trains = phase_trains(clock)
    trains[0] = [0.3e-9] + trains[0]
    assert judge(tmp_path, clock, trains)[1] == []


# the launching edge

def test_delay_just_under_half_a_period_is_taken(tmp_path):
    clock = clock_edges()
    results, failures = judge(tmp_path, clock, phase_trains(clock, (2.49e-9,) + DELAYS[1:]))
    assert failures == []
    assert results["delay_ph0_ps"] == pytest.approx(2490, abs=1e-6)


def test_delay_just_over_half_a_period_fails(tmp_path):
    clock = clock_edges()
    results, failures = judge(tmp_path, clock, phase_trains(clock, DELAYS[:3] + (2.51e-9,)))
    assert results == {}
    assert len(failures) == 1 and "not under half a period" in failures[0]


def test_phase_launched_one_edge_late_fails(tmp_path):
    clock = clock_edges(10)
    trains = phase_trains(clock)
    trains[1] = [clock[index] + DELAYS[1] for index in (3, 7)]
    results, failures = judge(tmp_path, clock, trains)
    assert results == {}
    assert failures == ["ph1 is not launched 1 vco_clk edges after ph0"]


@pytest.mark.parametrize("first, second", [(1, 2), (0, 3)])
def test_swapped_phases_fail(tmp_path, first, second):
    clock = clock_edges()
    trains = phase_trains(clock)
    trains[first], trains[second] = trains[second], trains[first]
    results, failures = judge(tmp_path, clock, trains)
    assert results == {}
    assert "is not launched" in failures[0]


def test_extra_edge_fails(tmp_path):
    clock = clock_edges()
    trains = phase_trains(clock)
    trains[0] = sorted(trains[0] + [clock[3] + 211e-12])
    results, failures = judge(tmp_path, clock, trains)
    assert results == {}
    assert failures == ["ph0: launched by vco_clk edges 1 and 3, not 4 apart"]


def test_missing_middle_edge_fails(tmp_path):
    clock = clock_edges(13)
    trains = phase_trains(clock)
    del trains[3][1]
    results, failures = judge(tmp_path, clock, trains)
    assert results == {}
    assert failures == ["ph3: launched by vco_clk edges 4 and 12, not 4 apart"]


# too few edges

def test_two_edges_of_each_phase_are_enough(tmp_path):
    clock = clock_edges()
    assert all(len(train) == 2 for train in phase_trains(clock))
    assert judge(tmp_path, clock, phase_trains(clock))[1] == []


def test_one_edge_of_a_phase_fails(tmp_path):
    clock = clock_edges()
    trains = phase_trains(clock)
    trains[3] = trains[3][:1]
    results, failures = judge(tmp_path, clock, trains)
    assert results == {}
    assert failures == ["ph3: 1 rising edges after start-up, 2 needed"]


def test_stopped_phase_fails_rather_than_reading_zero(tmp_path, capsys):
    clock = clock_edges()
    trains = phase_trains(clock)
    trains[1] = []
    write_run(tmp_path, clock, trains)
    assert phasegen_post.main([str(tmp_path), "--vdd", "1.8"]) == 1
    captured = capsys.readouterr()
    assert "skew_sigma_ps" not in captured.out
    assert "ph1: 0 rising edges after start-up" in captured.err


def test_stopped_clock_fails(tmp_path):
    clock = clock_edges(2)
    results, failures = judge(tmp_path, clock, [[], [], [], []])
    assert results == {}
    assert failures == ["2 vco_clk rising edges, 3 needed"]


# reading

def test_missing_file_fails(tmp_path, capsys):
    assert phasegen_post.main([str(tmp_path), "--vdd", "1.8"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cannot read" in captured.err


def test_garbled_number_fails(tmp_path):
    clock = clock_edges()
    write_run(tmp_path, clock, phase_trains(clock))
    path = tmp_path / phasegen_post.WAVE
    lines = path.read_text().splitlines()
    lines[9] = lines[9].replace("e", "x", 2)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(phasegen_post.BenchError, match=":10: not a number"):
        phasegen_post.read_table(path)


def test_not_a_number_value_fails(tmp_path):
    path = tmp_path / phasegen_post.WAVE
    path.write_text(" time " + " ".join(phasegen_post.SIGNALS) + "\n 0 0 0 0 0 0\n 1e-9 0 inf 0 0 0\n")
    with pytest.raises(phasegen_post.BenchError, match="not finite"):
        phasegen_post.read_table(path)


def test_wrong_header_fails(tmp_path):
    path = tmp_path / phasegen_post.WAVE
    path.write_text(" time v(clk) v(ph0) v(ph1) v(ph2) v(ph3)\n 0 0 0 0 0 0\n 1e-9 0 0 0 0 0\n")
    with pytest.raises(phasegen_post.BenchError, match="header"):
        phasegen_post.read_table(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / phasegen_post.WAVE
    path.write_text(" time " + " ".join(phasegen_post.SIGNALS) + "\n 0 0 0 0 0 0\n 1e-9 0 0 0\n")
    with pytest.raises(phasegen_post.BenchError, match="expected 6 columns, found 4"):
        phasegen_post.read_table(path)


def test_time_that_does_not_rise_fails(tmp_path):
    path = tmp_path / phasegen_post.WAVE
    path.write_text(" time " + " ".join(phasegen_post.SIGNALS) + "\n 2e-9 0 0 0 0 0\n 1e-9 0 0 0 0 0\n")
    with pytest.raises(phasegen_post.BenchError, match="does not rise"):
        phasegen_post.read_table(path)


def test_empty_file_fails(tmp_path):
    (tmp_path / phasegen_post.WAVE).write_text("")
    with pytest.raises(phasegen_post.BenchError, match="empty"):
        phasegen_post.read_table(tmp_path / phasegen_post.WAVE)


# arguments

def test_no_folder_is_an_error(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert phasegen_post.main(["--vdd", "1.8"]) == 2
    assert "no run folder" in capsys.readouterr().err


def test_no_supply_is_an_error(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert phasegen_post.main([str(tmp_path)]) == 2
    assert "no supply" in capsys.readouterr().err


def test_folder_and_supply_from_the_environment(tmp_path, monkeypatch, capsys):
    clock = clock_edges()
    write_run(tmp_path, clock, phase_trains(clock))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert phasegen_post.main([]) == 0
    assert "skew_sigma_ps" in capsys.readouterr().out


# the extracted cell against ngspice's own measures

NETLIST = ROOT / "build" / "extracted" / "phasegen.spice"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# ph(k) is launched by vco_clk edges 1 + k and 5 + k, counted from 0, which come 0.75 ns
# after each multiple of 5 ns at tt. Both searches start 1 ns before the launching edge.
MEASURES = "\n".join(
    f"meas tran {name}_{count} trig v(xdut.vco_clk) val={VDD / 2} td={5 * (shift + 4 * count + 1) - 0.25}n"
    f" rise=1 targ v({name}) val={VDD / 2} td={5 * (shift + 4 * count + 1) - 0.25}n rise=1"
    for shift, name in enumerate(phasegen_post.PHASES) for count in range(2))


# A mismatch sample keeps the four delays apart, so that a phase taken for another shows.
def test_delays_agree_with_ngspice_measures_on_the_same_run(tmp_path, compare):
    assert NETLIST.exists(), "run make extract first"
    body = (ROOT / "benches" / "phasegen.spice").read_text().split("\n", 1)[1]
    assert body.count("\nwrdata ") == 1
    body = body.replace("\nwrdata ", f"\n{MEASURES}\nwrdata ")
    deck = f"""phasegen bench at tt, mismatch sample 1, with measures
.lib {MODELS} tt_mm
.option seed=1
.temp 27
.param vdd={VDD} cload_phase=100e-15
.include {NETLIST}
{body}"""
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]

    results, failures = phasegen_post.figures(tmp_path, VDD)
    assert failures == []
    measured = {}
    for name in phasegen_post.PHASES:
        values = []
        for count in range(2):
            found = re.search(rf"^{name}_{count}\s*=\s*(\S+)", done.stdout, re.M)
            assert found, done.stdout[-2000:]
            values.append(float(found.group(1)) * 1e12)
        measured[name] = sum(values) / 2
        assert results[f"delay_{name}_ps"] == pytest.approx(measured[name], abs=0.01)
    assert results["skew_sigma_ps"] == pytest.approx(
        rms_about_mean(list(measured.values())), abs=0.01)
    compare("phasegen ph0 delay, tt, mismatch seed 1", f"{measured['ph0']:.4f}",
            f"{results['delay_ph0_ps']:.4f}", "ps", "within 0.01 ps")
    ordered = sorted(measured.values())
    assert min(later - earlier for earlier, later in zip(ordered, ordered[1:])) > 0.05, measured
