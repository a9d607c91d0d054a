# ----------------------------------------------------------------------------
# test_plots.py    Fit and thermal plots written to new folders
# ----------------------------------------------------------------------------

from types import SimpleNamespace

import numpy
import pytest

from cutoff_leakage_audit import plots

PNG = b"\x89PNG\r\n\x1a\n"


def _series():
    temps = numpy.linspace(-55.0, 150.0, 5)
    return {"lines": [numpy.column_stack([temps, 20.0 * numpy.exp(0.06 * (temps + 55.0))])],
            "fitted": [(-40.0, 50.0), (25.0, 2.4e3), (125.0, 9.5e5)],
            "unseen": [(65.0, 2.6e4)], "outside": [(150.0, 4.2e6)], "count": 1}


# ============================================================================
# Fit plot
# ============================================================================

def test_fit_plot_makes_its_folders(tmp_path):
    # Two levels missing, as report/plots/ is on a fresh build
    path = tmp_path / "report" / "plots" / "fit__sg13g2_dlhq_1__slow_1p08V_125C.png"
    written = plots.fit_plot({"path": str(path), "series": _series(),
                              "title": "sg13g2_dlhq_1 at slow_1p08V_125C"})
    assert written == str(path)
    assert path.read_bytes().startswith(PNG)


def test_fit_plot_into_an_existing_folder(tmp_path):
    path = tmp_path / "fit.png"
    plots.fit_plot({"path": path, "series": _series(), "title": "one state"})
    assert path.read_bytes().startswith(PNG)


def test_fit_plot_below_a_file_fails(tmp_path):
    (tmp_path / "report").write_text("not a folder\n")
    with pytest.raises(OSError):
        plots.fit_plot({"path": tmp_path / "report" / "plots" / "fit.png", "series": _series(),
                        "title": "one state"})


# ============================================================================
# Thermal plot
# ============================================================================

def test_thermal_plot_makes_its_folders(tmp_path):
    path = tmp_path / "report" / "plots" / "thermal__block.png"
    leakage = SimpleNamespace(power=lambda temp: 1e-3 * numpy.exp(0.05 * (temp - 25.0)))
    point = SimpleNamespace(temperature=31.2, tangent=None, runaway=False)
    plots.thermal_plot(path, "block", 25.0, 50.0, 0.1, leakage, point)
    assert path.read_bytes().startswith(PNG)
