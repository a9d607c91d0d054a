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


def thermal_plot(path, title, ambient, theta, dynamic_w, leakage, point):
    """g(T) = Ta + θ(Pdyn + Pleak(T)) - T with the operating point or the tangent."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    marks = [value for value in (point.temperature, point.tangent) if value is not None]
    high = max(marks + [ambient + 10.0])
    low = ambient - 0.1 * (high - ambient) - 1
    high += 0.2 * (high - ambient) + 1
    temps = numpy.linspace(low, high, 201)
    gaps = [ambient + theta * (dynamic_w + leakage.power(temp)) - temp for temp in temps]
    figure, axes = pyplot.subplots(figsize=(7, 4.5), dpi=100)
    figure.subplots_adjust(left=0.12, right=0.97, bottom=0.12, top=0.92)
    axes.plot(temps, gaps, color="tab:blue", label="g(T)")
    axes.axhline(0, color="0.5", linewidth=0.8)
    axes.axvspan(RANGE[0], RANGE[1], color="0.95", zorder=0)
    if point.temperature is not None:
        axes.plot([point.temperature], [0], "o", color="tab:green",
                  label=f"operating point {point.temperature:.2f} °C")
    if point.tangent is not None:
        tangent_gap = ambient + theta * (dynamic_w + leakage.power(point.tangent)) - point.tangent
        axes.plot([point.tangent], [tangent_gap], "s", color="tab:red",
                  label=f"tangent θ·dPleak/dT = 1 at {point.tangent:.2f} °C")
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("g(T) (K)")
    axes.set_title(title + (": runs away" if point.runaway else ""))
    axes.legend(fontsize=7)
    figure.savefig(path)
    pyplot.close(figure)
