"""Loop synthesis: the review's worked values, the corner pickers, the limits and bad tables."""

import dataclasses
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from mach_skew import loop as phase
from mach_skew import loop_design, tables
from mach_skew.budget import converter_budget
from mach_skew.converter import InputError, load, load_choices

sys.path.insert(0, str(Path(__file__).parent))
import loop_tables  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONVERTER = ROOT / "design" / "converter.toml"
SPEC = ROOT / "signoff" / "pll.limits.toml"
F_VCO = 200e6
HOT = 398.15


def review_loop(icp=20e-6, kvco=200e6, crossover=1e6, margin=60):
    flt = phase.synthesise(icp * kvco / 16, crossover, margin)
    return phase.Loop(icp, kvco, flt, 16, 12.5e6)


def design_from(folder, vco=loop_tables.VCO, choices=None, **noise):
    paths = loop_tables.write_all(folder, vco, **noise)
    converter = load(CONVERTER)
    choices = choices or load_choices(CONVERTER)
    nfet, _, _ = tables.read_sweeps(paths["nfet"], choices.bias_diode_l_um, 0.9)
    gamma_n, _ = tables.read_gamma(paths["noise_nfet"], choices.pump_mirror_l_um)
    gamma_p, _ = tables.read_gamma(paths["noise_pfet"], choices.pump_mirror_l_um)
    return loop_design.design_loop(
        converter, converter_budget(converter), choices, loop_design.read_spec(SPEC),
        tables.read_tuning(paths["tuning"]), tables.read_passives(paths["passives"]), nfet, gamma_n, gamma_p,
        tables.read_vco_noise(paths["vco_noise"]))


# the review's worked values

def test_filter_of_the_first_plan(compare):
    lp = review_loop()
    compare("first-plan filter C1", "21.9 pF (review)", f"{lp.filter.c1 * 1e12:.2f}", "pF", "within 1 %")
    assert lp.filter.c1 == pytest.approx(21.9e-12, rel=0.01)
    assert lp.filter.c2 == pytest.approx(1.7e-12, rel=0.01)
    assert lp.filter.r == pytest.approx(27.1e3, rel=0.01)
    assert phase.crossover(lp) == pytest.approx(1e6, rel=1e-6)
    assert phase.phase_margin(lp) == pytest.approx(60, abs=1e-6)


def test_sampled_margin_of_the_review(compare):
    sampled = phase.sampled_margin(review_loop())
    compare("sampled margin at f_ref/12", "about 56 deg (DR10)", f"{sampled.margin_deg:.2f}", "deg", "within 1 deg")
    assert sampled.margin_deg == pytest.approx(56, abs=1)
    assert sampled.crossover > 1e6


def test_sampled_loop_tends_to_the_continuous_one():
    lp = review_loop()
    for frequency in (1e4, 1e5):
        assert lp.sampled_open_loop(frequency) == pytest.approx(lp.open_loop(frequency), rel=0.02)


def test_resistor_share_of_the_reviews(compare):
    first = review_loop()
    cold = phase.resistor_jitter(first, 300.15, F_VCO) * 1e12
    hot = phase.resistor_jitter(first, HOT, F_VCO) * 1e12
    current = phase.resistor_jitter(review_loop(63e-6, 250e6), HOT, F_VCO) * 1e12
    compare("resistor jitter, 20 uA, 200 MHz/V, 27 C", "4.1 ps (case C1)", f"{cold:.2f}", "ps", "within 3 %")
    compare("resistor jitter, 20 uA, 200 MHz/V, 125 C", "4.7 ps (case C1)", f"{hot:.2f}", "ps", "within 3 %")
    compare("resistor jitter, 63 uA, 250 MHz/V, 125 C", "2.95 ps (revised plan)", f"{current:.2f}", "ps", "within 3 %")
    assert cold == pytest.approx(4.1, rel=0.03)
    assert hot == pytest.approx(4.7, rel=0.03)
    assert current == pytest.approx(2.95, rel=0.03)


def test_resistor_share_ignores_the_crossover():
    slow = phase.resistor_jitter(review_loop(crossover=0.8e6), HOT, F_VCO)
    fast = phase.resistor_jitter(review_loop(crossover=1.25e6), HOT, F_VCO)
    assert slow == pytest.approx(fast, rel=1e-4)


def test_resistor_share_grows_with_root_of_kvco_over_icp():
    low = phase.resistor_jitter(review_loop(60e-6, 200e6), HOT, F_VCO)
    high = phase.resistor_jitter(review_loop(30e-6, 200e6), HOT, F_VCO)
    assert high / low == pytest.approx(math.sqrt(2), rel=1e-4)


def test_ring_share_against_the_first_order_estimate(compare):
    """The architecture's estimate sqrt(pi a / f_c) / (2 pi f0) ignores the type-II loop's peaking."""
    lp = review_loop(63e-6, 250e6, 0.8e6)
    ceiling = phase.ring_ceiling(lp, 4e-12, F_VCO)
    first_order = (4e-12 * 2 * math.pi * F_VCO) ** 2 * 0.8e6 / math.pi
    compare("white FM a for 4 ps at 0.8 MHz", f"{first_order:.2f} Hz (first order)", f"{ceiling:.2f}", "Hz",
            "exact integral; smaller by the loop's peaking")
    assert phase.ring_jitter(lp, ceiling, F_VCO) == pytest.approx(4e-12, rel=1e-6)
    assert 0.6 * first_order < ceiling < first_order


def test_ring_power_of_the_architecture(compare):
    """4 ps at 0.8 MHz and 125 C needs about 0.5 mW within 3 dB of the bound, by the first-order estimate."""
    first_order = (4e-12 * 2 * math.pi * F_VCO) ** 2 * 0.8e6 / math.pi
    power = phase.ring_power(first_order, HOT, F_VCO, 3.0)
    compare("ring power for 4 ps at 0.8 MHz, 3 dB", "about 0.5 mW (architecture)", f"{power * 1e3:.3f}", "mW",
            "within 10 %")
    assert power == pytest.approx(0.5e-3, rel=0.1)
    assert phase.ring_white_fm(power, HOT, F_VCO, 3.0) == pytest.approx(first_order)


def test_period_jitter_of_white_fm():
    assert phase.period_jitter(8.0, 200e6) == pytest.approx(math.sqrt(8.0 / 200e6**3))
    assert phase.period_jitter(8.0, 200e6, 4) == pytest.approx(2 * phase.period_jitter(8.0, 200e6))


def test_control_path_ceiling_keeps_its_share():
    lp = review_loop(63e-6, 250e6)
    ceiling = phase.control_path_ceiling(lp, 3e-12, HOT, F_VCO)
    assert phase.control_path_jitter(lp, ceiling, HOT, F_VCO) == pytest.approx(3e-12, rel=1e-6)
    assert phase.control_path_jitter(lp, 2 * ceiling, HOT, F_VCO) == pytest.approx(3e-12 * math.sqrt(2), rel=1e-6)


def test_pump_noise_in_band_is_n_times_2pi_over_icp():
    lp = review_loop(63e-6, 250e6)
    assert abs(phase.pump_transfer(lp, 1e3)) == pytest.approx(2 * math.pi * 16 / 63e-6, rel=1e-3)


# static error and spur

@pytest.mark.parametrize("up, down, expected_ps", [
    (2.0, 1.0, -200.0),
    (1.0, 2.0, 200.0),
    (1.03, 1.0, -6.0),
    (1.0, 1.03, 6.0),
    (1.0, 1.0, 0.0),
])
def test_static_error_of_unequal_currents(up, down, expected_ps):
    assert phase.static_phase_error(200e-12, up, down) * 1e12 == pytest.approx(expected_ps, abs=1e-9)


@pytest.mark.parametrize("up, down", [(1.03e-6, 1e-6), (1e-6, 1.03e-6)])
def test_locked_pulses_carry_no_net_charge(up, down):
    pulses = phase.pump_pulses(200e-12, up, down)
    assert sum(width * current for _, width, current in pulses) == pytest.approx(0, abs=1e-24)


def test_spur_and_periodic_share(compare):
    compare("spur of 1 ps rms periodic error", "about -61 dBc (architecture)",
            f"{phase.spur_from_periodic(1e-12, F_VCO):.2f}", "dBc", "within 0.5 dB")
    assert phase.spur_from_periodic(1e-12, F_VCO) == pytest.approx(-61, abs=0.5)
    assert phase.periodic_from_spur(-40, F_VCO) * 1e12 == pytest.approx(11.3, abs=0.1)
    assert phase.periodic_from_spur(phase.spur_from_periodic(1e-12, F_VCO), F_VCO) == pytest.approx(1e-12)


def test_ripple_spur_against_a_hand_calculation(compare):
    """The f_ref line of two short pulses is about (2/T) w |integral of t i(t)| for w t << 1.

    The sampled PFD sees a ripple that repeats each reference period as a
    constant error, so the filter's open impedance sets the control ripple.
    """
    lp = review_loop(63e-6, 250e6)
    up, down = 63e-6 * 1.03, 63e-6
    pulses = phase.pump_pulses(200e-12, up, down)
    moment = sum(current * ((start + width) ** 2 - start**2) / 2 for start, width, current in pulses)
    omega = 2 * math.pi * lp.f_ref
    line = 2 * omega * abs(moment) / lp.period
    control = line * abs(lp.impedance(lp.f_ref))
    beta = lp.kvco * control / lp.f_ref
    hand = 20 * math.log10(beta / 2)
    ours = phase.ripple(lp, 200e-12, up, down, F_VCO, 4).spur_dbc
    compare("reference spur from 3 % mismatch", f"{hand:.2f} dBc (hand)", f"{ours:.2f}", "dBc", "within 0.5 dB")
    assert ours == pytest.approx(hand, abs=0.5)


def test_ripple_splits_grid_skew_from_periodic_error():
    lp = review_loop(63e-6, 250e6)
    ripple = phase.ripple(lp, 200e-12, 2 * 63e-6, 63e-6, F_VCO, 4)
    assert ripple.periodic_s > 0 and ripple.grid_skew_s > 0
    assert ripple.spur_dbc < -40


# lock

def test_lock_from_every_start_in_the_reviews_window():
    lp = review_loop(63e-6, 250e6)
    times = []
    for start in (-80e-9, -40e-9, 0.0, 40e-9, 80e-9):
        for preset in (0.1, -0.1):
            run = phase.simulate_lock(lp, F_VCO, 0.9, preset, start, up=63e-6 * 1.03, down=63e-6)
            assert run.settled
            times.append(run.lock_time)
    assert 1.0e-6 < min(times) and max(times) < 3.4e-6


def test_loop_without_its_zero_never_locks():
    lp = review_loop(63e-6, 250e6)
    ringing = dataclasses.replace(lp, filter=phase.Filter(1.0, lp.filter.c1, lp.filter.c2))
    run = phase.simulate_lock(ringing, F_VCO, 0.9, 0.1, 0.0)
    assert not run.settled
    assert run.lock_time == pytest.approx(4.64e-6)


def test_lock_run_counts_errors_from_each_reference_edge():
    lp = review_loop(63e-6, 250e6)
    run = phase.simulate_lock(lp, F_VCO, 0.9, 0.0, 10e-9, horizon_s=1e-6)
    assert run.errors[0] == pytest.approx(-10e-9, abs=0.2e-9)
    assert all(abs(error) < 10.1e-9 for error in run.errors)


def test_start_before_time_zero_is_refused():
    with pytest.raises(phase.LoopError):
        phase.simulate_lock(review_loop(), F_VCO, 0.9, 0.1, -81e-9)


# the corner pickers

@pytest.mark.parametrize("values, greatest, expected", [
    ((1, 3, 2), True, 1),
    ((3, 1, 2), True, 0),
    ((1, 3, 2), False, 0),
    ((3, 1, 2), False, 1),
    ((2, 2, 1), True, 0),
])
def test_pick_in_both_orders(values, greatest, expected):
    items = list(enumerate(values))
    assert loop_design.pick(items, lambda item: item[1], greatest) == items[expected]


def test_ff_hot_with_the_highest_low_end_is_picked(tmp_path):
    vco = dict(loop_tables.VCO, ff_hot=(0.70, 230.0), ff_cold=(0.80, 240.0))
    design = design_from(tmp_path, vco)
    lows = {r.corner.name: r.vco.f_low for r in design.results}
    assert max(lows, key=lows.get) == "ff_hot"
    assert design.picks["highest f_low"] == "ff_hot"


def test_low_end_pick_follows_the_values(tmp_path):
    vco = dict(loop_tables.VCO, ff_hot=(0.82, 230.0), ff_cold=(0.70, 240.0))
    assert design_from(tmp_path, vco).picks["highest f_low"] == "ff_cold"


@pytest.mark.parametrize("cold_kvco, expected", [(400.0, "ss_cold"), (150.0, "ss_hot")])
def test_resistor_rule_picks_the_largest_kvco_t_over_icp(tmp_path, cold_kvco, expected):
    vco = dict(loop_tables.VCO, ss_cold=(1.0, cold_kvco))
    design = design_from(tmp_path, vco)
    ratios = {r.corner.name: r.noise_ratio for r in design.results}
    assert max(ratios, key=ratios.get) == expected
    assert design.rule_corner == expected
    rule = next(r for r in design.results if r.corner.name == expected)
    assert rule.resistor_s == pytest.approx(3e-12, rel=1e-6)


def test_filter_is_centred_on_the_extreme_loop_gains(tmp_path):
    design = design_from(tmp_path)
    gains = [r.loop.icp * r.loop.kvco * r.loop.filter.r for r in design.results]
    crossings = [r.crossover for r in design.results]
    assert math.sqrt(min(crossings) * max(crossings)) == pytest.approx(design.crossover_target, rel=0.05)
    assert max(gains) / min(gains) > 1.2


# limits, each just past

def verdicts_for(capacitance=70e-12, **changes):
    corner = loop_design.Corner("tt", "tt", 27)
    vco = loop_design.VcoPoint(0.9, 200e6, 100e6, 300e6, 100e-6)
    result = loop_design.CornerResult(
        corner=corner, vco=vco, r_factor=1, c_factor=1, bias=1, crossover=1e6, margin_deg=60,
        sampled=phase.Sampled(1.03e6, 56), resistor_s=2e-12, control_ohm=4000, control_ceiling_ohm=5000,
        ring_s=3e-12, pump_s=0.5e-12,
        static_s=-6e-12, ripple=phase.Ripple(-100, 1e-15, 1e-16),
        lock={"above": (2e-6, 0.0, True), "below": (2e-6, 0.0, True)})
    for key, value in changes.items():
        if key == "vco":
            result.vco = dataclasses.replace(vco, **value)
        else:
            setattr(result, key, value)
    converter = load(CONVERTER)
    verdicts = loop_design.judge([result], load_choices(CONVERTER), loop_design.read_spec(SPEC),
                                 converter_budget(converter), converter, capacitance, 2e-15)
    return {verdict.item: verdict.met for verdict in verdicts}


@pytest.mark.parametrize("changes, item, met", [
    ({"crossover": 0.8e6 * (1 - 1e-6)}, "f_c, continuous", False),
    ({"crossover": 0.8e6 * (1 + 1e-6)}, "f_c, continuous", True),
    ({"crossover": 1.25e6 * (1 + 1e-6)}, "f_c, continuous", False),
    ({"crossover": 1.25e6 * (1 - 1e-6)}, "f_c, continuous", True),
    ({"sampled": phase.Sampled(1e6, 44.999)}, "sampled phase margin", False),
    ({"sampled": phase.Sampled(1e6, 45.001)}, "sampled phase margin", True),
    ({"sampled": None}, "sampled phase margin", False),
    ({"resistor_s": 3.0001e-12}, "filter resistor jitter", False),
    ({"resistor_s": 2.9999e-12}, "filter resistor jitter", True),
    ({"vco": {"kvco": 250.001e6}}, "K_vco at the lock point", False),
    ({"vco": {"kvco": 249.999e6}}, "K_vco at the lock point", True),
    ({"vco": {"f_low": 160.001e6}}, "f at 0.4 V (vco_low)", False),
    ({"vco": {"f_high": 239.999e6}}, "f at 1.4 V (vco_high)", False),
    ({"static_s": 60.001e-12}, "static phase error", False),
    ({"static_s": -60.001e-12}, "static phase error", False),
    ({"static_s": -59.999e-12}, "static phase error", True),
    ({"lock": {"above": (4.001e-6, 0.0, True), "below": (1e-6, 0.0, True)}}, "lock time, preset above", False),
    ({"lock": {"above": (3.999e-6, 0.0, False), "below": (1e-6, 0.0, True)}}, "lock time, preset above", True),
    ({"control_ohm": 5000.001}, "control path", False),
    ({"control_ohm": 4999.999}, "control path", True),
    ({"control_ceiling_ohm": 3999.999}, "control path", False),
    ({"ring_s": 4.001e-12}, "ring jitter at the VCO's power", False),
    ({"pump_s": 1.001e-12}, "pump jitter", False),
    ({"capacitance": 90.002e-12}, "C1 + C2 in the MIM area", False),
    ({"capacitance": 89.998e-12}, "C1 + C2 in the MIM area", True),
])
def test_limit_just_past(changes, item, met):
    assert verdicts_for(**changes)[item] is met


def test_clean_corner_meets_everything():
    assert all(verdicts_for().values())


# the tuning curve

def test_lock_point_of_a_parabola():
    tuning = tables.Tuning("tt", "tt", 27, (0.8, 0.9, 1.0, 1.1), (180e6, 200e6, 215e6, 225e6), (1, 1, 1, 1))
    control, kvco = loop_design.lock_point(tuning, 200e6)
    assert control == pytest.approx(0.9)
    assert kvco == pytest.approx(175e6, rel=1e-6)


def test_lock_point_in_the_last_grid_interval():
    controls = (0.5, 0.6, 0.7, 0.8)
    tuning = tables.Tuning("tt", "tt", 27, controls, tuple(100e6 + 200e6 * (v - 0.5) + 100e6 * (v - 0.5) ** 2
                                                         for v in controls), (1, 1, 1, 1))
    control, kvco = loop_design.lock_point(tuning, 159e6)
    exact = 0.5 + (-200 + math.sqrt(200**2 + 4 * 100 * 59)) / 200
    assert control == pytest.approx(exact, rel=1e-9)
    assert kvco == pytest.approx(200e6 + 200e6 * (exact - 0.5), rel=1e-9)


def test_curve_that_never_reaches_the_lock_frequency_is_refused():
    tuning = tables.Tuning("ss_cold", "ss", -40, (0.4, 0.9, 1.4), (50e6, 120e6, 190e6), (1, 1, 1))
    with pytest.raises(InputError, match="never rises through 200 MHz"):
        loop_design.lock_point(tuning, 200e6)


# bad tables and files

GOOD_TUNING = "\n".join([loop_tables.MARK, "corner,process,temp_c,res,cap,vctrl_v,f_mhz,supply_ua,note",
                         "tt,tt,27,nom,nom,0.8,180,50,ok", "tt,tt,27,nom,nom,0.9,200,55,ok",
                         "tt,tt,27,nom,nom,1.0,220,60,ok"])


@pytest.mark.parametrize("text, message", [
    (GOOD_TUNING.replace(loop_tables.MARK, "# tuning table"), "generator"),
    (GOOD_TUNING.replace("f_mhz", "freq"), "no column 'f_mhz'"),
    (GOOD_TUNING.replace(",note", ""), "no column 'note'"),
    (GOOD_TUNING.replace("0.9,200", "0.9,two hundred"), "not a number"),
    (GOOD_TUNING.replace("0.9,200", "0.9,nan"), "not finite"),
    (GOOD_TUNING.replace("1.0,220", "0.9,220"), "listed twice"),
    (GOOD_TUNING.rsplit("\n", 1)[0], "3 needed"),
    (GOOD_TUNING.replace("tt,tt,27,nom,nom,1.0", "tt,ss,27,nom,nom,1.0"), "disagree"),
    (GOOD_TUNING.replace("1.0,220,60,ok", "1.0,220,60"), "fields"),
    (GOOD_TUNING.replace("0.8,180", "0.8,-180"), "no frequency"),
    (GOOD_TUNING.replace("0.9,200,55,ok", "0.9,200,0,ok"), "no frequency or supply"),
    (GOOD_TUNING.replace("0.9,200,55,ok", "0.9,0,55,too_few_edges"), "inside the running range"),
    (GOOD_TUNING.replace("0.8,180,50,ok", "0.8,0,50,stopped"), "2 running points"),
    (GOOD_TUNING.replace("0.9,200", "0.9,230"), "does not rise"),
    (GOOD_TUNING.replace("0.9,200", "0.9,180"), "does not rise"),
    (loop_tables.MARK + "\ncorner,process,temp_c,res,cap,vctrl_v,f_mhz,supply_ua,note", "no rows"),
    ("", "generator"),
])
def test_garbled_tuning_table_is_refused(tmp_path, text, message):
    path = tmp_path / "tuning.csv"
    path.write_text(text)
    with pytest.raises(InputError, match=message):
        tables.read_tuning(path)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(InputError, match="no such file"):
        tables.read_tuning(tmp_path / "absent.csv")


def test_passives_corner_listed_twice_is_refused(tmp_path):
    path = loop_tables.write_passives(tmp_path / "passives.csv")
    path.write_text(path.read_text() + "tt,tt,27,nom,nom,320,2.0,0.1\n")
    with pytest.raises(InputError, match="listed twice"):
        tables.read_passives(path)


def test_tuning_table_without_a_specification_corner_is_refused(tmp_path):
    vco = {name: value for name, value in loop_tables.VCO.items() if name != "ss_hot"}
    with pytest.raises(InputError, match="no corner ss_hot"):
        design_from(tmp_path, vco)


def test_limits_file_without_a_row_is_refused(tmp_path):
    text = SPEC.read_text().replace('name = "lock_time"', 'name = "lock_duration"')
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(InputError, match="no row 'lock_time'"):
        loop_design.read_spec(path)


@pytest.mark.parametrize("old, new, message", [
    ("crossover_window_mhz = [0.8, 1.25]", "crossover_window_mhz = [1.25, 0.8]", "two rising"),
    ("phase_margin_deg = 60", "phase_margin_deg = 90", "under 90"),
    ("lock_start_steps = 32", "lock_start_steps = 1", "from 2 to 1000"),
    ("lock_start_steps = 32", "lock_start_steps = 1001", "from 2 to 1000"),
    ("crossover_divisor = 12.5", "crossover_divisor = 9.99", "at least 10"),
    ("updn_mismatch_pct = 3 ", "updn_mismatch_pct = -1 ", "from 0"),
    ("resistor_ps = 3.0", "resistor_ps = 0", "positive"),
    ("pump_ps = 1.0", "pump_ps = 1.0\nextra = 1", "unknown key 'extra'"),
    ("[noise]", "[noise_shares]", "missing table \\[noise\\]"),
    ("pump_ps = 1.0", "pump_ps = 1.0\nring_excess_db = 3.0", "unknown key 'ring_excess_db'"),
])
def test_bad_loop_choices_are_refused(tmp_path, old, new, message):
    with pytest.raises(InputError, match=message):
        load_choices(converter_with(tmp_path, old, new))


# the command

def run_tool(*arguments, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "mach_skew", *map(str, arguments)], cwd=cwd,
                          capture_output=True, text=True, timeout=600)


def table_arguments(paths):
    return ["--tuning", paths["tuning"], "--passives", paths["passives"], "--nfet", paths["nfet"],
            "--noise-nfet", paths["noise_nfet"], "--noise-pfet", paths["noise_pfet"],
            "--vco-noise", paths["vco_noise"]]


def test_loop_command_prints_every_corner(tmp_path):
    paths = loop_tables.write_all(tmp_path)
    done = run_tool("loop", CONVERTER, *table_arguments(paths))
    assert done.returncode == 0, done.stderr
    for name, _, _ in loop_tables.CORNERS:
        assert f"\n{name} " in done.stdout
    assert "Verdicts:" in done.stdout


def test_loop_command_json(tmp_path):
    paths = loop_tables.write_all(tmp_path)
    done = run_tool("loop", CONVERTER, *table_arguments(paths), "--json")
    assert done.returncode == 0, done.stderr
    figures = json.loads(done.stdout)
    assert set(figures["corners"]) == {name for name, _, _ in loop_tables.CORNERS}
    assert figures["icp_a"] > 0 and figures["r_ohm"] > 0


def test_loop_command_refuses_a_garbled_table_in_one_line(tmp_path):
    paths = loop_tables.write_all(tmp_path)
    paths["passives"].write_text(paths["passives"].read_text().replace("320.0", "many"))
    done = run_tool("loop", CONVERTER, *table_arguments(paths))
    assert done.returncode == 2
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
    assert "not a number" in done.stderr


def test_loop_command_refuses_a_converter_without_loop_choices(tmp_path):
    paths = loop_tables.write_all(tmp_path)
    done = run_tool("loop", ROOT / "tests" / "cases" / "paper_converter.toml", *table_arguments(paths))
    assert done.returncode == 2
    assert "missing table [loop]" in done.stderr


@pytest.mark.parametrize("scale, expected", [(1 + 1e-4, "ss_cold"), (1 - 1e-4, "ss_hot")])
def test_resistor_rule_just_past_a_tie(tmp_path, scale, expected):
    (tmp_path / "reference").mkdir()
    reference = {r.corner.name: r for r in design_from(tmp_path / "reference").results}
    hot, cold = reference["ss_hot"], reference["ss_cold"]
    kvco = hot.noise_ratio * cold.bias / cold.corner.temp_k * scale
    vco = dict(loop_tables.VCO, ss_cold=(1.0, kvco / 1e6))
    (tmp_path / "tied").mkdir()
    assert design_from(tmp_path / "tied", vco).rule_corner == expected


# the committed tables

def test_committed_tables_give_a_loop_at_every_corner():
    done = run_tool("loop", CONVERTER, "--json")
    assert done.returncode == 0, done.stderr
    figures = json.loads(done.stdout)
    spec = loop_design.read_spec(SPEC)
    assert set(figures["corners"]) == {corner.name for corner in spec.corners}
    for corner in figures["corners"].values():
        assert corner["sampled_margin_deg"] is not None
        assert corner["resistor_jitter_s"] > 0 and corner["pump_jitter_s"] > 0


def test_a_vco_of_180_to_250_mhz_per_v_closes_the_loop(tmp_path):
    """The what-if VCO of doc/loop.rst: window, margins, area and the resistor share all met."""
    # the committed noise table belongs to the drawn VCO, so this VCO gets synthetic rows at its own lock points
    tuning = ROOT / "tests" / "cases" / "loop" / "target_vco_tuning.csv"
    paths = {"tuning": tuning,
             "passives": ROOT / "data" / "passives.csv", "nfet": ROOT / "data" / "mos_nfet_01v8.csv",
             "noise_nfet": ROOT / "data" / "mos_noise_nfet_01v8.csv",
             "noise_pfet": ROOT / "data" / "mos_noise_pfet_01v8.csv",
             "vco_noise": loop_tables.write_vco_noise(tmp_path / "vco_noise.csv", tuning=tuning)}
    done = run_tool("loop", CONVERTER, *table_arguments(paths), "--json")
    assert done.returncode == 0, done.stderr
    verdicts = json.loads(done.stdout)["verdicts"]
    for item in ("f_c, continuous", "sampled phase margin", "C1 + C2 in the MIM area", "filter resistor jitter",
                 "lock time, preset above", "lock time, preset below"):
        assert all(v["met"] for v in verdicts if v["item"] == item), item


def test_ripple_against_the_filter_in_the_time_domain(compare):
    """The locked pulses run through the filter in closed form, period after period, with no loop."""
    lp = review_loop(63e-6, 250e6)
    up, down = 2 * 63e-6, 63e-6
    pulses = phase.pump_pulses(200e-12, up, down)
    events = sorted({0.0, lp.period} | {start for start, _, _ in pulses} | {start + width for start, width, _ in pulses})

    def current(time):
        return sum(level for start, width, level in pulses if start <= time < start + width)

    def run_to(state, stop):
        for begin, end in zip(events, events[1:]):
            if begin >= stop:
                break
            state.advance(current(begin), min(end, stop) - begin)
        return state.cycles

    def copy(state):
        twin = phase._State(lp, 0.9, F_VCO, 0.9)
        twin.charge, twin.across, twin.cycles = state.charge, state.across, state.cycles
        return twin

    state = phase._State(lp, 0.9, F_VCO, 0.9)
    for _ in range(200):
        run_to(state, lp.period)
    start = state.cycles
    times = [n / F_VCO for n in range(16)]
    readings = [run_to(copy(state), time) - start for time in times]
    frequency = (run_to(copy(state), lp.period) - start) / lp.period
    deviations = [-(reading - frequency * time) / F_VCO for reading, time in zip(readings, times)]
    means = [sum(deviations[slot::4]) / 4 for slot in range(4)]
    periodic = math.sqrt(sum((value - means[n % 4]) ** 2 for n, value in enumerate(deviations)) / 16)
    centre = sum(means) / 4
    grid = math.sqrt(sum((value - centre) ** 2 for value in means) / 4)

    ours = phase.ripple(lp, 200e-12, up, down, F_VCO, 4)
    compare("periodic error, doubled UP", f"{periodic * 1e15:.3f} fs (time domain)",
            f"{ours.periodic_s * 1e15:.3f}", "fs", "within 0.5 %")
    compare("grid skew, doubled UP", f"{grid * 1e15:.3f} fs (time domain)", f"{ours.grid_skew_s * 1e15:.3f}", "fs",
            "within 1 %")
    assert ours.periodic_s == pytest.approx(periodic, rel=0.005)
    assert ours.grid_skew_s == pytest.approx(grid, rel=0.01)


# choices that clash with the converter or the corners, each just past

def converter_with(tmp_path, old, new):
    text = CONVERTER.read_text()
    assert old in text
    path = tmp_path / "converter.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("lock_start_span_ns = 80 ", "lock_start_span_ns = 80.001 ", "longer than the 80 ns reference period"),
    ("f_ref = 12.5e6", "f_ref = 13e6", "must equal fs"),
    ("reset_pulse_ps = 360 ", "reset_pulse_ps = 20000 ", "quarter of the reference period"),
    ("vdd = 1.8", "vdd = 1.9", "corner tt has 1.8 V"),
    ("lock_preset_mv = 100 ", "lock_preset_mv = 820 ", "leaves the rails"),
    ("slices = 4", "slices = 32", "whole number of times"),
])
def test_choices_that_clash_are_refused(tmp_path, old, new, message):
    path = converter_with(tmp_path, old, new)
    paths = loop_tables.write_all(tmp_path)
    done = run_tool("loop", path, *table_arguments(paths))
    assert done.returncode == 2, done.stdout[-500:]
    assert len(done.stderr.strip().splitlines()) == 1
    assert message in done.stderr


def test_span_of_exactly_one_period_is_taken(tmp_path):
    paths = loop_tables.write_all(tmp_path)
    done = run_tool("loop", CONVERTER, *table_arguments(paths))
    assert done.returncode == 0, done.stderr


def test_noise_table_far_from_the_pump_length_is_refused(tmp_path):
    paths = loop_tables.write_all(tmp_path)
    text = paths["noise_nfet"].read_text().replace(",2,1.0,0.9,", ",2,4.0,0.9,")
    paths["noise_nfet"].write_text(text)
    done = run_tool("loop", CONVERTER, *table_arguments(paths))
    assert done.returncode == 2
    assert "no length near 1" in done.stderr


def test_non_positive_noise_factor_is_refused(tmp_path):
    path = loop_tables.write_noise(tmp_path / "noise.csv", gamma=0.0)
    with pytest.raises(InputError, match="not positive"):
        tables.read_gamma(path, 1.0)


def test_pick_refuses_a_figure_that_is_not_a_number():
    with pytest.raises(InputError, match="not a finite number"):
        loop_design.pick([math.nan, 1.0, 3.0], lambda value: value)


def test_limits_file_with_a_row_twice_is_refused(tmp_path):
    text = SPEC.read_text()
    start = text.index('[[spec]]\nname = "lock_time"')
    block = text[start:text.index("[[spec]]", start + 1)]
    path = tmp_path / "limits.toml"
    path.write_text(text + "\n" + block)
    with pytest.raises(InputError, match="listed twice"):
        loop_design.read_spec(path)


def test_json_has_no_infinity_without_mismatch(tmp_path):
    path = converter_with(tmp_path, "updn_mismatch_pct = 3 ", "updn_mismatch_pct = 0 ")
    paths = loop_tables.write_all(tmp_path)
    done = run_tool("loop", path, *table_arguments(paths), "--json")
    assert done.returncode == 0, done.stderr
    assert "Infinity" not in done.stdout
    json.loads(done.stdout)


def test_faster_reference_shortens_the_period_under_the_sweep(tmp_path):
    text = CONVERTER.read_text().replace("fs = 200e6", "fs = 208e6").replace("f_ref = 12.5e6", "f_ref = 13e6")
    path = tmp_path / "converter.toml"
    path.write_text(text)
    paths = loop_tables.write_all(tmp_path)
    done = run_tool("loop", path, *table_arguments(paths))
    assert done.returncode == 2
    assert "longer than the 76.9231 ns reference period" in done.stderr


# the VCO noise table

def vco_noise_text(tmp_path):
    return loop_tables.write_vco_noise(tmp_path / "vco_noise.csv").read_text()


@pytest.mark.parametrize("old, new, message", [
    (",3000.0,", ",three thousand,", "'control_ohm' is not a number"),
    (",3000.0,", ",inf,", "'control_ohm' is not finite"),
    (",3000.0,", ",nan,", "'control_ohm' is not finite"),
    (",3000.0,", ",-3000.0,", "corner tt has a 'control_ohm' that is not positive"),
    (",3000.0,", ",0.0,", "corner tt has a 'control_ohm' that is not positive"),
    ("0.0012,3000.0", "-0.0012,3000.0", "'control_g_s' that is not positive"),
    (",170,1.7e-23,94", ",-170,1.7e-23,94", "'stage_ua' that is not positive"),
    ("170,1.7e-23,94", "170,-1.7e-23,94", "'stage_a2_per_hz' that is not positive"),
    (",3.0\nss_cold", ",nan\nss_cold", "'ring_excess_db' is not finite"),
    ("ring_excess_db", "excess_db", "no column 'ring_excess_db'"),
    (loop_tables.MARK, "# the VCO's noise", "generator"),
    (",3.0\nss_cold", ",3.0,1\nss_cold", "fields"),
])
def test_garbled_vco_noise_table_is_refused(tmp_path, old, new, message):
    text = vco_noise_text(tmp_path)
    assert old in text
    path = tmp_path / "garbled.csv"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(InputError, match=message) as caught:
        tables.read_vco_noise(path)
    assert "\n" not in str(caught.value)


def test_a_negative_ring_excess_is_a_measurement(tmp_path):
    """A dB ratio may be negative; the loop takes it as it stands."""
    path = loop_tables.write_vco_noise(tmp_path / "vco_noise.csv", excess_db=dict(loop_tables.RING_EXCESS_DB, tt=-0.5))
    assert tables.read_vco_noise(path)["tt"].ring_excess_db == -0.5


def test_vco_noise_corner_listed_twice_is_refused(tmp_path):
    text = vco_noise_text(tmp_path)
    path = tmp_path / "twice.csv"
    path.write_text(text + text.splitlines()[2] + "\n")
    with pytest.raises(InputError, match="corner tt is listed twice"):
        tables.read_vco_noise(path)


def test_missing_vco_noise_table_is_refused_by_the_command(tmp_path):
    paths = loop_tables.write_all(tmp_path)
    paths["vco_noise"] = tmp_path / "absent.csv"
    done = run_tool("loop", CONVERTER, *table_arguments(paths))
    assert done.returncode == 2 and done.stdout == ""
    assert done.stderr.strip() == f"mach-skew: {tmp_path / 'absent.csv'}: no such file"


def test_vco_noise_table_without_a_specification_corner_is_refused(tmp_path):
    control = {name: ohm for name, ohm in loop_tables.CONTROL_OHM.items() if name != "ff_cold"}
    with pytest.raises(InputError, match="the VCO noise table has no corner ff_cold"):
        design_from(tmp_path, control_ohm=control)


def test_vco_noise_table_of_another_temperature_is_refused(tmp_path):
    paths = loop_tables.write_all(tmp_path)
    paths["vco_noise"].write_text(paths["vco_noise"].read_text().replace("ss_hot,ss,125,", "ss_hot,ss,100,"))
    done = run_tool("loop", CONVERTER, *table_arguments(paths))
    assert done.returncode == 2
    assert "the VCO noise table's corner ss_hot is ss 100 C" in done.stderr


# the loop's use of the VCO noise table

@pytest.fixture(scope="module")
def reference_design(tmp_path_factory):
    return design_from(tmp_path_factory.mktemp("reference"))


def ceilings(design):
    return {r.corner.name: r.control_ceiling_ohm for r in design.results}


@pytest.mark.parametrize("corner", ["ss_cold", "ff_hot"])
@pytest.mark.parametrize("scale, met", [(1 + 1e-6, False), (1 - 1e-6, True)])
def test_control_path_just_past_its_ceiling(tmp_path, reference_design, corner, scale, met):
    ceiling = ceilings(reference_design)[corner]
    design = design_from(tmp_path, control_ohm=dict(loop_tables.CONTROL_OHM, **{corner: ceiling * scale}))
    assert ceilings(design)[corner] == pytest.approx(ceiling, rel=1e-9)
    verdicts = {v.corner: v for v in design.verdicts if v.item == "control path"}
    assert set(verdicts) == {name for name, _, _ in loop_tables.CORNERS}
    assert verdicts[corner].met is met
    assert verdicts[corner].value == f"{ceiling * scale / 1e3:.2f} kOhm"
    assert all(v.met for name, v in verdicts.items() if name != corner)


@pytest.mark.parametrize("loud, quiet", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_least_control_path_margin_in_both_orders(tmp_path, reference_design, loud, quiet):
    limits = ceilings(reference_design)
    control = {name: 0.1 * limit for name, limit in limits.items()}
    control[loud], control[quiet] = 0.6 * limits[loud], 0.5 * limits[quiet]
    design = design_from(tmp_path, control_ohm=control)
    assert design.picks["least control-path margin"] == loud
    assert "control path: " in "\n".join(loop_design.report_lines(design, ("converter", "tuning")))


@pytest.mark.parametrize("noisy", ["ss_hot", "ff_cold"])
def test_ring_takes_each_corner_own_excess(tmp_path, reference_design, noisy):
    design = design_from(tmp_path, excess_db=dict(loop_tables.RING_EXCESS_DB, **{noisy: 13.0}))
    before = {r.corner.name: r.ring_s for r in reference_design.results}
    for result in design.results:
        factor = math.sqrt(10) if result.corner.name == noisy else 1.0
        assert result.ring_s == pytest.approx(before[result.corner.name] * factor, rel=1e-6), result.corner.name
    # ten times the power at one corner outweighs any spread of the ceilings
    assert design.picks["most ring power"] == noisy
    loud = next(r for r in design.results if r.corner.name == noisy)
    power = phase.ring_power(loud.ring_white_fm_max, loud.corner.temp_k, F_VCO, 13.0)
    assert design.ring_power_w == pytest.approx(power, rel=1e-9)


def test_loop_command_prints_the_control_path(tmp_path):
    paths = loop_tables.write_all(tmp_path)
    done = run_tool("loop", CONVERTER, *table_arguments(paths))
    assert done.returncode == 0, done.stderr
    rows = [line for line in done.stdout.splitlines() if " control path " in f" {line} " and line.startswith("met")]
    assert len(rows) == len(loop_tables.CORNERS)
    assert "3.00 kOhm" in next(row for row in rows if " tt " in row)

    done = run_tool("loop", CONVERTER, *table_arguments(paths), "--json")
    figures = json.loads(done.stdout)
    assert figures["corners"]["tt"]["control_path_ohm"] == 3000.0
    assert figures["corners"]["tt"]["ring_excess_db"] == 3.0
    verdicts = [v for v in figures["verdicts"] if v["item"] == "control path"]
    assert [v["corner"] for v in verdicts] == [name for name, _, _ in loop_tables.CORNERS]
    assert all(v["met"] for v in verdicts)


@pytest.mark.parametrize("column, change, taken", [
    ("vctrl_v", 0.0049, True), ("vctrl_v", 0.0051, False), ("vctrl_v", -0.0049, True), ("vctrl_v", -0.0051, False),
    ("supply_ua", 1.0199, True), ("supply_ua", 1.0201, False), ("supply_ua", 0.9801, True),
    ("supply_ua", 0.9799, False),
])
def test_noise_table_from_another_lock_point_is_refused(tmp_path, column, change, taken):
    """The tt row moved just inside or just past 5 mV of vctrl or 2 % of supply from the tuning table's lock."""
    paths = loop_tables.write_all(tmp_path)
    lines = paths["vco_noise"].read_text().splitlines()
    header = lines[1].split(",")
    index = header.index(column)
    for number, line in enumerate(lines[2:], start=2):
        cells = line.split(",")
        if cells[0] == "tt":
            value = float(cells[index])
            cells[index] = repr(value + change if column == "vctrl_v" else value * change)
            lines[number] = ",".join(cells)
    paths["vco_noise"].write_text("\n".join(lines) + "\n")
    done = run_tool("loop", CONVERTER, *table_arguments(paths))
    if taken:
        assert done.returncode == 0, done.stderr
    else:
        assert done.returncode == 2
        assert "the VCO noise table's corner tt was made at" in done.stderr and len(done.stderr.splitlines()) == 1


@pytest.mark.parametrize("command, option, table, message", [
    ("loop", "--nfet", "mos_pfet_01v8.csv", "a table of pfet_01v8, read here for nfet_01v8"),
    ("loop", "--noise-nfet", "mos_noise_pfet_01v8.csv", "a table of pfet_01v8, read here for nfet_01v8"),
    ("loop", "--noise-pfet", "mos_noise_nfet_01v8.csv", "a table of nfet_01v8, read here for pfet_01v8"),
    ("size", "--pfet", "mos_nfet_01v8.csv", "a table of nfet_01v8, read here for pfet_01v8"),
    ("size", "--nfet", "mos_pfet_01v8.csv", "a table of pfet_01v8, read here for nfet_01v8"),
])
def test_a_table_of_the_other_device_is_refused(tmp_path, command, option, table, message):
    out = ["--out", tmp_path / "pll_params.tcl"] if command == "size" else []
    done = run_tool(command, CONVERTER, option, ROOT / "data" / table, *out)
    assert done.returncode == 2
    assert message in done.stderr and len(done.stderr.splitlines()) == 1
    assert not (tmp_path / "pll_params.tcl").exists()
