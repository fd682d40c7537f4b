"""Characterisation jobs: inputs, digests, resume, progress and interrupts, without ngspice"""

import dataclasses
import json
import threading
import time
from pathlib import Path

import pytest

from ibsplitvt.char import deck, jobs, run, spawn
from ibsplitvt.char.logic import CELLS
from ibsplitvt.char.run import CharError

SG1 = CELLS["sg1_nand2_1"]
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "ibsplitvt.limits.toml"
CASES = Path(__file__).parent / "cases"
NETLIST = (CASES / "extracted" / "made_up_nand2.spice").read_text()
DRIVER = (".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n"
          "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
          "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n")
WEAK = (".subckt sky130_fd_sc_hd__a2111oi_0 A1 A2 B1 C1 D1 VGND VNB VPB VPWR Y\n"
        "X0 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n")
WEAKEST = deck.Driver("sky130_fd_sc_hd__a2111oi_0", "A2", "Y",
                      (("A1", 1), ("B1", 0), ("C1", 0), ("D1", 0)), role="weakest", kohm=45.2)
CHOSEN = [deck.inv2(), WEAKEST]
MODELS = ".lib tt\n.include models_fet.spice\n.endl tt\n.lib ss\n.include models_fet.spice\n" \
         ".endl ss\n"


@pytest.fixture
def project(tmp_path):
    """A build folder with made-up netlists of two cells, and a made-up kit."""
    for name in ("sg1_nand2_1", "sg2_nand2_1"):
        path = tmp_path / "build" / "extracted" / f"{name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        text = NETLIST if name == "sg1_nand2_1" else NETLIST.replace(
            ".subckt sg1_nand2_1 A B VGND VNB VPB VPWR Y",
            ".subckt sg2_nand2_1 A_F A_R B_F B_R VGND VNB VPB VPWR Y_F Y_R")
        path.write_text(text)
    (tmp_path / "build" / "extracted" / "sky130_fd_sc_hd__inv_2.spice").write_text(DRIVER)
    (tmp_path / "build" / "extracted" / "sky130_fd_sc_hd__a2111oi_0.spice").write_text(WEAK)
    library = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined" / "continuous"
    library.mkdir(parents=True)
    (library / "sky130.lib.spice").write_text(MODELS)
    (library / "models_fet.spice").write_text("* made-up models\n")
    return tmp_path


def fake_measure(calls, stop=None):
    """A stand-in for run.measure that records its cell and corner."""
    def measure(cell, corner, netlist, models, folder, drivers, stage):
        assert [driver.name for driver in drivers] == [deck.DRIVER, WEAKEST.name]
        assert all(Path(driver.netlist).is_file() for driver in drivers)
        stage("tables", Path(folder) / "tables", 4)
        calls.append((cell.name, corner["name"]))
        if stop and stop(cell.name, corner["name"]):
            while not spawn._stopped.is_set():
                time.sleep(0.01)
            raise spawn.Stopped("ngspice was stopped")
        return {"cell": cell.name, "corner": corner["name"]}, 4, 0
    return measure


def characterise(project, names=("sg1_nand2_1",), corners=("tt", "ss"), lines=None, **kwargs):
    return jobs.characterise(list(names), list(corners), project / "build", project / "pdk",
                             "sky130A", limits=LIMITS,
                             report=(lines if lines is not None else []).append, jobs=2,
                             chosen=kwargs.pop("chosen", CHOSEN), **kwargs)


# Netlists

def test_netlist_read(project):
    library, netlists = jobs.sources(["sg1_nand2_1"], project / "build", project / "pdk",
                                     "sky130A")
    assert library.name == "sky130.lib.spice" and library.parent.name == "continuous"
    assert netlists["sg1_nand2_1"][1] == NETLIST


@pytest.mark.parametrize("old, new, message", [
    (".subckt sg1_nand2_1 A B VGND", ".subckt sg1_nand2_1 A VGND", "has no port B"),
    (" VPWR Y\n", " VPWR\n", "has no port Y"),
    (".subckt sg1_nand2_1", ".subckt other_cell", "has no .subckt sg1_nand2_1"),
    (".ends", "", "has no .ends"),
    ("X0 Y", "Q0 Y", "can't read 'Q0 Y"),
    ("sky130_fd_pr__nfet_01v8 ", "nfet ", "can't read 'X0 Y"),
])
def test_garbled_netlist_fails(project, old, new, message):
    path = project / "build" / "extracted" / "sg1_nand2_1.spice"
    assert old in NETLIST
    path.write_text(NETLIST.replace(old, new, 1))
    with pytest.raises(CharError, match=message):
        jobs.sources(["sg1_nand2_1"], project / "build", project / "pdk", "sky130A")


def test_netlist_without_devices_fails(project):
    path = project / "build" / "extracted" / "sg1_nand2_1.spice"
    path.write_text(".subckt sg1_nand2_1 A B VGND VNB VPB VPWR Y\nC0 Y VGND 1e-15\n.ends\n")
    with pytest.raises(CharError, match="holds no device"):
        jobs.sources(["sg1_nand2_1"], project / "build", project / "pdk", "sky130A")


def test_missing_netlist_fails(project):
    (project / "build" / "extracted" / "sg1_nand2_1.spice").unlink()
    with pytest.raises(CharError, match="sg1_nand2_1.spice is missing"):
        jobs.sources(["sg1_nand2_1"], project / "build", project / "pdk", "sky130A")


def test_missing_driver_netlist_fails(project):
    (project / "build" / "extracted" / "sky130_fd_sc_hd__inv_2.spice").unlink()
    with pytest.raises(CharError, match="sky130_fd_sc_hd__inv_2.spice is missing"):
        characterise(project)


def test_garbled_driver_netlist_fails(project):
    path = project / "build" / "extracted" / "sky130_fd_sc_hd__inv_2.spice"
    path.write_text(DRIVER.replace(" VPWR Y\n", " VPWR\n", 1))
    with pytest.raises(CharError, match="has no port Y"):
        jobs.driver(project / "build")


def test_missing_second_driver_netlist_fails(project):
    (project / "build" / "extracted" / "sky130_fd_sc_hd__a2111oi_0.spice").unlink()
    with pytest.raises(CharError, match="sky130_fd_sc_hd__a2111oi_0.spice is missing"):
        characterise(project)


@pytest.mark.parametrize("old, new, message", [
    (" D1 VGND", " VGND", "has no port D1"),
    ("X0 Y B1", "Q0 Y B1", "can't read 'Q0 Y B1"),
    (".ends\n", "", "has no .ends"),
    ("X0 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n", "", "holds no device"),
    ("a2111oi_0 A1", "a2111oi_1 A1", "has no .subckt sky130_fd_sc_hd__a2111oi_0"),
])
def test_garbled_second_driver_netlist_fails(project, old, new, message):
    path = project / "build" / "extracted" / "sky130_fd_sc_hd__a2111oi_0.spice"
    assert old in WEAK
    path.write_text(WEAK.replace(old, new, 1))
    with pytest.raises(CharError, match=message):
        characterise(project)


def test_driver_carries_its_netlist(project):
    found, text = jobs.driver(project / "build", WEAKEST)
    assert text == WEAK and found.netlist.endswith("sky130_fd_sc_hd__a2111oi_0.spice")
    assert (found.name, found.held, found.kohm) == (WEAKEST.name, WEAKEST.held, 45.2)


def test_missing_models_fail(project):
    with pytest.raises(CharError, match="continuous/sky130.lib.spice is missing"):
        jobs.sources(["sg1_nand2_1"], project / "build", project / "nokit", "sky130A")


# Digests

def test_digest_follows_each_input():
    corner = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25}
    drivers = [(deck.inv2(), DRIVER), (WEAKEST, WEAK)]
    base = jobs.digest(SG1, corner, NETLIST, "models", "code", drivers)
    assert base == jobs.digest(SG1, dict(corner), NETLIST, "models", "code", list(drivers))
    other = deck.Driver("sky130_fd_sc_hd__o311ai_0", "A1", "Y", (("A2", 0),), role="weakest")
    changed = [jobs.digest(SG1, corner, NETLIST + "* one more line\n", "models", "code",
                           drivers),
               jobs.digest(SG1, corner, NETLIST, "other models", "code", drivers),
               jobs.digest(SG1, corner, NETLIST, "models", "other code", drivers),
               jobs.digest(SG1, {**corner, "temp": 26}, NETLIST, "models", "code", drivers),
               jobs.digest(CELLS["sg2_nand2_1"], corner, NETLIST, "models", "code", drivers),
               jobs.digest(SG1, corner, NETLIST, "models", "code",
                           [(deck.inv2(), DRIVER + "* more\n"), (WEAKEST, WEAK)]),
               jobs.digest(SG1, corner, NETLIST, "models", "code",
                           [(deck.inv2(), DRIVER), (WEAKEST, WEAK + "* more\n")]),
               jobs.digest(SG1, corner, NETLIST, "models", "code",
                           [(deck.inv2(), DRIVER), (other, WEAK)]),
               jobs.digest(SG1, corner, NETLIST, "models", "code",
                           [(deck.inv2(), DRIVER),
                            (dataclasses.replace(WEAKEST, held=(("A1", 0), ("B1", 0),
                                                                ("C1", 0), ("D1", 0))), WEAK)]),
               jobs.digest(SG1, corner, NETLIST, "models", "code", drivers[:1])]
    assert base not in changed and len(set(changed)) == len(changed)


def test_code_digest_reads_every_measuring_module(monkeypatch, tmp_path):
    for name in jobs.MEASURING:
        (tmp_path / name).write_text(f"# {name}\n")
    monkeypatch.setattr(jobs, "HERE", tmp_path)
    first = jobs.code_digest()
    (tmp_path / "run.py").write_text("# run.py changed\n")
    assert jobs.code_digest() != first
    (tmp_path / "deck.py").unlink()
    with pytest.raises(FileNotFoundError):
        jobs.code_digest()


# Result files

def test_result_names_its_generator_on_the_first_line():
    text = jobs.text({"written_by": "ibsplitvt char --reference", "kit": "sky130A"},
                     {"cell": "x"})
    assert text.splitlines()[0] == '{"written_by": "ibsplitvt char --reference",'
    assert json.loads(text) == {"written_by": "ibsplitvt char --reference", "kit": "sky130A",
                                "cell": "x"}


def test_write_leaves_no_part_file(tmp_path):
    path = tmp_path / "char" / "tt" / "sg1_nand2_1.json"
    jobs.write(path, "{}\n")
    assert path.read_text() == "{}\n"
    assert [item.name for item in path.parent.iterdir()] == ["sg1_nand2_1.json"]


@pytest.mark.parametrize("text, reason", [
    (None, "no result"),
    ('{"digest": "abc", "cell": "sg1_nand2_1"', "can't be read"),
    ('{"digest": "other"}', "another netlist, models, settings or characteriser"),
    ('["abc"]', "another netlist, models, settings or characteriser"),
    ('{"digest": "abc"}', None),
])
def test_finished(tmp_path, text, reason):
    path = tmp_path / "result.json"
    if text is not None:
        path.write_text(text)
    found = jobs.finished(path, "abc")
    assert found == reason or reason in found


# Runs and resume

def test_run_writes_each_result(project, monkeypatch):
    calls = []
    monkeypatch.setattr(run, "measure", fake_measure(calls))
    paths = characterise(project)
    assert sorted(calls) == [("sg1_nand2_1", "ss"), ("sg1_nand2_1", "tt")]
    for path in paths:
        data = json.loads(path.read_text())
        assert data["written_by"].startswith("ibsplitvt char ")
        assert data["digest"] and data["code_digest"] == jobs.code_digest()
        assert path.read_text().splitlines()[0].startswith('{"written_by": ')


def test_resume_keeps_finished_results(project, monkeypatch):
    calls = []
    monkeypatch.setattr(run, "measure", fake_measure(calls))
    characterise(project)
    calls.clear()
    lines = []
    characterise(project, lines=lines)
    assert calls == []
    assert sum("kept from an earlier run" in line for line in lines) == 2
    assert "2 of 2 cells and corners are finished" in " ".join(lines)


def test_resume_after_the_netlist_changed(project, monkeypatch):
    calls = []
    monkeypatch.setattr(run, "measure", fake_measure(calls))
    characterise(project)
    path = project / "build" / "extracted" / "sg1_nand2_1.spice"
    path.write_text(NETLIST.replace("w=0.42", "w=0.84", 1))
    calls.clear()
    lines = []
    characterise(project, lines=lines)
    assert sorted(calls) == [("sg1_nand2_1", "ss"), ("sg1_nand2_1", "tt")]
    assert sum("made from another netlist" in line and "runs again" in line
               for line in lines) == 2


def test_resume_after_a_truncated_result(project, monkeypatch):
    calls = []
    monkeypatch.setattr(run, "measure", fake_measure(calls))
    characterise(project)
    path = project / "build" / "char" / "ss" / "sg1_nand2_1.json"
    path.write_text(path.read_text()[:40])
    calls.clear()
    lines = []
    characterise(project, lines=lines)
    assert calls == [("sg1_nand2_1", "ss")]
    assert any("sg1_nand2_1.json can't be read, so it runs again" in line for line in lines)
    assert any("1 of 2 cells and corners are finished" in line for line in lines)
    json.loads(path.read_text())


def test_failed_job_keeps_the_others(project, monkeypatch):
    calls = []
    measure = fake_measure(calls)

    def failing(cell, corner, *args):
        if corner["name"] == "ss":
            raise CharError("sg1_nand2_1 at ss: ngspice exited 1")
        return measure(cell, corner, *args)

    monkeypatch.setattr(run, "measure", failing)
    lines = []
    with pytest.raises(CharError, match="ngspice exited 1"):
        characterise(project, lines=lines)
    assert (project / "build" / "char" / "tt" / "sg1_nand2_1.json").is_file()
    assert not (project / "build" / "char" / "ss" / "sg1_nand2_1.json").exists()
    assert any(line.startswith("ibsplitvt: sg1_nand2_1 at ss failed") for line in lines)


def test_interrupt_keeps_what_finished(project, monkeypatch):
    calls = []
    monkeypatch.setattr(run, "measure",
                        fake_measure(calls, stop=lambda name, corner: corner == "ss"))

    # Let the first wait return the finished job, and Ctrl-C arrive during the second
    real_wait, waits = jobs.wait, []

    def wait(futures, timeout, return_when):
        waits.append(1)
        if len(waits) > 1:
            raise KeyboardInterrupt
        while not any(future.done() for future in futures):
            time.sleep(0.01)
        return real_wait(futures, timeout=timeout, return_when=return_when)

    monkeypatch.setattr(jobs, "wait", wait)
    with pytest.raises(jobs.Interrupted, match="interrupted; 1 of 2 cells and corners are "
                                               "finished and kept under .*, and the next run "
                                               "starts from the other 1"):
        characterise(project)
    assert (project / "build" / "char" / "tt" / "sg1_nand2_1.json").is_file()
    assert not (project / "build" / "char" / "ss" / "sg1_nand2_1.json").exists()
    assert not spawn._stopped.is_set()

    # Resume the run
    monkeypatch.setattr(jobs, "wait", real_wait)
    calls.clear()
    monkeypatch.setattr(run, "measure", fake_measure(calls))
    lines = []
    characterise(project, lines=lines)
    assert calls == [("sg1_nand2_1", "ss")]
    assert any("sg1_nand2_1 at tt: kept from an earlier run" in line for line in lines)


# Progress

def test_progress_names_points_done_and_left(tmp_path):
    folder = tmp_path / "tables"
    folder.mkdir()
    (folder / "measured.txt").write_text("point t0_01_0_0 q1_vvpwr=1\npoint t0_01_0_0 "
                                         "q2_vvpwr=1\npoint t0_01_0_1 q1_vvpwr=1\n"
                                         "point t0_01_0_1 q2_vvpwr=1\n"
                                         "point t0_01_0_2 q1_vvpwr=1\n")
    running = jobs.Job("sg1_nand2_1", "tt", tmp_path / "a.json", stage="tables", folder=folder,
                       count=10)
    waiting = jobs.Job("sg1_nand2_1", "ss", tmp_path / "b.json")
    done = jobs.Job("sg2_nand2_1", "tt", tmp_path / "c.json")
    lines = jobs.progress([running, waiting, done], [running, waiting])
    assert lines == ["ibsplitvt: sg1_nand2_1 at tt: tables, 2 of 10 points done, 8 left",
                     "ibsplitvt: 1 of 3 cells and corners finished, 1 running, 1 waiting"]


def test_points_done_without_a_file(tmp_path):
    assert jobs.points_done(tmp_path / "measured.txt") == 0


def test_points_done_counts_points_with_both_runs(tmp_path):
    path = tmp_path / "measured.txt"
    path.write_text("point a x=1\npoint a y=1\npoint b x=1\nleakage 00 1e-15 leak=1\n")
    assert jobs.points_done(path) == 1


# Child processes

def test_stopped_children_are_refused(tmp_path):
    spawn.stop()
    try:
        with (tmp_path / "log").open("w") as log, pytest.raises(spawn.Stopped):
            spawn.call(["true"], tmp_path, {}, log)
    finally:
        spawn.resume()


def test_child_time_is_counted(tmp_path):
    used = []
    with spawn.accounting(used.append), (tmp_path / "log").open("w") as log:
        assert spawn.call(["sh", "-c", "exit 3"], tmp_path, None, log) == 3
    assert len(used) == 1 and used[0] >= 0


def test_stop_ends_a_running_child(tmp_path):
    found = {}

    def child():
        with (tmp_path / "log").open("w") as log:
            try:
                spawn.call(["sleep", "30"], tmp_path, None, log)
            except spawn.Stopped as error:
                found["error"] = str(error)

    thread = threading.Thread(target=child)
    thread.start()
    while not spawn._running:
        time.sleep(0.01)
    spawn.stop()
    thread.join(timeout=20)
    spawn.resume()
    assert found == {"error": "sleep was stopped"}
