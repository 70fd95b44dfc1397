import importlib.util
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))

from santilo.measure import UI, MeasurementError  # noqa: E402

specification = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches/lane.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)

VDD = 1.8
PERIOD = 4 * UI
STEP = 1e-12
EDGE = 20e-12
FIRST = 2e-9  # first data crossing
CYCLES = 12
STOP = FIRST + (CYCLES + 2) * PERIOD


def levels(times, rises, falls, initial=0.0):
    """0 to vdd waveform with linear EDGE-long edges centred on each rise and fall time, a rise while high or a
    fall while low doing nothing."""
    points = [(times[0], initial)]
    for time, new in sorted([(rise, VDD) for rise in rises] + [(fall, 0.0) for fall in falls]):
        if new != points[-1][1]:
            points += [(time - EDGE / 2, points[-1][1]), (time + EDGE / 2, new)]
    points.append((times[-1], points[-1][1]))
    return numpy.interp(times, *zip(*points))


def clock(times, rises):
    rises = numpy.asarray(rises)
    return levels(times, rises, rises + PERIOD / 2)


@pytest.fixture(scope="module")
def times():
    return numpy.arange(0.0, STOP, STEP)


def alternating_data(times):
    """1010... at the slicer input, crossing mid supply at FIRST + k UI."""
    crossings = FIRST + UI * numpy.arange(4 * (CYCLES + 2))
    return levels(times, crossings[0::2], crossings[1::2])


def slicer_pins(times, delays):
    """Clock pin of slicer j rising delays[j] after the data crossing FIRST + (4 n + j) UI."""
    return [clock(times, FIRST + (4 * numpy.arange(CYCLES + 1) + tap) * UI + delay)
            for tap, delay in enumerate(delays)]


@pytest.mark.parametrize("delays, left_slicer, right_slicer", [
    ((300e-12, 250e-12, 350e-12, 320e-12), 1, 2),
    ((350e-12, 320e-12, 300e-12, 250e-12), 3, 0),
])
def test_margin_known_answer_in_both_orders(times, delays, left_slicer, right_slicer):
    found = bench.timing_margin(times, alternating_data(times), slicer_pins(times, delays), VDD, FIRST + UI,
                                FIRST + CYCLES * PERIOD)
    assert found.early_s == pytest.approx(250e-12, abs=0.01e-12)
    assert found.late_s == pytest.approx(UI - 350e-12, abs=0.01e-12)
    assert found.smallest_s == pytest.approx(250e-12, abs=0.01e-12)
    assert found.early_ui == pytest.approx(0.4, abs=1e-4)
    assert found.late_ui == pytest.approx(0.44, abs=1e-4)
    assert (found.early_slicer, found.late_slicer) == (left_slicer, right_slicer)


def test_margin_takes_the_smaller_side(times):
    found = bench.timing_margin(times, alternating_data(times), slicer_pins(times, [500e-12] * 4), VDD, FIRST + UI,
                                FIRST + CYCLES * PERIOD)
    assert found.smallest_s == pytest.approx(125e-12, abs=0.01e-12)
    assert found.smallest_ui == pytest.approx(0.2, abs=1e-4)


def test_margin_needs_four_pins(times):
    with pytest.raises(MeasurementError):
        bench.timing_margin(times, alternating_data(times), slicer_pins(times, [300e-12] * 4)[:3], VDD, FIRST,
                            STOP)


def test_margin_refuses_a_dead_pin(times):
    pins = slicer_pins(times, [300e-12] * 4)
    pins[2] = numpy.zeros(times.size)
    with pytest.raises(MeasurementError):
        bench.timing_margin(times, alternating_data(times), pins, VDD, FIRST + UI, FIRST + CYCLES * PERIOD)


def test_margin_refuses_garbled_input(times):
    data = alternating_data(times)
    data[1000] = numpy.nan
    with pytest.raises(MeasurementError):
        bench.timing_margin(times, data, slicer_pins(times, [300e-12] * 4), VDD, FIRST + UI, FIRST + CYCLES * PERIOD)


def test_margin_refuses_an_edge_with_no_crossing_after_it(times):
    data = alternating_data(times)
    data[times > FIRST + 6 * PERIOD] = data[numpy.searchsorted(times, FIRST + 6 * PERIOD)]
    with pytest.raises(MeasurementError):
        bench.timing_margin(times, data, slicer_pins(times, [300e-12] * 4), VDD, FIRST + UI, FIRST + CYCLES * PERIOD)


# SAMPLING INSTANTS

PAD_FIRST = 1e-9
PIN_DELAY = 1.1e-9  # ck0, so that ck180 and ck270 come more than a clock period after their pad rise
DECISION = 120e-12


def sampling_waveforms(times, decision_delays=(DECISION, DECISION)):
    """Pad crossing vref at PAD_FIRST + k PERIOD, slicer j's pin PIN_DELAY + j UI later, and its outn falling (a
    one) decision_delays[0] after the pin on even cycles, outp (a zero) decision_delays[1] after it on odd ones."""
    cycles = numpy.arange(CYCLES + 2)
    pads = PAD_FIRST + cycles * PERIOD
    pad = levels(times, pads, pads + PERIOD / 2) - VDD / 2
    pins, outputs = [], []
    for tap in range(4):
        rises = pads + PIN_DELAY + tap * UI
        pins.append(clock(times, rises))
        falls = {0: rises[0::2] + decision_delays[0], 1: rises[1::2] + decision_delays[1]}
        outputs.append(tuple(levels(times, rises + PERIOD / 2, falls[side], VDD) for side in (0, 1)))
    return pad, pins, outputs


def guesses(moved=0.0):
    return [PIN_DELAY + DECISION + tap * UI + moved for tap in range(4)]


@pytest.mark.parametrize("moved", [0.0, 0.9 * UI, -0.9 * UI])
def test_sampling_instants_known_answer(times, moved):
    pad, pins, outputs = sampling_waveforms(times)
    found = bench.sampling_instants(times, pad, pins, outputs, VDD, PAD_FIRST, PAD_FIRST + 8 * PERIOD,
                                    guesses(moved))
    for tap, ((pin, pin_spread), (decision, decision_spread), (one, _), (zero, _)) in enumerate(found):
        assert pin == pytest.approx(PIN_DELAY + tap * UI, abs=0.01e-12)
        assert decision == pytest.approx(PIN_DELAY + tap * UI + DECISION, abs=0.01e-12)
        assert one == pytest.approx(decision, abs=0.01e-12)
        assert zero == pytest.approx(decision, abs=0.01e-12)
        assert pin_spread == pytest.approx(0.0, abs=0.01e-12)
        assert decision_spread == pytest.approx(0.0, abs=0.01e-12)


def test_sampling_instants_spread_of_unequal_decisions(times):
    pad, pins, outputs = sampling_waveforms(times, (100e-12, 160e-12))
    found = bench.sampling_instants(times, pad, pins, outputs, VDD, PAD_FIRST, PAD_FIRST + 8 * PERIOD, guesses())
    (pin, _), (decision, spread), (one, one_spread), (zero, zero_spread) = found[1]
    assert pin == pytest.approx(PIN_DELAY + UI, abs=0.01e-12)
    assert decision == pytest.approx(PIN_DELAY + UI + 130e-12, abs=4e-12)
    assert spread == pytest.approx(60e-12, abs=0.01e-12)
    assert one == pytest.approx(PIN_DELAY + UI + 100e-12, abs=0.01e-12)
    assert zero == pytest.approx(PIN_DELAY + UI + 160e-12, abs=0.01e-12)
    assert one_spread == pytest.approx(0.0, abs=0.01e-12)
    assert zero_spread == pytest.approx(0.0, abs=0.01e-12)


def test_sampling_instants_refuse_a_slicer_that_never_decides_a_zero(times):
    pad, pins, outputs = sampling_waveforms(times)
    negative, _ = outputs[2]
    outputs[2] = (negative, numpy.full(times.size, VDD))
    with pytest.raises(MeasurementError):
        bench.sampling_instants(times, pad, pins, outputs, VDD, PAD_FIRST, PAD_FIRST + 8 * PERIOD, guesses())


def test_sampling_instants_refuse_a_slicer_that_never_decides(times):
    pad, pins, outputs = sampling_waveforms(times)
    outputs[3] = (numpy.full(times.size, VDD), numpy.full(times.size, VDD))
    with pytest.raises(MeasurementError):
        bench.sampling_instants(times, pad, pins, outputs, VDD, PAD_FIRST, PAD_FIRST + 8 * PERIOD, guesses())


def test_sampling_instants_refuse_a_dead_pad(times):
    _, pins, outputs = sampling_waveforms(times)
    with pytest.raises(MeasurementError):
        bench.sampling_instants(times, numpy.full(times.size, -VDD / 2), pins, outputs, VDD, PAD_FIRST,
                                PAD_FIRST + 8 * PERIOD, guesses())


def test_sampling_instants_need_every_slicer(times):
    pad, pins, outputs = sampling_waveforms(times)
    with pytest.raises(MeasurementError):
        bench.sampling_instants(times, pad, pins[:3], outputs[:3], VDD, PAD_FIRST, PAD_FIRST + 8 * PERIOD,
                                guesses()[:3])


def scan(steps_ui):
    """Scanned phases modulo a UI, code 32 at 100 ps, each scanned code steps_ui[code] UI after the one nearer 32."""
    phases = {bench.MID_CODE: 100e-12}
    for direction in (-1, 1):
        codes = sorted(bench.SCAN_CODES, key=lambda code: direction * code)
        codes = [code for code in codes if direction * code > direction * bench.MID_CODE]
        previous = bench.MID_CODE
        for code in codes:
            phases[code] = phases[previous] + steps_ui[code] * UI
            previous = code
    return {code: value % UI for code, value in phases.items()}


STEPS_UI = {24: 0.25, 16: 0.32, 8: 0.40, 40: -0.2, 48: -0.17, 56: -0.28}  # the lane scan at tt, band 49


@pytest.mark.parametrize("code, expected", [(32, 0.0), (24, 0.25), (16, 0.57), (8, 0.97), (40, -0.2),
                                            (56, -0.65)])
def test_scanned_phase_unwraps_past_half_a_ui(code, expected):
    assert bench.scanned_ui(scan(STEPS_UI), code) == pytest.approx(expected, abs=1e-9)


def test_scanned_phase_needs_every_code_between():
    phases = scan(STEPS_UI)
    del phases[24]
    assert bench.scanned_ui(phases, 40) == pytest.approx(-0.2, abs=1e-9)
    with pytest.raises(MeasurementError):
        bench.scanned_ui(phases, 16)
    del phases[bench.MID_CODE]
    with pytest.raises(MeasurementError):
        bench.scanned_ui(phases, 40)


def test_expected_decisions_follow_the_scanned_phase():
    guess = bench.model_bench.CLOCK_DELAY_GUESS_S
    found = bench.expected_decisions(scan(STEPS_UI), 16)
    assert found == pytest.approx([guess + (tap + 0.57) * UI for tap in range(4)], abs=1e-15)
