"""tgmux2_1's arc from S in its two states"""

import math

import pytest

from crosscheck import EXTRACTED, ROOT, read_netlist, read_result, wiring
from ibsplitvt.char import libread
from ibsplitvt.char.logic import CELLS

CELL = "tgmux2_1"
LIBERTY = ROOT / "build" / "lib" / "tt" / f"{CELL}.lib"
SLEW, LOAD = 0.05, 0.005

# With A0 = 0 and A1 = 1 the pass device that S switches itself carries its strong level (T1's
# LVT nfet pulls M low as S rises, T0's HVT pfet pulls M high as S falls), and the other gate's
# device that waits for SN carries its weak level. With A0 = 1 and A1 = 0 it is the other way
# round: the strong device waits for SN while the old gate's strong device holds M, so both
# edges of S are slower in that state.
FASTER, SLOWER = (0, 1), (1, 0)
MARGIN = 0.03

# Hand estimates, each stage ln 2 R C with R = 3 VDD / (4 Ion). Ion at tt is the saturation
# current per um of the kit's models at each device's drawn width. The gate
# capacitance is Cox W L with Cox of 8.32e-3 F/m^2 (nfets) and 8.16e-3 F/m^2 (pfets). Each
# diffusion on a node is taken as 0.25 fF, about the zero-bias junction of a 0.42 um device,
# and the extracted wiring of the node is added.
VDD = 1.8
ION = {"input_n": 441e-6 * 0.42, "input_p": 132e-6 * 0.63, "gate_n": 514e-6 * 0.42,
       "gate_p": 132e-6 * 0.42, "output_n": 2 * 514e-6 * 0.42, "output_p": 2 * 132e-6 * 0.42}
COX = {"n": 8.32e-3, "p": 8.16e-3}
GATE = {kind: COX[kind] * 0.42e-12 * 0.15 for kind in COX}
JUNCTION = 0.25e-15
ESTIMATE_RATIO = (0.8, 1.8)

# Stages of each state's delay from S. In the faster state the device that S switches
# passes its strong level, so M moves through a data inverter and one pass device. In the
# slower state M waits for S's inverter, then moves through the data inverter and the
# other pass device: one inverter plus one transmission gate into the output inverter's gate.
STAGES = {
    (FASTER, "rise"): (("input_n", "gate_n"), "output_p"),
    (FASTER, "fall"): (("input_p", "gate_p"), "output_n"),
    (SLOWER, "rise"): (("input_p", "gate_p"), "output_n"),
    (SLOWER, "fall"): (("input_n", "gate_n"), "output_p"),
}
SELECT_INVERTER = {"rise": 441e-6 * 0.42, "fall": 132e-6 * 0.63}


def resistance(current):
    return 0.75 * VDD / current


def estimate(state, s_edge, nodes):
    """Hand estimate of the delay from one edge of S in one state, ns."""
    passing, output = STAGES[(state, s_edge)]
    c_sn, c_m, c_x = nodes
    total = math.log(2) * sum(resistance(ION[name]) for name in passing) * c_m
    total += math.log(2) * resistance(ION[output]) * c_x
    if state == SLOWER:
        total += math.log(2) * resistance(SELECT_INVERTER[s_edge]) * c_sn
    return total * 1e9


def node_loads():
    """Capacitance of M and of X with the 5 fF load, F, from the extracted netlist."""
    devices, capacitors = read_netlist(EXTRACTED / f"{CELL}.spice", CELL)
    output = [device for device in devices if "X" in (device.drain, device.source)]
    gates = {device.gate for device in output}
    assert len(output) == 4 and len(gates) == 1, (
        f"X is driven by {len(output)} devices with gates {sorted(gates)}, not by one inverter "
        "of four devices")
    node = gates.pop()
    on_node = sum((device.drain == node) + (device.source == node) for device in devices)
    assert on_node == 4, f"{node} touches {on_node} diffusions, not the 4 of two gates"
    c_m = 2 * GATE["n"] + 2 * GATE["p"] + on_node * JUNCTION + wiring(capacitors, node)
    c_x = LOAD * 1e-12 + 4 * JUNCTION + wiring(capacitors, "X")

    # SN: the S inverter's drains and one gate of each transmission gate
    select = [device for device in devices if device.gate == "S" and
              {device.drain, device.source} & {"VGND", "VPWR"}]
    assert len(select) == 2, f"S drives {len(select)} devices with a supply terminal, not 2"
    inverted = ({select[0].drain, select[0].source} - {"VGND", "VPWR"}).pop()
    c_sn = GATE["n"] + GATE["p"] + 2 * JUNCTION + wiring(capacitors, inverted)
    print(f"{CELL}: M is {node}, {c_m * 1e15:.2f} fF; SN is {inverted}, {c_sn * 1e15:.2f} fF; "
          f"X carries {c_x * 1e15:.2f} fF")
    return c_sn, c_m, c_x


def output_edge(state, s_edge):
    """Edge of X when S moves with A0 and A1 held at state."""
    before, after = (0, 1) if s_edge == "rise" else (1, 0)
    mux = CELLS[CELL]
    low, high = mux.value("X", (*state, before)), mux.value("X", (*state, after))
    assert low != high, f"S does not reach X with A0, A1 = {state}"
    return "rise" if high else "fall"


def when(state):
    return "&".join(f"{'' if value else '!'}{pin}" for pin, value in zip(("A0", "A1"), state))


# Delays from S in each state

def interpolate(index_1, index_2, rows, slew, load):
    """Bilinear value of a Liberty table, as STA reads it inside the index."""
    def bracket(index, value):
        for position in range(len(index) - 1):
            if index[position] <= value <= index[position + 1]:
                return position, (value - index[position]) / (index[position + 1]
                                                              - index[position])
        raise AssertionError(f"{value} is outside the index {index}")

    i, x = bracket(index_1, slew)
    j, y = bracket(index_2, load)
    return ((1 - x) * (1 - y) * rows[i][j] + x * (1 - y) * rows[i + 1][j]
            + (1 - x) * y * rows[i][j + 1] + x * y * rows[i + 1][j + 1])


def select_timings():
    """The timing groups of X from S in the built Liberty."""
    if not LIBERTY.is_file():
        pytest.fail(f"{LIBERTY} is missing; run ibsplitvt char first")
    pin = libread.parse(LIBERTY.read_text()).one("cell", CELL).one("pin", "X")
    return [timing for timing in pin.find("timing") if timing.attribute("related_pin") == "S"]


def liberty_delays(timings):
    """Delay from S at 50 ps and 5 fF in each state, {state: {S edge: ns}}, read by the when
    condition and checked against the sense of X's function."""
    found = {}
    for timing in timings:
        condition = timing.attribute("when")
        state = next((state for state in (FASTER, SLOWER) if when(state) == condition), None)
        assert state is not None and state not in found, (
            f"{LIBERTY}: S has a timing group with when {condition!r}")
        sense = "positive_unate" if output_edge(state, "rise") == "rise" else "negative_unate"
        assert timing.attribute("timing_sense") == sense, (
            f"{LIBERTY}: the group with when {condition!r} is "
            f"{timing.attribute('timing_sense')}, but X's function makes it {sense}")
        found[state] = {}
        for s_edge in ("rise", "fall"):
            kind = f"cell_{output_edge(state, s_edge)}"
            table = libread.lookup(timing.one(kind), f"{LIBERTY} {condition} {kind}")
            found[state][s_edge] = interpolate(*table, SLEW, LOAD)
    assert set(found) == {FASTER, SLOWER}, f"{LIBERTY}: S has groups for {sorted(found)} only"
    return found


def measured_delays():
    """Delay from S at exactly 50 ps and 5 fF in each state, from the datasheet points."""
    result = read_result(CELL, "tt")
    found = {}
    for state in (FASTER, SLOWER):
        side = [*state, 0]
        points = [item for item in result.item("datasheet")
                  if item.get("group") == 2 and item.get("side") == side
                  and item.get("name") == "5fF"]
        assert len(points) == 1, f"{result.path}: {len(points)} 5fF points of S with {side}"
        assert points[0]["slew"] == SLEW and points[0]["load"] == LOAD
        found[state] = {s_edge: points[0]["outputs"]["X"][output_edge(state, s_edge)]["delay"]
                        for s_edge in ("rise", "fall")}
    return found


def problems(delays, nodes, source):
    """Every way the two states' delays disagree with the circuit, as text."""
    found = []
    low, high = ESTIMATE_RATIO
    for state in (FASTER, SLOWER):
        for s_edge in ("rise", "fall"):
            value, guess = delays[state][s_edge], estimate(state, s_edge, nodes)
            print(f"{source}, S {s_edge}s with {when(state)}: {value * 1e3:.1f} ps, "
                  f"hand estimate {guess * 1e3:.1f} ps")
            if not low <= value / guess <= high:
                found.append(f"{source}: as S {s_edge}s, {when(state)} gives "
                             f"{value * 1e3:.1f} ps, {value / guess:.2f} times the hand "
                             f"estimate of {guess * 1e3:.1f} ps, outside {low:g} to {high:g}")

    # The slower state's slower edge, which STA takes, against the faster state's
    faster, slower = max(delays[FASTER].values()), max(delays[SLOWER].values())
    if slower < faster * (1 + MARGIN):
        found.append(f"{source}: the slower edge from S is {slower * 1e3:.1f} ps with "
                     f"{when(SLOWER)}, not at least {MARGIN:.0%} over {faster * 1e3:.1f} ps "
                     f"with {when(FASTER)}")
    return found


@pytest.fixture(scope="module")
def nodes():
    return node_loads()


def test_measured_states(nodes):
    found = problems(measured_delays(), nodes, "build/char/tt")
    assert not found, "\n".join(found)


def test_liberty_states(nodes):
    found = problems(liberty_delays(select_timings()), nodes, "build/lib/tt")
    assert not found, "\n".join(found)


def swapped(timings, keys):
    first, second = timings
    for key in keys:
        first.attributes[key], second.attributes[key] = (second.attributes[key],
                                                         first.attributes[key])
    return timings


def test_swapped_when_conditions_fail():
    with pytest.raises(AssertionError, match="X's function makes it"):
        liberty_delays(swapped(select_timings(), ("when", "sdf_cond")))


def test_swapped_groups_fail(nodes):
    timings = swapped(select_timings(), ("when", "sdf_cond", "timing_sense"))
    print("the two states' conditions and senses swapped:")
    assert problems(liberty_delays(timings), nodes, "swapped copy")
