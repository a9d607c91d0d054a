# ----------------------------------------------------------------------------
# states.py    Switch-level static states and clock-in sequences
# ----------------------------------------------------------------------------

import itertools
from collections import deque
from dataclasses import dataclass, field

from . import shipped
from .context import StageError, log, read_json, write_json
from .netlist import GROUND, POWER, RAILS, read_subckt

ITERATION_LIMIT = 64
SEQUENCE_DEPTH = 10
FIGHT = "X"


class StateError(Exception):
    """A cell whose states cannot be listed or that contradicts its function."""


@dataclass
class State:
    cell: str
    index: int
    inputs: dict            # held input vector
    outputs: dict           # output pin values
    storage: dict           # storage node values
    nodes: dict             # every node: 0, 1 or None where it floats
    sequence: list = field(default_factory=list)   # input vectors, the last one held

    @property
    def visible(self):
        return {**self.inputs, **self.outputs}

    @property
    def label(self):
        pins = " ".join(f"{name}={value}" for name, value in self.visible.items())
        return pins

    @property
    def key(self):
        return tuple(sorted(self.visible.items())) + tuple(sorted(self.storage.items()))

    def as_dict(self):
        return {"index": self.index, "label": self.label, "inputs": self.inputs,
                "outputs": self.outputs, "storage": self.storage, "nodes": self.nodes,
                "sequence": self.sequence}


# ============================================================================
# Switch network
# ============================================================================

class _Union:
    def __init__(self, items):
        self.parent = {item: item for item in items}

    def find(self, item):
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[second] = first


class SwitchNetwork:
    """Each device is a switch: nmos on when its gate is 1, pmos when it is 0."""

    def __init__(self, subckt):
        self.subckt = subckt
        self.name = subckt.name
        self.devices = subckt.devices
        channel_nets = set()
        for device in self.devices:
            channel_nets.update((device.drain, device.source))
        ports = subckt.signal_ports
        self.inputs = [port for port in ports if port not in channel_nets]
        self.outputs = [port for port in ports if port in channel_nets]
        self.nodes = sorted((subckt.nets - set(RAILS) - set(self.inputs)))
        self.internal = [node for node in self.nodes if node not in self.outputs]
        self.storage_sets = self._storage_sets()
        self.storage = sorted(node for group in self.storage_sets for node in group)

    # Storage loops
    def _storage_sets(self):
        groups = _Union([net for net in self.subckt.nets if net not in RAILS])
        for device in self.devices:
            if device.drain not in RAILS and device.source not in RAILS:
                groups.join(device.drain, device.source)
        members = {}
        for net in groups.parent:
            members.setdefault(groups.find(net), set()).add(net)
        edges = {}
        for device in self.devices:
            anchor = device.drain if device.drain not in RAILS else device.source
            if anchor in RAILS:
                continue
            edges.setdefault(device.gate, set()).update(members[groups.find(anchor)])
        return [frozenset(component) for component in _strong_components(edges) if len(component) > 1]

    # Evaluation
    def evaluate(self, inputs, start):
        """Iterate node values to a fixed point; returns (values, driven) or None."""
        values = dict(start)
        values.update(inputs)
        values[POWER], values[GROUND] = 1, 0
        for _ in range(ITERATION_LIMIT):
            groups = _Union(list(values))
            for device in self.devices:
                gate = values.get(device.gate)
                if (device.kind == "n" and gate == 1) or (device.kind == "p" and gate == 0):
                    groups.join(device.drain, device.source)
            levels = {}
            for source in [POWER, GROUND, *self.inputs]:
                levels.setdefault(groups.find(source), set()).add(values[source])
            new_values = dict(values)
            driven = set()
            for node in self.nodes:
                found = levels.get(groups.find(node))
                if not found:
                    continue
                driven.add(node)
                new_values[node] = next(iter(found)) if len(found) == 1 else FIGHT
            if new_values == values:
                return values, driven
            values = new_values
        return None

    def propagate(self, inputs, start):
        """Node values after an input change, or None where a fight remains.

        Rails and inputs drive but do not conduct, so a momentary path from
        VDD to VSS contests only the nodes on it. A contested node keeps its
        value for that iteration, because a clocked keeper lets go one gate
        later than the switch that overrides it; a fight still present at the
        fixed point fails.
        """
        sources = {POWER: 1, GROUND: 0, **inputs}
        values = dict(start)
        values.update(sources)
        for _ in range(ITERATION_LIMIT):
            groups = _Union(self.nodes)
            touching = []
            for device in self.devices:
                gate = values.get(device.gate)
                if not ((device.kind == "n" and gate == 1) or (device.kind == "p" and gate == 0)):
                    continue
                ends = (device.drain, device.source)
                if all(end in sources for end in ends):
                    continue
                if ends[0] in sources:
                    touching.append((ends[1], sources[ends[0]]))
                elif ends[1] in sources:
                    touching.append((ends[0], sources[ends[1]]))
                else:
                    groups.join(*ends)
            levels = {}
            for node, level in touching:
                levels.setdefault(groups.find(node), set()).add(level)
            new_values = dict(values)
            contested = False
            for node in self.nodes:
                found = levels.get(groups.find(node))
                if not found:
                    continue
                if len(found) == 1:
                    new_values[node] = next(iter(found))
                else:
                    contested = True
            if new_values == values:
                return None if contested else values
            values = new_values
        return None

    def settle(self, inputs, start):
        """A fixed point with no fight and with storage and outputs driven, or None."""
        result = self.evaluate(inputs, start)
        if result is None:
            return None
        values, driven = result
        if any(values[node] == FIGHT for node in self.nodes):
            return None
        if any(node not in driven for node in self.storage + self.outputs):
            return None
        return values, driven

    # Static states
    def static_states(self):
        states = {}
        for vector in itertools.product((0, 1), repeat=len(self.inputs)):
            inputs = dict(zip(self.inputs, vector))
            for seed in itertools.product((0, 1), repeat=len(self.storage)):
                start = {node: None for node in self.nodes}
                start.update(zip(self.storage, seed))
                settled = self.settle(inputs, start)
                if settled is None:
                    continue
                values, driven = settled
                nodes = {node: (values[node] if node in driven else None) for node in self.nodes}
                state = State(
                    cell=self.name, index=-1, inputs=inputs,
                    outputs={pin: values[pin] for pin in self.outputs},
                    storage={node: values[node] for node in self.storage},
                    nodes=nodes)
                states.setdefault(_driven_key(inputs, nodes), state)
        return list(states.values())

    # Clock-in sequences
    def _canonical(self, values, driven):
        return tuple(values[node] if (node in driven or node in self.storage) else None
                     for node in self.nodes)

    def _step(self, inputs, config):
        start = dict(zip(self.nodes, config))
        result = self.evaluate(inputs, start)
        if result is None:
            return None
        values, driven = result
        for node in self.storage + self.outputs:
            if values[node] == FIGHT:
                return None
        if any(value == FIGHT for value in values.values()):
            values = {node: (None if value == FIGHT else value) for node, value in values.items()}
            driven = {node for node in driven if values[node] is not None}
        return self._canonical(values, driven)

    def sequences(self, targets):
        """Shortest input sequences that set each target from any power-up value.

        Search runs over sets of possible node values. Each step changes one
        input, so no two inputs race, and a target counts as reached when every
        start has arrived at its driven node values under its held vector.
        """
        start_vector = tuple(0 for _ in self.inputs)
        inputs = dict(zip(self.inputs, start_vector))
        starts = set()
        for seed in itertools.product((0, 1), repeat=len(self.storage)):
            config = {node: None for node in self.nodes}
            config.update(zip(self.storage, seed))
            stepped = self._step(inputs, tuple(config[node] for node in self.nodes))
            if stepped is None:
                raise StateError(f"{self.name}: no settled value at power-up from seed {seed}")
            starts.add(stepped)
        wanted = {}
        for state in targets:
            vector = tuple(state.inputs[pin] for pin in self.inputs)
            key = tuple(state.nodes[node] for node in self.nodes)
            wanted.setdefault((vector, key), []).append(state)
        found = {}
        first = (start_vector, frozenset(starts))
        queue = deque([(first, [start_vector])])
        seen = {first}
        while queue and len(found) < len(wanted):
            (vector, configs), path = queue.popleft()
            keys = {_driven_only(config) for config in configs}
            if len(keys) == 1:
                hit = (vector, next(iter(keys)))
                if hit in wanted and hit not in found:
                    found[hit] = path
            if len(path) > SEQUENCE_DEPTH:
                continue
            for position in range(len(self.inputs)):
                next_vector = list(vector)
                next_vector[position] ^= 1
                next_vector = tuple(next_vector)
                step_inputs = dict(zip(self.inputs, next_vector))
                next_configs = set()
                for config in configs:
                    stepped = self._step(step_inputs, config)
                    if stepped is None:
                        break
                    next_configs.add(stepped)
                else:
                    item = (next_vector, frozenset(next_configs))
                    if item not in seen:
                        seen.add(item)
                        queue.append((item, path + [next_vector]))
        result = {}
        for hit, states in wanted.items():
            for state in states:
                path = found.get(hit)
                result[id(state)] = ([dict(zip(self.inputs, vector)) for vector in path]
                                     if path else None)
        return result


def _driven_key(inputs, nodes):
    return tuple(sorted(inputs.items())) + tuple(sorted(nodes.items(), key=lambda item: item[0]))


def _driven_only(config):
    return config


def _strong_components(edges):
    """Tarjan's algorithm, iterative."""
    index = {}
    low = {}
    stack = []
    on_stack = set()
    components = []
    counter = itertools.count()
    nodes = set(edges)
    for targets in edges.values():
        nodes.update(targets)
    for root in sorted(nodes):
        if root in index:
            continue
        work = [(root, iter(sorted(edges.get(root, ()))))]
        index[root] = low[root] = next(counter)
        stack.append(root)
        on_stack.add(root)
        while work:
            node, children = work[-1]
            advanced = False
            for child in children:
                if child not in index:
                    index[child] = low[child] = next(counter)
                    stack.append(child)
                    on_stack.add(child)
                    work.append((child, iter(sorted(edges.get(child, ())))))
                    advanced = True
                    break
                if child in on_stack:
                    low[node] = min(low[node], index[child])
            if advanced:
                continue
            work.pop()
            if work:
                low[work[-1][0]] = min(low[work[-1][0]], low[node])
            if low[node] == index[node]:
                component = set()
                while True:
                    member = stack.pop()
                    on_stack.discard(member)
                    component.add(member)
                    if member == node:
                        break
                components.append(component)
    return components


# ============================================================================
# Cell states
# ============================================================================

@dataclass
class CellStates:
    cell: str
    inputs: list
    outputs: list
    storage_sets: list
    states: list
    dropped: list           # (state, reason) of fixed points no sequence reaches
    internal: list
    ports: list

    @property
    def storage_nodes(self):
        return sorted(node for group in self.storage_sets for node in group)


def list_states(subckt):
    network = SwitchNetwork(subckt)
    if not network.storage_sets:
        raise StateError(f"{subckt.name}: no storage loop found in {subckt.path}")
    candidates = network.static_states()
    paths = network.sequences(candidates)
    states, dropped = [], []
    for state in candidates:
        path = paths[id(state)]
        if path is None:
            dropped.append((state, f"no sequence of {SEQUENCE_DEPTH} steps reaches it"))
            continue
        state.sequence = path
        states.append(state)
    order = {pin: position for position, pin in enumerate(network.inputs)}
    states.sort(key=lambda state: (tuple(state.inputs[pin] for pin in sorted(order, key=order.get)),
                                   tuple(state.outputs.values()),
                                   tuple(state.storage.values())))
    for index, state in enumerate(states):
        state.index = index
    return CellStates(subckt.name, network.inputs, network.outputs,
                      [sorted(group) for group in network.storage_sets], states, dropped,
                      network.internal, list(subckt.ports))


# ============================================================================
# Function check
# ============================================================================

def allowed_outputs(storage, pins, inputs):
    """Output vectors that the Liberty function allows under a held input vector."""
    if storage is None:
        raise StateError("the cell has no ff, latch or statetable group")
    if storage.kind == "statetable":
        return _statetable_outputs(storage, pins, inputs)
    first, second = storage.variables
    attributes = storage.attributes
    clear = attributes.get("clear")
    preset = attributes.get("preset")
    clear_on = clear.eval(inputs) if clear else 0
    preset_on = preset.eval(inputs) if preset else 0
    if clear_on and preset_on:
        pairs = {(_forced(attributes.get("clear_preset_var1")),
                  _forced(attributes.get("clear_preset_var2")))}
    elif clear_on:
        pairs = {(0, 1)}
    elif preset_on:
        pairs = {(1, 0)}
    elif storage.kind == "latch" and attributes["enable"].eval(inputs):
        value = attributes["data_in"].eval(inputs)
        pairs = {(value, 1 - value)}
    else:
        pairs = {(0, 1), (1, 0)}
    return {_output_vector(pins, {**inputs, first: stored, second: inverse})
            for stored, inverse in pairs}


_LEVELS = {"L": {0}, "H": {1}, "-": {0, 1}, "N": {0, 1}}


def _statetable_outputs(storage, pins, inputs):
    """Held values of a statetable's internal nodes: a row that holds or follows."""
    names, internal = storage.variables
    if len(internal) != 1:
        raise StateError(f"statetable with {len(internal)} internal nodes is not supported")
    row_hits = []
    for row in storage.table:
        levels, _, result = row
        if len(levels) != len(names) or len(result) != 1:
            raise StateError(f"statetable row {' '.join(map(' '.join, row))} does not match "
                             f"its {len(names)} inputs")
        for name, level in zip(names, levels):
            if level not in _LEVELS:
                raise StateError(f"statetable level '{level}' is not L, H, - or N")
        if all(inputs[name] in _LEVELS[level] for name, level in zip(names, levels)):
            row_hits.append(result[0])
    if len(row_hits) != 1:
        raise StateError(f"statetable: {len(row_hits)} rows match inputs {inputs}")
    if row_hits[0] not in ("L", "H", "N"):
        raise StateError(f"statetable next value '{row_hits[0]}' is not L, H or N")
    return {_output_vector(pins, {**inputs, internal[0]: stored})
            for stored in sorted(_LEVELS[row_hits[0]])}


def _output_vector(pins, env):
    vector = []
    for pin in pins:
        if pin.function is None:
            raise StateError(f"output {pin.name} has no function")
        vector.append((pin.name, pin.function.eval(env)))
    return tuple(vector)


def _forced(value):
    table = {"L": 0, "H": 1}
    if value not in table:
        raise StateError(f"clear_preset_var '{value}' is not a forced level")
    return table[value]


def check_function(cell_states, shipped_cell, held=None):
    """Findings of the netlist states against the cell's Liberty function.

    held maps a state index to True when the transient set it and it held;
    without it only the switch-level states are compared.
    """
    outputs = [shipped_cell.pins[name] for name in cell_states.outputs if name in shipped_cell.pins]
    missing_pins = [name for name in cell_states.outputs if name not in shipped_cell.pins]
    findings = []
    if missing_pins:
        findings.append(("pins", f"netlist outputs {missing_pins} are not Liberty pins"))
        return findings
    by_vector = {}
    for state in cell_states.states:
        by_vector.setdefault(tuple(sorted(state.inputs.items())), []).append(state)
    for vector in itertools.product((0, 1), repeat=len(cell_states.inputs)):
        inputs = dict(zip(cell_states.inputs, vector))
        allowed = allowed_outputs(shipped_cell.storage, outputs, inputs)
        states = by_vector.get(tuple(sorted(inputs.items())), [])
        seen = set()
        for state in states:
            vector_out = tuple((pin.name, state.outputs[pin.name]) for pin in outputs)
            if vector_out not in allowed:
                findings.append(("contradiction",
                                 f"state {state.label} is not allowed by the function"))
            if held is None or held.get(state.index):
                seen.add(vector_out)
            elif held is not None:
                findings.append(("not held", f"state {state.label} was not set or did not hold"))
        for vector_out in sorted(allowed - seen):
            text = " ".join(f"{name}={value}" for name, value in list(inputs.items()) + list(vector_out))
            findings.append(("missing", f"the function allows {text}, which no held netlist state gives"))
    return findings


# ============================================================================
# Storage as JSON
# ============================================================================

def to_json(cell_states):
    return {
        "cell": cell_states.cell, "inputs": cell_states.inputs, "outputs": cell_states.outputs,
        "storage_sets": cell_states.storage_sets, "internal": cell_states.internal,
        "ports": cell_states.ports,
        "states": [state.as_dict() for state in cell_states.states],
        "dropped": [{"label": state.label, "reason": reason} for state, reason in cell_states.dropped],
    }


def from_json(data):
    try:
        states = [State(cell=data["cell"], index=item["index"], inputs=item["inputs"],
                        outputs=item["outputs"], storage=item["storage"], nodes=item["nodes"],
                        sequence=item["sequence"])
                  for item in data["states"]]
        return CellStates(data["cell"], data["inputs"], data["outputs"], data["storage_sets"],
                          states, [(None, item["reason"]) for item in data["dropped"]],
                          data["internal"], data["ports"])
    except (KeyError, TypeError) as error:
        raise StateError(f"state file is incomplete: {error}") from None


# ============================================================================
# Stage
# ============================================================================

def load(context, cell):
    return from_json(read_json(context.path("states", f"{cell}.json"), "states"))


def run(context):
    """States of every cell from its netlist copy, checked against the kit's logic."""
    failures = []
    reference = next(iter(context.corners.values()))
    for cell in context.cells:
        path = context.netlist(cell)
        cell_states = list_states(read_subckt(path, cell))
        kit_cell = shipped.read_cell(reference.liberty, cell)
        for kind, text in check_function(cell_states, kit_cell):
            failures.append(f"{cell}: {kind}: {text}")
        write_json(context.path("states", f"{cell}.json"), to_json(cell_states))
        log(f"states  {cell:18s} {len(cell_states.states):3d} states, storage "
            f"{' '.join('{' + ', '.join(group) + '}' for group in cell_states.storage_sets)}"
            + (f", {len(cell_states.dropped)} dropped" if cell_states.dropped else ""))
    if failures:
        raise StageError("function check failed:\n  " + "\n  ".join(failures))
