"""ngspice runs through spicelib, one run folder per worker, and their raw files read back."""

import logging
import math
import os
import queue
import shutil
import threading
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.sim.sim_runner import SimRunner
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from .converter import InputError, read_toml

# spicelib logs failed runs on its own; a failure here is one line of ours
logging.getLogger("spicelib").addHandler(logging.NullHandler())
logging.getLogger("spicelib").propagate = False

LIBRARY = Path("libs.tech/combined/sky130.lib.spice")
COMBINED = Path("libs.tech/combined")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

# a safety net against a hung ngspice; no figure depends on it
RUN_TIMEOUT_S = 3600

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RESCAP_LEVELS = ("high", "low")


class SpiceError(InputError):
    pass


class KitNgspice(NGspiceSimulator):
    # the kit's own spinit asks for HSPICE compatibility, and so does signoff
    _compatibility_mode = "hsa"


# kit and model headers

def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set; the sky130A kit is looked for under it")
    kit = Path(root) / "sky130A"
    if not (kit / LIBRARY).is_file():
        raise InputError(f"{kit}: no sky130A kit there ({LIBRARY} is missing)")
    if not KitNgspice.spice_exe or not shutil.which(KitNgspice.spice_exe[0]):
        raise InputError("ngspice is not on this machine")
    return kit


def library_header(kit, section, temp_c):
    """Models from one section of the kit's combined library."""
    return f".lib {kit / LIBRARY} {section}\n.temp {temp_c:g}"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp_c: float
    vdd: float
    res: str
    cap: str


def read_corners(path):
    """The [[corner]] tables of a limits file."""
    table = read_toml(path, "limits file")
    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise InputError(f"{path}: no [[corner]] tables")
    corners = []
    for position, entry in enumerate(entries, start=1):
        name = entry.get("name")
        if not isinstance(name, str) or not name.isidentifier():
            raise InputError(f"{path}: corner {position} has no usable name ({name!r})")
        where = f"{path}: corner {name}"
        process = entry.get("process")
        if process not in PROCESSES:
            raise InputError(f"{where}: process {process!r} is not one of {', '.join(PROCESSES)}")
        numbers = {}
        for key in ("temp", "vdd"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise InputError(f"{where}: '{key}' must be a number, not {value!r}")
            numbers[key] = value
        if not -55 <= numbers["temp"] <= 150:
            raise InputError(f"{where}: temp {numbers['temp']:g} C is outside -55 to 150 C")
        if not 0 < numbers["vdd"] <= 2:
            raise InputError(f"{where}: vdd {numbers['vdd']:g} V is not a 1.8 V supply")
        levels = {}
        for key in ("res", "cap"):
            value = entry.get(key, "nom")
            if value != "nom" and value not in RESCAP_LEVELS:
                raise InputError(f"{where}: '{key}' must be high or low, not {value!r}")
            levels[key] = value
        corners.append(Corner(name, process, numbers["temp"], numbers["vdd"], levels["res"], levels["cap"]))
    if len({corner.name for corner in corners}) != len(corners):
        raise InputError(f"{path}: a corner name is used twice")
    return corners


def corner_header(kit, corner, temp_c=None):
    """The model header that signoff writes for a corner, at its own or another temperature."""
    combined = kit / COMBINED
    rescap = "res_{}__cap_{}".format(*("typical" if level == "nom" else level for level in (corner.res, corner.cap)))
    files = [
        f"continuous/parameters_fet_{corner.process}.spice",
        f"continuous/parameters_res_{corner.res}.spice",
        f"continuous/parameters_cap_{corner.cap}.spice",
        *(f"continuous/models_{part}.spice"
          for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
        f"corners/{corner.process}.spice",
        f"corners/{corner.process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    for name in files:
        if not (combined / name).is_file():
            raise InputError(f"{combined / name}: missing from the kit")
    return "\n".join([
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        *(f".include {combined / name}" for name in files),
        ".option seed=1",
        f".temp {corner.temp_c if temp_c is None else temp_c:g}",
    ])


# runs

class Worker:
    """One run folder, used by one ngspice at a time."""

    def __init__(self, folder, decks):
        self.folder = folder
        self.decks = decks
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        self.runner = SimRunner(simulator=KitNgspice, parallel_sims=1, timeout=RUN_TIMEOUT_S,
                                output_folder=folder, cwd=folder)

    def simulate(self, name, deck, outputs=()):
        """Run a deck; the raw file of its dot analyses, or the files its .control section writes."""
        products = [self.folder / f"{name}{suffix}" for suffix in (".raw", ".log", ".fail", ".exe.log")]
        products += [self.folder / output for output in outputs]
        for product in products:
            product.unlink(missing_ok=True)
        source = self.decks / f"{name}.spice"
        source.write_text(deck)
        self.runner.run_now(source, run_filename=source.name, exe_log=True)
        task = self.runner.completed_tasks[-1]
        deck_path = self.folder / source.name
        if task.retcode != 0:
            detail = (first_error(self.folder / f"{name}.fail") or first_error(self.folder / f"{name}.exe.log")
                      or getattr(task, "exception_text", None))
            raise SpiceError(f"{deck_path}: ngspice ended with code {task.retcode}"
                             + (f" ({detail})" if detail else ""))
        detail = first_error(self.folder / f"{name}.log")
        if detail:
            raise SpiceError(f"{deck_path}: {detail}")
        for output in outputs:
            if not (self.folder / output).is_file():
                raise SpiceError(f"{deck_path}: ngspice wrote no {output}")
        return self.folder / f"{name}.raw"


def first_error(path):
    """The first line of an ngspice log that reports an error or an aborted analysis."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError:
        return None
    for line in lines:
        text = line.strip()
        lowered = text.lower()
        if lowered.startswith("error") or "aborted" in lowered or "timestep too small" in lowered:
            return text
    return None


class Pool:
    """Worker folders under one folder, and the jobs that share them."""

    def __init__(self, folder, jobs, progress=None):
        self.folder = Path(folder)
        self.jobs = jobs
        self.progress = progress
        decks = self.folder / "decks"
        decks.mkdir(parents=True, exist_ok=True)
        self.free = queue.Queue()
        for index in range(jobs):
            self.free.put(Worker(self.folder / f"worker{index + 1}", decks))

    def run(self, jobs):
        """Results of (label, job) pairs in their order; each job gets a worker of its own."""
        totals = {}
        for label, _ in jobs:
            totals[label] = totals.get(label, 0) + 1
        done = dict.fromkeys(totals, 0)
        lock = threading.Lock()
        failed = threading.Event()

        def one(label, job):
            if failed.is_set():
                return None
            worker = self.free.get()
            try:
                result = job(worker)
            except BaseException:
                failed.set()
                raise
            finally:
                self.free.put(worker)
            with lock:
                done[label] += 1
                if self.progress and totals[label] > 1:
                    self.progress(f"{label} {done[label]}/{totals[label]}")
            return result

        with ThreadPoolExecutor(max_workers=self.jobs) as executor:
            futures = [executor.submit(one, label, job) for label, job in jobs]
            try:
                errors = [future.exception() for future in futures]
            except KeyboardInterrupt:
                # let the runs under way end, and start no more
                failed.set()
                for future in futures:
                    future.cancel()
                raise
        for error in errors:
            if error is not None:
                raise error
        return [future.result() for future in futures]


# raw files

Plot = namedtuple("Plot", "name traces")


def read_raw(path):
    """Every plot of a raw file, in the file's order."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no raw file")
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        plots = [Plot(plot.get_plot_name(), {name: np.asarray(plot.get_wave(name))
                                             for name in plot.get_trace_names()})
                 for plot in raw.plots]
    except Exception as error:
        raise SpiceError(f"{path}: unreadable raw file ({error})") from None
    if not plots:
        raise SpiceError(f"{path}: no plots in the raw file")
    return plots


def trace(plot, name, path, points=None):
    """One trace of a plot, checked for its length and for values that are not finite."""
    if name not in plot.traces:
        raise SpiceError(f"{path}: no trace '{name}' in '{plot.name}'")
    wave = plot.traces[name]
    if points is not None and len(wave) != points:
        raise SpiceError(f"{path}: '{name}' has {len(wave)} points, expected {points}")
    if len(wave) == 0 or not np.all(np.isfinite(wave)):
        raise SpiceError(f"{path}: '{name}' is empty or holds a value that is not finite")
    return wave
