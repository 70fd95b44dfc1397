import importlib.util
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))

specification = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)


def test_slicer_plan_sweeps_every_offset_once_each_way():
    plan = bench.slicer_plan()
    offsets = sorted({offset for _, _, offset, _ in plan})
    assert offsets[0] == pytest.approx(bench.FIRST_OFFSET_S) and offsets[-1] == pytest.approx(bench.LAST_OFFSET_S)
    assert len(offsets) == 31
    for rising in (True, False):
        assert sorted(offset for *_, offset, edge in plan if edge == rising) == pytest.approx(offsets)

    # the data toggles at every planned edge, so the slicers on ck0 and ck180 see it rise and the others fall
    assert all(rising == (slicer % 2 == 0) for _, slicer, _, rising in plan)
    per_cycle = Counter(cycle for cycle, *_ in plan)
    assert min(per_cycle) == bench.SLICER_FIRST_CYCLE and set(per_cycle.values()) <= {2, 4}
    assert sorted(plan) == plan


def training_with(monkeypatch, tmp_path, passed, problems):
    figures = {name: 0.0 for name in bench.TRAINING_FIGURES} | {"training_problems": problems}
    monkeypatch.setattr(bench.logic_bench, "run_cases", lambda *arguments: [("training_on_model", passed)])
    monkeypatch.setattr(bench.logic_bench, "suite_figures", lambda *arguments: figures)
    return bench.training(tmp_path)


def test_training_problems_are_figures_and_a_bare_failure_is_an_error(monkeypatch, tmp_path):
    assert training_with(monkeypatch, tmp_path, True, 0) == []
    assert training_with(monkeypatch, tmp_path, False, 3) == ["training_on_model"]
    with pytest.raises(bench.logic_bench.BenchError):
        training_with(monkeypatch, tmp_path, False, 0)


def test_training_needs_every_figure(monkeypatch, tmp_path):
    monkeypatch.setattr(bench.logic_bench, "run_cases", lambda *arguments: [("training_on_model", False)])
    written = [f"{name} = 0.1" for name in bench.TRAINING_FIGURES if name != "training_problems"]
    (tmp_path / "training.figures").write_text("\n".join(written) + "\n")
    with pytest.raises(bench.logic_bench.BenchError):
        bench.training(tmp_path)
    (tmp_path / "training.figures").write_text("\n".join(written + ["training_problems = 2"]) + "\n")
    assert bench.training(tmp_path) == ["training_on_model"]
