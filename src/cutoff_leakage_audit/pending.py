# ----------------------------------------------------------------------------
# pending.py    Pending list reader and accuracy-gate guard
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

# Accuracy gates never stand on the pending list
GATE_PATTERNS = (
    ("leakage kit median",          re.compile(r"kit.?median", re.I)),
    ("fit at unseen temperatures",  re.compile(r"held.?out|unseen", re.I)),
    ("timed paths",                 re.compile(r"timed.?path|path.?delay", re.I)),
    ("constraint tables between grid points",
                                    re.compile(r"constraint.?interpolation|constraint.?gate", re.I)),
    ("the energy's step convergence",
                                    re.compile(r"energy.?step|step.?convergence", re.I)),
    ("the command's arcs",          re.compile(r"^[^:\s]+:arcs(:|$)")),
    ("the command's reference",     re.compile(r"^[^:\s]+:reference(:|$)")),
)

PENDING  = Path("signoff", "pending")
LEFT_OUT = "cla:left_out:"

_ROW = re.compile(r"^(\S+)\s+(\S.*)$")
_KEY = re.compile(r"^[\w.*-]+(:[\w.*/!&|()\[\]-]+){1,2}$")


class PendingError(Exception):
    """A pending list that cannot be read, or that holds an accuracy gate."""


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no pending list")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = _ROW.match(line.strip())
        if not match or not _KEY.match(match.group(1)):
            raise PendingError(f"{path}:{number}: cannot read '{line.strip()}' as KEY REASON")
        rows.append((match.group(1), match.group(2).strip(), number))
    return rows


def gate_rows(rows):
    """Rows whose key names an accuracy gate, with the gate they name."""
    found = []
    for key, reason, number in rows:
        for gate, pattern in GATE_PATTERNS:
            if pattern.search(key):
                found.append((key, gate, number))
    return found


# ============================================================================
# Parts left out of the written library
# ============================================================================

def left_out_key(cell, corner, pin, timing_type, related, when=None):
    """Pending key of an arc or check left out of a corner's library: cell, corner, pins,
    type and when."""
    key = f"{LEFT_OUT}{cell}/{corner}/{pin}/{timing_type}/{related}"
    return key + (f"/{when.replace(' ', '')}" if when else "")


def left_out_failures(cells, corners, left_out, path=PENDING):
    """Parts left out of the library that the pending list does not name by their key, and
    rows naming a part of a cell and corner characterised here that this run wrote after all.

    A part whose model misses is left out of the library and must stand on the list by name
    with its measured error; one that does not is a failure of the run.
    """
    rows = read_rows(path)
    listed = {key for key, _, _ in rows}
    failures = [f"left out: {item['text']} (not listed in {path} as {item['key']})"
                for item in left_out if item["key"] not in listed]
    for item in left_out:
        if item["key"] in listed:
            print(f"left out and listed in {path}: {item['text']}", file=sys.stderr, flush=True)
    keys = {item["key"] for item in left_out}
    for key, _, number in rows:
        if not key.startswith(LEFT_OUT):
            continue
        cell, corner = (key[len(LEFT_OUT):].split("/") + [None])[:2]
        if cell in cells and corner in corners and key not in keys:
            failures.append(f"{path}:{number}: {key} names a part this run wrote; remove the row")
    return failures


# ============================================================================
# Stage
# ============================================================================

def run(path):
    """Print the list; 1 when it cannot be read or holds an accuracy gate."""
    try:
        rows = read_rows(path)
    except PendingError as error:
        print(f"cutoff-leakage-audit pending: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"Pending list {path}: {len(rows)} row(s)")
    for key, reason, _ in rows:
        print(f"  {key:40s} {reason}")
    gates = gate_rows(rows)
    for key, gate, number in gates:
        print(f"{path}:{number}: {key} names an accuracy gate ({gate}), which may never be pending")
    return 1 if gates else 0
