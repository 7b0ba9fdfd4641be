"""DCO table tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.dco import Dco  # noqa: E402


def test_linear_tables_add_up():
    print("linear tables")
    dco = Dco.linear(4.0e9, 17e6, 3.5e6, 0.5e6)
    assert dco.frequency(16, 1, 16) == pytest.approx(4.0e9)
    assert dco.frequency(17, 1, 16) - dco.frequency(16, 1, 16) == pytest.approx(17e6)
    assert dco.frequency(16, 0, 16) - dco.frequency(16, 1, 16) == pytest.approx(-3.5e6)
    assert dco.frequency(16, 1, 18.5) - dco.frequency(16, 1, 16) == pytest.approx(1.25e6)
    assert dco.coarse_step_hz == pytest.approx(17e6)
    assert dco.inter_step_hz == pytest.approx(3.5e6)
    assert dco.fine_step_hz == pytest.approx(0.5e6)


def test_uneven_tables_interpolate_fine_only():
    print("uneven fine table")
    fine = np.concatenate([np.zeros(16), np.full(16, 1e6)])
    dco = Dco(np.full(32, 4e9), np.zeros(8), fine)
    assert dco.frequency(0, 0, 15.25) == pytest.approx(4e9 + 0.25e6)
    assert dco.fine_step_hz == pytest.approx(1e6 / 31)
    with pytest.raises(ValueError):
        dco.frequency(0.5, 0, 3)


@pytest.mark.parametrize("coarse, inter, fine", [(32, 1, 16), (16, 8, 16), (16, 1, 31.5), (-1, 1, 16)])
def test_codes_outside_the_banks_fail(coarse, inter, fine):
    dco = Dco.linear(4.0e9, 17e6, 3.5e6, 0.5e6)
    with pytest.raises(ValueError):
        dco.frequency(coarse, inter, fine)


def test_wrong_tables_fail():
    print("tables of the wrong length or not finite")
    with pytest.raises(ValueError):
        Dco(np.zeros(31), np.zeros(8), np.zeros(32))
    with pytest.raises(ValueError):
        Dco(np.zeros(32), np.full(8, np.nan), np.zeros(32))


def test_tables_move_to_the_target_by_the_cube_law():
    print("a centre code at 3.8 GHz: the intermediate and fine steps grow by (4.0 / 3.8)^3 at 4 GHz")
    dco = Dco.linear(3.8e9, 17e6, 3.0e6, 0.46e6)
    moved = dco.at_frequency(4.0e9)
    scale = (4.0 / 3.8) ** 3
    assert moved.fine_step_hz == pytest.approx(0.46e6 * scale)
    assert moved.inter_step_hz == pytest.approx(3.0e6 * scale)
    assert moved.frequency(16, 1, 16) == pytest.approx(3.8e9)
    assert list(moved.coarse_hz) == list(dco.coarse_hz)


def test_tables_shrink_toward_a_lower_target():
    print("a centre code at 4.15 GHz: the steps shrink by (4.0 / 4.15)^3")
    moved = Dco.linear(4.15e9, 17e6, 3.0e6, 0.5e6).at_frequency(4.0e9)
    assert moved.fine_step_hz == pytest.approx(0.5e6 * (4.0 / 4.15) ** 3)


@pytest.mark.parametrize("target", [0.0, -4e9, float("nan")])
def test_bad_target_fails(target):
    with pytest.raises(ValueError):
        Dco.linear(4.0e9, 17e6, 3.0e6, 0.5e6).at_frequency(target)
