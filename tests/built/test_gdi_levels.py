"""gdi_f1_1 switching point and held low"""

import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "gdi_levels.py"
NETLIST = ROOT / "build" / "extracted" / "gdi_f1_1.spice"
SCHEMATIC = ROOT / "cells" / "gdi_f1_1.cdl"
CORNERS = {"tt": (1.8, 25), "ss": (1.6, 100)}

loaded = importlib.util.spec_from_file_location("gdi_levels", SCRIPT)
bench = importlib.util.module_from_spec(loaded)
loaded.loader.exec_module(bench)

# Saturation current at |Vgs| = |Vds| = 1.8 V of one 0.42 um by 0.15 um device at tt and 25 C
# (an ngspice operating point on the kit's models gives 185.4 uA for nfet_01v8, 75.9 uA for
# pfet_01v8 and 55.4 uA for pfet_01v8_hvt), and its threshold as ngspice reports it
# (@m...[vth]) at |Vgs| = 1.8 V and |Vds| = 0.9 V, where the inverter's output sits
FINGER_UM = 0.42
DEVICES = {
    "sky130_fd_pr__nfet_01v8": (185e-6, 0.784),
    "sky130_fd_pr__pfet_01v8": (76e-6, 0.706),
    "sky130_fd_pr__pfet_01v8_hvt": (55.4e-6, 0.819),
}

# A doubled width of either device moves the switching point by 45 to 66 mV at tt, and the
# square law leaves out the body effect in the stack (9 mV at four stacked nfets)
WINDOW_V = 0.02
HELD_LOW_V = 0.1

FIGURE = re.compile(r"^([a-z_]\w*) = (\S+)$")


def header(folder, corner):
    """A header with the kit's section for the corner written out, because ngspice takes
    several seconds to read the same section through .lib."""
    vdd, temp = CORNERS[corner]
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    text = (models / "sky130.lib.spice").read_text()
    match = re.search(rf"^\.lib {corner}\n(.*?)^\.endl {corner}$", text, re.M | re.S)
    assert match, f"sky130.lib.spice has no section {corner}"
    section = re.sub(r"^\.include (\S+)", lambda line: f'.include "{models / line[1]}"', match[1],
                     flags=re.M)
    path = folder / f"header_{corner}.spice"
    path.write_text(f"* Written by tests/built/test_gdi_levels.py for {corner}\n{section}"
                    f".option gmin=1e-15\n.temp {temp}\n.param vdd={vdd}\n")
    return path


def environment(folder, corner):
    vdd, temp = CORNERS[corner]
    return {"SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": corner, "SIGNOFF_VDD": str(vdd),
            "SIGNOFF_TEMP": str(temp), "SIGNOFF_HEADER": str(header(folder, corner)),
            "SIGNOFF_NETLIST": str(NETLIST), "SIGNOFF_DIR": str(folder / corner)}


def run_bench(folder, corner):
    """The figures that the bench prints at one corner."""
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=ROOT,
                            env={**os.environ, **environment(folder, corner), "OMP_NUM_THREADS": "1"})
    print(result.stderr.strip())
    assert result.returncode == 0, f"gdi_levels failed at {corner}:\n{result.stderr}"
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"gdi_levels printed {line!r} at {corner}"
        figures[match[1]] = float(match[2])
    print(f"{corner}: " + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()))
    return figures


@pytest.fixture(scope="module")
def cell():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run ibsplitvt build --all")
    return bench.read_cell(NETLIST.read_text())


@pytest.fixture(scope="module")
def figures(cell, tmp_path_factory):
    folder = tmp_path_factory.mktemp("gdi_levels")
    return {corner: run_bench(folder, corner) for corner in CORNERS}


def width(cell, device):
    words = [word for word in cell.lines[device.index].split() if word.startswith("w=")]
    assert len(words) == 1, f"{device.name} has no single w="
    return float(words[0][2:])


def first_inverter(cell):
    """The nfets of the first inverter's stack, from NB down to VGND, and its pfets."""
    found = bench.structure(cell)
    node, nb = found.node, found.nb
    nfets = [device for device in cell.devices if device.kind == "nfet" and device.gate == node]
    chain, net = [], nb
    while net != "vgnd":
        step = [device for device in nfets if device.joins(net) and device not in chain]
        assert len(step) == 1, f"the first inverter's nfets are not one series chain at {net}"
        chain.append(step[0])
        net = step[0].other(net)
    assert len(chain) == len(nfets), "the first inverter has nfets off its stack"
    pfets = [device for device in cell.devices if device.kind == "pfet" and device.gate == node
             and {device.drain, device.source} == {nb, "vpwr"}]
    return chain, pfets


def estimate(cell, vdd=1.8):
    """Switching point from the square law, I = Ion (Vov / (VDD - Vt))^2 for each device.

    The stack is one device of its fingers' series width and the pfets one of their summed
    width, so kn (Vin - VTN) ^ 2 = kp (VDD - Vin - VTP) ^ 2 gives
    Vin = (sqrt(kp) (VDD - VTP) + sqrt(kn) VTN) / (sqrt(kn) + sqrt(kp))."""
    chain, pfets = first_inverter(cell)
    ion_n, vtn = one_model(chain)
    ion_p, vtp = one_model(pfets)
    series = 1 / sum(FINGER_UM / width(cell, device) for device in chain)
    parallel = sum(width(cell, device) / FINGER_UM for device in pfets)
    kn = ion_n * series / (vdd - vtn) ** 2
    kp = ion_p * parallel / (vdd - vtp) ** 2
    print(f"stack of {len(chain)} nfets ({series:.3f} of one finger), {len(pfets)} pfets "
          f"({parallel:.2f} fingers): kn {kn * 1e6:.1f} uA/V^2, kp {kp * 1e6:.1f} uA/V^2")
    return (math.sqrt(kp) * (vdd - vtp) + math.sqrt(kn) * vtn) / (math.sqrt(kn) + math.sqrt(kp))


def one_model(devices):
    """Saturation current and threshold of the one model that the devices share."""
    models = {device.model for device in devices}
    assert len(models) == 1, f"the first inverter mixes {sorted(models)}"
    model = models.pop()
    assert model in DEVICES, f"no hand figures for {model}"
    return DEVICES[model]


def widened(cell, devices):
    """The cell's netlist with the given devices at twice their width."""
    lines = list(cell.lines)
    for device in devices:
        lines[device.index] = re.sub(r"\bw=(\S+)", lambda match: f"w={2 * float(match[1]):g}",
                                     lines[device.index])
    return bench.read_cell("\n".join(lines) + "\n")


def switching_point(folder, cell, name):
    """The bench's switching point of a netlist at tt."""
    found = bench.structure(cell)
    node, nb = found.node, found.nb
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{name}.spice"
    netlist.write_text(f"* Written by tests/built/test_gdi_levels.py\n"
                       + bench.probed(cell, "gdi_f1_1_probed", node, nb))
    corner = bench.Corner("tt", 1.8, header(folder, "tt"), folder)
    deck = bench.switch_deck(corner, netlist, bench.instance(cell, "gdi_f1_1_probed", node, nb))
    return bench.simulate(folder, name, deck, ["switch_v"])["switch_v"]


@pytest.mark.xfail(strict=True, reason="at the buffered cell's switching point both devices of "
                   "its first inverter sit near their thresholds, where the square law from Ion "
                   "misses by about 74 mV (0.865 V against the bench's 0.792 V at tt)")
def test_switching_point_matches_the_square_law(cell, figures):
    expected = estimate(cell)
    measured = figures["tt"]["switch_v"]
    print(f"tt switching point: bench {measured:.4f} V, hand estimate {expected:.4f} V")
    assert abs(measured - expected) <= WINDOW_V


def test_window_catches_a_doubled_current(cell, tmp_path):
    expected = estimate(cell)
    chain, pfets = first_inverter(cell)
    for name, devices in (("pfets", pfets), ("stack", chain)):
        moved = switching_point(tmp_path / name, widened(cell, devices), name)
        print(f"tt switching point with the {name} doubled: {moved:.4f} V, "
              f"{(moved - expected) * 1e3:+.1f} mV from the estimate")
        assert abs(moved - expected) > WINDOW_V


def test_complete_cell_holds_the_node_low_at_ss(figures):
    ss = figures["ss"]
    print(f"ss: node {ss['node_high_v']:.3f} V before P falls, {ss['node_cut_v']:.3f} V 1 ns after "
          f"with every keeper cut, {ss['node_low_v']:.2e} V 10 ns after in the complete cell, "
          f"{ss['static_current_pa']:.1f} pA from VPWR")
    assert ss["node_high_v"] > 0.9 * CORNERS["ss"][0]
    assert ss["node_low_v"] < HELD_LOW_V


@pytest.fixture(scope="module")
def schematic():
    if not SCHEMATIC.is_file():
        pytest.fail(f"{SCHEMATIC} is missing")
    return bench.read_cell(SCHEMATIC.read_text())


def test_schematic_runs_with_no_keeper_cut(schematic, tmp_path):
    # Run the bench on the schematic, whose restore is gated by P's complement and stays in,
    # so the node's low at 1 ns is already that of the complete cell at 10 ns
    found = bench.structure(schematic)
    print(f"schematic: node {found.node}, first inverter output {found.nb}, keepers "
          f"{[device.name for device in found.keepers]}")
    assert found.keepers == []
    variables = {**os.environ, **environment(tmp_path, "tt"), "SIGNOFF_NETLIST": str(SCHEMATIC),
                 "OMP_NUM_THREADS": "1"}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            cwd=ROOT, env=variables)
    print(result.stderr.strip())
    assert result.returncode == 0, result.stderr
    assert "no keeper found, so none is cut" in result.stderr
    figures = dict(FIGURE.match(line).groups() for line in result.stdout.splitlines())
    print(f"tt: node {float(figures['node_cut_v']):.3g} V at 1 ns, "
          f"{float(figures['node_low_v']):.3g} V at 10 ns")
    assert abs(float(figures["node_cut_v"]) - float(figures["node_low_v"])) < 1e-3
