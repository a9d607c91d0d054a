# ----------------------------------------------------------------------------
# report.py    Markdown and CSV reports of the audit
# ----------------------------------------------------------------------------

import csv
import io
import statistics
from dataclasses import dataclass, field

from . import audit


@dataclass
class CellAudit:
    cell: str
    corner: str
    states: object              # CellStates
    powers: dict                # state index -> W at the corner temperature
    reasons: dict
    vdd_powers: dict            # state index -> W from VDD alone
    findings: list
    rows: list
    matching: object


@dataclass
class CornerReport:
    corner: str
    cells: dict
    gate: object
    markdown: str = ""
    csv: str = ""
    data: dict = field(default_factory=dict)

    @property
    def gate_failures(self):
        failures = []
        for gate in list(self.gate.cells.values()) + [self.gate.together]:
            if not gate.passed:
                failures.append(_gate_text(gate))
        return failures

    @property
    def failed_cells(self):
        return sorted(cell for cell, gate in self.gate.cells.items() if not gate.passed)


def audit_cell(kit_cell, cell_states, powers, reasons, vdd_powers, corner):
    matching = audit.match_groups(kit_cell, cell_states)
    return CellAudit(
        cell=kit_cell.name, corner=corner, states=cell_states, powers=powers, reasons=reasons,
        vdd_powers=vdd_powers, findings=audit.cell_findings(kit_cell, cell_states, matching),
        rows=audit.compare(kit_cell, cell_states, powers, reasons, matching), matching=matching)


def _percent(value):
    return "n/a" if value is None else f"{100 * value:.1f}%"


def _pw(value):
    return "n/a" if value is None else f"{value:.1f}"


def _gate_text(gate):
    text = (f"{gate.name}: median error {_percent(gate.median)} over {gate.population} groups, "
            f"limit {_percent(gate.limit)}: {'pass' if gate.passed else 'FAIL'}")
    if gate.failing:
        text += "; without a number: " + "; ".join(gate.failing)
    return text


def corner_report(corner, audits, run_line):
    gate = audit.corner_gate(corner, {cell: item.rows for cell, item in audits.items()})
    report = CornerReport(corner, audits, gate)
    lines = [f"# Leakage audit at {corner}", "", run_line, ""]
    lines += ["The kit median gate compares each shipped group with the mean of its measured "
              "states, as |shipped - measured| / shipped.", ""]
    lines += ["| scope | groups | median error | limit | verdict |", "|---|---|---|---|---|"]
    for item in list(gate.cells.values()) + [gate.together]:
        lines.append(f"| {item.name} | {item.population} | {_percent(item.median)} | "
                     f"{_percent(item.limit)} | {'pass' if item.passed else 'FAIL'} |")
    for cell, item in audits.items():
        lines += ["", f"## {cell}", ""]
        lines += ["Each shipped group is listed below with the states it matches.", ""]
        lines += ["| when | shipped (pW) | measured (pW) | error | states |",
                  "|---|---|---|---|---|"]
        for row in item.rows:
            lines.append(f"| `{row.when}` | {_pw(row.shipped_pw)} | {_pw(row.measured_pw)} | "
                         f"{_percent(row.error)} | {len(row.states)} |")
        lines += ["", "Each measured state is listed below with the groups that match it.", ""]
        lines += ["| state | all sources (pW) | VDD alone (pW) | matched by |", "|---|---|---|---|"]
        for state in item.states.states:
            groups = item.matching.by_state[state.index]
            total = item.powers.get(state.index)
            vdd = item.vdd_powers.get(state.index)
            lines.append(f"| {state.label} | {_pw(total and total / 1e-12)} | "
                         f"{_pw(vdd and vdd / 1e-12)} | "
                         f"{', '.join('`' + group.when + '`' for group in groups) or 'none'} |")
        lines += ["", "Findings:", ""]
        if item.findings:
            lines += [f"- {finding.kind}: {finding.text}" for finding in item.findings]
        else:
            lines.append("- none")
        measured = [value for value in item.powers.values() if value is not None]
        if measured:
            lines += ["", f"Mean over states at equal probability: "
                          f"{statistics.fmean(measured) / 1e-12:.1f} pW."]
    report.markdown = "\n".join(lines) + "\n"
    report.csv = _csv(audits)
    report.data = {
        "corner": corner,
        "gate": {item.name: {"median": item.median, "population": item.population,
                             "passed": item.passed, "failing": item.failing}
                 for item in list(gate.cells.values()) + [gate.together]},
        "findings": {cell: [[finding.kind, finding.subject, finding.text]
                            for finding in item.findings] for cell, item in audits.items()},
    }
    return report


def _csv(audits):
    buffer = io.StringIO()
    writer = csv.writer(buffer)
    writer.writerow(["cell", "corner", "when", "shipped_pw", "measured_pw", "error", "states"])
    for cell, item in audits.items():
        for row in item.rows:
            writer.writerow([cell, item.corner, row.when, f"{row.shipped_pw:.6g}",
                             "" if row.measured_pw is None else f"{row.measured_pw:.6g}",
                             "" if row.error is None else f"{row.error:.6g}", len(row.states)])
    return buffer.getvalue()
