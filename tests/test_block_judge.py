"""Swaps judged in place on a small routed case"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ibsplitvt.block import flow
from mutants import mutant

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "judge"
MAKE_ODB = ROOT / "tests" / "cases" / "swap" / "make_odb.tcl"


def routed(folder, netlist, top, sdc, spef):
    """A Build whose 6_final.odb, .sdc and .spef hold the given netlist, clock and wires."""
    build = flow.Build("kit", folder / "kit", False)
    build.results.mkdir(parents=True)
    views = flow.library_views(ROOT, gds=False)
    env = dict(os.environ, IBS_LEFS=" ".join(str(path) for path in views["lef"]),
               IBS_NETLIST=str(netlist), IBS_TOP=top,
               IBS_OUT_ODB=str(build.results / "6_final.odb"))
    print(f"making {build.results / '6_final.odb'} from {Path(netlist).name}")
    result = subprocess.run(["openroad", "-exit", "-no_init", str(MAKE_ODB)], env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    shutil.copyfile(sdc, build.results / "6_final.sdc")
    shutil.copyfile(spef, build.results / "6_final.spef")
    return build, views


def judged(folder, netlist=CASES / "pair.v", views=None):
    build, own = routed(folder, netlist, "pair", CASES / "pair.sdc", CASES / "pair.spef")
    record = flow.judge(build, folder / "judge", views or own, os.environ["PDK_ROOT"],
                        coverage=False)
    return {item["instance"]: item for item in record["candidates"]}


def show(item):
    corners = ", ".join(
        f"{corner} slack {item['before'][corner]['slack_ns'] * 1000:.1f} > "
        f"{item['after'][corner]['slack_ns'] * 1000:.1f} ps" for corner in ("tt", "ss"))
    print(f"{item['instance']} as {item['cell']}: {corners}, {item['outcome']}")


def gain(item, corner):
    return item["after"][corner]["slack_ns"] - item["before"][corner]["slack_ns"]


def slower_at_ss(folder, factor=3.0):
    """Library views whose ss Liberty of ptl_xor2_1 has every delay table scaled by factor."""
    views = flow.library_views(ROOT, gds=False)
    source = ROOT / "lib" / "ss" / "ptl_xor2_1.lib"
    text = source.read_text()

    def scale(match):
        values = re.sub(r"-?\d+\.\d+(?:e-?\d+)?",
                        lambda number: f"{float(number.group()) * factor:.6g}", match.group(2))
        return match.group(1) + values

    scaled, count = re.subn(r"(cell_(?:rise|fall)\s*\(\"\w+\"\)\s*\{[^}]*?values\s*\()([^;]*)",
                            scale, text)
    assert count >= 4, f"only {count} delay tables found in {source}"
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "ptl_xor2_1.lib"
    target.write_text(scaled)
    print(f"scaled {count} delay tables of {source.name} by {factor}")
    views["ss"] = [target if path.name == "ptl_xor2_1.lib" else path for path in views["ss"]]
    return views


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    return judged(tmp_path_factory.mktemp("pair"))


def test_swap_that_helps_both_corners_is_kept(pair):
    item = pair["helps"]
    show(item)
    assert item["cell"] == "ptl_xor2_1"
    assert gain(item, "tt") > 0 and gain(item, "ss") > 0
    assert item["outcome"] == "kept"


def test_swap_slower_through_its_instance_at_tt_only_is_refused(pair):
    item = pair["tt_only"]
    show(item)
    assert gain(item, "tt") < 0 < gain(item, "ss"), "the case no longer slows tt only"
    assert item["outcome"] == "refused"


def test_swap_slower_through_its_instance_at_ss_only_is_refused(tmp_path):
    found = judged(tmp_path, views=slower_at_ss(tmp_path / "lib"))
    item = found["helps"]
    show(item)
    assert gain(item, "tt") > 0 > gain(item, "ss"), "the case no longer slows ss only"
    assert item["outcome"] == "refused"


def test_same_pair_in_the_other_order_gives_the_same_result(pair, tmp_path):
    text = (CASES / "pair.v").read_text()
    first = re.search(r"^.*xor2_1 helps .*\n", text, re.M).group()
    second = re.search(r"^.*xor2_1 tt_only .*\n", text, re.M).group()
    other = mutant(CASES / "pair.v", tmp_path / "other.v",
                   [(first + text[text.index(first) + len(first):text.index(second)] + second,
                     second + text[text.index(first) + len(first):text.index(second)] + first,
                     1)],
                   "the two XOR candidates in the other order")
    found = judged(tmp_path, other)
    for name in ("helps", "tt_only"):
        show(found[name])
        assert found[name]["outcome"] == pair[name]["outcome"]


def test_renamed_pin_swap_keeps_the_output_wire(pair):
    item = pair["renamed"]
    show(item)
    assert item["pins"] == {"A_N": "G", "B": "P", "X": "Y"}
    for corner in ("tt", "ss"):
        before, after = item["before"][corner]["load_pf"], item["after"][corner]["load_pf"]
        print(f"{corner}: output net {before * 1000:.3f} fF before, {after * 1000:.3f} fF after")
        assert before >= 0.010, "the output net has lost its 10 fF wire before the swap"
        assert after == pytest.approx(before, abs=1e-7)


def test_missing_spef_stops_the_judge_with_one_line(tmp_path):
    build, views = routed(tmp_path, CASES / "pair.v", "pair", CASES / "pair.sdc",
                          CASES / "pair.spef")
    (build.results / "6_final.spef").unlink()
    with pytest.raises(flow.FlowError, match="no routed spef") as error:
        flow.judge(build, tmp_path / "judge", views, os.environ["PDK_ROOT"], coverage=False)
    assert "\n" not in str(error.value)


def test_liberty_that_does_not_read_stops_the_judge_with_one_line(tmp_path):
    build, views = routed(tmp_path, CASES / "pair.v", "pair", CASES / "pair.sdc",
                          CASES / "pair.spef")
    garbled = tmp_path / "ptl_xor2_1.lib"
    garbled.write_text((ROOT / "lib" / "ss" / "ptl_xor2_1.lib").read_text()[:4000])
    views["ss"] = [garbled if path.name == "ptl_xor2_1.lib" else path for path in views["ss"]]
    with pytest.raises(flow.FlowError, match="does not read") as error:
        flow.judge(build, tmp_path / "judge", views, os.environ["PDK_ROOT"], coverage=False)
    assert "\n" not in str(error.value)


def test_renamed_pin_test_finds_a_judge_that_loses_the_wire(tmp_path, monkeypatch):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "ibsplitvt", copy / "ibsplitvt")
    patch = ROOT / "tests" / "faults" / "judge_renamed_pins_unmoved.patch"
    print(f"applying {patch.name} to a copy of the package")
    subprocess.run(["git", "apply", str(patch)], cwd=copy, check=True)
    monkeypatch.setattr(flow, "HERE", copy / "ibsplitvt" / "block")
    item = judged(tmp_path / "case")["renamed"]
    before, after = item["before"]["tt"]["load_pf"], item["after"]["tt"]["load_pf"]
    print(f"output net {before * 1000:.3f} fF before, {after * 1000:.3f} fF after")
    assert after < before - 0.009
