"""Block flow set-up and swap record checks"""

import os
import re
from pathlib import Path

import pytest

from ibsplitvt import cells
from ibsplitvt.block import command, flow
from mutants import wrong_polynomial

ROOT = Path(__file__).resolve().parents[1]


def present(tool):
    return f"/usr/bin/{tool}"


def test_environment_names_a_missing_variable(tmp_path):
    with pytest.raises(flow.FlowError, match="FLOW_HOME not set"):
        flow.environment({"PDK_ROOT": str(tmp_path)}, present)


def test_environment_names_a_missing_tool(tmp_path):
    env = {"FLOW_HOME": str(tmp_path), "PDK_ROOT": str(tmp_path)}
    with pytest.raises(flow.FlowError, match="openroad not on PATH"):
        flow.environment(env, lambda tool: None if tool == "openroad" else present(tool))


def test_environment_needs_the_flow_makefile(tmp_path):
    env = {"FLOW_HOME": str(tmp_path), "PDK_ROOT": str(tmp_path)}
    with pytest.raises(flow.FlowError, match="no Makefile"):
        flow.environment(env, present)


def test_environment_needs_both_kit_corners(tmp_path):
    (tmp_path / "Makefile").write_text("all:\n")
    env = {"FLOW_HOME": str(tmp_path), "PDK_ROOT": str(tmp_path)}
    with pytest.raises(flow.FlowError, match="kit Liberty for tt"):
        flow.environment(env, present)


def test_library_views_name_a_missing_file(tmp_path):
    with pytest.raises(flow.FlowError, match="library lef view missing"):
        flow.library_views(tmp_path)


VIEWS = {"lef": [Path("/l/site.lef"), Path("/l/a.lef")], "tt": [Path("/t/a.lib")],
         "ss": [Path("/s/a.lib")], "gds": [Path("/g/a.gds")]}


def test_config_adds_the_library_and_keeps_it_out_of_synthesis():
    pdk_root = os.environ["PDK_ROOT"]
    text = flow.config_text(Path("/design"), VIEWS, pdk_root)
    assert text.splitlines()[0].startswith("# Written by ibsplitvt block")
    assert "export ADDITIONAL_LEFS = /l/site.lef /l/a.lef" in text
    assert "export ADDITIONAL_LIBS = /t/a.lib" in text
    assert "export ADDITIONAL_GDS = /g/a.gds" in text
    assert f"export ADDITIONAL_SITES = {flow.SITE}" in text
    assert f"export DONT_USE_CELLS += {' '.join(cells.CELLS)}" in text
    assert text.rstrip().endswith("include /design/config.mk")


def test_config_repairs_at_both_corners_with_a_plain_port_buffer():
    pdk_root = os.environ["PDK_ROOT"]
    text = flow.config_text(Path("/design"), VIEWS, pdk_root)
    assert "export CORNERS = tt ss" in text
    for corner, path in (("TT", "/t/a.lib"), ("SS", "/s/a.lib")):
        line = next(line for line in text.splitlines()
                    if line.startswith(f"export {corner}_LIB_FILES = "))
        print(line)
        assert str(flow.kit_lib(pdk_root, corner.lower())) in line and line.endswith(path)
    assert "export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2" in text
    assert "clkdlybuf" not in flow.PORT_BUFFER and "dly" not in flow.PORT_BUFFER


def test_config_takes_another_sdc_after_the_design_config():
    text = flow.config_text(Path("/design"), VIEWS, os.environ["PDK_ROOT"], Path("/w/p.sdc"))
    lines = text.rstrip().splitlines()
    assert lines[-2:] == ["include /design/config.mk", "export SDC_FILE = /w/p.sdc"]


def record(*kept):
    return [{"instance": f"u{index}", "cell": cell, "kind": "swap"}
            for index, cell in enumerate(kept)]


def netlist(*kept):
    return "\n".join(f"  {cell} u{index} (.A(a));" for index, cell in enumerate(kept))


def test_gdi_pin_maps_as_a_tcl_dict():
    maps = flow.pin_maps(flow.GDI_PINS)
    print(maps)
    assert "sky130_fd_sc_hd__and2b_1 {A_N G B P X Y}" in maps
    assert "sky130_fd_sc_hd__nor2b_4 {A G B_N P Y Y}" in maps


def test_flow_synthesis_of_crc16_leaves_mux2_and_gdi_candidates(tmp_path):
    variables = flow.environment()
    build = flow.Build("kit", tmp_path / "kit", False)
    build.work.mkdir()

    # Synthesis reads no GDS, so the test needs no built layout
    views = dict(flow.library_views(ROOT, gds=False), gds=[])
    (build.work / "config.mk").write_text(flow.config_text(ROOT / "block" / "crc16", views,
                                                           variables["PDK_ROOT"]))
    print(f"synthesising crc16 in {build.work}")
    flow.make(build, "synth", 1, variables)
    synthesised = (build.results / "1_2_yosys.v").read_text()
    masters = re.findall(r"^\s*(\w+)\s+\S+\s*\(", synthesised, re.M)
    muxes = [name for name in masters if name in flow.MUX2]
    print(f"mux2 cells after synthesis: {len(muxes)}")
    assert muxes

    # The kept mask of data bit 3 leaves a candidate for gdi_f1_1
    mask = re.search(r"^module crc16_mask\b(.*?)^endmodule", synthesised, re.M | re.S)
    assert mask, "no module crc16_mask in the synthesised netlist"
    kept = re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", mask.group(1), re.M)
    print(f"mask of data bit 3 after synthesis: {kept}")
    assert len(kept) == 1 and kept[0] in flow.GDI_PINS


def test_swapped_netlist_with_every_library_cell_passes():
    flow.check_swapped(record(*cells.CELLS), netlist(*cells.CELLS))


@pytest.mark.parametrize("missing", list(cells.CELLS))
def test_swap_record_without_a_library_cell_fails(missing):
    kept = [name for name in cells.CELLS if name != missing]
    with pytest.raises(flow.FlowError, match=f"placed no {missing}"):
        flow.check_swapped(record(*kept), netlist(*kept))


def test_swapped_netlist_without_a_recorded_cell_fails():
    kept = list(cells.CELLS)
    with pytest.raises(flow.FlowError, match="no instance of"):
        flow.check_swapped(record(*kept), netlist(*kept[:-1]))


def test_removed_lists_kept_instances_missing_from_the_final_netlist():
    kept = record("sg1_nand2_1", "sg2_nand2_1")
    final = "  sg1_nand2_1 u0 (.A(a));\n"
    assert flow.removed(kept, final) == ["u1"]
    assert flow.removed(kept, final + "  sg2_nand2_1 u1 (.A(a));\n") == []


def test_removed_counts_the_island_by_its_own_instances():
    kept = [{"instance": "_175_", "cell": "sg2_nand2_1", "kind": "island",
             "instances": ["sg2_175_n1", "sg2_175_x"]}]
    assert flow.removed(kept, "  sg2_nand2_1 sg2_175_n1 (.A_F(a));\n") == ["sg2_175_x"]


def test_removed_reads_escaped_names():
    kept = [{"instance": "select10/_0_", "cell": "tgmux2_1", "kind": "swap"}]
    assert flow.removed(kept, " tgmux2_1 \\select10/_0_  (.A0(a),\n") == []
    assert flow.removed(kept, " tgmux2_1 \\select10/_1_  (.A0(a),\n") == ["select10/_0_"]


def test_unreadable_record_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="not written"):
        flow.read_json(tmp_path / "absent.json", "swap record")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(flow.FlowError, match="can't be read"):
        flow.read_json(tmp_path / "bad.json", "swap record")


def test_unknown_block_is_refused(tmp_path):
    with pytest.raises(flow.FlowError, match="unknown block 'nope'"):
        command.run("nope", ROOT, tmp_path)


def test_failing_tool_names_its_log(tmp_path):
    with pytest.raises(flow.FlowError, match="false failed with exit 1"):
        flow.run(["false"], tmp_path / "false.log", tmp_path, {"PATH": "/usr/bin:/bin"})


def fake_results(netlist):
    timing = {"cells": {}, "cell_area_um2": 0.0}
    return {"kit": {"timing": timing, "times": {}},
            "lib": {"timing": timing, "times": {}},
            "paths": {"lib": {"netlist": str(netlist)}}}


def test_block_fails_when_the_routed_netlist_fails_the_testbench(tmp_path, monkeypatch):
    wrong = wrong_polynomial(tmp_path)
    monkeypatch.setattr(flow, "run_both", lambda root, work, variables, jobs: fake_results(wrong))
    with pytest.raises(flow.FlowError, match="fails the CRC testbench"):
        command.run("crc16", ROOT, tmp_path, jobs=1)
    assert not (tmp_path / "doc" / "block.rst").exists()


def test_block_fails_on_an_area_that_does_not_add_up(tmp_path, monkeypatch):
    rtl = ROOT / "block" / "crc16" / "rtl" / "crc16.v"
    results = fake_results(rtl)
    results["kit"]["timing"] = {"cells": {"sky130_fd_sc_hd__inv_1": 2}, "cell_area_um2": 9.0}
    monkeypatch.setattr(flow, "run_both", lambda root, work, variables, jobs: results)
    with pytest.raises(flow.FlowError, match="kit build: database cell area"):
        command.run("crc16", ROOT, tmp_path, jobs=1)
