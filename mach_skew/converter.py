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


def read_toml(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise InputError(f"{path}: no such file") from None
    except IsADirectoryError:
        raise InputError(f"{path}: is a folder, not a converter file") from None
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise InputError(f"{path}: not UTF-8 text") from None
    try:
        return tomllib.loads(text)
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
    no_other_keys(data, TOP_KEYS + ("shares",), where)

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
