"""Weakest output of the kit"""

from ibsplitvt.char import weakest

EXPECTED = ("sky130_fd_sc_hd__a2111oi_0", "Y")


def test_kit_weakest_is_a2111oi_0():
    outputs = weakest.kit_outputs()
    print("Weakest rising outputs of the kit on sky130hd:")
    for output in outputs[:5]:
        print(f"  {output.cell} {output.pin} from {output.related}: {output.kohm:.2f} kohm, "
              f"{len(output.held)} sensitising states")
    found = weakest.kit_weakest()
    assert (found.cell, found.pin) == EXPECTED
    assert found is outputs[0]
    assert found.held
