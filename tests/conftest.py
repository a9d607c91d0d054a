# ----------------------------------------------------------------------------
# conftest.py    Shared fixtures: kit, corners and measured states
# ----------------------------------------------------------------------------

import shutil

import pytest

from cutoff_leakage_audit import kit, netlist, states


@pytest.fixture(scope="session")
def kit_root():
    # A missing kit or simulator fails the test; it is never a skip.
    try:
        return kit.kit_root()
    except kit.KitError as error:
        pytest.fail(f"the kit is needed: {error}")


@pytest.fixture(scope="session")
def ngspice(kit_root):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed and is not on PATH")
    return shutil.which("ngspice")


@pytest.fixture(scope="session")
def slow_corner(kit_root):
    return kit.read_corner(kit_root, "slow_1p08V_125C")


@pytest.fixture(scope="session")
def netlist_dir(tmp_path_factory):
    return tmp_path_factory.mktemp("netlists")


@pytest.fixture(scope="session")
def cell_states(kit_root, netlist_dir):
    cache = {}

    def build(cell):
        if cell not in cache:
            path = kit.write_netlist_copy(kit_root, cell, netlist_dir)
            cache[cell] = (states.list_states(netlist.read_subckt(path, cell)), path)
        return cache[cell]
    return build
