import math

import numpy as np
import pytest

from khabit import model_bench
from khabit.model_bench import BenchError

HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.option seed=1 method=gear
"""


def test_mismatch_header_swaps_one_library():
    mos = model_bench.mismatch_header(HEADER, 205, "mos")
    assert "mos_tt_mismatch" in mos and "res_typ_mismatch" not in mos
    assert mos.count("_mismatch") == 2
    assert "seed=205" in mos and "seed=1 " not in mos
    res = model_bench.mismatch_header(HEADER, 101, "res")
    assert "res_typ_mismatch" in res and "mos_tt_mismatch" not in res


def test_mismatch_header_without_the_library_fails():
    with pytest.raises(BenchError):
        model_bench.mismatch_header(".lib /kit/cornerRES.lib res_typ\n.option seed=1\n", 1, "mos")
    with pytest.raises(BenchError):
        model_bench.mismatch_header(HEADER.replace("seed=1 ", ""), 1, "mos")


def test_figures_need_every_name():
    text = "ped0_mv = 5.57e-01\nped128_mv = -6.5e-01\nnoise = nan\n"
    assert model_bench.figures(text, ["ped0_mv", "ped128_mv"], "trip") == {"ped0_mv": 0.557, "ped128_mv": -0.65}
    with pytest.raises(BenchError):
        model_bench.figures(text, ["ped0_mv", "ped255_mv"], "trip")
    with pytest.raises(BenchError):
        model_bench.figures(text, ["noise"], "trip")


def test_delay_fit_recovers_dead_time_and_charge():
    overdrives = [1.0, 1.5, 2.0, 3.0, 5.0, 8.0]
    trip = {f"td{k}_us": 0.04 + 1.2 / od for k, od in enumerate(overdrives)}
    delay_fixed, charge = model_bench.delay_fit(trip)
    assert delay_fixed == pytest.approx(0.04, abs=1e-9)
    assert charge == pytest.approx(1.2, rel=1e-9)
    trip["td3_us"] = -0.1
    with pytest.raises(BenchError):
        model_bench.delay_fit(trip)


def write_step(path, slew_rate=3.0, tau=0.02, tail=-1e-3, tail_tau=0.3):
    time = np.arange(0, 2.5, 1e-4)
    step, start = model_bench.STEP_V, model_bench.STEP_START_US
    linear = slew_rate * tau
    slew_end = (step - linear) / slew_rate
    after = np.maximum(time - start, 0.0)
    error = np.where(after < slew_end, step - slew_rate * after,
                     linear * np.exp(-(after - slew_end) / tau))
    error = error + np.where(time > start, tail * np.exp(-after / tail_tau), 0.0)
    ramp = 1.95 - error
    np.savetxt(path, np.column_stack([time * 1e-6, ramp]))


def test_buffer_fit_recovers_the_step(tmp_path):
    write_step(tmp_path / "step.txt")
    fit = model_bench.buffer_fit(tmp_path / "step.txt")
    assert fit["slew_rate"] == pytest.approx(3.0, rel=0.01)
    assert fit["tau"] == pytest.approx(0.02, rel=0.15)
    assert fit["tail_tau"] == pytest.approx(0.3, rel=0.03)
    assert fit["tail_ratio"] == pytest.approx(-2e-3, rel=0.03)


def test_buffer_fit_without_a_step_fails(tmp_path):
    time = np.arange(0, 2.5, 1e-3)
    np.savetxt(tmp_path / "flat.txt", np.column_stack([time * 1e-6, np.full_like(time, 1.45)]))
    with pytest.raises(BenchError):
        model_bench.buffer_fit(tmp_path / "flat.txt")
    (tmp_path / "garbled.txt").write_text("0 1.45\n1e-9 one\n")
    with pytest.raises(BenchError):
        model_bench.buffer_fit(tmp_path / "garbled.txt")


def test_unit_sigma_of_a_known_string(tmp_path):
    drops = np.tile([0.9, 1.1], 128) * (1.0 / 256)
    taps = 1.2 + np.concatenate([[0.0], np.cumsum(drops)])
    row = np.column_stack([np.full(257, 3.3), taps]).ravel()
    np.savetxt(tmp_path / "taps.txt", row[None, :])
    assert model_bench.unit_sigma(tmp_path / "taps.txt") == pytest.approx(0.1 * math.sqrt(256 / 255), rel=1e-6)
    np.savetxt(tmp_path / "short.txt", row[None, :-2])
    with pytest.raises(BenchError):
        model_bench.unit_sigma(tmp_path / "short.txt")
