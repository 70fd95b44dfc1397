import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from model import measured
from model.ring import RingTable
from model.sampling import UniformClosure

# Loaded by path, since benches/ also holds scripts whose names would shadow packages
ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("bathtub_plot", ROOT / "benches" / "bathtub_plot.py")
bathtub_plot = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bathtub_plot)

CASES = Path(__file__).parent / "cases"
TABLE = CASES / "ring_table_tt_025C_1v80.csv"
LOG = CASES / "lane_command_log_tt.txt"

# The model bench's parameters at tt
PARAMETERS = {"clock_delay_s": 1.2648845178920393e-09,
              "spacing_errors_s": [2.073173406233842e-12, 4.581145397691721e-12, -4.004956694750215e-12,
                                   -2.6493621091747274e-12],
              "source_delay_s": 7.263623630218541e-10, "sampling_offset_s": 34.5e-12, "threshold_offset_s": -3e-12,
              "corner": "tt_025C_1v80", "vdd": 1.8, "driver_edge_rise_s": 4.702731639915918e-11,
              "driver_edge_fall_s": 3.1631785721868334e-11}

TRAINING = """band_trim_us = 26.1450
training_us = 12.1200
band_code_trained = 49
detune_code_trained = 17
margin_ui = 0.4735
"""


def lane_folder(folder, parameters=PARAMETERS, training=TRAINING, log=None):
    shutil.copy(TABLE, folder / measured.TABLE)
    measured.write_parameters(folder, parameters)
    (folder / bathtub_plot.TRAINING).write_text(training)
    (folder / bathtub_plot.LOG).write_text(LOG.read_text() if log is None else log)
    return folder


# READERS

def test_run_read_from_a_lane_folder(tmp_path):
    run = bathtub_plot.read_run(lane_folder(tmp_path))
    assert run.corner == "tt_025C_1v80"
    assert (run.band, run.code) == (49, 17)
    assert run.figures == {"margin_transistor_early_ui": 0.4580, "margin_transistor_late_ui": 0.4410,
                           "margin_model_early_ui": 0.4640, "margin_model_late_ui": 0.4863}
    assert run.lead == 0


def test_notes_and_other_figures_in_the_log_are_passed_over(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("note: margin_transistor_early_ui = 0.1 would be wrong here\nmargin_transistor_early_ui = "
                    "0.25\nmargin_transistor_late_ui = 0.5\nwrote x = y\n")
    assert bathtub_plot.read_figures(path, ["margin_transistor_late_ui", "margin_transistor_early_ui"]) == {
        "margin_transistor_late_ui": 0.5, "margin_transistor_early_ui": 0.25}


@pytest.mark.parametrize("change", [
    lambda text: text.replace("margin_transistor_early_ui = 0.4580", "margin_transistor_early_ui = 0.45x0"),
    lambda text: text.replace("margin_transistor_late_ui = 0.4410\n", ""),
    lambda text: text.replace("margin_transistor_late_ui = 0.4410", "margin_transistor_late_ui 0.4410"),
    lambda text: text.replace("margin_model_early_ui = 0.4640", "margin_model_early_ui = nan"),
    lambda text: text.replace("margin_model_late_ui = 0.4863", "margin_model_late_ui = -0.1"),
    lambda text: text + "margin_transistor_early_ui = 0.4000\n",
    lambda text: text.replace("aggressor_lead_bits = 0\n", ""),
    lambda text: text.replace("aggressor_lead_bits = 0", "aggressor_lead_bits = 1.5"),
    lambda text: text.replace("aggressor_lead_bits = 0", "aggressor_lead_bits = 127"),
    lambda text: "",
], ids=["garbled", "missing", "no equals sign", "nan", "negative", "given twice", "no lead", "fractional lead",
        "lead past the pattern", "empty"])
def test_garbled_log_fails(tmp_path, change):
    folder = lane_folder(tmp_path, log=change(LOG.read_text()))
    with pytest.raises(bathtub_plot.PlotError):
        bathtub_plot.read_run(folder)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("detune_code_trained = 17\n", ""),
    lambda text: text.replace("detune_code_trained = 17", "detune_code_trained = 17.5"),
    lambda text: text.replace("detune_code_trained = 17", "detune_code_trained = 64"),
    lambda text: text.replace("band_code_trained = 49", "band_code_trained = -1"),
    lambda text: text.replace("training_us = 12.1200", "training_us: 12.12"),
    lambda text: text + "lane0 skew 17.52\n",
], ids=["missing", "fraction", "past 63", "negative band", "colon", "unparsed line"])
def test_garbled_training_figures_fail(tmp_path, change):
    folder = lane_folder(tmp_path, training=change(TRAINING))
    with pytest.raises(bathtub_plot.PlotError):
        bathtub_plot.read_run(folder)


@pytest.mark.parametrize("name", [bathtub_plot.LOG, bathtub_plot.TRAINING, measured.TABLE, measured.PARAMETERS])
def test_missing_file_fails(tmp_path, name):
    folder = lane_folder(tmp_path)
    (folder / name).unlink()
    with pytest.raises(bathtub_plot.PlotError):
        bathtub_plot.read_run(folder)


def test_missing_folder_and_corners_that_disagree_fail(tmp_path):
    with pytest.raises(bathtub_plot.PlotError):
        bathtub_plot.read_run(tmp_path / "none")
    folder = lane_folder(tmp_path, parameters=PARAMETERS | {"corner": "ss_105C_1v71"})
    with pytest.raises(bathtub_plot.PlotError):
        bathtub_plot.read_run(folder)


def test_generator_exits_non_zero_and_draws_nothing_on_a_missing_folder(tmp_path):
    lane_folder(tmp_path)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "bathtub_plot.py"), "--run", "test", str(tmp_path),
                           str(tmp_path), str(tmp_path / "none")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "no lane run folder" in done.stderr
    assert not list(tmp_path.glob("*.png"))


# SCAN

def test_locked_codes_follow_the_band():
    table = RingTable.from_csv(TABLE)
    assert bathtub_plot.locked_codes(table, 49) == list(range(3, 56))
    assert bathtub_plot.locked_codes(table, 41) == list(range(27, 64))


def test_scan_on_crossings_at_the_boundaries_splits_the_ui_at_the_sampling_position():
    # With every crossing on its bit boundary and no spacing error, a sampling instant x UI after the eye centre
    # has 0.5 + x UI before it and 0.5 - x UI after it.
    table = RingTable.from_csv(TABLE)
    parameters = PARAMETERS | {"spacing_errors_s": [0.0] * 4, "threshold_offset_s": 0.0}
    points = bathtub_plot.scan(table, parameters, UniformClosure(0.0), 49, [4, 10, 17, 30, 45], cycles=64)
    positions = [point.position_ui for point in points]
    assert positions == sorted(positions)
    assert min(positions) < -0.2 and max(positions) > 0.2
    for point in points:
        assert point.early_ui == pytest.approx(0.5 + point.position_ui, abs=2e-3)
        assert point.late_ui == pytest.approx(0.5 - point.position_ui, abs=2e-3)


def test_scan_at_the_trained_code_gives_margin_at_and_the_lane_bench_figure(tmp_path):
    run = bathtub_plot.read_run(lane_folder(tmp_path))
    found = measured.crossings(run.parameters, measured.responses(run.parameters))
    points = bathtub_plot.scan(run.table, run.parameters, found, run.band, [30, 17])
    reference = measured.margin_at(run.table, run.parameters, found, run.band, run.code, bathtub_plot.SCAN_CYCLES)
    trained = bathtub_plot.trained_point(run, points)
    assert trained.code == 17 and points[1] == trained
    assert (trained.early_ui, trained.late_ui) == (reference.early_ui, reference.late_ui)
    assert trained.early_ui != pytest.approx(trained.late_ui, abs=0.01)

    # the lane bench's model margin from another table or code fails, on either side
    for name in ("margin_model_early_ui", "margin_model_late_ui"):
        moved = run._replace(figures=run.figures | {name: run.figures[name] + 0.01})
        with pytest.raises(bathtub_plot.PlotError):
            bathtub_plot.trained_point(moved, points)
    with pytest.raises(bathtub_plot.PlotError):
        bathtub_plot.trained_point(run, points[:1])


def test_scan_takes_the_lane_s_aggressor_lead(tmp_path):
    run = bathtub_plot.read_run(lane_folder(tmp_path, log=LOG.read_text().replace("aggressor_lead_bits = 0",
                                                                                   "aggressor_lead_bits = 5")))
    steps = measured.responses(run.parameters)
    shifted = measured.margin_at(run.table, run.parameters, measured.crossings(run.parameters, steps, lead=5),
                                 run.band, 30, bathtub_plot.SCAN_CYCLES)
    plain = measured.margin_at(run.table, run.parameters, measured.crossings(run.parameters, steps), run.band, 30,
                               bathtub_plot.SCAN_CYCLES)
    run = run._replace(code=30, figures=run.figures | {"margin_model_early_ui": round(shifted.early_ui, 4),
                                                       "margin_model_late_ui": round(shifted.late_ui, 4)})
    points, trained = bathtub_plot.scan_run(run)
    assert (trained.early_ui, trained.late_ui) == (shifted.early_ui, shifted.late_ui)
    assert (shifted.early_ui, shifted.late_ui) != (plain.early_ui, plain.late_ui)


def test_trained_code_that_does_not_lock_fails_before_the_scan(tmp_path):
    folder = lane_folder(tmp_path, training=TRAINING.replace("detune_code_trained = 17", "detune_code_trained = 60"))
    with pytest.raises(bathtub_plot.PlotError):
        bathtub_plot.scan_run(bathtub_plot.read_run(folder))


# PLOT

def test_plot_says_what_generated_it(tmp_path):
    run = bathtub_plot.read_run(lane_folder(tmp_path))
    points = [bathtub_plot.Point(17, -0.01, 0.46, 0.48), bathtub_plot.Point(30, 0.3, 0.78, 0.17)]
    png = tmp_path / "bathtub.png"
    bathtub_plot.draw(run, points, points[0], "commit 0123abc", png)
    data = png.read_bytes()
    assert data.startswith(b"\x89PNG")
    assert b"Generated by benches/bathtub_plot.py" in data and b"commit 0123abc" in data
