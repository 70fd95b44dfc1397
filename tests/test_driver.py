import math

import numpy
import pytest

from santilo import driver
from santilo.measure import MeasurementError

VDD = 1.8
ROUND_TRIP = 325e-12


def thevenin(source, level, load, rail):
    """Pad voltage of a source of the given impedance at `level` under a load to `rail`."""
    return rail + (level - rail) * load / (load + source)


def launched(rise, fall, step=1e-12, line_height=0.5):
    """Pad of a matched driver on an open line: a linear launched step of the given 0-100 % time, held for a
    round trip, then the reflection to the rail; rising at 1 ns and falling at 3 ns."""
    times = numpy.arange(0, 5e-9, step)
    values = numpy.zeros(times.size)
    for begin, length, low, high in ((1e-9, rise, 0.0, VDD), (3e-9, fall, VDD, 0.0)):
        middle = low + (high - low) * line_height
        ramp = numpy.clip((times - begin) / length, 0, 1)
        reflection = numpy.clip((times - begin - ROUND_TRIP) / length, 0, 1)
        shape = low + (middle - low) * ramp + (high - middle) * reflection
        inside = times >= begin
        values[inside] = shape[inside]
    return times, values


# IMPEDANCE

@pytest.mark.parametrize("source", [50.0, 25.0, 57.5])
def test_pull_up_known_source(source):
    light = (60.0, thevenin(source, VDD, 60.0, 0.0))
    heavy = (40.0, thevenin(source, VDD, 40.0, 0.0))
    assert driver.chord_impedance(light, heavy, 0.0) == pytest.approx(source, rel=1e-9)


@pytest.mark.parametrize("source", [45.0, 90.0])
def test_pull_down_known_source(source):
    light = (60.0, thevenin(source, 0.0, 60.0, VDD))
    heavy = (40.0, thevenin(source, 0.0, 40.0, VDD))
    assert driver.chord_impedance(light, heavy, VDD) == pytest.approx(source, rel=1e-9)


def test_chord_of_a_bent_source():
    # 40 ohm with a 2 ohm/V rise: the chord lies between the values at the two pad voltages
    def pad(load):
        voltage = 0.9
        for _ in range(100):
            voltage = thevenin(40 + 2 * (VDD - voltage), VDD, load, 0.0)
        return voltage
    impedance = driver.chord_impedance((60.0, pad(60.0)), (40.0, pad(40.0)), 0.0)
    assert 40 + 2 * (VDD - pad(60.0)) < impedance < 40 + 2 * (VDD - pad(40.0)) + 2


def test_swapped_loads_fail():
    light = (60.0, thevenin(50.0, VDD, 60.0, 0.0))
    heavy = (40.0, thevenin(50.0, VDD, 40.0, 0.0))
    with pytest.raises(MeasurementError):
        driver.chord_impedance(heavy, light, 0.0)


def test_wrong_state_fails():
    # a driver pulling down while the loads also go to ground
    light = (60.0, thevenin(50.0, 0.0, 60.0, 0.0))
    heavy = (40.0, thevenin(50.0, 0.0, 40.0, 0.0))
    with pytest.raises(MeasurementError):
        driver.chord_impedance(light, heavy, 0.0)


def test_pad_moving_away_from_the_rail_fails():
    with pytest.raises(MeasurementError):
        driver.chord_impedance((60.0, 0.80), (40.0, 0.85), 0.0)


@pytest.mark.parametrize("light, heavy", [((60.0, math.nan), (40.0, 0.8)), ((60.0, 0.9), None),
                                          (("sixty", 0.9), (40.0, 0.8)), ((60.0, 0.9), (-40.0, 0.8)),
                                          ((60.0, 0.9, 1.0), (40.0, 0.8))])
def test_garbled_loads_fail(light, heavy):
    with pytest.raises(MeasurementError):
        driver.chord_impedance(light, heavy, 0.0)


# LAUNCHED STEPS

def test_step_times_known_and_not_swapped():
    times, values = launched(rise=80e-12, fall=40e-12)
    rising = driver.launched_steps(times, values, VDD, 1, 100e-12, 150e-12)
    falling = driver.launched_steps(times, values, VDD, -1, 100e-12, 150e-12)
    assert len(rising) == 1 and len(falling) == 1
    assert rising[0].transition == pytest.approx(0.6 * 80e-12, abs=1e-12)
    assert falling[0].transition == pytest.approx(0.6 * 40e-12, abs=1e-12)
    assert rising[0].middle == pytest.approx(1e-9 + 40e-12, abs=1e-12)
    assert falling[0].middle == pytest.approx(3e-9 + 20e-12, abs=1e-12)
    assert rising[0].top == pytest.approx(VDD / 2, abs=1e-3)
    assert falling[0].top == pytest.approx(VDD / 2, abs=1e-3)


def test_step_ignores_the_reflection():
    # a read-out after the reflection would see the whole swing, twice the step
    times, values = launched(rise=60e-12, fall=60e-12)
    step = driver.launched_steps(times, values, VDD, 1, 100e-12, 150e-12)[0]
    assert step.top - step.start == pytest.approx(VDD / 2, abs=1e-3)


def test_steps_before_start_are_skipped():
    times, values = launched(rise=60e-12, fall=60e-12)
    with pytest.raises(MeasurementError):
        driver.launched_steps(times, values, VDD, 1, 100e-12, 150e-12, start=2e-9)


def test_full_swing_step_is_not_a_launched_wave():
    times, values = launched(rise=60e-12, fall=60e-12, line_height=1.0)
    with pytest.raises(MeasurementError):
        driver.launched_steps(times, values, VDD, 1, 100e-12, 150e-12)


def test_flat_pad_fails():
    times = numpy.arange(0, 5e-9, 1e-12)
    with pytest.raises(MeasurementError):
        driver.launched_steps(times, numpy.zeros(times.size), VDD, 1, 100e-12, 150e-12)


@pytest.mark.parametrize("direction", [0, 2, "up"])
def test_bad_direction_fails(direction):
    times, values = launched(rise=60e-12, fall=60e-12)
    with pytest.raises(MeasurementError):
        driver.launched_steps(times, values, VDD, direction, 100e-12, 150e-12)


def test_garbled_waveform_fails():
    times, values = launched(rise=60e-12, fall=60e-12)
    values[2000] = math.nan
    with pytest.raises(MeasurementError):
        driver.launched_steps(times, values, VDD, 1, 100e-12, 150e-12)
    with pytest.raises(MeasurementError):
        driver.launched_steps(times[::-1], values, VDD, 1, 100e-12, 150e-12)


# DELAYS AND WORST

def test_delays_known():
    times, pad = launched(rise=60e-12, fall=60e-12)
    steps = driver.launched_steps(times, pad, VDD, 1, 100e-12, 150e-12)
    rising = numpy.clip((times - 0.73e-9) / 20e-12, 0, 1) * VDD
    assert driver.delays(times, rising, VDD, 1, steps)[0] == pytest.approx(1.03e-9 - 0.74e-9, abs=1e-12)


def test_delay_without_an_earlier_input_edge_fails():
    times, pad = launched(rise=60e-12, fall=60e-12)
    steps = driver.launched_steps(times, pad, VDD, 1, 100e-12, 150e-12)
    late = numpy.clip((times - 2e-9) / 20e-12, 0, 1) * VDD
    with pytest.raises(MeasurementError):
        driver.delays(times, late, VDD, 1, steps)


@pytest.mark.parametrize("values", [[48.0, 61.0], [61.0, 48.0]])
def test_worst_in_both_orders(values):
    assert driver.worst(values, "edges") == 61.0


@pytest.mark.parametrize("values", [[], [math.nan, 40.0], [[1.0, 2.0]]])
def test_worst_of_garbled_fails(values):
    with pytest.raises(MeasurementError):
        driver.worst(values, "edges")
