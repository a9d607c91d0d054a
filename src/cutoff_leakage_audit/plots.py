# ----------------------------------------------------------------------------
# plots.py    PNG plots of the fit and the thermal solver
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy
from matplotlib.collections import LineCollection

from .curves import EXTRAPOLATED_TEMPS, HELD_OUT_TEMPS, RANGE

PICOWATT = 1e-12


def fit_series(items):
    """Plain arrays of one cell and corner's fit plot, so a worker can draw it."""
    temps = numpy.linspace(min(EXTRAPOLATED_TEMPS), max(EXTRAPOLATED_TEMPS), 67)
    return {
        "lines": [numpy.column_stack([temps, item.fit.curve.power(temps) / PICOWATT])
                  for item in items],
        "fitted": [(temp, math.exp(log) / PICOWATT) for item in items
                   for temp, log in zip(item.fit.curve.temps, item.fit.curve.logs)],
        "unseen": [(row.temp, row.direct / PICOWATT) for item in items for row in item.unseen
                   if row.direct is not None],
        "outside": [(row.temp, row.direct / PICOWATT) for item in items for row in item.outside
                    if row.direct is not None],
        "count": len(items),
    }


def fit_plot(job):
    """ln P against T per state: fitted curve, fit, unseen and extrapolated points."""
    path = Path(job["path"])
    series = job["series"]
    path.parent.mkdir(parents=True, exist_ok=True)
    figure, axes = pyplot.subplots(figsize=(7, 4.5), dpi=100)
    figure.subplots_adjust(left=0.12, right=0.97, bottom=0.12, top=0.92)
    axes.add_collection(LineCollection(series["lines"], colors="0.6", linewidths=0.6))

    # Markers, one artist per kind
    for name, marker, color, label in (
            ("fitted", "o", "tab:blue", "fit points (fitted)"),
            ("unseen", "x", "tab:green",
             f"unseen, direct ({', '.join(f'{temp:g}' for temp in HELD_OUT_TEMPS)} °C)"),
            ("outside", "^", "tab:red", "extrapolated, direct")):
        if series[name]:
            axes.plot(*zip(*series[name]), marker, color=color, markersize=3, linestyle="none",
                      label=label)

    axes.axvspan(RANGE[0], RANGE[1], color="0.95", zorder=0)
    axes.set_yscale("log")
    axes.autoscale_view()
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("leakage, all sources (pW, log scale)")
    axes.set_title(f"{job['title']}: {series['count']} states")
    axes.legend(fontsize=7, loc="upper left")
    figure.savefig(path)
    pyplot.close(figure)
    return str(path)
