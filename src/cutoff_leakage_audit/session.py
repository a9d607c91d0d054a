# ----------------------------------------------------------------------------
# session.py    ngspice sessions, result cache and worker pool
# ----------------------------------------------------------------------------

import hashlib
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import jinja2

from . import kit as kitmod

PDK_NAME = "ihp-sg13g2"

# Temperature lists (C)
FIT_TEMPS = (-40, -20, 0, 25, 50, 75, 100, 125)
HELD_OUT_TEMPS = (-30, 10, 40, 65, 90, 115)
EXTRAPOLATED_TEMPS = (-55, 140, 150)
ALL_TEMPS = tuple(sorted(set(FIT_TEMPS + HELD_OUT_TEMPS + EXTRAPOLATED_TEMPS)))

# Clock-in transient
STEP_NS = 2.0
EDGE_NS = 0.1
MAX_STEP_PS = 100
PAD_STEPS = 1

HELD_FRACTION = 0.10
RECORD = "leakage record 1"

# Lines that void a point: ngspice falls back to a transient operating point
# and still reports success, so that note is an error too. A PWL source whose
# times go backwards draws only a warning, and its wave is then not the one asked.
ERROR_LINE = re.compile(r"error|fail|singular|timestep too small|abort|transient op|"
                        r"no convergence|iteration limit|not found|cannot|unknown|no such|"
                        r"non-increasing|\bnan\b|\binf\b", re.I)
_VALUE = re.compile(r"^\s*([\w().:\[\]]+)\s*=\s*([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)\s*$")
_MARKER = re.compile(r"^@@ state (\d+) (tran|temp -?[\d.]+)\s*$")


class SessionError(Exception):
    """ngspice could not be run or its output could not be read."""


def first_error(text):
    """The first output line that voids a session, or None."""
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            return line.strip()
    return None


def cache_dir(build):
    return Path(build) / "cache"


def _environment():
    loader = jinja2.PackageLoader("cutoff_leakage_audit", "decks")
    env = jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    env.filters["safe_name"] = lambda text: re.sub(r"\W", "_", text)
    return env


def render(template, **values):
    return _environment().get_template(template).render(**values)


def ngspice_version():
    try:
        out = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise SessionError("ngspice is not installed or not on PATH") from None
    match = re.search(r"ngspice-(\S+)", out.stdout + out.stderr)
    if not match:
        raise SessionError("ngspice --version printed no version")
    return match.group(1)


# ============================================================================
# Running ngspice
# ============================================================================

def run_ngspice(deck, run_dir, root, extra_files=None):
    """Run one deck in batch mode in its own folder; stdout and stderr merged."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    init = kitmod.spiceinit_file(root)
    if not init.is_file():
        raise SessionError(f"{init}: the kit's .spiceinit is missing")
    (run_dir / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    for name, source in (extra_files or {}).items():
        shutil.copyfile(source, run_dir / name)
    (run_dir / "deck.sp").write_text(deck)
    env = dict(os.environ)
    env["PDK"] = PDK_NAME
    env["PDK_ROOT"] = str(Path(root).parent)
    env["OMP_NUM_THREADS"] = "1"
    # Line-buffer ngspice's stdout: block buffering lets its stderr notes land
    # inside a printed value, and those notes must stay after their marker.
    command = ["ngspice", "-b", "deck.sp"]
    launcher = ["stdbuf", "-oL"] if shutil.which("stdbuf") else []
    if not launcher:
        raise SessionError("stdbuf (coreutils) is needed to keep ngspice's output in order")
    try:
        done = subprocess.run(launcher + command, cwd=run_dir, env=env, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, check=False)
    except FileNotFoundError:
        raise SessionError("ngspice is not installed or not on PATH") from None
    (run_dir / "deck.log").write_text(done.stdout)
    return done.returncode, done.stdout, " ".join(command)


class Pipe:
    """One ngspice process in pipe mode: the deck and its models are loaded once,
    then commands are sent in batches, each answered up to its own marker.

    Every line sent and read goes to deck.log in the run folder.
    """

    def __init__(self, deck, run_dir, root, extra_files=None):
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        init = kitmod.spiceinit_file(root)
        if not init.is_file():
            raise SessionError(f"{init}: the kit's .spiceinit is missing")
        (self.run_dir / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
        for name, source in (extra_files or {}).items():
            shutil.copyfile(source, self.run_dir / name)
        (self.run_dir / "deck.sp").write_text(deck)
        if not shutil.which("stdbuf"):
            raise SessionError("stdbuf (coreutils) is needed to read ngspice's answers line by line")
        env = dict(os.environ, PDK=PDK_NAME, PDK_ROOT=str(Path(root).parent), OMP_NUM_THREADS="1")
        self.command = "ngspice -p deck.sp"
        self.log = open(self.run_dir / "deck.log", "w")
        self.count = 0
        self.started = children_cpu()
        try:
            self.process = subprocess.Popen(
                ["stdbuf", "-oL", "ngspice", "-p", "deck.sp"], cwd=self.run_dir, env=env,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                text=True, bufsize=1)
        except FileNotFoundError:
            raise SessionError("ngspice is not installed or not on PATH") from None
        self.loading = self.send([])

    def send(self, commands):
        """Send commands; the lines ngspice printed for them, up to the marker."""
        self.count += 1
        marker = f"@@ done {self.count}"
        text = "".join(f"{command}\n" for command in commands) + f"echo {marker}\n"
        self.log.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SessionError(f"ngspice ended before batch {self.count}; see "
                               f"{self.run_dir / 'deck.log'}") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SessionError(f"ngspice ended inside batch {self.count}; see "
                                   f"{self.run_dir / 'deck.log'}")
            self.log.write(line)
            if line.strip() == marker:
                return lines
            if re.sub(r"^ngspice \d+ -> ", "", line.strip()) != f"echo {marker}":
                lines.append(line.rstrip("\n"))

    def close(self):
        """Quit ngspice; its exit code and the CPU it used."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        self.log.write(self.process.stdout.read())
        code = self.process.wait()
        self.log.close()
        return code, children_cpu() - self.started

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        if not self.log.closed:
            self.log.close()


# ============================================================================
# Leakage session
# ============================================================================

def _node_params(cell_states):
    """Nodes that get a nodeset: those driven in every state.

    A node that floats between off devices in some state keeps its clock-in
    value, which at another temperature can pull Newton into the other stored
    state, so such nodes get no nodeset at all.
    """
    nodes = []
    for node in cell_states.internal:
        if any(state.nodes.get(node) is None for state in cell_states.states):
            continue
        nodes.append({"probe": f"xdut.{node}", "param": "ns_" + re.sub(r"\W", "_", node)})
    for pin in cell_states.outputs:
        nodes.append({"probe": pin, "param": "ns_out_" + re.sub(r"\W", "_", pin)})
    return nodes


def leakage_deck(cell_states, corner, ports, netlist_text, kit_version, temps=ALL_TEMPS,
                 states=None, options=""):
    states = cell_states.states if states is None else states
    steps = max(len(state.sequence) for state in states) + PAD_STEPS
    rows = []
    for state in states:
        sequence = state.sequence + [state.sequence[-1]] * (steps - len(state.sequence))
        rows.append({
            "index": state.index, "label": state.label, "inputs": state.inputs,
            "steps": {pin: [vector[pin] for vector in sequence] for pin in cell_states.inputs},
        })
    probes = ["i(vvdd)"] + [f"i(v{pin.lower()})" for pin in cell_states.inputs]
    probes += [f"v(xdut.{node})" for node in cell_states.storage_nodes]
    probes += [f"v({pin})" for pin in cell_states.outputs]
    return render(
        "leakage.sp", cell=cell_states.cell, corner=corner, kit_version=kit_version,
        netlist_sha=kitmod.sha256_text(netlist_text), netlist_path="cell.sp",
        inputs=cell_states.inputs, nodes=_node_params(cell_states), ports=ports,
        steps=steps, step_ns=STEP_NS, edge_ns=EDGE_NS, max_step_ps=MAX_STEP_PS,
        states=rows, temps=temps, probes=probes, options=options)


def split_blocks(text, marker):
    """Output lines per marker; also whether '@@ end' was reached and lines before any marker.

    marker is a pattern for the stripped marker line; its groups are the key.
    A marker line that it does not match closes the block before it.
    """
    blocks = {}
    before = []
    current = None
    ended = False
    for line in text.splitlines():
        stripped = line.strip()
        if stripped == "@@ end":
            ended = True
            current = None
            continue
        if stripped.startswith("@@ "):
            match = marker.match(stripped)
            current = match.groups() if match else None
            if current is not None:
                blocks.setdefault(current, [])
            continue
        if current is not None:
            blocks[current].append(line)
        elif not blocks:
            before.append(line)
    return blocks, ended, before


def parse_leakage(text, cell_states, corner, temps, states=None):
    """Per-state, per-temperature records from a session's output."""
    states = cell_states.states if states is None else states
    blocks, ended, lines_before = split_blocks(text, _MARKER)
    before = first_error("\n".join(lines_before))
    records = []
    for state in states:
        points = {}
        tran_lines = blocks.get((str(state.index), "tran"))
        for temp in temps:
            lines = blocks.get((str(state.index), f"temp {_temp_key(temp)}"))
            points[_temp_key(temp)] = _point(state, lines, tran_lines, cell_states, corner,
                                              ended, before)
        records.append({"index": state.index, "label": state.label, "points": points})
    return records


def _temp_key(temp):
    return f"{float(temp):g}"


def _point(state, lines, tran_lines, cell_states, corner, ended, before=None):
    point = {"power_w": None, "power_vdd_w": None, "voltages": {}, "currents": {},
             "held": False, "error": None}
    if before is not None:
        point["error"] = f"before the first state: {before}"
        return point
    if tran_lines is None:
        point["error"] = "the clock-in transient never started"
        return point
    for line in tran_lines:
        if ERROR_LINE.search(line):
            point["error"] = f"state set-up or clock-in transient: {line.strip()}"
            return point
    if lines is None:
        point["error"] = "no operating point was printed" + ("" if ended else " (session ended early)")
        return point
    values = {}
    for line in lines:
        if ERROR_LINE.search(line):
            point["error"] = f"operating point: {line.strip()}"
            return point
        match = _VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    vdd = corner.vdd
    try:
        current_vdd = values["i(vvdd)"]
        power = -vdd * current_vdd
        point["currents"]["VDD"] = current_vdd
        for pin in cell_states.inputs:
            current = values[f"i(v{pin.lower()})"]
            point["currents"][pin] = current
            power += -(state.inputs[pin] * vdd) * current
        for node in cell_states.storage_nodes:
            point["voltages"][node] = values[f"v(xdut.{node})".lower()]
        for pin in cell_states.outputs:
            point["voltages"][pin] = values[f"v({pin})".lower()]
    except KeyError as error:
        point["error"] = f"missing print of {error.args[0]}"
        return point
    point["power_w"] = power
    point["power_vdd_w"] = -vdd * current_vdd
    expected = {**state.storage, **state.outputs}
    worst = []
    for node, level in expected.items():
        if abs(point["voltages"][node] - level * vdd) > HELD_FRACTION * vdd:
            worst.append(f"{node}={point['voltages'][node]:.3f} V, expected {level}")
    point["held"] = not worst
    if worst:
        point["error"] = "state did not hold: " + ", ".join(worst)
    return point


# ============================================================================
# Cache
# ============================================================================

def deck_key(deck):
    return hashlib.sha256(deck.encode()).hexdigest()


def _cache_key(deck, record):
    # The key names the record format too, so a changed parser never reads a
    # record that an older one wrote from the same deck.
    return hashlib.sha256(f"{record}\n{deck}".encode()).hexdigest()


NUMBER = (int, float)


def check_fields(data, spec, where="record"):
    """Raise ValueError naming the first field of data that spec does not allow.

    spec is a type (or tuple of types), a dict of required keys ("*" for every
    value of a mapping), or a one-item list for every item of a list.
    """
    if isinstance(spec, dict):
        if not isinstance(data, dict):
            raise ValueError(f"{where} is not a mapping")
        for key, inner in spec.items():
            if key == "*":
                for name, value in data.items():
                    check_fields(value, inner, f"{where}.{name}")
            elif key not in data:
                raise ValueError(f"{where} lacks '{key}'")
            else:
                check_fields(data[key], inner, f"{where}.{key}")
    elif isinstance(spec, list):
        if not isinstance(data, list):
            raise ValueError(f"{where} is not a list")
        for number, item in enumerate(data):
            check_fields(item, spec[0], f"{where}[{number}]")
    else:
        allowed = spec if isinstance(spec, tuple) else (spec,)
        if not isinstance(data, allowed) or (isinstance(data, bool) and bool not in allowed):
            raise ValueError(f"{where} is {type(data).__name__}")


def cached(build, deck, record, spec=None, check=None):
    """The stored result of this deck and record format, or None.

    A record that cannot be used (cut short, not JSON, of another record
    format, a field missing or failing check) is treated as absent, with one
    line naming the file, so the session runs again and rewrites it.
    """
    path = cache_dir(build) / f"{_cache_key(deck, record)}.json"
    if not path.is_file():
        return None
    try:
        data = json.loads(path.read_text())
        if not isinstance(data, dict):
            raise ValueError("not a record")
        if data.get("record") != record:
            raise ValueError(f"record format '{data.get('record')}', expected '{record}'")
        if data.get("deck_sha256") != deck_key(deck):
            raise ValueError("written from another deck")
        if spec is not None:
            check_fields(data, spec)
        if check is not None:
            check(data)
    except (ValueError, UnicodeDecodeError) as error:
        log(f"cache: {path} cannot be used ({error}); simulating again")
        return None
    return data


def store(build, deck, result, record):
    folder = cache_dir(build)
    folder.mkdir(parents=True, exist_ok=True)
    key = _cache_key(deck, record)
    tmp = folder / f".{key}.{os.getpid()}.tmp"
    tmp.write_text(json.dumps({**result, "record": record}, indent=1, sort_keys=True))
    tmp.replace(folder / f"{key}.json")


# Stored leakage record; errors are never stored, so every point has numbers
LEAKAGE_SPEC = {
    "cell": str, "corner": str, "kit": str, "ngspice": str, "command": str,
    "deck_sha256": str, "temps": [str], "error": type(None),
    "states": [{
        "index": int, "label": str,
        "points": {"*": {"power_w": NUMBER, "power_vdd_w": NUMBER, "held": bool,
                         "error": type(None), "voltages": {"*": NUMBER},
                         "currents": {"*": NUMBER}}},
    }],
}


def _check_population(data, states, temps):
    found = [(record["index"], sorted(record["points"])) for record in data["states"]]
    wanted = [(state.index, sorted(_temp_key(temp) for temp in temps)) for state in states]
    if found != wanted:
        raise ValueError("its states or temperatures are not those of the deck")
    if not all(point["held"] for record in data["states"] for point in record["points"].values()):
        raise ValueError("a point that did not hold")


def has_error(result):
    if result.get("error"):
        return True
    return any(point["error"] for record in result["states"] for point in record["points"].values())


# ============================================================================
# One cell at one corner
# ============================================================================

def measure(job):
    """Worker entry: one leakage session of one cell at one corner."""
    root = Path(job["root"])
    build = Path(job["build"])
    cell_states = job["cell_states"]
    corner = job["corner"]
    netlist_path = Path(job["netlist"])
    netlist_text = netlist_path.read_text()
    deck = leakage_deck(cell_states, corner, job["ports"], netlist_text, job["kit_version"],
                        temps=job["temps"], states=job.get("states"), options=job.get("options", ""))
    if job.get("use_cache", True):
        expected = cell_states.states if job.get("states") is None else job["states"]
        hit = cached(build, deck, RECORD, LEAKAGE_SPEC,
                     lambda data: _check_population(data, expected, job["temps"]))
        if hit is not None:
            hit["cached"] = True
            return hit
    run_dir = build / "run" / f"{cell_states.cell}__{corner.name}__{job.get('tag', 'leakage')}"
    code, text, command = run_ngspice(deck, run_dir, root, {"cell.sp": netlist_path})
    result = {
        "cell": cell_states.cell, "corner": corner.name, "kit": job["kit_version"],
        "ngspice": job["ngspice"], "command": command, "deck_sha256": deck_key(deck),
        "temps": [_temp_key(temp) for temp in job["temps"]], "error": None, "cached": False,
    }
    result["states"] = parse_leakage(text, cell_states, corner, job["temps"], job.get("states"))
    if code != 0:
        result["error"] = f"ngspice exited with code {code}; see {run_dir / 'deck.log'}"
    if not has_error(result):
        store(build, deck, result, RECORD)
    return result


def children_cpu():
    """User and system CPU of finished child processes, ngspice under a pool included."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_pool(function, jobs, workers=None, progress=None):
    """Run jobs in a pool of single-threaded workers; results in submission order."""
    workers = workers or len(os.sched_getaffinity(0))
    results = []
    if workers <= 1 or len(jobs) <= 1:
        for number, job in enumerate(jobs, start=1):
            results.append(function(job))
            if progress:
                progress(number, len(jobs), results[-1])
        return results
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(function, job) for job in jobs]
        for number, future in enumerate(futures, start=1):
            results.append(future.result())
            if progress:
                progress(number, len(jobs), results[-1])
    return results


def run_jobs(jobs, workers=None, progress=None):
    return run_pool(measure, jobs, workers, progress)


def log(message):
    print(message, file=sys.stderr, flush=True)
