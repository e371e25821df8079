"""The loop model of mach_skew/loop.py against ngspice XSPICE loops and a .noise run."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from mach_skew import loop

sys.path.insert(0, str(Path(__file__).parent))
import xspice_loop as xspice  # noqa: E402

DIVIDE = 16
F_REF = 12.5e6
HOT_K = 398.15

# Every allowance below is well inside a factor of 2 of the figure it checks.
CROSSOVER_TOLERANCE = 0.10
MARGIN_TOLERANCE_DEG = 5.0
LOCK_TOLERANCE = 0.15
LOCK_FLOOR_S = 0.3e-6
ERROR_SEQUENCE_TOLERANCE = 0.05
JITTER_TOLERANCE = 0.20
RESISTOR_TOLERANCE = 0.10

# lock runs
PRESET_V = 0.1
START_S = 40e-9
HORIZON_S = 4.64e-6
COMPARED_S = 1e-6

# reference phase modulation: 200 ps steps, 4 us to settle, 100 periods fitted
MODULATION_S = 200e-12
SETTLE_S = 4e-6
FITTED_PERIODS = 100
MODULATION_HARMONICS = (6, 8, 10, 12, 14, 16)

# VCO noise: Gaussian steps of 0.3 mV rms held for 1 ns. trrandom is used
# rather than trnoise because ngspice fills trnoise's pool from its process
# id, so no seed option repeats a trnoise run; trrandom follows .options seed.
NOISE_RMS_V = 0.3e-3
NOISE_STEP_S = 1e-9
FREE_RUN_S = 20e-6
NOISY_RUN_S = 82e-6
NOISY_SETTLE_S = 2e-6
SEED = 1


def synthesised(icp, kvco, kvco_scale=1.0):
    flt = loop.synthesise(icp * kvco / DIVIDE, 1e6, 60)
    return loop.Loop(icp, kvco * kvco_scale, flt, DIVIDE, F_REF)


FIRST_PLAN = synthesised(20e-6, 200e6)
CURRENT = synthesised(63e-6, 250e6)
# the same filter at a corner's K_vco, away from the synthesis targets
OFF_CENTRE = synthesised(63e-6, 250e6, 1.5)

CURRENT_LOOPS = [
    pytest.param(CURRENT, id="current"),
    pytest.param(OFF_CENTRE, id="current-at-1.5-kvco"),
]
LOOPS = [pytest.param(FIRST_PLAN, id="first-plan")] + CURRENT_LOOPS


def name_of(lp):
    return {FIRST_PLAN: "first plan", CURRENT: "current loop", OFF_CENTRE: "current loop at 1.5 K_vco"}[lp]


def verdict(difference, allowed, unit=""):
    inside = abs(difference) <= allowed
    # rounding noise of equal figures prints as zero
    difference = 0.0 if abs(difference) < 1e-9 * allowed else difference
    return f"{difference:+.3g}{unit}, {'within' if inside else 'outside'} {allowed:g}{unit}"


def relative(other, ours):
    return other / ours - 1


# white FM of the noisy d_osc

def white_fm(kvco):
    """a in Hz of d_osc with held Gaussian noise on its control.

    d_osc reads its control once a half-cycle and sets that half-cycle's
    length from the reading. With a noise step shorter than the half-period
    every reading is a fresh value, so half-cycles of 1 / (2 (f0 + K v)) give
    white FM with a = K^2 sigma^2 / (2 f0), whatever the step. (An integrating
    VCO would see K^2 sigma^2 times the step instead.)
    """
    return kvco**2 * NOISE_RMS_V**2 / (2 * xspice.F_VCO)


def noise_source():
    return f"trrandom(2 {NOISE_STEP_S:g} 0 {NOISE_RMS_V:g} 0)"


# phase-domain .ac

def test_s_xfer_works_in_radians_per_second(tmp_path):
    deck = """s_xfer integrator units
vin in 0 dc 0 ac 1
aint in out integrator
.model integrator s_xfer(num_coeff=[1] den_coeff=[1 0])
rload out 0 1e12
.control
ac dec 1 1 10
wrdata open_loop.txt v(out)
.endc
.end
"""
    xspice.ngspice(tmp_path, deck)
    frequencies, gains = xspice.read_ac(tmp_path / "open_loop.txt")
    assert np.abs(gains) == pytest.approx(1 / (2 * math.pi * frequencies), rel=1e-6), (
        f"|1/s| of {np.abs(gains)} at {frequencies} Hz")


@pytest.mark.parametrize("lp", LOOPS)
def test_open_loop_ac_against_crossover_and_margin(lp, tmp_path, compare):
    deck = xspice.render("open_loop.sp", start=1e4, stop=1e8, **xspice.phase_model(lp))
    xspice.ngspice(tmp_path, deck)
    frequencies, gains = xspice.read_ac(tmp_path / "open_loop.txt")
    crossover, margin = xspice.unity_crossing(frequencies, gains)

    expected_crossover = loop.crossover(lp)
    expected_margin = loop.phase_margin(lp)
    crossover_error = relative(crossover, expected_crossover)
    margin_error = margin - expected_margin
    compare(f"crossover, {name_of(lp)}, .ac", f"{crossover / 1e6:.4f}", f"{expected_crossover / 1e6:.4f}", "MHz",
            verdict(100 * crossover_error, 100 * CROSSOVER_TOLERANCE, " %"))
    compare(f"phase margin, {name_of(lp)}, .ac", f"{margin:.2f}", f"{expected_margin:.2f}", "deg",
            verdict(margin_error, MARGIN_TOLERANCE_DEG, " deg"))
    assert abs(crossover_error) <= CROSSOVER_TOLERANCE, (
        f".ac crossover {crossover / 1e6:.4f} MHz against {expected_crossover / 1e6:.4f} MHz")
    assert abs(margin_error) <= MARGIN_TOLERANCE_DEG, f".ac margin {margin:.2f} against {expected_margin:.2f} deg"


# lock transient

LOCK_CASES = [
    pytest.param(lp, preset, start, id=f"{label}-{'up' if preset > 0 else 'down'}-start{start * 1e9:+.0f}ns")
    for lp, label in ((CURRENT, "current"), (OFF_CENTRE, "current-at-1.5-kvco"))
    for preset in (PRESET_V, -PRESET_V)
    for start in (-START_S, START_S)
]


@pytest.mark.parametrize("lp, preset, start", LOCK_CASES)
def test_lock_time_against_the_event_model(lp, preset, start, tmp_path, compare):
    first = lp.period + start
    ref_edges = first + lp.period * np.arange(int((HORIZON_S - first) / lp.period) + 1)
    edges = xspice.run_loop(tmp_path, lp, ref_edges, preset, HORIZON_S)
    ref = edges["ref"]
    assert len(ref) == len(ref_edges) and np.allclose(ref, ref_edges, rtol=0, atol=1e-15), (
        "the deck's reference edges are not the ones written for it")
    errors = xspice.phase_errors(ref, edges["fb"])
    assert len(errors) >= len(ref) - 2, f"only {len(errors)} phase errors from {len(ref)} reference edges"
    deck_lock, deck_settled = xspice.lock_time(ref, errors, HORIZON_S)

    model = loop.simulate_lock(lp, xspice.F_VCO, xspice.V_LOCK, preset, start, horizon_s=HORIZON_S)
    allowed = max(LOCK_TOLERANCE * model.lock_time, LOCK_FLOOR_S)
    assert allowed < model.lock_time / 2, "the lock allowance would pass a factor of 2"
    case = f"{name_of(lp)}, {preset * 1e3:+.0f} mV, start {start * 1e9:+.0f} ns"
    compare(f"lock time, {case}", f"{deck_lock * 1e6:.2f}", f"{model.lock_time * 1e6:.2f}", "us",
            verdict(deck_lock * 1e6 - model.lock_time * 1e6, allowed * 1e6, " us"))

    # per-edge errors over the first microsecond
    count = int(np.sum(ref < COMPARED_S))
    ours = np.array(model.errors[:count])
    assert len(ours) == count and len(errors) >= count, "too few errors in the first microsecond"
    assert np.allclose(ref[:count], model.ref_edges[:count], rtol=0, atol=1e-15)
    difference = np.sqrt(np.mean((errors[:count] - ours) ** 2))
    scale = np.sqrt(np.mean(ours**2))
    compare(f"per-edge error over 1 us, rms, {case}", f"{np.sqrt(np.mean(errors[:count] ** 2)) * 1e12:.0f}",
            f"{scale * 1e12:.0f}", "ps",
            f"rms difference {difference * 1e12:.1f} ps, "
            + verdict(100 * difference / scale, 100 * ERROR_SEQUENCE_TOLERANCE, " %"))

    assert deck_settled == model.settled, f"XSPICE settled: {deck_settled}, model settled: {model.settled}"
    assert abs(deck_lock - model.lock_time) <= allowed, (
        f"lock time {deck_lock * 1e6:.2f} us against {model.lock_time * 1e6:.2f} us")
    assert difference <= ERROR_SEQUENCE_TOLERANCE * scale, (
        f"per-edge errors differ by {difference * 1e12:.1f} ps rms against {scale * 1e12:.0f} ps")


# sampled margin from a phase-modulated reference

def measured_open_loop(folder, lp, frequency):
    """G at one frequency from the reference phase and the phase error at each reference edge."""
    periods = int(round((SETTLE_S + FITTED_PERIODS * lp.period) / lp.period)) + 2
    index = np.arange(1, periods + 1)
    ref_edges = index * lp.period + MODULATION_S * np.sin(2 * math.pi * frequency * index * lp.period)
    horizon = ref_edges[-1] + lp.period / 2
    edges = xspice.run_loop(folder, lp, ref_edges, 0.0, horizon)
    ref = edges["ref"]
    errors = xspice.phase_errors(ref, edges["fb"])
    nominal = np.round(ref[:len(errors)] / lp.period) * lp.period
    fitted = (nominal >= SETTLE_S) & (nominal < SETTLE_S + FITTED_PERIODS * lp.period - lp.period / 2)
    if np.sum(fitted) != FITTED_PERIODS:
        raise xspice.OutputError(f"{np.sum(fitted)} reference edges in the fitted window, expected {FITTED_PERIODS}")
    reference = xspice.sinusoid(nominal[fitted], ref[:len(errors)][fitted] - nominal[fitted], frequency)
    error = xspice.sinusoid(nominal[fitted], errors[fitted], frequency)
    # fb - ref = -ref / (1 + G)
    return -reference / error - 1


@pytest.mark.parametrize("lp", CURRENT_LOOPS)
def test_sampled_margin_from_reference_modulation(lp, tmp_path, compare):
    frequencies = np.array(MODULATION_HARMONICS) * F_REF / FITTED_PERIODS
    gains = np.array([measured_open_loop(tmp_path / f"modulation_{k}", lp, frequency)
                      for k, frequency in zip(MODULATION_HARMONICS, frequencies)])
    crossover, margin = xspice.unity_crossing(frequencies, gains)

    expected = loop.sampled_margin(lp)
    assert expected is not None, "loop.py finds no sampled crossover"
    crossover_error = relative(crossover, expected.crossover)
    margin_error = margin - expected.margin_deg
    compare(f"sampled crossover, {name_of(lp)}, modulated reference", f"{crossover / 1e6:.4f}",
            f"{expected.crossover / 1e6:.4f}", "MHz", verdict(100 * crossover_error, 100 * CROSSOVER_TOLERANCE, " %"))
    compare(f"sampled margin, {name_of(lp)}, modulated reference", f"{margin:.2f}", f"{expected.margin_deg:.2f}",
            "deg", verdict(margin_error, MARGIN_TOLERANCE_DEG, " deg"))
    assert abs(crossover_error) <= CROSSOVER_TOLERANCE, (
        f"sampled crossover {crossover / 1e6:.4f} MHz against {expected.crossover / 1e6:.4f} MHz")
    assert abs(margin_error) <= MARGIN_TOLERANCE_DEG, (
        f"sampled margin {margin:.2f} against {expected.margin_deg:.2f} deg")


# jitter of a noisy d_osc

def test_free_running_vco_noise_is_the_expected_white_fm(tmp_path, compare):
    deck = xspice.render("free_vco.sp", v_lock=xspice.V_LOCK, noise=noise_source(), seed=SEED,
                         horizon=FREE_RUN_S, **xspice.vco_table(CURRENT.kvco))
    xspice.ngspice(tmp_path, deck)
    periods = np.diff(xspice.rising_edges(tmp_path / "vco_edges.txt"))
    quarters = np.diff(xspice.rising_edges(tmp_path / "quarter_edges.txt"))
    assert len(periods) > 0.95 * FREE_RUN_S * xspice.F_VCO, f"only {len(periods)} VCO periods"
    assert len(quarters) > 0.95 * FREE_RUN_S * xspice.F_VCO / 4, f"only {len(quarters)} periods of the divide-by-4"

    white = white_fm(CURRENT.kvco)
    for label, measured, cycles in (("VCO period", periods.std(), 1), ("divide-by-4 period", quarters.std(), 4)):
        expected = loop.period_jitter(white, xspice.F_VCO, cycles)
        error = relative(measured, expected)
        compare(f"{label} jitter, free-running d_osc, a = {white:.1f} Hz", f"{measured * 1e12:.3f}",
                f"{expected * 1e12:.3f}", "ps", verdict(100 * error, 100 * JITTER_TOLERANCE, " %"))
        assert abs(error) <= JITTER_TOLERANCE, (
            f"free-running {label} jitter {measured * 1e12:.3f} ps against {expected * 1e12:.3f} ps")


@pytest.mark.parametrize("lp", CURRENT_LOOPS)
def test_jitter_of_the_noisy_loop(lp, tmp_path, compare):
    ref_edges = lp.period * np.arange(1, int(NOISY_RUN_S / lp.period) + 1)
    edges = xspice.run_loop(tmp_path, lp, ref_edges, 0.0, NOISY_RUN_S, noise=noise_source(), seed=SEED)
    vco = edges["vco"][edges["vco"] > NOISY_SETTLE_S]
    quarter = edges["quarter"][edges["quarter"] > NOISY_SETTLE_S]
    cycle = np.round((vco - lp.period) * xspice.F_VCO)
    assert len(vco) > 0.95 * (NOISY_RUN_S - NOISY_SETTLE_S) * xspice.F_VCO, f"only {len(vco)} VCO edges"
    assert np.all(np.diff(cycle) == 1), "the VCO slipped or lost an edge against the reference grid"
    deviation = vco - lp.period - cycle / xspice.F_VCO

    white = white_fm(lp.kvco)
    figures = (
        ("absolute jitter", deviation.std(), loop.ring_jitter(lp, white, xspice.F_VCO)),
        ("VCO period jitter", np.diff(vco).std(), loop.period_jitter(white, xspice.F_VCO, 1)),
        ("divide-by-4 period jitter", np.diff(quarter).std(), loop.period_jitter(white, xspice.F_VCO, 4)),
    )
    for label, measured, expected in figures:
        error = relative(measured, expected)
        compare(f"{label}, {name_of(lp)}, noisy d_osc, a = {white:.1f} Hz", f"{measured * 1e12:.3f}",
                f"{expected * 1e12:.3f}", "ps", verdict(100 * error, 100 * JITTER_TOLERANCE, " %"))
    for label, measured, expected in figures:
        assert abs(relative(measured, expected)) <= JITTER_TOLERANCE, (
            f"{label} {measured * 1e12:.3f} ps against {expected * 1e12:.3f} ps")


# resistor noise at 125 C

@pytest.mark.parametrize("lp", LOOPS)
def test_resistor_jitter_from_a_noise_run(lp, tmp_path, compare):
    deck = xspice.render("resistor_noise.sp", start=10, stop=1e11, **xspice.phase_model(lp))
    output = xspice.ngspice(tmp_path, deck)
    total = xspice.printed(output, "onoise_total")
    resistor = xspice.printed(output, "onoise_total_r1")
    dc_path = xspice.printed(output, "onoise_total_rdc")

    # everything but r1 and the DC path is noiseless, and the DC path adds nothing measurable
    assert dc_path**2 < 1e-6 * total**2, f"the DC path adds {dc_path**2 / total**2:.2e} of the variance"
    assert total**2 == pytest.approx(resistor**2 + dc_path**2, rel=1e-6), "a noise source besides r1 and rdc"

    jitter = total / (2 * math.pi * xspice.F_VCO)
    expected = loop.resistor_jitter(lp, HOT_K, xspice.F_VCO)
    error = relative(jitter, expected)
    compare(f"resistor jitter at 125 C, {name_of(lp)}, .noise", f"{jitter * 1e12:.3f}", f"{expected * 1e12:.3f}",
            "ps", verdict(100 * error, 100 * RESISTOR_TOLERANCE, " %"))
    assert abs(error) <= RESISTOR_TOLERANCE, f".noise gives {jitter * 1e12:.3f} ps against {expected * 1e12:.3f} ps"


# the readers refuse what they cannot use

def test_missing_event_listing_is_refused(tmp_path):
    with pytest.raises(xspice.OutputError, match="no event listing"):
        xspice.rising_edges(tmp_path / "fb_edges.txt")


@pytest.mark.parametrize("text, message", [
    ("\n**** Results Data ****\n\nTime or Step\nfb\n\n\n", "no events"),
    ("fb\n\n\n0.0 0s\n1e-9 1q\n", "unknown state"),
    ("fb\n\n\n0.0 0s\n2e-9 1s\n3e-9 0s\n1e-9 1s\n", "do not increase"),
], ids=["empty", "unknown-state", "time-running-back"])
def test_garbled_event_listing_is_refused(tmp_path, text, message):
    path = tmp_path / "fb_edges.txt"
    path.write_text(text)
    with pytest.raises(xspice.OutputError, match=message):
        xspice.rising_edges(path)


@pytest.mark.parametrize("text", ["", "1e4 0.5\n1e5 0.2\n", "1e4 1 0\nnot a number\n"],
                         ids=["empty", "two-columns", "not-a-number"])
def test_garbled_ac_data_is_refused(tmp_path, text):
    path = tmp_path / "open_loop.txt"
    path.write_text(text)
    with pytest.raises(xspice.OutputError):
        xspice.read_ac(path)


def test_ac_data_without_a_crossing_is_refused():
    frequencies = np.array([1e5, 1e6, 1e7])
    with pytest.raises(xspice.OutputError, match="0 times"):
        xspice.unity_crossing(frequencies, np.array([10, 5, 2], dtype=complex))
    with pytest.raises(xspice.OutputError, match="0 times"):
        xspice.unity_crossing(frequencies, np.array([0.9, 0.5, 0.2], dtype=complex))


def test_missing_noise_figure_is_refused():
    with pytest.raises(xspice.OutputError, match="printed 0 times"):
        xspice.printed("onoise_total = 3.7e-03\n", "onoise_total_r1")
    with pytest.raises(xspice.OutputError, match="not a number"):
        xspice.printed("onoise_total = nan(ind)x\n", "onoise_total")


def test_misspelt_model_parameter_fails_the_run(tmp_path):
    deck = """misspelt parameter
vc control 0 0.9
avco control vco oscillator
.model oscillator d_osc(cntl_arr=[0.4 1.4] freq_array=[100e6 300e6])
.control
tran 1n 10n
eprint vco > vco_edges.txt
.endc
.end
"""
    with pytest.raises(xspice.OutputError, match="unrecognized"):
        xspice.ngspice(tmp_path, deck)


# the error and stop rules on made-up edges

@pytest.mark.parametrize("fb, expected", [
    ([90e-9, 115e-9], -10e-9),
    ([85e-9, 105e-9], 5e-9),
])
def test_error_takes_the_nearer_fb_edge_in_both_orders(fb, expected):
    errors = xspice.phase_errors(np.array([100e-9]), np.array(fb))
    assert errors == pytest.approx([expected], abs=1e-15)


def test_error_waits_for_an_fb_edge_after_the_reference():
    assert len(xspice.phase_errors(np.array([100e-9]), np.array([90e-9]))) == 0


@pytest.mark.parametrize("error_ps, spread_ps, settled", [
    (99, 0, True), (101, 0, False), (50, 9.5, True), (50, 10.5, False),
])
def test_stop_rule_just_inside_and_past_its_limits(error_ps, spread_ps, settled):
    ref = 80e-9 * np.arange(1, 21)
    errors = np.full(20, 5e-9)
    errors[10:] = error_ps * 1e-12
    errors[10::2] -= spread_ps * 1e-12
    lock, stopped = xspice.lock_time(ref, errors, HORIZON_S)
    assert stopped == settled
    assert lock == pytest.approx(ref[10] if error_ps < 100 else HORIZON_S)
