# ----------------------------------------------------------------------------
# paths.py    Timed paths of written cells against ngspice
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import time
import tomllib
from pathlib import Path

from . import kit as kitmod
from . import liberty, session
from .context import library_corner, log, run_line, served_corners, write_json
from .netlist import read_subckt
from .timing import delay

FLOW        = Path("flows", "paths")
DESCRIPTION = FLOW / "shift_register.toml"
BOUND       = 0.10              # data arrival, OpenSTA against ngspice
CYCLES      = 5                 # clock rises in the transistor-level run
FIRST_NS    = 3.0               # first clock rise (50%), after the reset's release
RELEASE_NS  = 1.0               # reset release (50%)
STEP_PS     = 5.0
STA_SECONDS = 300               # a hung OpenSTA is a failure, not a wait

EDGES = ("rise", "fall")
RESET_PINS = ("RESET_B", "SET_B")      # asynchronous, active low
_ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$", re.M)
_SECTION = re.compile(r"^=== arrival (\S+) (rise|fall)$")


class PathError(Exception):
    """A path flow that cannot run or whose figures miss; the message names it."""


# ============================================================================
# Description
# ============================================================================

def load_description(path=DESCRIPTION):
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{path}: no path description")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PathError(f"{path}: cannot be read ({error})") from None
    for key in ("name", "clock", "inputs", "output", "period", "transition", "captures",
                "instance", "wires"):
        if key not in data:
            raise PathError(f"{path}: no '{key}'")
    check_inputs(path, data)
    names = [item["name"] for item in data["instance"]]
    nets = {net for item in data["instance"] for net in item["pins"].values()}
    for capture in data["captures"]:
        instance, _, pin = capture.partition("/")
        if instance not in names or pin not in next(item["pins"] for item in data["instance"]
                                                    if item["name"] == instance):
            raise PathError(f"{path}: capture {capture} names no pin of an instance")
    for net in data["wires"]:
        if net not in nets:
            raise PathError(f"{path}: wire {net} is on no pin")
    return data


def check_inputs(path, data):
    """Refuse inputs other than the data port and then the reset port, which sources()
    drives with the data pattern and the reset's release."""
    inputs = data["inputs"]
    if not isinstance(inputs, list) or len(inputs) != 2 \
            or not all(isinstance(port, str) for port in inputs) or inputs[0] == inputs[1]:
        raise PathError(f"{path}: inputs must be the data port and then the reset port, "
                        f"not {inputs!r}")
    for port in inputs:
        for role in ("clock", "output"):
            if port == data[role]:
                raise PathError(f"{path}: input {port} is also the {role}")

    pins = {port: [] for port in inputs}
    for item in data["instance"]:
        for pin, net in item["pins"].items():
            if net in pins:
                pins[net].append((f"{item['name']}/{pin}", pin in RESET_PINS))
    data_port, reset_port = inputs
    for port, found in pins.items():
        if not found:
            raise PathError(f"{path}: input {port} is on no pin")
    reset = [name for name, on_reset in pins[data_port] if on_reset]
    if reset:
        raise PathError(f"{path}: the data input {data_port} drives {', '.join(reset)}; "
                        "inputs list the data port and then the reset port")
    other = [name for name, on_reset in pins[reset_port] if not on_reset]
    if other:
        raise PathError(f"{path}: the reset input {reset_port} drives {', '.join(other)}, "
                        f"which is no {' or '.join(RESET_PINS)} pin")


def capture_net(description, capture):
    instance, _, pin = capture.partition("/")
    return next(item["pins"][pin] for item in description["instance"] if item["name"] == instance)


def _nets(description):
    ports = [description["clock"], *description["inputs"], description["output"]]
    found = []
    for item in description["instance"]:
        for net in item["pins"].values():
            if net not in ports and net not in ("0", "1") and net not in found:
                found.append(net)
    return ports, found


# ============================================================================
# Netlists and the OpenSTA script, generated from the description
# ============================================================================

def _banner(name, text, mark):
    rule = mark + " " + "-" * 76
    return [rule, f"{mark} {name}    {text}", rule, ""]


def verilog(description, source):
    ports, nets = _nets(description)
    lines = _banner(f"{description['name']}.v", "Written-cell paths, structural netlist", "//")
    lines += [f"// Generated by `cutoff-leakage-audit paths --write` from {source}.", "",
              f"module {description['name']} ({', '.join(ports)});",
              f"  input  {', '.join(ports[:-1])};", f"  output {ports[-1]};",
              f"  wire   {', '.join(nets)};", ""]
    for item in description["instance"]:
        pins = ", ".join(f".{pin}({_tie_verilog(net)})" for pin, net in item["pins"].items())
        lines.append(f"  {item['cell']} {item['name']} ({pins});")
    return "\n".join(lines + ["endmodule", ""])


def _tie_verilog(net):
    return {"1": "1'b1", "0": "1'b0"}.get(net, net)


def spice(description, cell_ports, source):
    """Subcircuit of the design on the kit's cell subcircuits, with each wire's capacitance."""
    ports, _ = _nets(description)
    lines = _banner(f"{description['name']}.sp", "Written-cell paths, kit cell netlist", "*")
    lines += [f"* Generated by `cutoff-leakage-audit paths --write` from {source}.", "",
              f".subckt {description['name']} {' '.join(ports)} VDD VSS"]
    for item in description["instance"]:
        nodes = []
        for port in cell_ports[item["cell"]]:
            if port in ("VDD", "VSS"):
                nodes.append(port)
            elif port in item["pins"]:
                nodes.append({"1": "VDD", "0": "VSS"}.get(item["pins"][port], item["pins"][port]))
            else:
                raise PathError(f"{item['name']}: pin {port} of {item['cell']} is not connected")
        lines.append(f"X{item['name']} {' '.join(nodes)} {item['cell']}")
    for net, farads in description["wires"].items():
        lines.append(f"Cwire_{net} {net} VSS {farads:g}f")
    return "\n".join(lines + [".ends", ""])


def tcl(description, source):
    """OpenSTA script on the libraries of LIBERTY, read first to last."""
    name = description["name"]
    lines = _banner(f"{name}.tcl", "OpenSTA arrivals of the written-cell paths", "#")
    lines += [f"# Generated by `cutoff-leakage-audit paths --write` from {source}.", "",
              "# Libraries: LIBERTY lists them in reading order",
              "set here [file dirname [info script]]",
              "if {![info exists env(LIBERTY)]} {",
              f'    error "{name}.tcl needs the environment variable LIBERTY"',
              "}",
              "foreach library $env(LIBERTY) {",
              "    read_liberty $library",
              "}",
              f"read_verilog [file join $here {name}.v]",
              f"link_design {name}", "",
              "# Clock propagated through the gate from the port's ramp",
              f"create_clock -name {description['clock']} -period {description['period']:g} "
              f"[get_ports {description['clock']}]",
              "set_propagated_clock [all_clocks]",
              f"set_input_transition {description['transition']:g} [all_inputs]",
              f"set_input_delay {description['period'] / 2:g} -clock {description['clock']} "
              f"[get_ports {{{' '.join(description['inputs'])}}}]", "",
              "# Wire capacitance (pF)"]
    for net, farads in description["wires"].items():
        lines.append(f"set_load {farads / 1000:g} [get_nets {net}]")
    lines += ["", "# Data arrival at each capturing pin and edge"]
    for capture in description["captures"]:
        for edge in EDGES:
            lines += [f'puts "=== arrival {capture} {edge}"',
                      f"report_checks -{edge}_to [get_pins {capture}] -path_delay max "
                      "-format full_clock_expanded -digits 4"]
    return "\n".join(lines + ['puts "=== end"', ""])


def cell_ports(context, description):
    cells = sorted({item["cell"] for item in description["instance"]})
    return {cell: read_subckt(context.netlist(cell), cell).ports for cell in cells}


def generate(context, description, folder, source=DESCRIPTION):
    """Write the three files of the description into folder; their paths by suffix."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = description["name"]
    texts = {".v": verilog(description, source),
             ".sp": spice(description, cell_ports(context, description), source),
             ".tcl": tcl(description, source)}
    paths = {}
    for suffix, text in texts.items():
        paths[suffix] = folder / f"{name}{suffix}"
        paths[suffix].write_text(text)
    return paths


# ============================================================================
# OpenSTA
# ============================================================================

def run_sta(script, libraries, run_dir):
    """OpenSTA's output of the script with the libraries; fails on any warning or error."""
    if shutil.which("sta") is None:
        raise PathError("OpenSTA (sta) is not on PATH")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, LIBERTY=" ".join(str(Path(item).resolve()) for item in libraries))
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(Path(script).resolve())],
                              cwd=run_dir, env=env, capture_output=True, text=True,
                              timeout=STA_SECONDS)
    except subprocess.TimeoutExpired:
        raise PathError(f"OpenSTA did not finish {script} in {STA_SECONDS} s") from None
    text = done.stdout + done.stderr
    (run_dir / "sta.log").write_text(text)
    if done.returncode != 0:
        raise PathError(f"OpenSTA exited with code {done.returncode}; see {run_dir / 'sta.log'}")
    noted = [line for line in text.splitlines() if re.match(r"(Warning|Error)\b", line)]
    if noted:
        raise PathError(f"OpenSTA: {noted[0]} (see {run_dir / 'sta.log'})")
    return text


def sta_arrivals(text, description):
    """Data arrival (ns) of each capture and edge from OpenSTA's report; a section without
    one, or one that is missing, fails by name."""
    sections, current = {}, None
    for line in text.splitlines():
        match = _SECTION.match(line.strip())
        if match:
            current = (match.group(1), match.group(2))
            sections[current] = []
        elif line.strip() == "=== end":
            current = None
            sections[("end", "")] = []
        elif current:
            sections[current].append(line)
    if ("end", "") not in sections:
        raise PathError("OpenSTA's report has no end marker")
    found = {}
    for capture in description["captures"]:
        for edge in EDGES:
            lines = sections.get((capture, edge))
            if lines is None:
                raise PathError(f"OpenSTA's report has no section for {capture} {edge}")
            match = _ARRIVAL.search("\n".join(lines))
            if not match:
                raise PathError(f"OpenSTA gives no data arrival time at {capture} {edge}")
            found[(capture, edge)] = float(match.group(1))
    return found


# ============================================================================
# ngspice
# ============================================================================

def clock_rises(description):
    return [FIRST_NS + number * description["period"] for number in range(CYCLES)]


def _ramp_points(level, changes, ramp):
    """PWL text of a port that starts at level and changes at the 50% times given."""
    points = [(0.0, level)]
    for when, target in changes:
        points += [(when - ramp / 2, points[-1][1]), (when + ramp / 2, target)]
    return " ".join(f"{when:.6g}n {value:.6g}" for when, value in points)


def sources(description, vdd, ramp):
    """Clock, data and reset waveforms: the data alternates from 1 at every clock fall, so
    each capturing pin sees both edges, and the reset is released before the first rise."""
    period = description["period"]
    rises = clock_rises(description)
    clock = []
    for rise in rises:
        clock += [(rise, vdd), (rise + period / 2, 0.0)]
    data = [(rise + period / 2, 0.0 if number % 2 == 0 else vdd)
            for number, rise in enumerate(rises)]
    found = [{"port": description["clock"], "points": _ramp_points(0.0, clock, ramp)}]
    data_port, reset_port = description["inputs"]
    found.append({"port": data_port, "points": _ramp_points(vdd, data, ramp)})
    found.append({"port": reset_port, "points": _ramp_points(0.0, [(RELEASE_NS, vdd)], ramp)})
    return found


def measures(description, vdd, conventions):
    found = [{"name": f"clock_{number + 1}", "node": description["clock"],
              "level": vdd * conventions.input_threshold["rise"], "edge": "rise",
              "count": number + 1} for number in range(CYCLES)]
    for index, capture in enumerate(description["captures"]):
        net = f"xdut.{capture_net(description, capture)}"
        for edge in EDGES:
            found += [{"name": f"pin{index}_{edge}_{number + 1}", "node": net,
                       "level": vdd * conventions.output_threshold[edge], "edge": edge,
                       "count": number + 1} for number in range(CYCLES)]
    return found


def spice_arrivals(text, description):
    """Arrival (ns) of the first rise and fall of each capturing pin after a clock rise, from
    the latest clock rise before it; a capture edge that never comes fails by name."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2)) * 1e9
    clocks = [values.get(f"clock_{number + 1}") for number in range(CYCLES)]
    if any(value is None for value in clocks):
        raise PathError("ngspice printed no crossing of every clock rise")
    found = {}
    for index, capture in enumerate(description["captures"]):
        for edge in EDGES:
            times = [values[key] for key in (f"pin{index}_{edge}_{number + 1}"
                                             for number in range(CYCLES)) if key in values]
            launched = [when for when in times if when > clocks[0]]
            if not launched:
                raise PathError(f"ngspice: {capture} has no {edge} after the first clock rise")
            first = launched[0]
            found[(capture, edge)] = first - max(clock for clock in clocks if clock < first)
    return found


def simulate(context, description, netlist, run_dir, corner_name):
    corner = context.corners[corner_name]
    conventions = delay.read_conventions(kitmod.read_header(corner.liberty))
    ramp = conventions.ramp(description["transition"], "rise") * conventions.time_unit / 1e-9
    cells = sorted({item["cell"] for item in description["instance"]})
    ports = [description["clock"], *description["inputs"], description["output"], "VDD", "VSS"]
    stop = clock_rises(description)[-1] + description["period"]
    deck = session.render("paths.sp", name=description["name"], corner=corner,
                          kit_version=kitmod.kit_version(context.root),
                          netlist_sha=kitmod.sha256_text(Path(netlist).read_text()),
                          cells=cells, netlist=Path(netlist).name,
                          sources=sources(description, corner.vdd, ramp), ports=ports,
                          stop_ns=stop, step_ps=STEP_PS,
                          measures=measures(description, corner.vdd, conventions))
    files = {f"{cell}.sp": context.netlist(cell) for cell in cells}
    files[Path(netlist).name] = netlist
    started = session.children_cpu()
    code, text, _ = session.run_ngspice(deck, run_dir, context.root, files)
    cpu = session.children_cpu() - started
    if code != 0:
        raise PathError(f"ngspice exited with code {code}; see {Path(run_dir) / 'deck.log'}")
    body = text.split("@@ measures", 1)[-1]
    for line in body.splitlines():
        stripped = line.strip()
        if stripped.startswith("@@"):
            continue
        if session.ERROR_LINE.search(stripped) and "out of interval" not in stripped \
                and not re.match(r"^meas tran \w+ when .* failed!$", stripped):
            raise PathError(f"ngspice: {stripped} (see {Path(run_dir) / 'deck.log'})")
    if "@@ end" not in text:
        raise PathError(f"ngspice ended before its measures; see {Path(run_dir) / 'deck.log'}")
    return spice_arrivals(text, description), cpu


# ============================================================================
# Gate and stage
# ============================================================================

def compare(sta, spice_values, description):
    """Rows (capture, edge, OpenSTA, ngspice, error) and the failures: every capture and
    edge must be on both sides and agree within 10% of the ngspice arrival."""
    rows, failures = [], []
    for capture in description["captures"]:
        for edge in EDGES:
            key = (capture, edge)
            if key not in sta or key not in spice_values:
                side = "OpenSTA" if key not in sta else "ngspice"
                failures.append(f"{capture} {edge}: no arrival from {side}")
                continue
            error = abs(sta[key] - spice_values[key]) / abs(spice_values[key])
            rows.append((capture, edge, sta[key], spice_values[key], error))
            if error > BOUND:
                failures.append(f"{capture} {edge}: OpenSTA {sta[key] * 1000:.1f} ps, ngspice "
                                f"{spice_values[key] * 1000:.1f} ps, {error:.1%} apart "
                                f"(bound {BOUND:.0%})")
    return rows, failures


def check_generated(context, description):
    """The committed netlists and script equal the generator's output."""
    fresh = generate(context, description, context.path("paths", "generated"))
    stale = [str(FLOW / path.name) for path in fresh.values()
             if not (FLOW / path.name).is_file()
             or (FLOW / path.name).read_text() != path.read_text()]
    if stale:
        raise PathError(f"{', '.join(stale)} differ from the generator's output; run "
                        "`cutoff-leakage-audit paths --write` and commit them")


def committed_library(corner_name):
    return Path("liberty", f"{liberty.library_name(corner_name)}.lib")


def run(context, libraries=None, write=False):
    """The path gate at every written corner of the run, each on its committed library, or on
    the libraries given at the run's one written corner; failures led by their corner."""
    corners = [library_corner(context, "paths")] if libraries else \
        served_corners(context, "paths")
    description = load_description()
    if write:
        for path in generate(context, description, FLOW).values():
            log(f"paths: wrote {path}")
        return []
    check_generated(context, description)
    failures = []
    for name in corners:
        found = run_corner(context, description, name, libraries or [committed_library(name)])
        failures += [f"{name}: {failure}" for failure in found]
    return failures


def run_corner(context, description, corner_name, libraries):
    """The gate at one corner; a corner that cannot run gives its failure, and the next
    corner still runs."""
    started = time.monotonic()
    folder = context.path("paths", corner_name)
    libraries = [Path(item) for item in libraries]
    rows, cpu = [], 0.0
    try:
        missing = [str(item) for item in libraries if not item.is_file()]
        if missing:
            raise PathError(f"no Liberty file {', '.join(missing)}")
        name = description["name"]
        sta = sta_arrivals(run_sta(FLOW / f"{name}.tcl", libraries, folder / "run"), description)
        spice_values, cpu = simulate(context, description, FLOW / f"{name}.sp", folder / "run",
                                     corner_name)
        rows, failures = compare(sta, spice_values, description)
    except PathError as error:
        failures = [str(error)]
    result = {"corner": corner_name, "libraries": [str(item) for item in libraries],
              "rows": [list(row) for row in rows], "failures": failures, "cpu_s": cpu,
              "wall_s": time.monotonic() - started}
    write_json(folder / "result.json", result)
    write_report(context, result)
    for capture, edge, sta_value, spice_value, error in rows:
        log(f"paths {corner_name} {capture:6s} {edge:4s} OpenSTA {sta_value * 1000:8.1f} ps  "
            f"ngspice {spice_value * 1000:8.1f} ps  {error:6.2%}")
    log(f"paths {corner_name} done in {result['wall_s']:.1f} s ({cpu:.1f} s ngspice CPU), "
        f"{len(failures)} failure(s)")
    return failures


def write_report(context, result):
    folder = context.path("report")
    folder.mkdir(parents=True, exist_ok=True)
    corner = context.corners[result["corner"]]
    libraries = ", ".join(f"`{item}`" for item in result["libraries"])
    lines = [f"# Paths of written cells at {corner.name}", "",
             run_line(context, "paths"), "",
             f"OpenSTA read {libraries}, linked the netlist of `{FLOW}`, propagated the clock "
             "through the clock gate from the port's ramp, and reported the data arrival at "
             "each capturing pin and edge from the clock port's edge. ngspice ran the same "
             f"kit netlist ({corner.section}, {corner.vdd:g} V, {corner.temp:g} C) with the "
             "same ramp and wire capacitance and measured the same "
             f"arrivals from 50% to 50%. Each must agree within {BOUND:.0%} of the ngspice "
             "arrival.", "", "| capturing pin | edge | OpenSTA | ngspice | error |",
             "|---|---|---|---|---|"]
    for capture, edge, sta_value, spice_value, error in result["rows"]:
        lines.append(f"| {capture} | {edge} | {sta_value * 1000:.1f} ps | "
                     f"{spice_value * 1000:.1f} ps | {error:.2%} |")
    lines += ["", "Failures: " + ("; ".join(result["failures"]) or "none") + ".",
              "", f"ngspice CPU {result['cpu_s']:.1f} s, wall {result['wall_s']:.1f} s."]
    (folder / f"paths_{corner.name}.md").write_text("\n".join(lines) + "\n")
