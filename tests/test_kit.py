# ----------------------------------------------------------------------------
# test_kit.py    Kit reader, corner table and netlist copies
# ----------------------------------------------------------------------------

import pytest

from cutoff_leakage_audit import kit, netlist


def test_unknown_kit_stops():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.kit_root("nokit")


def test_missing_pdk_root_stops(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.kit_root()


def test_corner_table_read_from_headers(kit_root):
    table = kit.corner_table(kit_root)
    assert sorted(table) == sorted([
        "typ_1p20V_25C", "typ_1p50V_25C", "slow_1p08V_125C",
        "slow_1p35V_125C", "fast_1p32V_m40C", "fast_1p65V_m40C"])
    slow = table["slow_1p08V_125C"]
    assert (slow.section, slow.vdd, slow.temp) == ("mos_ss", 1.08, 125.0)
    fast = table["fast_1p65V_m40C"]
    assert (fast.section, fast.vdd, fast.temp) == ("mos_ff", 1.65, -40.0)
    assert table["typ_1p20V_25C"].section == "mos_tt"
    assert slow.operating_conditions == "sg13g2_stdcell_slow_1p08V_125C"


def test_corner_missing_from_kit(kit_root):
    with pytest.raises(kit.KitError, match="missing"):
        kit.read_corner(kit_root, "slow_0p90V_125C")


def test_header_of_truncated_file_fails(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text("library (cut) {\n  nom_voltage : 1.08;\n")
    with pytest.raises(kit.KitError, match="operating_conditions"):
        kit.read_header(path)


def test_unknown_cell_stops(kit_root, tmp_path):
    with pytest.raises(kit.KitError, match="no .subckt"):
        kit.write_netlist_copy(kit_root, "sg13g2_nocell_1", tmp_path)


def test_area_from_lef(kit_root):
    # 13.92 um by 3.78 um in the kit's LEF
    assert kit.cell_area(kit_root, "sg13g2_dfrbp_1") == pytest.approx(52.6176)


def test_netlist_copy_is_kept(kit_root, tmp_path):
    path = kit.write_netlist_copy(kit_root, "sg13g2_dlhq_1", tmp_path)
    path.write_text(path.read_text().replace("l=130.00n", "l=260.00n", 1))
    again = kit.write_netlist_copy(kit_root, "sg13g2_dlhq_1", tmp_path)
    assert "l=260.00n" in again.read_text()


def test_netlist_devices(kit_root, tmp_path):
    path = kit.write_netlist_copy(kit_root, "sg13g2_dfrbp_1", tmp_path)
    subckt = netlist.read_subckt(path, "sg13g2_dfrbp_1")
    assert subckt.ports == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert len(subckt.devices) == 34
    xn13 = next(device for device in subckt.devices if device.name == "XN13")
    assert (xn13.kind, xn13.drain, xn13.gate, xn13.source) == ("n", "net11", "RESET_B", "VSS")
    assert xn13.w == pytest.approx(420e-9) and xn13.l == pytest.approx(130e-9)


def test_garbled_netlist_line_names_file_and_line(tmp_path):
    path = tmp_path / "bad.sp"
    path.write_text(".subckt cell A Y VDD VSS\n"
                    "XP1 Y A VDD VDD sg13_lv_pmos w=1u l=130n\n"
                    "XN1 Y A VSS sg13_lv_nmos w=1u\n"
                    ".ends\n")
    with pytest.raises(netlist.NetlistError, match=r"bad.sp:3:"):
        netlist.read_subckt(path, "cell")


def test_netlist_without_the_cell(tmp_path):
    path = tmp_path / "other.sp"
    path.write_text(".subckt other A Y VDD VSS\nXN1 Y A VSS VSS sg13_lv_nmos w=1u l=130n\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="no .subckt"):
        netlist.read_subckt(path, "cell")


def test_unknown_device_model(tmp_path):
    path = tmp_path / "model.sp"
    path.write_text(".subckt cell A Y VDD VSS\nXN1 Y A VSS VSS nfet_mystery w=1u l=130n\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="model.sp:2: unknown device model"):
        netlist.read_subckt(path, "cell")
