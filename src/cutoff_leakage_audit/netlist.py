# ----------------------------------------------------------------------------
# netlist.py    Subcircuit reader for the kit's cell netlist
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

POWER = "VDD"
GROUND = "VSS"
RAILS = (POWER, GROUND)

DEVICE_TYPES = {
    "sg13_lv_nmos": "n",
    "sg13_lv_pmos": "p",
    "sg13_hv_nmos": "n",
    "sg13_hv_pmos": "p",
}

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    """A netlist line that cannot be read, with file and line number."""


@dataclass
class Device:
    name: str
    kind: str          # "n" or "p"
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    params: dict = field(default_factory=dict)

    def channel(self):
        return (self.drain, self.source)


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list
    path: Path
    line: int

    @property
    def nets(self):
        nets = set(self.ports)
        for device in self.devices:
            nets.update((device.drain, device.gate, device.source, device.bulk))
        return nets

    @property
    def internal_nets(self):
        return sorted(self.nets - set(self.ports))

    @property
    def signal_ports(self):
        return [port for port in self.ports if port not in RAILS]


def parse_value(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * _SCALE.get(match.group(2) or "", 1.0)


def _logical_lines(text):
    """Join '+' continuation lines, keeping the number of each statement's first line."""
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                joined.append([number, line.lstrip()[1:]])
            else:
                joined[-1][1] += " " + line.lstrip()[1:]
            continue
        joined.append([number, line])
    return joined


def read_subckt(path, cell, first_line=1):
    """Devices of one .subckt; raises NetlistError naming file and line."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    text = path.read_text()
    subckt = None
    for number, line in _logical_lines(text):
        number += first_line - 1
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) >= 2 and words[1] == cell:
                subckt = Subckt(cell, words[2:], [], path, number)
            continue
        if subckt is None:
            continue
        if head == ".ends":
            break
        if head[0] != "x" and head[0] != "m":
            raise NetlistError(f"{path}:{number}: cannot read '{line.strip()}'")
        subckt.devices.append(_device(words, path, number))
    if subckt is None:
        raise NetlistError(f"{path}: cell '{cell}' has no .subckt")
    if not subckt.devices:
        raise NetlistError(f"{path}:{subckt.line}: .subckt {cell} has no devices")
    for rail in RAILS:
        if rail not in subckt.ports:
            raise NetlistError(f"{path}:{subckt.line}: .subckt {cell} has no {rail} port")
    return subckt


def _device(words, path, number):
    positional = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
    if len(positional) != 5:
        raise NetlistError(f"{path}:{number}: expected d g s b model, read '{' '.join(words)}'")
    drain, gate, source, bulk, model = positional
    if model not in DEVICE_TYPES:
        raise NetlistError(f"{path}:{number}: unknown device model '{model}'")
    try:
        width = parse_value(params["w"])
        length = parse_value(params["l"])
        multiplier = parse_value(params.get("m", "1"))
        fingers = parse_value(params.get("ng", "1"))
    except (KeyError, ValueError) as error:
        raise NetlistError(f"{path}:{number}: bad or missing w, l, m or ng ({error})") from None
    if width <= 0 or length <= 0 or multiplier < 1 or fingers < 1:
        raise NetlistError(f"{path}:{number}: non-positive device size")
    return Device(words[0], DEVICE_TYPES[model], drain, gate, source, bulk, model,
                  width * multiplier, length, params)
