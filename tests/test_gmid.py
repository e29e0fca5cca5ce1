# ------------------------------------------------------------------------------
# test_gmid.py        gm/ID table arithmetic and sweep reading
# ------------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import gmid  # noqa: E402

THERMAL_VOLTAGE = 0.025852


# ==== Known answers ===========================================================
def test_subthreshold_slope():
    slope_factor = 1.4
    vgs = np.arange(0.0, 0.4, 0.01)
    current = 1e-12 * np.exp(vgs / (slope_factor * THERMAL_VOLTAGE))
    expected = 1 / (slope_factor * THERMAL_VOLTAGE)
    assert np.allclose(gmid.gm_over_id(vgs, current), expected, rtol=1e-3)


def test_square_law():
    vgs = np.arange(0.6, 1.8, 0.005)
    current = 50e-6 * (vgs - 0.5) ** 2
    ratio = gmid.gm_over_id(vgs, current)
    at_one_volt = ratio[np.argmin(abs(vgs - 1.0))]
    assert at_one_volt == pytest.approx(2 / 0.5, rel=0.01)


def test_pfet_polarity_gives_the_same_ratio():
    vgs = -np.arange(0.6, 1.8, 0.005)
    current = -50e-6 * (-vgs - 0.5) ** 2
    ratio = gmid.gm_over_id(vgs, current)
    assert ratio[np.argmin(abs(vgs + 1.0))] == pytest.approx(4.0, rel=0.01)


def test_current_density_per_width_and_length_column():
    vgs = np.arange(0.0, 1.0, 0.1)
    currents = np.column_stack([1e-5 * np.exp(vgs), 2e-5 * np.exp(vgs)])
    rows = gmid.table_rows(vgs, currents, (0.15, 0.45), width=2.0)
    first = [row for row in rows if row[0] == 0.15]
    second = [row for row in rows if row[0] == 0.45]
    assert first[0][1] == pytest.approx(0.1)
    assert first[0][2] == pytest.approx(1e-5 * np.exp(0.1) / 2 * 1e6)
    assert second[0][2] == pytest.approx(2 * first[0][2])


# ==== Bad input ===============================================================
def test_missing_sweep_raises(tmp_path):
    with pytest.raises(OSError):
        gmid.read_sweep(tmp_path / "absent.dat", 3)


def test_garbled_sweep_raises(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text("0.0 1e-9 2e-9\nnot numbers here\n")
    with pytest.raises(ValueError):
        gmid.read_sweep(path, 2)


def test_wrong_column_count_raises(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text("\n".join(f"{v} 1e-6" for v in range(10)) + "\n")
    with pytest.raises(ValueError):
        gmid.read_sweep(path, 3)


def test_non_monotonic_sweep_raises():
    with pytest.raises(ValueError):
        gmid.gm_over_id([0.1, 0.3, 0.2, 0.4], [1e-9, 2e-9, 3e-9, 4e-9])


def test_zero_current_raises():
    with pytest.raises(ValueError):
        gmid.gm_over_id([0.1, 0.2, 0.3], [0.0, 1e-9, 2e-9])
