import dataclasses
import json
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.stats import norm

from mach_skew import budget, cli
from mach_skew.converter import load

ROOT = Path(__file__).resolve().parents[1]
CONVERTER = ROOT / "design" / "converter.toml"
CASES = ROOT / "tests" / "cases"

# Times are compared in fs or ps, because pytest.approx allows 1e-12 absolute
# by default, which would pass any skew in seconds.

# a difference from the paper's Figure 12 above this is a listed miss
FIGURE_12_TOLERANCE_DB = 0.5


def run_tool(*arguments, cwd=ROOT, stdout=subprocess.PIPE):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run(
        [sys.executable, "-m", "mach_skew", *arguments],
        cwd=cwd, env=environment, stdout=stdout, stderr=subprocess.PIPE, text=True, check=False,
    )


# worked values of the paper, section III.F to III.H

def test_skew_at_62_db_and_1_ghz():
    skew_fs = budget.rms_skew_s(62, 1e9) * 1e15
    assert skew_fs == pytest.approx(126, rel=0.005), f"skew at 62 dB and 1 GHz: {skew_fs:.1f} fs, expected 126 fs"


def test_skew_after_backoff_and_relief():
    skew_fs = budget.rms_skew_s(budget.skew_snr_db(62, 12), 1e9) * 1e15
    assert skew_fs == pytest.approx(869, rel=0.005), (
        f"skew after 12 dB back-off and 4.77 dB relief: {skew_fs:.1f} fs, expected 869 fs"
    )
    # from 45.229 dB unrounded; the rounded 45.23 dB gives 871.5 fs
    assert skew_fs == pytest.approx(871.7, abs=0.05)


def test_skew_snr_of_the_example_is_45_23_db():
    assert budget.skew_snr_db(62, 12) == pytest.approx(45.23, abs=0.005)


def test_gain_target_of_the_example_is_50_db():
    assert budget.gain_target_db(62, 12) == pytest.approx(50)


def test_offset_bits_of_the_example():
    bits = budget.offset_bits(noise_bits=10, margin_bits=1, fs=3.6e9, channel_bw=6e6, slices=4)
    assert bits == pytest.approx(14.6, abs=0.05)
    assert bits == pytest.approx(10 + 1 + 4.11 - 0.5, abs=0.01)


def test_offset_bits_fall_with_more_slices_and_rise_with_narrower_channels():
    four = budget.offset_bits(10, 1, 3.6e9, 6e6, 4)
    assert budget.offset_bits(10, 1, 3.6e9, 6e6, 8) == pytest.approx(four - 0.5, abs=0.001)
    assert budget.offset_bits(10, 1, 3.6e9, 3e6, 4) == pytest.approx(four + 0.5, abs=0.001)


def test_odd_slice_counts_have_one_offset_bin_fewer():
    # three slices put their offset tones on fs/3 only, as two slices do on fs/2
    assert budget.offset_bits(10, 1, 3.6e9, 6e6, 3) == pytest.approx(budget.offset_bits(10, 1, 3.6e9, 6e6, 2))
    assert budget.offset_bits(10, 1, 3.6e9, 6e6, 5) == pytest.approx(budget.offset_bits(10, 1, 3.6e9, 6e6, 4))


def test_additive_snr_is_6_02_n_plus_1_76():
    assert budget.additive_snr_db(10) == pytest.approx(61.96, abs=0.01)
    assert budget.additive_snr_db(0) == pytest.approx(1.76, abs=0.001)


def test_additive_noise_matches_a_full_scale_sine():
    snr = 10 * math.log10(0.5 / budget.noise_power(10))
    assert snr == pytest.approx(budget.additive_snr_db(10), abs=1e-9)


@pytest.mark.parametrize("noise_bits, paper_dbfs", [(6.3, 11.0), (8.3, 12.0)])
def test_best_backoff_against_figure_12(noise_bits, paper_dbfs, compare):
    ours = budget.optimal_backoff(noise_bits).dbfs
    difference = ours - paper_dbfs
    within = abs(difference) <= FIGURE_12_TOLERANCE_DB
    compare(
        f"best back-off, {noise_bits} bits (Fig. 12)", f"{paper_dbfs:.1f}", f"{ours:.2f}", "dBFS",
        f"{difference:+.2f} dB" + ("" if within else ", listed miss"),
    )
    if not within:
        pytest.xfail(f"listed miss: {ours:.2f} dBFS against {paper_dbfs} dBFS read from Figure 12")


def test_peak_to_peak_skew_beside_the_paper(compare):
    sigma = budget.rms_skew_s(budget.skew_snr_db(62, 12), 1e9)
    compare("skew spread at +-2 sigma (III.F)", "3.75", f"{4 * sigma * 1e12:.2f}", "ps",
                       "printed, never asserted")
    compare("skew spread at +-2 sigma of 869 fs", "3.75", f"{4 * 0.869:.2f}", "ps",
                       "printed, never asserted")


# back-off

def test_backoff_against_a_sine_is_3_01_db_less():
    backoff = budget.optimal_backoff(10)
    assert backoff.dbfs - backoff.against_sine_db == pytest.approx(3.0103, abs=1e-4)


def test_backoff_rises_with_resolution():
    values = [budget.optimal_backoff(bits).dbfs for bits in (6.3, 8.3, 10, 12)]
    assert values == sorted(values)


def test_best_backoff_is_a_maximum():
    backoff = budget.optimal_backoff(10)
    for step in (-0.2, 0.2):
        nearby = budget.gaussian_snr_db(budget.sigma_from_backoff(backoff.dbfs + step), 10)
        assert nearby < backoff.snr_db


def test_no_best_backoff_inside_the_window_is_an_error(monkeypatch):
    monkeypatch.setattr(budget, "BACKOFF_HIGHEST_DB", 12.0)
    with pytest.raises(budget.BudgetError, match="no best back-off"):
        budget.optimal_backoff(10)
    monkeypatch.setattr(budget, "BACKOFF_HIGHEST_DB", 60.0)
    monkeypatch.setattr(budget, "BACKOFF_LOWEST_DB", 14.0)
    with pytest.raises(budget.BudgetError, match="no best back-off"):
        budget.optimal_backoff(10)


# clipping error: closed form against two second opinions

def clipping_integral(sigma):
    """Equation 3 by numerical integration over both tails."""
    tail, _ = quad(lambda x: (x - 1) ** 2 * norm.pdf(x, scale=sigma), 1, np.inf, epsabs=0, epsrel=1e-11)
    return 2 * tail


@pytest.mark.parametrize("sigma", [0.15, 0.2225, 0.3, 0.5, 1.0, 2.0])
def test_clipping_error_against_integration(sigma):
    assert budget.clipping_error(sigma) == pytest.approx(clipping_integral(sigma), rel=1e-7, abs=0)


@pytest.mark.parametrize("sigma", [0.35, 0.5, 0.7])
def test_clipping_error_against_monte_carlo(sigma):
    rng = np.random.default_rng(20261220)
    samples = sigma * rng.standard_normal(2_000_000)
    errors = np.maximum(np.abs(samples) - 1, 0) ** 2
    mean = errors.mean()
    standard_error = errors.std() / math.sqrt(errors.size)
    assert standard_error < 0.03 * mean
    assert abs(budget.clipping_error(sigma) - mean) < 4 * standard_error


def test_best_backoff_against_monte_carlo_at_6_3_bits(compare):
    rng = np.random.default_rng(7)
    count = 4_000_000
    grid = np.arange(9.5, 12.0, 0.02)
    # only samples past the rail at the largest sigma can clip anywhere on the grid
    magnitude = np.abs(rng.standard_normal(count))
    tail = magnitude[magnitude > 1 / budget.sigma_from_backoff(grid[0])]
    snr = []
    for dbfs in grid:
        sigma = budget.sigma_from_backoff(dbfs)
        clipped = np.sum(np.maximum(sigma * tail - 1, 0) ** 2) / count
        snr.append(10 * math.log10(sigma * sigma / (budget.noise_power(6.3) + clipped)))
    best = grid[int(np.argmax(snr))]
    closed_form = budget.optimal_backoff(6.3).dbfs
    compare("best back-off, 6.3 bits, Monte Carlo", f"{best:.2f}", f"{closed_form:.2f}", "dBFS", "within 0.1 dB")
    assert best == pytest.approx(closed_form, abs=0.1)


# skew SNR against a four-slice sampler

def slice_skews(rng, slices, rms):
    """Random skew of each slice, the common delay removed, scaled to the rms."""
    skews = rng.standard_normal(slices)
    skews -= skews.mean()
    return skews * rms / math.sqrt(np.mean(skews**2))


def test_tone_skew_snr_against_a_four_slice_sampler(compare):
    rng = np.random.default_rng(31)
    fs, count, skew_rms = 200e6, 1 << 14, 3e-12
    tone_bin = 8111
    frequency = tone_bin * fs / count
    index = np.arange(count)
    skews = slice_skews(rng, 4, skew_rms)
    samples = np.sin(2 * np.pi * frequency * (index / fs + skews[index % 4]))
    power = np.abs(np.fft.rfft(samples)) ** 2
    error = power.sum() - power[tone_bin] - power[0]
    measured_db = 10 * math.log10(power[tone_bin] / error)
    expected_db = -20 * math.log10(2 * math.pi * frequency * skew_rms)
    compare("tone SNR, 3 ps skew, four-slice sampler", f"{measured_db:.2f}", f"{expected_db:.2f}", "dB",
            "equation 5, within 0.3 dB")
    assert measured_db == pytest.approx(expected_db, abs=0.3)


def broadband_skew_error(sigma, skew_rms, fs, f_max, slices, rng, tones=256, count=1 << 15):
    """Mean squared error of a flat Gaussian multitone up to f_max, sampled with slice skews.

    Each tone lies at random in its own slot of f_max / tones. Tones on a common
    grid put their beat products on multiples of fs / slices, where they bias
    the error by up to 0.6 dB with the skew pattern.
    """
    frequencies = (np.arange(1, tones + 1) - rng.uniform(0, 1, tones)) * f_max / tones
    phases = rng.uniform(0, 2 * np.pi, tones)
    amplitude = sigma * math.sqrt(2 / tones)
    skews = slice_skews(rng, slices, skew_rms)
    times = np.arange(count) / fs
    sampled = times + skews[np.arange(count) % slices]
    ideal = amplitude * np.cos(2 * np.pi * np.outer(frequencies, times) + phases[:, None]).sum(axis=0)
    skewed = amplitude * np.cos(2 * np.pi * np.outer(frequencies, sampled) + phases[:, None]).sum(axis=0)
    return np.mean(ideal**2), np.mean((skewed - ideal) ** 2)


def test_skew_budget_puts_the_skew_error_at_the_noise_floor(compare):
    converter = load(CONVERTER)
    result = budget.converter_budget(converter)
    rng = np.random.default_rng(11)
    signal, error = broadband_skew_error(
        result.backoff.sigma, result.skew_rms_s, converter.fs, converter.f_max, converter.slices, rng,
    )
    assert 10 * math.log10(signal / result.backoff.sigma**2) == pytest.approx(0, abs=0.05)
    floor = budget.noise_power(converter.noise_bits)
    compare("broadband skew error at the skew budget, sampler", f"{10 * math.log10(error / floor):+.3f}", "0",
            "dB re noise", "equation 6 with relief, within 0.3 dB")
    assert 10 * math.log10(error / floor) == pytest.approx(0, abs=0.3), (
        f"broadband skew error {10 * math.log10(error / floor):+.2f} dB from the noise floor"
    )
    model = budget.broadband_skew_error(result.backoff.sigma, result.skew_rms_s, converter.f_max)
    assert 10 * math.log10(error / model) == pytest.approx(0, abs=0.3)


# timing split

def test_timing_split_leaves_the_rest_to_random_jitter():
    split = budget.split_timing(7e-12, 3e-12, 1e-12)
    assert split.random_s * 1e12 == pytest.approx(math.sqrt(39))


def test_timing_split_just_inside_and_just_past_the_budget():
    total = math.hypot(3e-12, 1e-12)
    assert budget.split_timing(total * 1.001, 3e-12, 1e-12).random_s > 0
    with pytest.raises(budget.BudgetError, match="leave nothing"):
        budget.split_timing(total * 0.999, 3e-12, 1e-12)
    with pytest.raises(budget.BudgetError, match="leave nothing"):
        budget.split_timing(total * 0.999, 1e-12, 3e-12)


# the default converter

def test_default_converter_budget():
    result = budget.converter_budget(load(CONVERTER))
    assert result.additive_snr_db == pytest.approx(61.97, abs=0.01)
    assert result.backoff.dbfs == pytest.approx(13.0, abs=0.1)
    assert result.skew_rms_s * 1e12 == pytest.approx(7.0, abs=0.05)
    assert result.gain_target_db == pytest.approx(51.9, abs=0.05)
    assert result.offset_bits == pytest.approx(12.53, abs=0.01)
    assert result.timing.random_s * 1e12 == pytest.approx(6.2, abs=0.05)
    assert result.snr_with_skew_db < result.backoff.snr_db


def test_skew_at_its_budget_costs_what_the_noise_floor_does():
    result = budget.converter_budget(load(CONVERTER))
    floor = budget.noise_power(10)
    assert budget.broadband_skew_error(result.backoff.sigma, result.skew_rms_s, 100e6) == pytest.approx(floor, rel=1e-6, abs=0)


def test_too_coarse_a_skew_is_an_error():
    # the skew SNR is 9.3 dB at 2.5 bits and 11.4 dB at 3 bits
    converter = dataclasses.replace(load(CONVERTER), noise_bits=2.5)
    with pytest.raises(budget.BudgetError, match="too coarse"):
        budget.converter_budget(converter)
    assert budget.converter_budget(dataclasses.replace(converter, noise_bits=3.0)).skew_snr_db > 10


def test_static_skew_share_is_the_phase_skew_row():
    limits = tomllib.loads((ROOT / "signoff" / "pll.limits.toml").read_text())
    row = next(spec for spec in limits["spec"] if spec["name"] == "phase_skew")
    assert load(CONVERTER).static_skew_s * 1e12 == pytest.approx(row["max"])


def test_paper_converter_through_the_command():
    result = run_tool("budget", str(CASES / "paper_converter.toml"), "--json")
    assert result.returncode == 0, result.stderr
    figures = json.loads(result.stdout)
    assert figures["offset_bits"] == pytest.approx(14.6, abs=0.05)
    assert figures["additive_snr_db"] == pytest.approx(62, abs=0.05)


# the command

def test_budget_table_of_the_default_converter():
    result = run_tool("budget", "design/converter.toml")
    assert result.returncode == 0, result.stderr
    lines = {line.split("  ")[0]: line.split() for line in result.stdout.splitlines() if line}
    assert lines["best back-off"][2:4] == ["13.05", "dBFS"]
    assert lines["skew budget"][2:5] == ["6.99", "ps", "rms"]
    assert lines["random jitter"][2:4] == ["6.23", "ps"]


def test_budget_json_agrees_with_the_library():
    result = run_tool("budget", "design/converter.toml", "--json")
    assert result.returncode == 0, result.stderr
    figures = json.loads(result.stdout)
    direct = budget.converter_budget(load(CONVERTER))
    assert figures["backoff_dbfs"] == pytest.approx(direct.backoff.dbfs)
    assert figures["skew_rms_ps"] == pytest.approx(direct.skew_rms_s * 1e12)
    assert figures["random_jitter_ps"] == pytest.approx(direct.timing.random_s * 1e12)
    assert figures["backoff_dbfs"] - figures["backoff_sine_db"] == pytest.approx(3.0103, abs=1e-4)


def test_console_script_is_installed():
    script = Path(sys.executable).parent / "mach-skew"
    assert script.exists(), f"no console script at {script}"
    result = subprocess.run([str(script), "budget", str(CONVERTER)], capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    assert "skew budget" in result.stdout


# bad input

def default_text():
    return CONVERTER.read_text()


BAD_CONVERTERS = {
    "garbled": ("noise_bits = = 10\n", "not valid TOML"),
    "binary": (None, "not UTF-8"),
    "empty": ("", "missing key 'noise_bits'"),
    "missing_key": (lambda text: text.replace("f_max = 100e6", ""), "missing key 'f_max'"),
    "missing_shares": (lambda text: text.split("[shares]")[0], "missing table [shares]"),
    "missing_share": (lambda text: text.replace("periodic_ps = 1.0", ""), "missing key 'periodic_ps'"),
    "unknown_key": (lambda text: text.replace("divide = 16", "divide = 16\ndivider = 16"), "unknown key 'divider'"),
    "text_value": (lambda text: text.replace("fs = 200e6", 'fs = "200 MHz"'), "'fs' must be a number"),
    "bool_value": (lambda text: text.replace("slices = 4", "slices = true"), "'slices' must be a number"),
    "infinite": (lambda text: text.replace("f_max = 100e6", "f_max = inf"), "'f_max' must be finite"),
    "nan": (lambda text: text.replace("noise_bits = 10", "noise_bits = nan"), "'noise_bits' must be finite"),
    "fractional_slices": (lambda text: text.replace("slices = 4", "slices = 4.0"), "'slices' must be a whole number"),
    "one_slice": (lambda text: text.replace("slices = 4", "slices = 1"), "'slices' must be at least 2"),
    "f_max_past_nyquist": (lambda text: text.replace("f_max = 100e6", "f_max = 100.0001e6"), "above fs/2"),
    "channel_past_nyquist": (lambda text: text.replace("channel_bw = 6e6", "channel_bw = 101e6"), "above fs/2"),
    "zero_fs": (lambda text: text.replace("fs = 200e6", "fs = 0"), "'fs' must be positive"),
    "negative_f_max": (lambda text: text.replace("f_max = 100e6", "f_max = -100e6"), "'f_max' must be positive"),
    "zero_channel": (lambda text: text.replace("channel_bw = 6e6", "channel_bw = 0"), "'channel_bw' must be positive"),
    "zero_f_ref": (lambda text: text.replace("f_ref = 12.5e6", "f_ref = 0.0"), "'f_ref' must be positive"),
    "zero_bits": (lambda text: text.replace("noise_bits = 10", "noise_bits = 0"), "'noise_bits' must be positive"),
    "negative_bits": (lambda text: text.replace("noise_bits = 10", "noise_bits = -1"), "'noise_bits' must be positive"),
    "negative_margin": (lambda text: text.replace("offset_margin_bits = 1", "offset_margin_bits = -1"),
                        "must not be negative"),
    "zero_divide": (lambda text: text.replace("divide = 16", "divide = 0"), "'divide' must be at least 1"),
    "clock_plan": (lambda text: text.replace("divide = 16", "divide = 15"), "must equal fs"),
    "too_many_bits": (lambda text: text.replace("noise_bits = 10", "noise_bits = 32.5"), "'noise_bits' must be at most 32"),
    "too_few_bits": (lambda text: text.replace("noise_bits = 10", "noise_bits = 1"), "too coarse"),
    "negative_static_skew": (lambda text: text.replace("static_skew_ps = 3.0", "static_skew_ps = -0.1"),
                             "'static_skew_ps' must not be negative"),
    "negative_periodic": (lambda text: text.replace("periodic_ps = 1.0", "periodic_ps = -1"),
                          "'periodic_ps' must not be negative"),
    "shares_too_large": (lambda text: text.replace("static_skew_ps = 3.0", "static_skew_ps = 7.0"),
                         "converter.toml: static skew and periodic shares"),
}


def write_bad_converter(case, path):
    change = BAD_CONVERTERS[case][0]
    if change is None:
        path.write_bytes(b"\xff\xfe\x00noise_bits\x80 = 10\n")
    elif isinstance(change, str):
        path.write_text(change)
    else:
        text = change(default_text())
        assert text != default_text()
        path.write_text(text)


def assert_refused(status, out, err, case, path, before):
    """Exit 2 with one line on stderr, nothing on stdout, and no file made or changed."""
    assert status == 2
    assert out == ""
    assert len(err.splitlines()) == 1, err
    assert err.startswith("mach-skew: ")
    assert BAD_CONVERTERS[case][1] in err
    assert sorted(path.parent.iterdir()) == [path]
    assert path.read_bytes() == before


@pytest.mark.parametrize("case", sorted(BAD_CONVERTERS))
@pytest.mark.parametrize("output", ["table", "json"])
def test_bad_converter_gives_one_line_and_writes_nothing(case, output, tmp_path, monkeypatch, capsys):
    path = tmp_path / "converter.toml"
    write_bad_converter(case, path)
    before = path.read_bytes()
    monkeypatch.chdir(tmp_path)

    status = cli.main(["budget", path.name] + (["--json"] if output == "json" else []))

    captured = capsys.readouterr()
    assert_refused(status, captured.out, captured.err, case, path, before)


@pytest.mark.parametrize("case", ["garbled", "missing_key", "one_slice", "f_max_past_nyquist", "zero_fs", "shares_too_large"])
def test_bad_converter_in_a_process_of_its_own(case, tmp_path):
    path = tmp_path / "converter.toml"
    write_bad_converter(case, path)
    before = path.read_bytes()
    result = run_tool("budget", path.name, cwd=tmp_path)
    assert_refused(result.returncode, result.stdout, result.stderr, case, path, before)


def test_unwritable_output_gives_one_line(tmp_path):
    with open("/dev/full", "w") as full:
        result = run_tool("budget", str(CONVERTER), stdout=full)
    assert result.returncode == 2
    assert result.stderr.strip() == "mach-skew: cannot write the output (No space left on device)"


def test_missing_file_gives_one_line(tmp_path):
    result = run_tool("budget", "nothere.toml", cwd=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip() == "mach-skew: nothere.toml: no such file"
    assert list(tmp_path.iterdir()) == []


def test_folder_instead_of_file_gives_one_line(tmp_path):
    result = run_tool("budget", str(tmp_path))
    assert result.returncode != 0
    assert len(result.stderr.splitlines()) == 1
    assert "is a folder" in result.stderr


@pytest.mark.parametrize("arguments", [[], ["budget"], ["budget", "a.toml", "b.toml"], ["size"], ["budget", "--csv", "a.toml"]])
def test_bad_arguments_give_one_line(arguments, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(arguments) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1, captured.err
    assert list(tmp_path.iterdir()) == []


def test_no_command_in_a_process_of_its_own(tmp_path):
    result = run_tool(cwd=tmp_path)
    assert result.returncode == 2
    assert result.stderr.strip() == "mach-skew: the following arguments are required: command"


def test_edges_of_the_limits_are_accepted(tmp_path):
    # f_max is fs/2 in the default file already
    text = default_text().replace("slices = 4", "slices = 2")
    text = text.replace("channel_bw = 6e6", "channel_bw = 100e6").replace("offset_margin_bits = 1", "offset_margin_bits = 0")
    text = text.replace("periodic_ps = 1.0", "periodic_ps = 0").replace("static_skew_ps = 3.0", "static_skew_ps = 0")
    path = tmp_path / "edges.toml"
    path.write_text(text)
    result = run_tool("budget", str(path), "--json")
    assert result.returncode == 0, result.stderr
    figures = json.loads(result.stdout)
    assert figures["periodic_ps"] == 0
    assert figures["random_jitter_ps"] == pytest.approx(figures["skew_rms_ps"])
    assert figures["offset_bits"] == pytest.approx(10 + 0 + 0 - 0)
