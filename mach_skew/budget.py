"""Converter budgets after "Practical Considerations for Application Specific Time Interleaved ADCs", III.D to III.H."""

import math
from dataclasses import dataclass

from scipy.optimize import minimize_scalar

SINE_CREST_DB = 10 * math.log10(2)
BROADBAND_RELIEF_DB = 10 * math.log10(3)
DB_PER_BIT = 20 * math.log10(2)

# equation 5 is first order in the skew; 10 dB keeps 2 pi f dt under 0.32 rad
SMALL_SKEW_SNR_DB = 10.0

# search window of the back-off, dBFS
BACKOFF_LOWEST_DB = -20.0
BACKOFF_HIGHEST_DB = 60.0
BACKOFF_TOLERANCE_DB = 1e-6


class BudgetError(Exception):
    pass


def additive_snr_db(noise_bits):
    """SNR of a full-scale sine against the additive noise floor."""
    return DB_PER_BIT * noise_bits + 10 * math.log10(1.5)


def noise_power(noise_bits):
    """Additive noise q^2/12 with q = 2 / 2^n on a full scale of +-1."""
    step = 2.0 / 2.0**noise_bits
    return step * step / 12


def clipping_error(sigma):
    """Mean squared clipping error of a Gaussian input, equation 3 in closed form.

    The error is |x| - 1 past either rail. With a = 1/sigma each tail gives
    sigma^2 ((1 + a^2) Q(a) - a phi(a)).
    """
    a = 1.0 / sigma
    tail = 0.5 * math.erfc(a / math.sqrt(2))
    density = math.exp(-a * a / 2) / math.sqrt(2 * math.pi)
    return 2 * sigma * sigma * ((1 + a * a) * tail - a * density)


def gaussian_snr_db(sigma, noise_bits):
    """SNR of the Gaussian input against additive noise and clipping."""
    return 10 * math.log10(sigma * sigma / (noise_power(noise_bits) + clipping_error(sigma)))


def sigma_from_backoff(backoff_dbfs):
    return 10 ** (-backoff_dbfs / 20)


@dataclass(frozen=True)
class BackOff:
    dbfs: float
    sigma: float
    snr_db: float

    @property
    def against_sine_db(self):
        """The same back-off against a full-scale sine, whose rms is 3.01 dB below the peak."""
        return self.dbfs - SINE_CREST_DB


def optimal_backoff(noise_bits):
    """Back-off of the Gaussian input that gives the best SNR."""
    result = minimize_scalar(
        lambda dbfs: -gaussian_snr_db(sigma_from_backoff(dbfs), noise_bits),
        bounds=(BACKOFF_LOWEST_DB, BACKOFF_HIGHEST_DB),
        method="bounded",
        options={"xatol": BACKOFF_TOLERANCE_DB},
    )
    if not result.success:
        raise BudgetError(f"back-off search failed for {noise_bits} noise bits: {result.message}")
    edge = 1000 * BACKOFF_TOLERANCE_DB
    if not BACKOFF_LOWEST_DB + edge < result.x < BACKOFF_HIGHEST_DB - edge:
        raise BudgetError(
            f"no best back-off between {BACKOFF_LOWEST_DB:g} and {BACKOFF_HIGHEST_DB:g} dBFS "
            f"for {noise_bits} noise bits"
        )
    dbfs = float(result.x)
    return BackOff(dbfs=dbfs, sigma=sigma_from_backoff(dbfs), snr_db=float(-result.fun))


def skew_snr_db(additive_db, backoff_sine_db):
    """SNR that the skew alone must reach for a broadband input at the back-off.

    Skew is multiplicative, so it is relieved by the back-off against a sine,
    and a flat spectrum up to f_max has 1/3 of the slope power of a tone at
    f_max, which relieves it by another 4.77 dB.
    """
    return additive_db - backoff_sine_db - BROADBAND_RELIEF_DB


def rms_skew_s(snr_db, frequency):
    """rms skew that gives the SNR at the frequency, equation 6: 1/SNR = 2 pi f dt."""
    return 1.0 / (10 ** (snr_db / 20) * 2 * math.pi * frequency)


def broadband_skew_error(sigma, skew_s, f_max):
    """Mean squared error of a flat input up to f_max, rms sigma, sampled with rms skew."""
    return sigma * sigma * (2 * math.pi * f_max * skew_s) ** 2 / 3


def gain_target_db(additive_db, backoff_sine_db):
    """Slice gain matching that keeps the gain error under the noise floor."""
    return additive_db - backoff_sine_db


def offset_bits(noise_bits, margin_bits, fs, channel_bw, slices):
    """Resolution of the offset correction, equation 8.

    The offset tones of the slices fall on the bins k fs / slices up to fs/2,
    and each must stay under the noise in one channel. The paper counts
    slices/2 bins; an odd count has (slices - 1)/2 of them.
    """
    processing_gain = 10 * math.log10(fs / 2 / channel_bw) / DB_PER_BIT
    bin_share = 10 * math.log10(slices // 2) / DB_PER_BIT
    return noise_bits + margin_bits + processing_gain - bin_share


@dataclass(frozen=True)
class TimingSplit:
    static_skew_s: float
    periodic_s: float
    random_s: float


def split_timing(total_s, static_skew_s, periodic_s):
    """Share of the sampling-time budget left to random jitter.

    Static skew, the periodic error at f_ref and random jitter are
    independent errors of the sampling instants, so they add in power.
    """
    remainder = total_s**2 - static_skew_s**2 - periodic_s**2
    if remainder <= 0:
        fixed = math.hypot(static_skew_s, periodic_s)
        raise BudgetError(
            f"static skew and periodic shares ({fixed * 1e12:.4g} ps rms) leave nothing "
            f"of the {total_s * 1e12:.4g} ps skew budget for random jitter"
        )
    return TimingSplit(static_skew_s, periodic_s, math.sqrt(remainder))


@dataclass(frozen=True)
class Budget:
    additive_snr_db: float
    backoff: BackOff
    skew_snr_db: float
    skew_rms_s: float
    snr_with_skew_db: float
    gain_target_db: float
    offset_bits: float
    timing: TimingSplit

    @property
    def gain_target_fraction(self):
        return 10 ** (-self.gain_target_db / 20)

    @property
    def offset_fraction(self):
        """rms offset against the full-scale range, 1 / (2^n sqrt(12))."""
        return 1 / (2**self.offset_bits * math.sqrt(12))


def converter_budget(converter):
    """Every budget of the converter, from its noise floor to the timing split."""
    additive = additive_snr_db(converter.noise_bits)
    backoff = optimal_backoff(converter.noise_bits)
    skew_db = skew_snr_db(additive, backoff.against_sine_db)
    if skew_db < SMALL_SKEW_SNR_DB:
        raise BudgetError(
            f"the skew SNR of {skew_db:.1f} dB is under {SMALL_SKEW_SNR_DB:g} dB, "
            f"too coarse for the first-order skew error of equation 5"
        )
    skew_s = rms_skew_s(skew_db, converter.f_max)
    errors = (noise_power(converter.noise_bits) + clipping_error(backoff.sigma)
              + broadband_skew_error(backoff.sigma, skew_s, converter.f_max))
    return Budget(
        additive_snr_db=additive,
        backoff=backoff,
        skew_snr_db=skew_db,
        skew_rms_s=skew_s,
        snr_with_skew_db=10 * math.log10(backoff.sigma**2 / errors),
        gain_target_db=gain_target_db(additive, backoff.against_sine_db),
        offset_bits=offset_bits(
            converter.noise_bits,
            converter.offset_margin_bits,
            converter.fs,
            converter.channel_bw,
            converter.slices,
        ),
        timing=split_timing(skew_s, converter.static_skew_s, converter.periodic_s),
    )
