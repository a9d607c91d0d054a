# ----------------------------------------------------------------------------
# fit.py    Temperature fit stage and its report
# ----------------------------------------------------------------------------

import csv
import io
import math
import statistics
import time
from dataclasses import dataclass, field

from . import audit, measure, plots, session, shipped, states
from . import kit as kitmod
from .context import WRITTEN_CORNERS, StageError, log, read_json, run_line, write_json
from .curves import (EXTRAPOLATED_TEMPS, FIT_TEMPS, HELD_OUT_TEMPS, REFERENCE_BETA, Curve,
                     FitError, GroupLevel, apparent_temperature, betas, bound, compare,
                     corner_level, extrapolated, fit_points, fit_state, group_beta, spread)

SECOND_STEP_K  = 0.5            # finite difference at T - 0.5 K and T + 0.5 K
SECOND_LIMIT   = 0.05
SECOND_TEMPS   = (25.0, 125.0)


@dataclass
class StateResult:
    cell: str
    corner: str
    index: int
    label: str
    fit: object                 # curves.StateFit
    unseen: list                # Comparison at each held-out temperature
    outside: list               # Comparison at each extrapolated temperature
    betas: dict = field(default_factory=dict)


def fit_cell(result):
    """Fits of one session's states; failures name the state and why."""
    fitted, failures = [], []
    for record in result["states"]:
        where = f"{result['cell']} {result['corner']} {record['label']}"
        try:
            state_fit = fit_state(fit_points(record, where), where)
        except FitError as error:
            failures.append(f"{error}; its {len(HELD_OUT_TEMPS)} unseen points have no fit")
            continue
        item = StateResult(result["cell"], result["corner"], record["index"], record["label"],
                           state_fit, compare(state_fit.curve, record, HELD_OUT_TEMPS),
                           compare(state_fit.curve, record, EXTRAPOLATED_TEMPS),
                           betas(state_fit.curve))
        for row in item.unseen:
            if not row.passed:
                failures.append(gate_text(item, row))
        fitted.append(item)
    return fitted, failures


def gate_text(item, row):
    where = f"{item.cell} {item.corner} {item.label} {row.temp:g} C"
    if row.direct is None:
        return f"{where}: no direct run to compare ({row.error})"
    return (f"{where}: fit {row.fitted / 1e-12:.4g} pW, direct {row.direct / 1e-12:.4g} pW, "
            f"apart {abs(row.fitted - row.direct) / 1e-12:.3g} pW, allowed {bound(row.direct) / 1e-12:.3g} pW")


def save(context, cell, corner, fitted):
    write_json(context.path("fit", f"{cell}__{corner}.json"), {
        "cell": cell, "corner": corner, "fit_temps": list(FIT_TEMPS),
        "states": [{"index": item.index, "label": item.label, "form": item.fit.form,
                    "logs": list(item.fit.curve.logs), "params": item.fit.curve.params,
                    "loo": item.fit.loo, "betas": item.betas} for item in fitted]})


def load(context, cell, corner):
    """State index to its curve, rebuilt from the fit stage's record."""
    data = read_json(context.path("fit", f"{cell}__{corner}.json"), "fit")
    try:
        temps = tuple(float(temp) for temp in data["fit_temps"])
        if temps != FIT_TEMPS:
            raise FitError(f"fit record of {cell} at {corner} has temperatures {temps}")
        return {item["index"]: Curve(item["form"], temps, item["logs"]) for item in data["states"]}
    except (KeyError, TypeError, ValueError) as error:
        raise StageError(f"fit record of {cell} at {corner} cannot be read ({error}); "
                         "run the 'fit' stage again") from None


def corner_groups(context, corner, fitted):
    """Level of every shipped group that a reachable state matches, at one corner."""
    groups, notes = [], []
    for cell in context.cells:
        cell_states = states.load(context, cell)
        result = measure.load_result(context, cell, corner.name)
        powers, _ = measure.corner_powers(result, corner)
        curves = {item.index: item.fit.curve for item in fitted.get((cell, corner.name), [])}
        kit_cell = shipped.read_cell(corner.liberty, cell)
        scale = shipped.unit_watts(kit_cell.leakage_power_unit)
        matching = audit.match_groups(kit_cell, cell_states)
        for group, matched in zip(matching.groups, matching.by_group):
            if not matched:
                continue
            name = f"{cell}: {group.when}"
            lacking = [state.label for state in matched
                       if powers.get(state.index) is None or state.index not in curves]
            if lacking:
                notes.append(f"{name}: not placed, no number or fit for {', '.join(lacking)}")
                continue
            shipped_w = group.value * scale
            measured = statistics.fmean(powers[state.index] for state in matched)
            own = [curves[state.index] for state in matched]
            apparent, note, side = apparent_temperature(own, shipped_w, corner.temp)
            groups.append(GroupLevel(name, math.log(shipped_w / measured), apparent,
                                     group_beta(own, corner.temp), note, side))
    return groups, notes


def second_method(context, fitted):
    """β of one state against ngspice operating points 0.5 K either side of 25 and 125 C."""
    corner_name = next((name for name in WRITTEN_CORNERS if name in context.corners),
                       context.corner_names[0])
    corner = context.corners[corner_name]
    cell = context.cells[0]
    items = fitted.get((cell, corner_name))
    if not items:
        raise StageError(f"second method: {cell} at {corner_name} has no fitted state")
    item = items[0]
    cell_states = states.load(context, cell)
    state = next(state for state in cell_states.states if state.index == item.index)
    temps = [temp + sign * SECOND_STEP_K for temp in SECOND_TEMPS for sign in (-1, 1)]
    result = session.measure({
        "root": str(context.root), "build": str(context.build), "cell_states": cell_states,
        "corner": corner, "netlist": str(context.netlist(cell)), "ports": cell_states.ports,
        "kit_version": kitmod.kit_version(context.root), "temps": temps,
        "ngspice": session.ngspice_version(), "states": [state], "tag": "beta"})
    if result.get("error"):
        raise StageError(f"second method: {cell} {item.label}: {result['error']}")
    points = result["states"][0]["points"]
    rows = []
    for temp in SECOND_TEMPS:
        below, above = (points[f"{temp + sign * SECOND_STEP_K:g}"] for sign in (-1, 1))
        if below["error"] or above["error"]:
            raise StageError(f"second method: {cell} {item.label} near {temp:g} C: "
                             f"{below['error'] or above['error']}")
        difference = (math.log(above["power_w"]) - math.log(below["power_w"])) / (2 * SECOND_STEP_K)
        fitted_beta = item.fit.curve.beta(temp)
        rows.append({"cell": cell, "corner": corner_name, "state": item.label, "temp": temp,
                     "fit": fitted_beta, "difference": difference,
                     "apart": fitted_beta / difference - 1})
    return rows


def run(context, at=None, command="fit"):
    """Fit every state, gate the unseen points and place each shipped corner.

    Returns the failures (unseen-temperature gate and second method) and the
    cells that miss the gate at a written corner, which stay out of the library.
    """
    started = time.monotonic()
    fitted, failures, missed = {}, [], set()
    pairs = [(cell, corner) for cell in context.cells for corner in context.corner_names]
    results = [measure.load_result(context, cell, corner) for cell, corner in pairs]
    for (cell, corner), (items, misses) in zip(pairs, session.run_pool(fit_cell, results,
                                                                         context.jobs)):
        fitted[(cell, corner)] = items
        if misses:
            failures += misses
            missed.add((cell, corner))
        save(context, cell, corner, items)
    fit_seconds = time.monotonic() - started

    levels, notes = {}, []
    for corner in context.corners.values():
        groups, corner_notes = corner_groups(context, corner, fitted)
        notes += corner_notes
        if groups:
            levels[corner.name] = corner_level(corner.name, groups)

    extension = {}
    for corner in context.corner_names:
        items = [item for cell in context.cells for item in fitted.get((cell, corner), [])]
        try:
            extension[corner] = worst_extrapolated(items)
        except FitError as error:
            extension[corner] = str(error)
            failures.append(f"extrapolated points: {error}")

    checks = second_method(context, fitted)
    for row in checks:
        if abs(row["apart"]) > SECOND_LIMIT:
            failures.append(f"second method: {row['cell']} {row['state']} at {row['temp']:g} C: "
                            f"fit β {row['fit']:.5f}, finite difference {row['difference']:.5f}, "
                            f"apart {row['apart']:+.1%} (limit {SECOND_LIMIT:.0%})")

    write_reports(context, fitted, levels, notes, checks, failures, extension, command)
    if at is not None:
        print(at_table(fitted, at), end="")
    count = sum(len(items) for items in fitted.values())
    log(f"fit {count} states in {fit_seconds:.1f} s; fit stage with levels and reports "
        f"{time.monotonic() - started:.1f} s, {context.jobs} worker(s)")
    return failures, sorted({cell for cell, corner in missed if corner in WRITTEN_CORNERS})


# ============================================================================
# Report
# ============================================================================

def _pct(value):
    return "n/a" if value is None else f"{100 * value:+.2f}%"


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def _worst_of(items, attribute):
    pairs = [(item, row) for item in items for row in getattr(item, attribute)
             if row.direct is not None]
    if not pairs:
        return None
    return max(pairs, key=lambda pair: abs(pair[1].relative))


def worst_extrapolated(items, temps=EXTRAPOLATED_TEMPS):
    """Per extrapolated temperature, the state whose fit lies furthest from its direct run.

    Returns temperature to (state, Comparison), or to None where items is
    empty. A state without a direct number at one of temps fails the whole
    pick by name, so a missing point is never read as no error.
    """
    worst = {}
    for temp in temps:
        pairs = []
        for item in items:
            row = next((row for row in item.outside if row.temp == temp), None)
            if row is None or row.direct is None:
                reason = "not compared" if row is None else row.error
                raise FitError(f"{item.cell} {item.corner} {item.label} {temp:g} C: "
                               f"no direct run to compare ({reason})")
            pairs.append((item, row))
        worst[temp] = max(pairs, key=lambda pair: abs(pair[1].relative)) if pairs else None
    return worst


def _beta_text(item):
    return f"{item.least:.4f} / {item.median:.4f} / {item.greatest:.4f}"


def beta_spreads(items):
    """Per β figure, the spread over the given states."""
    names = list(items[0].betas) if items else []
    return {name: spread([(item.label, item.betas[name]) for item in items]) for name in names}


def write_reports(context, fitted, levels, notes, checks, failures, extension, command):
    folder = context.path("report")
    folder.mkdir(parents=True, exist_ok=True)
    line = run_line(context, command)
    markdown = _markdown(context, fitted, levels, notes, checks, failures, extension, line)
    (folder / "fit.md").write_text("\n".join(markdown) + "\n")
    (folder / "fit_summary.md").write_text(
        "\n".join(_summary(context, fitted, levels, checks, extension, line)) + "\n")
    (folder / "fit.csv").write_text(_csv(fitted))
    jobs = [{"path": folder / "plots" / f"fit__{cell}__{corner}.png", "title": f"{cell} at {corner}",
             "series": plots.fit_series(items)} for (cell, corner), items in fitted.items() if items]
    session.run_pool(plots.fit_plot, jobs, context.jobs)


EXTENSION_TEXT = ("The fit's extension beyond -40 to 125 °C is held against the direct runs at "
                  f"{', '.join(f'{temp:g}' for temp in EXTRAPOLATED_TEMPS[:-1])} and "
                  f"{EXTRAPOLATED_TEMPS[-1]:g} °C below. Each entry "
                  "is the worst error over every state of the corner, fit against direct run, "
                  "with the state. These points are extrapolated and not gated, because the gate "
                  "covers -40 to 125 °C only; a state without a direct number fails the table.")


def _extension_table(context, extension):
    rows = []
    for corner in context.corner_names:
        found = extension.get(corner)
        if isinstance(found, str) or found is None:
            rows.append([corner] + [f"FAIL: {found or 'not compared'}"] * len(EXTRAPOLATED_TEMPS))
            continue
        rows.append([corner] + [
            "n/a (no fitted state)" if found[temp] is None else
            f"{_pct(found[temp][1].relative)} ({found[temp][0].cell} {found[temp][0].label})"
            for temp in EXTRAPOLATED_TEMPS])
    return _table(["corner"] + [f"{temp:g} °C (extrapolated)" for temp in EXTRAPOLATED_TEMPS], rows)


def _markdown(context, fitted, levels, notes, checks, failures, extension, line):
    lines = ["# Temperature fit", "", line, ""]
    lines += ["Each state's ln P is fitted over the fit list "
              f"({', '.join(f'{temp:g}' for temp in FIT_TEMPS)} °C) in the form with the least "
              "worst leave-one-out error over the six interior points. The fit is then played back "
              f"at the unseen temperatures ({', '.join(f'{temp:g}' for temp in HELD_OUT_TEMPS)} °C), "
              "where every state must lie within 5% or 1 pW of its direct run, whichever is larger. "
              f"The points at {', '.join(f'{temp:g}' for temp in EXTRAPOLATED_TEMPS)} °C lie outside "
              "-40 to 125 °C; they are flagged as extrapolated and not gated.", ""]
    lines += ["The gate and the forms chosen are given below per corner.", ""]
    rows = []
    for corner in context.corner_names:
        items = [item for cell in context.cells for item in fitted.get((cell, corner), [])]
        forms = {}
        for item in items:
            forms[item.fit.form] = forms.get(item.fit.form, 0) + 1
        worst = _worst_of(items, "unseen")
        outside = _worst_of(items, "outside")
        misses = sum(1 for item in items for row in item.unseen if not row.passed)
        rows.append([corner, len(items), ", ".join(f"{form} {count}" for form, count in forms.items()),
                     "n/a" if worst is None else
                     f"{_pct(worst[1].relative)} ({worst[0].cell} {worst[0].label}, {worst[1].temp:g} °C)",
                     "pass" if not misses else f"FAIL ({misses} points)",
                     "n/a" if outside is None else
                     f"{_pct(outside[1].relative)} ({outside[0].cell} {outside[0].label}, "
                     f"{outside[1].temp:g} °C, extrapolated)"])
    lines += _table(["corner", "states", "forms", "worst unseen error", "gate",
                     "worst extrapolated error"], rows)
    lines += ["", EXTENSION_TEXT, ""] + _extension_table(context, extension)

    lines += ["", "The per-kelvin coefficient β = d ln P / dT is given below as least / median / "
                  "greatest over each cell's states, against the 0.05 to 0.07 per kelvin of "
                  "\"Leakage Power and the Electrothermal Feedback Loop\" (section The loop, "
                  "written as an equation).", ""]
    rows = []
    for corner in context.corner_names:
        for cell in context.cells:
            items = fitted.get((cell, corner), [])
            if not items:
                rows.append([corner, cell, "n/a", "n/a", "n/a", "n/a", "no fitted state"])
                continue
            spreads = beta_spreads(items)
            inside = sum(value.inside for value in spreads.values())
            total = sum(value.count for value in spreads.values())
            rows.append([corner, cell] + [_beta_text(spreads[name]) for name in spreads]
                        + [f"{inside} of {total} figures"])
    lines += _table(["corner", "cell", "β at 25 °C", "β at 85 °C", "β at 125 °C",
                     "slope 25 to 125 °C", "inside 0.05 to 0.07"], rows)
    lines += ["", _beta_verdict(fitted)]

    lines += ["", "The level offset of each shipped corner is the median over its groups of "
                  "ln(shipped / measured) at the corner's own temperature, with its interquartile "
                  "range. A corner is flagged where the offset exceeds 2% and three times its "
                  "interquartile half-range. The apparent temperature, at which the fits put the "
                  "measured groups level with the shipped values, and the kelvin that the offset is "
                  "worth, ln(1 + u)/β, are printed beside it as one reading of the offset; the "
                  "finding claims no cause.", ""]
    lines += _level_table(context, levels)
    if notes:
        lines += ["", "Groups left out of the placement:", ""] + [f"- {note}" for note in notes]
    unsolved = [(corner, group) for corner, level in levels.items() for group in level.groups
                if group.apparent is None]
    if unsolved:
        lines += ["", "Groups with no apparent temperature:", ""]
        lines += [f"- {corner}, {group.name}: {group.note}" for corner, group in unsolved]

    lines += ["", "β is checked once against a second simulation: ngspice operating points "
                  "0.5 K either side give a finite-difference slope, which must agree within 5%.", ""]
    lines += _table(["cell", "corner", "state", "°C", "fit β", "finite difference", "apart"],
                    [[row["cell"], row["corner"], row["state"], f"{row['temp']:g}",
                      f"{row['fit']:.5f}", f"{row['difference']:.5f}", _pct(row["apart"])]
                     for row in checks])

    for corner in context.corner_names:
        lines += ["", f"## {corner}", "",
                  "The worst unseen and extrapolated errors of each cell are given below "
                  "(fit against direct run).", ""]
        rows = []
        for cell in context.cells:
            items = fitted.get((cell, corner), [])
            worst = _worst_of(items, "unseen")
            outside = _worst_of(items, "outside")
            forms = sorted({item.fit.form for item in items})
            rows.append([cell, ", ".join(forms) or "n/a",
                         "n/a" if worst is None else
                         f"{_pct(worst[1].relative)} ({worst[0].label}, {worst[1].temp:g} °C)",
                         "n/a" if outside is None else
                         f"{_pct(outside[1].relative)} ({outside[0].label}, {outside[1].temp:g} °C)"])
        lines += _table(["cell", "forms", "worst unseen", "worst extrapolated (flagged)"], rows)
        lines += ["", f"Plots: {', '.join(f'`plots/fit__{cell}__{corner}.png`' for cell in context.cells)}."]

    lines += ["", "Failures:", ""] + ([f"- {failure}" for failure in failures] or ["- none"])
    return lines


def _beta_verdict(fitted):
    values = [item.betas["beta_125"] for items in fitted.values() for item in items]
    slopes = [item.betas["slope_25_125"] for items in fitted.values() for item in items]
    if not values:
        return "No state was fitted, so β is not placed against the reference."
    low, high = REFERENCE_BETA
    inside = sum(1 for value in values if low <= value <= high)
    return (f"Over all {len(values)} fitted states, β at 125 °C lies between {min(values):.4f} and "
            f"{max(values):.4f} per kelvin, and {inside} of them lie within the reference's "
            f"{low} to {high}; the single-exponential slope from 25 to 125 °C lies between "
            f"{min(slopes):.4f} and {max(slopes):.4f} per kelvin.")


def _temperature(value):
    if value == math.inf:
        return "above the fit's range"
    if value == -math.inf:
        return "below the fit's range"
    return f"{value:.1f} °C"


def _level_table(context, levels):
    rows = []
    for corner in context.corner_names:
        level = levels.get(corner)
        if level is None:
            rows.append([corner, "n/a", "n/a", "n/a", "n/a", "n/a", "n/a", "no group placed"])
            continue
        first, third = level.quartiles
        low, high = level.apparent_quartiles
        apparent = _temperature(level.apparent_median)
        if len({low, level.apparent_median, high}) > 1:
            apparent += f" ({_temperature(low)} to {_temperature(high)})"
        rows.append([corner, len(level.groups), _pct(level.offset),
                     f"{_pct(math.expm1(first))} to {_pct(math.expm1(third))}",
                     apparent + (f"; {level.unsolved} of {len(level.groups)} groups beyond the "
                                 "fit's range" if level.unsolved else ""),
                     f"{level.kelvin:+.2f} K", f"{level.beta:.4f}",
                     "flagged" if level.flagged else "not flagged"])
    return _table(["corner", "groups", "level offset", "interquartile range", "apparent temperature",
                   "offset worth", "β at corner", "finding"], rows)


def _summary(context, fitted, levels, checks, extension, line):
    lines = ["## Temperature fit", "", line, ""]
    lines += ["The worst error of the fit at the unseen temperatures is given below per corner "
              "(limit 5% or 1 pW), with the range of β over every state.", ""]
    rows = []
    for corner in context.corner_names:
        items = [item for cell in context.cells for item in fitted.get((cell, corner), [])]
        worst = _worst_of(items, "unseen")
        values = [item.betas["beta_125"] for item in items]
        slopes = [item.betas["slope_25_125"] for item in items]
        rows.append([corner,
                     "n/a" if worst is None else
                     f"{_pct(worst[1].relative)} ({worst[0].cell} {worst[0].label}, {worst[1].temp:g} °C)",
                     "n/a" if not values else f"{min(values):.4f} to {max(values):.4f}",
                     "n/a" if not slopes else f"{min(slopes):.4f} to {max(slopes):.4f}"])
    lines += _table(["corner", "worst unseen error", "β at 125 °C (per K)",
                     "slope 25 to 125 °C (per K)"], rows)
    lines += ["", EXTENSION_TEXT, ""] + _extension_table(context, extension)
    lines += ["", _beta_verdict(fitted), ""]
    lines += ["The level offset and apparent temperature of each shipped corner are given below.", ""]
    lines += _level_table(context, levels)
    return lines


def _csv(fitted):
    buffer = io.StringIO()
    writer = csv.writer(buffer)
    temps = [f"{temp:g}" for temp in HELD_OUT_TEMPS + EXTRAPOLATED_TEMPS]
    writer.writerow(["cell", "corner", "state", "form", "loo_spline", "loo_cubic", "loo_floor",
                     "beta_25", "beta_85", "beta_125", "slope_25_125"]
                    + [f"error_{temp}" for temp in temps])
    for (cell, corner), items in fitted.items():
        for item in items:
            errors = {f"{row.temp:g}": row.relative for row in item.unseen + item.outside}
            writer.writerow([cell, corner, item.label, item.fit.form]
                            + ["" if item.fit.loo[form] is None else f"{item.fit.loo[form]:.6g}"
                               for form in ("spline", "cubic", "floor")]
                            + [f"{item.betas[name]:.6g}" for name in
                               ("beta_25", "beta_85", "beta_125", "slope_25_125")]
                            + ["" if errors.get(temp) is None else f"{errors[temp]:.6g}"
                               for temp in temps])
    return buffer.getvalue()


def at_table(fitted, temp):
    """Fitted power of every state at one temperature, flagged outside -40 to 125 C."""
    flag = " (extrapolated: outside -40 to 125 C)" if extrapolated(temp) else ""
    lines = [f"Fitted leakage at {temp:g} C{flag}"]
    for (cell, corner), items in fitted.items():
        for item in items:
            lines.append(f"  {cell:18s} {corner:16s} {item.label:48s} "
                         f"{item.fit.curve.power(temp) / 1e-12:12.4f} pW  {item.fit.form}"
                         + ("  extrapolated" if flag else ""))
    return "\n".join(lines) + "\n"
