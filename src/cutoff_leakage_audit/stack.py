# ----------------------------------------------------------------------------
# stack.py    Off series stacks and their measured stack factor
# ----------------------------------------------------------------------------

import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import kit as kitmod
from . import session, states
from .context import WRITTEN_CORNERS, log, read_json, write_json
from .netlist import GROUND, POWER, read_subckt

# Switch levels
ON_LEVEL         = {"n": 1, "p": 0}   # gate level that closes the switch
BODY_RAIL        = {"n": GROUND, "p": POWER}

# Subthreshold sweep
SWEEP_VGS        = tuple(round(-0.1 + 0.025 * step, 6) for step in range(9))   # V
LOW_VDS_FRACTION = 0.1                # second drain-source voltage, as a part of vdd
BOLTZMANN_EV     = 8.617333262e-5     # V/K
KELVIN           = 273.15
SOLVE_HALVINGS   = 100

# Measured over hand-calculated stack factor, allowed either way. At the
# dfrbp_1 reset stack (XN12 over XN13, slow_1p08V_125C) the two agree to
# about 7 %, and a factor-of-2 error or the wrong device type falls outside.
HAND_AGREEMENT   = 1.25

# Cache record formats
RECORD           = "stack record 2"
SWEEP_RECORD     = "subthreshold sweep record 1"

# Stored records
RECORD_SPEC = {"cell": str, "corner": str, "states": [{
    "index": int, "label": str,
    "stacks": [{"devices": [str], "current": session.NUMBER,
                "lone_current": session.NUMBER, "vds": session.NUMBER}],
    "singles": [{"device": str, "current": session.NUMBER}]}]}
SWEEP_SPEC  = {"device": str, "n": session.NUMBER, "eta": session.NUMBER,
               "i_zero": session.NUMBER, "vt": session.NUMBER}

# Channel currents of a stack's two end devices, largest over smallest. A
# pmos stack's junction share reaches about 12 % at slow_1p08V_125C.
END_AGREEMENT    = 1.25

_NUMBER = r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?"
_VALUE = re.compile(rf"^\s*(\S+)\s*=\s*({_NUMBER})\s*$")


class StackError(Exception):
    """A stack that cannot be found or measured, or a session that failed."""


@dataclass
class Stack:
    devices: list           # device names, from the high end to the low end
    kind: str               # "n" or "p"
    high: str               # end node at level 1
    low: str                # end node at level 0
    inner: list             # intermediate nodes, from the high end down
    lone: str               # device whose size the lone device copies


@dataclass
class Single:
    device: str
    kind: str
    high: str
    low: str


# ============================================================================
# Switch-level stacks
# ============================================================================

def find_device(subckt, name):
    for device in subckt.devices:
        if device.name == name:
            return device
    known = ", ".join(device.name for device in subckt.devices)
    raise StackError(f"{subckt.name}: no device '{name}'; devices are {known}")


def series_chains(subckt):
    """Maximal series chains: (nodes, devices) with len(nodes) == len(devices) + 1.

    A node inside a chain is internal and joins exactly two channels; gates on
    it do not count.
    """
    channels = {}
    for device in subckt.devices:
        for net in device.channel():
            channels.setdefault(net, []).append(device)
    ports = set(subckt.ports)
    inner = {net for net, devices in channels.items() if net not in ports and len(devices) == 2}

    def walk(start, node):
        nodes, devices = [], []
        device = start
        while node in inner:
            following = next(other for other in channels[node] if other is not device)
            if following is start or any(following is item for item in devices):
                break
            nodes.append(node)
            devices.append(following)
            device = following
            node = device.source if device.drain == node else device.drain
        nodes.append(node)
        return nodes, devices

    chains = []
    seen = set()
    for start in subckt.devices:
        if start.name in seen:
            continue
        down_nodes, down_devices = walk(start, start.source)
        up_nodes, up_devices = walk(start, start.drain)
        nodes = up_nodes[::-1] + down_nodes
        devices = up_devices[::-1] + [start] + down_devices
        seen.update(device.name for device in devices)
        chains.append((nodes, devices))
    return chains


def node_levels(subckt, state):
    """Switch level of every net: rails, held inputs and the state's nodes."""
    levels = {POWER: 1, GROUND: 0}
    levels.update(state.inputs)
    levels.update(state.nodes)
    missing = sorted(subckt.nets - set(levels))
    if missing:
        raise StackError(f"{subckt.name} state {state.label}: no level for {', '.join(missing)}")
    return levels


def _is_off(device, levels):
    gate = levels[device.gate]
    return gate is not None and gate != ON_LEVEL[device.kind]


def lone_pattern(devices):
    """The stack device with the largest W/L, the first of equals."""
    return max(devices, key=lambda device: device.w / device.l)


def find_stacks(subckt, state, chains=None):
    """Off stacks of two or more devices and single off devices across the rails."""
    levels = node_levels(subckt, state)
    chains = series_chains(subckt) if chains is None else chains
    stacks = []
    for nodes, devices in chains:
        position = 0
        while position < len(devices):
            device = devices[position]
            if not _is_off(device, levels):
                position += 1
                continue
            end = position
            while (end + 1 < len(devices) and devices[end + 1].kind == device.kind
                   and _is_off(devices[end + 1], levels)):
                end += 1
            run_nodes = nodes[position:end + 2]
            run_devices = devices[position:end + 1]
            position = end + 1
            if len(run_devices) < 2 or {levels[run_nodes[0]], levels[run_nodes[-1]]} != {0, 1}:
                continue
            if levels[run_nodes[0]] == 0:
                run_nodes, run_devices = run_nodes[::-1], run_devices[::-1]
            stacks.append(Stack([item.name for item in run_devices], device.kind, run_nodes[0],
                                run_nodes[-1], run_nodes[1:-1], lone_pattern(run_devices).name))
    singles = []
    for device in subckt.devices:
        drain, source = levels[device.drain], levels[device.source]
        if _is_off(device, levels) and {drain, source} == {0, 1}:
            ends = (device.drain, device.source) if drain == 1 else (device.source, device.drain)
            singles.append(Single(device.name, device.kind, *ends))
    return stacks, singles


# ============================================================================
# Stack session
# ============================================================================

def _net(subckt, name):
    return name if name in subckt.ports else f"xdut.{name}"


def _voltage(subckt, node):
    return f"v({_net(subckt, node)})".lower()


def _probe(device, instance):
    if not device.name.lower().startswith("x"):
        raise StackError(f"{device.name}: only subcircuit devices (X) carry the kit's models")
    return f"@n.{instance}.n{device.model}[ids]".lower()


def _params(device):
    return " ".join(f"{key}={value}" for key, value in device.params.items())


def _lone(subckt, stack, lones):
    """The lone device of a stack, shared by every stack with the same ends and size.

    Its drain follows the stack's end-to-end voltage through an ideal
    controlled source, so it sees the same drain-source voltage in every
    state without loading the cell.
    """
    pattern = find_device(subckt, stack.lone)
    key = (stack.kind, stack.high, stack.low, pattern.model, _params(pattern))
    if key not in lones:
        name = f"LONE{len(lones)}"
        high, low = _net(subckt, stack.high), _net(subckt, stack.low)
        plus, minus = (high, low) if stack.kind == "n" else (low, high)
        lones[key] = {"name": name, "drain": f"{name.lower()}_d", "rail": BODY_RAIL[stack.kind],
                      "plus": plus, "minus": minus, "model": pattern.model,
                      "params": _params(pattern),
                      "probe": f"@n.x{name.lower()}.n{pattern.model}[ids]".lower()}
    return lones[key]


def plan_states(subckt, cell_states):
    """Per state: stacks, singles, lone devices and the probes that read them."""
    chains = series_chains(subckt)
    devices = {device.name: device for device in subckt.devices}
    lones = {}
    plans = []
    for state in cell_states.states:
        stacks, singles = find_stacks(subckt, state, chains)
        stack_lones = [_lone(subckt, stack, lones) for stack in stacks]
        probes = []
        for stack, lone in zip(stacks, stack_lones):
            probes += [_probe(devices[name], f"xdut.{name}") for name in stack.devices]
            probes += [_voltage(subckt, node) for node in [stack.high, *stack.inner, stack.low]]
            probes.append(lone["probe"])
        for single in singles:
            probes.append(_probe(devices[single.device], f"xdut.{single.device}"))
            probes += [_voltage(subckt, node) for node in (single.high, single.low)]
        held = cell_states.storage_nodes + cell_states.outputs
        probes += [_voltage(subckt, node) for node in held]
        plans.append({"state": state, "stacks": stacks, "singles": singles, "lones": stack_lones,
                      "probes": list(dict.fromkeys(probes))})
    return plans, list(lones.values())


def stack_deck(cell_states, corner, ports, netlist_text, kit_version, plans, lones):
    steps = max(len(plan["state"].sequence) for plan in plans) + session.PAD_STEPS
    rows = []
    for plan in plans:
        state = plan["state"]
        sequence = state.sequence + [state.sequence[-1]] * (steps - len(state.sequence))
        rows.append({
            "index": state.index, "label": state.label, "inputs": state.inputs,
            "steps": {pin: [vector[pin] for vector in sequence] for pin in cell_states.inputs},
            "probes": plan["probes"],
        })
    return session.render(
        "stack.sp", cell=cell_states.cell, corner=corner, kit_version=kit_version,
        netlist_sha=kitmod.sha256_text(netlist_text), netlist_path="cell.sp",
        inputs=cell_states.inputs, nodes=session._node_params(cell_states), ports=ports,
        steps=steps, step_ns=session.STEP_NS, edge_ns=session.EDGE_NS,
        max_step_ps=session.MAX_STEP_PS, states=rows, lones=lones)


def _check_exit(code, text, log_path):
    if code != 0:
        line = session.first_error(text)
        detail = f": {line}" if line else ""
        raise StackError(f"ngspice exited with code {code}{detail}; see {log_path}")


def _blocks(text, kind, log_path):
    """Printed values per marked block; any error line or an early end raises."""
    line = session.first_error(text)
    if line:
        raise StackError(f"ngspice: {line}; see {log_path}")
    marker = re.compile(rf"^@@ {kind} (\d+)(?: op)?\s*$")
    found, ended, _ = session.split_blocks(text, marker)
    if not ended:
        raise StackError(f"ngspice: the session ended early; see {log_path}")
    blocks = {}
    for (index,), lines in found.items():
        values = blocks.setdefault(int(index), {})
        for item in lines:
            value = _VALUE.match(item)
            if value:
                values[value.group(1).lower()] = float(value.group(2))
    return blocks


def _read(block, name, where):
    if name not in block:
        raise StackError(f"{where}: ngspice printed no {name}")
    value = block[name]
    if not math.isfinite(value):
        raise StackError(f"{where}: {name} = {value}")
    return value


def parse_stacks(text, subckt, cell_states, corner, plans, log_path="deck.log"):
    blocks = _blocks(text, "state", log_path)
    devices = {device.name: device for device in subckt.devices}
    limit = session.HELD_FRACTION * corner.vdd
    records = []
    for plan in plans:
        state = plan["state"]
        where = f"{cell_states.cell} state {state.index} ({state.label}); see {log_path}"
        if state.index not in blocks:
            raise StackError(f"{where}: no operating point was printed")
        block = blocks[state.index]

        def voltage(node):
            return _read(block, _voltage(subckt, node), where)

        # Hold check
        # End nodes are left out: a level passed through one weak switch, such
        # as a 0 through a pmos, sits a threshold off its rail and still holds.
        for node, level in {**state.storage, **state.outputs}.items():
            if abs(voltage(node) - level * corner.vdd) > limit:
                raise StackError(f"{where}: state did not hold, {node} = {voltage(node):.3f} V "
                                 f"where {level} was set")

        stacks = []
        for stack, lone in zip(plan["stacks"], plan["lones"]):
            currents = {name: abs(_read(block, _probe(devices[name], f"xdut.{name}"), where))
                        for name in stack.devices}
            # Take the end device away from the body rail. The inner nodes' junctions
            # leak to or from that rail, so only this device carries the whole
            # current between the two ends (a pmos stack's inner node gains about
            # 12 % at slow_1p08V_125C).
            far_end = stack.devices[0] if stack.kind == "n" else stack.devices[-1]
            current = currents[far_end]
            lone_current = abs(_read(block, lone["probe"], where))
            if current == 0.0 or lone_current == 0.0:
                raise StackError(f"{where}: zero current through {'/'.join(stack.devices)}")

            # Ends that disagree beyond the junction share mean that current
            # other than the channel's feeds an inner node (seen in
            # sg13g2_dfrbp_1 XN5/XN6 at mos_ss and -40 C), so no factor is given.
            ends = (currents[stack.devices[0]], currents[stack.devices[-1]])
            spread = max(ends) / min(ends) if min(ends) > 0 else math.inf
            factor = lone_current / current if spread <= END_AGREEMENT else None
            stacks.append({
                "devices": stack.devices, "kind": stack.kind, "high": stack.high, "low": stack.low,
                "inner": stack.inner, "lone_size": stack.lone,
                "vds": voltage(stack.high) - voltage(stack.low),
                "inner_voltages": {node: voltage(node) for node in stack.inner},
                "device_currents": currents, "current": current,
                "lone_current": lone_current, "factor": factor, "end_spread": spread,
            })
        singles = []
        for single in plan["singles"]:
            probe = _probe(devices[single.device], f"xdut.{single.device}")
            current = abs(_read(block, probe, where))
            singles.append({"device": single.device, "kind": single.kind, "high": single.high,
                            "low": single.low, "vds": voltage(single.high) - voltage(single.low),
                            "current": current})
        records.append({"index": state.index, "label": state.label, "stacks": stacks,
                        "singles": singles})
    return records


def stack_table(root, build, cell_states, corner, netlist_path, use_cache=True):
    """Per state, the off stacks and single off devices of one cell at the corner's temperature.

    One session per cell and corner: each state is clocked in, held with
    nodesets from its final voltages and solved once. A stack's current is
    the channel current (PSP ids) of its end device away from the body rail;
    its lone device copies the size of its widest device, with gate, source
    and bulk on the off rail and the stack's end-to-end voltage across it.
    """
    build = Path(build)
    netlist_path = Path(netlist_path)
    subckt = read_subckt(netlist_path, cell_states.cell)
    netlist_text = netlist_path.read_text()
    version = kitmod.kit_version(root)
    plans, lones = plan_states(subckt, cell_states)
    deck = stack_deck(cell_states, corner, cell_states.ports, netlist_text, version, plans, lones)
    if use_cache:
        hit = session.cached(build, deck, RECORD, RECORD_SPEC)
        if hit is not None:
            hit["cached"] = True
            return hit

    run_dir = build / "run" / f"{cell_states.cell}__{corner.name}__stack"
    started = time.monotonic()
    code, text, command = session.run_ngspice(deck, run_dir, root, {"cell.sp": netlist_path})
    seconds = time.monotonic() - started
    log_path = run_dir / "deck.log"
    _check_exit(code, text, log_path)
    records = parse_stacks(text, subckt, cell_states, corner, plans, log_path)

    result = {
        "cell": cell_states.cell, "corner": corner.name, "kit": version,
        "ngspice": session.ngspice_version(), "command": command,
        "deck_sha256": session.deck_key(deck), "vdd": corner.vdd, "temp": corner.temp,
        "seconds": seconds, "cached": False, "states": records,
    }
    session.store(build, deck, result, RECORD)
    return result


def find_stack(table, index, devices):
    """One measured stack by state index and device names, high end first."""
    for record in table["states"]:
        if record["index"] != index:
            continue
        for stack in record["stacks"]:
            if stack["devices"] == list(devices):
                return stack
        found = ", ".join("/".join(stack["devices"]) for stack in record["stacks"]) or "none"
        raise StackError(f"{table['cell']} state {index}: no stack {'/'.join(devices)}; "
                         f"stacks are {found}")
    raise StackError(f"{table['cell']}: no state {index}")


# ============================================================================
# Hand calculation
# ============================================================================

def thermal_voltage(temp):
    return BOLTZMANN_EV * (temp + KELVIN)


def sweep_points(vdd):
    return [{"vds": vds, "vgs": vgs} for vds in (vdd, LOW_VDS_FRACTION * vdd) for vgs in SWEEP_VGS]


def subthreshold_fit(root, build, corner, subckt, name, use_cache=True):
    """n, eta and the lumped I0·exp(-Vth/(n·vT)) of one lone device.

    The device, sized as in the cell, is swept in Vgs around its off level
    at vdd and at a tenth of vdd, and
    ln I - ln(1 - exp(-Vds/vT)) = ln(I0·exp(-Vth/(n·vT))) + (Vgs + eta·Vds)/(n·vT)
    is fitted by least squares over all points.
    """
    device = find_device(subckt, name)
    build = Path(build)
    version = kitmod.kit_version(root)
    points = sweep_points(corner.vdd)
    probe = f"@n.xdev.n{device.model}[ids]".lower()
    deck = session.render("device.sp", device=device, corner=corner, kit_version=version,
                           netlist_sha=kitmod.sha256_text(subckt.path.read_text()),
                           params=_params(device), points=points, probe=probe,
                           sign=1 if device.kind == "n" else -1)
    if use_cache:
        hit = session.cached(build, deck, SWEEP_RECORD, SWEEP_SPEC)
        if hit is not None:
            hit["cached"] = True
            return hit

    run_dir = build / "run" / f"{subckt.name}__{corner.name}__device_{device.name}"
    code, text, command = session.run_ngspice(deck, run_dir, root)
    log_path = run_dir / "deck.log"
    _check_exit(code, text, log_path)
    blocks = _blocks(text, "point", log_path)
    vt = thermal_voltage(corner.temp)
    rows, targets, currents = [], [], []
    for index, point in enumerate(points):
        where = f"{device.name} point {index}; see {log_path}"
        current = abs(_read(blocks.get(index, {}), probe, where))
        if current == 0.0:
            raise StackError(f"{where}: zero current")
        currents.append(current)
        rows.append([1.0, point["vgs"], point["vds"]])
        targets.append(math.log(current) - math.log(1 - math.exp(-point["vds"] / vt)))
    solution, *_ = numpy.linalg.lstsq(numpy.array(rows), numpy.array(targets), rcond=None)
    intercept, slope, drain_slope = (float(value) for value in solution)
    residual = numpy.array(targets) - numpy.array(rows) @ solution
    result = {
        "device": device.name, "kind": device.kind, "model": device.model, "corner": corner.name,
        "temp": corner.temp, "vdd": corner.vdd, "vt": vt, "n": 1 / (slope * vt),
        "eta": drain_slope / slope, "i_zero": math.exp(intercept),
        "worst_log_residual": float(numpy.max(numpy.abs(residual))),
        "points": [{**point, "current": current} for point, current in zip(points, currents)],
        "deck_sha256": session.deck_key(deck), "command": command, "cached": False,
    }
    session.store(build, deck, result, SWEEP_RECORD)
    return result


def compact_current(fit, vgs, vds):
    nvt = fit["n"] * fit["vt"]
    drain_term = 1 - math.exp(-vds / fit["vt"])
    return fit["i_zero"] * math.exp((vgs + fit["eta"] * vds) / nvt) * drain_term


def hand_factor(fit, vds):
    """Two equal stacked devices in the compact form: the intermediate voltage and lone/stack.

    The upper device has Vgs = -Vx and Vds = vds - Vx, the lower one Vgs = 0
    and Vds = Vx; Vx is found by bisection where the two currents are equal.
    The form has no body effect, so the upper device's raised source acts
    through n alone. At slow_1p08V_125C it gives 3.57 against a measured 3.80
    for the dfrbp_1 reset stack XN12 over XN13 (7 % low), and 2.84 against a
    measured 2.84 for its pmos stack XP5 over XP6.
    """
    if vds <= 0:
        raise StackError(f"hand calculation needs a positive drain-source voltage, not {vds}")

    def surplus(vx):
        return (math.log(compact_current(fit, -vx, vds - vx))
                - math.log(compact_current(fit, 0.0, vx)))

    low, high = 0.0, vds
    for _ in range(SOLVE_HALVINGS):
        middle = (low + high) / 2
        if middle in (low, high):
            break
        if surplus(middle) > 0:
            low = middle
        else:
            high = middle
    vx = (low + high) / 2
    stack_current = compact_current(fit, 0.0, vx)
    lone_current = compact_current(fit, 0.0, vds)
    return {"vx": vx, "current": stack_current, "lone_current": lone_current,
            "factor": lone_current / stack_current}


def agrees(measured, hand, allowed=HAND_AGREEMENT):
    ratio = measured / hand
    return 1 / allowed <= ratio <= allowed


# ============================================================================
# Report table
# ============================================================================

def largest_single(singles):
    """The single off device with the largest current, the first of equals."""
    if not singles:
        return None
    return max(singles, key=lambda single: single["current"])


def _picoamps(current):
    return f"{current * 1e12:.3g}"


def markdown(table):
    """One Markdown table of a cell's stacks and single off devices per state."""
    lines = [
        f"#### {table['cell']} at {table['corner']} ({table['temp']:g} °C, {table['vdd']:g} V)",
        "",
        "| State | Devices | Type | From → to | Inner node (mV) | Current (pA) | Lone (pA) "
        "| Factor |",
        "| --- | --- | --- | --- | --- | ---: | ---: | ---: |",
    ]
    for record in table["states"]:
        state = f"{record['index']}: {record['label']}"
        for stack in record["stacks"]:
            inner = ", ".join(f"{node} {voltage * 1e3:.1f}"
                              for node, voltage in stack["inner_voltages"].items())
            lines.append(
                f"| {state} | {' / '.join(stack['devices'])} | {stack['kind']} "
                f"| {stack['high']} → {stack['low']} | {inner} | {_picoamps(stack['current'])} "
                f"| {_picoamps(stack['lone_current'])} | {_factor(stack)} |")
            state = ""

        # Single off devices, summed
        largest = largest_single(record["singles"])
        if largest is None:
            lines.append(f"| {state} | no single off device | | | | | | |")
            continue
        total = sum(single["current"] for single in record["singles"])
        lines.append(
            f"| {state} | {len(record['singles'])} single off devices, largest "
            f"{largest['device']} ({_picoamps(largest['current'])} pA) | | | | {_picoamps(total)} "
            f"| | |")
    return "\n".join(lines) + "\n"


def _factor(stack):
    if stack["factor"] is None:
        return f"not given: end devices differ {stack['end_spread']:.2f} times"
    return f"{stack['factor']:.2f}"


# ============================================================================
# Stage
# ============================================================================

def _job(job):
    return stack_table(job["root"], job["build"], job["cell_states"], job["corner"], job["netlist"])


def run(context):
    """Off series stacks per state at the written corner, one session per cell."""
    jobs = []
    for cell in context.cells:
        for name in WRITTEN_CORNERS:
            if name in context.corners:
                jobs.append({"root": context.root, "build": context.build,
                             "cell_states": states.load(context, cell),
                             "corner": context.corners[name], "netlist": context.netlist(cell)})

    # Largest sessions first, so that a small one closes the pool's tail
    jobs.sort(key=lambda job: -len(job["cell_states"].states))

    def progress(number, total, result):
        count = sum(len(record["stacks"]) for record in result["states"])
        log(f"stacks  {number:3d}/{total} {result['cell']:18s} {result['corner']:16s} "
            f"{count:3d} stacks over {len(result['states'])} states")

    for result in session.run_pool(_job, jobs, context.jobs, progress):
        write_json(context.path("stacks", f"{result['cell']}__{result['corner']}.json"), result)


def load_sections(context):
    """Report lines of each cell's stack table, where the stage has run."""
    sections = {}
    for cell in context.cells:
        for name in WRITTEN_CORNERS:
            path = context.path("stacks", f"{cell}__{name}.json")
            if name in context.corners and path.is_file():
                table = read_json(path, "stacks")
                sections.setdefault(cell, [])
                sections[cell] += ([""] if sections[cell] else []) + [
                    f"The off series stacks of each state at {name} are listed below, each with "
                    "the current of a lone off device of the same size at the same bias.", "",
                    markdown(table).rstrip("\n")]
    return sections
