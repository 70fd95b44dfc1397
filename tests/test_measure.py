import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).absolute().parent.parent))

from santilo import measure  # noqa: E402
from santilo.measure import UI, MeasurementError  # noqa: E402


def square_wave(bits, edge_times, ui=UI, step=5e-12, low=0.0, high=1.8):
    """Bits with each transition as a straight ramp of 20 ps centred on the given edge time."""
    times = numpy.arange(0, len(bits) * ui, step)
    values = numpy.full(times.size, low if bits[0] == 0 else high)
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        centre = edge_times[index]
        target = high if bits[index] else low
        start = low if bits[index] else high
        ramp = numpy.clip((times - centre) / 20e-12 + 0.5, 0, 1)
        span = (times >= centre - 10e-12) & (times < centre + 10e-12)
        values[span] = start + (target - start) * ramp[span]
        values[times >= centre + 10e-12] = target
    return times, values


# PRBS7

def test_prbs7_period_and_balance():
    bits = measure.prbs7(254, seed=0x5A)
    assert bits[:127] == bits[127:]
    assert all(bits[shift:shift + 127] != bits[:127] for shift in range(1, 127))
    assert sum(bits[:127]) == 64


def test_prbs7_known_start():
    # from all ones the two taps agree until the zeros reach bit 6
    assert measure.prbs7(8, seed=0x7F) == [0, 0, 0, 0, 0, 0, 1, 0]


def test_prbs7_seeds_are_shifts():
    victim = measure.prbs7(127, seed=0x7F)
    aggressor = measure.prbs7(127, seed=0x35)
    assert aggressor != victim
    assert any(victim[shift:] + victim[:shift] == aggressor for shift in range(127))


@pytest.mark.parametrize("seed", [0, 128, -1, 1.5])
def test_prbs7_bad_seed(seed):
    with pytest.raises(MeasurementError):
        measure.prbs7(10, seed=seed)


# COMPARISON

@pytest.mark.parametrize("latency", [3, 23, 120])
def test_compare_known_latency_and_errors(latency):
    sent = measure.prbs7(600, seed=0x11)
    first, count = 150, 300
    received = [sent[first + k - latency] for k in range(count)]
    for position in (5, 77, 210):
        received[position] ^= 1
    assert measure.compare(sent, received, first=first) == (3, 300, latency)


def test_compare_reports_latency_within_one_period():
    sent = measure.prbs7(800, seed=0x42)
    received = [sent[400 + k - 9] for k in range(254)]
    assert measure.compare(sent, received, first=400).latency == 9


def test_compare_one_flipped_bit_is_one_error():
    sent = measure.prbs7(500, seed=0x7F)
    received = [sent[200 + k - 40] for k in range(254)]
    assert measure.compare(sent, received, first=200).errors == 0
    received[100] ^= 1
    assert measure.compare(sent, received, first=200).errors == 1


def test_compare_inverted_stream_is_not_a_match():
    sent = measure.prbs7(500)
    received = [1 - sent[200 + k - 40] for k in range(254)]
    with pytest.raises(MeasurementError):
        measure.compare(sent, received, first=200)


@pytest.mark.parametrize("level", [0, 1])
def test_compare_refuses_dead_output(level):
    sent = measure.prbs7(500)
    with pytest.raises(MeasurementError):
        measure.compare(sent, [level] * 254, first=200)


def test_compare_refuses_too_few_bits():
    sent = measure.prbs7(500)
    received = [sent[200 + k - 40] for k in range(100)]
    with pytest.raises(MeasurementError):
        measure.compare(sent, received, first=200)


@pytest.mark.parametrize("received", [[], [0, 1, 2] * 100, [0.0, math.nan] * 150, "0101"])
def test_compare_refuses_garbled_input(received):
    with pytest.raises(MeasurementError):
        measure.compare(measure.prbs7(500), received, first=200)


def test_compare_refuses_empty_sent():
    with pytest.raises(MeasurementError):
        measure.compare([], [0, 1] * 150, first=200)


# EYE

def jittered_edges(bits, peak_to_peak, centre_phase, early_first=True, seed=1):
    """Edges at k UI + centre_phase with uniform jitter whose extremes are placed on the first two transitions."""
    generator = numpy.random.default_rng(seed)
    jitter = generator.uniform(-0.5, 0.5, len(bits)) * peak_to_peak
    transitions = [k for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    extremes = (-peak_to_peak / 2, peak_to_peak / 2) if early_first else (peak_to_peak / 2, -peak_to_peak / 2)
    jitter[transitions[0]], jitter[transitions[1]] = extremes
    return numpy.arange(len(bits)) * UI + centre_phase + jitter


@pytest.mark.parametrize("early_first", [True, False])
def test_eye_known_jitter(early_first):
    bits = measure.prbs7(254, seed=0x2B)
    edges = jittered_edges(bits, 100e-12, 200e-12, early_first)
    times, values = square_wave(bits, edges)
    result = measure.eye(times, values, 0.9, 0, times[-1])
    assert result.width_ui == pytest.approx(1 - 100 / 625, abs=0.005)
    assert result.centre == pytest.approx(200e-12 + UI / 2, abs=8e-12)


def test_eye_cluster_across_the_wrap():
    bits = measure.prbs7(254, seed=0x2B)
    edges = jittered_edges(bits, 80e-12, 0.0)
    times, values = square_wave(bits, edges + 2 * UI)
    result = measure.eye(times, values, 0.9, 0, times[-1])
    assert result.width_ui == pytest.approx(1 - 80 / 625, abs=0.005)
    assert result.centre == pytest.approx(UI / 2, abs=8e-12)


def test_eye_reference_moves_the_centre():
    bits = measure.prbs7(254, seed=0x2B)
    edges = jittered_edges(bits, 40e-12, 100e-12)
    times, values = square_wave(bits, edges)
    late = measure.eye(times, values, 0.9, 0, times[-1], reference=150e-12)
    assert late.centre == pytest.approx(100e-12 + UI / 2 - 150e-12, abs=8e-12)


def test_crossings_direction_and_interpolation():
    times = numpy.array([0.0, 1.0, 2.0, 3.0])
    values = numpy.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(times, values, 0.25, +1) == pytest.approx([0.25])
    assert measure.crossings(times, values, 0.25, -1) == pytest.approx([2.75])


def test_eye_refuses_flat_waveform():
    times = numpy.linspace(0, 100e-9, 1000)
    with pytest.raises(MeasurementError):
        measure.eye(times, numpy.full(1000, 1.8), 0.9, 0, 100e-9)


@pytest.mark.parametrize("times, values", [([], []), ([0, 1e-9, 2e-9], [0, math.nan, 1.8]),
                                           ([0, 1e-9], [0, 1.8, 0]), ([0, 2e-9, 1e-9], [0, 1.8, 0])])
def test_eye_refuses_garbled_input(times, values):
    with pytest.raises(MeasurementError):
        measure.eye(times, values, 0.9, 0, 2e-9, minimum_crossings=1)


# ENERGY

def test_energy_known_constant_currents():
    times = numpy.linspace(0, 200e-9, 401)
    data = numpy.full(times.size, 5e-3)
    clock = numpy.full(times.size, 16e-3)
    value = measure.energy_pj_per_bit(times, data, clock, 20e-9, 180e-9, 256, 1.8, 20e-6)
    # (5 mA + 1 mA + 20 uA) x 1.8 V x 160 ns over 256 bits
    assert value == pytest.approx(6.02e-3 * 1.8 * 160e-9 / 256 * 1e12, rel=1e-9)


def test_energy_clock_share_counts_a_sixteenth():
    times = numpy.linspace(0, 100e-9, 201)
    value = measure.energy_pj_per_bit(times, numpy.full(201, 1e-3), numpy.full(201, 32e-3), 0, 100e-9, 160, 1.8, 0)
    assert value == pytest.approx((1e-3 + 32e-3 / 16) * 1.8 * 100e-9 / 160 * 1e12, rel=1e-9)


def test_energy_window_interpolates_pulse():
    times = numpy.array([0, 10e-9, 10e-9, 20e-9, 20e-9, 40e-9])
    data = numpy.array([0, 0, 2e-3, 2e-3, 0, 0])
    value = measure.energy_pj_per_bit(times, data, numpy.zeros(6), 5e-9, 15e-9, 8, 1.8, 0)
    assert value == pytest.approx(2e-3 * 5e-9 * 1.8 / 8 * 1e12, rel=1e-9)


def test_energy_refuses_sign_error():
    times = numpy.linspace(0, 100e-9, 201)
    with pytest.raises(MeasurementError):
        measure.energy_pj_per_bit(times, numpy.full(201, -5e-3), numpy.zeros(201), 0, 100e-9, 160, 1.8, 20e-6)


@pytest.mark.parametrize("start, stop, bits", [(0, 300e-9, 100), (50e-9, 40e-9, 100), (0, 100e-9, 0)])
def test_energy_refuses_bad_window(start, stop, bits):
    times = numpy.linspace(0, 100e-9, 201)
    with pytest.raises(MeasurementError):
        measure.energy_pj_per_bit(times, numpy.full(201, 1e-3), numpy.zeros(201), start, stop, bits, 1.8, 0)


def test_energy_refuses_nan_current():
    times = numpy.linspace(0, 100e-9, 201)
    data = numpy.full(201, 1e-3)
    data[50] = math.nan
    with pytest.raises(MeasurementError):
        measure.energy_pj_per_bit(times, data, numpy.zeros(201), 0, 100e-9, 160, 1.8, 0)
