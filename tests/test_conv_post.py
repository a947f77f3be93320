import shutil
from pathlib import Path

import pytest

from khabit import conv_post

CASES = Path(__file__).parent / "cases"
POWER_LOG = "p_block0_uw = 4.1\np_block1_uw = 4.3\np_block2_uw = 4.6\np_block3_uw = 5.2\n"


def run_case(tmp_path, case, codes="20,85,170,235", log=POWER_LOG):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "conv.vcd")
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    return conv_post.main(["--codes", codes, "--dir", str(tmp_path)])


def test_forced_codes(tmp_path, capsys):
    assert run_case(tmp_path, "conv_forced.vcd") == 0
    out = capsys.readouterr().out.split("\n")
    assert out[:5] == ["code20 = 20", "code85 = 85", "code170 = 170", "code235 = 235", "p_block_uw = 5.2"]


def test_samples_on_the_rising_edge(tmp_path, capsys):
    assert run_case(tmp_path, "conv_edges.vcd", codes="127,128,0,255") == 0
    out = capsys.readouterr().out
    assert "code127 = 127\ncode128 = 128\ncode0 = 0\ncode255 = 255\n" in out


@pytest.mark.parametrize("case", ["conv_short.vcd", "conv_unknown.vcd", "conv_garbled.vcd", None])
def test_bad_stream_fails(tmp_path, case):
    assert run_case(tmp_path, case) == 1


def test_wrong_row_count_fails(tmp_path):
    assert run_case(tmp_path, "conv_forced.vcd", codes="20,85,170") == 1


def test_worst_power_either_order():
    assert conv_post.block_power("p_block0_uw = 6.5\np_block1_uw = 2.0\n", 2) == 6.5
    assert conv_post.block_power("p_block0_uw = 2.0\np_block1_uw = 6.5\n", 2) == 6.5


@pytest.mark.parametrize("log", ["p_block0_uw = 4.1\n", "p_block0_uw = 4.1\np_block1_uw = abc\n", ""])
def test_bad_power_fails(log):
    with pytest.raises(conv_post.DecodeError):
        conv_post.block_power(log, 2)


def test_missing_log_fails(tmp_path):
    assert run_case(tmp_path, "conv_forced.vcd", log=None) == 1
