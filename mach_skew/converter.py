"""The converter that the PLL clocks, read from its TOML file."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path


class InputError(Exception):
    pass


@dataclass(frozen=True)
class Converter:
    noise_bits: float
    slices: int
    fs: float
    f_max: float
    channel_bw: float
    f_ref: float
    divide: int
    offset_margin_bits: float
    static_skew_s: float
    periodic_s: float


TOP_KEYS = ("noise_bits", "slices", "fs", "f_max", "channel_bw", "f_ref", "divide", "offset_margin_bits")
SHARE_KEYS = ("static_skew_ps", "periodic_ps")

# f_ref x divide against fs
RATE_TOLERANCE = 1e-9

# q^2/12 stays a normal float and every converter fits
MOST_NOISE_BITS = 32


def read_text(path, kind):
    """A UTF-8 file's text; every way of failing is one line naming the file."""
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise InputError(f"{path}: no such file") from None
    except IsADirectoryError:
        raise InputError(f"{path}: is a folder, not a {kind}") from None
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise InputError(f"{path}: not UTF-8 text") from None


def read_toml(path, kind="converter file"):
    try:
        return tomllib.loads(read_text(path, kind))
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: not valid TOML ({error})") from None


def number(table, key, where):
    if key not in table:
        raise InputError(f"{where}: missing key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise InputError(f"{where}: '{key}' must be a number, not {value!r}")
    if not math.isfinite(value):
        raise InputError(f"{where}: '{key}' must be finite, not {value}")
    return value


def whole_number(table, key, where):
    value = number(table, key, where)
    if not isinstance(value, int):
        raise InputError(f"{where}: '{key}' must be a whole number, not {value!r}")
    return value


def no_other_keys(table, known, where):
    unknown = sorted(set(table) - set(known))
    if unknown:
        raise InputError(f"{where}: unknown key '{unknown[0]}'")


def load(path):
    """Read and check a converter file; every fault is an InputError of one line."""
    where = str(path)
    data = read_toml(path)
    no_other_keys(data, TOP_KEYS + ("shares", "loop", "noise", "size"), where)

    noise_bits = number(data, "noise_bits", where)
    slices = whole_number(data, "slices", where)
    fs = number(data, "fs", where)
    f_max = number(data, "f_max", where)
    channel_bw = number(data, "channel_bw", where)
    f_ref = number(data, "f_ref", where)
    divide = whole_number(data, "divide", where)
    margin = number(data, "offset_margin_bits", where)

    if "shares" not in data:
        raise InputError(f"{where}: missing table [shares]")
    shares = data["shares"]
    if not isinstance(shares, dict):
        raise InputError(f"{where}: 'shares' must be a table")
    shares_where = f"{where} [shares]"
    no_other_keys(shares, SHARE_KEYS, shares_where)
    static_skew_ps = number(shares, "static_skew_ps", shares_where)
    periodic_ps = number(shares, "periodic_ps", shares_where)

    # rates and bits
    for key, value in (("noise_bits", noise_bits), ("fs", fs), ("f_max", f_max),
                       ("channel_bw", channel_bw), ("f_ref", f_ref)):
        if value <= 0:
            raise InputError(f"{where}: '{key}' must be positive, not {value}")
    if noise_bits > MOST_NOISE_BITS:
        raise InputError(f"{where}: 'noise_bits' must be at most {MOST_NOISE_BITS}, not {noise_bits}")
    if margin < 0:
        raise InputError(f"{where}: 'offset_margin_bits' must not be negative, not {margin}")
    if slices < 2:
        raise InputError(f"{where}: 'slices' must be at least 2, not {slices}")
    if divide < 1:
        raise InputError(f"{where}: 'divide' must be at least 1, not {divide}")

    # Nyquist and the clock plan
    if f_max > fs / 2:
        raise InputError(f"{where}: f_max ({f_max:g} Hz) is above fs/2 ({fs / 2:g} Hz)")
    if channel_bw > fs / 2:
        raise InputError(f"{where}: channel_bw ({channel_bw:g} Hz) is above fs/2 ({fs / 2:g} Hz)")
    if abs(f_ref * divide - fs) > RATE_TOLERANCE * fs:
        raise InputError(f"{where}: f_ref x divide ({f_ref * divide:.12g} Hz) must equal fs ({fs:.12g} Hz)")

    for key, value in (("static_skew_ps", static_skew_ps), ("periodic_ps", periodic_ps)):
        if value < 0:
            raise InputError(f"{shares_where}: '{key}' must not be negative, not {value}")

    return Converter(
        noise_bits=float(noise_bits),
        slices=slices,
        fs=float(fs),
        f_max=float(f_max),
        channel_bw=float(channel_bw),
        f_ref=float(f_ref),
        divide=divide,
        offset_margin_bits=float(margin),
        static_skew_s=static_skew_ps * 1e-12,
        periodic_s=periodic_ps * 1e-12,
    )


@dataclass(frozen=True)
class LoopChoices:
    """The loop's own choices and the noise shares of random jitter, from [loop] and [noise]."""
    vdd: float
    crossover_divisor: float
    phase_margin_deg: float
    crossover_window_hz: tuple
    sampled_margin_min_deg: float
    kvco_max_hz_per_v: float
    control_low_v: float
    control_high_v: float
    reset_pulse_s: float
    updn_mismatch: float
    mim_area_um2: float
    bias_diode_l_um: float
    bias_gm_over_id: float
    lock_preset_v: float
    lock_start_span_s: float
    lock_start_steps: int
    lock_band_s: float
    resistor_s: float
    control_path_s: float
    ring_s: float
    pump_s: float
    pump_gm_over_id: float
    pump_mirror_l_um: float


LOOP_KEYS = ("vdd", "crossover_divisor", "phase_margin_deg", "crossover_window_mhz", "sampled_margin_min_deg",
             "kvco_max_mhz_per_v", "control_low_v", "control_high_v", "reset_pulse_ps", "updn_mismatch_pct",
             "mim_area_um2", "bias_diode_l_um", "bias_gm_over_id", "lock_preset_mv", "lock_start_span_ns",
             "lock_start_steps", "lock_band_ps")
# f_c at most f_ref / 10, and a bounded lock sweep
LEAST_CROSSOVER_DIVISOR = 10
MOST_LOCK_STEPS = 1000

NOISE_KEYS = ("resistor_ps", "control_path_ps", "ring_ps", "pump_ps",
              "pump_gm_over_id", "pump_mirror_l_um")


def table(data, name, where):
    if name not in data:
        raise InputError(f"{where}: missing table [{name}]")
    if not isinstance(data[name], dict):
        raise InputError(f"{where}: '{name}' must be a table")
    return data[name], f"{where} [{name}]"


def positive(table_, key, where):
    value = number(table_, key, where)
    if value <= 0:
        raise InputError(f"{where}: '{key}' must be positive, not {value}")
    return float(value)


def load_choices(path):
    """Read and check the [loop] and [noise] tables of a converter file."""
    where = str(path)
    data = read_toml(path)
    loop, loop_where = table(data, "loop", where)
    noise, noise_where = table(data, "noise", where)
    no_other_keys(loop, LOOP_KEYS, loop_where)
    no_other_keys(noise, NOISE_KEYS, noise_where)

    if "crossover_window_mhz" not in loop:
        raise InputError(f"{loop_where}: missing key 'crossover_window_mhz'")
    window = loop["crossover_window_mhz"]
    if (not isinstance(window, list) or len(window) != 2
            or any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in window)
            or not 0 < window[0] < window[1] or not math.isfinite(window[1])):
        raise InputError(f"{loop_where}: 'crossover_window_mhz' must be two rising positive numbers, not {window!r}")

    margin = positive(loop, "phase_margin_deg", loop_where)
    if margin >= 90:
        raise InputError(f"{loop_where}: 'phase_margin_deg' must be under 90, not {margin:g}")
    low = positive(loop, "control_low_v", loop_where)
    high = positive(loop, "control_high_v", loop_where)
    vdd = positive(loop, "vdd", loop_where)
    if not low < high <= vdd:
        raise InputError(f"{loop_where}: the control range {low:g} to {high:g} V must rise and stay within vdd")
    mismatch = number(loop, "updn_mismatch_pct", loop_where)
    if not 0 <= mismatch < 100:
        raise InputError(f"{loop_where}: 'updn_mismatch_pct' must be from 0 to under 100, not {mismatch:g}")
    steps = whole_number(loop, "lock_start_steps", loop_where)
    if not 2 <= steps <= MOST_LOCK_STEPS:
        raise InputError(f"{loop_where}: 'lock_start_steps' must be from 2 to {MOST_LOCK_STEPS}, not {steps}")
    divisor = positive(loop, "crossover_divisor", loop_where)
    if divisor < LEAST_CROSSOVER_DIVISOR:
        raise InputError(f"{loop_where}: 'crossover_divisor' must be at least {LEAST_CROSSOVER_DIVISOR:g}, "
                         f"or the continuous loop model fails, not {divisor:g}")

    return LoopChoices(
        vdd=vdd,
        crossover_divisor=divisor,
        phase_margin_deg=margin,
        crossover_window_hz=(window[0] * 1e6, window[1] * 1e6),
        sampled_margin_min_deg=positive(loop, "sampled_margin_min_deg", loop_where),
        kvco_max_hz_per_v=positive(loop, "kvco_max_mhz_per_v", loop_where) * 1e6,
        control_low_v=low,
        control_high_v=high,
        reset_pulse_s=positive(loop, "reset_pulse_ps", loop_where) * 1e-12,
        updn_mismatch=mismatch / 100,
        mim_area_um2=positive(loop, "mim_area_um2", loop_where),
        bias_diode_l_um=positive(loop, "bias_diode_l_um", loop_where),
        bias_gm_over_id=positive(loop, "bias_gm_over_id", loop_where),
        lock_preset_v=positive(loop, "lock_preset_mv", loop_where) * 1e-3,
        lock_start_span_s=positive(loop, "lock_start_span_ns", loop_where) * 1e-9,
        lock_start_steps=steps,
        lock_band_s=positive(loop, "lock_band_ps", loop_where) * 1e-12,
        resistor_s=positive(noise, "resistor_ps", noise_where) * 1e-12,
        control_path_s=positive(noise, "control_path_ps", noise_where) * 1e-12,
        ring_s=positive(noise, "ring_ps", noise_where) * 1e-12,
        pump_s=positive(noise, "pump_ps", noise_where) * 1e-12,
        pump_gm_over_id=positive(noise, "pump_gm_over_id", noise_where),
        pump_mirror_l_um=positive(noise, "pump_mirror_l_um", noise_where),
    )


@dataclass(frozen=True)
class SizeChoices:
    """The sizing choices of the [size] table."""
    bias_reference_a: float
    bias_diode_fingers: int
    bias_res_pieces: int
    pump_mirror_gm_over_id: float
    pump_up_gm_over_id: float
    pump_up_finger_um: float
    pump_random_mismatch: float
    mirror_vds_v: float
    pump_sink_vds_v: float
    lpf_unit_um: float
    lpf_res_pieces: int
    lpf_res_piece_um: float
    phase_skew_sigma_s: float
    phase_route_f: float


SIZE_KEYS = ("bias_reference_ua", "bias_diode_fingers", "bias_res_pieces", "pump_mirror_gm_over_id",
             "pump_up_gm_over_id", "pump_up_finger_um", "pump_random_mismatch_pct", "mirror_vds_v",
             "pump_sink_vds_v", "lpf_unit_um", "lpf_res_pieces", "lpf_res_piece_um", "phase_skew_sigma_ps",
             "phase_route_ff")

# the kit's generators: cap_mim_m3_1 sides of 2 to 30 um, res_high_po pieces of 0.5 um or more
MIM_SIDE_UM = (2.0, 30.0)
SHORTEST_RESISTOR_UM = 0.5
NARROWEST_FET_UM = 0.42


def counted(table_, key, where):
    value = whole_number(table_, key, where)
    if value < 1:
        raise InputError(f"{where}: '{key}' must be at least 1, not {value}")
    return value


def load_size_choices(path):
    """Read and check the [size] table of a converter file."""
    where = str(path)
    data = read_toml(path)
    size, size_where = table(data, "size", where)
    no_other_keys(size, SIZE_KEYS, size_where)

    reference = positive(size, "bias_reference_ua", size_where)
    ratio = positive(size, "pump_mirror_gm_over_id", size_where)
    up_ratio = positive(size, "pump_up_gm_over_id", size_where)
    finger = positive(size, "pump_up_finger_um", size_where)
    if finger < NARROWEST_FET_UM:
        raise InputError(f"{size_where}: 'pump_up_finger_um' must be at least {NARROWEST_FET_UM:g} um, "
                         f"not {finger:g}")
    mismatch = positive(size, "pump_random_mismatch_pct", size_where)
    if mismatch >= 100:
        raise InputError(f"{size_where}: 'pump_random_mismatch_pct' must be under 100, not {mismatch:g}")
    drain = positive(size, "mirror_vds_v", size_where)
    sink_drain = positive(size, "pump_sink_vds_v", size_where)
    unit = positive(size, "lpf_unit_um", size_where)
    low, high = MIM_SIDE_UM
    if not low <= unit <= high:
        raise InputError(f"{size_where}: 'lpf_unit_um' must be from {low:g} to {high:g} um "
                         f"(cap_mim_m3_1), not {unit:g}")
    piece = positive(size, "lpf_res_piece_um", size_where)
    if piece < SHORTEST_RESISTOR_UM:
        raise InputError(f"{size_where}: 'lpf_res_piece_um' must be at least {SHORTEST_RESISTOR_UM:g} um "
                         f"(res_high_po_0p35), not {piece:g}")
    route = number(size, "phase_route_ff", size_where)
    if route < 0:
        raise InputError(f"{size_where}: 'phase_route_ff' must not be negative, not {route:g}")

    return SizeChoices(
        bias_reference_a=reference * 1e-6,
        bias_diode_fingers=counted(size, "bias_diode_fingers", size_where),
        bias_res_pieces=counted(size, "bias_res_pieces", size_where),
        pump_mirror_gm_over_id=ratio,
        pump_up_gm_over_id=up_ratio,
        pump_up_finger_um=finger,
        pump_random_mismatch=mismatch / 100,
        mirror_vds_v=drain,
        pump_sink_vds_v=sink_drain,
        lpf_unit_um=unit,
        lpf_res_pieces=counted(size, "lpf_res_pieces", size_where),
        lpf_res_piece_um=piece,
        phase_skew_sigma_s=positive(size, "phase_skew_sigma_ps", size_where) * 1e-12,
        phase_route_f=float(route) * 1e-15,
    )
