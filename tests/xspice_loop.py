"""ngspice XSPICE runs of the loop and the figures read back from them."""

import math
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

import numpy as np

CASES = Path(__file__).parent / "cases" / "xspice"

F_VCO = 200e6
V_LOCK = 0.9

# d_osc's linear table reaches this far either side of the lock voltage
CONTROL_SPAN = 0.5

# a safety net against a hung ngspice; no figure depends on it
RUN_TIMEOUT_S = 600

STATES = {"0s", "1s", "0r", "1r", "0z", "1z", "0u", "1u", "Us", "Ur", "Uz", "Uu"}


class OutputError(Exception):
    pass


def render(name, **values):
    return Template((CASES / name).read_text()).substitute(
        {key: value if isinstance(value, str) else f"{value:.12g}" for key, value in values.items()})


def ngspice(folder, deck, files=None):
    """One batch run in its own folder, returning its output; anything on stderr or an error line fails it."""
    if not shutil.which("ngspice"):
        raise OutputError("ngspice is not on this machine")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "run.sp").write_text(deck)
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=RUN_TIMEOUT_S, check=False)
    complaint = [line for line in (done.stdout + done.stderr).splitlines()
                 if re.search(r"error|warning|unrecognized|below limit|above limit", line, re.I)]
    if done.returncode != 0 or done.stderr.strip() or complaint:
        detail = "; ".join(complaint or done.stderr.strip().splitlines() or [f"exit {done.returncode}"])
        raise OutputError(f"ngspice run in {folder} failed: {detail[:400]}")
    return done.stdout


# digital event listings

def rising_edges(path):
    """Times of the 0-to-1 changes in an eprint listing of one node."""
    if not path.is_file():
        raise OutputError(f"{path.name}: ngspice wrote no event listing")
    edges = []
    previous = None
    rows = 0
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 2 or not re.fullmatch(r"[-+0-9.eE]+", fields[0]):
            continue
        time, state = fields
        if state not in STATES:
            raise OutputError(f"{path.name}: unknown state {state!r} at {time}")
        rows += 1
        if state == "1s" and previous not in (None, "1s"):
            edges.append(float(time))
        previous = state
    if rows == 0:
        raise OutputError(f"{path.name}: no events in the listing")
    times = np.array(edges)
    if len(times) > 1 and np.any(np.diff(times) <= 0):
        raise OutputError(f"{path.name}: edge times do not increase")
    return times


def reference_file(edges, period):
    """d_source listing with a rising edge at each time and a falling one half a period later."""
    lines = ["* reference edges", "0 0s"]
    for edge in edges:
        lines.append(f"{edge:.15e} 1s")
        lines.append(f"{edge + period / 2:.15e} 0s")
    return "\n".join(lines) + "\n"


# the transient loop

def vco_table(kvco):
    return {
        "control_low": V_LOCK - CONTROL_SPAN,
        "control_high": V_LOCK + CONTROL_SPAN,
        "frequency_low": F_VCO - kvco * CONTROL_SPAN,
        "frequency_high": F_VCO + kvco * CONTROL_SPAN,
    }


def lock_deck(lp, preset_v, horizon_s, seed=1, noise="0", reset_s=200e-12, up=None, down=None):
    flt = lp.filter
    return render(
        "lock.sp", up=lp.icp if up is None else up, down=lp.icp if down is None else down,
        # the flop adds its own 2 ps before the reset reaches its output
        reset_delay=reset_s - 2e-12,
        c1=flt.c1, c2=flt.c2, r=flt.r, preset=V_LOCK + preset_v, noise=noise,
        divide=lp.divide, half_divide=lp.divide // 2, seed=seed, horizon=horizon_s,
        **vco_table(lp.kvco))


def run_loop(folder, lp, ref_edges, preset_v, horizon_s, **options):
    """Transient loop; rising edges of ref, fb, the VCO and its divide-by-4."""
    ngspice(folder, lock_deck(lp, preset_v, horizon_s, **options), {"ref.txt": reference_file(ref_edges, lp.period)})
    return {node: rising_edges(folder / f"{node}_edges.txt") for node in ("ref", "fb", "vco", "quarter")}


def phase_errors(ref, fb):
    """fb minus ref at each ref edge once an fb edge has passed it, from the nearest of the last three fb edges."""
    errors = []
    for edge in ref:
        after = np.searchsorted(fb, edge, side="right")
        if after >= len(fb):
            break
        candidates = fb[max(0, after - 2):after + 1]
        errors.append(candidates[np.argmin(np.abs(candidates - edge))] - edge)
    return np.array(errors)


def lock_time(ref, errors, horizon_s, band_s=100e-12, agree_s=10e-12, settled_edges=8):
    """The lock bench's stop rule over a whole run: (lock time, settled)."""
    run_start = None
    for index, error in enumerate(errors):
        if abs(error) < band_s:
            run_start = index if run_start is None else run_start
        else:
            run_start = None
        tail = errors[max(0, index + 1 - settled_edges):index + 1]
        if run_start is not None and index + 1 - run_start >= settled_edges and tail.max() - tail.min() <= agree_s:
            return ref[run_start], True
    if run_start is None:
        return horizon_s, False
    return ref[run_start], False


def sinusoid(times, values, frequency):
    """Complex amplitude of the sinusoid at this frequency, fitted with an offset."""
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.cos(omega * times), np.sin(omega * times), np.ones_like(times)])
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(cosine, -sine)


def unity_crossing(frequencies, gains):
    """Crossover and margin from sampled open-loop gains, interpolated in log frequency."""
    magnitude = np.log(np.abs(gains))
    below = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if len(below) != 1:
        raise OutputError(f"the open-loop gain crosses 1 {len(below)} times in the data, not once")
    index = below[0]
    weight = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    log_frequency = np.log(frequencies)
    crossover = math.exp(log_frequency[index] + weight * (log_frequency[index + 1] - log_frequency[index]))
    phase = np.unwrap(np.angle(gains))
    angle = phase[index] + weight * (phase[index + 1] - phase[index])
    margin = 180 + math.degrees(angle)
    # unwrap can leave the whole curve a turn away
    return crossover, (margin + 180) % 360 - 180


# phase-domain decks

def phase_model(lp):
    flt = lp.filter
    return {
        "pump_gain": lp.icp / (2 * math.pi),
        "c1": flt.c1, "c2": flt.c2, "r": flt.r,
        "vco_gain": 2 * math.pi * lp.kvco,
        "inverse_divide": 1 / lp.divide,
    }


def read_ac(path):
    if not path.is_file() or not path.read_text().strip():
        raise OutputError(f"{path.name}: ngspice wrote no .ac data")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise OutputError(f"{path.name}: unreadable .ac data ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 3:
        raise OutputError(f"{path.name}: expected frequency, real and imaginary columns, got {data.shape}")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def printed(stdout, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", stdout, re.M)
    if len(found) != 1:
        raise OutputError(f"{name}: printed {len(found)} times in the ngspice output, expected once")
    try:
        return float(found[0])
    except ValueError:
        raise OutputError(f"{name}: {found[0]!r} is not a number") from None
