# ----------------------------------------------------------------------------
# make_cases.py    Writes the measured leakage case files of the tests
# ----------------------------------------------------------------------------
#
# Run from the project root after `cutoff-leakage-audit measure`; it writes
# tests/cases/CELL_CORNER_leakage.json from build/results.

import json
from pathlib import Path

CORNER = "slow_1p08V_125C"
TEMP   = "125"
CELLS  = (("sg13g2_slgcp_1", "slgcp_1"), ("sg13g2_dlhq_1", "dlhq_1"), ("sg13g2_dfrbpq_1", "dfrbpq_1"))


def main():
    for cell, name in CELLS:
        result = json.loads(Path(f"build/results/{cell}__{CORNER}.json").read_text())
        if result["corner"] != CORNER or result["error"]:
            raise SystemExit(f"{cell}: no clean result at {CORNER}")
        records = []
        for record in result["states"]:
            point = record["points"][TEMP]
            if point["error"] or not point["held"]:
                raise SystemExit(f"{cell} {record['label']}: {point['error']}")
            records.append({"index": record["index"], "label": record["label"],
                            "power_w": point["power_w"]})
        case = {
            "generated_by": f"cutoff-leakage-audit measure, {CORNER}, ngspice {result['ngspice']}",
            "generated": True,
            "generator": "tools/make_cases.py",
            "source": f"build/results/{cell}__{CORNER}.json",
            "cell": cell, "corner": CORNER, "temperature": float(TEMP), "kit": result["kit"],
            "deck_sha256": result["deck_sha256"],
            "states": records,
        }
        path = Path(f"tests/cases/{name}_{CORNER}_leakage.json")
        path.write_text(json.dumps(case, indent=1) + "\n")
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
