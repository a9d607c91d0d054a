# ----------------------------------------------------------------------------
# test_session.py    Leakage session: errors, order, hold and parsing
# ----------------------------------------------------------------------------

import json
import math
import re
from pathlib import Path

import jinja2
import pytest

from cutoff_leakage_audit import kit, session

pytestmark = pytest.mark.spice

CASES = Path(__file__).parent / "cases"


def _job(kit_root, corner, found, path, build, **extra):
    job = dict(root=str(kit_root), build=str(build), cell_states=found, corner=corner,
               netlist=str(path), ports=found.ports, kit_version=kit.kit_version(kit_root),
               temps=[125], ngspice="test", use_cache=False)
    job.update(extra)
    return job


def test_transient_op_fallback_is_an_error(kit_root, ngspice, slow_corner, cell_states, tmp_path):
    # Newton, gmin and source stepping all disabled: ngspice falls back to a
    # transient operating point and still reports success.
    found, path = cell_states("sg13g2_dlhq_1")
    job = _job(kit_root, slow_corner, found, path, tmp_path, states=found.states[:2],
               options="noopiter gminsteps=0 srcsteps=0 itl1=1")
    result = session.measure(job)
    for record in result["states"]:
        point = record["points"]["125"]
        assert point["power_w"] is None
        assert "Transient op" in point["error"]
    assert session.has_error(result)
    assert not list((tmp_path / "cache").glob("*.json")), "an error must never be cached"


@pytest.mark.xfail(strict=True, reason="listed miss: at -40 C the state alone and in the session "
                   "differ by one count in the sixth printed digit (power 4.6e-6 apart, VDD "
                   "power 5.7e-6), over the 1e-6 asked; at 125 C they are equal")
def test_state_alone_equals_state_in_session(kit_root, ngspice, slow_corner, cell_states, tmp_path):
    found, path = cell_states("sg13g2_dfrbp_1")
    target = found.states[8]
    whole = session.measure(_job(kit_root, slow_corner, found, path, tmp_path / "whole",
                                 temps=[-40, 125]))
    alone = session.measure(_job(kit_root, slow_corner, found, path, tmp_path / "alone",
                                 temps=[-40, 125], states=[target]))
    inside = next(record for record in whole["states"] if record["index"] == target.index)
    for temp in ("-40", "125"):
        first = inside["points"][temp]
        second = alone["states"][0]["points"][temp]
        assert first["held"] and second["held"]
        assert second["power_w"] == pytest.approx(first["power_w"], rel=1e-6, abs=0)
        assert second["power_vdd_w"] == pytest.approx(first["power_vdd_w"], rel=1e-6, abs=0)


def test_operating_point_agrees_with_long_hold(kit_root, ngspice, slow_corner, cell_states, tmp_path):
    # Second simulation: a 100 us hold at 125 C settles, and must end where
    # the operating point from the transient's final voltages does.
    found, path = cell_states("sg13g2_dfrbp_1")
    state = next(item for item in found.states
                 if item.inputs == {"CLK": 0, "D": 1, "RESET_B": 1} and item.outputs["Q"] == 1)
    result = session.measure(_job(kit_root, slow_corner, found, path, tmp_path / "op",
                                  states=[state]))
    op_power = result["states"][0]["points"]["125"]["power_vdd_w"]

    template = jinja2.Template((CASES / "hold.sp").read_text(), undefined=jinja2.StrictUndefined,
                               trim_blocks=True, lstrip_blocks=True)
    deck = template.render(cell=found.cell, corner=slow_corner, temp=125, inputs=found.inputs,
                           steps=len(state.sequence), sequence=state.sequence, ports=found.ports,
                           hold_us=100)
    code, text, _ = session.run_ngspice(deck, tmp_path / "hold", kit_root, {"cell.sp": path})
    assert code == 0, text[-2000:]
    values = dict(re.findall(r"^(ivdd_\w+)\s*=\s*(\S+)", text, re.M))
    end, late = float(values["ivdd_end"]), float(values["ivdd_late"])
    assert end == pytest.approx(late, rel=1e-3), "the hold has not settled"
    hold_power = -slow_corner.vdd * end
    assert op_power == pytest.approx(hold_power, rel=0.01)


def test_every_state_holds_at_every_temperature(kit_root, ngspice, slow_corner, cell_states, tmp_path):
    found, path = cell_states("sg13g2_dlhq_1")
    result = session.measure(_job(kit_root, slow_corner, found, path, tmp_path,
                                  temps=session.ALL_TEMPS))
    assert not session.has_error(result)
    assert len(result["states"]) == 6
    for record in result["states"]:
        assert len(record["points"]) == 17
        powers = [record["points"][f"{temp:g}"]["power_w"] for temp in (-40, 25, 125)]
        assert powers[0] < powers[1] < powers[2]
    assert list((tmp_path / "cache").glob("*.json"))


def test_cache_key_is_the_deck(kit_root, slow_corner, cell_states):
    found, path = cell_states("sg13g2_dlhq_1")
    text = path.read_text()
    first = session.leakage_deck(found, slow_corner, found.ports, text, "kit A")
    again = session.leakage_deck(found, slow_corner, found.ports, text, "kit A")
    other = session.leakage_deck(found, slow_corner, found.ports, text + "* changed\n", "kit A")
    assert session.deck_key(first) == session.deck_key(again)
    assert session.deck_key(first) != session.deck_key(other)
    assert first.splitlines()[0].startswith("* cla leakage sg13g2_dlhq_1 slow_1p08V_125C kit=kit A")


# ============================================================================
# Output parsing, no simulation
# ============================================================================

def _printout(qint, qint_b, q, current="-1.0e-09", extra=""):
    return (f"@@ state 0 tran\nNo. of Data Rows : 161\n@@ state 0 temp 125\n{extra}"
            f"i(vvdd) = {current}\ni(vd) = 1.0e-12\ni(vgate) = -2.0e-12\n"
            f"v(xdut.qint) = {qint}\nv(xdut.qint_b) = {qint_b}\nv(q) = {q}\n@@ end\n")


def _parse(cell_states, slow_corner, text):
    found, _ = cell_states("sg13g2_dlhq_1")
    state = next(item for item in found.states
                 if item.inputs == {"D": 0, "GATE": 1})
    state_zero = type(state)(**{**state.__dict__, "index": 0})
    return session.parse_leakage(text, found, slow_corner, [125], [state_zero])[0]["points"]["125"]


def test_power_from_all_sources(cell_states, slow_corner):
    # D=0, GATE=1: only VDD and GATE deliver power
    point = _parse(cell_states, slow_corner, _printout(0.0, 1.08, 0.0))
    assert point["power_vdd_w"] == pytest.approx(1.08e-9)
    assert point["power_w"] == pytest.approx(1.08e-9 + 1.08 * 2.0e-12, rel=1e-12, abs=0)
    assert point["held"]


def test_held_limit_just_past_ten_percent(cell_states, slow_corner):
    inside = _parse(cell_states, slow_corner, _printout(0.107, 1.08, 0.0))
    outside = _parse(cell_states, slow_corner, _printout(0.109, 1.08, 0.0))
    assert inside["held"] and inside["error"] is None
    assert not outside["held"] and "did not hold" in outside["error"]
    low_one = _parse(cell_states, slow_corner, _printout(0.0, 1.08 - 0.109, 0.0))
    assert not low_one["held"]


def test_held_limit_exactly_at_ten_percent(cell_states, slow_corner):
    # qint printed exactly 10% of VDD above its low rail has held; the next float up has not
    limit = session.HELD_FRACTION * slow_corner.vdd
    at = _parse(cell_states, slow_corner, _printout(limit, slow_corner.vdd, 0.0))
    past = _parse(cell_states, slow_corner, _printout(math.nextafter(limit, 1.0), slow_corner.vdd, 0.0))
    assert at["held"] and at["error"] is None
    assert at["voltages"]["qint"] == limit
    assert not past["held"] and past["error"].startswith("state did not hold: qint=")


def test_missing_print_is_an_error(cell_states, slow_corner):
    text = _printout(0.0, 1.08, 0.0).replace("v(q) = 0.0\n", "")
    point = _parse(cell_states, slow_corner, text)
    assert point["power_w"] is None and "missing print" in point["error"]


def test_error_line_voids_the_point(cell_states, slow_corner):
    text = _printout(0.0, 1.08, 0.0, extra="doAnalyses: TRAN:  Timestep too small\n")
    point = _parse(cell_states, slow_corner, text)
    assert point["power_w"] is None and "Timestep too small" in point["error"]


def test_session_cut_short_is_an_error(cell_states, slow_corner):
    text = "@@ state 0 tran\nNo. of Data Rows : 161\n"
    point = _parse(cell_states, slow_corner, text)
    assert point["power_w"] is None and "ended early" in point["error"]


def test_error_before_the_first_state_voids_every_point(cell_states, slow_corner):
    text = "Error: could not find model sg13_lv_nmos\n" + _printout(0.0, 1.08, 0.0)
    point = _parse(cell_states, slow_corner, text)
    assert point["power_w"] is None and "before the first state" in point["error"]


def test_note_in_set_up_belongs_to_its_own_state(cell_states, slow_corner):
    # State 1's reset and transient fall back to a transient operating point
    # after state 0's last print: state 0 keeps its number, state 1 does not.
    found, _ = cell_states("sg13g2_dlhq_1")
    first = next(item for item in found.states if item.inputs == {"D": 0, "GATE": 1})
    second = next(item for item in found.states if item.inputs == {"D": 1, "GATE": 1})
    first = type(first)(**{**first.__dict__, "index": 0})
    second = type(second)(**{**second.__dict__, "index": 1})
    text = (_printout(0.0, 1.08, 0.0).replace("@@ end\n", "")
            + "@@ state 1 tran\nNote: Transient op started\n"
            + "Note: Transient op finished successfully\n@@ state 1 temp 125\n"
            + "i(vvdd) = -1.0e-09\ni(vd) = 1.0e-12\ni(vgate) = -2.0e-12\n"
            + "v(xdut.qint) = 1.08\nv(xdut.qint_b) = 0.0\nv(q) = 1.08\n@@ end\n")
    records = session.parse_leakage(text, found, slow_corner, [125], [first, second])
    assert records[0]["points"]["125"]["error"] is None
    assert "Transient op" in records[1]["points"]["125"]["error"]


def test_cache_names_the_record_format(tmp_path):
    deck = "* deck\n.end\n"
    result = {"value": 1, "deck_sha256": session.deck_key(deck)}
    session.store(tmp_path, deck, result, "record A")
    assert session.cached(tmp_path, deck, "record A") == {**result, "record": "record A"}
    assert session.cached(tmp_path, deck, "record B") is None
    assert session.cached(tmp_path, deck + "* other\n", "record A") is None


# ============================================================================
# Damaged cache records
# ============================================================================

def _cut_short(path):
    path.write_text(path.read_text()[:300])


def _not_json(path):
    path.write_bytes(b"\x00\x01 this is no record\n")


def _other_format(path):
    data = json.loads(path.read_text())
    data["record"] = "leakage record 0"
    path.write_text(json.dumps(data))


def _field_missing(path):
    data = json.loads(path.read_text())
    del data["states"][0]["points"]["125"]["power_w"]
    path.write_text(json.dumps(data))


def _cached_job(kit_root, slow_corner, cell_states, build):
    found, path = cell_states("sg13g2_dlhq_1")
    return _job(kit_root, slow_corner, found, path, build, states=found.states[:1],
                use_cache=True)


def test_sound_record_is_read_from_the_cache(kit_root, ngspice, slow_corner, cell_states,
                                             tmp_path):
    job = _cached_job(kit_root, slow_corner, cell_states, tmp_path)
    first = session.measure(job)
    again = session.measure(job)
    assert not first["cached"] and again["cached"]
    assert again["states"] == first["states"]


@pytest.mark.parametrize("damage", [_cut_short, _not_json, _other_format, _field_missing])
def test_damaged_record_is_simulated_again(kit_root, ngspice, slow_corner, cell_states, tmp_path,
                                           capsys, damage):
    job = _cached_job(kit_root, slow_corner, cell_states, tmp_path)
    first = session.measure(job)
    records = list((tmp_path / "cache").glob("*.json"))
    assert len(records) == 1
    damage(records[0])
    capsys.readouterr()

    again = session.measure(job)
    lines = [line for line in capsys.readouterr().err.splitlines() if "cache:" in line]
    assert len(lines) == 1 and str(records[0]) in lines[0] and "simulating again" in lines[0]
    assert not again["cached"]
    assert again["states"] == first["states"]

    # Rewritten, and sound once more
    third = session.measure(job)
    assert third["cached"] and third["states"] == first["states"]


def test_field_check_names_the_field():
    spec = {"states": [{"index": int, "points": {"*": {"power_w": session.NUMBER}}}]}
    session.check_fields({"states": [{"index": 0, "points": {"125": {"power_w": 1e-9}}}]}, spec)
    bad = [
        ({"states": [{"index": 0, "points": {"125": {}}}]}, "record.states[0].points.125 lacks 'power_w'"),
        ({"states": [{"index": 0, "points": {"125": {"power_w": True}}}]}, "is bool"),
        ({"states": [{"index": "0", "points": {}}]}, "record.states[0].index is str"),
        ({"states": {"index": 0}}, "record.states is not a list"),
        ([], "record is not a mapping"),
    ]
    for data, text in bad:
        with pytest.raises(ValueError, match=re.escape(text)):
            session.check_fields(data, spec)


# ============================================================================
# Pipe sessions
# ============================================================================

DIVIDER = """* divider
.param top=1
V1 a 0 {top}
R1 a b 1k
R2 b 0 3k
.end
"""


def test_pipe_answers_each_batch_up_to_its_marker(kit_root, ngspice, tmp_path):
    with session.Pipe(DIVIDER, tmp_path / "pipe", kit_root) as pipe:
        first = pipe.send(["op", "print v(b)"])
        second = pipe.send(["alterparam top=2", "reset", "op", "print v(b)"])
        code, cpu = pipe.close()
    values = [float(line.split("=")[1]) for answer in (first, second) for line in answer
              if line.startswith("v(b) =")]
    # Hand values: 3/4 of the top voltage
    assert values == pytest.approx([0.75, 1.5])
    assert code == 0 and cpu >= 0
    assert "echo @@ done 2" in (tmp_path / "pipe" / "deck.log").read_text()


def test_pipe_that_ended_is_an_error(kit_root, ngspice, tmp_path):
    with session.Pipe(DIVIDER, tmp_path / "pipe", kit_root) as pipe:
        with pytest.raises(session.SessionError, match="ended"):
            pipe.send(["quit"])


def test_backward_pwl_warning_voids_the_runs():
    # ngspice 45 loads a PWL source whose times go backwards with this warning alone
    warning = "Warning : voltage source v1 has non-increasing PWL time points."
    assert session.ERROR_LINE.search(warning)
    assert not session.ERROR_LINE.search("Circuit: pwl backwards")
    text = "\n".join([warning, "@@ run 0", "d_q = 1.0e-10", "@@ done"])
    found = session.first_error(text)
    assert found and "non-increasing" in found
