#!/usr/bin/env python3
import argparse
import math
import os
import resource
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))

CASES = ROOT / "benches" / "logic_cases"

# Each suite is one Icarus build of its top with one cocotb module of cases. EXPECTED is the number of cases in
# the module, so a module that stops early or loses a case fails the bench rather than passing short.
SUITES = {
    "datapath": ("lane_datapath", "datapath_cases", 9),
    "slice": ("santilo_logic", "slice_cases", 8),
    "reset": ("santilo_logic", "reset_cases", 1),
}

# Figures that a suite's cases must write whenever the suite runs
FIGURES = {"slice": ["training_us"], "reset": ["reset_unknowns"]}


class BenchError(Exception):
    pass


def case_results(path):
    """(name, passed) for every test case of a cocotb results.xml."""
    if not Path(path).is_file():
        raise BenchError(f"no cocotb results at {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"unreadable cocotb results at {path}: {error}") from None
    results = []
    for case in tree.getroot().iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"a test case without a name in {path}")
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        if skipped:
            raise BenchError(f"case {name} was skipped in {path}")
        results.append((name, not failed))
    if not results:
        raise BenchError(f"no test cases in {path}")
    return results


def figure_file(path):
    """name = value lines that the cases write for the bench to print."""
    if not Path(path).is_file():
        raise BenchError(f"no figures at {path}")
    figures = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        name, sep, value = line.partition("=")
        if not sep:
            raise BenchError(f"unparsed figure line {line!r} in {path}")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise BenchError(f"unparsed figure line {line!r} in {path}") from None
    return figures


def run_cases(name, top, module, expected, folder, extra_env=None):
    """One Icarus build of top and one run of a cocotb module of cases in folder/name; (case, passed) for each
    case, which must number expected."""
    from cocotb_tools.runner import get_runner

    build = folder / name
    runner = get_runner("icarus")
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel=top, build_dir=build, always=True,
                 timescale=("1ps", "1ps"), build_args=["-g2012"])
    results = build / "results.xml"
    figures = folder / f"{name}.figures"
    for stale in (results, figures):
        stale.unlink(missing_ok=True)
    environment = {"LOGIC_FIGURES": str(figures), "PYTHONPATH": str(ROOT)} | (extra_env or {})
    runner.test(hdl_toplevel=top, test_module=module, test_dir=CASES, build_dir=build, results_xml=results, seed=1,
                extra_env=environment)
    cases = case_results(results)
    if len(cases) != expected:
        raise BenchError(f"suite {name} ran {len(cases)} cases against {expected}")
    return cases


def run_suite(name, folder):
    top, module, expected = SUITES[name]
    return run_cases(name, top, module, expected, folder)


def suite_figures(name, folder, required=()):
    """The figures a suite's cases wrote, each of required among them."""
    path = folder / f"{name}.figures"
    written = figure_file(path) if path.exists() or required else {}
    for figure in required:
        if figure not in written:
            raise BenchError(f"suite {name} wrote no {figure}")
    return written


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--suite", action="append", help="run only these suites")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).absolute()
    folder.mkdir(parents=True, exist_ok=True)

    names = arguments.suite or list(SUITES)
    failures = 0
    figures = {}
    for name in names:
        for case, passed in run_suite(name, folder):
            if not passed:
                failures += 1
                print(f"note: failed {name}.{case}")
        figures.update(suite_figures(name, folder, FIGURES.get(name, [])))

    print(f"failures = {failures}")
    for name, value in figures.items():
        if math.isfinite(value):
            print(f"{name} = {value:g}")
        else:
            print(f"note: {name} is {value}, not a figure")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"bench_cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"error: {error}")
        sys.exit(1)
