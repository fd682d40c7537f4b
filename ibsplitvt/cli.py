"""ibsplitvt command line"""

import argparse
import os
import shutil
import signal
import subprocess
import sys
import tempfile
from pathlib import Path

from . import cells, views
from .char import jobs as charjobs
from .char import run as charrun
from .char import views as charviews
from .block import command as blockcommand
from .block import flow as blockflow
from .block.flow import FlowError
from .char.libread import LibertyError
from .template import FitError

CHECKS = "drc,abutment,lvs,pex,lef,original"
CONFIG = "signoff/ibsplitvt.toml"
BUILD = "build"
KITS = ("sky130A",)


class UsageError(Exception):
    """A bad argument or a missing tool, found before anything is written."""


def parse(argv):
    parser = argparse.ArgumentParser(prog="ibsplitvt")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="draw cells and write their views under build/")
    build.add_argument("cells", nargs="*")
    build.add_argument("--all", action="store_true", help="every library cell")
    build.add_argument("--layout", action="store_true", help="write the layout only, no extraction")
    build.add_argument("--kit", default=os.environ.get("PDK", "sky130A"))
    check = commands.add_parser("check", help="signoff's drawn checks of the library")
    check.add_argument("cells", nargs="*")
    check.add_argument("--all", action="store_true")
    char = commands.add_parser("char", help="characterise cells and write Liberty, Verilog "
                                            "and datasheets under build/")
    char.add_argument("cells", nargs="*")
    char.add_argument("--all", action="store_true", help="every library cell")
    char.add_argument("--corner", action="append", dest="corners", metavar="CORNER",
                      help="a corner of the specification; give it once for each corner")
    char.add_argument("--kit", default=os.environ.get("PDK", "sky130A"))
    char.add_argument("--reference", action="store_true",
                      help="characterise the kit cells that the library is compared with")
    char.add_argument("--jobs", type=int, default=None,
                      help="ngspice runs at a time (default: every core)")
    commands.add_parser("views", help="copy built LEF, Liberty, Verilog and datasheets "
                                      "into the committed folders")
    block = commands.add_parser("block", help="route a block twice, all-kit and with library "
                                              "cells swapped in, and write its report")
    block.add_argument("design", help="the block: crc16")
    block.add_argument("--jobs", type=int, default=None,
                       help="cores for each build (default: every core)")
    block.add_argument("--shortest-period", action="store_true",
                       help="find the shortest clock period at which each build closes at ss "
                            "(several routes of each build)")
    return parser.parse_args(argv)


def select(args):
    if args.all and args.cells:
        raise UsageError("give cell names or --all, not both")
    names = list(cells.CELLS) if args.all else args.cells
    if not names:
        raise UsageError(f"no cell named; give --all or some of: {', '.join(cells.CELLS)}")
    unknown = [name for name in names if name not in cells.CELLS]
    if unknown:
        raise UsageError(f"unknown cell {unknown[0]!r}; accepted: {', '.join(cells.CELLS)}")
    return names


def need(tool):
    if shutil.which(tool) is None:
        raise UsageError(f"{tool} is not on PATH")


def kit_root(kit):
    if kit not in KITS:
        raise UsageError(f"unknown kit {kit!r}; accepted: {', '.join(KITS)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise UsageError("PDK_ROOT is not set")
    rcfile = views.magicrc(root, kit)
    if not rcfile.is_file():
        raise UsageError(f"kit {kit!r} has no {rcfile}")
    return root


def jobs(value):
    if value is not None and value < 1:
        raise UsageError(f"--jobs must be at least 1, not {value}")
    return value or charrun.workers()


def project_root():
    """Refuse a command run outside the project's root, where it would write a build/ folder."""
    if not Path(CONFIG).is_file():
        raise UsageError(f"run ibsplitvt from the project's root, the folder that holds {CONFIG}; "
                         f"{Path.cwd()} has none")


def writable(folder):
    """Refuse a build folder that can't be written, leaving nothing behind."""
    folder = Path(folder)
    if folder.exists() and not folder.is_dir():
        raise UsageError(f"{folder} is not a folder, so nothing can be written under it")
    probe = folder if folder.is_dir() else folder.resolve().parent
    try:
        with tempfile.TemporaryFile(dir=probe):
            pass
    except OSError as error:
        raise UsageError(f"{folder} can't be written: {error.strerror}") from None


def characterise(names, args):
    count = jobs(args.jobs)
    known = charrun.corners()
    chosen = args.corners or []
    if not chosen:
        raise UsageError(f"no corner named; give --corner once for each of: {', '.join(known)}")
    unknown = [name for name in chosen if name not in known]
    if unknown:
        raise UsageError(f"unknown corner {unknown[0]!r}; accepted: {', '.join(known)}")
    root = kit_root(args.kit)
    for tool in ("ngspice", "signoff"):
        need(tool)
    writable(BUILD)
    corners = list(dict.fromkeys(chosen))
    if args.reference:
        charviews.build_reference(corners, Path(BUILD), root, args.kit, CONFIG, workers=count)
    else:
        charviews.build(names, corners, Path(BUILD), root, args.kit, CONFIG, workers=count)
    return 0


def block(args):
    if args.design not in blockcommand.DESIGNS:
        raise UsageError(f"unknown block {args.design!r}; accepted: "
                         f"{', '.join(blockcommand.DESIGNS)}")
    count = jobs(args.jobs)
    try:
        blockflow.environment()
    except FlowError as error:
        raise UsageError(str(error)) from None
    blockflow.readable(blockflow.library_views(Path("."), gds=False))
    writable(BUILD)
    if args.shortest_period:
        blockcommand.shortest(args.design, ".", BUILD, count)
    else:
        blockcommand.run(args.design, ".", BUILD, count)
    return 0


def run(args):
    if args.command == "views":
        for source, target in views.copy_views(BUILD, "."):
            print(f"ibsplitvt: copied {source} to {target}")
        return 0
    if args.command == "block":
        return block(args)
    if args.command == "char" and args.reference:
        if args.cells or args.all:
            raise UsageError("--reference characterises the kit cells; give no cell names "
                             "and no --all with it")
        return characterise([], args)
    names = select(args)
    if args.command == "char":
        return characterise(names, args)
    if args.command == "check":
        need("signoff")
        return subprocess.run(["signoff", "run", CONFIG, "--only", CHECKS]).returncode
    root = kit_root(args.kit)
    need("magic")
    if not args.layout:
        need("signoff")
    writable(BUILD)
    views.build(names, Path(BUILD), root, args.kit, extract=not args.layout, config=CONFIG)
    return 0


def terminated(signum, frame):
    """Take SIGTERM as Ctrl-C, so that a run that is killed stops its ngspice runs too."""
    raise KeyboardInterrupt


def main(argv=None):
    args = parse(sys.argv[1:] if argv is None else argv)
    previous = signal.signal(signal.SIGTERM, terminated)
    try:
        project_root()
        return run(args)
    except (UsageError, FitError, views.BuildError, charrun.CharError,
            LibertyError, FlowError) as error:
        print(f"ibsplitvt: {error}", file=sys.stderr)
        return 2 if isinstance(error, UsageError) else 1
    except charjobs.Interrupted as error:
        print(f"ibsplitvt: {error}", file=sys.stderr)
        return 130
    except KeyboardInterrupt:
        print("ibsplitvt: interrupted", file=sys.stderr)
        return 130
    except OSError as error:
        print(f"ibsplitvt: {error}", file=sys.stderr)
        return 1
    finally:
        signal.signal(signal.SIGTERM, previous)


if __name__ == "__main__":
    sys.exit(main())
