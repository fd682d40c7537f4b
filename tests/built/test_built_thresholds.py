"""tgmux2_1's A0 delay in the threshold study against a deck of its own"""

import os
import re
import subprocess
from pathlib import Path

import pytest

from ibsplitvt.char import models as charmodels
from ibsplitvt.char import run, thresholds

ROOT = Path(__file__).resolve().parents[2]
CDL = ROOT / "cells" / "tgmux2_1.cdl"
VDD = 1.8
AGREEMENT = 0.05

# Junctions of an unshared terminal, as Magic extracts them (0.42 um in sg1_nand2_1, and
# 0.63 um in ptl_xor2_1)
JUNCTIONS = {"w=0.42": "ad=0.1113 as=0.1113 pd=1.37 ps=1.37",
             "w=0.63": "ad=0.16695 as=0.16695 pd=1.79 ps=1.79"}

DECK = """* tgmux2_1 A0 to X at tt, A1 {a1}, S low
.lib "{lib}" tt
.temp 25
.include "{netlist}"
Vpwr vpwr 0 {vdd}
Va0 a0 0 PULSE(0 {vdd} 0.2n 83.333p 83.333p 1.5n 4n)
Va1 a1 0 {a1_volts}
Vs s 0 0
Xdut a0 a1 s 0 0 vpwr vpwr x tgmux2_1
Cload x 0 5f
.control
tran 1p 3.5n
meas tran rise trig v(a0) val={half} rise=1 targ v(x) val={half} rise=1
meas tran fall trig v(a0) val={half} fall=1 targ v(x) val={half} fall=1
.endc
.end
"""


def own_netlist():
    """The CDL with fixed junctions on every device and 0.5 fF on each internal net."""
    lines = []
    for line in CDL.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            assert words[6:7] in ([key] for key in JUNCTIONS) and words[7:] == ["l=0.15"], (
                f"{words[0]} is not 0.42 or 0.63 by 0.15 um")
            line = f"{line} {JUNCTIONS[words[6]]}"
        if words and words[0].upper() == ".ENDS":
            lines += [f"Cw_{net} {net} 0 0.5f" for net in ("A0N", "A1N", "SN", "M")]
        lines.append(line)
    return "\n".join(lines) + "\n"


def own_delays(folder, a1):
    """Rising and falling delay from A0 to X, in s, from one ngspice run."""
    lib = charmodels.library(os.environ["PDK_ROOT"], "sky130A", whole=True)
    netlist = folder / "tgmux2_1_own.spice"
    netlist.write_text(own_netlist())
    deck = folder / f"a0_a1_{a1}.sp"
    deck.write_text(DECK.format(lib=lib, netlist=netlist, vdd=VDD, half=VDD / 2, a1=a1,
                                a1_volts=a1 * VDD))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = {}
    for edge in ("rise", "fall"):
        match = re.search(rf"^{edge}\s*=\s*([-\d.eE+]+)", result.stdout, re.M)
        assert match, f"ngspice gave no {edge} delay\n{result.stdout[-2000:]}{result.stderr[-2000:]}"
        found[edge] = float(match.group(1))
    return found


def test_a0_slower_edge(tmp_path):
    models, _ = thresholds.sources(None)
    corner = run.corners(ROOT / run.LIMITS)["tt"]

    # Run the study's own as-drawn variant
    netlist, _ = thresholds.schematic(CDL.read_text(), thresholds.CELL, str(CDL))
    study = thresholds.simulate("as_drawn", thresholds.MUX, netlist, models, corner,
                                tmp_path / "study")
    print(f"study: slower edge from A0 {study.a0 * 1e12:.1f} ps")

    # Run the deck of this test for both sensitising states
    slowest = 0.0
    for a1 in (0, 1):
        delays = own_delays(tmp_path, a1)
        print(f"own deck, A1 = {a1}: X rises {delays['rise'] * 1e12:.1f} ps, "
              f"falls {delays['fall'] * 1e12:.1f} ps")
        slowest = max(slowest, *delays.values())

    assert study.a0 == pytest.approx(slowest, rel=AGREEMENT)
