"""CRC-16 model, testbench and runner"""

import os
import re
import shlex
import shutil
import subprocess
from pathlib import Path

import pytest

from ibsplitvt.block.crc import crc16_ccitt, words
from ibsplitvt.block.sim import RTL, SimulationError, simulate
from mutants import wrong_polynomial

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
FIXTURE = TESTS / "fixtures" / "crc16_check_value.txt"
CASES = TESTS / "cases" / "crc16"
NAND_MAP = CASES / "nand_to_library.v"
CELL_MODELS = (ROOT / "cells" / "sg1_nand2_1.v", ROOT / "cells" / "sg2_nand2_1.v")
KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
FIELDS = ("width", "poly", "init", "refin", "refout", "xorout", "check")
GATE_MESSAGES = 200


def catalogue_entry(text):
    """The parameters of the one catalogue line in text, as numbers and booleans."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if len(lines) != 1:
        raise ValueError(f"expected one parameter line, found {len(lines)}")
    pairs = dict(re.findall(r'(\w+)=("[^"]*"|\S+)', lines[0]))
    entry = {}
    for field in FIELDS:
        if field not in pairs:
            raise ValueError(f"no {field} in {lines[0]!r}")
        value = pairs[field]
        if field in ("refin", "refout"):
            if value not in ("true", "false"):
                raise ValueError(f"{field}={value} is not true or false")
            entry[field] = value == "true"
        else:
            entry[field] = int(value, 0)
    return entry


def fake_vvp(tmp_path, monkeypatch, output):
    """A PATH with the real iverilog and a vvp that prints output and exits 0.

    The PATH holds nothing else, so the stand-in uses only shell builtins."""
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "iverilog").symlink_to(iverilog)
    vvp = tools / "vvp"
    vvp.write_text("#!/bin/sh\nprintf '%s\\n' " + " ".join(map(shlex.quote, output.splitlines()))
                   + "\n")
    vvp.chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))


# Python model

def test_model_gives_catalogue_check_value():
    entry = catalogue_entry(FIXTURE.read_text())
    assert entry["width"] == 16 and entry["poly"] == 0x1021 and entry["init"] == 0xFFFF
    assert not entry["refin"] and not entry["refout"] and entry["xorout"] == 0
    assert crc16_ccitt(b"123456789") == entry["check"] == 0x29B1


@pytest.mark.parametrize("text", [
    "",
    "# comment only\n",
    "width=16 poly=0x1021 init=0xffff refin=false refout=false xorout=0x0000\n",
    "width=16 poly=0x1021 init=0xffff refin=no refout=false xorout=0x0000 check=0x29b1\n",
    "width=16 poly=0x1021 init=0xffff refin=false refout=false xorout=0x0000 check=0x29zz\n",
    "width=16 poly=0x1021 init=0xffff refin=false refout=false xorout=0 check=0x29b1\n" * 2,
])
def test_garbled_catalogue_entry_is_refused(text):
    with pytest.raises(ValueError):
        catalogue_entry(text)


def test_model_chains_over_words():
    message = bytes(range(33))
    state = 0xFFFF
    for data, half in words(message):
        state = crc16_ccitt(bytes([data >> 8]) if half else data.to_bytes(2, "big"), state)
    assert state == crc16_ccitt(message)


def test_model_refuses_bad_input():
    with pytest.raises(ValueError):
        crc16_ccitt(b"1", 0x10000)
    with pytest.raises(TypeError):
        crc16_ccitt(9)


@pytest.mark.parametrize("message, expected", [
    (b"", []),
    (b"12", [(0x3132, False)]),
    (b"1", [(0x3100, True)]),
    (b"123456789", [(0x3132, False), (0x3334, False), (0x3536, False), (0x3738, False),
                    (0x3900, True)]),
])
def test_words(message, expected):
    assert words(message) == expected


# Testbench on the RTL

def test_testbench_passes_on_rtl(tmp_path):
    result = simulate(tmp_path)
    assert result.messages == 1000 and result.seed == 1
    assert result.words > 5000 and result.cycles > result.words
    assert "1000 of 1000 messages" in (result.folder / "simulation.log").read_text()


def test_run_folders_are_separate(tmp_path):
    first = simulate(tmp_path, messages=5)
    second = simulate(tmp_path, messages=5, seed=2)
    assert first.folder != second.folder
    assert first.words != second.words


def test_testbench_fails_on_wrong_polynomial(tmp_path):
    with pytest.raises(SimulationError, match=r"FAIL mismatches=\d+(.|\n)*check=check value"):
        simulate(tmp_path, rtl=wrong_polynomial(tmp_path), messages=50)


def test_cycle_limit(tmp_path):
    used = simulate(tmp_path, messages=50).cycles
    assert simulate(tmp_path, messages=50, cycles=used).cycles == used
    with pytest.raises(SimulationError, match=f"FAIL cycle limit {used - 1} reached"):
        simulate(tmp_path, messages=50, cycles=used - 1)


@pytest.mark.parametrize("arguments", [
    {"messages": 0}, {"messages": 1_000_001}, {"messages": True}, {"seed": -1}, {"seed": 2**31}, {"cycles": 0},
])
def test_bad_arguments_are_refused(tmp_path, arguments):
    with pytest.raises(SimulationError, match="whole number"):
        simulate(tmp_path, **arguments)


# Runner refusals

def test_missing_iverilog(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="iverilog is not on PATH"):
        simulate(tmp_path)


def test_missing_vvp(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "iverilog").symlink_to(shutil.which("iverilog"))
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(SimulationError, match="vvp is not on PATH"):
        simulate(tmp_path)


def test_missing_netlist(tmp_path):
    with pytest.raises(SimulationError, match="netlist .*missing"):
        simulate(tmp_path, netlist=tmp_path / "6_final.v")


def test_missing_cell_model(tmp_path):
    with pytest.raises(SimulationError, match="cell model .*missing"):
        simulate(tmp_path, netlist=RTL, models=[tmp_path / "sg1_nand2_1.v"])


def test_missing_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimulationError, match="kit model .*primitives.v is missing"):
        simulate(tmp_path, netlist=RTL)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SimulationError, match="PDK_ROOT is not set"):
        simulate(tmp_path, netlist=RTL)


def test_compile_error(tmp_path):
    broken = tmp_path / "broken.v"
    broken.write_text("module crc16 (input clk;\nendmodule\n")
    with pytest.raises(SimulationError, match="iverilog exited"):
        simulate(tmp_path, rtl=broken)


def test_netlist_without_cell_models_does_not_compile(tmp_path):
    netlist = tmp_path / "sg1.v"
    netlist.write_text(RTL.read_text().replace("module crc16 (", "module crc16_core (") + """
module crc16 (input clk, input rst_n, input init, input valid, input half,
              input [15:0] data, output [15:0] crc);
    wire unused;
    sg1_nand2_1 spare (.A(clk), .B(rst_n), .Y(unused));
    crc16_core core (.clk(clk), .rst_n(rst_n), .init(init), .valid(valid), .half(half),
                     .data(data), .crc(crc));
endmodule
""")
    with pytest.raises(SimulationError, match="Unknown module type: sg1_nand2_1"):
        simulate(tmp_path, netlist=netlist)
    assert simulate(tmp_path / "with", netlist=netlist, models=CELL_MODELS,
                    messages=20).messages == 20


@pytest.mark.parametrize("output, message", [
    ("qwerty 42\n$finish", "no summary line"),
    ("crc16_tb: PASSED everything", "no summary line"),
    ("crc16_tb: PASS messages=banana words=1 cycles=1 seed=1", "garbled summary"),
    ("crc16_tb: PASS messages=1000 words=1", "garbled summary"),
    ("crc16_tb: PASS messages=1000 words=1 cycles=2 seed=1\n"
     "crc16_tb: PASS messages=1000 words=1 cycles=2 seed=1", "2 summary lines"),
    ("crc16_tb: PASS messages=999 words=1 cycles=2 seed=1", "ran 999 messages"),
    ("crc16_tb: FAIL mismatches=3 messages=1000\n"
     "crc16_tb: mismatch message=7 check=message expected=1234 got=xxxx", "got=xxxx"),
])
def test_garbled_or_failing_output(tmp_path, monkeypatch, output, message):
    fake_vvp(tmp_path, monkeypatch, output)
    with pytest.raises(SimulationError, match=message):
        simulate(tmp_path / "work")


# Testbench on gate netlists

def synthesise(tmp_path, name, script):
    """A gate netlist of the RTL from Yosys, with the physical-only cells of a routed netlist."""
    assert shutil.which("yosys"), "yosys is not on PATH"
    liberty = Path(os.environ["PDK_ROOT"]) / KIT_LIBERTY
    assert liberty.is_file(), f"{liberty} is missing"
    netlist = tmp_path / f"{name}.v"
    # Flatten the kept select too, as the routed netlist is flat
    commands = (f"read_verilog {RTL}; setattr -mod -unset keep_hierarchy; "
                f"synth -top crc16 -flatten; dfflibmap -liberty {liberty}; "
                + script.format(liberty=liberty, map=NAND_MAP)
                + f"; opt_clean; write_verilog -noattr {netlist}")
    print(f"yosys: {name}", flush=True)
    subprocess.run(["yosys", "-q", "-p", commands], check=True, cwd=tmp_path,
                   stdin=subprocess.DEVNULL)

    # Add tap, fill and decap cells, which have no ports without USE_POWER_PINS
    text = netlist.read_text()
    extra = ("  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();\n"
             "  sky130_fd_sc_hd__fill_1 FILLER_0 ();\n"
             "  sky130_fd_sc_hd__decap_4 FILLER_1 ();\n"
             "  sky130_ef_sc_hd__decap_12 FILLER_2 ();\n")
    assert text.count("endmodule") == 1
    netlist.write_text(text.replace("endmodule", extra + "endmodule"))
    return netlist


@pytest.mark.parametrize("name, script, cell", [
    ("kit", "abc -liberty {liberty}", "sky130_fd_sc_hd__xor2_1"),
    ("sg1", "abc -g NAND; techmap -map {map}", "sg1_nand2_1"),
    ("sg2", "abc -g NAND; techmap -D SG2 -map {map}", "sg2_nand2_1"),
])
def test_testbench_passes_on_gate_netlist(tmp_path, name, script, cell):
    netlist = synthesise(tmp_path, name, script)
    assert cell in netlist.read_text()
    result = simulate(tmp_path / "work", netlist=netlist, models=CELL_MODELS,
                      messages=GATE_MESSAGES)
    assert result.messages == GATE_MESSAGES
