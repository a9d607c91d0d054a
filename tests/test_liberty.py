# ----------------------------------------------------------------------------
# test_liberty.py    Liberty writer and its read-back check
# ----------------------------------------------------------------------------

import dataclasses

import pytest

from cutoff_leakage_audit import check, context, kit, liberty, shipped


def _powers(found):
    # Distinct made-up values, one per state
    return {state.index: (1000 + 37 * state.index) * 1e-12 for state in found.states}


def _model(found, kit_root, corner, powers):
    kit_cell = shipped.read_cell(corner.liberty, found.cell)
    return liberty.CellModel(
        name=found.cell, area=kit.cell_area(kit_root, found.cell), inputs=found.inputs,
        outputs=found.outputs, storage=kit_cell.storage,
        functions={pin: kit_cell.pins[pin].function.text for pin in found.outputs},
        groups=liberty.leakage_groups(found, powers),
        capacitance={pin: {"capacitance": 2e-15, "rise": 2.1e-15, "fall": 1.9e-15}
                     for pin in found.inputs})


@pytest.fixture
def written(kit_root, slow_corner, cell_states, tmp_path):
    found, _ = cell_states("sg13g2_dfrbp_1")
    powers = _powers(found)
    header = kit.read_header(slow_corner.liberty)
    path = liberty.write_library(tmp_path / "out.lib", slow_corner, header,
                                 [_model(found, kit_root, slow_corner, powers)], "test")
    return path, found, powers


def test_written_file_reads_back(written):
    path, found, powers = written
    assert liberty.check_cell(path, found, powers) == []
    cell = shipped.read_cell(path, "sg13g2_dfrbp_1")
    assert len(cell.groups) == 12
    assert cell.cell_leakage_power == pytest.approx(sum(powers.values()) / 12 / 1e-12, rel=1e-6)
    assert cell.storage.kind == "ff"
    assert cell.pins["D"].capacitance == pytest.approx(0.002)
    assert cell.leakage_power_unit == "1pW"


def test_header_follows_the_kit(written, slow_corner):
    path, _, _ = written
    ours = kit.read_header(path)
    theirs = kit.read_header(slow_corner.liberty)
    for key in ("operating_conditions", "nom_voltage", "nom_temperature", "time_unit",
                "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                "input_threshold_pct_rise", "capacitive_load_unit"):
        assert ours[key] == theirs[key]


def test_canonical_when_string():
    assert liberty.when_string({"CLK": 1, "D": 0, "Q": 1}, ["CLK", "D"], ["Q"]) == "CLK&!D&Q"


def test_swapped_stored_q_is_caught(written):
    path, found, powers = written
    text = path.read_text()
    old = 'when : "CLK&D&RESET_B&Q&!Q_N";'
    assert old in text
    path.write_text(text.replace(old, 'when : "CLK&D&RESET_B&!Q&!Q_N";'))
    problems = liberty.check_cell(path, found, powers)
    assert any("CLK=1 D=1 RESET_B=1 Q=1 Q_N=0 is matched by no when string" in line
               for line in problems)


def test_overlapping_strings_are_caught(written):
    path, found, powers = written
    text = path.read_text()
    path.write_text(text.replace('when : "CLK&D&RESET_B&Q&!Q_N";', 'when : "CLK&D&RESET_B";'))
    problems = liberty.check_cell(path, found, powers)
    assert any("is matched by 2 when strings" in line for line in problems)


def test_value_off_by_a_unit_is_caught(written):
    path, found, powers = written
    path.write_text(path.read_text().replace('leakage_power_unit : "1pW";',
                                             'leakage_power_unit : "1nW";'))
    problems = liberty.check_cell(path, found, powers)
    assert len([line for line in problems if "its states measure" in line]) == 12


def test_value_just_past_tolerance(written):
    path, found, powers = written
    shifted = dict(powers)
    first = found.states[0].index
    shifted[first] = powers[first] * (1 + 2 * liberty.VALUE_TOLERANCE)
    assert len(liberty.check_cell(path, found, shifted)) == 1
    shifted[first] = powers[first] * (1 + 0.5 * liberty.VALUE_TOLERANCE)
    assert liberty.check_cell(path, found, shifted) == []


def test_state_without_number_stops_the_writer(cell_states):
    found, _ = cell_states("sg13g2_dlhq_1")
    powers = _powers(found)
    powers[found.states[2].index] = None
    with pytest.raises(liberty.WriterError, match="no measured leakage"):
        liberty.leakage_groups(found, powers)


def test_pin_without_capacitance_stops_the_writer(kit_root, slow_corner, cell_states, tmp_path):
    found, _ = cell_states("sg13g2_dlhq_1")
    model = _model(found, kit_root, slow_corner, _powers(found))
    del model.capacitance["GATE"]
    with pytest.raises(liberty.WriterError, match="GATE has no measured capacitance"):
        liberty.write_library(tmp_path / "x.lib", slow_corner,
                              kit.read_header(slow_corner.liberty), [model], "test")


def test_truncated_written_file_fails(written):
    path, found, powers = written
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(shipped.LibertyError):
        liberty.check_cell(path, found, powers)


# The kit's dont_use
def _withheld(kit_root, corner, cell_states, path):
    models = []
    for cell in ("sg13g2_sdfbbp_1", "sg13g2_dfrbp_1"):
        found, _ = cell_states(cell)
        models.append(_model(found, kit_root, corner, _powers(found)))
    liberty.write_library(path, corner, kit.read_header(corner.liberty), models, "test")
    return {cell: shipped.read_cell(path, cell).dont_use for cell in ("sg13g2_sdfbbp_1",
                                                                      "sg13g2_dfrbp_1")}


def test_kit_dont_use_is_written_and_reads_back(kit_root, slow_corner, cell_states, tmp_path):
    path = tmp_path / "withheld.lib"
    written = _withheld(kit_root, slow_corner, cell_states, path)
    assert written == {"sg13g2_sdfbbp_1": True, "sg13g2_dfrbp_1": False}
    for cell, flag in written.items():
        assert shipped.read_cell(slow_corner.liberty, cell).dont_use is flag
    group = shipped.read_library(path).get_group("cell", "sg13g2_dfrbp_1")
    assert group["dont_use"] is None
    found, _ = cell_states("sg13g2_sdfbbp_1")
    assert liberty.check_cell(path, found, _powers(found)) == []


def test_dont_use_follows_the_kit_file(kit_root, slow_corner, cell_states, tmp_path):
    # A copy of the kit's Liberty with the attribute moved from sdfbbp_1 to dfrbp_1
    text = slow_corner.liberty.read_text()
    start = text.index("  cell (sg13g2_sdfbbp_1) {")
    end = text.index("  cell (", start + 1)
    assert text[start:end].count("    dont_use : true;\n") == 1
    text = text[:start] + text[start:end].replace("    dont_use : true;\n", "") + text[end:]
    head = "  cell (sg13g2_dfrbp_1) {\n"
    assert text.count(head) == 1
    text = text.replace(head, head + "    dont_use : true;\n")
    copy = tmp_path / slow_corner.liberty.name
    copy.write_text(text)
    corner = dataclasses.replace(slow_corner, liberty=copy)
    written = _withheld(kit_root, corner, cell_states, tmp_path / "moved.lib")
    assert written == {"sg13g2_sdfbbp_1": False, "sg13g2_dfrbp_1": True}

    # Read back against the kit's own file, both cells differ, each in its own sense
    problems = [line for cell in written
                for line in liberty.dont_use_problems(tmp_path / "moved.lib", cell,
                                                      slow_corner.liberty)]
    assert problems == [
        "sg13g2_sdfbbp_1: dont_use is missing, and the kit's "
        f"{slow_corner.liberty.name} has it",
        f"sg13g2_dfrbp_1: dont_use is written, and the kit's {slow_corner.liberty.name} has none"]
    assert [liberty.dont_use_problems(tmp_path / "moved.lib", cell, copy) for cell in written] \
        == [[], []]


# Timing groups
TEMPLATE = {"name": "TIMING_DELAY_7x7ds1", "variables": ["input_net_transition",
                                                         "total_output_net_capacitance"],
            "index_1": [0.0186, 0.0966], "index_2": [0.001, 0.0234]}


def _arc(value=0.7330):
    return {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
            "timing_sense": "non_unate", "template": TEMPLATE["name"], "when": None,
            "sdf_cond": None,
            "tables": {kind: {"index_1": [0.0186, 0.0966, 2.5074], "index_2": [0.001, 0.0234],
                              "values": [[value, 0.80], [0.75, 0.82], [1.9, 2.1]]}
                       for kind in ("cell_rise", "rise_transition")}}


def _timed(kit_root, slow_corner, cell_states, tmp_path, arcs):
    found, _ = cell_states("sg13g2_dfrbp_1")
    powers = _powers(found)
    model = _model(found, kit_root, slow_corner, powers)
    model.timing, model.max_capacitance = arcs, {"Q": 0.0234}
    path = liberty.write_library(tmp_path / "timed.lib", slow_corner,
                                 kit.read_header(slow_corner.liberty), [model], "test", [TEMPLATE])
    return path, found, powers


def test_timing_tables_read_back(kit_root, slow_corner, cell_states, tmp_path):
    path, found, powers = _timed(kit_root, slow_corner, cell_states, tmp_path, [_arc()])
    assert liberty.check_cell(path, found, powers, arcs=[_arc()]) == []
    text = path.read_text()
    assert "max_capacitance : 0.0234;" in text and "lu_table_template (TIMING_DELAY_7x7ds1)" in text


def test_read_back_finds_a_changed_table_value(kit_root, slow_corner, cell_states, tmp_path):
    path, found, powers = _timed(kit_root, slow_corner, cell_states, tmp_path, [_arc(0.7330)])
    problems = liberty.check_cell(path, found, powers, arcs=[_arc(0.7331)])
    assert problems == ["sg13g2_dfrbp_1: CLK->Q rising_edge cell_rise values differs from the "
                        "characterised table", "sg13g2_dfrbp_1: CLK->Q rising_edge "
                        "rise_transition values differs from the characterised table"]
    missing = liberty.check_cell(path, found, powers, arcs=[])
    assert missing == [f"sg13g2_dfrbp_1: timing ('Q', 'CLK', 'rising_edge', '') is written but "
                       "was not characterised"]


# Constraint and internal power groups
MPW = {"name": "mpw_CONSTRAINT_4x4", "variables": ["constrained_pin_transition"],
       "indices": [[0.0186, 0.51636, 1.263, 2.5074]]}
PASSIVE = {"name": "passive_POWER_7x1ds1", "variables": ["input_transition_time"],
           "indices": [[0.0186, 0.0966]]}


def _checks(pulse=0.1714):
    setup = {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
             "template": "CONSTRAINT_4x4", "when": None, "sdf_cond": None,
             "tables": {"rise_constraint": {"index_1": [0.0186, 0.51636], "index_2": [0.0186, 0.3],
                                            "values": [[0.2179, 0.137], [0.41, -0.012]]}}}
    width = {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width",
             "template": MPW["name"], "when": None, "sdf_cond": None,
             "tables": {"fall_constraint": {"index_1": [0.0186, 0.51636, 1.263],
                                            "index_2": None, "values": [pulse, 0.40, 0.63]}}}
    return [setup, width]


def _energy(value=0.0089):
    return [{"pin": "CLK", "when": "D&RESET_B&Q&!Q_N", "template": PASSIVE["name"],
             "tables": {"rise_power": {"index_1": [0.0186, 0.0966], "values": [value, 0.0085]}}},
            {"pin": "Q", "related_pin": "CLK", "when": None, "template": "POWER_7x7ds1",
             "tables": {"fall_power": {"index_1": [0.0186, 0.0966], "index_2": [0.001, 0.0234],
                                       "values": [[0.0102, 0.0110], [0.0104, -0.0003]]}}}]


def _constrained(kit_root, slow_corner, cell_states, tmp_path, checks, energy):
    found, _ = cell_states("sg13g2_dfrbp_1")
    powers = _powers(found)
    model = _model(found, kit_root, slow_corner, powers)
    model.constraints, model.power = checks, energy
    header = kit.read_header(slow_corner.liberty)
    path = liberty.write_library(tmp_path / "constrained.lib", slow_corner, header, [model],
                                 "test", [MPW], [PASSIVE])
    return path, found, powers


def test_constraint_and_power_groups_read_back(kit_root, slow_corner, cell_states, tmp_path):
    path, found, powers = _constrained(kit_root, slow_corner, cell_states, tmp_path, _checks(),
                                       _energy())
    assert liberty.check_cell(path, found, powers, arcs=_checks(), energy=_energy()) == []
    text = path.read_text()
    assert "power_lut_template (passive_POWER_7x1ds1)" in text
    assert "lu_table_template (mpw_CONSTRAINT_4x4)" in text and "timing_sense" not in text


def test_read_back_finds_changed_constraint_and_energy(kit_root, slow_corner, cell_states,
                                                       tmp_path):
    path, found, powers = _constrained(kit_root, slow_corner, cell_states, tmp_path, _checks(),
                                       _energy())
    problems = liberty.check_cell(path, found, powers, arcs=_checks(0.1716),
                                  energy=_energy(0.0091))
    assert problems == [
        "sg13g2_dfrbp_1: CLK->CLK min_pulse_width fall_constraint values differs from the "
        "characterised table",
        "sg13g2_dfrbp_1: internal_power ('CLK', '', 'D&RESET_B&Q&!Q_N') rise_power values "
        "differs from the characterised table"]
    missing = liberty.check_cell(path, found, powers, arcs=_checks(), energy=_energy()[:1])
    assert missing == ["sg13g2_dfrbp_1: internal_power ('Q', 'CLK', '') is written but was not "
                       "characterised"]


def test_timing_group_written_twice_is_caught(kit_root, slow_corner, cell_states, tmp_path):
    path, found, powers = _timed(kit_root, slow_corner, cell_states, tmp_path, [_arc(), _arc()])
    problems = liberty.check_cell(path, found, powers, arcs=[_arc()])
    assert problems == ["sg13g2_dfrbp_1: timing ('Q', 'CLK', 'rising_edge', '') is written twice"]


# Read-back stage
SLOW = "slow_1p08V_125C"


def test_read_back_failure_lists_every_problem(kit_root, tmp_path, monkeypatch):
    run_context = context.Context(tmp_path, cells=["sg13g2_dlhq_1"], corners=[SLOW])
    monkeypatch.setattr(check, "check_library",
                        lambda *args, **kwargs: ["first problem", "second problem"])
    with pytest.raises(context.StageError) as failure:
        check.run(run_context)
    assert str(failure.value) == ("written library does not read back as measured:\n"
                                  "  first problem\n  second problem")


def test_committed_libraries_at_every_written_corner_and_the_sample_at_its_own(
        kit_root, tmp_path, monkeypatch):
    fast = "fast_1p32V_m40C"
    run_context = context.Context(tmp_path, cells=["sg13g2_dlhq_1"], corners=[fast, SLOW])
    monkeypatch.setattr(check.kitmod, "CELLS", ["sg13g2_dlhq_1"])
    monkeypatch.setattr(check, "WRITTEN_CORNERS", (SLOW, fast))
    read, checked = [], []
    monkeypatch.setattr(check, "run", lambda context, path=None: read.append(path.name))
    monkeypatch.setattr(check, "check_library", lambda context, path, name, *args, **kwargs:
                        checked.append((str(path), name)) or [])
    check.run_committed(run_context)
    assert read == [f"cla_sg13g2_{SLOW}.lib", f"cla_sg13g2_{fast}.lib"]
    assert checked == [(f"liberty/sample/cla_sg13g2_{SLOW}.lib", SLOW)]


def test_committed_sample_failure_lists_every_problem(kit_root, tmp_path, monkeypatch):
    run_context = context.Context(tmp_path, cells=["sg13g2_dlhq_1"], corners=[SLOW])
    monkeypatch.setattr(check.kitmod, "CELLS", ["sg13g2_dlhq_1"])
    monkeypatch.setattr(check, "run", lambda *args, **kwargs: None)
    monkeypatch.setattr(check, "check_library", lambda *args, **kwargs: ["one problem"])
    with pytest.raises(context.StageError) as failure:
        check.run_committed(run_context)
    assert str(failure.value).endswith(".lib does not read back as measured:\n  one problem")


def test_read_back_of_a_missing_library_fails(kit_root, tmp_path):
    run_context = context.Context(tmp_path, cells=["sg13g2_dlhq_1"], corners=[SLOW])
    with pytest.raises(context.StageError, match="is missing; run the 'liberty' stage first"):
        check.run(run_context)
