"""Liberty, Verilog and datasheet views"""

import json
import re
import subprocess
from pathlib import Path

from . import datasheet, drivers, jobs, levels, liberty, reference, run, thresholds, verilog
from .logic import CELLS, kits

KIT_LEF = "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"


def area(lef, macro=None):
    """Width times height of a MACRO in a LEF file (the only one, or the one named), um2."""
    if not lef.is_file():
        raise run.CharError(f"{lef} is missing; run ibsplitvt build first")
    text = lef.read_text()
    if macro is not None:
        found = re.search(rf"^MACRO {re.escape(macro)}\s*$(.*?)^END {re.escape(macro)}\s*$",
                          text, re.M | re.S)
        if not found:
            raise run.CharError(f"{lef} has no MACRO {macro}")
        text = found.group(1)
    sizes = re.findall(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M)
    if len(sizes) != 1:
        raise run.CharError(f"{lef} has {len(sizes)} SIZE statements, not one")
    width, height = (float(value) for value in sizes[0])
    return round(width * height, 4)


def commit():
    """The commit the views are made from, marked when the work tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no commit (not a git checkout)"
    return f"{head} with uncommitted changes" if dirty else head


def extract(names, config, report):
    command = ["signoff", "extract", config, *names]
    report("ibsplitvt: " + " ".join(command))
    status = subprocess.run(command, stdin=subprocess.DEVNULL).returncode
    if status != 0:
        raise run.CharError(f"signoff extract exited {status}")


def build(names, corners, build_dir, pdk_root, kit, config, report=print, workers=None):
    """Characterise library cells and write their Liberty, Verilog and datasheets."""
    build_dir = Path(build_dir)

    # Refuse a missing model file or netlist before signoff writes anything
    jobs.sources(names, build_dir, pdk_root, kit)
    chosen = drivers.every(pdk_root)
    report(driven_by(chosen))
    references = sorted({other for name in names for other in kits(name)})
    extract([*references, *(one.name for one in chosen)], config, report)

    # Refuse stale reference data
    wanted = jobs.expected(references, corners, build_dir, pdk_root, kit, chosen=chosen)
    code = jobs.code_digest()
    for name in references:
        for corner in corners:
            reference.read(name, corner, (code, wanted[(name, corner)]))
    report(f"ibsplitvt: reference data of {', '.join(references)} in {reference.FOLDER} "
           "matches the characteriser, models and netlists")

    jobs.characterise(names, corners, build_dir, pdk_root, kit, report=report, jobs=workers,
                      commit=commit(), chosen=chosen)

    # Run each threshold study again, so that the datasheet follows the schematic
    for name in names:
        if name in thresholds.REQUIRED:
            try:
                thresholds.study(pdk_root, workers or run.workers(),
                                 table_path=study_table(build_dir, name),
                                 folder=build_dir / "study" / "run", report=report)
            except thresholds.StudyError as error:
                raise run.CharError(f"threshold study of {name}: {error}") from None

    # Measure the node levels again with signoff sim, for the same reason
    levels.measure(names, corners, config, build_dir, report)
    write_views(names, corners, build_dir, pdk_root, kit, report)


def build_reference(corners, build_dir, pdk_root, kit, config, report=print, workers=None):
    """Characterise every kit cell that a library cell is compared with."""
    names = reference.kit_cells()
    chosen = drivers.every(pdk_root)
    report(driven_by(chosen))
    extract([*names, *(one.name for one in chosen)], config, report)
    paths = jobs.characterise(names, corners, build_dir, pdk_root, kit, report=report,
                              jobs=workers, written_by=reference.COMMAND, commit=commit(),
                              chosen=chosen)
    for path in paths:
        report(f"ibsplitvt: wrote {path}")
    report(f"ibsplitvt: make views copies them to {reference.FOLDER}/, where the datasheets "
           "read them")


def driven_by(chosen):
    """One line naming the drivers of the driven points."""
    named = []
    for one in chosen:
        text = f"{one.name} ({one.related} to {one.output}"
        if one.held:
            text += ", " + ", ".join(f"{pin} = {level}" for pin, level in one.held)
        if one.kohm is not None:
            text += f", {one.kohm:.1f} kohm"
        named.append(text + ")")
    return f"ibsplitvt: driven points behind {' and behind '.join(named)}"


def study_table(build_dir, name):
    return Path(build_dir) / "study" / f"{name}_thresholds.csv"


def study(build_dir, name):
    """The rows of a cell's threshold study, or None for a cell that has none."""
    if name not in thresholds.REQUIRED:
        return None
    try:
        return thresholds.read_table(study_table(build_dir, name))
    except thresholds.StudyError as error:
        raise run.CharError(f"threshold study of {name}: {error}") from None


def write_views(names, corners, build_dir, pdk_root, kit, report=print):
    """Liberty, Verilog and datasheets from the results under build/char/."""
    build_dir = Path(build_dir)

    def result(name, corner):
        if CELLS[name].reference:
            return reference.read(name, corner)
        path = build_dir / "char" / corner / f"{name}.json"
        if not path.is_file():
            raise run.CharError(f"{path} is missing; characterise {name} at {corner} first")
        return json.loads(path.read_text())

    made = commit()
    command = "ibsplitvt char " + " ".join(names) + "".join(f" --corner {c}" for c in corners)
    for name in names:
        cell_area = area(build_dir / "lef" / f"{name}.lef")
        libraries = {}
        for corner in corners:
            text = liberty.write(result(name, corner), cell_area,
                                 f"build/extracted/{name}.spice at {corner}")
            path = build_dir / "lib" / corner / f"{name}.lib"
            jobs.write(path, text)
            libraries[corner] = path
            report(f"ibsplitvt: wrote {path}")

        if "tt" in libraries:
            path = build_dir / "verilog" / f"{name}.v"
            jobs.write(path, verilog.model(libraries["tt"].read_text(), f"lib/tt/{name}.lib"))
            report(f"ibsplitvt: wrote {path}")
        else:
            report(f"ibsplitvt: no tt corner, so build/verilog/{name}.v is not written")

        kit_lef = Path(pdk_root) / kit / KIT_LEF
        compared, *others = kits(name)
        node = None
        if name in levels.ROWS:
            node = levels.read(levels.table(build_dir), name, corners)
        text = datasheet.write(
            CELLS[name], {corner: result(name, corner) for corner in corners},
            CELLS[compared], {corner: result(compared, corner) for corner in corners},
            area=cell_area, reference_area=area(kit_lef, compared),
            schematic=Path("cells") / f"{name}.cdl", command=command, commit=made,
            study=study(build_dir, name),
            others=[(CELLS[other], {corner: result(other, corner) for corner in corners},
                     area(kit_lef, other)) for other in others],
            levels=node)
        path = build_dir / "doc" / "cells" / f"{name}.rst"
        jobs.write(path, text)
        report(f"ibsplitvt: wrote {path}")
