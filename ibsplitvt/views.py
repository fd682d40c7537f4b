"""Build the layout views"""

import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells, lefcuts, template

MAGIC_SCRIPT = Path(__file__).parent / "magic" / "views.tcl"
SITE_LEF = "ibsplitvt_site.lef"


class BuildError(RuntimeError):
    """A build step that failed; the message is the one-line reason."""


def site_lef():
    return (f"# Written by ibsplitvt build from ibsplitvt/template.py\n"
            f"VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n"
            f"SITE ibsplitvt_dbl\n  CLASS CORE ;\n  SYMMETRY X Y ;\n"
            f"  SIZE {template.SITE:.3f} BY {template.HEIGHT:.3f} ;\nEND ibsplitvt_dbl\n"
            f"END LIBRARY\n")


def magicrc(pdk_root, kit):
    return Path(pdk_root) / kit / "libs.tech" / "magic" / f"{kit}.magicrc"


def write_layout(name, build):
    layout = cells.draw(name)
    layout.write(build / "mag" / f"{name}.mag")
    return layout


def run_magic(name, build, rcfile, layout):
    """Have Magic write GDS and LEF of one cell, in a run folder of its own."""
    run = build / "run" / name
    run.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, IBSPLITVT_CELL=name, IBSPLITVT_BUILD=str(build.resolve()))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile),
                             str(MAGIC_SCRIPT)], cwd=run, env=env, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    (run / "magic.log").write_text(result.stdout + result.stderr)
    lef = build / "lef" / f"{name}.lef"
    for view in (build / "gds" / f"{name}.gds", lef):
        if result.returncode != 0 or not view.is_file() or view.stat().st_size == 0:
            raise BuildError(f"Magic did not write {view} (see {run / 'magic.log'})")

    # Magic leaves contact cuts out, and the router must see them to keep its own vias clear
    try:
        text = lefcuts.add_cuts(lef.read_text(), layout)
    except lefcuts.LefError as error:
        raise BuildError(f"{lef}: {error}") from None

    # Name the generator in the first line of the LEF
    lef.write_text(f"# Written by ibsplitvt build (Magic lef write, mcon cuts added) from "
                   f"{cells.source(name)}\n" + text)
    return name


def build(names, build_dir, pdk_root, kit, extract=True, config="signoff/ibsplitvt.toml",
          report=print):
    build_dir = Path(build_dir)
    for folder in ("mag", "gds", "lef", "run"):
        (build_dir / folder).mkdir(parents=True, exist_ok=True)
    rcfile = magicrc(pdk_root, kit)

    # Draw every cell first so that a refused device stops the build early
    layouts = {}
    for name in names:
        layouts[name] = write_layout(name, build_dir)
        report(f"ibsplitvt: drew build/mag/{name}.mag")
    (build_dir / "lef" / SITE_LEF).write_text(site_lef())

    # Magic views, one worker a cell
    workers = max(1, min(len(names), os.cpu_count() or 1))
    with ThreadPoolExecutor(workers) as pool:
        for name in pool.map(lambda n: run_magic(n, build_dir, rcfile, layouts[n]), names):
            report(f"ibsplitvt: wrote build/gds/{name}.gds and build/lef/{name}.lef")

    if extract:
        command = ["signoff", "extract", config, *names]
        report("ibsplitvt: " + " ".join(command))
        result = subprocess.run(command, stdin=subprocess.DEVNULL)
        if result.returncode != 0:
            raise BuildError(f"signoff extract exited {result.returncode}")


# Built views and the committed folders they are copied into; the kit cells' results are the
# reference data that the datasheets read
COMMITTED = (("lef/*.lef", "lef"), ("lib/*/*.lib", "lib/{corner}"), ("verilog/*.v", "cells"),
             ("doc/cells/*.rst", "doc/cells"), ("doc/*.rst", "doc"),
             ("doc/block_period.json", "doc"),
             ("char/*/sky130_fd_sc_hd__*.json", "doc/cells/reference/{corner}"))


def copy_views(build_dir, root):
    """Copy the built LEF, Liberty, Verilog and datasheets into the committed folders."""
    build_dir, root = Path(build_dir), Path(root)
    copied = []
    for pattern, target in COMMITTED:
        for source in sorted(build_dir.glob(pattern)):
            folder = root / target.format(corner=source.parent.name)
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(source, folder / source.name)
            copied.append((str(source), str(folder / source.name)))
    if not any(target.endswith(".lef") for _, target in copied):
        raise BuildError("no LEF under build/lef; run ibsplitvt build --all first")
    return copied
