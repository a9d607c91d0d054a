# ----------------------------------------------------------------------------
# library.py    Liberty stage: cell models from the build
# ----------------------------------------------------------------------------

from . import __version__
from . import capacitance
from . import kit as kitmod
from . import liberty, measure, shipped, states
from .context import SAMPLE_CELLS, SAMPLE_CORNER, TIMED_CELLS, WRITTEN_CORNERS, StageError, log
from .timing import constraint, delay, power


def cell_model(context, cell, corner):
    """Everything the writer needs for one cell at one corner, from this build."""
    cell_states = states.load(context, cell)
    result = measure.load_result(context, cell, corner.name)
    powers, reasons = measure.corner_powers(result, corner)
    missing = [f"{index}: {reason}" for index, reason in reasons.items()]
    if missing:
        raise StageError(f"{cell} {corner.name}: states without a number: {'; '.join(missing)}")
    kit_cell = shipped.read_cell(corner.liberty, cell)
    functions = {}
    for pin in cell_states.outputs:
        if pin not in kit_cell.pins or kit_cell.pins[pin].function is None:
            raise StageError(f"{cell}: output {pin} has no function in the kit's Liberty")
        functions[pin] = kit_cell.pins[pin].function.text
    model = liberty.CellModel(
        name=cell, area=kitmod.cell_area(context.root, cell),
        inputs=cell_states.inputs, outputs=cell_states.outputs, storage=kit_cell.storage,
        functions=functions, groups=liberty.leakage_groups(cell_states, powers),
        capacitance=capacitance.load(context, cell, corner.name),
        pin_flags={name: pin.flags for name, pin in kit_cell.pins.items() if pin.flags},
        internal_pins=[name for name, pin in kit_cell.pins.items() if pin.direction == "internal"],
        state_functions=[name for name, pin in kit_cell.pins.items() if pin.state_function],
        clock_gating=kit_cell.clock_gating)
    if cell in TIMED_CELLS:
        timing = delay.load(context, cell, corner.name)
        model.timing = timing["arcs"]
        model.max_capacitance = timing["max_capacitance"]
        model.templates = [timing["template"]]
        checks = constraint.load(context, cell, corner.name)
        model.constraints = checks["checks"]
        model.templates += checks["templates"]
        energy = power.load(context, cell, corner.name)
        model.power = energy["outputs"] + energy["inputs"]
        model.power_templates = energy["templates"]
    return model


SMALL_NS = 0.002               # the gate's floor: entries under it are judged by 2 ps


def small_entries(models):
    """Table entries under 2 ps in magnitude, and all entries, by kind (delay and slew of
    the output arcs, constraints), where the 2 ps floor of the gate decides."""
    counts = {kind: [0, 0] for kind in ("delay", "slew", "constraint")}
    for model in models:
        groups = [("constraint", item["tables"]) for item in model.constraints or []]
        for arc in model.timing or []:
            groups.append(("delay", {kind: table for kind, table in arc["tables"].items()
                                     if kind.startswith("cell_")}))
            groups.append(("slew", {kind: table for kind, table in arc["tables"].items()
                                    if not kind.startswith("cell_")}))
        for kind, tables in groups:
            for table in tables.values():
                rows = table["values"]
                values = [value for row in rows for value in row] \
                    if rows and isinstance(rows[0], list) else list(rows)
                counts[kind][0] += sum(abs(value) < SMALL_NS for value in values)
                counts[kind][1] += len(values)
    return counts


def targets(context, sample, rewrite=None):
    """Cells, folder and corners of the six-cell library or of the CI sample; rewrite, where
    given, narrows the library's written corners to those it names."""
    cells = [cell for cell in context.cells if not sample or cell in SAMPLE_CELLS]
    if sample and sorted(cells) != sorted(SAMPLE_CELLS):
        raise StageError(f"the sample needs {', '.join(SAMPLE_CELLS)}; --cells gave {', '.join(cells)}")
    folder = context.path("liberty", "sample") if sample else context.path("liberty")
    corners = [name for name in ((SAMPLE_CORNER,) if sample else WRITTEN_CORNERS)
               if name in context.corners and (sample or rewrite is None or name in rewrite)]
    return cells, folder, corners


def run(context, sample=False, excluded=(), rewrite=None):
    cells, folder, corners = targets(context, sample, rewrite)
    for name in corners:
        corner = context.corners[name]
        header = kitmod.read_header(corner.liberty)
        models = [cell_model(context, cell, corner) for cell in cells if cell not in excluded]
        used, used_power = {}, {}
        for model in models:
            for found, items in ((used, model.templates), (used_power, model.power_templates)):
                for template in items:
                    if found.setdefault(template["name"], template) != template:
                        raise StageError(f"template {template['name']} differs between cells")
        path = folder / f"{liberty.library_name(name)}.lib"
        liberty.write_library(path, corner, header, models, f"cutoff-leakage-audit {__version__}",
                              list(used.values()), list(used_power.values()))
        small = small_entries(models)
        log(f"liberty {path} ({len(models)} cells); entries under 2 ps: "
            + ", ".join(f"{kind} {under} of {total}" for kind, (under, total) in small.items()))
