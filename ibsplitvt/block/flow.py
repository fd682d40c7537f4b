"""Block flow on OpenROAD-flow-scripts"""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import cells
from ..char.run import workers
from ..char import libread, models
from ..char import run as char_run
from . import pathcheck, stagecheck

HERE = Path(__file__).parent
PLATFORM = "sky130hd"
SITE = "ibsplitvt_dbl"
KIT_LIBS = {
    "tt": "sky130_fd_sc_hd__tt_025C_1v80.lib",
    "ss": "sky130_fd_sc_hd__ss_100C_1v60.lib",
}
NAND2 = ("sky130_fd_sc_hd__nand2_1",)
XOR2 = ("sky130_fd_sc_hd__xor2_1",)
MUX2 = ("sky130_fd_sc_hd__mux2_1", "sky130_fd_sc_hd__mux2_2", "sky130_fd_sc_hd__mux2_4")

# Kit cells of !A & B and the gdi_f1_1 pin that takes each kit pin's net. The nor2b cells
# are candidates beside the and2b ones because ABC maps the block's !A & B terms to nor2b.
GDI_PINS = {
    **{f"sky130_fd_sc_hd__and2b_{drive}": (("A_N", "G"), ("B", "P"), ("X", "Y"))
       for drive in (1, 2, 4)},
    **{f"sky130_fd_sc_hd__nor2b_{drive}": (("A", "G"), ("B_N", "P"), ("Y", "Y"))
       for drive in (1, 2, 4)},
}
BUILDS = ("kit", "lib")
KIT = "sky130A"
TOOLS = ("make", "yosys", "openroad", "klayout", "iverilog", "vvp")
VARIABLES = ("FLOW_HOME", "PDK_ROOT")
MAKE_STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")

# Ports of both builds are buffered with a plain kit buffer, never a delay cell. Left to
# itself, buffer_ports picks the smallest buffer in the Liberty, sky130_fd_sc_hd__clkdlybuf4s50_1.
PORT_BUFFER = "sky130_fd_sc_hd__buf_2"
PORT_BUFFER_VARIABLE = "BUFFER_PORTS_ARGS"

# Undo passes
UNDO_PASSES = 2

# Coverage cells keep this fraction of the clock period in ss slack above the all-kit build's
# worst
MARGIN = 0.1

# Wire given to a net that an edit makes, between cells placed side by side (pF)
SHORT_NET_PF = 0.001


def say(line):
    """One whole line of progress, so that the two builds' lines never run together."""
    sys.stdout.write(line + "\n")
    sys.stdout.flush()


class FlowError(Exception):
    """A block flow that can't run or that failed."""


@dataclass
class Build:
    name: str
    work: Path
    swap: bool
    times: dict = field(default_factory=dict)

    @property
    def results(self):
        return self.work / "results" / PLATFORM / "crc16" / "base"


def environment(env=None, which=shutil.which):
    """Check the flow's variables, tools and kit files; return the variables."""
    env = os.environ if env is None else env
    missing = [name for name in VARIABLES if not env.get(name)]
    if missing:
        raise FlowError(f"{', '.join(missing)} not set; the block flow needs {', '.join(VARIABLES)}")
    absent = [tool for tool in TOOLS if which(tool) is None]
    if absent:
        raise FlowError(f"{', '.join(absent)} not on PATH; the block flow needs {', '.join(TOOLS)}")
    makefile = Path(env["FLOW_HOME"]) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"FLOW_HOME has no Makefile ({makefile})")
    for corner in KIT_LIBS:
        kit_lib(env["PDK_ROOT"], corner)
    return {name: env[name] for name in VARIABLES}


def kit_lib(pdk_root, corner):
    path = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / KIT_LIBS[corner]
    if not path.is_file():
        raise FlowError(f"kit Liberty for {corner} not found ({path})")
    return path


def library_views(root, gds=True):
    """The library's LEF, Liberty of both corners and built GDS, each checked to exist."""
    root = Path(root)
    names = list(cells.CELLS)
    views = {
        "lef": [root / "lef" / "ibsplitvt_site.lef"] + [root / "lef" / f"{name}.lef" for name in names],
        "tt": [root / "lib" / "tt" / f"{name}.lib" for name in names],
        "ss": [root / "lib" / "ss" / f"{name}.lib" for name in names],
    }
    if gds:
        views["gds"] = [root / "build" / "gds" / f"{name}.gds" for name in names]
    for kind, paths in views.items():
        for path in paths:
            if not path.is_file():
                hint = " (run ibsplitvt build --all)" if kind == "gds" else ""
                raise FlowError(f"library {kind} view missing: {path}{hint}")
    return views


def readable(views):
    """Refuse a committed Liberty or LEF that does not read, before the flow reaches it."""
    for corner in ("tt", "ss"):
        for path in views[corner]:
            try:
                library = libread.parse(path.read_text())
                library.one("cell", path.stem)
            except (OSError, UnicodeDecodeError, libread.LibertyError) as error:
                raise FlowError(f"{path} does not read: {error}") from None
    for path in views["lef"]:
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise FlowError(f"{path} does not read: {error}") from None
        names = re.findall(r"^\s*(?:MACRO|SITE)\s+(\S+)\s*$", text, re.M)
        ends = re.findall(r"^\s*END\s+(\S+)\s*$", text, re.M)
        if not names or any(name not in ends for name in names) or ends[-1:] != ["LIBRARY"]:
            raise FlowError(f"{path} does not read: a MACRO or SITE has no END, or the file "
                            "does not end with END LIBRARY")


def config_text(design_dir, views, pdk_root, sdc=None):
    """config.mk of one build; both builds share it, so that only the swap differs. The flow
    repairs timing at tt and at ss, with the kit's and the library's Liberty of each."""
    joined = {kind: " ".join(str(path) for path in paths) for kind, paths in views.items()}
    corners = {corner: " ".join([str(kit_lib(pdk_root, corner))] + [str(path) for path in
                                                                    views[corner]])
               for corner in KIT_LIBS}
    lines = [
        "# Written by ibsplitvt block from ibsplitvt/block/flow.py",
        f"export BLOCK_DIR = {design_dir}",
        f"export ADDITIONAL_LEFS = {joined['lef']}",
        f"export ADDITIONAL_LIBS = {joined['tt']}",
        f"export CORNERS = {' '.join(KIT_LIBS)}",
        *[f"export {corner.upper()}_LIB_FILES = {libs}" for corner, libs in corners.items()],
        f"export {PORT_BUFFER_VARIABLE} = -buffer_cell {PORT_BUFFER}",
        f"export ADDITIONAL_GDS = {joined['gds']}",
        f"export ADDITIONAL_SITES = {SITE}",
        f"export DONT_USE_CELLS += {' '.join(cells.CELLS)}",
        f"export PRE_PDN_TCL = {HERE / 'pdn_before.tcl'}",
        f"export POST_PDN_TCL = {HERE / 'pdn_after.tcl'}",
        f"include {design_dir}/config.mk",
    ]
    if sdc is not None:
        lines.append(f"export SDC_FILE = {sdc}")
    return "\n".join(lines + [""])


def run(command, log, cwd, env):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{command[0]} failed with exit {result.returncode} (log {log}):\n"
                        + "\n".join(tail))


def make(build, target, cores, variables):
    command = ["make", "-f", str(Path(variables["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={build.work / 'config.mk'}", f"WORK_HOME={build.work}",
               f"NUM_CORES={cores}", target]
    env = dict(os.environ, TMPDIR="/tmp")
    run(command, build.work / f"make_{target}.log", build.work, env)


def openroad(script, folder, name, settings):
    env = dict(os.environ, TMPDIR="/tmp", **settings)
    run(["openroad", "-exit", "-no_init", str(HERE / script)], Path(folder) / f"{name}.log",
        folder, env)


def corner_libs(views, pdk_root):
    return {f"IBS_LIBS_{corner.upper()}": " ".join([str(kit_lib(pdk_root, corner))]
                                                   + [str(path) for path in views[corner]])
            for corner in KIT_LIBS}


def pin_maps(maps):
    """Kit masters and their pin maps as a Tcl dict."""
    return " ".join(f"{master} {{{' '.join(' '.join(pair) for pair in pairs)}}}"
                    for master, pairs in maps.items())


def routed(build):
    """The routed database, constraints and parasitics of a build, each checked to exist."""
    files = {kind: build.results / f"6_final.{kind}" for kind in ("odb", "sdc", "spef")}
    for kind, path in files.items():
        if not path.is_file():
            raise FlowError(f"{build.name} build has no routed {kind} ({path})")
    return files


def common(views, pdk_root):
    return dict(corner_libs(views, pdk_root), IBS_GDI_PINS=pin_maps(GDI_PINS),
                IBS_PYTHON=sys.executable,
                PYTHONPATH=os.pathsep.join(filter(None, [str(HERE.parents[1]),
                                                         os.environ.get("PYTHONPATH")])))


def judge(kit, work, views, pdk_root, coverage=True):
    """Every candidate judged on the all-kit build's routed netlist and parasitics."""
    files = routed(kit)
    readable(views)
    work.mkdir(parents=True, exist_ok=True)
    settings = dict(common(views, pdk_root),
                    IBS_ODB=str(files["odb"]), IBS_SDC=str(files["sdc"]),
                    IBS_SPEF=str(files["spef"]),
                    IBS_NAND2_MASTERS=" ".join(NAND2),
                    IBS_XOR2_MASTERS=" ".join(XOR2),
                    IBS_MUX2_MASTERS=" ".join(MUX2),
                    IBS_MARGIN=str(MARGIN),
                    IBS_SHORT_NET_PF=str(SHORT_NET_PF),
                    IBS_COVERAGE="1" if coverage else "0",
                    IBS_WORK=str(work),
                    IBS_RECORD=str(work / "judge.json"))
    openroad("judge.tcl", work, "judge", settings)
    return read_json(work / "judge.json", "judge record")


def apply(build, kept, views, pdk_root):
    """Put the kept swaps into 1_synth.odb of a build and check the result."""
    swapped = build.work / "swap"
    swapped.mkdir(exist_ok=True)
    (swapped / "kept.json").write_text(json.dumps(kept, indent=1) + "\n")
    settings = dict(common(views, pdk_root),
                    IBS_ODB=str(build.results / "1_synth.odb"),
                    IBS_SDC=str(build.results / "1_synth.sdc"),
                    IBS_KEPT=str(swapped / "kept.json"),
                    IBS_OUT_ODB=str(swapped / "1_synth.odb"),
                    IBS_OUT_VERILOG=str(swapped / "1_synth_swapped.v"),
                    IBS_PATH_REPORT=str(swapped / "path_tt.rpt"),
                    IBS_WORST_REPORT=str(swapped / "worst_tt.rpt"))
    openroad("apply.tcl", swapped, "apply", settings)
    check_swapped(kept, (swapped / "1_synth_swapped.v").read_text())
    worst = swapped / "worst_tt.rpt"
    if not worst.is_file() or "Slack" not in worst.read_text():
        raise FlowError(f"no report of the worst tt paths ({worst})")
    check = None
    report = swapped / "path_tt.rpt"
    if any(item["cell"] == "sg1_nand2_1" for item in kept):
        liberty = [kit_lib(pdk_root, "tt")] + views["tt"]
        try:
            check = pathcheck.check(report.read_text(), liberty)
        except (OSError, pathcheck.PathError) as error:
            raise FlowError(f"Liberty cross-check of {report}: {error}") from None
    shutil.copyfile(swapped / "1_synth.odb", build.results / "1_synth.odb")
    return check


def stages(build, kept, views, pdk_root):
    """Each kept cell's stage against its kit cell on the build's own routed parasitics."""
    files = routed(build)
    work = build.work / "stage"
    work.mkdir(exist_ok=True)
    (work / "kept.json").write_text(json.dumps(kept, indent=1) + "\n")
    settings = dict(common(views, pdk_root),
                    IBS_ODB=str(files["odb"]), IBS_SDC=str(files["sdc"]),
                    IBS_SPEF=str(files["spef"]), IBS_KEPT=str(work / "kept.json"),
                    IBS_WORK=str(work), IBS_RECORD=str(work / "stage.json"))
    openroad("stage.tcl", work, "stage", settings)
    return read_json(work / "stage.json", "stage record")


def slower(stage):
    """Corners at which a library cell's stage is slower than its kit cell's."""
    return [corner for corner, figures in stage.get("corners", {}).items()
            if figures["library_ns"] > figures["kit_ns"]]


def last_of_their_cell(kept, losing, spares=()):
    """Keep every library cell in the block when its last swaps lose. The losing swap that kept
    the coverage margin on the all-kit routes stays as a coverage cell; failing that, the
    judge's spare coverage cell of that cell is placed. Returns the losing instances that stay
    and the spares to add."""
    staying, added = set(), []
    for cell in {item["cell"] for item in kept}:
        items = [item for item in kept if item["cell"] == cell]
        if not all(item["instance"] in losing for item in items):
            continue
        margin = [item for item in items if item.get("covers")]
        spare = [item for item in spares if item["cell"] == cell]
        if margin:
            margin[0]["kind"] = "coverage"
            margin[0]["note"] = "slower than its kit cell, kept as the only one in the block"
            staying.add(margin[0]["instance"])
        elif spare:
            added.append(dict(spare[0], kind="coverage",
                              note=f"placed for coverage once every swap to {cell} was undone"))
    return staying, added


def undo_loop(kept, build, check, passes=None, spares=()):
    """Build with the kept swaps, undo each swap whose stage is slower than its kit cell's and
    build again, at most passes times. Coverage cells and the island are never undone.
    build(kept) returns a result and check(result, kept) the stage of each kept cell."""
    passes = UNDO_PASSES if passes is None else passes
    kept = [dict(item) for item in kept]
    history = []
    for count in range(passes + 1):
        result = build(kept)
        timed = check(result, kept)
        losing = [stage for stage in timed if stage["kind"] == "swap" and slower(stage)]
        history.append({"kept": [item["instance"] for item in kept], "stages": timed,
                        "undone": [], "added": []})
        if not losing or count == passes:
            break
        names = {stage["instance"] for stage in losing}
        staying, added = last_of_their_cell(kept, names, spares)
        names -= staying
        history[-1]["undone"] = sorted(names)
        history[-1]["added"] = [item["instance"] for item in added]
        kept = [item for item in kept if item["instance"] not in names] + added
    return result, kept, history


def check_swapped(kept, netlist):
    """Every library row cell must be in the swapped netlist."""
    missing = [name for name in cells.CELLS if not any(
        item["cell"] == name for item in kept)]
    if missing:
        raise FlowError(f"swap step placed no {', '.join(missing)}: no candidate kept "
                        "its margin")
    absent = [name for name in cells.CELLS if f"{name} " not in netlist]
    if absent:
        raise FlowError(f"swapped netlist has no instance of {', '.join(absent)}")


def read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"{what} not written ({path})") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"{what} can't be read ({path}): {error}") from None


def report(build, views, pdk_root):
    files = routed(build)
    settings = dict(corner_libs(views, pdk_root),
                    IBS_ODB=str(files["odb"]), IBS_SDC=str(files["sdc"]),
                    IBS_SPEF=str(files["spef"]),
                    IBS_RECORD=str(build.work / "timing.json"))
    openroad("report.tcl", build.work, "report", settings)
    return read_json(build.work / "timing.json", "timing report")


def flow(build, design_dir, views, variables, cores, kept=None, sdc=None):
    """One build from RTL to routed GDS, with its timing at both corners. Where kept is given,
    those swaps go into the synthesised netlist."""
    say(f"block: {build.name} build in {build.work}")
    if build.work.exists():
        shutil.rmtree(build.work)
    build.work.mkdir(parents=True)
    (build.work / "config.mk").write_text(config_text(design_dir, views, variables["PDK_ROOT"],
                                                      sdc))
    check = None
    for stage in MAKE_STAGES:
        start = time.monotonic()
        make(build, stage, cores, variables)
        build.times[stage] = time.monotonic() - start
        say(f"block: {build.name} {stage} {build.times[stage]:.0f} s")
        if stage == "synth" and kept is not None:
            start = time.monotonic()
            check = apply(build, kept, views, variables["PDK_ROOT"])
            build.times["swap"] = time.monotonic() - start
            say(f"block: {build.name} swap {build.times['swap']:.0f} s")
    start = time.monotonic()
    timing = report(build, views, variables["PDK_ROOT"])
    build.times["report"] = time.monotonic() - start
    return {"timing": timing, "times": dict(build.times), "pathcheck": check}


def stage_check(build, views, variables, root, extracted, cores):
    """Every library instance of the final library build simulated in ngspice behind the
    driver of each arc that its worst paths take, against OpenSTA's stage delay."""
    pdk_root = variables["PDK_ROOT"]
    files = routed(build)
    work = build.work / "stagecheck"
    if work.exists():
        shutil.rmtree(work)
    (work / "paths").mkdir(parents=True)
    settings = dict(common(views, pdk_root),
                    IBS_ODB=str(files["odb"]), IBS_SDC=str(files["sdc"]),
                    IBS_SPEF=str(files["spef"]), IBS_CELLS=" ".join(cells.CELLS),
                    IBS_WORK=str(work / "paths"), IBS_RECORD=str(work / "paths.json"))
    openroad("stagecheck.tcl", work, "stagecheck", settings)
    try:
        corners = char_run.corners(Path(root) / char_run.LIMITS)
        model_files = {corner: (models.library(pdk_root, KIT), models.library(pdk_root, KIT,
                                                                               whole=True))
                       for corner in KIT_LIBS}
        return stagecheck.check(
            work / "paths.json", build.results / "6_final.v", files["spef"], files["sdc"],
            {corner: [kit_lib(pdk_root, corner)] + views[corner] for corner in KIT_LIBS},
            [corners[corner] for corner in KIT_LIBS], model_files, extracted, work / "runs",
            cores, stagecheck.signoff_extract(root, work / "extract", extracted))
    except (stagecheck.StageError, models.ModelError, char_run.CharError) as error:
        raise FlowError(f"stage check: {error}") from None


def removed(kept, final_netlist):
    """Kept library instances that the flow took out of the final netlist. A name from a
    kept submodule (select10/_0_) is written as an escaped identifier."""
    names = []
    for item in kept:
        names += item.get("instances", [item["instance"]]) if item["kind"] == "island" else [
            item["instance"]]
    return [name for name in names
            if not re.search(rf"\s\\?{re.escape(name)}\s+\(", final_netlist)]


def judged_library(kit, work, design_dir, views, variables, cores, sdc=None):
    """The judge on the all-kit build's routes, then the library build with its undo passes;
    returns the judge record, the library build and its result."""
    pdk_root = variables["PDK_ROOT"]
    start = time.monotonic()
    judged = judge(kit, work / "judge", views, pdk_root)
    judged["seconds"] = time.monotonic() - start
    say(f"block: judge {judged['seconds']:.0f} s, "
        f"{len(judged['kept'])} of {len(judged['candidates'])} candidates kept")

    library = Build("lib", work / "lib", True)

    def build(kept):
        library.times = {}
        return flow(library, design_dir, views, variables, cores, kept=kept, sdc=sdc)

    def check(result, kept):
        start = time.monotonic()
        timed = stages(library, kept, views, pdk_root)
        result["times"]["stage"] = time.monotonic() - start
        for stage in timed:
            if slower(stage):
                say(f"block: {stage['instance']} ({stage['cell']}) slower than "
                    f"{stage['master']} at {' and '.join(slower(stage))}")
        return timed

    result, kept, history = undo_loop(judged["kept"], build, check,
                                      spares=judged.get("spares", []))
    result["kept"] = kept
    result["passes"] = history
    result["removed"] = removed(kept, (library.results / "6_final.v").read_text())
    return judged, library, result


def run_both(root, work, variables, jobs=None, sdc=None):
    """The all-kit build, the judge on its routes, and the library build with its undo
    passes, in series; returns their results."""
    root = Path(root).resolve()
    design_dir = root / "block" / "crc16"
    views = library_views(root)
    readable(views)
    cores = jobs or workers()
    work = Path(work).resolve()

    kit = Build("kit", work / "kit", False)
    results = {"kit": flow(kit, design_dir, views, variables, cores, sdc=sdc)}
    results["judge"], library, results["lib"] = judged_library(
        kit, work, design_dir, views, variables, cores, sdc)
    results["paths"] = {name: {"odb": str(build.results / "6_final.odb"),
                               "gds": str(build.results / "6_final.gds"),
                               "netlist": str(build.results / "6_final.v")}
                        for name, build in (("kit", kit), ("lib", library))}
    return results
