# ----------------------------------------------------------------------------
# test_fit.py    Temperature fit: forms, gate, β and apparent temperature
# ----------------------------------------------------------------------------

import math
from types import SimpleNamespace

import numpy
import pytest
from scipy.interpolate import CubicSpline

from cutoff_leakage_audit import curves, fit, kit, session, states
from cutoff_leakage_audit.curves import FitError
from latch_cells import LATCH_WHENS, make_cell, make_states

PICOWATT = 1e-12

# Reset state of sg13g2_dfrbp_1 at slow_1p08V_125C, measured on 2026-12-20
# (cutoff-leakage-audit run); the floor is not flat yet at -40 C.
RESET_PW = {-40: 22.348, -20: 25.933, 0: 30.841, 25: 43.662, 50: 83.579, 75: 220.681,
            100: 690.735, 125: 2273.314}
RESET_UNSEEN_PW = {-30: 24.055, 10: 34.540, 40: 61.730, 65: 145.243, 90: 432.921, 115: 1409.292}


def _record(powers):
    return {"points": {f"{temp:g}": {"power_w": value, "error": None}
                       for temp, value in powers.items()}}


def _watts(table):
    return {float(temp): value * PICOWATT for temp, value in table.items()}


# ============================================================================
# Lists and the gate
# ============================================================================

def test_lists_are_disjoint_and_extrapolated_lies_outside():
    assert not set(curves.FIT_TEMPS) & set(curves.HELD_OUT_TEMPS)
    assert not set(curves.FIT_TEMPS) & set(curves.EXTRAPOLATED_TEMPS)
    assert not set(curves.HELD_OUT_TEMPS) & set(curves.EXTRAPOLATED_TEMPS)
    assert all(curves.extrapolated(temp) for temp in curves.EXTRAPOLATED_TEMPS)
    assert not any(curves.extrapolated(temp) for temp in curves.FIT_TEMPS + curves.HELD_OUT_TEMPS)


@pytest.mark.parametrize("temp, outside", [(-40.01, True), (-40, False), (125, False),
                                           (125.01, True)])
def test_extrapolated_flag_at_the_ends(temp, outside):
    assert curves.extrapolated(temp) is outside


@pytest.mark.parametrize("direct_pw, fitted_pw, passed", [
    # 5% governs at 100 pW
    (100, 104.9999, True), (100, 105.0001, False), (100, 95.0001, True), (100, 94.9999, False),
    # 1 pW governs at 10 pW
    (10, 10.9999, True), (10, 11.0001, False), (10, 9.0001, True), (10, 8.9999, False),
])
def test_unseen_bound_just_inside_and_just_past(direct_pw, fitted_pw, passed):
    assert curves.within_bound(fitted_pw * PICOWATT, direct_pw * PICOWATT) is passed


# ============================================================================
# Forms
# ============================================================================

def test_natural_spline_agrees_with_scipy_off_the_points():
    temps = list(RESET_PW)
    logs = [math.log(value) for value in RESET_PW.values()]
    own = curves.NaturalSpline(temps, logs)
    other = CubicSpline(temps, logs, bc_type="natural")
    for temp in (-40, -33.3, 12.5, 99.9, 110.0, 124.9, 125):
        assert own.value(temp) == pytest.approx(float(other(temp)), abs=1e-12)
        assert own.slope(temp) == pytest.approx(float(other(temp, 1)), abs=1e-12)


def test_curve_continues_linearly_beyond_the_points():
    curve = curves.Curve("spline", list(RESET_PW), [math.log(value) for value in RESET_PW.values()])
    slope = curve.beta(125)
    assert curve.log_power(150) == pytest.approx(curve.log_power(125) + 25 * slope, rel=1e-12)
    assert curve.beta(150) == pytest.approx(slope)
    low = curve.beta(-40)
    assert curve.log_power(-55) == pytest.approx(curve.log_power(-40) - 15 * low, rel=1e-12)


def test_floor_form_recovers_its_parameters():
    floor, scale, rate = 20e-12, 2000e-12, 0.05
    temps = list(curves.FIT_TEMPS)
    logs = [math.log(floor + scale * math.exp(rate * (temp - 125))) for temp in temps]
    found = curves.floor_fit(temps, logs)
    assert found == pytest.approx((floor, scale, rate), rel=2e-3)


def test_cubic_form_is_exact_on_a_cubic():
    temps = list(curves.FIT_TEMPS)
    logs = [-24 + 0.01 * temp + 2e-4 * temp ** 2 - 5e-7 * temp ** 3 for temp in temps]
    curve = curves.Curve("cubic", temps, logs)
    assert curve.log_power(63.3) == pytest.approx(-24 + 0.633 + 2e-4 * 63.3 ** 2 - 5e-7 * 63.3 ** 3)


def test_reset_state_picks_the_spline_and_meets_the_gate():
    # Review case C1: the two closed forms miss the unseen points of this state.
    state = curves.fit_state(_watts(RESET_PW), "reset")
    assert state.form == "spline"
    for temp, direct in _watts(RESET_UNSEEN_PW).items():
        assert curves.within_bound(state.curve.power(temp), direct)
    for form in ("cubic", "floor"):
        other = curves.Curve(form, list(RESET_PW), [math.log(value * PICOWATT)
                                                    for value in RESET_PW.values()])
        worst = max(abs(other.power(temp) / direct - 1)
                    for temp, direct in _watts(RESET_UNSEEN_PW).items())
        assert worst > curves.UNSEEN_RELATIVE


# ============================================================================
# The form is frozen before any held-out record is read (review case R4)
# ============================================================================

def test_held_out_records_cannot_choose_the_form():
    fit_points = _watts(RESET_PW)
    chosen = curves.fit_state(fit_points, "r4")
    assert chosen.form == "spline"

    # Held-out records that the cubic meets exactly would pick the cubic
    cubic = curves.Curve("cubic", list(fit_points), [math.log(value) for value in fit_points.values()])
    planted = {temp: cubic.power(temp) for temp in curves.HELD_OUT_TEMPS}
    by_held_out = min(("spline", "cubic"), key=lambda form: max(
        abs(curves.Curve(form, list(fit_points), [math.log(value) for value in fit_points.values()])
            .power(temp) / planted[temp] - 1) for temp in curves.HELD_OUT_TEMPS))
    assert by_held_out == "cubic"

    # Every held-out record replaced: same form, same curve
    for held in (planted, {temp: 1e-9 for temp in curves.HELD_OUT_TEMPS}):
        record = _record({**fit_points, **held})
        again = curves.fit_state(curves.fit_points(record, "r4"), "r4")
        assert again.form == chosen.form
        assert again.curve.logs == chosen.curve.logs
        assert again.curve.power(40) == chosen.curve.power(40)


def test_fit_refuses_a_held_out_temperature():
    points = {**_watts(RESET_PW), 40.0: 61.73 * PICOWATT}
    with pytest.raises(FitError, match="40 C is not on the fit list"):
        curves.fit_state(points, "sg13g2_dfrbp_1 reset")


def test_fit_points_pass_on_the_fit_list_only():
    record = _record({**_watts(RESET_PW), **_watts(RESET_UNSEEN_PW)})
    assert sorted(curves.fit_points(record, "x")) == sorted(curves.FIT_TEMPS)


def test_missing_fit_temperature_fails_by_name():
    powers = _watts(RESET_PW)
    del powers[50.0]
    with pytest.raises(FitError, match=r"sg13g2_dfrbp_1 reset: no record at 50 C"):
        curves.fit_points(_record(powers), "sg13g2_dfrbp_1 reset")
    with pytest.raises(FitError, match=r"sg13g2_dfrbp_1 reset: no record at 50 C"):
        curves.fit_state(powers, "sg13g2_dfrbp_1 reset")


@pytest.mark.parametrize("value", ["2.3e-11", -1e-12, 0.0, float("nan"), None, True])
def test_garbled_record_fails_by_name(value):
    powers = {**_watts(RESET_PW), 75.0: value}
    with pytest.raises(FitError, match=r"dlhq_1 Q=1: 75 C: power .* is not a positive number"):
        curves.fit_state(powers, "dlhq_1 Q=1")


def test_failed_point_on_the_fit_list_fails_by_name():
    record = _record(_watts(RESET_PW))
    record["points"]["0"]["error"] = "state did not hold"
    with pytest.raises(FitError, match="x: 0 C failed: state did not hold"):
        curves.fit_points(record, "x")


# ============================================================================
# Gate over a session's result
# ============================================================================

def _result(unseen=None):
    points = {**_watts(RESET_PW), **_watts(unseen or RESET_UNSEEN_PW)}
    record = _record(points)
    record.update(index=0, label="CLK=0 D=0 RESET_B=0 Q=0 Q_N=1")
    return {"cell": "sg13g2_dfrbp_1", "corner": "slow_1p08V_125C", "states": [record]}


def test_fit_cell_passes_the_measured_state():
    items, failures = fit.fit_cell(_result())
    assert failures == []
    assert [row.passed for row in items[0].unseen] == [True] * 6


def test_fit_cell_names_a_missed_point_and_a_missing_one():
    unseen = dict(RESET_UNSEEN_PW)
    unseen[65] = unseen[65] * 1.06
    result = _result(unseen)
    del result["states"][0]["points"]["90"]
    _, failures = fit.fit_cell(result)
    assert len(failures) == 2
    assert failures[0].startswith("sg13g2_dfrbp_1 slow_1p08V_125C CLK=0 D=0 RESET_B=0 Q=0 Q_N=1 65 C: fit")
    assert "90 C: no direct run to compare (no record at 90 C)" in failures[1]


def test_fit_cell_with_a_garbled_record_fails_every_unseen_point_by_name():
    result = _result()
    result["states"][0]["points"]["25"]["power_w"] = "garbled"
    items, failures = fit.fit_cell(result)
    assert items == []
    assert failures == ["sg13g2_dfrbp_1 slow_1p08V_125C CLK=0 D=0 RESET_B=0 Q=0 Q_N=1: 25 C: "
                        "power 'garbled' is not a positive number; its 6 unseen points have no fit"]


# ============================================================================
# β
# ============================================================================

def test_beta_of_a_pure_exponential():
    temps = list(curves.FIT_TEMPS)
    curve = curves.Curve("spline", temps, [-25 + 0.06 * temp for temp in temps])
    figures = curves.betas(curve)
    for name in ("beta_25", "beta_85", "beta_125", "slope_25_125"):
        assert figures[name] == pytest.approx(0.06, rel=1e-9)


@pytest.mark.parametrize("values", [
    [("a", 0.030), ("b", 0.055), ("c", 0.041)],
    [("c", 0.041), ("b", 0.055), ("a", 0.030)],
])
def test_least_and_greatest_beta_in_both_orders(values):
    found = curves.spread(values)
    assert (found.least, found.least_label) == (0.030, "a")
    assert (found.greatest, found.greatest_label) == (0.055, "b")
    assert found.median == 0.041
    assert found.inside == 1 and found.count == 3


def test_spread_of_nothing_fails():
    with pytest.raises(FitError):
        curves.spread([])


def _betas(pairs):
    return [SimpleNamespace(betas={"beta_125": beta, "slope_25_125": slope}) for beta, slope in pairs]


@pytest.mark.parametrize("reverse", [False, True])
def test_beta_verdict_counts_the_reference_range_at_its_ends(reverse):
    # Both ends of 0.05 to 0.07 per K are inside, the next float past either is not
    low, high = curves.REFERENCE_BETA
    pairs = [(0.031, 0.045), (low, 0.052), (high, 0.066), (math.nextafter(low, 0.0), 0.050),
             (math.nextafter(high, 1.0), 0.071), (0.083, 0.077)]
    pairs = pairs[::-1] if reverse else pairs
    fitted = {("sg13g2_dlhq_1", "slow_1p08V_125C"): _betas(pairs[:3]),
              ("sg13g2_dfrbp_1", "slow_1p08V_125C"): _betas(pairs[3:])}
    assert fit._beta_verdict(fitted) == (
        "Over all 6 fitted states, β at 125 °C lies between 0.0310 and 0.0830 per kelvin, and "
        "2 of them lie within the reference's 0.05 to 0.07; the single-exponential slope from "
        "25 to 125 °C lies between 0.0450 and 0.0770 per kelvin.")


@pytest.mark.parametrize("fitted", [{}, {("sg13g2_dlhq_1", "slow_1p08V_125C"): []}])
def test_beta_verdict_without_a_fitted_state(fitted):
    assert fit._beta_verdict(fitted) == "No state was fitted, so β is not placed against the reference."


# ============================================================================
# Apparent temperature and level offset
# ============================================================================

def _exponential(beta, at_25_pw):
    temps = list(curves.FIT_TEMPS)
    return curves.Curve("spline", temps, [math.log(at_25_pw * PICOWATT) + beta * (temp - 25)
                                          for temp in temps])


def test_apparent_temperature_by_hand_on_two_groups():
    # Hand calculation: with P = P25·exp(β(T - 25)), a shipped value of
    # P25·exp(10β) sits at 35 C and one of P25·exp(20β) at 45 C. Measured at
    # 25 C the log ratios are 10β and 20β, so the median offset is 15β, worth
    # 15 K, and the median apparent temperature is 40 C.
    beta = 0.03
    first = [_exponential(beta, 100.0)]
    second = [_exponential(beta, 50.0), _exponential(beta, 150.0)]
    groups = []
    for name, own, kelvin in (("A", first, 10), ("B", second, 20)):
        measured = curves.group_power(own, 25)
        shipped = measured * math.exp(beta * kelvin)
        apparent, note, side = curves.apparent_temperature(own, shipped, 25)
        assert apparent == pytest.approx(25 + kelvin, abs=1e-6) and note == "" and side == 0
        groups.append(curves.GroupLevel(name, math.log(shipped / measured), apparent,
                                        curves.group_beta(own, 25)))
    level = curves.corner_level("synthetic", groups)
    assert level.median_log == pytest.approx(15 * beta)
    assert level.kelvin == pytest.approx(15.0)
    assert level.apparent_median == pytest.approx(40.0)
    assert level.offset == pytest.approx(math.exp(15 * beta) - 1)


def test_shipped_value_outside_the_range_has_no_apparent_temperature():
    own = [_exponential(0.03, 100.0)]
    top = curves.group_power(own, 125)
    apparent, note, side = curves.apparent_temperature(own, top * 1.01, 125)
    assert apparent is None and "lies above the fit's range" in note and side == 1
    apparent, note, side = curves.apparent_temperature(own, curves.group_power(own, -40) * 0.99, -40)
    assert apparent is None and "lies below the fit's range" in note and side == -1


def test_apparent_temperature_in_the_second_grid_interval():
    # Group mean 100 pW at 25 C with β = 0.03, so a shipped value of
    # 100 pW·exp(0.03 × (-38.5 - 25)) = 14.8823 pW lies at -38.5 C, between the
    # grid points -39 and -38 C.
    own = [_exponential(0.03, 50.0), _exponential(0.03, 150.0)]
    shipped = 100 * PICOWATT * math.exp(0.03 * (-38.5 - 25))
    assert shipped == pytest.approx(14.8823 * PICOWATT, rel=1e-5, abs=0)
    apparent, note, side = curves.apparent_temperature(own, shipped, 25)
    assert apparent == pytest.approx(-38.5, abs=1e-6) and note == "" and side == 0


def test_median_apparent_temperature_beyond_the_range_is_not_a_number():
    groups = [curves.GroupLevel(str(index), 0.01, None, 0.04, "above", 1) for index in range(3)]
    groups.append(curves.GroupLevel("solved", 0.01, 120.0, 0.04))
    level = curves.corner_level("slow", groups)
    assert level.apparent_median == math.inf
    assert level.apparent_quartiles[0] == math.inf or level.apparent_quartiles[0] == 120.0


@pytest.mark.parametrize("values, share, expected", [
    ([1.0, 3.0, 2.0], 0.5, 2.0),
    ([4.0, 1.0, 3.0, 2.0], 0.5, 2.5),
    ([math.inf, 1.0, math.inf], 0.5, math.inf),
    ([-math.inf, 1.0, 2.0], 0.4, 1.0),
    ([-math.inf, 1.0, 2.0], 0.25, -math.inf),        # halfway: the lower rank
    ([-math.inf, -math.inf, 2.0, 3.0], 0.5, -math.inf),
])
def test_rank_quantile_takes_a_rank_beside_an_infinite_one(values, share, expected):
    assert curves.rank_quantile(values, share) == expected


def _groups_with(offsets):
    return [curves.GroupLevel(str(index), math.log1p(offset), 25.0, 0.03)
            for index, offset in enumerate(offsets)]


@pytest.mark.parametrize("offsets, flagged", [
    ([0.0201, 0.0201, 0.0201], True),        # just past 2%, no spread
    ([0.0199, 0.0199, 0.0199], False),       # just inside 2%
    ([-0.0201, -0.0201, -0.0201], True),     # the other sign
])
def test_level_flag_at_two_percent(offsets, flagged):
    assert curves.corner_level("c", _groups_with(offsets)).flagged is flagged


def test_level_flag_against_three_half_ranges():
    # Median ln ratio m against 3 x (Q3 - Q1) / 2, with Q1 and Q3 linear between ranks
    tight = curves.corner_level("c", _groups_with([0.04, 0.05, 0.06, 0.07, 0.08]))
    wide = curves.corner_level("c", _groups_with([0.0, 0.01, 0.06, 0.11, 0.12]))
    first, third = tight.quartiles
    assert abs(tight.median_log) > 3 * (third - first) / 2 and tight.flagged
    first, third = wide.quartiles
    assert abs(wide.median_log) < 3 * (third - first) / 2 and not wide.flagged


# ============================================================================
# Placement of shipped groups
# ============================================================================

@pytest.mark.parametrize("missing", [None, "number", "fit"])
def test_group_without_a_number_or_fit_is_not_placed(monkeypatch, missing):
    corner = SimpleNamespace(name="slow_1p08V_125C", temp=125.0, liberty="test.lib")
    measured = [(100 + 10 * index) * PICOWATT for index in range(6)]
    records = [{"index": state.index, "label": state.label,
                "points": {"125": {"power_w": measured[state.index], "error": None}}}
               for state in make_states()]
    fitted = [SimpleNamespace(index=index, fit=SimpleNamespace(curve=curves.Curve(
        "spline", curves.FIT_TEMPS, [math.log(watts) + 0.03 * (temp - 125)
                                     for temp in curves.FIT_TEMPS])))
        for index, watts in enumerate(measured)]

    # State 0 loses its number or its fit
    if missing == "number":
        records[0]["points"]["125"] = {"power_w": None, "error": "state did not hold"}
    if missing == "fit":
        del fitted[0]

    kit_cell = make_cell(LATCH_WHENS, [0.9 * watts / PICOWATT for watts in measured])
    monkeypatch.setattr(states, "load", lambda context, cell: make_states())
    monkeypatch.setattr(fit.measure, "load_result",
                        lambda context, cell, name: {"states": records})
    monkeypatch.setattr(fit.shipped, "read_cell", lambda path, cell: kit_cell)
    context = SimpleNamespace(cells=["test_latch"])
    groups, notes = fit.corner_groups(context, corner, {("test_latch", corner.name): fitted})

    placed = LATCH_WHENS[1:] if missing else LATCH_WHENS
    assert [group.name for group in groups] == [f"test_latch: {when}" for when in placed]
    assert notes == ([] if missing is None else
                     ["test_latch: !D&!EN&!Q: not placed, no number or fit for D=0 EN=0 Q=0"])
    # Shipped at 0.9 times: ln 0.9 / 0.03 = -3.512 K below 125 C
    assert groups[-1].log_ratio == pytest.approx(math.log(0.9))
    assert groups[-1].apparent == pytest.approx(121.488, abs=1e-3)


# ============================================================================
# Second simulation of β
# ============================================================================

def test_second_method_runs_either_side_of_25_and_125(monkeypatch, tmp_path):
    # ln P = ln P0 + aT + bT², so β = a + 2bT is 0.035 per K at 25 C and 0.055
    # per K at 125 C. The central difference over 1 K and the cubic form are
    # both exact on it.
    def log_power(temp):
        return math.log(10 * PICOWATT) + 0.03 * temp + 1e-4 * temp ** 2

    asked = []

    def measure(job):
        asked.extend(job["temps"])
        points = {f"{temp:g}": {"power_w": math.exp(log_power(temp)), "error": None}
                  for temp in job["temps"]}
        return {"error": None, "states": [{"index": 0, "points": points}]}

    found = SimpleNamespace(states=[SimpleNamespace(index=0)], ports=[])
    monkeypatch.setattr(states, "load", lambda context, cell: found)
    monkeypatch.setattr(session, "measure", measure)
    monkeypatch.setattr(session, "ngspice_version", lambda: "test")
    monkeypatch.setattr(kit, "kit_version", lambda root: "test")
    corner = "slow_1p08V_125C"
    context = SimpleNamespace(corners={corner: None}, corner_names=[corner],
                              cells=["sg13g2_dfrbp_1"], root=tmp_path, build=tmp_path,
                              netlist=lambda cell: tmp_path / f"{cell}.cir")
    curve = curves.Curve("cubic", curves.FIT_TEMPS, [log_power(temp) for temp in curves.FIT_TEMPS])
    item = SimpleNamespace(index=0, label="S0", fit=SimpleNamespace(curve=curve))

    rows = fit.second_method(context, {("sg13g2_dfrbp_1", corner): [item]})
    assert asked == [24.5, 25.5, 124.5, 125.5]
    assert [row["temp"] for row in rows] == [25.0, 125.0]
    for row, beta in zip(rows, (0.035, 0.055)):
        assert row["difference"] == pytest.approx(beta, rel=1e-9)
        assert row["fit"] == pytest.approx(beta, rel=1e-6)
        assert abs(row["apart"]) < 1e-6


@pytest.mark.spice
def test_beta_agrees_with_a_finite_difference(kit_root, ngspice, slow_corner, cell_states, tmp_path):
    found, path = cell_states("sg13g2_dfrbp_1")
    state = found.states[0]
    assert state.inputs == {"CLK": 0, "D": 0, "RESET_B": 0}
    temps = list(curves.FIT_TEMPS) + [24.5, 25.5, 124.5, 125.5]
    result = session.measure(dict(
        root=str(kit_root), build=str(tmp_path), cell_states=found, corner=slow_corner,
        netlist=str(path), ports=found.ports, kit_version=kit.kit_version(kit_root), temps=temps,
        ngspice="test", states=[state], use_cache=False))
    record = result["states"][0]
    state_fit = curves.fit_state(curves.fit_points(record, "reset"), "reset")
    for temp in (25, 125):
        above = record["points"][f"{temp + 0.5:g}"]["power_w"]
        below = record["points"][f"{temp - 0.5:g}"]["power_w"]
        difference = math.log(above) - math.log(below)
        assert state_fit.curve.beta(temp) == pytest.approx(difference, rel=0.05)
        # Tight enough to catch a factor of 2 or a slope taken from the wrong side
        assert not 0.5 * difference == pytest.approx(state_fit.curve.beta(temp), rel=0.05)
    assert state_fit.curve.beta(125) > state_fit.curve.beta(25)


# ============================================================================
# Stage records and the --at table
# ============================================================================

def test_at_table_flags_only_outside_the_range():
    items, _ = fit.fit_cell(_result())
    table = {("sg13g2_dfrbp_1", "slow_1p08V_125C"): items}
    inside = fit.at_table(table, 125)
    outside = fit.at_table(table, 140)
    assert "extrapolated" not in inside
    assert "Fitted leakage at 140 C (extrapolated: outside -40 to 125 C)" in outside
    assert outside.splitlines()[1].rstrip().endswith("extrapolated")
    assert f"{items[0].fit.curve.power(125) / PICOWATT:12.4f} pW" in inside


def test_saved_fit_reads_back_as_the_same_curve(tmp_path):
    items, _ = fit.fit_cell(_result())
    context = SimpleNamespace(path=lambda *parts: tmp_path.joinpath(*parts))
    fit.save(context, "sg13g2_dfrbp_1", "slow_1p08V_125C", items)
    curves_back = fit.load(context, "sg13g2_dfrbp_1", "slow_1p08V_125C")
    for temp in (-55, 10, 85, 150):
        assert curves_back[0].power(temp) == items[0].fit.curve.power(temp)


def test_garbled_fit_record_fails(tmp_path):
    context = SimpleNamespace(path=lambda *parts: tmp_path.joinpath(*parts))
    path = tmp_path / "fit" / "sg13g2_dfrbp_1__slow_1p08V_125C.json"
    path.parent.mkdir()
    path.write_text('{"cell": "sg13g2_dfrbp_1", "fit_temps": [0, 25], "states": []}')
    with pytest.raises(FitError, match="has temperatures"):
        fit.load(context, "sg13g2_dfrbp_1", "slow_1p08V_125C")
    path.write_text('{"cell": "sg13g2_dfrbp_1"')
    with pytest.raises(Exception, match="cannot be read"):
        fit.load(context, "sg13g2_dfrbp_1", "slow_1p08V_125C")


def test_scalar_and_array_paths_of_the_spline_agree():
    curve = curves.Curve("spline", list(RESET_PW), [math.log(value) for value in RESET_PW.values()])
    temps = numpy.array([-60.0, -40.0, -12.3, 25.0, 87.5, 124.99, 125.0, 160.0])
    array = curve.log_power(temps)
    for temp, value in zip(temps, array):
        assert curve.log_power(float(temp)) == pytest.approx(value, abs=1e-12)


# ============================================================================
# Worst extrapolated error per corner
# ============================================================================

def _outside(label, errors):
    rows = [curves.Comparison(temp, 100e-12 * (1 + error), 100e-12)
            for temp, error in zip(curves.EXTRAPOLATED_TEMPS, errors)]
    return SimpleNamespace(cell="sg13g2_dfrbp_1", corner="fast_1p65V_m40C", label=label,
                           outside=rows)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_extrapolated_in_both_orders(reverse):
    items = [_outside("A", [-0.020, 0.010, 0.031]), _outside("B", [0.015, -0.012, 0.030])]
    found = fit.worst_extrapolated(list(reversed(items)) if reverse else items)
    picked = {temp: (item.label, row.relative) for temp, (item, row) in found.items()}
    assert picked[-55.0] == ("A", pytest.approx(-0.020))
    assert picked[140.0] == ("B", pytest.approx(-0.012))
    assert picked[150.0] == ("A", pytest.approx(0.031))


def test_worst_extrapolated_of_no_state_is_none():
    assert fit.worst_extrapolated([]) == {temp: None for temp in curves.EXTRAPOLATED_TEMPS}


def test_state_without_a_number_at_140_fails_the_pick():
    items = [_outside("A", [0.01, 0.02, 0.03]), _outside("B", [0.0, 0.0, 0.0])]
    items[1].outside[1] = curves.Comparison(140.0, 1e-10, None, "no record at 140 C")
    with pytest.raises(FitError, match="sg13g2_dfrbp_1 fast_1p65V_m40C B 140 C: no direct run "
                                       r"to compare \(no record at 140 C\)"):
        fit.worst_extrapolated(items)
    del items[1].outside[1]
    with pytest.raises(FitError, match=r"B 140 C: no direct run to compare \(not compared\)"):
        fit.worst_extrapolated(items)


def test_extrapolated_table_of_a_measured_state():
    items, _ = fit.fit_cell(_result())
    with pytest.raises(FitError, match="-55 C: no direct run"):
        fit.worst_extrapolated(items)
    result = _result()
    result["states"][0]["points"].update(
        {f"{temp:g}": {"power_w": value * PICOWATT, "error": None}
         for temp, value in ((-55, 20.0), (140, 4000.0), (150, 6000.0))})
    items, _ = fit.fit_cell(result)
    found = fit.worst_extrapolated(items)
    curve = items[0].fit.curve
    assert found[140.0][1].relative == pytest.approx(curve.power(140) / (4000 * PICOWATT) - 1)


def test_extension_table_by_corner():
    items = [_outside("A", [-0.020, 0.010, 0.031]), _outside("B", [0.015, -0.012, 0.030])]
    context = SimpleNamespace(corner_names=["fast_1p65V_m40C", "slow_1p08V_125C",
                                            "typ_1p20V_25C", "typ_1p50V_25C"])
    extension = {"fast_1p65V_m40C": fit.worst_extrapolated(items),
                 "slow_1p08V_125C": "B 140 C: no direct run to compare",
                 "typ_1p50V_25C": fit.worst_extrapolated([])}
    lines = fit._extension_table(context, extension)
    assert lines[0] == ("| corner | -55 °C (extrapolated) | 140 °C (extrapolated) "
                        "| 150 °C (extrapolated) |")
    assert lines[1] == "|---|---|---|---|"
    assert lines[2] == ("| fast_1p65V_m40C | -2.00% (sg13g2_dfrbp_1 A) | -1.20% (sg13g2_dfrbp_1 B) "
                        "| +3.10% (sg13g2_dfrbp_1 A) |")
    assert lines[3] == "| slow_1p08V_125C |" + " FAIL: B 140 C: no direct run to compare |" * 3
    assert lines[4] == "| typ_1p20V_25C |" + " FAIL: not compared |" * 3
    assert lines[5] == "| typ_1p50V_25C |" + " n/a (no fitted state) |" * 3
