"""Pin capacitance and switching energy against hand estimates"""

from dataclasses import dataclass

import pytest

from crosscheck import (CAPACITANCE_SHARE, ENERGY_RATIO, EXTRACTED, FALL_SHARE, LOAD_SHARE,
                        fall_is_small, load_independent, ratio_between, read_netlist, read_result,
                        wiring, within_share)

CELL = "sg1_nand2_1"
EPSILON_OX = 3.9 * 8.8541878e-12


@dataclass(frozen=True)
class Model:
    """Capacitance parameters of one model bin, in m, F/m and F/m^2."""
    toxe: float
    overlap: float
    area: float
    side: float
    gate_side: float

    def gate(self, device):
        return EPSILON_OX / self.toxe * device.sizes["w"] * device.sizes["l"] * 1e-12

    def overlap_side(self, device):
        return self.overlap * device.sizes["w"] * 1e-6

    def junction(self, area, perimeter, width):
        """Zero-bias junction of a diffusion (um^2, um), perimeter with its gate edge included."""
        return (self.area * area * 1e-12 + self.side * (perimeter - width) * 1e-6
                + self.gate_side * width * 1e-6)


# The tt bins for W = 0.42 um and L = 0.15 um in
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice, with the switches of
# parameters_fet_tt.spice and models_global.spice. Fields are toxe, cgso (= cgdo), cjs, cjsws and
# cjswgs. BSIM4 takes the source values for the drain, because no cjd, cjswd or cjswgd is given.
# Cox = epsrox * eps0 / toxe = 3.9 * 8.854e-12 / 4.148e-9 = 8.32e-3 F/m^2 for the nfets and
# 3.9 * 8.854e-12 / 4.23e-9 = 8.16e-3 F/m^2 for the pfets.
# Every cgso is divided by sw_func_tox_lv_ratio, which is 1 at tt. The pfet junction terms are
# multiplied by sw_func_psd_nw_cj = sw_psd_nw_cj / 7.3802e-4 = 7.408e-4 / 7.3802e-4 (PSD below),
# except pfet_01v8's cjs, which is sw_psd_nw_cj itself. nfet_01v8's cjs is sw_nsd_pw_cj = 1.35e-3.
PSD = 7.408e-4 / 7.3802e-4
MODELS = {
    # nshort_model.48
    "sky130_fd_pr__nfet_01v8": Model(4.148e-9, 2.449068e-10, 1.35e-3, 3.67354204e-11,
                                     2.38232788e-10),
    # nlowvt_model.40
    "sky130_fd_pr__nfet_01v8_lvt": Model(4.148e-9, 2.392894381e-10, 1.21e-3, 3.230311424e-11,
                                         1.795291232e-10),
    # pshort_model.48
    "sky130_fd_pr__pfet_01v8": Model(4.23e-9, 5.248925e-11, 7.408e-4, 9.888892e-11 * PSD,
                                     2.39155046e-10 * PSD),
    # phighvt_model.48
    "sky130_fd_pr__pfet_01v8_hvt": Model(4.23e-9, 5.93202e-11, 7.433e-4 * PSD, 9.2435e-11 * PSD,
                                         2.4701e-10 * PSD),
}


def netlist():
    devices, capacitors = read_netlist(EXTRACTED / f"{CELL}.spice", CELL)
    for device in devices:
        assert device.model in MODELS, f"{device.name} is a {device.model}, which has no constants"
        assert (device.sizes["w"], device.sizes["l"]) == (0.42, 0.15), (
            f"{device.name} is {device.sizes['w']} by {device.sizes['l']} um, outside the "
            f"bins that the constants come from")
    return devices, capacitors


# Input capacitance of A

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pin_a(edge):
    devices, capacitors = netlist()
    gates = [device for device in devices if device.gate == "A"]
    assert len(gates) == 4, f"{len(gates)} gates on A, 4 expected"

    # Sum the gates, both overlaps and the wiring on A
    oxide = sum(MODELS[device.model].gate(device) for device in gates)
    overlap = sum(2 * MODELS[device.model].overlap_side(device) for device in gates)
    wires = wiring(capacitors, "A")
    estimate = (oxide + overlap + wires) * 1e12
    measured = read_result(CELL, "tt").capacitance("A", edge)

    print(f"{CELL} A {edge} at tt: {measured * 1e3:.3f} fF, estimate {estimate * 1e3:.3f} fF "
          f"(oxide {oxide * 1e15:.3f}, overlap {overlap * 1e15:.3f}, "
          f"wiring {wires * 1e15:.3f})")
    assert within_share(measured, estimate), (
        f"{CELL} A {edge} is {measured * 1e3:.3f} fF against an estimate of "
        f"{estimate * 1e3:.3f} fF, outside {CAPACITANCE_SHARE:.0%}")


# Switching energy of Y

def output_node(devices, capacitors, net="Y"):
    """Wiring, zero-bias junction and gate-drain overlap capacitance on a net, F."""
    wires, junctions, overlaps = wiring(capacitors, net), 0.0, 0.0
    for device in devices:
        model = MODELS[device.model]
        for terminal, area, perimeter in ((device.drain, "ad", "pd"),
                                          (device.source, "as", "ps")):
            if terminal == net:
                junctions += model.junction(device.sizes[area], device.sizes[perimeter],
                                            device.sizes["w"])
                overlaps += model.overlap_side(device)
    return wires, junctions, overlaps


def energy_row(edge):
    """Energy of the arc from A at the fastest slew over every load, pJ, with the result."""
    result = read_result(CELL, "tt")
    table = result.table("Y", ["A"], edge, "energy")
    fastest = result.slews.index(min(result.slews))
    return table[fastest], result


def test_rise_energy():
    row, result = energy_row("rise")
    measured = row[result.loads.index(min(result.loads))]
    parts = output_node(*netlist())
    estimate = sum(parts) * result.vdd ** 2 * 1e12

    # The estimate is of the output node alone. The rising edge also draws from the supply the
    # charge of A's pfet gates and wiring to VPWR and VPB and of the stack nodes, while the node's
    # own capacitance to VPWR and VPB costs nothing on that edge. The measurement is therefore
    # expected above the estimate but below twice it.
    print(f"{CELL} rising Y from A at tt: {measured * 1e3:.2f} fJ, estimate "
          f"{estimate * 1e3:.2f} fJ from {sum(parts) * 1e15:.3f} fF (wiring "
          f"{parts[0] * 1e15:.3f}, junctions {parts[1] * 1e15:.3f}, overlap "
          f"{parts[2] * 1e15:.3f}), ratio {measured / estimate:.2f}")
    assert ratio_between(measured, estimate), (
        f"rising energy {measured * 1e3:.2f} fJ is {measured / estimate:.2f} times the estimate "
        f"of {estimate * 1e3:.2f} fJ, outside {ENERGY_RATIO[0]:g} to {ENERGY_RATIO[1]:g}")


def test_fall_energy_small():
    rise, result = energy_row("rise")
    fall, _ = energy_row("fall")
    least = result.loads.index(min(result.loads))
    print(f"{CELL} Y from A at tt: rising {rise[least] * 1e3:.2f} fJ, "
          f"falling {fall[least] * 1e3:.2f} fJ")
    assert fall_is_small(rise[least], fall[least]), (
        f"falling energy {fall[least] * 1e3:.2f} fJ is more than {FALL_SHARE:.0%} of the "
        f"rising {rise[least] * 1e3:.2f} fJ")


def test_rise_energy_over_loads():
    row, result = energy_row("rise")
    span = (max(result.loads) - min(result.loads)) * result.vdd ** 2
    print(f"{CELL} rising Y from A at tt: {min(row) * 1e3:.2f} to {max(row) * 1e3:.2f} fJ over "
          f"the loads, whose own C V^2 spans {span * 1e3:.1f} fJ")
    assert load_independent(row, result.loads, result.vdd), (
        f"rising energy moves {(max(row) - min(row)) * 1e3:.2f} fJ over the loads, more than "
        f"{LOAD_SHARE:.0%} of their own C V^2 span of {span * 1e3:.1f} fJ")
