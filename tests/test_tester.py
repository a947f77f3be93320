from pathlib import Path

import numpy as np

from khabit import tester

CASES = Path(__file__).parent / "cases"
LSB_MV = 1000.0 / 256


def bump(amplitude):
    """Transitions 60 to 200 moved by a half sine, so INL peaks at code 130 with no missing code."""
    return {code: amplitude * np.sin(np.pi * (code - 60) / 140) for code in range(60, 201)}


def block_codes(shifts):
    """Codes of an 8-bit sweep at 4 points an LSB; shifts moves chosen transitions, in LSB."""
    levels = np.arange(1, 256, dtype=float)
    for code, shift in shifts.items():
        levels[code - 1] += shift
    units = -2.0 + np.arange((256 + 4) * 4 + 1) / 4
    return units, np.searchsorted(levels, units, side="right")


def write_curve(path, shifts, blocks=2, per_block=None):
    lines = ["block,input_mv,code"]
    for block in range(blocks):
        units, codes = block_codes(per_block[block] if per_block else shifts)
        lines += [f"{block},{1200.0 + unit * LSB_MV:.4f},{code}" for unit, code in zip(units, codes)]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_pass(tmp_path, capsys):
    curve = write_curve(tmp_path / "curve.csv", bump(0.5))
    assert tester.main([curve, str(CASES / "model_forced.log"), "--blocks", "2"]) == 0
    out = capsys.readouterr().out
    assert "code85 = 84" in out
    assert "inl_lsb = 0.500" in out
    assert out.rstrip().endswith("PASS")


def test_inl_over_the_limit_fails(tmp_path, capsys):
    curve = write_curve(tmp_path / "curve.csv", bump(1.75))
    assert tester.main([curve, str(CASES / "model_forced.log"), "--blocks", "2"]) == 1
    out = capsys.readouterr().out
    assert "missing_codes = 0" in out
    assert out.rstrip().endswith("FAIL")


def test_missing_code_fails(tmp_path, capsys):
    curve = write_curve(tmp_path / "curve.csv", {100: 1.0})
    assert tester.main([curve, str(CASES / "model_forced.log"), "--blocks", "2"]) == 1
    out = capsys.readouterr().out
    assert "missing_codes = 2" in out
    assert out.rstrip().endswith("FAIL")


def test_forced_code_two_off_fails(tmp_path, capsys):
    curve = write_curve(tmp_path / "curve.csv", {})
    assert tester.main([curve, str(CASES / "model_forced_far.log"), "--blocks", "2"]) == 1
    assert capsys.readouterr().out.rstrip().endswith("FAIL")


def test_missing_forced_code_fails(tmp_path, capsys):
    curve = write_curve(tmp_path / "curve.csv", {})
    assert tester.main([curve, str(CASES / "model_forced_short.log"), "--blocks", "2"]) == 1
    assert capsys.readouterr().out.rstrip().endswith("FAIL")


def test_too_few_blocks_fails(tmp_path, capsys):
    curve = write_curve(tmp_path / "curve.csv", {}, blocks=2)
    assert tester.main([curve, str(CASES / "model_forced.log"), "--blocks", "64"]) == 1
    assert capsys.readouterr().out.rstrip().endswith("FAIL")


def test_spread_of_offset(tmp_path, capsys):
    # block 1 sits a whole LSB later than block 0
    curve = tmp_path / "curve.csv"
    write_curve(curve, {})
    lines = curve.read_text().splitlines()
    body = [line for line in lines[1:] if line.startswith("0,")]
    shifted = [f"1,{float(line.split(',')[1]) + LSB_MV:.4f},{line.split(',')[2]}" for line in body]
    curve.write_text("\n".join([lines[0]] + body + shifted) + "\n")
    assert tester.main([str(curve), str(CASES / "model_forced.log"), "--blocks", "2"]) == 0
    out = capsys.readouterr().out
    assert "offset_sigma_lsb = 0.707" in out


def test_worst_block_in_either_order(tmp_path, capsys):
    for per_block in ([bump(1.75), bump(-0.25)], [bump(-0.25), bump(1.75)]):
        curve = write_curve(tmp_path / "curve.csv", None, per_block=per_block)
        assert tester.main([curve, str(CASES / "model_forced.log"), "--blocks", "2"]) == 1
        out = capsys.readouterr().out
        assert "inl_lsb = 1.750" in out
        assert out.rstrip().endswith("FAIL")


def test_garbled_curve_fails(capsys):
    assert tester.main([str(CASES / "transfer_garbled.csv"), str(CASES / "model_forced.log"), "--blocks", "1"]) == 1
    assert capsys.readouterr().out.rstrip().endswith("FAIL")
