import importlib.util
import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))

from santilo import measure, ngspice  # noqa: E402
from santilo.measure import UI, MeasurementError  # noqa: E402

specification = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches/lane.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)

VDD = 1.8
STOP = 300e-9
CLOCK_PHASE = 3e-9  # rx_clk200 rises this long after each transmit clk200 rise
PIPELINE_WORDS = 2  # a word leaves the retimer two rx_clk200 periods after its first bit is sampled
DATA_CURRENT = 4e-3
CLOCK_CURRENT = 8e-3


def capacitor_pad(name, node, supply):
    return f"c{name} {node} 0 200f"


@pytest.fixture(scope="module")
def far_end(tmp_path_factory):
    """Victim PRBS7 through 50 ohm and the channel into a capacitive pad, aggressors switching."""
    folder = tmp_path_factory.mktemp("lane_closure")
    words = bench.prbs_words(int(STOP / bench.WORD) + 2, bench.SEEDS["victim"])
    sent = bench.sent_stream(words)
    deck = "\n".join([
        "lane closure channel", f".param vdd={VDD}", f".include {ROOT / 'channel/stripline.spice'}",
        f"vvictim victim_source 0 {bench.serial_pwl(sent, bench.START)}",
        "rvictim victim_source victim_near 50",
        "cpad_victim_near victim_near 0 200f",
        "cpad_victim_far victim_far 0 200f",
        *bench.aggressor_sources(len(sent), 0.0, pad=capacitor_pad),
        "xchannel a_near victim_near b_near a_far victim_far b_far 0 channel_coupled",
        bench.OPTIONS, ".control", "save v(victim_far)", f"tran 5p {STOP:.4e} 0 20p",
        *bench.write_control("closure.txt", ["v(victim_far)"]), ".endc", ".end", ""])
    ngspice.run(deck, folder, "closure")
    table = ngspice.read_table(folder / "closure.txt", ["time", "v(victim_far)"])
    return words, sent, table


def retimed_table(times, slicer, sent_bits_at_samples):
    """rxd0..rxd7 and rx_clk200 as an ideal retimer would give them, on the simulation's time points."""
    grid = times - bench.START - CLOCK_PHASE
    word = numpy.floor((grid - 1e-9) / bench.WORD).astype(int) + 1  # rxd changes 1 ns after each rise
    table = {"time": times, "v(rx_clk200)": numpy.where(numpy.mod(grid, bench.WORD) < bench.WORD / 2, VDD, 0.0),
             bench_slicer(): slicer, "i(vdata_vdd)": numpy.full(times.size, -DATA_CURRENT),
             "i(vclock_vdd)": numpy.full(times.size, -CLOCK_CURRENT)}
    table["v(rx_clk200)"][grid < 0] = 0.0
    for bit in range(8):
        index = 8 * (word - PIPELINE_WORDS) + bit
        valid = (index >= 0) & (index < len(sent_bits_at_samples))
        column = numpy.zeros(times.size)
        column[valid] = numpy.asarray(sent_bits_at_samples)[index[valid]] * VDD
        table[f"v(rxd{bit})"] = column
    return table


def bench_slicer():
    return "v(slicer)"


@pytest.fixture(scope="module")
def sampled(far_end):
    words, sent, table = far_end
    times, wave = table["time"], table["v(victim_far)"]
    eye = measure.eye(times, wave, VDD / 2, bench.LOCK, STOP, reference=bench.START)
    # The centre of bit k's eye lies at least half a UI after its launch, so sample k sees bit k.
    offset = eye.centre + UI * math.ceil((UI / 2 - eye.centre) / UI)
    instants = bench.START + offset + UI * numpy.arange(len(sent))
    instants = instants[instants < times[-1]]
    bits = [int(value > VDD / 2) for value in numpy.interp(instants, times, wave)]
    return words, sent, table, eye, bits


def test_ideal_sampling_is_error_free(sampled):
    _, sent, _, _, bits = sampled
    assert bits[40:] == sent[40:len(bits)]


def test_far_end_crosses_once_per_transition(sampled):
    _, sent, table, eye, bits = sampled
    first, last = 200, len(bits) - 2
    begin = bench.START + (first + 0.5) * UI + eye.centre - UI / 2
    end = bench.START + (last + 0.5) * UI + eye.centre - UI / 2
    edges = measure.crossings(table["time"], table["v(victim_far)"], VDD / 2)
    transitions = sum(sent[index] != sent[index - 1] for index in range(first + 1, last + 1))
    assert numpy.count_nonzero((edges > begin) & (edges < end)) == transitions


def test_bench_analysis_finds_lane(sampled):
    words, _, table, eye, bits = sampled
    figures = bench.analyse(retimed_table(table["time"], table["v(victim_far)"], bits), words, VDD, bench_slicer())
    assert figures["prbs7_errors"] == 0
    assert figures["prbs7_bits"] >= bench.MINIMUM_BITS
    assert figures["latency_bits"] == 8 * PIPELINE_WORDS
    assert 0.6 < figures["eye_width_ui"] < 0.98
    assert figures["eye_width_ui"] == pytest.approx(eye.width_ui, abs=0.05)


def test_bench_energy_counts_a_sixteenth_of_the_clock_lane(sampled):
    words, _, table, _, bits = sampled
    figures = bench.analyse(retimed_table(table["time"], table["v(victim_far)"], bits), words, VDD, bench_slicer())
    expected = (DATA_CURRENT + CLOCK_CURRENT / 16 + bench.IBIAS) * VDD * UI * 1e12
    assert figures["energy_pj_per_bit"] == pytest.approx(expected, rel=1e-3)


def test_one_flipped_bit_is_one_error(sampled):
    words, _, table, _, bits = sampled
    flipped = list(bits)
    flipped[300] ^= 1
    figures = bench.analyse(retimed_table(table["time"], table["v(victim_far)"], flipped), words, VDD, bench_slicer())
    assert figures["prbs7_errors"] == 1


def test_dead_receiver_is_refused(sampled):
    words, _, table, _, bits = sampled
    with pytest.raises(MeasurementError):
        bench.analyse(retimed_table(table["time"], table["v(victim_far)"], [0] * len(bits)), words, VDD,
                      bench_slicer())


def test_unlocked_clock_is_refused(sampled):
    words, _, table, _, bits = sampled
    retimed = retimed_table(table["time"], table["v(victim_far)"], bits)
    retimed["v(rx_clk200)"] = numpy.where(numpy.mod(table["time"], 7e-9) < 3.5e-9, VDD, 0.0)
    with pytest.raises(MeasurementError):
        bench.analyse(retimed, words, VDD, bench_slicer())


def test_missing_column_is_refused(tmp_path):
    path = tmp_path / "lane.txt"
    path.write_text(" time v(rxd0)\n 0 0\n 1e-9 1.8\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(path, ["time", "v(rxd0)", "v(rx_clk200)"])


def test_lane_window_holds_enough_bits_at_any_clock_phase():
    times = numpy.arange(0, bench.LANE_STOP, 5e-12)
    zeros = [numpy.zeros(times.size)] * 8
    counts, margin = [], []
    for phase in numpy.arange(0, bench.WORD, bench.WORD / 40):
        clock = numpy.where(numpy.mod(times - phase, bench.WORD) < bench.WORD / 2, VDD, 0.0)
        bits, _, _ = bench.received_stream(times, zeros, clock, VDD, bench.LOCK)
        # A rise within the stop's 0.1 ns margin after the lock time adds one word.
        (margin if numpy.mod(phase - bench.LOCK, bench.WORD) < 0.1e-9 else counts).append(len(bits))
    assert min(counts + margin) >= bench.MINIMUM_BITS
    assert max(counts) <= bench.MINIMUM_BITS + 8  # no word more than the rows need
    assert max(margin) <= bench.MINIMUM_BITS + 16


REPORT = """Transient timepoints = 26165
Accepted timepoints = 20482
Rejected timepoints = 5683
"""


def test_time_points_read_from_the_report():
    assert bench.time_points(REPORT) == {"accepted": 20482, "rejected": 5683}


@pytest.mark.parametrize("log", ["", REPORT.replace("Rejected timepoints = 5683", "Rejected timepoints = many"),
                                 REPORT.replace("Accepted", "Kept")])
def test_missing_or_garbled_time_points_are_refused(log):
    with pytest.raises(MeasurementError):
        bench.time_points(log)


def grid_edges(offsets):
    return bench.START + 2e-9 + bench.WORD * numpy.arange(len(offsets)) + numpy.asarray(offsets)


def test_clock_phase_reads_wander_and_drift():
    offsets = numpy.zeros(32)
    offsets[5], offsets[9] = 12e-12, -8e-12
    offsets[-4:] += 3e-12
    wander, drift = bench.clock_phase(grid_edges(offsets))
    assert wander == pytest.approx(20e-12, abs=0.1e-12)
    assert drift == pytest.approx(3e-12, abs=0.1e-12)


def test_clock_phase_across_the_word_boundary():
    offsets = numpy.tile([4e-12, -4e-12], 16)
    edges = bench.START + bench.WORD * numpy.arange(32) + offsets
    wander, drift = bench.clock_phase(edges)
    assert wander == pytest.approx(8e-12, abs=0.1e-12)
    assert drift == pytest.approx(0.0, abs=0.1e-12)


def test_clock_phase_drift_sign_follows_late_edges():
    early, _ = bench.clock_phase(grid_edges(numpy.linspace(0, -40e-12, 32)))
    _, late = bench.clock_phase(grid_edges(numpy.linspace(0, 40e-12, 32)))
    _, lead = bench.clock_phase(grid_edges(numpy.linspace(0, -40e-12, 32)))
    assert early == pytest.approx(40e-12, rel=1e-6)
    assert late > 30e-12 and lead < -30e-12


def test_clock_phase_needs_edges():
    with pytest.raises(MeasurementError):
        bench.clock_phase(grid_edges(numpy.zeros(5)))


def test_settling_clock_is_refused(sampled):
    words, _, table, _, bits = sampled
    retimed = retimed_table(table["time"], table["v(victim_far)"], bits)
    # rx_clk200 whose phase is still moving by 150 ps over the compared words
    shift = 150e-12 * (table["time"] - bench.LOCK) / (bench.LANE_STOP - bench.LOCK)
    grid = table["time"] - bench.START - CLOCK_PHASE - numpy.clip(shift, 0, None)
    retimed["v(rx_clk200)"] = numpy.where(numpy.mod(grid, bench.WORD) < bench.WORD / 2, VDD, 0.0)
    with pytest.raises(MeasurementError):
        bench.analyse(retimed, words, VDD, bench_slicer())


def test_locked_clock_figures(sampled):
    words, _, table, _, bits = sampled
    figures = bench.analyse(retimed_table(table["time"], table["v(victim_far)"], bits), words, VDD, bench_slicer())
    # crossings of the ideal clock are interpolated between time points up to 20 ps apart
    assert figures["clock_wander"] < 25e-12
    assert abs(figures["clock_drift"]) < 25e-12
