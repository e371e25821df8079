"""Type-II, third-order charge-pump loop: synthesis, margins, noise, lock and spur."""

import cmath
import math
import warnings
from dataclasses import dataclass

import numpy as np
from scipy.integrate import IntegrationWarning, quad
from scipy.optimize import brentq

from .converter import InputError

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# Hajimiri, Limotyrakis and Lee: best phase noise of a single-ended ring for its power
RING_BOUND_FACTOR = 7.33

# noise integrals run over this span around the crossover, in decades each way
NOISE_DECADES = 5
NOISE_SUBDIVISIONS = 400

# the locked pump pulses' Fourier series, to 100 GHz at 12.5 MHz
RIPPLE_HARMONICS = 8192


class LoopError(InputError):
    pass


@dataclass(frozen=True)
class Filter:
    r: float
    c1: float
    c2: float

    @property
    def total(self):
        return self.c1 + self.c2

    @property
    def tau_zero(self):
        return self.r * self.c1

    @property
    def tau_pole(self):
        return self.r * self.c1 * self.c2 / self.total

    def scaled(self, r_factor, c_factor):
        return Filter(self.r * r_factor, self.c1 * c_factor, self.c2 * c_factor)


@dataclass(frozen=True)
class Loop:
    """Pump current in A, VCO gain in Hz/V, the filter, divide ratio and reference."""
    icp: float
    kvco: float
    filter: Filter
    divide: int
    f_ref: float

    @property
    def gain(self):
        """K = I_cp K_vco / (2 pi N) with K_vco in rad/s/V, in A/(s V)."""
        return self.icp * self.kvco / self.divide

    @property
    def period(self):
        return 1.0 / self.f_ref

    def impedance(self, frequency):
        s = 2j * math.pi * frequency
        flt = self.filter
        return (1 + s * flt.tau_zero) / (s * flt.total * (1 + s * flt.tau_pole))

    def open_loop(self, frequency):
        """Continuous open-loop gain of the phase loop."""
        return self.gain * self.impedance(frequency) / (2j * math.pi * frequency)

    def sampled_open_loop(self, frequency):
        """Open-loop gain with the PFD as an impulse sampler at f_ref.

        Each reference edge puts a charge of I_cp T e / 2 pi on the filter, so
        the loop is the impulse-invariant transform of the continuous one,
        T sum g(nT) z^-n, with g(t) = K / C [t + (tau_z - tau_p)(1 - exp(-t / tau_p))].
        """
        flt = self.filter
        period = self.period
        z = cmath.exp(2j * math.pi * frequency * period)
        decay = math.exp(-period / flt.tau_pole)
        ramp = period * z / (z - 1) ** 2
        step = (flt.tau_zero - flt.tau_pole) * (z / (z - 1) - z / (z - decay))
        return period * self.gain / flt.total * (ramp + step)


def spread(margin_deg):
    """b = (1 + sin phi) / (1 - sin phi), the ratio of the filter's zero and pole."""
    sine = math.sin(math.radians(margin_deg))
    return (1 + sine) / (1 - sine)


def synthesise(gain, crossover_hz, margin_deg):
    """Filter that puts the crossover at f_c with the margin at its peak there."""
    if not 0 < margin_deg < 90:
        raise LoopError(f"a phase margin of {margin_deg:g} degrees cannot be synthesised")
    b = spread(margin_deg)
    omega = 2 * math.pi * crossover_hz
    total = gain * math.sqrt(b) / omega**2
    c2 = total / b
    c1 = total - c2
    return Filter(r=math.sqrt(b) / (omega * c1), c1=c1, c2=c2)


def crossover(loop):
    """Frequency where the continuous open-loop gain falls to 1."""
    return _unity(loop.open_loop, loop.f_ref * 1e-6, loop.f_ref * 100)


def phase_margin(loop, frequency=None):
    frequency = crossover(loop) if frequency is None else frequency
    return 180 + math.degrees(cmath.phase(loop.open_loop(frequency)))


@dataclass(frozen=True)
class Sampled:
    crossover: float
    margin_deg: float


def sampled_margin(loop):
    """Crossover and margin of the sampled loop, or None where it has no crossover below f_ref / 2."""
    nyquist = loop.f_ref / 2 * (1 - 1e-9)
    if abs(loop.sampled_open_loop(nyquist)) >= 1:
        return None
    frequency = _unity(loop.sampled_open_loop, loop.f_ref * 1e-6, nyquist)
    angle = math.degrees(cmath.phase(loop.sampled_open_loop(frequency)))
    return Sampled(frequency, 180 + angle)


def _unity(response, low, high):
    def excess(log_frequency):
        return math.log(abs(response(math.exp(log_frequency))))
    if excess(math.log(low)) <= 0 or excess(math.log(high)) >= 0:
        raise LoopError(f"the open-loop gain does not cross 1 between {low:g} and {high:g} Hz")
    return math.exp(brentq(excess, math.log(low), math.log(high), xtol=1e-12))


# noise through the closed loop

def _integral(loop, density):
    """Integral over frequency of density(f), on a log scale around the crossover."""
    centre = crossover(loop)
    low = math.log(centre) - NOISE_DECADES * math.log(10)
    high = math.log(centre) + NOISE_DECADES * math.log(10)
    with warnings.catch_warnings():
        warnings.simplefilter("error", IntegrationWarning)
        try:
            value, _ = quad(lambda log_f: density(math.exp(log_f)) * math.exp(log_f), low, high,
                            limit=NOISE_SUBDIVISIONS, epsrel=1e-7)
        except IntegrationWarning as warning:
            raise LoopError(f"a noise integral did not converge ({str(warning).splitlines()[0]})") from None
    if not math.isfinite(value) or value < 0:
        raise LoopError(f"a noise integral came out as {value}")
    return value


def _error_transfer(loop, frequency):
    return 1 / (1 + loop.open_loop(frequency))


def _seconds(phase_variance_rad2, f_vco):
    return math.sqrt(phase_variance_rad2) / (2 * math.pi * f_vco)


def resistor_transfer(loop, frequency):
    """Output phase in rad per volt of noise in series with the filter resistor."""
    s = 2j * math.pi * frequency
    flt = loop.filter
    control = (flt.c1 / flt.total) / (1 + s * flt.tau_pole)
    return control * 2 * math.pi * loop.kvco / s * _error_transfer(loop, frequency)


def resistor_jitter(loop, temp_k, f_vco):
    """Absolute jitter from the filter resistor's 4kTR."""
    density = 4 * BOLTZMANN * temp_k * loop.filter.r
    variance = _integral(loop, lambda f: density * abs(resistor_transfer(loop, f)) ** 2)
    return _seconds(variance, f_vco)


def control_transfer(loop, frequency):
    """Output phase in rad per volt of noise at the VCO's control input, after C2."""
    s = 2j * math.pi * frequency
    return 2 * math.pi * loop.kvco / s * _error_transfer(loop, frequency)


def control_path_jitter(loop, r_equivalent, temp_k, f_vco):
    density = 4 * BOLTZMANN * temp_k * r_equivalent
    variance = _integral(loop, lambda f: density * abs(control_transfer(loop, f)) ** 2)
    return _seconds(variance, f_vco)


def control_path_ceiling(loop, share_s, temp_k, f_vco):
    """Largest resistance whose 4kTR at the control input keeps the share."""
    return (share_s / control_path_jitter(loop, 1.0, temp_k, f_vco)) ** 2


def ring_jitter(loop, white_fm, f_vco):
    """Absolute jitter of a VCO with L(df) = a / df^2, high-passed by the loop.

    The one-sided phase spectrum is 2a / f^2 rad^2/Hz.
    """
    variance = _integral(loop, lambda f: 2 * white_fm / f**2 * abs(_error_transfer(loop, f)) ** 2)
    return _seconds(variance, f_vco)


def ring_ceiling(loop, share_s, f_vco):
    """Largest a = L(df) df^2 in Hz that keeps the ring's share."""
    return (share_s / ring_jitter(loop, 1.0, f_vco)) ** 2


def period_jitter(white_fm, f_vco, cycles=1):
    """Free-running jitter over a number of VCO cycles, sqrt(cycles a / f0^3)."""
    return math.sqrt(cycles * white_fm / f_vco**3)


def _ring_bound(temp_k, f_vco, excess_db):
    """a P of a ring at the excess over the bound L(df) = 7.33 kT/P (f0/df)^2."""
    return RING_BOUND_FACTOR * BOLTZMANN * temp_k * f_vco**2 * 10 ** (excess_db / 10)


def ring_power(white_fm, temp_k, f_vco, excess_db):
    """Ring power that reaches a within the excess over the bound."""
    return _ring_bound(temp_k, f_vco, excess_db) / white_fm


def ring_white_fm(power_w, temp_k, f_vco, excess_db):
    return _ring_bound(temp_k, f_vco, excess_db) / power_w


def pump_transfer(loop, frequency):
    """Output phase in rad per ampere of noise current into vctrl."""
    forward = loop.open_loop(frequency)
    return 2 * math.pi * loop.divide / loop.icp * forward / (1 + forward)


def pump_jitter(loop, current_density_a2_hz, f_vco):
    variance = _integral(loop, lambda f: current_density_a2_hz * abs(pump_transfer(loop, f)) ** 2)
    return _seconds(variance, f_vco)


# lock: static error and reference spur

def static_phase_error(reset_s, up, down):
    """fb minus ref in lock, in s, from the reset overlap of unequal UP and DN currents.

    Both currents flow for the reset pulse; the weaker one must then flow alone
    long enough to return the difference, so a stronger UP makes fb lead.
    """
    if up >= down:
        return -reset_s * (up / down - 1)
    return reset_s * (down / up - 1)


def pump_pulses(reset_s, up, down):
    """Current pulses of one locked reference period: (start, width, current), DN negative."""
    offset = static_phase_error(reset_s, up, down)
    if offset <= 0:
        return ((0.0, reset_s - offset, -down), (-offset, reset_s, up))
    return ((0.0, reset_s + offset, up), (offset, reset_s, -down))


@dataclass(frozen=True)
class Ripple:
    spur_dbc: float
    periodic_s: float
    grid_skew_s: float


def ripple(loop, reset_s, up, down, f_vco, slices, harmonics=RIPPLE_HARMONICS):
    """Reference spur and timing pattern of the VCO edges from the locked pump pulses.

    The pulses' Fourier series drives the filter and the VCO. The PFD sees a
    pattern that repeats every reference period as a constant error, so the
    loop does not act on it. The VCO edges of one reference period then
    deviate from a uniform grid: the part that repeats on each phase is static
    skew (grid_skew_s) and the rest is the periodic error that the converter
    sees at f_ref. The edges fall on the pulses' corners, where the series
    converges slowly, hence the many harmonics.
    """
    if loop.divide % slices:
        raise LoopError(f"a divide ratio of {loop.divide} does not hold {slices} phases a whole number of times")
    omega = 2 * math.pi * loop.f_ref
    k = np.arange(1, harmonics + 1)
    coefficient = np.zeros(harmonics, dtype=complex)
    for start, width, current in pump_pulses(reset_s, up, down):
        coefficient += current * np.exp(-1j * k * omega * start) * (1 - np.exp(-1j * k * omega * width)) / (1j * k * omega)
    coefficient /= loop.period
    cycles = loop.kvco * coefficient * loop.impedance(k * loop.f_ref) / (1j * k * omega)
    edges = np.arange(loop.divide)
    # two-sided series: each positive harmonic and its conjugate
    deviations = -2 * np.real(np.exp(1j * np.outer(edges, k) * omega / f_vco) @ cycles) / f_vco
    first = abs(cycles[0])
    spur = 20 * math.log10(2 * math.pi * first) if first > 0 else -math.inf
    means = np.array([deviations[phase::slices].mean() for phase in range(slices)])
    periodic = math.sqrt(np.mean((deviations - means[edges % slices]) ** 2))
    grid = math.sqrt(np.mean((means - means.mean()) ** 2))
    return Ripple(spur, periodic, grid)


def spur_from_periodic(periodic_s, f_vco):
    """Sideband in dBc of a sinusoidal timing error of this rms at f_ref on the VCO."""
    beta = 2 * math.pi * f_vco * periodic_s * math.sqrt(2)
    return 20 * math.log10(beta / 2)


def periodic_from_spur(spur_dbc, f_vco):
    beta = 2 * 10 ** (spur_dbc / 20)
    return beta / (2 * math.pi * f_vco * math.sqrt(2))


# lock transient, event by event

@dataclass(frozen=True)
class LockRun:
    ref_edges: tuple
    errors: tuple
    lock_time: float
    settled: bool



class _State:
    """Charge on the filter, the voltage across R and the VCO phase in cycles."""

    def __init__(self, loop, control, f_vco, v_lock):
        flt = loop.filter
        self.loop = loop
        self.charge = flt.total * control
        self.across = 0.0
        self.cycles = 0.0
        self.f_vco = f_vco
        self.v_lock = v_lock

    def control(self):
        flt = self.loop.filter
        return (self.charge + flt.c1 * self.across) / flt.total

    def advance(self, current, duration, commit=True):
        """Phase reached after the duration at this pump current; stores the state if asked."""
        flt = self.loop.filter
        tau = flt.tau_pole
        settled = current * tau / flt.c2
        decay = math.exp(-duration / tau)
        integral = (self.charge * duration + current * duration**2 / 2
                    + flt.c1 * (settled * duration + (self.across - settled) * tau * (1 - decay))) / flt.total
        cycles = self.cycles + self.f_vco * duration + self.loop.kvco * (integral - self.v_lock * duration)
        if commit:
            self.charge += current * duration
            self.across = settled + (self.across - settled) * decay
            self.cycles = cycles
        return cycles


def simulate_lock(loop, f_vco, v_lock, preset_v, start_s, reset_s=200e-12, up=None, down=None,
                  horizon_s=4.64e-6, band_s=100e-12, agree_s=10e-12, settled_edges=8):
    """Lock transient of the three-state PFD, pump, filter and a linear VCO.

    Both filter nodes start at v_lock + preset_v. The divider's first fb edge
    falls at one reference period and the first ref edge start_s later, so a
    negative start_s lets ref lead (UP first) and a positive one fb (DN first).
    The run stops once settled_edges successive errors lie within band_s and
    within agree_s of each other, as the lock bench does, or at the horizon.
    lock_time is the first ref edge of the last run of errors inside the band,
    or the horizon where the last error is outside it. settled says whether
    the stop rule fired; a slow tail can stay inside the band without it.
    """
    up = loop.icp if up is None else up
    down = loop.icp if down is None else down
    state = _State(loop, v_lock + preset_v, f_vco, v_lock)
    period = loop.period
    first_fb = period
    state.cycles = -first_fb * f_vco
    next_ref = first_fb + start_s
    if next_ref < 0:
        raise LoopError("the first reference edge must not come before the start")
    next_fb_cycles = 0.0
    divide = loop.divide
    now = 0.0
    up_on = down_on = False
    reset_at = math.inf
    ref_edges, fb_edges = [], []
    errors, error_times = [], []
    run_start = None

    def current():
        return (up if up_on else 0.0) - (down if down_on else 0.0)

    while now < horizon_s:
        # next event: ref edge, end of reset, or fb edge inside that window
        window_end = min(next_ref, reset_at, horizon_s)
        level = current()
        if state.advance(level, window_end - now, commit=False) >= next_fb_cycles:
            span = brentq(lambda dt: state.advance(level, dt, commit=False) - next_fb_cycles,
                          0.0, window_end - now, xtol=1e-16)
            state.advance(level, span)
            now += span
            fb_edges.append(now)
            next_fb_cycles += divide
            if not (up_on and down_on) and reset_at == math.inf:
                down_on = True
        else:
            state.advance(level, window_end - now)
            now = window_end
            if now >= horizon_s:
                break
            if now == reset_at:
                up_on = down_on = False
                reset_at = math.inf
            else:
                ref_edges.append(now)
                next_ref += period
                if reset_at == math.inf:
                    up_on = True
        if up_on and down_on and reset_at == math.inf:
            reset_at = now + reset_s

        # error at each ref edge, once an fb edge has passed it
        while len(errors) < len(ref_edges) and fb_edges and fb_edges[-1] > ref_edges[len(errors)]:
            ref = ref_edges[len(errors)]
            nearest = min(fb_edges[-3:], key=lambda edge: abs(edge - ref))
            errors.append(nearest - ref)
            error_times.append(ref)
            if abs(errors[-1]) < band_s:
                run_start = len(errors) - 1 if run_start is None else run_start
            else:
                run_start = None
            tail = errors[-settled_edges:]
            if (run_start is not None and len(errors) - run_start >= settled_edges
                    and max(tail) - min(tail) <= agree_s):
                return LockRun(tuple(error_times), tuple(errors), error_times[run_start], True)
    if run_start is None:
        return LockRun(tuple(error_times), tuple(errors), horizon_s, False)
    return LockRun(tuple(error_times), tuple(errors), error_times[run_start], False)
