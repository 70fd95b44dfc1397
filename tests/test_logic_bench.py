import pytest

from benches import logic
from benches.logic import BenchError

RESULTS = """<?xml version="1.0" encoding="UTF-8"?>
<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="reset_outputs_known" classname="datapath_cases" file="datapath_cases.py" lineno="1" time="0.1"
              sim_time_ns="145.0" ratio_time="1.0"/>
    <testcase name="prbs7_through_gearboxes" classname="datapath_cases" file="datapath_cases.py" lineno="2"
              time="1.0" sim_time_ns="40905.0" ratio_time="1.0">
      <failure message="one flipped bit gave 0 errors, not 3"/>
    </testcase>
    <testcase name="ring_counter" classname="datapath_cases" file="datapath_cases.py" lineno="3" time="0.2"
              sim_time_ns="13435.0" ratio_time="1.0"/>
  </testsuite>
</testsuites>
"""


def write(tmp_path, text, name="results.xml"):
    path = tmp_path / name
    path.write_text(text)
    return path


# CASE RESULTS

def test_one_failure_counted(tmp_path):
    results = logic.case_results(write(tmp_path, RESULTS))
    assert results == [("reset_outputs_known", True), ("prbs7_through_gearboxes", False), ("ring_counter", True)]


def test_error_counts_as_failure(tmp_path):
    text = RESULTS.replace('<failure message="one flipped bit gave 0 errors, not 3"/>', '<error message="crash"/>')
    assert [passed for _, passed in logic.case_results(write(tmp_path, text))] == [True, False, True]


def test_missing_results_fail(tmp_path):
    with pytest.raises(BenchError, match="no cocotb results"):
        logic.case_results(tmp_path / "results.xml")


def test_garbled_results_fail(tmp_path):
    with pytest.raises(BenchError, match="unreadable"):
        logic.case_results(write(tmp_path, RESULTS[:400]))


def test_skipped_case_fails(tmp_path):
    text = RESULTS.replace('sim_time_ns="13435.0" ratio_time="1.0"/>',
                           'sim_time_ns="0.0" ratio_time="1.0"><skipped/></testcase>')
    with pytest.raises(BenchError, match="ring_counter was skipped"):
        logic.case_results(write(tmp_path, text))


def test_results_without_cases_fail(tmp_path):
    with pytest.raises(BenchError, match="no test cases"):
        logic.case_results(write(tmp_path, '<testsuites><testsuite name="all"/></testsuites>'))


# FIGURES

def test_figures_read(tmp_path):
    path = write(tmp_path, "datapath_phase_sweep_cpu_s = 29.3\n\ndatapath_recentre_cycles = 10\n", "datapath.figures")
    assert logic.figure_file(path) == {"datapath_phase_sweep_cpu_s": 29.3, "datapath_recentre_cycles": 10.0}


def test_missing_figures_fail(tmp_path):
    with pytest.raises(BenchError, match="no figures"):
        logic.figure_file(tmp_path / "datapath.figures")


@pytest.mark.parametrize("line", ["datapath_recentre_cycles 10", "datapath_recentre_cycles = ten"])
def test_garbled_figure_fails(tmp_path, line):
    path = write(tmp_path, f"datapath_phase_sweep_cpu_s = 29.3\n{line}\n", "datapath.figures")
    with pytest.raises(BenchError, match="unparsed figure line"):
        logic.figure_file(path)


def test_suite_counts_match_the_case_modules():
    for name, (_, module, expected) in logic.SUITES.items():
        path = logic.CASES / f"{module}.py"
        if path.exists():
            assert path.read_text().count("@cocotb.test(") == expected, name
