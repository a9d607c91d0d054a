# ----------------------------------------------------------------------------
# kit.py    Kit paths, corner table and netlist copies
# ----------------------------------------------------------------------------

import hashlib
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

KIT_NAME = "ihp-sg13g2"
LIBRARY = "sg13g2_stdcell"

# Corner prefix to model section of cornerMOSlv.lib
MODEL_SECTIONS = {"typ": "mos_tt", "slow": "mos_ss", "fast": "mos_ff"}

CELLS = (
    "sg13g2_dfrbp_1",
    "sg13g2_dfrbpq_2",
    "sg13g2_sdfbbp_1",
    "sg13g2_dlhq_1",
    "sg13g2_dllrq_1",
    "sg13g2_slgcp_1",
)


class KitError(Exception):
    """The kit is missing, unknown or unreadable."""


@dataclass
class Corner:
    name: str
    section: str
    vdd: float
    temp: float
    process: float
    operating_conditions: str
    liberty: Path
    header: dict = field(default_factory=dict)

    @property
    def process_letter(self):
        return {"mos_tt": "tt", "mos_ss": "ss", "mos_ff": "ff"}[self.section]


# Kit location
def kit_root(kit=KIT_NAME, pdk_root=None):
    if kit != KIT_NAME:
        raise KitError(f"unknown kit '{kit}': only {KIT_NAME} is supported")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitError(f"{root}: no such kit folder")
    return root


def stdcell_dir(root):
    return Path(root) / "libs.ref" / LIBRARY


def spice_file(root):
    return stdcell_dir(root) / "spice" / f"{LIBRARY}.spice"


def lef_file(root):
    return stdcell_dir(root) / "lef" / f"{LIBRARY}.lef"


def models_dir(root):
    return Path(root) / "libs.tech" / "ngspice" / "models"


def spiceinit_file(root):
    return Path(root) / "libs.tech" / "ngspice" / ".spiceinit"


def liberty_file(root, corner_name):
    return stdcell_dir(root) / "lib" / f"{LIBRARY}_{corner_name}.lib"


# Liberty header
_HEADER_KEYS = (
    "capacitive_load_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit", "time_unit", "voltage_unit",
    "input_threshold_pct_fall", "input_threshold_pct_rise",
    "output_threshold_pct_fall", "output_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
    "slew_derate_from_library", "nom_process", "nom_temperature",
    "nom_voltage", "delay_model", "revision",
)


def read_header(path):
    """Header attributes of a Liberty file, read up to its first cell."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such Liberty file")
    head = []
    with open(path) as handle:
        for line in handle:
            if re.match(r"\s*cell\s*\(", line):
                break
            head.append(line)
    text = "".join(head)
    header = {}
    for key in _HEADER_KEYS:
        match = re.search(rf"^\s*{key}\s*(\(([^)]*)\)|:\s*([^;]*));", text, re.M)
        if match:
            value = match.group(2) if match.group(2) is not None else match.group(3)
            header[key] = value.strip()
    match = re.search(r"^\s*operating_conditions\s*\(\s*\"?([\w.]+)\"?\s*\)\s*\{([^}]*)\}", text, re.M)
    if not match:
        raise KitError(f"{path}: no operating_conditions group in the header")
    header["operating_conditions"] = match.group(1)
    for key in ("process", "temperature", "voltage"):
        inner = re.search(rf"{key}\s*:\s*([-\d.eE+]+)\s*;", match.group(2))
        if not inner:
            raise KitError(f"{path}: operating_conditions lacks {key}")
        header[f"oc_{key}"] = float(inner.group(1))
    for key in ("nom_voltage", "nom_temperature", "nom_process"):
        if key not in header:
            raise KitError(f"{path}: header lacks {key}")
    return header


def corner_names(root):
    names = []
    for path in sorted((stdcell_dir(root) / "lib").glob(f"{LIBRARY}_*.lib")):
        names.append(path.stem[len(LIBRARY) + 1:])
    return names


def read_corner(root, name):
    prefix = name.split("_", 1)[0]
    if prefix not in MODEL_SECTIONS:
        raise KitError(f"corner '{name}': no model section for prefix '{prefix}'")
    path = liberty_file(root, name)
    if not path.is_file():
        raise KitError(f"corner '{name}': {path} is missing")
    header = read_header(path)
    return Corner(
        name=name,
        section=MODEL_SECTIONS[prefix],
        vdd=float(header["nom_voltage"]),
        temp=float(header["nom_temperature"]),
        process=float(header["nom_process"]),
        operating_conditions=header["operating_conditions"],
        liberty=path,
        header=header,
    )


def corner_table(root):
    table = {}
    for name in corner_names(root):
        table[name] = read_corner(root, name)
    if not table:
        raise KitError(f"{stdcell_dir(root) / 'lib'}: no Liberty corner found")
    return table


def kit_version(root):
    """Library revision from the typical corner's header, as the kit states it."""
    names = corner_names(root)
    if not names:
        raise KitError(f"{stdcell_dir(root) / 'lib'}: no Liberty corner found")
    header = read_header(liberty_file(root, names[0]))
    revision = header.get("revision", "").strip('"').replace("$", "").replace("Revision:", "").strip()
    return f"{KIT_NAME} {LIBRARY} {revision or 'unknown'}"


# Netlist copies
def subckt_text(spice_path, cell):
    """The cell's .subckt block from the kit netlist, continuation lines kept."""
    spice_path = Path(spice_path)
    if not spice_path.is_file():
        raise KitError(f"{spice_path}: no such netlist")
    lines = spice_path.read_text().splitlines()
    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            start = number
            break
    if start is None:
        raise KitError(f"{spice_path}: cell '{cell}' has no .subckt")
    for number in range(start + 1, len(lines)):
        if lines[number].split()[:1] and lines[number].split()[0].lower() == ".ends":
            return "\n".join(lines[start:number + 1]) + "\n", start + 1
    raise KitError(f"{spice_path}:{start + 1}: .subckt {cell} has no .ends")


def write_netlist_copy(root, cell, out_dir):
    """Copy the cell's subcircuit once; an existing copy is kept as it is.

    A fault's build step damages the copy and then measures again, so the copy
    is never refreshed from the kit here. Delete build/netlists to refresh it.
    """
    out_dir = Path(out_dir)
    path = out_dir / f"{cell}.sp"
    if path.exists():
        return path
    text, _ = subckt_text(spice_file(root), cell)
    out_dir.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return path


def sha256_text(text):
    return hashlib.sha256(text.encode()).hexdigest()


# Cell size from LEF
def cell_area(root, cell):
    path = lef_file(root)
    text = path.read_text()
    match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not match:
        raise KitError(f"{path}: no MACRO {cell}")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(1))
    if not size:
        raise KitError(f"{path}: MACRO {cell} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)
