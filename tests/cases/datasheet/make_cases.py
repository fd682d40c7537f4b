"""Datasheet cases from characterised results"""

import argparse
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
HERE = Path(__file__).resolve().parent
LIBRARY = ("sg1_nand2_1", "sg2_nand2_1", "tgmux2_1", "gdi_f1_1")
KIT = ("sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__mux2_1", "sky130_fd_sc_hd__and2b_1")

# Keys that the datasheet does not read
DROPPED = ("arcs", "slews", "loads", "ends", "written_by", "digest", "code_digest")


def source(name, kit_folder):
    if name in KIT:
        return ROOT / kit_folder / "tt" / f"{name}.json"
    return ROOT / "build" / "char" / "tt" / f"{name}.json"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit-from", default="doc/cells/reference",
                        help="folder of the kit cells' results by corner, such as build/char "
                             "before make views has copied them")
    args = parser.parse_args()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                            capture_output=True, check=True).stdout.strip()
    for name in (*LIBRARY, *KIT):
        path = source(name, args.kit_from)
        if not path.is_file():
            sys.exit(f"{path} is missing; run ibsplitvt char first")
        data = json.loads(path.read_text())
        kept = {key: value for key, value in data.items() if key not in DROPPED}
        header = {"written_by": f"tests/cases/datasheet/make_cases.py from "
                                f"{path.relative_to(ROOT)} (made at {data.get('commit')}) at "
                                f"commit {commit}; generated, do not edit"}
        body = json.dumps({**header, **kept}, indent=1)
        (HERE / f"{name}.tt.json").write_text("{" + body[1:].lstrip() + "\n")
        print(f"wrote {HERE / f'{name}.tt.json'}")


if __name__ == "__main__":
    main()
