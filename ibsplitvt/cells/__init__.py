"""Library cells"""

from . import gdi, nand2, ptl, tgmux

# Generator and arguments by cell
CELLS = {
    "sg1_nand2_1": (nand2.draw, {"style": "sg1"}),
    "sg2_nand2_1": (nand2.draw, {"style": "sg2"}),
    "ptl_xor2_1": (ptl.draw, {}),
    "tgmux2_1": (tgmux.draw, {}),
    "gdi_f1_1": (gdi.draw, {}),
}


def source(name):
    """The generator module of a cell, relative to the project's root."""
    module = CELLS[name][0].__module__
    return module.replace(".", "/") + ".py"


def draw(name):
    generator, arguments = CELLS[name]
    return generator(name, **arguments)
