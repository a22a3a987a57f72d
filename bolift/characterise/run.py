"""Running ngspice for every arc, slew and corner on a pool of workers."""

import os
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import deck, measure
from .settings import NGSPICE_TIMEOUT_S, PUSH_OUT, SEARCH_REACH_NS, SEARCH_STEPS, Corner

KIT = "ihp-sg13g2"


class RunError(Exception):
    pass


def spiceinit_path(pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RunError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    path = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise RunError(f"the kit's .spiceinit is missing: {path}")
    return path


def ngspice_path():
    found = shutil.which("ngspice")
    if found is None:
        raise RunError("ngspice is not on PATH")
    return found


def check_log(log, source):
    """ngspice keeps going after many errors, so its log is read as well as its exit code."""
    for number, line in enumerate(log.splitlines(), start=1):
        lowered = line.strip().lower()
        if lowered.startswith("error") or " error:" in lowered or "failed" in lowered \
                or "doanalyses" in lowered or "timestep too small" in lowered:
            raise RunError(f"{source}:{number}: {line.strip()}")


def run_deck(text, folder, name, spiceinit, timeout=NGSPICE_TIMEOUT_S):
    """Write name.sp in folder, run ngspice on it there and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice starts two OpenMP threads unless told otherwise, and OMP_NUM_THREADS
    # alone does not stop it, so the kit's .spiceinit gets num_threads added.
    if not (folder / ".spiceinit").is_file():
        kit_init = Path(spiceinit).read_text()
        (folder / ".spiceinit").write_text(kit_init.rstrip("\n") + "\nset num_threads=1\n")
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice_path(), "-b", deck_path.name], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RunError(f"{deck_path}: ngspice did not finish in {timeout} s") from None
    log = result.stdout + result.stderr
    log_path = folder / f"{name}.log"
    log_path.write_text(log)
    if result.returncode != 0:
        raise RunError(f"{deck_path}: ngspice exited with {result.returncode}, see {log_path}")
    check_log(log, str(log_path))
    return log


@dataclass(frozen=True)
class ArcJob:
    cell: str
    kind: object
    netlist: Path
    corner: Corner
    input_rises: bool
    slew_ns: float
    loads_pf: tuple
    steps_ns: tuple
    round: int = 0

    @property
    def name(self):
        sense = "rise" if self.input_rises else "fall"
        return f"{self.cell}.{self.corner.name}.{self.kind.input}_{sense}.{self.slew_ns:g}.{self.round}"


@dataclass(frozen=True)
class LeakageJob:
    cell: str
    kind: object
    netlist: Path
    corner: Corner

    @property
    def name(self):
        return f"{self.cell}.{self.corner.name}.leakage"


@dataclass
class ArcResult:
    job: ArcJob
    edges: list = field(default_factory=list)  # measure.Edge for each load


def run_arc(job, folder, spiceinit):
    text, records = deck.arc_deck(job.cell, job.kind, job.netlist, job.corner, job.input_rises,
                                  job.slew_ns, job.loads_pf, job.steps_ns, job.name)
    run_deck(text, folder, job.name, spiceinit)
    result = ArcResult(job)
    output_rises = job.kind.output_rises(job.input_rises)
    for record in records:
        trace = measure.read_trace(Path(folder) / record.file, deck.columns(job.kind))
        result.edges.append(measure.measure_edge(
            trace, job.corner.vdd, job.input_rises, output_rises, record.stimulus.start,
            f"{job.name} at {record.load_pf * 1000:g} fF"))
    return result


def run_leakage(job, folder, spiceinit):
    text = deck.leakage_deck(job.cell, job.kind, job.netlist, job.corner)
    log = run_deck(text, folder, job.name, spiceinit)
    return measure.parse_leakage(log, f"{Path(folder) / job.name}.log")


@dataclass(frozen=True)
class FlopArcJob:
    cell: str
    kind: object
    netlist: Path
    corner: Corner
    data_rises: bool
    slew_ns: float
    loads_pf: tuple
    steps_ns: tuple
    round: int = 0
    histories: tuple = deck.HISTORIES

    @property
    def name(self):
        return (f"{self.cell}.{self.corner.name}.{self.kind.clock}_{self.kind.output}{int(self.data_rises)}"
                f".{self.slew_ns:g}.{self.round}")


@dataclass
class FlopArcResult:
    job: FlopArcJob
    edges: list = field(default_factory=list)      # the slower history's measure.Edge at each load
    histories: list = field(default_factory=list)  # which history that was
    all_edges: dict = field(default_factory=dict)  # {(load, history): measure.Edge}


def run_flop_arc(job, folder, spiceinit):
    text, records = deck.flop_arc_deck(job.cell, job.kind, job.netlist, job.corner, job.data_rises,
                                       job.slew_ns, job.loads_pf, job.steps_ns, job.name, job.histories)
    run_deck(text, folder, job.name, spiceinit)
    result = FlopArcResult(job)
    clock, output = job.kind.clock.lower(), job.kind.output.lower()
    for record in records:
        columns = measure.read_columns(Path(folder) / record.file, deck.flop_columns(job.kind))
        trace = measure.clock_trace(columns, clock, output)
        result.all_edges[(record.load_pf, record.history)] = measure.measure_edge(
            trace, job.corner.vdd, True, job.data_rises, record.sequence.start,
            f"{job.name} at {record.load_pf * 1000:g} fF after the {record.history} history")
    for load in job.loads_pf:
        slowest = slowest_history({history: result.all_edges[(load, history)] for history in job.histories})
        result.edges.append(result.all_edges[(load, slowest)])
        result.histories.append(slowest)
    return result


def slowest_history(edges):
    """The history whose edge has the longest delay, from {history: measure.Edge}."""
    if not edges:
        raise RunError("no history was run")
    return max(edges, key=lambda history: edges[history].delay)


@dataclass(frozen=True)
class SearchJob:
    cell: str
    kind: object
    netlist: Path
    corner: Corner
    timing_type: str     # setup_rising or hold_rising
    data_rises: bool     # sense of the constrained D edge
    data_slew_ns: float
    clock_slew_ns: float
    load_pf: float
    step_ns: float

    @property
    def name(self):
        sense = "rise" if self.data_rises else "fall"
        return (f"{self.cell}.{self.corner.name}.{self.timing_type}_{sense}"
                f".{self.data_slew_ns:g}.{self.clock_slew_ns:g}")


def run_search(job, folder, spiceinit):
    text, trial, (failing, passing, far) = deck.search_deck(
        job.cell, job.kind, job.netlist, job.corner, job.timing_type, job.data_rises, job.data_slew_ns,
        job.clock_slew_ns, job.load_pf, job.step_ns, SEARCH_STEPS, SEARCH_REACH_NS, job.name)
    log = run_deck(text, folder, job.name, spiceinit)
    result = measure.parse_search(log, f"{Path(folder) / job.name}.log", SEARCH_STEPS, failing, passing, far,
                                  job.corner.vdd, trial.captured_high, PUSH_OUT)
    return replace(result, value=trial.figure(result.value))


@dataclass(frozen=True)
class PulseJob:
    cell: str
    kind: object
    netlist: Path
    corner: Corner
    phase: str           # high or low
    data_rises: bool     # the value captured after the pulse
    slew_ns: float
    load_pf: float
    step_ns: float

    @property
    def name(self):
        return f"{self.cell}.{self.corner.name}.{self.kind.clock}_{self.phase}{int(self.data_rises)}.{self.slew_ns:g}"


def run_pulse(job, folder, spiceinit):
    text, trial, (failing, passing, far) = deck.pulse_deck(
        job.cell, job.kind, job.netlist, job.corner, job.phase, job.data_rises, job.slew_ns, job.load_pf,
        job.step_ns, SEARCH_STEPS, SEARCH_REACH_NS, job.name)
    log = run_deck(text, folder, job.name, spiceinit)
    return measure.parse_search(log, f"{Path(folder) / job.name}.log", SEARCH_STEPS, failing, passing, far,
                                job.corner.vdd, trial.captured_high, PUSH_OUT)


@dataclass(frozen=True)
class FlopLeakageJob:
    cell: str
    kind: object
    netlist: Path
    corner: Corner

    @property
    def name(self):
        return f"{self.cell}.{self.corner.name}.leakage"


def run_flop_leakage(job, folder, spiceinit):
    """Every state by a transient, then its operating point started from the transient's nodes."""
    text, files = deck.state_decks(job.cell, job.kind, job.netlist, job.corner, job.name)
    run_deck(text, folder, f"{job.name}.states", spiceinit)
    texts = []
    for name in files:
        path = Path(folder) / name
        try:
            texts.append((str(path), path.read_text()))
        except (OSError, UnicodeDecodeError) as error:
            raise RunError(f"cannot read the node voltages {path}: {error}") from None
    log = run_deck(deck.leakage_flop_deck(job.cell, job.kind, job.netlist, job.corner, texts),
                   folder, job.name, spiceinit)
    return measure.parse_states(log, f"{Path(folder) / job.name}.log", deck.STATES)


@dataclass(frozen=True)
class PinJob:
    cell: str
    kind: object
    netlist: Path
    corner: Corner
    slew_ns: float
    step_ns: float

    @property
    def name(self):
        return f"{self.cell}.{self.corner.name}.pins.{self.slew_ns:g}"


@dataclass
class PinResult:
    job: PinJob
    edges: dict = field(default_factory=dict)  # {(pin, stored high, rises): measure.PinEdge}


def run_pins(job, folder, spiceinit):
    text, records = deck.pin_deck(job.cell, job.kind, job.netlist, job.corner, job.slew_ns, job.step_ns, job.name)
    run_deck(text, folder, job.name, spiceinit)
    result = PinResult(job)
    for record in records:
        columns = measure.read_columns(Path(folder) / record.file, deck.flop_columns(job.kind))
        pin = job.kind.clock if record.pin == "clock" else job.kind.data
        low = job.kind.clock_low if record.pin == "clock" else 0.0
        # CLK leaves its low level, D leaves the stored value
        leaves_up = record.pin == "clock" or not record.stored_high
        for rises, begin, end in ((leaves_up, record.sequence.start, record.back),
                                  (not leaves_up, record.back, record.sequence.stop)):
            result.edges[(record.pin, record.stored_high, rises)] = measure.pin_edge(
                columns, pin.lower(), job.corner.vdd, low, begin, end,
                f"{job.name} {pin} {'rise' if rises else 'fall'} storing {int(record.stored_high)}")
    return result


def default_workers():
    """One worker for each CPU that this process may run on."""
    if hasattr(os, "sched_getaffinity"):
        return len(os.sched_getaffinity(0))
    return os.cpu_count() or 1


def run_all(jobs, build, workers=None):
    """Run every job, each worker in its own folder under build; results in job order."""
    spiceinit = spiceinit_path()
    ngspice_path()
    workers = workers or default_workers()
    local = threading.local()
    counter = iter(range(1 << 30))
    lock = threading.Lock()

    def folder():
        if not hasattr(local, "folder"):
            with lock:
                local.folder = Path(build) / f"worker{next(counter)}"
        return local.folder

    runners = {ArcJob: run_arc, LeakageJob: run_leakage, FlopArcJob: run_flop_arc, SearchJob: run_search,
               FlopLeakageJob: run_flop_leakage, PinJob: run_pins, PulseJob: run_pulse}

    def one(job):
        return runners[type(job)](job, folder(), spiceinit)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(one, job) for job in jobs]
        try:
            return [future.result() for future in futures]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
