"""Threshold choices of device groups"""

from dataclasses import dataclass


@dataclass(frozen=True)
class Group:
    """Devices that share one threshold choice, and the cell's worst-state leakage at tt with
    those devices moved to the kit's HVT pair (None for a group already in HVT devices), pW."""
    name: str
    devices: tuple
    reason: str
    hvt_pw: float = None


@dataclass(frozen=True)
class Study:
    """A schematic study of one cell: how it was run, the cell's worst-state leakage at tt as
    drawn in pW, and its device groups."""
    source: str
    drawn_pw: float
    groups: tuple


# Cells whose datasheet must give the choice of each device group
REQUIRED = ("tgmux2_1",)

STUDIES = {}
