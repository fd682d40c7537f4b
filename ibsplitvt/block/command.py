"""ibsplitvt block"""

import json
import subprocess
import time
from pathlib import Path

from .. import cells
from . import area, document, flow, period, sim

DESIGNS = ("crc16",)


def commit(root):
    """Short hash of HEAD, marked where the tree has uncommitted changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True,
                              capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               cwd=root, check=True, capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise flow.FlowError(f"can't read the commit: {error}") from None
    return f"{head} with uncommitted changes" if dirty.strip() else head


def run(design, root, build_dir, jobs=None):
    """Both builds, the gate-level run on the library build and the block report."""
    if design not in DESIGNS:
        raise flow.FlowError(f"unknown block {design!r}; accepted: {', '.join(DESIGNS)}")
    root = Path(root).resolve()
    work = Path(build_dir).resolve() / "block" / design
    start = time.monotonic()
    variables = flow.environment()
    results = flow.run_both(root, work, variables, jobs)
    results["jobs"] = jobs

    # Testbench on the routed netlist of the library build
    models = [root / "cells" / f"{name}.v" for name in cells.CELLS]
    netlist = Path(results["paths"]["lib"]["netlist"])
    began = time.monotonic()
    try:
        outcome = sim.simulate(work / "sim", netlist=netlist, models=models)
    except sim.SimulationError as error:
        raise flow.FlowError(f"routed netlist of the library build fails the CRC "
                             f"testbench: {error}") from None
    results["simulation"] = {"messages": outcome.messages, "words": outcome.words,
                             "cycles": outcome.cycles, "seed": outcome.seed,
                             "seconds": time.monotonic() - began}
    results["lib"]["times"]["gatesim"] = results["simulation"]["seconds"]

    # Cell area again from the LEF sizes
    lefs = [Path(variables["FLOW_HOME"]) / "platforms" / flow.PLATFORM / "lef"
            / "sky130_fd_sc_hd_merged.lef"] + flow.library_views(root, gds=False)["lef"]
    for build in flow.BUILDS:
        timing = results[build]["timing"]
        try:
            timing["lef_area_um2"] = area.check(timing["cells"], timing["cell_area_um2"], lefs)
        except area.AreaError as error:
            raise flow.FlowError(f"{build} build: {error}") from None

    # Transistor-level stage check of the final library build
    print("block: stage check of the library build", flush=True)
    library = flow.Build("lib", work / "lib", True)
    results["stagecheck"] = flow.stage_check(library, flow.library_views(root), variables, root,
                                             Path(build_dir).resolve() / "extracted",
                                             jobs or flow.workers())
    results["lib"]["times"]["stagecheck"] = results["stagecheck"]["seconds"]

    results["command"] = f"ibsplitvt block {design}"
    results["commit"] = commit(root)
    (work / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    report = write_report(design, root, build_dir, results)
    summary(results)
    print(f"block: wrote {report} and {work / 'results.json'} "
          f"in {time.monotonic() - start:.0f} s")
    return results


def periods_file(root):
    """The committed record of the last make block-period."""
    return Path(root) / "doc" / "block_period.json"


def write_report(design, root, build_dir, results, periods=None):
    """build/doc/block.rst from the results of both builds and the periods, by default those
    of the committed record."""
    try:
        sdc = document.constraints((root / "block" / design / "constraint.sdc").read_text())
    except (OSError, document.DocumentError) as error:
        raise flow.FlowError(f"block constraints: {error}") from None
    if periods is None and periods_file(root).is_file():
        periods = flow.read_json(periods_file(root), "period record")
    text = "\n".join(document.write(results, results["command"], results["commit"], sdc,
                                    periods)).rstrip() + "\n"
    report = Path(build_dir) / "doc" / "block.rst"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text)
    return report


def shortest(design, root, build_dir, jobs=None):
    """The shortest period at which each build closes at ss, by bisection; written to
    build/doc/block_period.json, and into build/doc/block.rst where the block has been run."""
    if design not in DESIGNS:
        raise flow.FlowError(f"unknown block {design!r}; accepted: {', '.join(DESIGNS)}")
    root = Path(root).resolve()
    work = Path(build_dir).resolve() / "block" / design / "period"
    variables = flow.environment()
    views = flow.library_views(root)
    design_dir = root / "block" / design
    base = (design_dir / "constraint.sdc").read_text()
    cores = jobs or flow.workers()
    kits = {}

    def kit_at(value):
        if value not in kits:
            folder = work / f"{value:.3f}"
            folder.mkdir(parents=True, exist_ok=True)
            sdc = folder / "constraint.sdc"
            sdc.write_text(period.with_period(base, value))
            build = flow.Build("kit", folder / "kit", False)
            result = flow.flow(build, design_dir, views, variables, cores, sdc=sdc)
            kits[value] = (build, sdc, result["timing"]["corners"]["ss"]["setup"]["slack_ns"])
        return kits[value]

    def lib_at(value):
        kit, sdc, _ = kit_at(value)
        _, _, result = flow.judged_library(kit, kit.work.parent, design_dir, views, variables,
                                           cores, sdc)
        return result["timing"]["corners"]["ss"]["setup"]["slack_ns"]

    found = {}
    for name, slack_at in (("kit", lambda value: kit_at(value)[2]), ("lib", lib_at)):
        print(f"block: shortest period of the {name} build")
        try:
            value, tried = period.shortest(slack_at)
        except period.PeriodError as error:
            raise flow.FlowError(f"{name} build: {error}") from None
        found[name] = {"period_ns": value,
                       "tried": [{"period_ns": key, "slack_ns": slack}
                                 for key, slack in tried.items()]}
        print(f"block: the {name} build closes at ss down to {value:.3f} ns")
    record = {"written_by": "ibsplitvt block --shortest-period (ibsplitvt/block/command.py)",
              "command": "make block-period", "commit": commit(root),
              "steps": period.STEPS, "resolution_ns": period.RESOLUTION_NS,
              "start_ns": period.START_NS, "builds": found}
    target = Path(build_dir) / "doc" / "block_period.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(record, indent=1) + "\n")
    print(f"block: wrote {target}")
    results = Path(build_dir) / "block" / design / "results.json"
    if results.is_file():
        report = write_report(design, root, build_dir, flow.read_json(results, "block results"),
                              record)
        print(f"block: wrote {report} with the periods")
    return record


def summary(results):
    for corner in ("tt", "ss"):
        kit = results["kit"]["timing"]["corners"][corner]["setup"]
        lib = results["lib"]["timing"]["corners"][corner]["setup"]
        print(f"block: {corner} worst path {kit['arrival_ns'] * 1000:.1f} ps all-kit, "
              f"{lib['arrival_ns'] * 1000:.1f} ps library, ratio "
              f"{lib['arrival_ns'] / kit['arrival_ns']:.3f}")
    for build in ("kit", "lib"):
        times = ", ".join(f"{stage} {seconds:.0f} s"
                          for stage, seconds in results[build]["times"].items())
        print(f"block: {build} stage times: {times}")
