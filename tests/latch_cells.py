# ----------------------------------------------------------------------------
# latch_cells.py    Synthetic latch cells for the audit tests
# ----------------------------------------------------------------------------

from pathlib import Path

from cutoff_leakage_audit import states
from cutoff_leakage_audit.shipped import Cell, Group, Pin, parse_expr

# Latch states, transparent high
LATCH_VECTORS = [
    {"D": 0, "EN": 0, "Q": 0},
    {"D": 0, "EN": 0, "Q": 1},
    {"D": 0, "EN": 1, "Q": 0},
    {"D": 1, "EN": 0, "Q": 0},
    {"D": 1, "EN": 0, "Q": 1},
    {"D": 1, "EN": 1, "Q": 1},
]

LATCH_WHENS = [
    "!D&!EN&!Q",
    "!D&!EN&Q",
    "!D&EN&!Q",
    "D&!EN&!Q",
    "D&!EN&Q",
    "D&EN&Q",
]


def make_states(vectors=LATCH_VECTORS, cell="test_latch"):
    result = []
    for index, vector in enumerate(vectors):
        inputs = {pin: value for pin, value in vector.items() if pin != "Q"}
        result.append(states.State(cell=cell, index=index, inputs=inputs,
                                   outputs={"Q": vector["Q"]}, storage={}, nodes={}))
    return result


def make_cell(whens, values=None, unit="1pW", figure=None, pins=("D", "EN"), name="test_latch"):
    values = values or [100.0] * len(whens)
    groups = [Group(when, value, parse_expr(when)) for when, value in zip(whens, values)]
    pin_map = {pin: Pin(pin, "input") for pin in pins}
    pin_map["Q"] = Pin("Q", "output")
    return Cell(name, 1.0, figure, groups, pin_map, None, unit, Path("test.lib"))
