import importlib.util
from pathlib import Path

import pytest

# Loaded by path, since benches/ also holds scripts whose names would shadow packages
SPEC = importlib.util.spec_from_file_location("training_plot",
                                              Path(__file__).resolve().parents[1] / "benches" / "training_plot.py")
training_plot = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(training_plot)

TRACE = """# lane 1, skew -0.45 UI, whole table tt_025C_1v80, written by the logic bench's training_tt case
# boundaries 8.56 33.48
# trained 18
visit,code,alignment,stable,errors,count
0,32,49,1,0,32
1,28,49,1,0,32
2,9,118,0,6,32
3,8,48,1,0,32
4,56,58,0,24,40
5,52,46,1,0,32
6,36,50,1,0,32
7,40,90,1,0,32
"""


def test_trace_read_and_kinds(tmp_path):
    path = tmp_path / "trace.csv"
    path.write_text(TRACE)
    header, visits = training_plot.read_trace(path)
    assert header["trained"] == [18.0]
    assert header["boundaries"] == [8.56, 33.48]
    assert visits[2] == (9, 118, 0, 6, 32)
    kinds = training_plot.visit_kinds(visits)
    # 49 to 48 is one bit; after the off-frequency code 46 is read afresh, 50 jumps by four bits, and 90 is then
    # the new reference
    assert kinds == ["reference", "reference", "no alignment", "moved by one bit", "off frequency", "reference",
                     "other alignment", "reference"]


def test_move_of_minus_one_wraps():
    visits = [(32, 0, 1, 0, 32), (33, 126, 1, 0, 32), (34, 1, 1, 0, 32), (35, 2, 1, 0, 32)]
    assert training_plot.visit_kinds(visits) == ["reference", "moved by one bit", "moved by one bit",
                                                 "other alignment"]


def test_count_one_off_is_on_frequency():
    visits = [(32, 5, 1, 0, 31), (33, 5, 1, 0, 33), (34, 5, 1, 0, 34), (35, 5, 1, 0, 30)]
    assert training_plot.visit_kinds(visits) == ["reference", "reference", "off frequency", "off frequency"]


def test_missing_or_garbled_trace_fails(tmp_path):
    with pytest.raises(training_plot.TraceError):
        training_plot.read_trace(tmp_path / "none.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(TRACE.replace("3,8,48,1,0,32", "3,8,forty-eight,1,0,32"))
    with pytest.raises(training_plot.TraceError):
        training_plot.read_trace(garbled)
    untrained = tmp_path / "untrained.csv"
    untrained.write_text(TRACE.replace("# trained 18\n", ""))
    with pytest.raises(training_plot.TraceError):
        training_plot.read_trace(untrained)
