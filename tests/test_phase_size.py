"""Widths of phasegen's retiming flops and buffers from the delay mismatch of one phase's rising edge."""

import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mach_skew import phase, size, spice
from mach_skew.converter import InputError
from mach_skew.loop_design import Corner
from mach_skew.tables import read_parameters

ROOT = Path(__file__).resolve().parents[1]
DATA = ROOT / "data"
CONVERTER = ROOT / "design" / "converter.toml"
LIMITS = ROOT / "signoff" / "pll.limits.toml"
PARAMETERS = ROOT / "design" / "pll_params.tcl"
TEMPLATE = ROOT / "mach_skew" / "templates" / size.TEMPLATE
VDD = 1.8

CORNERS = (Corner("tt", "tt", 27.0), Corner("ss_cold", "ss", -40.0), Corner("ss_hot", "ss", 125.0),
           Corner("ff_cold", "ff", -40.0), Corner("ff_hot", "ff", 125.0))
A_VT = {"nfet": 4.03781e-3, "pfet": 5.81202e-3}
LOADS = {corner.name: 100e-15 for corner in CORNERS}
ROUTE_F = 15e-15
PHASE_LOAD_F = 100e-15 + ROUTE_F


@pytest.fixture(scope="module")
def tables():
    return (size.DeviceTable(DATA / "mos_nfet_01v8.csv", "nfet_01v8"),
            size.DeviceTable(DATA / "mos_pfet_01v8.csv", "pfet_01v8"))


def drives(tables, process, temp_c):
    nfet, pfet = tables
    return {"nfet": phase.Drive(nfet, process, temp_c, VDD), "pfet": phase.Drive(pfet, process, temp_c, VDD)}


def edge_at(tables, corner, steps, a_vt=A_VT):
    return phase.corner_edge(corner.name, phase.widths_at(steps), LOADS[corner.name] + ROUTE_F,
                             drives(tables, corner.process, corner.temp_c), a_vt, VDD)


def sized(tables, limit_s, corners=CORNERS):
    return phase.size_phase(limit_s, ROUTE_F, *tables, A_VT, corners, LOADS)


# capacitances and currents

def test_gate_capacitance_by_hand():
    """nfet: 2/3 x 8.3245 fF/um2 x (0.15 - 0.01976) um + 2 x 0.2449 fF/um = 1.2126 fF/um.

    pfet: 2/3 x 8.1631 x (0.15 + 0.006) + 2 x (0.05249 + 0.00955) = 0.9731 fF/um.
    """
    assert phase.CAPACITANCE["nfet"].gate(1.0) == pytest.approx(1.2126e-15, rel=1e-3)
    assert phase.CAPACITANCE["pfet"].gate(1.0) == pytest.approx(0.9731e-15, rel=1e-3)
    assert phase.CAPACITANCE["nfet"].gate(2.0, 0.3) == pytest.approx(2 * (2 / 3 * 8.3245 * 0.28024 + 0.4898) * 1e-15,
                                                                      rel=1e-3)


def test_junction_average_by_hand():
    """With m = 0.5 and phi = 1 V the charge over 0 to 3 V is 2 C0 (sqrt(4) - 1) / 3 = 2/3 C0 per volt."""
    assert phase.Junction(1.0, 0.5, 1.0).average(3.0) == pytest.approx(2 / 3)


def test_drain_without_diffusion_keeps_the_gate_edge():
    nfet = phase.CAPACITANCE["nfet"]
    bare = nfet.drain(2.0, VDD, diffusion_um=0)
    assert bare == pytest.approx(2.0 * (2 * 0.2449068e-15 + nfet.gate_edge.average(VDD)))
    assert nfet.drain(2.0, VDD) > bare


def test_drive_is_the_table_on_its_points(tables):
    """W = 2 um rows: Id / W at a row's own gate and drain voltage."""
    nfet, _ = tables
    row = next(row for row in nfet.sweeps[("ss", -40.0, 0.15, 0.9)] if row["vgs_v"] == 1.2)
    assert drives(tables, "ss", -40)["nfet"].current(1.2, 0.9) == pytest.approx(row["id_a"] / row["w_um"], rel=1e-9)


def test_drive_under_the_lowest_drain_falls_linearly(tables):
    drive = drives(tables, "tt", 27)["pfet"]
    assert drive.current(1.8, 0.05) == pytest.approx(drive.current(1.8, 0.1) / 2, rel=1e-9)
    assert drive.current(1.8, 0.0) == 0.0


def test_drive_above_the_last_gate_voltage_goes_on_rising(tables):
    drive = drives(tables, "tt", 27)["nfet"]
    assert drive.current(1.81, 0.9) > drive.current(1.8, 0.9)


# widths

def test_widths_stay_on_the_grid():
    for steps in range(phase.narrowest_steps(), 1001, 7):
        for name, width in phase.widths_at(steps).items():
            assert round(width / 0.005, 6).is_integer(), (steps, name)
    assert phase.narrowest_steps() == 84
    assert min(phase.widths_at(84).values()) == pytest.approx(0.42)
    assert min(phase.widths_at(83).values()) < 0.42


def test_base_widths_are_the_retiming_section_at_scale_four():
    """The drawn widths before the tool sized them: clock, master, slave gate and inverter 4/2, buffers 8/4, 24/12."""
    assert phase.widths_at(400) == {"pg_rt_clk_p_w": 4.0, "pg_rt_clk_n_w": 2.0, "pg_rt_mst_p_w": 4.0,
                                    "pg_rt_mst_n_w": 2.0, "pg_rt_tg_p_w": 4.0, "pg_rt_tg_n_w": 2.0,
                                    "pg_rt_slv_p_w": 4.0, "pg_rt_slv_n_w": 2.0, "pg_buf1_p_w": 8.0,
                                    "pg_buf1_n_w": 4.0, "pg_buf2_p_w": 24.0, "pg_buf2_n_w": 12.0}


def test_hand_sizes_are_the_templates_own():
    values = dict(re.findall(r"^set (pg_\w+) ([0-9.]+)$", TEMPLATE.read_text(), re.MULTILINE))
    assert {name: float(values[name]) for name in phase.FIXED_UM} == phase.FIXED_UM
    assert not set(phase.BASE_UM) & set(values)


# the model

def test_sigma_follows_a_vt(tables):
    corner = CORNERS[1]
    once = edge_at(tables, corner, 200)
    twice = edge_at(tables, corner, 200, {model: 2 * value for model, value in A_VT.items()})
    assert twice.sigma_s == pytest.approx(2 * once.sigma_s, rel=1e-9)
    assert twice.delay_s == once.delay_s


def test_switching_devices_alternate(tables):
    """A rising ph: nfet, pfet, both halves of the slave gate, pfet, nfet, pfet."""
    stages = edge_at(tables, CORNERS[0], 200).stages
    assert [[name for name, _, _ in stage.devices] for stage in stages] == [
        ["pg_rt_clk_n_w"], ["pg_rt_clk_p_w"], ["pg_rt_tg_n_w", "pg_rt_tg_p_w"], ["pg_rt_slv_p_w"],
        ["pg_buf1_n_w"], ["pg_buf2_p_w"]]
    assert all(sensitivity > 0 for stage in stages for _, sensitivity, _ in stage.devices)


def test_wider_devices_have_less_mismatch(tables):
    corner = CORNERS[2]
    assert edge_at(tables, corner, 300).sigma_s < edge_at(tables, corner, 200).sigma_s


# the search

def test_limit_just_past(tables):
    """At exactly the sigma of 2.00 times the base widths the tool takes 2.00; a hair under, 2.01."""
    corners = CORNERS[1:3]
    limit = max(edge_at(tables, corner, 200).sigma_s for corner in corners)
    at = sized(tables, limit, corners)
    assert at.scale == 2.0
    assert at.smaller[0] == 1.99 and at.smaller[1].sigma_s > limit
    under = sized(tables, limit * (1 - 1e-9), corners)
    assert under.scale == 2.01
    assert under.worst.sigma_s <= limit * (1 - 1e-9)


@pytest.mark.parametrize("order", [(1, 4), (4, 1)])
def test_worst_corner_in_both_orders(tables, order):
    """ss -40 C is slower than ff 125 C and so has more mismatch, whichever comes first."""
    corners = tuple(CORNERS[index] for index in order)
    found = sized(tables, 1.5e-12, corners)
    assert found.worst.corner == "ss_cold"
    assert [edge.corner for edge in found.corners] == [corner.name for corner in corners]
    assert found.worst.sigma_s == max(edge.sigma_s for edge in found.corners)


def test_a_corner_worse_at_the_result_joins_the_search(tables):
    """With 800 fF on tt, ss -40 C is the worse at ten times the base widths and tt the worse near 2.5."""
    corners = CORNERS[1::-1]
    loads = {"ss_cold": 100e-15, "tt": 800e-15}
    found = phase.size_phase(1.5e-12, ROUTE_F, *tables, A_VT, corners, loads)
    alone = phase.size_phase(1.5e-12, ROUTE_F, *tables, A_VT, corners[1:], loads)
    assert found.worst.corner == "tt"
    assert found.scale == alone.scale
    assert [edge.corner for edge in found.corners] == ["ss_cold", "tt"]


def test_narrowest_scale_when_the_limit_is_loose(tables):
    found = sized(tables, 1e-9, CORNERS[:1])
    assert found.scale == 0.84
    assert found.smaller is None
    report = "\n".join(phase.report_lines(found))
    assert "the narrowest scale" in report
    assert "A_vt 4.04 mV um (nfet) and 5.81 mV um (pfet)" in report


def test_limit_that_cannot_be_met_names_the_choice(tables):
    with pytest.raises(InputError, match=r"\[size\] phase_skew_sigma_ps = 0.1 cannot be met.*raise \[size\] "
                                         "phase_skew_sigma_ps"):
        sized(tables, 0.1e-12, CORNERS[1:2])


def test_corner_without_a_load_is_refused(tables):
    with pytest.raises(InputError, match="no cload_phase for corner ss_cold"):
        phase.size_phase(1.5e-12, ROUTE_F, *tables, A_VT, CORNERS, {"tt": 1e-13})


# bad tables and limits

def short_table(tmp_path, device, keep):
    """The committed table with only the rows that keep(row) holds."""
    source = DATA / f"mos_{device}.csv"
    lines = source.read_text().splitlines()
    path = tmp_path / source.name
    path.write_text("\n".join(lines[:2] + [line for line in lines[2:] if keep(line.split(","))]) + "\n")
    return size.DeviceTable(path, device)


@pytest.mark.parametrize("keep, message", [
    (lambda cells: cells[3] != "0.15", "no length near 0.15"),
    (lambda cells: not (cells[:2] == ["ss", "125"] and cells[3] == "0.15" and cells[4] == "1.8"),
     "ss 125 C, L = 0.15 um, Vds = 1.8 V: no sweep"),
    (lambda cells: float(cells[5]) <= 1.5 or cells[3] != "0.15", "the sweeps stop under vdd"),
    (lambda cells: float(cells[4]) < 1.35, "the sweeps stop under vdd"),
    (lambda cells: not (cells[:2] == ["tt", "27"] and cells[3] == "0.15" and cells[4] == "0.45"
                        and cells[5] == "0.5"), "Vds = 0.45 V has other gate voltages"),
])
def test_table_that_the_path_cannot_use_is_refused(tmp_path, tables, keep, message):
    nfet = short_table(tmp_path, "nfet_01v8", keep)
    with pytest.raises(InputError, match=message):
        phase.size_phase(1.5e-12, ROUTE_F, nfet, tables[1], A_VT, CORNERS, LOADS)


@pytest.mark.parametrize("old, new, message", [
    ("cload_phase = 100e-15", "cload = 100e-15", "corner tt has no positive params.cload_phase"),
    ("cload_phase = 100e-15", "cload_phase = \"100f\"", "corner tt has no positive params.cload_phase"),
    ("cload_phase = 100e-15", "cload_phase = 0", "corner tt has no positive params.cload_phase"),
    ("[[corner]]", "[[corners]]", "no \\[\\[corner\\]\\] tables"),
])
def test_bad_limits_file_is_refused(tmp_path, old, new, message):
    text = LIMITS.read_text()
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(InputError, match=message):
        phase.read_loads(path)


def test_limits_file_loads():
    assert phase.read_loads(LIMITS) == {corner.name: 100e-15 for corner in CORNERS}


# the command

def run_tool(*arguments):
    return subprocess.run([sys.executable, "-m", "mach_skew", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)


def converter_with(tmp_path, key, value):
    text = CONVERTER.read_text()
    assert len(re.findall(rf"^{key} *=.*$", text, re.MULTILINE)) == 1
    path = tmp_path / "converter.toml"
    path.write_text(re.sub(rf"^{key} *=.*$", f"{key} = {value}", text, flags=re.MULTILINE))
    return path


def test_converter_whose_skew_cannot_be_met_names_the_key(tmp_path):
    out = tmp_path / "pll_params.tcl"
    done = run_tool("size", converter_with(tmp_path, "phase_skew_sigma_ps", "0.05"), "--out", out)
    assert done.returncode == 2
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
    assert "raise [size] phase_skew_sigma_ps" in done.stderr
    assert not out.exists()


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("nfet_01v8,4.03781", "nfet_01v8,four"), "'a_vt_mv_um' is not a number: 'four'"),
    (lambda text: text.replace("nfet_01v8,6.09625", "nfet_01v8,six"), "'a_vt_mv_um' is not a number: 'six'"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("pfet_01v8,")) + "\n",
     "no row for pfet_01v8"),
])
def test_bad_pelgrom_table_stops_the_command(tmp_path, change, message):
    pelgrom = tmp_path / "pelgrom_fit.csv"
    text = (DATA / "pelgrom_fit.csv").read_text()
    pelgrom.write_text(change(text))
    assert pelgrom.read_text() != text
    done = run_tool("size", CONVERTER, "--pelgrom", pelgrom, "--out", tmp_path / "pll_params.tcl")
    assert done.returncode == 2
    assert len(done.stderr.strip().splitlines()) == 1
    assert message in done.stderr


def test_a_table_without_the_short_pfet_fit_misses_the_pelgrom_verdict(tmp_path):
    """The phase path falls back on the long pfet fit, and the verdict says so."""
    lines = (DATA / "pelgrom_fit.csv").read_text().splitlines()
    pelgrom = tmp_path / "pelgrom_fit.csv"
    pelgrom.write_text("\n".join(line for line in lines if not line.startswith("pfet_01v8,5.56041,")) + "\n")
    assert len(pelgrom.read_text().splitlines()) == len(lines) - 1
    done = run_tool("size", CONVERTER, "--pelgrom", pelgrom, "--out", tmp_path / "pll_params.tcl", "--json")
    assert done.returncode == 0, done.stderr
    figures = json.loads(done.stdout)
    (pelgrom_verdict,) = [entry for entry in figures["verdicts"]
                          if entry["item"] == "Pelgrom fit down to the phase path's length"]
    assert not pelgrom_verdict["met"]
    assert pelgrom_verdict["value"].startswith("0.5 um")
    assert figures["phase"]["a_vt_v_um"] == pytest.approx({"nfet": 6.09625e-3, "pfet": 5.81202e-3})


def test_committed_file_holds_the_phase_widths():
    """The retiming and buffer widths of design/pll_params.tcl are one scale on the base."""
    written = read_parameters(PARAMETERS, list(phase.BASE_UM))
    steps = round(written["pg_rt_clk_n_w"] / phase.BASE_UM["pg_rt_clk_n_w"] / phase.SCALE_STEP)
    assert written == phase.widths_at(steps)


# a second simulation

def stage_deck(kit, corner, stage, widths, transition_s, shift_v):
    """The stage twice on one input ramp, the second copy's switching device behind a gate source of shift_v.

    Each copy drives the real devices of the path after it, so that the gates it sees swing as
    they do in the cell. The phase's own load ends the chain.
    """
    sizes = {**phase.FIXED_UM, **widths}

    def device(name, drain, gate, source, model, width, length=0.15):
        area = width * phase.DIFFUSION_UM
        perimeter = 2 * (width + phase.DIFFUSION_UM)
        return (f"x{name} {drain} {gate} {source} {source} sky130_fd_pr__{model} W={width:g} L={length:g} nf=1 "
                f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")

    def inverter(name, source, output, p_name, n_name, length=0.15, p_gate=None, n_gate=None):
        return [device(f"{name}p", output, p_gate or source, "vdd", "pfet_01v8", sizes[p_name], length),
                device(f"{name}n", output, n_gate or source, "0", "nfet_01v8", sizes[n_name], length)]

    start, stop = (VDD, 0.0) if stage.rising else (0.0, VDD)
    lines = [f"{stage.name} of the phase path against the model", spice.corner_header(kit, corner),
             f"Vdd vdd 0 {VDD:g}", f"Vin in 0 pwl(0 {start:g} 100p {start:g} {100e-12 + transition_s:g} {stop:g})"]
    for copy, shift in (("a", 0.0), ("b", shift_v)):
        gate = f"g{copy}"
        if stage.name == "slave inverter":
            # a pfet's threshold rises with its gate raised
            lines.append(f"Vshift{copy} {gate} in {shift:g}")
            lines += inverter(f"slave{copy}", "in", f"out{copy}", "pg_rt_slv_p_w", "pg_rt_slv_n_w", p_gate=gate)
            lines += inverter(f"feedback{copy}", f"out{copy}", f"sf{copy}", "pg_fb_w", "pg_fb_w", sizes["pg_fb_l"])
            lines += inverter(f"first{copy}", f"out{copy}", f"o{copy}", "pg_buf1_p_w", "pg_buf1_n_w")
        else:
            lines.append(f"Vshift{copy} in {gate} {shift:g}")
            lines += inverter(f"first{copy}", "in", f"out{copy}", "pg_buf1_p_w", "pg_buf1_n_w", n_gate=gate)
        lines += inverter(f"second{copy}", f"o{copy}" if stage.name == "slave inverter" else f"out{copy}",
                          f"ph{copy}", "pg_buf2_p_w", "pg_buf2_n_w")
        lines.append(f"Cload{copy} ph{copy} 0 {PHASE_LOAD_F:g}")
    lines += [".tran 0.1p 800p 0 0.2p", ".end"]
    return "\n".join(lines) + "\n"


def crossing(times, volts, rising):
    half = VDD / 2
    index = np.nonzero((volts[:-1] < half) & (volts[1:] >= half) if rising
                       else (volts[:-1] > half) & (volts[1:] <= half))[0]
    assert len(index), "no crossing of half the supply"
    index = index[0]
    return times[index] + (half - volts[index]) / (volts[index + 1] - volts[index]) * (times[index + 1] - times[index])


# The model and ngspice agree within 3 % on the committed widths at ss -40 C. The limits leave room
# for other widths and still fail a model that is off by a factor of 2.
DELAY_TOLERANCE = 0.15
SHIFT_TOLERANCE = 0.25
SHIFT_V = 0.02
INPUT_TRANSITION_S = 90e-12


@pytest.mark.parametrize("name", ["slave inverter", "buffer 1"])
def test_stage_against_ngspice(tmp_path, tables, compare, name):
    """One stage's delay and its shift for a 20 mV higher threshold, model and ngspice, at ss -40 C."""
    written = read_parameters(PARAMETERS, list(phase.BASE_UM))
    stage = next(stage for stage in phase.stages(written, PHASE_LOAD_F, VDD) if stage.name == name)
    switching = next(device for device in stage.devices if device.switching)
    corner = spice.Corner("ss_cold", "ss", -40.0, VDD, "high", "high")

    # model
    source = stage.devices[0].gate
    ramp = phase.ramp(INPUT_TRANSITION_S, VDD, rising=not stage.rising)
    table_drives = drives(tables, corner.process, corner.temp_c)
    edge = phase.integrate(stage, {source: ramp}, table_drives, VDD)
    moved = phase.integrate(stage, {source: ramp}, table_drives, VDD, switching.name, SHIFT_V)
    model_delay = edge.middle_s(VDD) - ramp.middle_s(VDD)
    model_shift = moved.middle_s(VDD) - edge.middle_s(VDD)

    # ngspice
    run = tmp_path / "run"
    (run / "decks").mkdir(parents=True)
    worker = spice.Worker(run, run / "decks")
    raw = worker.simulate("stage", stage_deck(spice.kit_folder(), corner, stage, written, INPUT_TRANSITION_S,
                                              SHIFT_V))
    plot = spice.read_raw(raw)[0]
    times = np.real(spice.trace(plot, "time", raw))
    launch = crossing(times, np.real(spice.trace(plot, "v(in)", raw)), not stage.rising)
    plain, shifted = (crossing(times, np.real(spice.trace(plot, f"v(out{copy})", raw)), stage.rising)
                      for copy in ("a", "b"))
    delay, shift = plain - launch, shifted - plain

    compare(f"{name} delay at ss -40 C, {INPUT_TRANSITION_S * 1e12:g} ps input", f"{model_delay * 1e12:.1f} (model)",
            f"{delay * 1e12:.1f}", "ps", f"within {DELAY_TOLERANCE * 100:g} %")
    compare(f"{name} shift for {switching.name} {SHIFT_V * 1e3:g} mV higher", f"{model_shift * 1e12:.3f} (model)",
            f"{shift * 1e12:.3f}", "ps", f"within {SHIFT_TOLERANCE * 100:g} %")
    assert model_delay == pytest.approx(delay, rel=DELAY_TOLERANCE)
    assert model_shift == pytest.approx(shift, rel=SHIFT_TOLERANCE)
    assert math.isfinite(shift) and shift > 0
