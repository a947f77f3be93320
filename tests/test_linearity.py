from pathlib import Path

import numpy as np
import pytest

from khabit.linearity import CurveError, block_passes, linearity, read_curves

CASES = Path(__file__).parent / "cases"
PER_LSB = 8


def sweep(levels, bits=3):
    """Codes of a uniform sweep for the given transition levels, in LSB."""
    top = (1 << bits) - 1
    inputs = -2.0 + np.arange((top + 4) * PER_LSB + 1) / PER_LSB
    codes = np.searchsorted(np.asarray(levels, dtype=float), inputs, side="right")
    return inputs, codes


def test_ideal_curve_is_flat():
    result = linearity(*sweep([1, 2, 3, 4, 5, 6, 7]), bits=3)
    assert np.allclose(result.inl, 0.0)
    assert np.allclose(result.dnl, 0.0)
    assert result.lsb == pytest.approx(1.0)
    assert result.missing == []


def test_known_step_error():
    # code 3 starts half an LSB late: code 2 is wide, code 3 narrow
    result = linearity(*sweep([1, 2, 3.5, 4, 5, 6, 7]), bits=3)
    assert result.inl[2] == pytest.approx(0.5)
    assert result.dnl[1] == pytest.approx(0.5)
    assert result.dnl[2] == pytest.approx(-0.5)
    assert result.inl_max == pytest.approx(0.5)
    assert result.dnl_max == pytest.approx(0.5)


def test_gain_is_taken_out():
    result = linearity(*sweep([1.0 + 1.25 * k for k in range(7)]), bits=3)
    assert result.lsb == pytest.approx(1.25)
    assert np.allclose(result.inl, 0.0)


def test_missing_code():
    result = linearity(*sweep([1, 2, 3.5, 3.5, 5, 6, 7]), bits=3)
    assert result.missing == [3]
    assert result.dnl[2] == pytest.approx(-1.0)
    assert not block_passes(result)


@pytest.mark.parametrize("levels, worst, where", [
    ([1, 2, 3.75, 4, 4.5, 6, 7], 0.75, 2),
    ([1, 2, 3.5, 4, 4.25, 6, 7], -0.75, 4),
])
def test_worst_inl_in_either_order(levels, worst, where):
    result = linearity(*sweep(levels), bits=3)
    assert result.inl_max == pytest.approx(abs(worst))
    assert result.inl[where] == pytest.approx(worst)


def test_pass_rule_limit():
    assert block_passes(linearity(*sweep([1, 2, 4.5, 5, 5.5, 6, 7]), bits=3), inl_limit=1.5)
    assert not block_passes(linearity(*sweep([1, 2, 4.75, 5, 5.5, 6, 7]), bits=3), inl_limit=1.5)


def test_sweep_must_cover_the_range():
    inputs, codes = sweep([1, 2, 3, 4, 5, 6, 7])
    with pytest.raises(CurveError):
        linearity(inputs[:40], codes[:40], bits=3)


def test_uneven_sweep_fails():
    inputs, codes = sweep([1, 2, 3, 4, 5, 6, 7])
    inputs = inputs.copy()
    inputs[10] += 0.05
    with pytest.raises(CurveError):
        linearity(inputs, codes, bits=3)


def test_code_out_of_range_fails():
    inputs, codes = sweep([1, 2, 3, 4, 5, 6, 7])
    with pytest.raises(CurveError):
        linearity(inputs, codes + 1, bits=3)


def test_case_files():
    curves = read_curves(CASES / "transfer_ideal3.csv")
    assert sorted(curves) == [0, 1]
    assert linearity(*curves[1], bits=3).inl_max == pytest.approx(0.0)
    with pytest.raises(CurveError):
        read_curves(CASES / "transfer_garbled.csv")
    with pytest.raises(CurveError):
        linearity(*read_curves(CASES / "transfer_short.csv")[0], bits=3)
    with pytest.raises(CurveError):
        read_curves(CASES / "no_such_curve.csv")
