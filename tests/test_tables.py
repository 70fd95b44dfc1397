import math

import numpy
import pytest

from santilo import tables

PERIOD = 2.5e-9


def bench_output():
    """A ring bench's printed output with codes 0 and 1 not locked (the sweep went down to code 1), code 63 not
    entered and code 62 slipped; phases fall by 0.03 UI a code."""
    lines = ["ibias_scale = 1", "band_code = 49", "free_running_mhz = 399.349", "whole_table = 1",
             "deskew_early_ui = 0.786588",
             "note: detune code 1 is not locked (slipped, lag spread 280.48 ps over the last 10 ns of 105.0 ns)"]
    for code in range(64):
        if 2 <= code <= 61:
            lines.append(f"phase_code{code:02d}_ui = {(32 - code) * 0.03:.4f}")
        lines.append(f"locked_code{code:02d} = {int(2 <= code <= 61)}")
        if code == 1 or 2 <= code <= 62 and code != 40:
            lines.append(f"settling_code{code:02d}_ps = {0.5 + code / 100:.3f}")
        if 1 <= code <= 62:
            lines.append(f"dwell_code{code:02d}_ns = {20 + code / 2:.1f}")
    lines += ["note: sweeps: 2 decks", "simulated_ns = 3202.5", "bench_cpu_s = 591.5"]
    return "\n".join(lines) + "\n"


def table_of(text, tmp_path):
    figures = tables.read_figures(text)
    bench = tables.bench_rows(figures)
    free = {code: 370e6 + code * 1.25e6 for code in range(64)}
    path = tmp_path / "table.csv"
    tables.write(path, ["Ring table at tt_025C_1v80.", "Columns:"], tables.rows(bench, free))
    return path


# BENCH OUTPUT TO TABLE

def test_known_output_gives_the_known_table(tmp_path):
    path = table_of(bench_output(), tmp_path)
    lines = path.read_text().splitlines()
    assert lines[:3] == ["# Ring table at tt_025C_1v80.", "# Columns:", ",".join(tables.COLUMNS)]
    assert lines[3 + 2] == "2,1,0.9000,0.520,21.0,372.500"
    assert lines[3 + 32] == "32,1,0.0000,0.820,36.0,410.000"
    assert lines[3 + 40] == "40,1,-0.2400,,40.0,420.000"
    assert lines[3 + 61] == "61,1,-0.8700,1.110,50.5,446.250"
    assert len(lines) == 3 + 64
    table = tables.read(path)
    assert [table[code]["locked"] for code in (0, 1, 2, 61, 62, 63)] == ["0", "0", "1", "1", "0", "0"]


def test_codes_without_a_phase_are_written_not_locked(tmp_path):
    table = tables.read(table_of(bench_output(), tmp_path))
    assert table[1] == {"code": "1", "locked": "0", "phase_ui": "", "settling_ps": "0.510", "dwell_ns": "20.5",
                        "free_running_mhz": "371.250"}
    assert table[63] == {"code": "63", "locked": "0", "phase_ui": "", "settling_ps": "", "dwell_ns": "",
                         "free_running_mhz": "448.750"}


def test_figures_keep_the_band_code_and_the_bench_figures():
    figures = tables.read_figures(bench_output())
    assert tables.band(figures) == 49
    assert figures["free_running_mhz"] == "399.349"
    with pytest.raises(tables.TableError):
        tables.band({"band_code": "49.5"})
    with pytest.raises(tables.TableError):
        tables.band({"band_code": "128"})


@pytest.mark.parametrize("old, new", [
    ("phase_code10_ui = 0.6600\n", "phase_code10_ui = 0.66O0\n"),
    ("phase_code10_ui = 0.6600\n", "phase_code10_ui = nan\n"),
    ("phase_code10_ui = 0.6600\n", "phase_code10_ui = 0.6600 0.6700\n"),
    ("phase_code10_ui = 0.6600\n", ""),
    ("locked_code10 = 1\n", ""),
    ("locked_code10 = 1\n", "locked_code10 = 2\n"),
    ("locked_code00 = 0\n", "locked_code00 = 1\n"),
    ("locked_code11 = 1\n", "locked_code11 = 1\nlocked_code11 = 1\n"),
    ("dwell_code20_ns = 30.0\n", ""),
    ("dwell_code20_ns = 30.0\n", "dwell_code20_ns = -30.0\n"),
    ("settling_code20_ps = 0.700\n", "settling_code20_ps = -0.700\n"),
    ("phase_code32_ui = 0.0000\n", "phase_code32_ui = 0.0100\n"),
    ("locked_code05 = 1\n", "locked_code05 = 1\nlocked_code64 = 1\n"),
    ("band_code = 49\n", ""),
    ("whole_table = 1\n", ""),
    ("whole_table = 1\n", "whole_table = 0\n"),
    ("whole_table = 1\n", "whole_table = 1 0\n"),
    ("bench_cpu_s = 591.5\n", ""),
    ("bench_cpu_s = 591.5\n", "ring bench stopped: code 32 of the upward sweep is not locked\n"),
])
def test_garbled_or_missing_output_fails(old, new):
    text = bench_output()
    assert old in text
    with pytest.raises(tables.TableError):
        tables.bench_rows(tables.read_figures(text.replace(old, new)))


def test_a_code_without_a_frequency_fails():
    bench = tables.bench_rows(tables.read_figures(bench_output()))
    with pytest.raises(tables.TableError):
        tables.rows(bench, {code: 400e6 for code in range(63)})


def test_netlists_of_the_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nlock_low,tt_025C_1v80,359.9,MHz,schematic\n"
                    "lock_low,ss_105C_1v71 temp=105.0 whole_table=1.0,350.1,MHz,layout\n"
                    "lock_low,ss_105C_1v71_rchigh,351.1,MHz,schematic\n")
    assert tables.netlists(path, "tt_025C_1v80") == ["schematic"]
    assert tables.netlists(path, "ss_105C_1v71") == ["layout"]
    with pytest.raises(tables.TableError):
        tables.netlists(path, "ff_n40C_1v89")
    with pytest.raises(tables.TableError):
        tables.netlists(tmp_path / "absent.csv", "tt_025C_1v80")


def test_the_one_run_folder_of_the_corner(tmp_path):
    bench = tmp_path / "spec" / "ring"
    for name, point in (("tt_025C_1v80_temp_25.0_whole_table_1.0", "tt_025C_1v80 temp=25.0 whole_table=1.0"),
                        ("tt_025C_1v80_rchigh_temp_25.0", "tt_025C_1v80_rchigh temp=25.0"),
                        ("ss_105C_1v71", "ss_105C_1v71")):
        (bench / name).mkdir(parents=True)
        (bench / name / "header.spice").write_text(f"* {point}\n.lib models tt\n")
    (bench / "ff_n40C_1v89").mkdir()
    assert tables.point_folder(tmp_path, "tt_025C_1v80").name == "tt_025C_1v80_temp_25.0_whole_table_1.0"
    assert tables.point_folder(tmp_path, "tt_025C_1v80_rchigh").name == "tt_025C_1v80_rchigh_temp_25.0"
    assert tables.point_folder(tmp_path, "ss_105C_1v71").name == "ss_105C_1v71"
    # a folder without its header is no run
    with pytest.raises(tables.TableError):
        tables.point_folder(tmp_path, "ff_n40C_1v89")
    (bench / "ss_105C_1v71_temp_-40.0").mkdir()
    (bench / "ss_105C_1v71_temp_-40.0" / "header.spice").write_text("* ss_105C_1v71 temp=-40.0\n")
    with pytest.raises(tables.TableError):
        tables.point_folder(tmp_path, "ss_105C_1v71")


# FREE-RUNNING SWEEP

def test_whole_periods_and_frequency_of_known_periods():
    edges = numpy.arange(20) * PERIOD
    assert tables.whole_periods(edges, 0.0) == pytest.approx([PERIOD] * 5)
    assert tables.steady_frequency(tables.whole_periods(edges, 0.0)) == pytest.approx(400e6)
    slower = numpy.arange(20) * 2 * PERIOD
    assert tables.steady_frequency(tables.whole_periods(slower, 0.0)) == pytest.approx(200e6)
    # seven edges after since are needed, the first whole period being left out
    assert tables.whole_periods(edges[:7], 0.0) is None
    assert tables.whole_periods(edges[:7], -1e-12) is not None
    with pytest.raises(ValueError):
        tables.whole_periods(edges[::-1], 0.0)
    with pytest.raises(ValueError):
        tables.steady_frequency([PERIOD, -PERIOD])


def test_whole_periods_leave_out_the_first_whole_period_after_the_change():
    # the first whole period after the change at 0 is 20 ps longer than the rest
    edges = numpy.concatenate([[1e-9], 1e-9 + 20e-12 + numpy.arange(1, 7) * PERIOD])
    assert tables.whole_periods(edges, 0.0) == pytest.approx([PERIOD] * 5, abs=1e-18)
    assert tables.whole_periods(edges[:-1], 0.0) is None


@pytest.mark.parametrize("odd", [0, 4])
def test_one_period_off_by_twice_the_tolerance_is_not_steady_wherever_it_is(odd):
    periods = [PERIOD] * 5
    periods[odd] = PERIOD * (1 + 2e-4)
    assert tables.steady_frequency(periods) is None
    periods[odd] = PERIOD * (1 + 0.5e-4)
    assert tables.steady_frequency(periods) == pytest.approx(5 / (5 * PERIOD + 0.5e-4 * PERIOD))


def test_a_swing_that_averages_out_is_not_steady():
    assert tables.steady_frequency([PERIOD * (1 + 2e-4), PERIOD * (1 - 2e-4)] * 2 + [PERIOD]) is None


def settling_ring(tau=5e-9, step=0.25e-2):
    """Edges of a ring whose period moves by step of itself at each code and settles with time constant tau."""
    def edges(code, since, until, previous):
        target = PERIOD * (1 + step * code)
        times, time = [], previous
        while time < until:
            time += target + (PERIOD * (1 + step * (code - 1)) - target) * math.exp(-max(time - since, 0) / tau)
            times.append(time)
        return times
    return edges


def drive(sweep, ring_edges, stop=2e-6):
    edges, time = [0.0], 0.0
    while not sweep.done and time < stop:
        time += PERIOD
        edges += ring_edges(sweep.code, sweep.since, time, edges[-1])
        seen = numpy.asarray([edge for edge in edges if edge <= time])
        periods = tables.whole_periods(seen, -1.0)
        sweep.check(time, periods, seen[-7] if periods is not None else 0.0)
    return sweep.records


def test_free_sweep_holds_each_code_until_the_period_is_steady():
    records = drive(tables.FreeSweep([0, 1, 2]), settling_ring())
    assert [record[0] for record in records] == [0, 1, 2]
    for code, since, end, frequency in records:
        assert frequency == pytest.approx(1 / (PERIOD * (1 + 0.25e-2 * code)), rel=1e-4)
    for _, since, end, _ in records[1:]:
        # a 6.25 ps step decaying with 5 ns: five periods spread by 0.25 ps once the first begins 3.1 tau after it
        assert 15.4e-9 + 5 * PERIOD <= end - since <= 15.4e-9 + 7 * PERIOD
    slow = drive(tables.FreeSweep([0, 1]), settling_ring(tau=10e-9))
    assert slow[1][2] - slow[1][1] > records[1][2] - records[1][1]


def test_free_sweep_reads_no_periods_from_before_the_change():
    sweep = tables.FreeSweep([0, 1])
    assert sweep.check(20e-9, [PERIOD] * 5, 1e-9) == 1
    assert sweep.check(22.5e-9, [PERIOD] * 5, 19e-9) is None
    assert sweep.check(40e-9, [PERIOD] * 5, 21e-9) is None
    assert sweep.done and [record[0] for record in sweep.records] == [0, 1]


def test_free_sweep_fails_on_a_code_that_never_settles():
    def drifting(code, since, until, previous):
        times, time = [], previous
        while time < until:
            time += PERIOD * (1 + time / 1e-6)
            times.append(time)
        return times
    with pytest.raises(ValueError):
        drive(tables.FreeSweep([0, 1], longest=40), drifting)
    with pytest.raises(ValueError):
        tables.FreeSweep([])


def test_table_frequencies_of_a_known_sine():
    time = numpy.linspace(0, 60e-9, 120001)
    frequency = numpy.where(time < 30e-9, 400e6, 380e6)
    phase = numpy.concatenate([[0.0], numpy.cumsum(frequency[1:] * numpy.diff(time))])
    signal = numpy.sin(2 * math.pi * phase)
    found = tables.table_frequencies(time, signal, [(0, 0.0, 29e-9, 0.0), (1, 30e-9, 59e-9, 0.0)])
    assert found[0] == pytest.approx(400e6, rel=1e-6)
    assert found[1] == pytest.approx(380e6, rel=1e-6)
    with pytest.raises(ValueError):
        tables.table_frequencies(time, signal, [(1, 30e-9, 35e-9, 0.0)])


# A ring whose frequency integrates on a 1 F capacitor: 400 MHz, and 10 MHz more while vcode0_x is at 1 V.
OSCILLATOR = """* oscillator
Vcode0_x code 0 dc 0
Bcount 0 count i = 400e6 + 10e6*v(code)
Ccount count 0 1
Bring ring 0 v = sin(2*pi*v(count))
.ic v(count)=0
.end
"""


def test_run_free_sweep_steps_codes_and_reads_their_frequencies(tmp_path):
    sweep = tables.FreeSweep([0, 1])
    log = tables.run_free_sweep(OSCILLATOR, tmp_path, "oscillator", "v(ring)", sweep,
                                lambda code: [f"alter vcode0_x dc = {code & 1}"], "oscillator.txt")
    assert [record[0] for record in sweep.records] == [0, 1]
    assert [record[3] for record in sweep.records] == pytest.approx([400e6, 410e6], rel=1e-6)
    data = tables.ngspice.read_table(tmp_path / "oscillator.txt", ["time", "ring"])
    found = tables.table_frequencies(data["time"], data["ring"], sweep.records)
    assert [found[0], found[1]] == pytest.approx([400e6, 410e6], rel=1e-6)
    assert tables.ngspice.statistics(log)["simulated_s"] == pytest.approx(sweep.records[-1][2], abs=0.1e-9)


def test_run_free_sweep_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(tables.ngspice.SimulationError):
        tables.run_free_sweep(OSCILLATOR.replace("Bring", "Xring"), tmp_path, "oscillator", "v(ring)",
                              tables.FreeSweep([0, 1]), lambda code: [], "oscillator.txt")
