"""Characterisation jobs, one cell at one corner each"""

import dataclasses
import hashlib
import json
import os
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from importlib import metadata
from pathlib import Path

from . import deck, drivers, models, run, spawn
from .logic import CELLS

# Modules that decide a figure
MEASURING = ("deck.py", "measured.py", "models.py", "run.py")
HERE = Path(__file__).resolve().parent

# Seconds between progress lines
PROGRESS = 30

POWER = ("VGND", "VNB", "VPB", "VPWR")


class Interrupted(RuntimeError):
    """A run stopped by Ctrl-C; the message says what was kept."""


@dataclass
class Job:
    """One cell at one corner, and where its run stands."""
    name: str
    corner: str
    path: Path
    stage: str = "waiting"
    folder: Path = None
    count: int = 0
    started: float = None
    cpu: float = 0.0
    lock: threading.Lock = field(default_factory=threading.Lock, repr=False)

    @property
    def label(self):
        return f"{self.name} at {self.corner}"


def version():
    try:
        return f"ibsplitvt {metadata.version('ibsplitvt')}"
    except metadata.PackageNotFoundError:
        return "ibsplitvt (not installed)"


def code_digest():
    """A digest of the characteriser's deck and measurement code."""
    hashed = hashlib.sha256()
    for name in MEASURING:
        hashed.update(name.encode() + b"\0" + (HERE / name).read_bytes() + b"\0")
    return hashed.hexdigest()


def description(cell):
    """What a result depends on in the cell's description, with every arc it measures."""
    return {"name": cell.name, "groups": [list(group) for group in cell.groups],
            "outputs": cell.outputs, "max_capacitance": cell.max_capacitance,
            "diffusion": list(cell.diffusion),
            "arcs": [[output, group, list(side), sense] for output in cell.outputs
                     for group, side, sense in cell.arcs(output)]}


def digest(cell, corner, netlist_text, model_digest, code, driver_texts):
    """The digest under which a finished result counts: netlist, models, corner, the cell's
    description, the characteriser's code, and each driver with its netlist, of
    driver_texts [(driver, netlist text)]."""
    settings = {"cell": description(cell), "corner": corner, "code": code,
                "models": model_digest,
                "netlist": hashlib.sha256(netlist_text.encode()).hexdigest(),
                "drivers": [[one.role, one.description(),
                             hashlib.sha256(text.encode()).hexdigest()]
                            for one, text in driver_texts]}
    return hashlib.sha256(json.dumps(settings, sort_keys=True).encode()).hexdigest()


# Inputs

def check_netlist(cell, text, path):
    """Refuse an extracted netlist whose subcircuit lacks a port or a device, or has a
    statement that can't be read."""
    check_subckt(cell.name, [*cell.inputs, *cell.outputs, *POWER], text, path)


def check_subckt(name, pins, text, path):
    try:
        lines = deck.statements(text)
    except ValueError as error:
        raise run.CharError(f"{path}: {error}") from None
    inside, ports, devices = False, None, 0
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            inside, ports = True, words[2:]
        elif not inside:
            continue
        elif head == ".ends":
            break
        elif head[0] == "x" and len(words) >= 6 and words[5].startswith("sky130_fd_pr__"):
            devices += 1
        elif head[0] in "cr" and len(words) == 4:
            continue
        else:
            raise run.CharError(f"{path}: can't read {line[:60]!r} in {name}")
    else:
        if ports is not None:
            raise run.CharError(f"{path}: .subckt {name} has no .ends")
    if ports is None:
        raise run.CharError(f"{path} has no .subckt {name}")
    missing = [pin for pin in pins if pin not in ports]
    if missing:
        raise run.CharError(f"{path}: .subckt {name} has no port {missing[0]}")
    if not devices:
        raise run.CharError(f"{path}: .subckt {name} holds no device")


def sources(names, build, pdk_root, kit):
    """The model file and each cell's extracted netlist, read and checked:
    (model path, {name: (netlist path, text)})."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "")
    try:
        library = models.library(pdk_root, kit)
    except models.ModelError as error:
        raise run.CharError(str(error)) from None
    return library, sources_of(names, build)


def driver(build, chosen=None):
    """A driver with its extracted netlist, read and checked: (driver, text). The driver is
    inv_2 unless chosen gives another."""
    chosen = chosen or deck.inv2()
    path, text = netlist_of(chosen.name, build)
    check_subckt(chosen.name, sorted(chosen.pins), text, path)
    return dataclasses.replace(chosen, netlist=str(path)), text


def every_driver(build, pdk_root=None, chosen=None):
    """Every driver of the driven points with its netlist: [(driver, text)]."""
    if chosen is None:
        chosen = drivers.every(pdk_root)
    return [driver(build, one) for one in chosen]


def netlist_of(name, build):
    path = Path(build) / "extracted" / f"{name}.spice"
    if not path.is_file():
        raise run.CharError(f"{path} is missing; run ibsplitvt build or signoff extract first")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise run.CharError(f"{path} can't be read: {error}") from None
    return path.resolve(), text


def sources_of(names, build):
    netlists = {}
    for name in names:
        path, text = netlist_of(name, build)
        check_netlist(CELLS[name], text, path)
        netlists[name] = (path, text)
    return netlists


def expected(names, corner_names, build, pdk_root, kit, limits=run.LIMITS, chosen=None):
    """The digest that each cell's result must carry at each corner: {(name, corner): hex}."""
    return digests(names, corner_names, run.corners(limits), *sources(names, build, pdk_root,
                                                                       kit),
                   every_driver(build, pdk_root, chosen))


def digests(names, corner_names, table, library, netlists, driver_texts):
    code = code_digest()
    found = {}
    for corner in corner_names:
        try:
            model_digest = models.digest(library, table[corner]["process"])
        except models.ModelError as error:
            raise run.CharError(str(error)) from None
        for name in names:
            found[(name, corner)] = digest(CELLS[name], table[corner], netlists[name][1],
                                           model_digest, code, driver_texts)
    return found


# Result files

def write(path, text):
    """Write a file under a temporary name and rename it once it is complete."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.part")
    temporary.write_text(text)
    os.replace(temporary, path)


def text(header, result):
    """A result as JSON, with the header's keys first and the generator on the first line."""
    body = json.dumps({**header, **result}, indent=1)
    return "{" + body[1:].lstrip() + "\n"


def finished(path, wanted):
    """None where a result file is finished under the wanted digest, or why it is not."""
    if not path.is_file():
        return "no result"
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError):
        return f"{path} can't be read"
    if not isinstance(data, dict) or data.get("digest") != wanted:
        return f"{path} was made from another netlist, models, settings or characteriser"
    return None


# Runs

def characterise(names, corner_names, build="build", pdk_root=None, kit="sky130A",
                 limits=run.LIMITS, report=print, jobs=None, written_by="ibsplitvt char",
                 commit=None, chosen=None):
    """Characterise cells at corners into build/char/CORNER/CELL.json, keeping every result
    that is finished under its digest; returns the paths. chosen gives the drivers of the
    driven points, by default inv_2 and the weakest kit output."""
    build = Path(build)
    table = run.corners(limits)
    library, netlists = sources(names, build, pdk_root, kit)
    driver_texts = every_driver(build, pdk_root, chosen)
    wanted = digests(names, corner_names, table, library, netlists, driver_texts)
    code = code_digest()

    # Keep what an earlier run finished
    everything = [Job(name, corner, build / "char" / corner / f"{name}.json")
                  for name in names for corner in corner_names]
    todo = []
    for job in everything:
        reason = finished(job.path, wanted[(job.name, job.corner)])
        if reason is None:
            report(f"ibsplitvt: {job.label}: kept from an earlier run ({job.path})")
        else:
            if reason != "no result":
                report(f"ibsplitvt: {job.label}: {reason}, so it runs again")
            todo.append(job)
    if len(todo) < len(everything):
        report(f"ibsplitvt: {len(everything) - len(todo)} of {len(everything)} cells and "
               f"corners are finished; characterising the other {len(todo)}")

    def one(job):
        cell, corner = CELLS[job.name].check(), table[job.corner]
        netlist = netlists[job.name][0]
        job.started = time.monotonic()

        def stage(name, folder, count):
            with job.lock:
                job.stage, job.folder, job.count = name, folder, count

        def used(seconds):
            with job.lock:
                job.cpu += seconds

        with spawn.accounting(used):
            result, transients, retried = run.measure(
                cell, corner, netlist, library, build / "char" / "run" / job.name / job.corner,
                [one for one, _ in driver_texts], stage)
        header = {"written_by": f"{written_by} (ibsplitvt/char/run.py); generated, do not edit",
                  "kit": kit, "models": f"{models.CONTINUOUS} section {corner['process']}",
                  "netlist": f"build/extracted/{job.name}.spice from signoff extract",
                  "drivers": [f"build/extracted/{one.name}.spice from signoff extract"
                              for one, _ in driver_texts],
                  "characteriser": version(), "commit": commit or "not recorded",
                  "code_digest": code,
                  "digest": wanted[(job.name, job.corner)]}
        write(job.path, text(header, result))
        return transients, retried

    failures = []
    pool = ThreadPoolExecutor(max(1, jobs or run.workers()))
    running = {pool.submit(one, job): job for job in todo}
    last = time.monotonic()
    try:
        while running:
            done, _ = wait(running, timeout=PROGRESS, return_when=FIRST_COMPLETED)
            for future in done:
                job = running.pop(future)
                try:
                    transients, retried = future.result()
                except (run.CharError, spawn.Stopped, OSError, ValueError) as error:
                    failures.append(error if isinstance(error, run.CharError)
                                    else run.CharError(f"{job.label}: {error}"))
                    report(f"ibsplitvt: {job.label} failed: {error}")
                    continue
                report(f"ibsplitvt: characterised {job.label} ({transients} transients, "
                       f"{retried} run again with a longer window, {job.cpu:.0f} CPU-s, "
                       f"{time.monotonic() - job.started:.0f} s)")
            if time.monotonic() - last >= PROGRESS:
                last = time.monotonic()
                for line in progress(everything, running.values()):
                    report(line)
    except KeyboardInterrupt:
        spawn.stop()
        pool.shutdown(wait=True, cancel_futures=True)
        spawn.resume()
        kept = sum(1 for job in everything if finished(job.path, wanted[(job.name,
                                                                             job.corner)]) is None)
        raise Interrupted(f"interrupted; {kept} of {len(everything)} cells and corners are "
                          f"finished and kept under {build / 'char'}, and the next run starts "
                          f"from the other {len(everything) - kept}") from None
    pool.shutdown(wait=True)
    if failures:
        raise failures[0]
    return [job.path for job in everything]


def progress(everything, running):
    """One line for each running job, with its points done and left, and one for the run."""
    lines = []
    running = list(running)
    for job in running:
        with job.lock:
            stage, folder, count = job.stage, job.folder, job.count
        if folder is None:
            continue
        done = points_done(folder / "measured.txt")
        lines.append(f"ibsplitvt: {job.label}: {stage}, {done} of {count} points done, "
                     f"{max(0, count - done)} left")
    waiting = sum(1 for job in running if job.folder is None)
    finished_count = len(everything) - len(running)
    lines.append(f"ibsplitvt: {finished_count} of {len(everything)} cells and corners "
                 f"finished, {len(running) - waiting} running, {waiting} waiting")
    return lines


def points_done(path):
    """Points whose both runs an ngspice session has written to its measured.txt so far."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError):
        return 0
    runs = {}
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0] == "point":
            runs[words[1]] = runs.get(words[1], 0) + 1
    return sum(1 for count in runs.values() if count >= 2)
