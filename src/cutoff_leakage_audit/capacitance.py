# ----------------------------------------------------------------------------
# capacitance.py    Input pin capacitance as charge over swing
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

from . import kit as kitmod
from . import session, states
from .context import WRITTEN_CORNERS, log, read_json, write_json
from .netlist import read_subckt
from .states import list_states

# Input ramp
SLEW_S           = 100e-12            # 20-80 % slew of every input edge
SLEW_LOW         = 0.2
SLEW_HIGH        = 0.8
RAMP_S           = SLEW_S / (SLEW_HIGH - SLEW_LOW)

# Transient
STEP_S           = 2e-9               # one input vector, ramp plus settling
RAMP_POINTS      = 20                 # time points at least per ramp
MAX_STEP_S       = RAMP_S / RAMP_POINTS
PAD_STEPS        = 1

# Swing the pin once before the measured cycle, so that both measured edges
# start from the state the swing itself leaves and not from the clock-in state.
CYCLE            = (1, 0, 1, 0)
RISE_STEP        = 2                  # measured edges, as steps into the cycle
FALL_STEP        = 3
WINDOW_TOLERANCE = 1e-5               # relative, printed window against the asked one

# Functional operation, by pin name as the kit's cells use them
ASYNC_INACTIVE   = {"RESET_B": 1, "SET_B": 1}
TEST_MODE        = {"SCE": 0}
SCAN_DATA        = {"SCD": {"SCE": 1}}

# Cache record formats
RECORD           = "capacitance record 1"
AC_RECORD        = "small-signal capacitance record 1"

# Stored records
RECORD_SPEC = {"cell": str, "corner": str, "pins": {"*": {
    "capacitance": session.NUMBER, "rise_capacitance": session.NUMBER,
    "fall_capacitance": session.NUMBER}}}
AC_SPEC     = {"cell": str, "corner": str, "pin": str, "capacitance": session.NUMBER,
               "charge": session.NUMBER}

# Small-signal check
AC_FREQUENCY     = 10e6
AC_POINTS        = 81                 # bias points over the swing, both rails included

_NUMBER = r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?"
_VALUE = re.compile(rf"^\s*(\w+)\s*=\s*({_NUMBER})\s*$")
_MEASURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s+from=\s*(\S+)\s+to=\s*(\S+)\s*$")


class CapacitanceError(Exception):
    """A capacitance session that failed or printed no usable charge."""


# ============================================================================
# Runs
# ============================================================================

def _vector_label(vector):
    return " ".join(f"{pin}={level}" for pin, level in vector.items()) or "no other input"


def normal_operation(pin, held):
    """True when the other inputs hold the cell in functional operation for pin.

    A data pin's load depends on what it drives: with reset asserted the NAND
    behind D of sg13g2_dfrbp_1 does not switch and D shows 0.99 fF, against
    1.63 fF in operation, so only functional vectors are averaged.
    """
    for name, level in ASYNC_INACTIVE.items():
        if name != pin and held.get(name, level) != level:
            return False
    mode = SCAN_DATA.get(pin, TEST_MODE)
    return all(held.get(name, level) == level for name, level in mode.items() if name != pin)


def held_vectors(cell_states, pin):
    """Functional vectors of the other inputs under which pin swings between two static states."""
    if pin not in cell_states.inputs:
        raise CapacitanceError(f"{cell_states.cell}: '{pin}' is not an input pin; "
                               f"inputs are {', '.join(cell_states.inputs)}")
    levels = {}
    for state in cell_states.states:
        held = {name: level for name, level in state.inputs.items() if name != pin}
        levels.setdefault(tuple(held.items()), set()).add(state.inputs[pin])
    return [dict(key) for key, found in levels.items()
            if found == {0, 1} and normal_operation(pin, dict(key))]


def _clock_in(cell_states, pin, held):
    """A clock-in sequence that ends on held with pin low, and the state it sets."""
    for level in (0, 1):
        for state in cell_states.states:
            if state.inputs == {**held, pin: level}:
                sequence = [dict(vector) for vector in state.sequence]
                if level == 1:
                    sequence.append({**sequence[-1], pin: 0})
                return sequence, state.index
    raise CapacitanceError(f"{cell_states.cell}: no state holds {_vector_label(held)}")


def swing_runs(cell_states, pins=None):
    """One run per input pin and held vector of the other inputs, on one timeline."""
    pins = list(cell_states.inputs) if pins is None else list(pins)
    if not pins:
        raise CapacitanceError(f"{cell_states.cell}: no input pin to measure")
    runs = []
    for pin in pins:
        vectors = held_vectors(cell_states, pin)
        if not vectors:
            raise CapacitanceError(f"{cell_states.cell}: pin {pin} has no held vector "
                                   f"with a static state at both levels")
        for held in vectors:
            sequence, state_index = _clock_in(cell_states, pin, held)
            runs.append({"index": len(runs), "pin": pin, "held": held, "state": state_index,
                         "label": _vector_label(held), "sequence": sequence})

    # Timeline
    clock_steps = max(len(run["sequence"]) for run in runs) + PAD_STEPS
    steps = clock_steps + len(CYCLE)
    for run in runs:
        padded = run["sequence"] + [run["sequence"][-1]] * (clock_steps - len(run["sequence"]))
        cycle = [{**run["held"], run["pin"]: level} for level in CYCLE]
        run["vectors"] = padded + cycle
        run["rise"] = _edge_window(clock_steps + RISE_STEP, steps)
        run["fall"] = _edge_window(clock_steps + FALL_STEP, steps)
    return runs


def _edge_window(step, steps):
    """From the start of the ramp into step to the start of the next ramp."""
    if not 0 < step < steps:
        raise CapacitanceError(f"edge into step {step} lies outside the {steps} steps simulated")
    start = step * STEP_S - RAMP_S
    return [_rounded(start), _rounded(start + STEP_S)]


def _rounded(seconds):
    return float(f"{seconds:.6g}")


# ============================================================================
# Transient session
# ============================================================================

def capacitance_deck(cell_states, corner, netlist_text, kit_version, runs):
    steps = len(runs[0]["vectors"])
    rows = []
    for run in runs:
        rows.append({
            "index": run["index"], "pin": run["pin"], "label": run["label"],
            "steps": {pin: [vector[pin] for vector in run["vectors"]] for pin in cell_states.inputs},
            "rise": run["rise"], "fall": run["fall"],
        })
    return session.render(
        "capacitance.sp", cell=cell_states.cell, corner=corner, kit_version=kit_version,
        netlist_sha=kitmod.sha256_text(netlist_text), netlist_path="cell.sp",
        inputs=cell_states.inputs, ports=cell_states.ports, steps=steps, step_s=STEP_S,
        ramp_s=RAMP_S, max_step_s=MAX_STEP_S, runs=rows)


def _exit_error(code, text, log_path):
    line = session.first_error(text)
    detail = f": {line}" if line else ""
    return CapacitanceError(f"ngspice exited with code {code}{detail}; see {log_path}")


def _blocks(text, names, kind, log_path):
    """Printed values and measure windows per marked block; an error line or gap raises."""
    line = session.first_error(text)
    if line:
        raise CapacitanceError(f"ngspice: {line}; see {log_path}")
    found, ended, _ = session.split_blocks(text, re.compile(rf"^@@ {kind} (\d+)\s*$"))
    if not ended:
        raise CapacitanceError(f"ngspice: the session ended early; see {log_path}")
    blocks = {}
    for (index,), lines in found.items():
        block = blocks.setdefault(int(index), {"values": {}, "windows": {}})
        for item in lines:
            value = _VALUE.match(item)
            if value:
                block["values"][value.group(1).lower()] = float(value.group(2))
            measure = _MEASURE.match(item)
            if measure:
                block["windows"][measure.group(1).lower()] = (measure.group(3), measure.group(4))
    for index, block in blocks.items():
        for name in names:
            if name not in block["values"]:
                raise CapacitanceError(f"ngspice: {kind} {index} printed no {name}; see {log_path}")
    return blocks


def _measured_charge(block, name, window, where):
    """One integral, checked against the window it was asked for.

    ngspice reports a window outside the simulated time as from=nan and an
    integral of exactly zero without an error, so both void the measure.
    """
    if name not in block["windows"]:
        raise CapacitanceError(f"{where}: measure {name} reported no window")
    try:
        measured = [float(text) for text in block["windows"][name]]
    except ValueError:
        raise CapacitanceError(f"{where}: measure {name} reported window "
                               f"{block['windows'][name]}") from None
    for got, wanted in zip(measured, window):
        if not math.isfinite(got) or abs(got - wanted) > WINDOW_TOLERANCE * abs(wanted):
            raise CapacitanceError(f"{where}: measure {name} integrated over {measured}, "
                                   f"not {window}")
    charge = block["values"][name]
    if not math.isfinite(charge) or charge == 0.0:
        raise CapacitanceError(f"{where}: measure {name} gave {charge}")
    return charge


def parse_capacitance(text, runs, corner, log_path="deck.log"):
    """Rise and fall charge into the pin per run, and the capacitance they give."""
    blocks = _blocks(text, ("charge_rise", "charge_fall"), "run", log_path)
    records = []
    for run in runs:
        where = f"run {run['index']} ({run['pin']} with {run['label']}); see {log_path}"
        if run["index"] not in blocks:
            raise CapacitanceError(f"ngspice: {where} printed nothing")
        block = blocks[run["index"]]

        # Source current is positive into its plus node, so the pin takes its negative
        rise_charge = -_measured_charge(block, "charge_rise", run["rise"], where)
        fall_charge = -_measured_charge(block, "charge_fall", run["fall"], where)
        records.append({
            "pin": run["pin"], "held": run["held"], "state": run["state"],
            "rise_charge": rise_charge, "fall_charge": fall_charge,
            "rise_capacitance": rise_charge / corner.vdd,
            "fall_capacitance": -fall_charge / corner.vdd,
        })
    return records


def _mean(values):
    return sum(values) / len(values)


def summarize(records):
    """Per pin means and ranges over the held vectors, in farads."""
    pins = {}
    for record in records:
        pins.setdefault(record["pin"], []).append(record)
    summary = {}
    for pin, vectors in pins.items():
        rise = [vector["rise_capacitance"] for vector in vectors]
        fall = [vector["fall_capacitance"] for vector in vectors]
        summary[pin] = {
            "capacitance":             (_mean(rise) + _mean(fall)) / 2,
            "rise_capacitance":        _mean(rise),
            "fall_capacitance":        _mean(fall),
            "capacitance_range":       [min(rise + fall), max(rise + fall)],
            "rise_capacitance_range":  [min(rise), max(rise)],
            "fall_capacitance_range":  [min(fall), max(fall)],
            "vectors":                 vectors,
        }
    return summary


def measure_capacitance(root, build, cell_states, corner, netlist_path, pins=None, use_cache=True):
    """Input capacitance of one cell at one corner from one ngspice session."""
    build = Path(build)
    netlist_path = Path(netlist_path)
    netlist_text = netlist_path.read_text()
    version = kitmod.kit_version(root)
    runs = swing_runs(cell_states, pins)
    deck = capacitance_deck(cell_states, corner, netlist_text, version, runs)
    if use_cache:
        hit = session.cached(build, deck, RECORD, RECORD_SPEC)
        if hit is not None:
            hit["cached"] = True
            return hit

    tag = "capacitance" if pins is None else "capacitance_" + "_".join(pins)
    run_dir = build / "run" / f"{cell_states.cell}__{corner.name}__{tag}"
    code, text, command = session.run_ngspice(deck, run_dir, root, {"cell.sp": netlist_path})
    log_path = run_dir / "deck.log"
    if code != 0:
        raise _exit_error(code, text, log_path)
    records = parse_capacitance(text, runs, corner, log_path)

    result = {
        "cell": cell_states.cell, "corner": corner.name, "kit": version,
        "ngspice": session.ngspice_version(), "command": command,
        "deck_sha256": session.deck_key(deck), "slew_s": SLEW_S, "vdd": corner.vdd,
        "temp": corner.temp, "error": None, "cached": False, "pins": summarize(records),
    }
    session.store(build, deck, result, RECORD)
    return result


def cell_capacitance(root, build, cell, corner_name, pins=None, use_cache=True):
    """Copy the cell's netlist into the build, list its states and measure."""
    corner = kitmod.read_corner(root, corner_name)
    netlist_path = kitmod.write_netlist_copy(root, cell, Path(build) / "netlists")
    cell_states = list_states(read_subckt(netlist_path, cell))
    return measure_capacitance(root, build, cell_states, corner, netlist_path, pins, use_cache)


# ============================================================================
# Small-signal check
# ============================================================================

def ac_deck(cell_states, corner, netlist_text, kit_version, pin, held, points=AC_POINTS):
    if pin not in cell_states.inputs:
        raise CapacitanceError(f"{cell_states.cell}: '{pin}' is not an input pin")
    others = [name for name in cell_states.inputs if name != pin]
    if sorted(held) != sorted(others):
        raise CapacitanceError(f"{cell_states.cell}: held vector {held} must set exactly {others}")
    if points < 2:
        raise CapacitanceError(f"{points} bias points cannot span the swing")

    # Space the bias points finely: the Miller peak at the input inverter's
    # threshold is narrow, and 11 points overstate the charge by about a fifth.
    rows = [{"index": index, "voltage": corner.vdd * index / (points - 1)} for index in range(points)]
    return session.render(
        "capacitance_ac.sp", cell=cell_states.cell, corner=corner, kit_version=kit_version,
        netlist_sha=kitmod.sha256_text(netlist_text), netlist_path="cell.sp", pin=pin,
        held={name: held[name] for name in others}, ports=cell_states.ports,
        frequency=AC_FREQUENCY, points=rows), rows


def ac_capacitance(root, build, cell_states, corner, netlist_path, pin, held,
                   points=AC_POINTS, use_cache=True):
    """Quasi-static charge over swing from small-signal capacitance at bias points."""
    build = Path(build)
    netlist_path = Path(netlist_path)
    version = kitmod.kit_version(root)
    deck, rows = ac_deck(cell_states, corner, netlist_path.read_text(), version, pin, held, points)
    if use_cache:
        hit = session.cached(build, deck, AC_RECORD, AC_SPEC)
        if hit is not None:
            hit["cached"] = True
            return hit

    run_dir = build / "run" / f"{cell_states.cell}__{corner.name}__capacitance_ac_{pin}"
    code, text, command = session.run_ngspice(deck, run_dir, root, {"cell.sp": netlist_path})
    log_path = run_dir / "deck.log"
    if code != 0:
        raise _exit_error(code, text, log_path)
    blocks = _blocks(text, ("current_imag",), "point", log_path)

    # Unit AC magnitude, and the pin takes the negative of the source current
    voltages, capacitances = [], []
    for row in rows:
        if row["index"] not in blocks:
            raise CapacitanceError(f"ngspice: bias point {row['index']} printed nothing; see {log_path}")
        voltages.append(row["voltage"])
        current = blocks[row["index"]]["values"]["current_imag"]
        capacitances.append(-current / (2 * math.pi * AC_FREQUENCY))

    charge = 0.0
    for k in range(1, len(voltages)):
        charge += (capacitances[k] + capacitances[k - 1]) / 2 * (voltages[k] - voltages[k - 1])
    result = {
        "cell": cell_states.cell, "corner": corner.name, "kit": version, "pin": pin,
        "held": dict(held), "ngspice": session.ngspice_version(), "command": command,
        "deck_sha256": session.deck_key(deck), "frequency": AC_FREQUENCY,
        "voltages": voltages, "capacitances": capacitances, "charge": charge,
        "capacitance": charge / corner.vdd, "error": None, "cached": False,
    }
    session.store(build, deck, result, AC_RECORD)
    return result


# ============================================================================
# Stage
# ============================================================================

def _job(job):
    return measure_capacitance(job["root"], job["build"], job["cell_states"], job["corner"],
                               job["netlist"], pins=[job["pin"]])


def run(context, cells):
    """Pin capacitance at the written corners, one session per pin."""
    jobs = []
    for cell in cells:
        cell_states = states.load(context, cell)
        for name in WRITTEN_CORNERS:
            if name in context.corners:
                for pin in cell_states.inputs:
                    jobs.append({"root": context.root, "build": context.build,
                                 "cell_states": cell_states, "corner": context.corners[name],
                                 "netlist": context.netlist(cell), "pin": pin})

    def progress(number, total, result):
        pin, values = next(iter(result["pins"].items()))
        log(f"capacitance {number:3d}/{total} {result['cell']:18s} {result['corner']:16s} "
            f"{pin:8s} {values['capacitance'] * 1e15:.3f} fF")

    merged = {}
    for result in session.run_pool(_job, jobs, context.jobs, progress):
        key = (result["cell"], result["corner"])
        if key not in merged:
            merged[key] = {field: result[field] for field in
                           ("cell", "corner", "kit", "ngspice", "slew_s", "vdd", "temp")}
            merged[key]["pins"] = {}
            merged[key]["decks"] = []
        merged[key]["pins"].update(result["pins"])
        merged[key]["decks"].append(result["deck_sha256"])
    for (cell, corner), data in merged.items():
        write_json(context.path("capacitance", f"{cell}__{corner}.json"), data)


def load(context, cell, corner_name):
    """Measured capacitance of each input pin in farads, as the writer takes it."""
    measured = read_json(context.path("capacitance", f"{cell}__{corner_name}.json"), "capacitance")
    return {pin: {"capacitance": values["capacitance"], "rise": values["rise_capacitance"],
                  "fall": values["fall_capacitance"]}
            for pin, values in measured["pins"].items()}
