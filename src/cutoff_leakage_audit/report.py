# ----------------------------------------------------------------------------
# report.py    Markdown and CSV reports of the audit
# ----------------------------------------------------------------------------

import csv
import io
from dataclasses import dataclass, field

from . import audit, measure, shipped, states
from .context import WRITTEN_CORNERS, log, run_line

PICOWATT = 1e-12


@dataclass
class CellAudit:
    cell: str
    corner: str
    states: object              # CellStates
    powers: dict                # state index -> W at the corner temperature
    reasons: dict
    vdd_powers: dict            # state index -> W from VDD alone
    matching: object
    rows: list
    findings: list
    figure: object = None       # audit.CellFigure
    parking: object = None      # audit.Parking
    problems: list = field(default_factory=list)


def audit_cell(kit_cell, cell_states, powers, reasons, vdd_powers, corner):
    """Every per-corner finding of one cell; checks that need all numbers note why not."""
    matching = audit.match_groups(kit_cell, cell_states)
    item = CellAudit(
        cell=kit_cell.name, corner=corner, states=cell_states, powers=powers, reasons=reasons,
        vdd_powers=vdd_powers, matching=matching,
        rows=audit.compare(kit_cell, cell_states, powers, reasons, matching),
        findings=audit.cell_findings(kit_cell, cell_states, matching))
    try:
        item.findings += audit.value_findings(kit_cell, cell_states, powers, matching)
        item.findings += audit.mislabel_findings(kit_cell, cell_states, powers, matching)
        figure_findings, item.figure = audit.cell_figure(kit_cell, cell_states, powers, matching)
        item.findings += figure_findings
        item.parking = audit.parking(cell_states, powers)
    except audit.AuditError as error:
        item.problems.append(str(error))
    return item


def unchecked(audits, scaling_errors):
    """Every finding check that could not run, by corner and cell; each fails the stage."""
    lines = [f"{corner} {cell}: {problem}"
             for corner, by_cell in audits.items()
             for cell, item in by_cell.items() for problem in item.problems]
    lines += [f"corner scaling {cell}: {error}" for cell, error in scaling_errors.items()]
    return lines


# ============================================================================
# Formatting
# ============================================================================

def _percent(value):
    return "n/a" if value is None else f"{100 * value:.1f}%"


def _pw(watts):
    return "n/a" if watts is None else f"{watts / PICOWATT:.1f}"


def gate_text(gate):
    text = (f"{gate.name}: median error {_percent(gate.median)} over {gate.population} groups, "
            f"limit {_percent(gate.limit)}: {'pass' if gate.passed else 'FAIL'}")
    if gate.failing:
        text += "; without a number: " + "; ".join(gate.failing)
    return text


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


# ============================================================================
# Whole report
# ============================================================================

@dataclass
class Report:
    gates: dict                 # corner -> audit.CornerGate
    markdown: str = ""
    summary: str = ""
    csv: dict = field(default_factory=dict)

    @property
    def gate_failures(self):
        failures = []
        for corner, gate in self.gates.items():
            for item in list(gate.cells.values()) + [gate.together]:
                if not item.passed:
                    failures.append(f"{corner} {gate_text(item)}")
        return failures

    @property
    def failed_cells(self):
        return sorted({cell for gate in self.gates.values()
                       for cell, item in gate.cells.items() if not item.passed})


def build(audits, scaling, results, run_line, stacks=None):
    """audits: corner -> cell -> CellAudit; scaling: cell -> (findings, not compared)."""
    corners = list(audits)
    cells = list(next(iter(audits.values())))
    gates = {corner: audit.corner_gate(corner, {cell: item.rows for cell, item in by_cell.items()})
             for corner, by_cell in audits.items()}
    report = Report(gates)
    report.markdown = "\n".join(_markdown(audits, gates, scaling, run_line, corners, cells,
                                          stacks or {})) + "\n"
    report.summary = "\n".join(_summary(audits, gates, scaling, run_line, corners, cells)) + "\n"
    report.csv = _csv(audits, scaling, results)
    return report


def _gate_table(gates, corners, cells):
    rows = []
    for cell in cells + ["all cells"]:
        row = [cell]
        for corner in corners:
            gate = gates[corner].together if cell == "all cells" else gates[corner].cells[cell]
            row.append(f"{_percent(gate.median)}{'' if gate.passed else ' FAIL'}")
        rows.append(row)
    return _table(["cell"] + corners, rows)


def _markdown(audits, gates, scaling, run_line, corners, cells, stacks):
    lines = ["# Leakage audit of the shipped groups", "", run_line, ""]
    lines += ["The kit median error compares each shipped group with the mean of its measured "
              "states, as |shipped - measured| / shipped, and must be at most "
              f"{_percent(audit.KIT_MEDIAN_LIMIT)} for every cell and corner. The table below "
              "gives it per cell and corner.", ""]
    lines += _gate_table(gates, corners, cells)
    for cell in cells:
        lines += ["", f"## {cell}", ""]
        lines += _cell_section(cell, audits, scaling, corners, stacks.get(cell))
    return lines


def _cell_section(cell, audits, scaling, corners, stack_lines):
    first = audits[corners[0]][cell]
    lines = ["The measured power of each state (all sources, pW) is given below at each "
             "corner's own temperature, with the shipped strings that match it.", ""]
    rows = []
    for state in first.states.states:
        groups = first.matching.by_state[state.index]
        row = [state.label, ", ".join(f"`{group.when}`" for group in groups) or "none"]
        row += [_pw(audits[corner][cell].powers.get(state.index)) for corner in corners]
        rows.append(row)
    lines += _table(["state", "matched by"] + corners, rows)

    lines += ["", "Each shipped group is given below as shipped / measured (pW) and its "
                  "error at each corner.", ""]
    rows = []
    for number, row in enumerate(first.rows):
        line = [f"`{row.when}`"]
        for corner in corners:
            other = audits[corner][cell].rows[number]
            line.append(f"{other.shipped_pw:.1f} / "
                        f"{'n/a' if other.measured_pw is None else f'{other.measured_pw:.1f}'} "
                        f"({_percent(other.error)})")
        rows.append(line)
    lines += _table(["when"] + corners, rows)

    lines += ["", "Worst, best and parking states are given below; parking keeps the contents "
                  "and averages over the stored values.", ""]
    rows = []
    for corner in corners:
        item = audits[corner][cell]
        park = item.parking
        if park is None:
            rows.append([corner, "n/a", "n/a", "n/a", "; ".join(item.problems)])
            continue
        rows.append([corner, f"{park.worst.label} ({park.worst.power_pw:.1f})",
                     f"{park.best.label} ({park.best.power_pw:.1f})",
                     f"{park.keeps.label} ({park.keeps.power_pw:.1f})", ""])
    lines += _table(["corner", "worst (pW)", "best, may lose contents (pW)",
                     "parking, keeps contents (pW)", "note"], rows)

    lines += ["", "The cell figure is compared below with the equal-weight mean of the shipped "
                  "per-state values, and the measured mean is given beside it.", ""]
    rows = []
    for corner in corners:
        figure = audits[corner][cell].figure
        if figure is None:
            rows.append([corner, "n/a", "n/a", "n/a", "not computed"])
            continue
        rows.append([corner, f"{figure.shipped_pw:.1f}", f"{figure.states_pw:.1f}",
                     f"{figure.measured_pw:.1f}",
                     "agrees" if figure.agrees else "differs"
                     + (f" ({len(figure.filled)} missed states filled)" if figure.filled else "")])
    lines += _table(["corner", "cell_leakage_power (pW)", "shipped states' mean (pW)",
                     "measured mean (pW)", "verdict"], rows)

    lines += ["", "Findings:", ""]
    found = False
    for corner in corners:
        item = audits[corner][cell]
        for finding in item.findings:
            lines.append(f"- {corner}, {finding.kind}: {finding.text}")
            found = True
        for problem in item.problems:
            lines.append(f"- {corner}, not computed: {problem}")
            found = True
    if cell not in scaling:
        lines.append(f"- corner scaling: not compared, because this run measured one corner "
                     f"({corners[0]})")
        found = True
    findings, not_compared = scaling.get(cell, ([], []))
    for finding in findings:
        lines.append(f"- {finding.kind}: {finding.text}")
        found = True
    if not found:
        lines.append("- none")
    if not_compared:
        lines += ["", f"Corner scaling left {len(not_compared)} pair(s) uncompared:", ""]
        lines += [f"- {finding.text}" for finding in not_compared]
    if stack_lines:
        lines += [""] + list(stack_lines)
    return lines


def _summary(audits, gates, scaling, run_line, corners, cells):
    lines = ["# Audit summary", "", run_line, ""]
    lines += ["The kit median error of each cell at each corner is given below (limit "
              f"{_percent(audit.KIT_MEDIAN_LIMIT)}).", ""]
    lines += _gate_table(gates, corners, cells)
    lines += ["", "The findings on the kit are counted below per cell over all six corners.", ""]
    kinds = [audit.MISS, audit.OVERLAP, audit.UNREACHABLE, audit.MIXED, audit.VALUE,
             audit.MISLABEL, audit.CELL_FIGURE, audit.CORNER_SCALING]
    rows = []
    for cell in cells:
        counts = {kind: 0 for kind in kinds}
        for corner in corners:
            for finding in audits[corner][cell].findings:
                counts[finding.kind] = counts.get(finding.kind, 0) + 1
        for finding in scaling.get(cell, ([], []))[0]:
            counts[finding.kind] += 1
        rows.append([cell] + [counts[kind] for kind in kinds])
    lines += _table(["cell"] + kinds, rows)
    written = next((name for name in WRITTEN_CORNERS if name in corners), corners[0])
    lines += ["", f"Parking at {written} is given below (pW, all sources).", ""]
    rows = []
    for cell in cells:
        park = audits[written][cell].parking
        if park is None:
            rows.append([cell, "n/a", "n/a", "n/a"])
            continue
        rows.append([cell, f"{park.keeps.label} ({park.keeps.power_pw:.1f})",
                     f"{park.best.label} ({park.best.power_pw:.1f})",
                     f"{park.worst.label} ({park.worst.power_pw:.1f})"])
    lines += _table(["cell", "parking, keeps contents", "best, may lose contents", "worst"], rows)
    lines += ["", f"The mislabel and cell-figure findings at {written} are listed below.", ""]
    listed = False
    for cell in cells:
        for finding in audits[written][cell].findings:
            if finding.kind in (audit.MISLABEL, audit.CELL_FIGURE, audit.VALUE, audit.UNREACHABLE):
                lines.append(f"- {cell}, {finding.kind}: {finding.text}")
                listed = True
    if not listed:
        lines.append("- none")
    return lines


def _csv(audits, scaling, results):
    files = {}

    buffer = io.StringIO()
    writer = csv.writer(buffer)
    writer.writerow(["cell", "corner", "state", "temp_c", "power_w", "power_vdd_w", "held", "error"])
    for (cell, corner), result in sorted(results.items()):
        for record in result["states"]:
            for temp, point in record["points"].items():
                writer.writerow([cell, corner, record["label"], temp,
                                 "" if point["power_w"] is None else f"{point['power_w']:.6e}",
                                 "" if point["power_vdd_w"] is None else f"{point['power_vdd_w']:.6e}",
                                 int(bool(point["held"])), point["error"] or ""])
    files["states.csv"] = buffer.getvalue()

    buffer = io.StringIO()
    writer = csv.writer(buffer)
    writer.writerow(["cell", "corner", "when", "shipped_pw", "measured_pw", "error", "states"])
    for corner, by_cell in audits.items():
        for cell, item in by_cell.items():
            for row in item.rows:
                writer.writerow([cell, corner, row.when, f"{row.shipped_pw:.6g}",
                                 "" if row.measured_pw is None else f"{row.measured_pw:.6g}",
                                 "" if row.error is None else f"{row.error:.6g}", len(row.states)])
    files["groups.csv"] = buffer.getvalue()

    buffer = io.StringIO()
    writer = csv.writer(buffer)
    writer.writerow(["cell", "corner", "kind", "subject", "text"])
    for corner, by_cell in audits.items():
        for cell, item in by_cell.items():
            for finding in item.findings:
                writer.writerow([cell, corner, finding.kind, finding.subject, finding.text])
    for cell, (findings, not_compared) in scaling.items():
        for finding in findings + not_compared:
            writer.writerow([cell, "", finding.kind, finding.subject, finding.text])
    files["findings.csv"] = buffer.getvalue()

    buffer = io.StringIO()
    writer = csv.writer(buffer)
    writer.writerow(["cell", "corner", "pick", "label", "power_pw"])
    for corner, by_cell in audits.items():
        for cell, item in by_cell.items():
            if item.parking is None:
                continue
            for name in ("worst", "best", "keeps"):
                pick = getattr(item.parking, name)
                writer.writerow([cell, corner, name, pick.label, f"{pick.power_pw:.6g}"])
    files["parking.csv"] = buffer.getvalue()
    return files


# ============================================================================
# Stage
# ============================================================================

def run(context, command="audit", stacks=None):
    """Audit every corner and write the reports.

    Returns the failures (gate misses and finding checks that could not run)
    and the cells that miss the kit median gate.
    """
    audits = {}
    results = {}
    kit_cells = {}
    for corner in context.corners.values():
        audits[corner.name] = {}
        for cell in context.cells:
            cell_states = states.load(context, cell)
            result = measure.load_result(context, cell, corner.name)
            results[(cell, corner.name)] = result
            powers, reasons = measure.corner_powers(result, corner)
            kit_cell = shipped.read_cell(corner.liberty, cell)
            kit_cells[(cell, corner.name)] = kit_cell
            audits[corner.name][cell] = audit_cell(
                kit_cell, cell_states, powers, reasons, measure.vdd_powers(result, corner),
                corner.name)

    # Corner scaling needs two corners; with one the report says it was not compared.
    scaling = {}
    scaling_errors = {}
    if len(context.corners) > 1:
        for cell in context.cells:
            try:
                scaling[cell] = audit.corner_scaling_findings(
                    {name: kit_cells[(cell, name)] for name in context.corners},
                    states.load(context, cell),
                    {name: audits[name][cell].powers for name in context.corners})
            except audit.AuditError as error:
                scaling[cell] = ([], [audit.Finding(audit.NOT_COMPARED, cell, str(error))])
                scaling_errors[cell] = str(error)

    built = build(audits, scaling, results, run_line(context, command), stacks)
    folder = context.path("report")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.md").write_text(built.markdown)
    (folder / "summary.md").write_text(built.summary)
    for name, text in built.csv.items():
        (folder / name).write_text(text)
    for corner, gate in built.gates.items():
        for item in list(gate.cells.values()) + [gate.together]:
            log(f"kit median {corner:16s} {gate_text(item)}")
    log(f"report {folder / 'report.md'}, {folder / 'summary.md'} and "
        f"{', '.join(sorted(built.csv))}")
    return built.gate_failures + unchecked(audits, scaling_errors), built.failed_cells
