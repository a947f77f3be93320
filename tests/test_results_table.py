import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import results_table  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| INL (model) | at most 1.5 | 0.45 | LSB | ff_hot | 0.33 | 0.45 | met on the schematic |
| Setup slack | at least 0 | 96.9 | ns | tt | 96.9 | 96.9 | met |
| Latch errors | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |"""

BENCHES = {"INL (model)": "model", "Setup slack": "flow", "Latch errors": "latch"}


def test_model_flow_and_circuit_rows():
    rows = results_table.relabel(TABLE, BENCHES).splitlines()
    assert rows[2].endswith("| met on the model |")
    assert "slow and fast Liberty" in rows[3] and "| tt |" not in rows[3]
    assert rows[4].endswith("| met on the schematic |") and "| tt |" in rows[4]


def test_unknown_row_fails():
    with pytest.raises(ValueError):
        results_table.relabel(TABLE, {"INL (model)": "model"})


def test_limits_give_each_row_its_bench(tmp_path):
    limits = tmp_path / "x.limits.toml"
    limits.write_text('[[spec]]\nname = "a"\nabout = "INL (model)"\nfigure = "model.inl_lsb"\n')
    assert results_table.benches_by_row(limits) == {"INL (model)": "model"}


def test_project_rows_count_beside_the_locked_ones(tmp_path):
    limits = tmp_path / "x.limits.toml"
    limits.write_text('[[spec]]\nname = "a"\nabout = "INL (model)"\nfigure = "model.inl_lsb"\n')
    project = tmp_path / "x.toml"
    project.write_text('[[spec]]\nname = "b"\nabout = "Far delay"\nfigure = "delay.far_td_us"\n')
    assert results_table.benches_by_row(limits, project) == {"INL (model)": "model", "Far delay": "delay"}
    assert results_table.benches_by_row(limits) == {"INL (model)": "model"}


def test_project_file_without_rows_adds_none(tmp_path):
    project = tmp_path / "x.toml"
    project.write_text('[[bench]]\nname = "delay"\ndeck = "d.sp"\n')
    assert results_table.benches_by_row(project) == {}
