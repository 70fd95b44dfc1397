import json
import math
import shutil
from pathlib import Path

import pytest

from model import measured
from model.jitter import TransmitJitter
from model.lane import WORD_S
from model.ring import UI_S, RingTable
from model.sampling import UniformClosure
from santilo.measure import prbs7

TABLE = Path(__file__).parent / "cases" / "ring_table_tt_025C_1v80.csv"


def parameters(clock_delay_ui=2.3, source_delay_ui=0.3, spacing_s=(0.0,) * 4, threshold_s=0.0):
    return {"corner": "tt_025C_1v80", "vdd": 1.8, "clock_delay_s": clock_delay_ui * UI_S + measured.PAD_TO_SLICER_S,
            "spacing_errors_s": list(spacing_s), "source_delay_s": source_delay_ui * UI_S,
            "sampling_offset_s": 34.5e-12, "threshold_offset_s": threshold_s, "driver_edge_rise_s": 47e-12,
            "driver_edge_fall_s": 31.6e-12}


def run_folder(folder, values):
    shutil.copy(TABLE, folder / measured.TABLE)
    measured.write_parameters(folder, values)
    return folder


# READING

def test_read_gives_the_table_and_parameters(tmp_path):
    table, values = measured.read(run_folder(tmp_path, parameters()))
    assert table.band == RingTable.from_csv(TABLE).band
    assert values["clock_delay_s"] == pytest.approx(2.3 * UI_S + measured.PAD_TO_SLICER_S)


@pytest.mark.parametrize("change", [
    lambda values: values.pop("clock_delay_s"),
    lambda values: values.update(source_delay_s=float("nan")),
    lambda values: values.update(spacing_errors_s=[0.0, 0.0, 0.0]),
    lambda values: values.update(threshold_offset_s="-3 ps"),
    lambda values: values.update(driver_edge_rise_s=0.0),
    lambda values: values.update(clock_delay_s=-1e-9),
])
def test_read_rejects_a_missing_or_garbled_parameter(tmp_path, change):
    values = parameters()
    change(values)
    with pytest.raises(measured.ParameterError):
        measured.read(run_folder(tmp_path, values))


def test_read_rejects_missing_files_and_text_that_is_not_json(tmp_path):
    with pytest.raises(measured.ParameterError):
        measured.read(tmp_path)
    (tmp_path / measured.PARAMETERS).write_text("clock_delay_s = 1.2e-9\n")
    with pytest.raises(measured.ParameterError):
        measured.read(tmp_path)
    (tmp_path / measured.PARAMETERS).write_text(json.dumps(parameters()))
    with pytest.raises(OSError):
        measured.read(tmp_path)


# LANE 0

def test_skew_follows_the_clock_delay_less_the_data_path_and_half_a_ui():
    assert measured.transistor_skew_ui(parameters(2.3)) == pytest.approx(16 + 2.3 - 0.5)
    assert measured.transistor_skew_ui(parameters(2.4)) - measured.transistor_skew_ui(parameters(2.3)) == (
        pytest.approx(0.1))
    assert measured.sampling_position_ui(17.8, 0.0) == pytest.approx(-0.2)
    assert measured.sampling_position_ui(17.8, 0.513) == pytest.approx(0.313)


def test_lane_zero_puts_the_eye_centre_behind_the_pad_and_samples_where_the_delays_say():
    table = RingTable.from_csv(TABLE)
    lane = measured.transistor_lane(table, parameters(2.3), UniformClosure(0.0), whole_ui=True)
    # bit k crosses the clock pad's time grid at k UI and its eye centre reaches the slicer after the pad's
    # resistor and half a UI
    assert lane.data_start_s == pytest.approx(measured.PAD_TO_SLICER_S + UI_S / 2, abs=1e-16)
    sample = lane.ring_edge_s(40) + lane.tap_delays_s[0]
    assert sample - 40 * 4 * UI_S == pytest.approx(2.3 * UI_S + measured.PAD_TO_SLICER_S, abs=1e-15)
    position = (sample - lane.data_start_s) / UI_S
    assert position - round(position) == pytest.approx(-0.2, abs=1e-6)

    wrapped = measured.transistor_lane(table, parameters(2.3), UniformClosure(0.0))
    assert wrapped.skew_ui == pytest.approx(-0.2)


def test_latency_counts_the_retimer_periods_and_the_source_delay():
    table = RingTable.from_csv(TABLE)
    # Clock delay 2.5 UI past the pad resistor: ck0 samples the eye centre of bit 4 c - 10 in period c - 3, and
    # rx_clk200 rises at 4 c + 3.5 UI, 3.8 UI on the transmit grid, inside word c / 2 for even c and (c - 1) / 2
    # for odd c.
    values = parameters(2.5, 0.3)
    found = []
    for parity in (0, 1):
        lane = measured.transistor_lane(table, values, UniformClosure(0.0), whole_ui=True, word_parity=parity)
        found.append(measured.latency_bits(lane, values["source_delay_s"]))
    assert found == [10, 6]
    lane = measured.transistor_lane(table, values, UniformClosure(0.0), whole_ui=True, word_parity=0)
    assert measured.latency_bits(lane, values["source_delay_s"] + WORD_S) == 18


# MARGIN

def test_margin_on_crossings_at_the_bit_boundaries_splits_the_ui_at_the_sampling_point():
    table = RingTable.from_csv(TABLE)
    result = measured.margin_at(table, parameters(2.3), UniformClosure(0.0), table.band, 32, 64)
    assert result.early_ui == pytest.approx(0.3, abs=1e-6)
    assert result.late_ui == pytest.approx(0.7, abs=1e-6)
    later = measured.margin_at(table, parameters(2.3, spacing_s=(0.0, 20e-12, 0.0, 0.0)), UniformClosure(0.0),
                               table.band, 32, 64)
    assert later.early_ui == pytest.approx(0.3, abs=1e-6)
    assert later.late_ui == pytest.approx(0.7 - 20e-12 / UI_S, abs=1e-6)
    assert later.late_slicer == 1


# TRANSMIT JITTER

CODE = 17  # the code trained at tt
CYCLES = 400  # a period of 1 MHz


class Step:
    """No delay before slot first, delay_s from it on."""

    def __init__(self, first, delay_s):
        self.first, self.delay_s = first, delay_s

    def at(self, slot):
        return self.delay_s if slot >= self.first else 0.0


@pytest.fixture(scope="module")
def bench():
    table = RingTable.from_csv(TABLE)
    values = parameters()
    steps = measured.responses(values)
    clean = measured.timing_at(table, values, measured.crossings(values, steps), table.band, CODE, CYCLES)
    return table, values, steps, clean


def jittered(bench, jitter, where):
    """Timing with jitter on the data and the clock alike, on the data alone or on the clock alone."""
    table, values, steps, _ = bench
    if where == "common":
        return measured.common_jitter_timing(table, values, steps, table.band, CODE, CYCLES, jitter)
    found = measured.crossings(values, steps, jitter if where == "data" else None)
    return measured.timing_at(table, values, found, table.band, CODE, CYCLES,
                              clock_jitter=jitter if where == "clock" else None)


def displacements(bench, jitter):
    return {where: measured.displacement(bench[3], jittered(bench, jitter, where)).rms_s
            for where in ("common", "data", "clock")}


def test_clock_and_data_take_one_launch_slot():
    # In the lane with its whole UI, data boundary k is launched in slot k and the clock's rising edge of
    # period n in slot 4 n, so a step at slot 2000 reaches both at once: bit 2000 and period 500.
    table = RingTable.from_csv(TABLE)
    values = parameters()
    steps = measured.responses(values)
    step = Step(2000, 10e-12)
    lanes = [measured.transistor_lane(table, values, measured.crossings(values, steps, jitter), whole_ui=True,
                                      clock_jitter=jitter) for jitter in (None, step)]
    for lane in lanes:
        lane.set_detune(CODE, 0.0)
        for number, word in enumerate(measured.words(270)):
            lane.send(number * WORD_S, word)
    moves = [lanes[1].ring_edge_s(cycle) - lanes[0].ring_edge_s(cycle) for cycle in range(450, 650)]
    assert moves[:50] == [0.0] * 50
    assert 0.05e-12 < moves[50] < 2e-12
    assert moves[-1] == pytest.approx(10e-12, abs=0.05e-12)
    for index in range(1950, 2100):
        before, after = lanes[0].bit(index - 1), lanes[0].bit(index)
        if before != after:
            move = lanes[1].data_crossing_s(index, before, after) - lanes[0].data_crossing_s(index, before, after)
            if index < 2000:
                assert move == 0.0
            else:
                assert move == pytest.approx(10e-12, abs=0.5e-12)


def test_data_crossings_take_the_slot_of_their_time_in_the_lane_without_its_whole_ui(bench):
    table, values, steps, clean = bench
    jitter = TransmitJitter("white", 10e-12, seed=5)
    moved = jittered(bench, jitter, "data")
    # the wrapped lane's bits are 18 UI later than the whole lane's, and so are their slots
    assert clean.data_start_s == pytest.approx(measured.PAD_TO_SLICER_S + 18.5 * UI_S, abs=1e-16)
    for index in list(clean.crossings)[:100]:
        move = moved.crossings[index] - clean.crossings[index]
        assert move == pytest.approx(jitter.at(index + 18), rel=0.1, abs=0.5e-12)


def test_common_jitter_at_1_mhz_leaves_the_margin(bench):
    # The sampling edge follows the clock's delay about 10 ns late (the ring's time constant near 6 ns, the
    # clock path and the hold over a period), so 2 pi 1 MHz 10 ns of the 14 ps peak is left, about 0.9 ps.
    jitter = TransmitJitter("sine", 10e-12, 1e6)
    common = jittered(bench, jitter, "common")
    assert abs(common.margin.smallest_s - bench[3].margin.smallest_s) < 1e-12
    found = displacements(bench, jitter)
    assert found["common"] < 0.1 * found["data"]
    # Either side alone moves by the whole jitter, so a swapped sign or a ring edge that moves twice as far
    # would leave 10 to 20 ps.
    assert found["data"] == pytest.approx(10e-12, rel=0.05)
    assert found["clock"] == pytest.approx(10e-12, rel=0.05)


def test_common_jitter_at_200_mhz_costs_about_what_independent_jitter_does(bench):
    # The ring passes about a fifth of the clock's jitter at 200 MHz, so the part common to the sampling edge
    # can add to the data's own displacement or take from it by about that much: 25 % allows for it.
    found = displacements(bench, TransmitJitter("sine", 10e-12, 200e6))
    independent = math.hypot(found["data"], found["clock"])
    assert found["data"] == pytest.approx(10e-12, rel=0.05)
    assert found["clock"] < 0.3 * found["data"]
    assert found["common"] == pytest.approx(independent, rel=0.25)


def test_white_jitter_of_zero_rms_leaves_the_jitter_free_margin(bench):
    clean = bench[3]
    found = measured.displacement(clean, jittered(bench, TransmitJitter("white", 0.0, seed=5), "common"))
    assert found.rms_s == 0.0 and found.sampling_rms_s == 0.0
    assert found.pairs > 2 * CYCLES
    assert measured.margin_at_rate_s(clean.margin.smallest_s, found.rms_s) == clean.margin.smallest_s


def test_white_jitter_displaces_the_data_and_its_edge_independently(bench):
    jitter = TransmitJitter("white", 10e-12, seed=5)
    found = displacements(bench, jitter)
    assert found["data"] == pytest.approx(10e-12, rel=0.1)
    assert 2e-12 < found["clock"] < 7e-12
    assert found["common"] == pytest.approx(math.hypot(found["data"], found["clock"]), rel=0.05)


def test_displacement_needs_two_timings_of_one_lane(bench):
    table, values, steps, clean = bench
    shorter = measured.timing_at(table, values, measured.crossings(values, steps), table.band, CODE, CYCLES - 1)
    with pytest.raises(ValueError):
        measured.displacement(clean, shorter)
    elsewhere = measured.timing_at(table, parameters(2.4), measured.crossings(values, steps), table.band, CODE,
                                   CYCLES)
    with pytest.raises(ValueError):
        measured.displacement(clean, elsewhere)
    missing = clean._replace(crossings={})
    with pytest.raises(ValueError):
        measured.displacement(clean, missing)
    with pytest.raises(ValueError):
        measured.displacement(missing, missing)
    with pytest.raises(ValueError):
        measured.displacement(clean, clean._replace(edges=clean.edges[:3]))


def test_q_factor_and_margin_at_a_rate():
    assert measured.q_factor(1e-12) == pytest.approx(7.0345, abs=1e-3)
    assert 0.5 * math.erfc(measured.q_factor(1e-6) / math.sqrt(2)) == pytest.approx(1e-6, rel=1e-6)
    assert measured.margin_at_rate_s(300e-12, 10e-12) == pytest.approx(300e-12 - 70.345e-12, abs=1e-14)
    with pytest.raises(ValueError):
        measured.margin_at_rate_s(300e-12, -1e-12)
    with pytest.raises(ValueError):
        measured.q_factor(0.0)


def test_closure_of_the_channel_matches_its_eye():
    values = parameters()
    found = measured.crossings(values, measured.responses(values))
    # the channel part gives an eye of 0.9735 UI at tt's driver edge with both aggressors
    assert measured.closure_s(found) == pytest.approx((1 - 0.9735) * UI_S, abs=2e-12)


def test_crossings_rotate_both_aggressors_by_the_lead():
    parameters = {"vdd": 1.8, "driver_edge_rise_s": 47e-12}
    steps = measured.responses(parameters)
    first, second = (prbs7(127, measured.margin.SEEDS[name]) for name in ("aggressor_a", "aggressor_b"))
    same = measured.crossings(parameters, steps)
    assert list(same.patterns[0]) == first and list(same.patterns[1]) == second
    moved = measured.crossings(parameters, steps, lead=3)
    assert list(moved.patterns[0]) == first[3:] + first[:3]
    assert list(moved.patterns[1]) == second[3:] + second[:3]
    for lead in (-1, 127, 2.0, True):
        with pytest.raises(ValueError):
            measured.crossings(parameters, steps, lead=lead)
