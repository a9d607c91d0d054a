# ----------------------------------------------------------------------------
# liberty.py    Liberty writer and its read-back check
# ----------------------------------------------------------------------------

import statistics
from dataclasses import dataclass, field
from pathlib import Path

from . import audit, shipped

LEAKAGE_UNIT = "1pW"
LEAKAGE_SCALE = 1e-12          # watts per leakage_power_unit
CAPACITANCE_SCALE = 1e-12      # farads per capacitive_load_unit (1,pf)
VALUE_TOLERANCE = 1e-5         # relative; values are printed to 7 significant digits

# Header attributes taken from the kit's file of the same corner
HEADER_ORDER = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
    "capacitive_load_unit", "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
)


class WriterError(Exception):
    """The library cannot be written, or does not read back as measured."""


@dataclass
class CellModel:
    """Everything the writer needs for one cell, all of it measured here."""
    name: str
    area: float
    inputs: list
    outputs: list
    storage: object             # shipped.Storage, logic only
    functions: dict             # output pin -> function text
    groups: list                # (when, value in W, state labels)
    capacitance: dict           # input pin -> {"capacitance", "rise", "fall"} in F
    pin_flags: dict = field(default_factory=dict)       # pin -> logic attributes
    internal_pins: list = field(default_factory=list)
    state_functions: list = field(default_factory=list) # outputs given by state_function
    clock_gating: str | None = None
    timing: list = field(default_factory=list)          # arcs with tables, from timing/delay.py
    max_capacitance: dict = field(default_factory=dict) # output pin -> largest load measured
    templates: list = field(default_factory=list)       # lu_table_template groups the tables use
    constraints: list = field(default_factory=list)     # checks with tables, from timing/constraint.py
    power: list = field(default_factory=list)           # internal_power groups, from timing/power.py
    power_templates: list = field(default_factory=list) # power_lut_template groups they use


def library_name(corner_name):
    return f"cla_sg13g2_{corner_name}"


# ============================================================================
# Leakage groups from measured states
# ============================================================================

def when_string(visible, inputs, outputs):
    terms = []
    for pin in list(inputs) + list(outputs):
        terms.append(pin if visible[pin] else f"!{pin}")
    return "&".join(terms)


def leakage_groups(cell_states, powers):
    """One group per visible state; states told apart only inside share the mean.

    powers maps state index to watts. A state without a number stops the
    writer, because a failed run never gets a value.
    """
    by_visible = {}
    for state in cell_states.states:
        power = powers.get(state.index)
        if power is None:
            raise WriterError(f"{cell_states.cell}: state {state.label} has no measured leakage")
        key = tuple(state.visible[pin] for pin in cell_states.inputs + cell_states.outputs)
        by_visible.setdefault(key, []).append(state)
    groups = []
    for key, members in by_visible.items():
        visible = dict(zip(cell_states.inputs + cell_states.outputs, key))
        value = statistics.fmean(powers[state.index] for state in members)
        groups.append((when_string(visible, cell_states.inputs, cell_states.outputs), value,
                       [state.label for state in members]))
    return groups


# ============================================================================
# Writing
# ============================================================================

def _number(value):
    return f"{value:.7g}"


def _storage_text(storage, indent):
    pad = " " * indent
    if storage.kind in ("ff", "latch"):
        lines = [f"{pad}{storage.kind} ({','.join(storage.variables)}) {{"]
        order = ("clocked_on", "next_state", "enable", "data_in", "clear", "preset",
                 "clear_preset_var1", "clear_preset_var2")
        for key in order:
            if key in storage.attributes:
                value = storage.attributes[key]
                text = value.text if hasattr(value, "text") else value
                if key.startswith("clear_preset"):
                    lines.append(f"{pad}  {key} : {text};")
                else:
                    lines.append(f'{pad}  {key} : "{text}";')
        lines.append(f"{pad}}}")
        return lines
    if storage.kind == "statetable":
        inputs, internal = storage.variables
        rows = [" : ".join(" ".join(part) for part in row) for row in storage.table]
        lines = [f'{pad}statetable ("{" ".join(inputs)}", "{" ".join(internal)}") {{']
        body = f",\\\n{pad}           ".join(rows)
        lines.append(f'{pad}  table : "{body}";')
        lines.append(f"{pad}}}")
        return lines
    raise WriterError(f"storage group '{storage.kind}' cannot be written")


def _flag_lines(flags, pad):
    lines = []
    for key, value in flags.items():
        if key == "internal_node":
            lines.append(f'{pad}{key} : "{value}";')
        else:
            lines.append(f"{pad}{key} : {value};")
    return lines


def _template_lines(template, kind="lu_table_template"):
    indices = template.get("indices") or [template["index_1"], template["index_2"]]
    indices = [index for index in indices if index is not None]
    return [
        f"  {kind} ({template['name']}) {{",
        *[f"    variable_{number} : {name};"
          for number, name in enumerate(template["variables"], start=1)],
        *[f'    index_{number} ("{_row(index)}");' for number, index in enumerate(indices, start=1)],
        "  }",
    ]


def _row(values):
    return ", ".join(_number(value) for value in values)


def write_library(path, corner, header, cells, generator, templates=(), power_templates=()):
    """Write one library at one corner; header values come from the kit's file."""
    lines = [
        f"/* {library_name(corner.name)}: written by {generator}. */",
        f"/* Every figure comes from ngspice runs on the kit's netlists at {corner.name}. */",
        "",
        f"library ({library_name(corner.name)}) {{",
    ]
    for key in HEADER_ORDER:
        if key not in header:
            raise WriterError(f"the kit header of {corner.name} lacks {key}")
        value = header[key]
        if key == "capacitive_load_unit":
            lines.append(f"  {key} ({value});")
        else:
            lines.append(f"  {key} : {value};")
    lines += [
        f'  leakage_power_unit : "{LEAKAGE_UNIT}";',
        f"  operating_conditions ({header['operating_conditions']}) {{",
        f"    process : {header['oc_process']:g};",
        f"    temperature : {header['oc_temperature']:g};",
        f"    voltage : {header['oc_voltage']:g};",
        "  }",
        f"  default_operating_conditions : {header['operating_conditions']};",
        f"  voltage_map (VDD, {corner.vdd:g});",
        "  voltage_map (VSS, 0);",
    ]
    for template in templates:
        lines += _template_lines(template)
    for template in power_templates:
        lines += _template_lines(template, "power_lut_template")
    # Keep the kit's dont_use, so that a flow reading this library beside the kit's
    # places no cell that the kit withholds.
    for cell in cells:
        lines += _cell_text(cell, shipped.read_cell(corner.liberty, cell.name).dont_use)
    lines.append("}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def _cell_text(cell, dont_use=False):
    values = [value for _, value, _ in cell.groups]
    lines = [
        "",
        f"  cell ({cell.name}) {{",
        f"    area : {_number(cell.area)};",
        *([f'    clock_gating_integrated_cell : "{cell.clock_gating}";'] if cell.clock_gating else []),
        *(["    dont_use : true;"] if dont_use else []),
        f"    cell_leakage_power : {_number(statistics.fmean(values) / LEAKAGE_SCALE)};",
        "    pg_pin (VDD) {",
        "      pg_type : primary_power;",
        "      voltage_name : VDD;",
        "    }",
        "    pg_pin (VSS) {",
        "      pg_type : primary_ground;",
        "      voltage_name : VSS;",
        "    }",
    ]
    for when, value, _ in cell.groups:
        lines += [
            "    leakage_power () {",
            f'      when : "{when}";',
            f"      value : {_number(value / LEAKAGE_SCALE)};",
            "    }",
        ]
    lines += _storage_text(cell.storage, 4)
    for pin in cell.inputs:
        measured = cell.capacitance.get(pin)
        if measured is None:
            raise WriterError(f"{cell.name}: pin {pin} has no measured capacitance")
        lines += [
            f"    pin ({pin}) {{",
            "      direction : input;",
        ]
        lines += _flag_lines(cell.pin_flags.get(pin, {}), "      ")
        lines += [
            f"      capacitance : {_number(measured['capacitance'] / CAPACITANCE_SCALE)};",
            f"      rise_capacitance : {_number(measured['rise'] / CAPACITANCE_SCALE)};",
            f"      fall_capacitance : {_number(measured['fall'] / CAPACITANCE_SCALE)};",
            "      related_power_pin : VDD;",
            "      related_ground_pin : VSS;",
        ]
        for check in cell.constraints:
            if check["pin"] == pin:
                lines += _timing_lines(check, "      ")
        for group in cell.power:
            if group["pin"] == pin and not group.get("related_pin"):
                lines += _power_lines(group, "      ")
        lines.append("    }")
    for pin in cell.internal_pins:
        lines += [f"    pin ({pin}) {{", "      direction : internal;"]
        lines += _flag_lines(cell.pin_flags.get(pin, {}), "      ")
        lines.append("    }")
    for pin in cell.outputs:
        kind = "state_function" if pin in cell.state_functions else "function"
        lines += [
            f"    pin ({pin}) {{",
            "      direction : output;",
            f'      {kind} : "{cell.functions[pin]}";',
        ]
        lines += _flag_lines(cell.pin_flags.get(pin, {}), "      ")
        if pin in cell.max_capacitance:
            lines.append(f"      max_capacitance : {_number(cell.max_capacitance[pin])};")
        lines += [
            "      related_power_pin : VDD;",
            "      related_ground_pin : VSS;",
        ]
        for arc in cell.timing:
            if arc["pin"] == pin:
                lines += _timing_lines(arc, "      ")
        for group in cell.power:
            if group["pin"] == pin and group.get("related_pin"):
                lines += _power_lines(group, "      ")
        lines.append("    }")
    lines.append("  }")
    return lines


TABLE_ORDER = ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
               "rise_constraint", "fall_constraint")
POWER_ORDER = ("rise_power", "fall_power")


def _table_lines(kind, template, table, pad):
    """One table group; a table with no index_2 is one row over index_1."""
    values = table["values"]
    rows = [values] if table.get("index_2") is None else values
    rows = [f'{pad}    "{_row(row)}"' for row in rows]
    lines = [f"{pad}  {kind} ({template}) {{", f'{pad}    index_1 ("{_row(table["index_1"])}");']
    if table.get("index_2") is not None:
        lines.append(f'{pad}    index_2 ("{_row(table["index_2"])}");')
    return lines + [f"{pad}    values ( \\",
                    *[row + (", \\" if number < len(rows) - 1 else " \\")
                      for number, row in enumerate(rows)],
                    f"{pad}    );", f"{pad}  }}"]


def _timing_lines(arc, pad):
    lines = [f"{pad}timing () {{", f'{pad}  related_pin : "{arc["related_pin"]}";',
             f"{pad}  timing_type : {arc['timing_type']};"]
    if arc.get("timing_sense"):
        lines.append(f"{pad}  timing_sense : {arc['timing_sense']};")
    if arc.get("when"):
        lines.append(f'{pad}  when : "{arc["when"]}";')
    if arc.get("sdf_cond"):
        lines.append(f'{pad}  sdf_cond : "{arc["sdf_cond"]}";')
    for kind in TABLE_ORDER:
        table = arc["tables"].get(kind)
        if table is not None:
            lines += _table_lines(kind, arc["template"], table, pad)
    lines.append(f"{pad}}}")
    return lines


def _power_lines(group, pad):
    lines = [f"{pad}internal_power () {{"]
    if group.get("related_pin"):
        lines.append(f'{pad}  related_pin : "{group["related_pin"]}";')
    if group.get("when"):
        lines.append(f'{pad}  when : "{group["when"]}";')
    for kind in POWER_ORDER:
        table = group["tables"].get(kind)
        if table is not None:
            lines += _table_lines(kind, group["template"], table, pad)
    lines.append(f"{pad}}}")
    return lines


# ============================================================================
# Read-back check
# ============================================================================

def _arc_key(related, timing_type, when):
    return (related, timing_type, when or "")


def _written_groups(path, cell, kind, fields):
    """Tables of every written group of one kind, keyed by pin and the fields' texts,
    with a problem line for each key written twice."""
    group = shipped.read_library(path).get_group("cell", cell)
    written, problems = {}, []
    for pin in group.get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        for item in pin.get_groups(kind):
            key = (name,) + tuple(shipped.text(item[field]) or "" for field in fields)
            if key in written:
                problems.append(f"{cell}: {kind} {key} is written twice")
            written[key] = {table.group_name: table for table in item.groups}
    return written, problems


def _timing_problems(path, cell, arcs):
    """Written tables against the characterised ones, value by value."""
    written, problems = _written_groups(path, cell, "timing",
                                        ("related_pin", "timing_type", "when"))
    expected = set()
    for arc in arcs:
        key = (arc["pin"],) + _arc_key(arc["related_pin"], arc["timing_type"], arc.get("when"))
        expected.add(key)
        name = f"{cell}: {arc['related_pin']}->{arc['pin']} {arc['timing_type']}"
        if key not in written:
            problems.append(f"{name} is not written")
            continue
        problems += _table_problems(name, arc["tables"], written[key])
    for key in written:
        if key not in expected:
            problems.append(f"{cell}: timing {key} is written but was not characterised")
    return problems


def _table_problems(name, tables, written):
    """Each characterised table against the written group of that kind."""
    problems = []
    for kind, table in tables.items():
        if kind not in written:
            problems.append(f"{name} lacks {kind}")
            continue
        found = written[kind]
        for field_name in ("index_1", "index_2", "values"):
            want = table.get(field_name)
            if want is None:
                if found[field_name] is not None:
                    problems.append(f"{name} {kind} has an {field_name} that was not characterised")
                continue
            have = [float(value) for row in found.get_array(field_name) for value in row]
            want = [value for row in want for value in row] if want and isinstance(want[0], list) \
                else want
            if len(have) != len(want) or any(
                    abs(a - b) > VALUE_TOLERANCE * max(abs(b), 1e-3) for a, b in zip(have, want)):
                problems.append(f"{name} {kind} {field_name} differs from the characterised table")
    return problems


def _power_problems(path, cell, groups):
    """Written internal_power groups against the characterised ones."""
    written, problems = _written_groups(path, cell, "internal_power", ("related_pin", "when"))
    expected = set()
    for item in groups:
        key = (item["pin"], item.get("related_pin") or "", item.get("when") or "")
        expected.add(key)
        name = f"{cell}: internal_power {key}"
        if key not in written:
            problems.append(f"{name} is not written")
            continue
        problems += _table_problems(name, item["tables"], written[key])
    problems += [f"{cell}: internal_power {key} is written but was not characterised"
                 for key in written if key not in expected]
    return problems


def check_cell(path, cell_states, powers, capacitances=None, arcs=None, energy=None):
    """Problems of one written cell against its measurements, as text lines.

    This is the audit run on the written file: every reachable state must be
    matched by exactly one when string, and each value must be the measured
    one. capacitances maps input pins to their measured figures in farads.
    """
    written = shipped.read_cell(path, cell_states.cell)
    problems = _capacitance_problems(path, cell_states, capacitances) if capacitances else []
    if arcs is not None:
        problems += _timing_problems(path, cell_states.cell, arcs)
    if energy is not None:
        problems += _power_problems(path, cell_states.cell, energy)
    matching = audit.match_groups(written, cell_states)
    problems += [f"{cell_states.cell}: {finding.text}"
                 for finding in audit.coverage_findings(matching)]
    for row in audit.compare(written, cell_states, powers, matching=matching):
        if row.error is None:
            problems.append(f"{row.name}: {row.reason}")
        elif row.error > VALUE_TOLERANCE:
            problems.append(f"{row.name}: written {row.shipped_pw:.7g} pW, "
                            f"its states measure {row.measured_pw:.7g} pW")
    return problems


def dont_use_problems(path, cell, kit_liberty):
    """The written cell's dont_use against the kit's Liberty of its corner."""
    written = shipped.read_cell(path, cell).dont_use
    kit = shipped.read_cell(kit_liberty, cell).dont_use
    if written == kit:
        return []
    return [f"{cell}: dont_use is {'written' if written else 'missing'}, and the kit's "
            f"{Path(kit_liberty).name} has {'it' if kit else 'none'}"]


def _capacitance_problems(path, cell_states, capacitances):
    library = shipped.read_library(path)
    group = library.get_group("cell", cell_states.cell)
    pins = {str(pin.args[0]).strip('"'): pin for pin in group.get_groups("pin")}
    problems = []
    for name, measured in capacitances.items():
        pin = pins.get(name)
        if pin is None:
            problems.append(f"{cell_states.cell}: pin {name} is not written")
            continue
        for key, figure in (("capacitance", "capacitance"), ("rise_capacitance", "rise"),
                            ("fall_capacitance", "fall")):
            value = pin[key]
            if value is None:
                problems.append(f"{cell_states.cell}: pin {name} has no {key}")
                continue
            written = float(value) * CAPACITANCE_SCALE
            if abs(written - measured[figure]) > VALUE_TOLERANCE * abs(measured[figure]):
                problems.append(f"{cell_states.cell}: pin {name} {key} is {written:.7g} F, "
                                f"measured {measured[figure]:.7g} F")
    return problems
