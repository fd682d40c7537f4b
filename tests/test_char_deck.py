"""ngspice decks for characterisation"""

import re

import pytest

from ibsplitvt.char import deck, measured
from ibsplitvt.char.deck import Point, Session
from ibsplitvt.char.logic import CELLS, Cell

SG1, SG2 = CELLS["sg1_nand2_1"], CELLS["sg2_nand2_1"]
TT = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25}
SS = {"name": "ss", "process": "ss", "vdd": 1.6, "temp": 100}

NETLISTS = {
    "sg1_nand2_1": "* extracted\n.subckt sg1_nand2_1 A B VGND VNB VPB VPWR Y\n.ends\n",
    "sg2_nand2_1": ".SUBCKT sg2_nand2_1 A_F A_R B_F B_R VGND VNB VPB VPWR Y_F Y_R\n.ENDS\n",
}


def session(cell, corner, points, leakage=False):
    return Session(cell, corner, "/run/sg.spice", "/pdk/sky130.lib.spice", points, leakage)


def measures(lines):
    """meas statements by name."""
    found = {}
    for line in lines:
        words = line.split()
        if words[:2] == ["meas", "tran"]:
            found[words[2]] = " ".join(words[3:])
    return found


def echoed(text, value="1e-12"):
    """The measured.txt that a deck would write, with every measurement set to value."""
    lines = re.findall(r'^echo "(.*)" >> measured.txt$', text, re.M)
    return "\n".join(re.sub(r"\$&\w+", value, line) for line in lines) + "\n"


# Table index

def test_slew_index():
    assert len(deck.SLEWS) == 7
    assert deck.SLEWS[0] == 0.01
    assert deck.SLEWS[-1] == 1.5
    for low, high in zip(deck.SLEWS, deck.SLEWS[1:]):
        assert high / low == pytest.approx(150 ** (1 / 6), rel=1e-5)


@pytest.mark.parametrize("max_capacitance", [0.1666, 0.07, 0.123456789, 0.0006])
def test_load_index(max_capacitance):
    loads = deck.loads(max_capacitance)
    assert len(loads) == 7
    assert loads[0] == 0.0005
    assert loads[-1] == max_capacitance
    ratio = (max_capacitance / 0.0005) ** (1 / 6)
    for low, high in zip(loads, loads[1:]):
        assert low < high
        assert high / low == pytest.approx(ratio, rel=1e-6)


def test_datasheet_points():
    assert deck.DATASHEET_SLEW == 0.05
    assert deck.DATASHEET_LOADS == (0.001, 0.005, 0.02)
    assert deck.GMINS == (1e-15, 1e-16)


# Settling window

def test_window_tt():
    settle = 6 * 30e3 * (0.01e-12 + 3e-15)
    assert deck.window(0.05, 0.01, "tt") == pytest.approx(2 * 0.05e-9 / 0.6 + settle)


def test_window_ss_doubles_settle():
    settle = 6 * 60e3 * (0.01e-12 + 3e-15)
    assert deck.window(0.05, 0.01, "ss") == pytest.approx(2 * 0.05e-9 / 0.6 + settle)


def test_window_unknown_process_takes_ss():
    assert deck.window(0.05, 0.01, "ff") == deck.window(0.05, 0.01, "ss")


def test_window_stretch():
    assert deck.window(1.5, 0.1666, "tt", 4) == pytest.approx(4 * deck.window(1.5, 0.1666, "tt"))


def test_window_floor(monkeypatch):
    # Drop the self load so that the 0.3 ns floor is reached at the fastest point
    monkeypatch.setattr(deck, "SELF_LOAD", 0)
    assert deck.window(0.01, 0, "tt") == 0.3e-9
    assert deck.window(0.01, 0, "tt", 2) == 0.6e-9


def test_point_stops_give_up_past_the_drive_window():
    ramp, stops = Point("t0_01_2_3", 0, (0, 1), 0.05, 0.01).stops("tt")
    assert ramp == pytest.approx(0.05e-9 / 0.6)
    limit = deck.START + ramp + deck.STOP_LIMIT * deck.window(0.05, 0.01, "tt")
    assert stops == pytest.approx((limit, limit))


def test_point_with_wides_runs_for_them():
    point = Point("t0_01_2_3", 0, (0, 1), 0.05, 0.01, wides=(20e-12, 50e-12))
    assert not point.stopping
    ramp, stops = point.stops("tt")
    assert stops == pytest.approx((deck.START + ramp + 20e-12, deck.START + ramp + 50e-12))
    point.stretch = 2
    assert point.stops("tt")[1] == pytest.approx((deck.START + ramp + 40e-12,
                                                  deck.START + ramp + 100e-12))


def test_open_outputs_run_for_the_window_without_the_load():
    open_point = Point("c0", 0, (0, 1), 0.05, 0.02, open_outputs=True)
    assert not open_point.stopping
    ramp, stops = open_point.stops("tt")
    assert stops[0] == pytest.approx(deck.START + ramp + deck.window(0.05, 0, "tt"))


# Netlist ports

def test_ports_in_netlist_order():
    assert deck.ports(NETLISTS["sg1_nand2_1"], "sg1_nand2_1") == \
        ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert deck.ports(NETLISTS["sg2_nand2_1"], "sg2_nand2_1")[-2:] == ["Y_F", "Y_R"]


@pytest.mark.parametrize("name", ["sg1_nand2", "SG1_NAND2_1", "sg2_nand2_1"])
def test_ports_missing_subckt(name):
    with pytest.raises(ValueError, match=f"no .subckt {name}"):
        deck.ports(NETLISTS["sg1_nand2_1"], name)


# Deck header

def test_header():
    lines = deck.header(session(SG1, SS, []), ["Y", "B", "A", "VPWR", "VPB", "VNB", "VGND"])
    assert lines[0] == "* ibsplitvt char: sg1_nand2_1 at ss"
    assert lines[1] == '.lib "/pdk/sky130.lib.spice" ss'
    assert lines[2] == '.include "/run/sg.spice"'
    assert ".temp 100" in lines
    assert "vvpwr VPWR 0 1.6" in lines and "vvpb VPB 0 1.6" in lines
    assert "vvgnd VGND 0 0" in lines and "vvnb VNB 0 0" in lines
    assert "xdut Y B A VPWR VPB VNB VGND sg1_nand2_1" in lines
    assert "cl_y Y 0 {cload}" in lines
    assert "va A 0 PWL(0 {lo_a} {t1} {lo_a} {t1+tr} {hi_a})" in lines


def test_header_sg2_sources_and_loads():
    lines = deck.header(session(SG2, TT, []), deck.ports(NETLISTS["sg2_nand2_1"], "sg2_nand2_1"))
    sources = [line.split()[0] for line in lines if "PWL" in line]
    assert sources == ["va_f", "va_r", "vb_f", "vb_r"]
    assert "cl_y_f Y_F 0 {cload}" in lines and "cl_y_r Y_R 0 {cload}" in lines


# One transient

def halves(lines):
    """The control lines of each of a point's two runs."""
    ends = [index for index, line in enumerate(lines) if line == "destroy all"]
    assert len(ends) == 2
    return lines[:ends[0] + 1], lines[ends[0] + 1:]


def test_point_levels_at_ss():
    lines = deck.point_lines(session(SG1, SS, []), Point("t0_01_2_3", 0, (0, 1), 0.05, 0.01))
    rising, falling = halves(lines)
    for expected in ("alterparam lo_b = 1.6", "alterparam hi_b = 1.6",
                     "alterparam slew = 5.000000e-11", "alterparam cload = 1.000000e-14"):
        assert expected in rising and expected in falling

    # Check A's levels in each run
    assert "alterparam lo_a = 0.0" in rising and "alterparam hi_a = 1.6" in rising
    assert "alterparam lo_a = 1.6" in falling and "alterparam hi_a = 0.0" in falling
    for run_lines in (rising, falling):
        assert run_lines.index("reset") < next(i for i, line in enumerate(run_lines)
                                               if line.startswith("tran 1e-12 "))


def test_point_edges_at_ss():
    point = Point("t0_01_2_3", 0, (0, 1), 0.05, 0.01)
    rising, falling = (measures(lines) for lines in
                       halves(deck.point_lines(session(SG1, SS, []), point)))

    # Check both edges of Y
    assert rising["d1_y"] == "trig v(A) val=0.8 rise=1 targ v(Y) val=0.8 fall=1"
    assert falling["d2_y"] == "trig v(A) val=0.8 fall=1 targ v(Y) val=0.8 rise=1"

    # Check the 80% to 20% fall and the 20% to 80% rise
    high, low = 0.8 * 1.6, 0.2 * 1.6
    assert rising["s1_y"] == f"trig v(Y) val={high} fall=1 targ v(Y) val={low} fall=1"
    assert falling["s2_y"] == f"trig v(Y) val={low} rise=1 targ v(Y) val={high} rise=1"

    # Check the charge over each whole run
    assert rising["q1_vvpwr"] == "integ i(vvpwr)"
    assert falling["q2_va"] == "integ i(va)"
    assert "q1_vb" not in rising


def test_every_run_takes_one_picosecond_steps():
    lines = deck.point_lines(session(SG1, TT, []), Point("t0_01_6_6", 0, (0, 1), 1.5, 0.1666))
    runs = [line.split() for line in lines if line.startswith("tran ")]
    assert [(words[1], words[4]) for words in runs] == [("1e-12", "1e-12")] * 2


def test_run_stops_at_the_far_threshold_then_settles():
    point = Point("t0_01_2_3", 0, (0, 1), 0.05, 0.01)
    rising, falling = halves(deck.point_lines(session(SG1, TT, []), point))

    # Check each run's first pause
    tran = next(index for index, line in enumerate(rising) if line.startswith("tran "))
    assert rising[tran - 1] == f"stop when v(Y) < {0.2 * 1.8}"
    tran = next(index for index, line in enumerate(falling) if line.startswith("tran "))
    assert falling[tran - 1] == f"stop when v(Y) > {0.8 * 1.8}"

    # Check the settling steps
    assert f"let settle_later = settle_far + {deck.SETTLE_SLEWS} * settle_slew" in rising
    assert "stop when time > $&settle_end" in rising
    assert f"while settle_count < {deck.SETTLE_COUNT}" in rising
    assert (f"if abs(i(vvpwr)[last] + i(vvpb)[last]) < {deck.SETTLE_SHARE} * settle_peak"
            in rising)

    # Check the least stop time
    ramp, _ = point.stops("tt")
    assert f"let settle_end = {deck.START + ramp + deck.LEAST_WIDE:.6e}" in rising


def test_pair_resumes_until_both_outputs_passed():
    lines = halves(deck.point_lines(session(SG2, TT, []), Point("t0_01_0_0", 0, (0, 1), 0.01,
                                                                0.0005)))[0]
    for output in ("Y_F", "Y_R"):
        assert f"stop when v({output}) < {0.2 * 1.8}" in lines
        assert f"if v({output})[last] >= {0.2 * 1.8}" in lines
        assert (f"meas tran settle_far when v({output})={0.2 * 1.8} fall=1" in lines)


def test_run_with_wides_does_not_stop_itself():
    point = Point("t0_01_2_3", 0, (0, 1), 0.05, 0.01, wides=(1e-9, 1e-9))
    lines = deck.point_lines(session(SG1, TT, []), point)
    assert not any(line.startswith(("stop when", "resume")) for line in lines)
    assert "d1_y" in measures(lines) and "d2_y" in measures(lines)


def test_point_echo_lists_every_measurement():
    lines = deck.point_lines(session(SG1, TT, []), Point("t1_10_0_6", 1, (1, 0), 1.5, 0.1666))
    for half, run_lines in zip("12", halves(lines)):
        echo = next(line for line in run_lines if line.startswith("echo"))
        names = re.findall(r" (\w+)=\$&(\w+)", echo)
        assert all(name == other for name, other in names)
        lets = [line.split()[1] for line in run_lines if line.startswith("let ")
                and not line.split()[1].startswith(("settle_", "last"))]
        found = [name for name in measures(run_lines) if not name.startswith("settle_")]
        assert sorted(name for name, _ in names) == sorted(found + lets)
        assert {f"e{half}", f"b{half}_y", f"v{half}_y", f"d{half}_y", f"s{half}_y"} <= \
            {name for name, _ in names}
        assert echo.startswith('echo "point t1_10_0_6 ')
        assert run_lines[-1] == "destroy all"


@pytest.mark.parametrize("side, a0, a1, edges", [((0, 1, 0), 0.0, 1.8, ("rise", "fall")),
                                                 ((1, 0, 0), 1.8, 0.0, ("fall", "rise"))])
def test_mux_select_holds_its_state(side, a0, a1, edges):
    mux = CELLS["tgmux2_1"]
    lines = deck.point_lines(session(mux, TT, []), Point("t2_x_0_0", 2, side, 0.05, 0.005))
    found = measures(lines)
    for pin, level in (("a0", a0), ("a1", a1)):
        assert f"alterparam lo_{pin} = {level}" in lines
        assert f"alterparam hi_{pin} = {level}" in lines
    assert "alterparam lo_s = 0.0" in lines and "alterparam hi_s = 1.8" in lines
    assert "alterparam lo_s = 1.8" in lines and "alterparam hi_s = 0.0" in lines

    # Check that X follows S's rise with the edge of the state, then the other edge
    assert found["d1_x"].startswith(f"trig v(S) val=0.9 rise=1 targ v(X) val=0.9 {edges[0]}=1")
    assert found["d2_x"].startswith("trig v(S) val=0.9 fall=1")
    assert f"targ v(X) val=0.9 {edges[1]}=1" in found["d2_x"]


def test_sg2_pair_switches_together():
    lines = deck.point_lines(session(SG2, TT, []), Point("t0_01_0_0", 0, (0, 1), 0.01, 0.0005))
    found = measures(lines)
    for pin in ("a_f", "a_r"):
        assert f"alterparam lo_{pin} = 0.0" in lines and f"alterparam hi_{pin} = 1.8" in lines
        assert f"alterparam lo_{pin} = 1.8" in lines and f"alterparam hi_{pin} = 0.0" in lines
    for pin in ("b_f", "b_r"):
        assert f"alterparam lo_{pin} = 1.8" in lines and f"alterparam hi_{pin} = 1.8" in lines
    assert {"q1_va_f", "q1_va_r", "q2_va_f", "q2_va_r"} <= set(found)
    assert found["d1_y_f"].startswith("trig v(A_F) val=0.9 rise=1")
    assert found["d1_y_r"].startswith("trig v(A_F) val=0.9 rise=1")
    assert "targ v(Y_R) val=0.9 fall=1" in found["d1_y_r"]


def test_open_outputs_measure_no_edges():
    point = Point("c1", 1, (1, 0), 0.05, 0, open_outputs=True)
    lines = deck.point_lines(session(SG1, TT, []), point)
    assert sorted(measures(lines)) == ["q1_vb", "q1_vvpb", "q1_vvpwr", "q2_vb", "q2_vvpb",
                                       "q2_vvpwr"]
    assert not any(line.startswith(("stop when", "resume")) for line in lines)


# Leakage states

def test_leakage_lines():
    lines = deck.leakage_lines(session(SG1, TT, []))
    echoes = [line for line in lines if line.startswith("echo")]
    assert [line.split()[2:4] for line in echoes] == \
        [[tag, gmin] for gmin in ("1e-15", "1e-16") for tag in ("00", "01", "10", "11")]

    # Check that gmin is set after the reset, and the op after both
    first = lines.index("reset")
    assert lines[first + 1:first + 3] == ["option gmin=1e-15", "op"]

    # Check that a high input's own source is counted
    sums = [line for line in lines if line.startswith("let leak")]
    assert sums[0] == "let leak = -(1.8*i(vvpwr) + 1.8*i(vvpb))"
    assert sums[3] == "let leak = -(1.8*i(vvpwr) + 1.8*i(vvpb) + 1.8*i(va) + 1.8*i(vb))"


def test_leakage_states_of_sg2():
    lines = deck.leakage_lines(session(SG2, SS, []))
    echoes = [line.split()[2] for line in lines if line.startswith("echo")]
    assert echoes == ["00", "01", "10", "11"] * 2
    assert "alterparam lo_a_r = 1.6" in lines and "alterparam hi_b_f = 1.6" in lines


# Whole deck

def test_write_starts_with_title_and_ends():
    points = [Point("c0", 0, (0, 1), 0.05, 0, open_outputs=True)]
    text = deck.write(session(SG1, TT, points, leakage=True), NETLISTS["sg1_nand2_1"])
    lines = text.splitlines()
    assert lines[0] == "* ibsplitvt char: sg1_nand2_1 at tt"
    assert lines[-4:] == ['echo "done" >> measured.txt', "quit", ".endc", ".end"]
    assert text.count(".control") == 1
    assert text.count('echo "leakage ') == 8


def test_write_without_leakage():
    points = [Point("t0_01_0_0", 0, (0, 1), 0.01, 0.0005)]
    text = deck.write(session(SG1, TT, points), NETLISTS["sg1_nand2_1"])
    assert "leakage" not in text and "gmin" not in text


def test_write_unknown_cell():
    with pytest.raises(ValueError, match="sg2_nand2_1"):
        deck.write(session(SG2, TT, []), NETLISTS["sg1_nand2_1"])


def test_deck_reads_back():
    points = [Point("c0", 0, (0, 1), 0.05, 0, open_outputs=True),
              Point("t1_10_6_6", 1, (1, 0), 1.5, 0.07),
              Point("d0_fo4", 0, (0, 1), 0.05, 0.012)]
    text = deck.write(session(SG2, TT, points, leakage=True), NETLISTS["sg2_nand2_1"])

    # Fill in every measurement and read the file back
    found, leakage = measured.parse(echoed(text), "sg2_nand2_1 at tt")
    assert list(found) == ["c0", "t1_10_6_6", "d0_fo4"]
    assert "d2_y_r" in found["t1_10_6_6"] and "d2_y_r" not in found["c0"]
    assert sorted(leakage) == sorted((tag, gmin) for tag in ("00", "01", "10", "11")
                                     for gmin in (1e-15, 1e-16))


def test_window_measured_drive():
    settle = 6 * 5e3 * (0.01e-12 + 3e-15)
    assert deck.window(0.05, 0.01, "ss", ohms=5e3) == pytest.approx(2 * 0.05e-9 / 0.6 + settle)


@pytest.mark.parametrize("key, side, g_level", [("c1_00", (0, 0), 0.0), ("c1_10", (1, 0), 1.8)])
def test_diffusion_capacitance_holds_the_other_input(key, side, g_level):
    gdi = Cell("diffusion_test", (("G",), ("P",)), {"Y": "!G&P"}, diffusion=("P",))
    lines = deck.point_lines(session(gdi, TT, []), Point(key, 1, side, 0.05, 0, open_outputs=True))
    found = measures(lines)
    assert f"alterparam lo_g = {g_level}" in lines and f"alterparam hi_g = {g_level}" in lines
    assert "alterparam lo_p = 0.0" in lines and "alterparam hi_p = 1.8" in lines
    assert "q1_vp" in found and "q2_vp" in found and "d1_y" not in found


# Driven points

DRIVER = ".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n.ends\n"
WEAK = ".subckt sky130_fd_sc_hd__a2111oi_0 A1 A2 B1 C1 D1 VGND VNB VPB VPWR Y\n.ends\n"
WEAKEST = deck.Driver("sky130_fd_sc_hd__a2111oi_0", "A2", "Y",
                      (("A1", 1), ("B1", 0), ("C1", 0), ("D1", 0)), netlist="/run/a2111oi_0.spice",
                      role="weakest", kohm=45.2)


def driven_session(cell, points, driver=None):
    return Session(cell, TT, "/run/sg.spice", "/pdk/sky130.lib.spice", points,
                   driver=driver or deck.inv2("/run/inv_2.spice"))


def test_driven_deck_puts_a_driver_on_each_group():
    point = Point("d0_01_driven_5fF", 0, (0, 1), 0.05, 0.005, driven=True)
    text = deck.write(driven_session(SG2, [point]), NETLISTS["sg2_nand2_1"], DRIVER)
    lines = text.splitlines()
    assert '.include "/run/inv_2.spice"' in lines
    assert "vvdrive VDRIVE 0 1.8" in lines
    assert "xdrive_a_f A_F_DRIVE 0 0 VDRIVE VDRIVE A_F sky130_fd_sc_hd__inv_2" in lines
    assert "xdrive_b_f B_F_DRIVE 0 0 VDRIVE VDRIVE B_F sky130_fd_sc_hd__inv_2" in lines
    assert "xdut A_F A_F B_F B_F VGND VNB VPB VPWR Y_F Y_R sg2_nand2_1" in lines
    assert not any(line.startswith("va_r ") or line.startswith("vb_r ") for line in lines)
    assert any(line.startswith("va_f A_F_DRIVE 0 PWL") for line in lines)


def test_driven_point_inverts_the_levels_and_triggers_on_the_driver_input():
    point = Point("d0_01_driven_5fF", 0, (0, 1), 0.05, 0.005, driven=True)
    lines = deck.point_lines(driven_session(SG1, [point]), point)
    first, second = lines[:lines.index("destroy all") + 1], lines[lines.index("destroy all") + 1:]

    # The pin rises in the first run, so the driver's input falls
    assert "alterparam lo_a = 1.8" in first and "alterparam hi_a = 0.0" in first
    assert "alterparam lo_b = 0.0" in first and "alterparam hi_b = 0.0" in first
    found = measures(first)
    assert found["d1_y"] == "trig v(A_DRIVE) val=0.9 fall=1 targ v(Y) val=0.9 fall=1"
    assert found["r1"] == "trig v(A_DRIVE) val=0.9 fall=1 targ v(A) val=0.9 rise=1"
    assert found["w1"] == f"trig v(A) val={0.2 * 1.8} rise=1 targ v(A) val={0.8 * 1.8} rise=1"
    assert "q1_va" not in found
    assert "let k1 = v(A)[0]" in first and "let l1 = v(A)[length(time) - 1]" in first
    found = measures(second)
    assert found["d2_y"] == "trig v(A_DRIVE) val=0.9 rise=1 targ v(Y) val=0.9 rise=1"
    assert "alterparam lo_b = 1.8" not in second


def test_driven_point_in_a_direct_session_fails():
    point = Point("d0_01_driven_5fF", 0, (0, 1), 0.05, 0.005, driven=True)
    with pytest.raises(ValueError, match="is driven, and its session is not"):
        deck.point_lines(session(SG1, TT, [point]), point)
    direct = Point("d0_01_5fF", 0, (0, 1), 0.05, 0.005)
    with pytest.raises(ValueError, match="is not driven, and its session is"):
        deck.point_lines(driven_session(SG1, [direct]), direct)


@pytest.mark.parametrize("driver, message", [
    (None, "has no driver netlist"),
    (DRIVER.replace("VPWR Y", "VPWR Z"), "has ports"),
    (DRIVER.replace("inv_2", "inv_4"), "no .subckt sky130_fd_sc_hd__inv_2"),
])
def test_driven_deck_refuses_a_missing_or_garbled_driver(driver, message):
    point = Point("d0_01_driven_5fF", 0, (0, 1), 0.05, 0.005, driven=True)
    with pytest.raises(ValueError, match=message):
        deck.write(driven_session(SG1, [point]), NETLISTS["sg1_nand2_1"], driver)


def test_driven_deck_takes_no_leakage():
    session_driven = driven_session(SG1, [])
    session_driven.leakage = True
    with pytest.raises(ValueError, match="can't take leakage"):
        deck.write(session_driven, NETLISTS["sg1_nand2_1"], DRIVER)


# Second driver

def test_weakest_driver_holds_its_other_inputs_on_its_own_supply():
    point = Point("d0_01_weakest_5fF", 0, (0, 1), 0.05, 0.005, driven=True)
    text = deck.write(driven_session(SG1, [point], WEAKEST), NETLISTS["sg1_nand2_1"], WEAK)
    lines = text.splitlines()
    print("\n".join(line for line in lines if line.startswith(("xdrive", "vvdrive", ".incl"))))
    assert '.include "/run/a2111oi_0.spice"' in lines
    assert "vvdrive VDRIVE 0 1.8" in lines
    assert ("xdrive_a VDRIVE A_DRIVE 0 0 0 0 0 VDRIVE VDRIVE A sky130_fd_sc_hd__a2111oi_0"
            in lines)
    assert ("xdrive_b VDRIVE B_DRIVE 0 0 0 0 0 VDRIVE VDRIVE B sky130_fd_sc_hd__a2111oi_0"
            in lines)
    assert "xdut A B VGND VNB VPB VPWR Y sg1_nand2_1" in lines
    assert any(line.startswith("va A_DRIVE 0 PWL") for line in lines)

    # Check that no held input is on the cell's own supply
    drivers = [line.split() for line in lines if line.startswith("xdrive")]
    assert not any(net in ("VPWR", "VPB", "VGND", "VNB") for words in drivers for net in words)


def test_non_inverting_driver_keeps_the_levels_and_the_edge():
    buffer = deck.Driver("buffer_cell", "A", "X", inverting=False, netlist="/run/buffer.spice",
                         role="weakest")
    point = Point("d0_01_weakest_5fF", 0, (0, 1), 0.05, 0.005, driven=True)
    lines = deck.point_lines(driven_session(SG1, [point], buffer), point)
    first = lines[:lines.index("destroy all") + 1]
    assert "alterparam lo_a = 0.0" in first and "alterparam hi_a = 1.8" in first
    assert "alterparam lo_b = 1.8" in first and "alterparam hi_b = 1.8" in first
    found = measures(first)
    assert found["d1_y"] == "trig v(A_DRIVE) val=0.9 rise=1 targ v(Y) val=0.9 fall=1"


@pytest.mark.parametrize("driver, message", [
    (None, "has no driver netlist"),
    (WEAK.replace(" D1 ", " "), "has ports"),
    (WEAK.replace(" Y\n", " Y Z\n"), "has ports"),
    (WEAK.replace("a2111oi_0", "a2111oi_1"), "no .subckt sky130_fd_sc_hd__a2111oi_0"),
    ("* nothing\n", "no .subckt sky130_fd_sc_hd__a2111oi_0"),
])
def test_weakest_deck_refuses_a_missing_or_garbled_driver(driver, message):
    point = Point("d0_01_weakest_5fF", 0, (0, 1), 0.05, 0.005, driven=True)
    with pytest.raises(ValueError, match=message):
        deck.write(driven_session(SG1, [point], WEAKEST), NETLISTS["sg1_nand2_1"], driver)


def test_driver_records_its_name_and_slope():
    assert WEAKEST.description() == {"cell": "sky130_fd_sc_hd__a2111oi_0", "pin": "Y",
                                     "related": "A2", "held": {"A1": 1, "B1": 0, "C1": 0,
                                                               "D1": 0},
                                     "inverting": True, "kohm": 45.2}
    assert deck.inv2().description()["kohm"] is None
