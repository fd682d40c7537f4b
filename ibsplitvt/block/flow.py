"""Block flow on OpenROAD-flow-scripts"""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import cells
from ..char.run import workers
from ..char import libread
from . import pathcheck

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
TOOLS = ("make", "yosys", "openroad", "klayout", "iverilog", "vvp")
VARIABLES = ("FLOW_HOME", "PDK_ROOT")
MAKE_STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")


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


def config_text(design_dir, views):
    """config.mk of one build; both builds share it, so that only the swap differs."""
    joined = {kind: " ".join(str(path) for path in paths) for kind, paths in views.items()}
    return "\n".join([
        "# Written by ibsplitvt block from ibsplitvt/block/flow.py",
        f"export BLOCK_DIR = {design_dir}",
        f"export ADDITIONAL_LEFS = {joined['lef']}",
        f"export ADDITIONAL_LIBS = {joined['tt']}",
        f"export ADDITIONAL_GDS = {joined['gds']}",
        f"export ADDITIONAL_SITES = {SITE}",
        f"export DONT_USE_CELLS += {' '.join(cells.CELLS)}",
        f"export PRE_PDN_TCL = {HERE / 'pdn_before.tcl'}",
        f"export POST_PDN_TCL = {HERE / 'pdn_after.tcl'}",
        f"include {design_dir}/config.mk",
        "",
    ])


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


def openroad(script, build, name, settings):
    env = dict(os.environ, TMPDIR="/tmp", **settings)
    run(["openroad", "-exit", "-no_init", str(HERE / script)], build.work / f"{name}.log",
        build.work, env)


def corner_libs(views, pdk_root):
    return {f"IBS_LIBS_{corner.upper()}": " ".join([str(kit_lib(pdk_root, corner))]
                                                   + [str(path) for path in views[corner]])
            for corner in KIT_LIBS}


def pin_maps(maps):
    """Kit masters and their pin maps as a Tcl dict."""
    return " ".join(f"{master} {{{' '.join(' '.join(pair) for pair in pairs)}}}"
                    for master, pairs in maps.items())


def swap(build, views, pdk_root):
    """Run the swap step on 1_synth.odb and put its netlist back in its place."""
    swapped = build.work / "swap"
    swapped.mkdir(exist_ok=True)
    settings = dict(corner_libs(views, pdk_root),
                    IBS_ODB=str(build.results / "1_synth.odb"),
                    IBS_SDC=str(build.results / "1_synth.sdc"),
                    IBS_NAND2_MASTERS=" ".join(NAND2),
                    IBS_XOR2_MASTERS=" ".join(XOR2),
                    IBS_MUX2_MASTERS=" ".join(MUX2),
                    IBS_GDI_PINS=pin_maps(GDI_PINS),
                    IBS_OUT_ODB=str(swapped / "1_synth.odb"),
                    IBS_OUT_VERILOG=str(swapped / "1_synth_swapped.v"),
                    IBS_RECORD=str(swapped / "swap.json"),
                    IBS_PATH_REPORT=str(swapped / "path_tt.rpt"),
                    IBS_WORST_REPORT=str(swapped / "worst_tt.rpt"))
    openroad("swap.tcl", build, "swap", settings)
    record = read_json(swapped / "swap.json", "swap record")
    check_swapped(record, (swapped / "1_synth_swapped.v").read_text())
    worst = swapped / "worst_tt.rpt"
    if not worst.is_file() or "Slack" not in worst.read_text():
        raise FlowError(f"no report of the worst tt paths ({worst})")
    report = swapped / "path_tt.rpt"
    if not report.is_file():
        raise FlowError(f"no path report through a library cell ({report})")
    liberty = [kit_lib(pdk_root, "tt")] + views["tt"]
    try:
        record["pathcheck"] = pathcheck.check(report.read_text(), liberty)
    except pathcheck.PathError as error:
        raise FlowError(f"Liberty cross-check of {report}: {error}") from None
    shutil.copyfile(swapped / "1_synth.odb", build.results / "1_synth.odb")
    return record


def check_swapped(record, netlist):
    """Every library row cell must be in the swapped netlist."""
    missing = [name for name in cells.CELLS if not any(
        item["cell"] == name for item in record.get("kept", []))]
    if missing:
        raise FlowError(f"swap step placed no {', '.join(missing)}: no candidate kept "
                        "positive slack")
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
    settings = dict(corner_libs(views, pdk_root),
                    IBS_ODB=str(build.results / "6_final.odb"),
                    IBS_SDC=str(build.results / "6_final.sdc"),
                    IBS_SPEF=str(build.results / "6_final.spef"),
                    IBS_RECORD=str(build.work / "timing.json"))
    openroad("report.tcl", build, "report", settings)
    return read_json(build.work / "timing.json", "timing report")


def flow(build, design_dir, views, variables, cores):
    """One build from RTL to routed GDS, with its timing at both corners."""
    say(f"block: {build.name} build in {build.work}")
    if build.work.exists():
        shutil.rmtree(build.work)
    build.work.mkdir(parents=True)
    (build.work / "config.mk").write_text(config_text(design_dir, views))
    record = None
    for stage in MAKE_STAGES:
        start = time.monotonic()
        make(build, stage, cores, variables)
        build.times[stage] = time.monotonic() - start
        say(f"block: {build.name} {stage} {build.times[stage]:.0f} s")
        if stage == "synth" and build.swap:
            start = time.monotonic()
            record = swap(build, views, variables["PDK_ROOT"])
            build.times["swap"] = time.monotonic() - start
            say(f"block: {build.name} swap {build.times['swap']:.0f} s")
    start = time.monotonic()
    timing = report(build, views, variables["PDK_ROOT"])
    build.times["report"] = time.monotonic() - start
    return {"swap": record, "timing": timing, "times": build.times}


def removed(record, final_netlist):
    """Kept library instances that the flow took out of the final netlist. A name from a
    kept submodule (select10/_0_) is written as an escaped identifier."""
    return [item["instance"] for item in record["kept"]
            if not re.search(rf"\s\\?{re.escape(item['instance'])}\s+\(", final_netlist)]


def run_both(root, work, variables, jobs=None):
    """Both builds of crc16, side by side; returns their results."""
    root = Path(root).resolve()
    design_dir = root / "block" / "crc16"
    views = library_views(root)
    jobs = jobs or workers()
    cores = max(1, jobs // len(BUILDS))
    builds = {name: Build(name, Path(work).resolve() / name, name == "lib") for name in BUILDS}
    with ThreadPoolExecutor(len(builds)) as pool:
        futures = {name: pool.submit(flow, build, design_dir, views, variables, cores)
                   for name, build in builds.items()}
        results = {name: future.result() for name, future in futures.items()}
    final = (builds["lib"].results / "6_final.v").read_text()
    results["lib"]["removed"] = removed(results["lib"]["swap"], final)
    results["paths"] = {name: {"odb": str(build.results / "6_final.odb"),
                               "gds": str(build.results / "6_final.gds"),
                               "netlist": str(build.results / "6_final.v")}
                        for name, build in builds.items()}
    return results
