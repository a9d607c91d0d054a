# Deliberate test bug: writes the enable of sg13g2_dlhq_1 in the sample library
# as "!GATE" and moves its GATE arcs to the other edge (GATE to Q falling_edge,
# setup and hold on the rising edge, the pulse width on the low pulse), as a
# writer that took the latch for one transparent low would.
# ----------------------------------------------------------------------------
# swap_latch_enable.py    Fault build step: latch enable sense swapped
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

CELL = "sg13g2_dlhq_1"
SWAPS = (
    ('enable : "GATE";', 'enable : "!GATE";'),
    ("timing_type : rising_edge;", "timing_type : falling_edge;"),
    ("timing_type : setup_falling;", "timing_type : setup_rising;"),
    ("timing_type : hold_falling;", "timing_type : hold_rising;"),
)

path = Path("build/liberty/sample/cla_sg13g2_slow_1p08V_125C.lib")
text = path.read_text()
start = text.index(f"  cell ({CELL}) {{")
end = text.find("\n  cell (", start + 1)
end = len(text) if end < 0 else end
body = text[start:end]
for old, new in SWAPS:
    if old not in body:
        sys.exit(f"{path}: {CELL} has no '{old}' to swap")
    body = body.replace(old, new)

# The GATE pulse width moves from the high pulse to the low one
pulse = re.compile(r"(timing_type : min_pulse_width;\s*\n\s*)rise_constraint")
if not pulse.search(body):
    sys.exit(f"{path}: {CELL} has no min_pulse_width rise_constraint to swap")
body = pulse.sub(r"\1fall_constraint", body)
path.write_text(text[:start] + body + text[end:])
