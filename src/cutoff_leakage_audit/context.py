# ----------------------------------------------------------------------------
# context.py    Run context shared by every stage
# ----------------------------------------------------------------------------

import copy
import json
import os
import sys
import time
from pathlib import Path

from . import kit as kitmod
from . import session, shipped

DEFAULT_CELLS   = kitmod.CELLS
SAMPLE_CELLS    = ("sg13g2_dfrbp_1", "sg13g2_dlhq_1")
DEFAULT_CORNERS = ("typ_1p20V_25C", "typ_1p50V_25C", "slow_1p08V_125C", "slow_1p35V_125C",
                   "fast_1p32V_m40C", "fast_1p65V_m40C")
WRITTEN_CORNERS = ("slow_1p08V_125C", "fast_1p32V_m40C", "typ_1p20V_25C", "slow_1p35V_125C",
                   "typ_1p50V_25C", "fast_1p65V_m40C")
SAMPLE_CORNER   = "slow_1p08V_125C"
TIMED_CELLS     = ("sg13g2_dfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1",
                   "sg13g2_dllrq_1", "sg13g2_slgcp_1")


class StageError(Exception):
    """A stage that cannot go on; its message names what failed."""


def log(message):
    print(message, file=sys.stderr, flush=True)


def served_corners(context, stage):
    """The written corners among the run's corners; a stage that serves none of them fails."""
    served = [name for name in WRITTEN_CORNERS if name in context.corners]
    if not served:
        raise StageError(f"{stage} is characterised only at the written corner(s) "
                         f"{', '.join(WRITTEN_CORNERS)}, and --corners gave "
                         f"{', '.join(context.corner_names)}")
    return served


def library_corner(context, stage):
    """The one written corner at which a stage reads the library given by --library; a run
    of several written corners is refused, since one file cannot stand for each."""
    served = served_corners(context, stage)
    if len(served) != 1:
        raise StageError(f"{stage} --library is read at one written corner, and --corners "
                         f"gave the written corners {', '.join(served)}; name one of them "
                         "alone with --corners")
    return served[0]


class Context:
    """Build folder, kit, cells, corners and worker count of one command."""

    def __init__(self, build="build", kit=kitmod.KIT_NAME, cells=None, corners=None, jobs=None):
        self.build = Path(build)
        self.root = kitmod.kit_root(kit)
        self.cells = list(cells or DEFAULT_CELLS)
        self.corner_names = list(corners or DEFAULT_CORNERS)
        self.jobs = jobs or len(os.sched_getaffinity(0))
        table = kitmod.corner_table(self.root)
        missing = [name for name in self.corner_names if name not in table]
        if missing:
            raise kitmod.KitError(f"corner(s) {', '.join(missing)} not in the kit "
                                  f"({', '.join(sorted(table))})")
        self.corners = {name: table[name] for name in self.corner_names}
        reference = table[self.corner_names[0]].liberty
        for cell in self.cells:
            check_sequential(reference, cell)

    def path(self, *parts):
        return self.build.joinpath(*parts)

    def narrowed(self, names):
        """The same context with only those of its corners named."""
        other = copy.copy(self)
        other.corner_names = [name for name in self.corner_names if name in names]
        other.corners = {name: self.corners[name] for name in other.corner_names}
        return other

    def netlist(self, cell):
        return kitmod.write_netlist_copy(self.root, cell, self.path("netlists"))


def check_sequential(liberty_path, cell):
    """Refuse a cell the kit does not hold, or one without stored state."""
    if cell not in shipped.cell_names(liberty_path):
        raise kitmod.KitError(f"unknown cell '{cell}': the kit's Liberty "
                              f"{Path(liberty_path).name} has no such cell")
    if shipped.read_cell(liberty_path, cell).storage is None:
        raise kitmod.KitError(f"cell '{cell}' has no ff, latch or statetable group in the kit's "
                              "Liberty, so it stores nothing and has no held states to measure")


# ============================================================================
# Files of the build
# ============================================================================

def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(data, indent=1, sort_keys=True))
    tmp.replace(path)


def read_json(path, stage):
    path = Path(path)
    if not path.is_file():
        raise StageError(f"{path} is missing; run the '{stage}' stage first")
    try:
        return json.loads(path.read_text())
    except ValueError as error:
        raise StageError(f"{path} cannot be read ({error}); run the '{stage}' stage again") from None


def run_line(context, command):
    return (f"Made by `cutoff-leakage-audit {command}` "
            f"(cells {', '.join(context.cells)}; corners {', '.join(context.corner_names)}) "
            f"on {time.strftime('%Y-%m-%d')}, kit {kitmod.kit_version(context.root)}, "
            f"ngspice {session.ngspice_version()}.")
