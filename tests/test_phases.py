import math

import numpy
import pytest

from santilo import phases
from santilo.measure import MeasurementError

PERIOD = 2.5e-9
TIME = numpy.linspace(0, 20e-9, 80001)


def clock(delay, high=PERIOD / 2, period=PERIOD, edge=40e-12, time=TIME):
    """0/1 clock with 50 % points at delay + k * period, high for high seconds."""
    points, levels = [0.0], [0.0]
    start = delay % period - period
    while start < time[-1] + period:
        for centre, level in ((start, 1.0), (start + high, 0.0)):
            points += [centre - edge / 2, centre + edge / 2]
            levels += [1.0 - level, level]
        start += period
    order = numpy.argsort(points)
    return numpy.interp(time, numpy.asarray(points)[order], numpy.asarray(levels)[order])


def edges(delay, period=PERIOD):
    return phases.rising_edges(TIME, clock(delay, period / 2, period), 0.5, 5e-9, 15e-9)


# SPACING

def test_ideal_phases_have_no_error():
    values = phases.spacings([edges(delay) for delay in (0, 625e-12, 1250e-12, 1875e-12)], PERIOD)
    assert values == pytest.approx([625e-12] * 4, abs=0.05e-12)
    assert phases.spacing_error(values, PERIOD) == pytest.approx(0, abs=0.05e-12)


def test_known_errors_in_order():
    values = phases.spacings([edges(delay) for delay in (0, 600e-12, 1262e-12, 1875e-12)], PERIOD)
    assert values == pytest.approx([600e-12, 662e-12, 613e-12, 625e-12], abs=0.05e-12)
    assert phases.spacing_error(values, PERIOD) == pytest.approx(37e-12, abs=0.05e-12)


def test_swapped_phases_are_caught():
    values = phases.spacings([edges(delay) for delay in (0, 1875e-12, 1250e-12, 625e-12)], PERIOD)
    assert phases.spacing_error(values, PERIOD) == pytest.approx(1250e-12, abs=0.1e-12)


@pytest.mark.parametrize("period", [PERIOD / 2, 2 * PERIOD])
def test_a_phase_at_another_frequency_fails(period):
    other = phases.rising_edges(TIME, clock(625e-12, period / 2, period), 0.5, 5e-9, 15e-9)
    with pytest.raises(MeasurementError):
        phases.spacings([edges(0), other, edges(1250e-12), edges(1875e-12)], PERIOD)


def test_spacing_error_takes_the_largest_of_either_sign():
    assert phases.spacing_error([640e-12, 625e-12, 610e-12, 627e-12], PERIOD) == pytest.approx(15e-12)
    assert phases.spacing_error([625e-12, 605e-12, 640e-12, 625e-12], PERIOD) == pytest.approx(20e-12)


def test_worst_spacing_in_both_orders():
    table = {10: [625e-12, 625e-12, 640e-12, 610e-12], 20: [625e-12, 603e-12, 647e-12, 625e-12]}
    assert phases.worst_spacing(table, PERIOD) == (pytest.approx(22e-12), 20, "ck90_ck180")
    swapped = {10: table[20], 20: table[10]}
    assert phases.worst_spacing(swapped, PERIOD) == (pytest.approx(22e-12), 10, "ck90_ck180")
    reversed_inside = {10: table[10], 20: [625e-12, 647e-12, 603e-12, 625e-12]}
    assert phases.worst_spacing(reversed_inside, PERIOD) == (pytest.approx(22e-12), 20, "ck90_ck180")


def test_paired_spacings_known_answer_and_order():
    ck0 = numpy.array([1.0e-9, 3.5e-9, 6.0e-9, 8.5e-9])
    delays = (0.6e-9, 1.262e-9, 1.875e-9)
    shifted = [ck0 + delay for delay in delays]
    shifted[1] = shifted[1] - PERIOD  # ck180 enters the window a period early
    values = phases.paired_spacings([ck0, *shifted], PERIOD)
    assert values == pytest.approx([600e-12, 662e-12, 613e-12, 625e-12], abs=1e-15)
    swapped = phases.paired_spacings([ck0, shifted[2], shifted[1], shifted[0]], PERIOD)
    assert swapped == pytest.approx([1875e-12, 1887e-12, 1838e-12, 1900e-12], abs=1e-15)


def test_paired_spacings_need_equal_counts():
    ck0 = numpy.array([1.0e-9, 3.5e-9, 6.0e-9, 8.5e-9])
    with pytest.raises(MeasurementError):
        phases.paired_spacings([ck0, ck0[:3] + 0.6e-9, ck0 + 1.25e-9, ck0 + 1.875e-9], PERIOD)
    with pytest.raises(MeasurementError):
        phases.paired_spacings([ck0, ck0 + 0.6e-9, ck0 + 1.25e-9], PERIOD)


def test_settled_against_the_tolerance():
    earlier = [620e-12, 626e-12, 618e-12, 636e-12]
    assert phases.settled(earlier, [620.3e-12, 625.6e-12, 618e-12, 636.7e-12], 0.8e-12)
    assert not phases.settled(earlier, [620.3e-12, 625.6e-12, 618e-12, 637.6e-12], 0.8e-12)
    assert not phases.settled(earlier, [620e-12, 624.4e-12, 618e-12, 636e-12], 0.8e-12)
    assert not phases.settled([620.3e-12, 625.6e-12, 618e-12, 637.6e-12], earlier, 0.8e-12)
    assert phases.settled(earlier, [620.3e-12, 625.6e-12, 618e-12, 637.6e-12], 1.8e-12)


@pytest.mark.parametrize("bad", [[620e-12] * 3, [620e-12, 626e-12, 618e-12, math.nan], "spacings", None])
def test_settled_needs_four_finite_spacings(bad):
    with pytest.raises(MeasurementError):
        phases.settled(bad, [620e-12] * 4, 0.8e-12)
    with pytest.raises(MeasurementError):
        phases.settled([620e-12] * 4, bad, 0.8e-12)


@pytest.mark.parametrize("tolerance", [0, -1e-12, math.nan])
def test_settled_needs_a_positive_tolerance(tolerance):
    with pytest.raises(MeasurementError):
        phases.settled([620e-12] * 4, [620e-12] * 4, tolerance)


# LOCK AND PHASE

def test_lag_and_its_sense():
    reference = edges(0)
    assert phases.lag(reference, edges(300e-12), PERIOD) == pytest.approx(300e-12, abs=0.05e-12)
    assert phases.lag(edges(300e-12), reference, PERIOD) == pytest.approx(2.2e-9, abs=0.05e-12)


def test_lag_near_the_period_wraps():
    assert phases.lag(edges(0), edges(2.499e-9), PERIOD) == pytest.approx(2.499e-9, abs=0.05e-12)


def test_locked_rejects_a_slipping_clock():
    reference = edges(0)
    assert phases.locked(reference, edges(50e-12), PERIOD)
    assert not phases.locked(reference, edges(50e-12, 2.45e-9), PERIOD)


def test_relative_phase_in_ui_with_sign():
    assert phases.relative_ui(900e-12, 587.5e-12, PERIOD) == pytest.approx(0.5)
    assert phases.relative_ui(275e-12, 587.5e-12, PERIOD) == pytest.approx(-0.5)
    assert phases.relative_ui(2.4e-9, 0.1e-9, PERIOD) == pytest.approx(-0.32)


def test_deskew_range_picks_the_codes_nearest_half_a_ui():
    locked = {32: 0.0, 24: 0.21, 16: 0.44, 12: 0.57, 40: -0.3, 44: -0.52, 48: -0.61}
    assert phases.deskew_range(locked) == (44, 16, [16, 24, 32, 40, 44])
    other = {**locked, 16: 0.41, 12: 0.53, 44: -0.38, 48: -0.55}
    assert phases.deskew_range(other) == (48, 12, [12, 16, 24, 32, 40, 44, 48])


def test_deskew_range_end_codes_short_of_half_a_ui():
    assert phases.deskew_range({0: 0.37, 16: 0.16, 32: 0.0, 63: -0.2}) == (63, 0, [0, 16, 32, 63])


def test_deskew_range_tie_goes_to_the_mid_code_side():
    assert phases.deskew_range({20: 0.45, 19: 0.55, 32: 0.0, 40: -0.5}).late == 20


# SETTLING

def window_edges(lag, spacings, start=10e-9, count=4):
    bus = [start + index * PERIOD for index in range(count)]
    offsets = numpy.cumsum([0.0, *spacings[:3]])
    return bus, [[edge + lag + offset for edge in bus] for offset in offsets]


def test_window_figures_known_answer():
    bus, edges = window_edges(855e-12, [627e-12, 612e-12, 626e-12, 635e-12])
    window = phases.window_figures(bus, edges, PERIOD)
    assert window.lag == pytest.approx(855e-12, abs=1e-16)
    assert window.scatter == pytest.approx(0, abs=1e-16)
    assert window.spacings == pytest.approx([627e-12, 612e-12, 626e-12, 635e-12], abs=1e-16)


def test_window_figures_lag_wraps_and_scatters():
    bus, edges = window_edges(2.45e-9, [625e-12] * 4)
    edges[0][2] += 0.1e-9  # wraps past the next bus edge
    window = phases.window_figures(bus, edges, PERIOD)
    assert window.lag == pytest.approx(2.45e-9 + 0.025e-9, abs=1e-15)
    assert window.scatter == pytest.approx(0.1e-9, abs=1e-15)
    bus, edges = window_edges(2.45e-9, [625e-12] * 4)
    edges[0][2] -= 0.1e-9
    assert phases.window_figures(bus, edges, PERIOD).lag == pytest.approx(2.45e-9 - 0.025e-9, abs=1e-15)


@pytest.mark.parametrize("bad", [[1e-9, 2e-9, 3e-9], [1e-9, math.nan, 3e-9, 4e-9], "edges"])
def test_window_figures_garbled_edges_fail(bad):
    bus, edges = window_edges(855e-12, [625e-12] * 4)
    with pytest.raises(MeasurementError):
        phases.window_figures(bad, edges, PERIOD)
    with pytest.raises(MeasurementError):
        phases.window_figures(bus, edges[:3], PERIOD)


def settling():
    return phases.Settling(PERIOD, 4, 15e-9, 80e-9, 20e-12, 10e-12, 0.8e-12, 625e-12, 15e-9)


def window(lag=855e-12, spacings=(627e-12, 612e-12, 626e-12, 635e-12), scatter=0.0):
    return phases.Window(lag, scatter, list(spacings))


def test_settling_needs_the_span_and_the_minimum_dwell():
    checker = settling()
    verdicts = [checker.check(15e-9 + index * PERIOD, window()) for index in range(6)]
    assert [verdict.settled for verdict in verdicts] == [False, False, False, False, True, True]
    checker.start(30e-9)
    verdicts = [checker.check(30e-9 + index * PERIOD, window()) for index in range(1, 8)]
    assert [verdict.settled for verdict in verdicts] == [False] * 5 + [True] * 2


def test_settling_waits_while_a_spacing_moves():
    checker = settling()
    for index in range(4):
        checker.check(15e-9 + index * PERIOD, window())
    moved = window(spacings=(627e-12, 612.9e-12, 626e-12, 635e-12))
    verdict = checker.check(25e-9, moved)
    assert not verdict.settled and verdict.change == pytest.approx(0.9e-12)
    checker = settling()
    for index in range(4):
        checker.check(15e-9 + index * PERIOD, window())
    assert checker.check(25e-9, window(spacings=(627e-12, 611.3e-12, 626e-12, 635e-12))).settled


def test_settling_rejects_scatter_and_drift():
    checker = settling()
    for index in range(4):
        checker.check(15e-9 + index * PERIOD, window())
    assert not checker.check(25e-9, window(scatter=25e-12)).settled
    checker = settling()
    for index in range(4):
        checker.check(15e-9 + index * PERIOD, window())
    assert not checker.check(25e-9, window(lag=867e-12)).settled
    checker = settling()
    for index in range(4):
        checker.check(15e-9 + index * PERIOD, window(lag=2.495e-9))
    assert checker.check(25e-9, window(lag=1e-12)).settled  # the lag wraps, a 6 ps drift


def test_settling_slips_on_travel_and_on_the_longest_dwell():
    checker = settling()
    lags = [855e-12 - index * 100e-12 for index in range(12)]
    verdicts = [checker.check(15e-9 + index * PERIOD, window(lag=lag)) for index, lag in enumerate(lags)]
    assert any(verdict.slipped for verdict in verdicts)
    checker = settling()
    assert not any(checker.check(15e-9 + index * PERIOD, window(lag=lag), judge_slips=False).slipped
                   for index, lag in enumerate(lags))
    checker = settling()
    assert checker.check(80.5e-9, None).slipped
    assert not settling().check(30e-9, None).settled


# CODE PLANS

TT = {8: 0.5289, 9: 0.4791, 16: 0.2517, 24: 0.1038, 32: 0.0, 40: -0.1845, 48: -0.3057, 55: -0.4606, 56: -0.5145}


def table_phase(table, shift=0):
    codes = sorted(table)

    def phase(code):
        code += shift
        if code < codes[0] or code > codes[-1]:
            return None
        return float(numpy.interp(code, codes, [table[key] for key in codes]))
    return phase


def run_plan(plan, phase):
    while (code := plan.next()) is not None:
        assert code not in plan.taken
        plan.record(code, phase(code))
    return plan


def test_corner_plan_on_the_tt_table():
    plan = run_plan(phases.CornerPlan(7), table_phase(TT))
    assert plan.order == [32, 40, 48, 56, 55, 20, 8, 9]  # the up side's crossing at 23.7 codes, mirrored
    assert phases.cautious_range(plan.taken) == [9, 20, 32, 40, 48, 55, 56]


def test_corner_plan_on_a_shorter_down_side():
    table = {0: 0.9, 4: 0.7, 12: 0.5, 13: 0.47, 20: 0.25, 32: 0.0, 40: -0.1845, 48: -0.3057, 55: -0.4606,
             56: -0.5145}
    plan = run_plan(phases.CornerPlan(7), table_phase(table))
    assert plan.order[5:] == [20, 8, 10, 12]  # two codes at a time by the local step, then 12 at 0.5 UI itself
    assert phases.cautious_range(plan.taken) == [12, 20, 32, 40, 48, 55, 56]


def test_crossing_between_the_codes_around_it_and_without_one():
    assert phases.crossing(TT, 1) == (pytest.approx(23 + 0.0394 / 0.0539), pytest.approx(0.0539))
    assert phases.crossing(TT, -1) == (pytest.approx(23 + 0.0209 / 0.0498), pytest.approx(0.0498))
    assert phases.crossing({32: 0.0, 48: -0.40, 50: -0.56}, 1) == (pytest.approx(16 + 0.1 / 0.08),
                                                                   pytest.approx(0.08))
    assert phases.crossing({32: 0.0, 40: -0.2, 48: -0.4, 49: None}, 1) == (16.0, None)
    assert phases.crossing({32: 0.0, 63: -0.45}, 1) == (31.0, None)
    with pytest.raises(MeasurementError):
        phases.crossing({32: 0.0, 40: -0.6}, 1)


def test_corner_plan_fills_a_short_range():
    short = {0: 0.30, 8: 0.22, 16: 0.12, 24: 0.05, 32: 0.0, 40: -0.2, 44: -0.45, 45: -0.55}
    plan = run_plan(phases.CornerPlan(7), table_phase(short))
    codes = phases.cautious_range(plan.taken)
    assert len(codes) >= 7 and codes[-1] == 44 and codes[0] == 0


def test_corner_plan_walks_in_from_unlocked_codes():
    locked = {code: value for code, value in TT.items()}
    phase = table_phase(locked)
    plan = run_plan(phases.CornerPlan(7), lambda code: None if code >= 54 else phase(code))
    assert 53 in plan.order and 56 in plan.order
    assert phases.cautious_range(plan.taken)[-1] == 53


# Settled locked phase at every code, ring bench at tt_025C_1v80 on the schematic (clean-clone CI run of commit
# 592702d); codes 61 to 63 slipped.
RING_TT = [1.0271, 0.9429, 0.872, 0.8078, 0.7471, 0.686, 0.6325, 0.5759, 0.5252, 0.4825, 0.4371, 0.3973, 0.3604,
           0.3272, 0.2985, 0.2721, 0.2482, 0.227, 0.205, 0.1842, 0.1674, 0.1473, 0.133, 0.1147, 0.1012, 0.0843,
           0.0722, 0.0577, 0.045, 0.0341, 0.0206, 0.0108, 0.0, -0.0299, -0.0567, -0.0825, -0.105, -0.1238, -0.1445,
           -0.1606, -0.1782, -0.1941, -0.2105, -0.2254, -0.2412, -0.2544, -0.2711, -0.285, -0.3019, -0.3179,
           -0.3374, -0.358, -0.3794, -0.4084, -0.4383, -0.4732, -0.5106, -0.5589, -0.6121, -0.6831, -0.7866]


def ring_phase(shift, scale):
    def phase(code):
        code += shift
        return RING_TT[code] * scale if 0 <= code < len(RING_TT) else None
    return phase


@pytest.mark.parametrize("scale", [0.85, 1.0, 1.15])
@pytest.mark.parametrize("shift", [-3, -2, -1, 0, 1, 2, 3])
def test_sample_plan_finds_the_codes_nearest_each_end(shift, scale):
    phase = ring_phase(shift, scale)
    plan = run_plan(phases.SamplePlan(56, 9, (32,), (0.052, 0.045)), phase)
    found = phases.deskew_range({code: phase(code) for code in plan.order if phase(code) is not None})
    whole = phases.deskew_range({code: phase(code) for code in range(64) if phase(code) is not None})
    assert (found.early, found.late) == (whole.early, whole.late)
    assert len(plan.order) <= 7


def test_sample_plan_lands_on_both_ends_at_once():
    assert run_plan(phases.SamplePlan(56, 9, (32,), (0.052, 0.045)), ring_phase(0, 1.0)).order == [32, 56, 9]


def test_sample_plan_visits_the_worst_code():
    plan = run_plan(phases.SamplePlan(56, 9, (32, 24), (0.052, 0.045)), table_phase(TT))
    assert plan.order == [32, 56, 9, 8, 24]


def test_end_next_outward_inward_and_ends():
    assert phases.end_next({32: 0.0}, 1, 56, 0.05) == 56
    assert phases.end_next({32: 0.0, 56: -0.45}, 1, 56, 0.05) == 57
    assert phases.end_next({32: 0.0, 56: -0.49}, 1, 56, 0.05) is None  # 57 lies 0.03 UI past at the least
    assert phases.end_next({32: 0.0, 56: -0.55}, 1, 56, 0.05) == 55
    assert phases.end_next({32: 0.0, 9: 0.52}, -1, 9, 0.045) == 10
    assert phases.end_next({32: 0.0, 9: 0.48}, -1, 9, 0.045) == 8
    assert phases.end_next({32: 0.0, 56: None}, 1, 56, 0.05) == 55
    assert phases.end_next({32: 0.0, 56: None, 55: None}, 1, 56, 0.05) == 54
    assert phases.end_next({32: 0.0, 63: -0.45}, 1, 63, 0.05) is None
    assert phases.end_next({32: 0.0, 33: -0.6}, 1, 33, 0.05) is None


def test_end_next_jumps_by_the_step_and_takes_the_local_one():
    assert phases.end_next({32: 0.0, 56: -0.62}, 1, 56, 0.052) == 54  # 0.12 UI back at 0.052 a code
    assert phases.end_next({32: 0.0, 9: 0.389}, -1, 9, 0.045) == 7
    assert phases.end_next({32: 0.0, 9: 0.389, 7: 0.456}, -1, 9, 0.045) == 6
    assert phases.end_next({32: 0.0, 9: 0.389, 7: 0.456, 6: 0.498}, -1, 9, 0.045) is None
    assert phases.end_next({32: 0.0, 56: -0.52, 55: -0.46}, 1, 56, 0.02) is None  # 0.06 from 55 to 56
    assert phases.end_next({32: 0.0, 56: -0.52}, 1, 56, 0.02) == 55
    assert phases.end_next({32: 0.0, 48: -0.30, 56: -0.52}, 1, 48) == 55  # 0.0275 a code from 48 to 56


def test_sample_plan_after_a_shift_of_three_codes():
    shifted = {5: 0.537, 6: 0.498, 7: 0.456, 8: 0.421, 9: 0.389, 32: 0.0, 55: -0.477, 56: -0.526}
    plan = run_plan(phases.SamplePlan(56, 9, (55, 32), (0.052, 0.045)), table_phase(shifted))
    assert plan.order == [32, 56, 55, 9, 7, 6]


def test_stride_next_from_the_slope():
    taken = {32: 0.0, 40: -0.2}
    assert phases.stride_next({32: 0.0}, [32], 1) == 40
    assert phases.stride_next(taken, [32, 40], 1) == 48
    taken[48] = -0.4
    assert phases.stride_next(taken, [32, 40, 48], 1) == 50  # 0.7 of the 4 codes left by the slope
    taken[50] = -0.52
    assert phases.stride_next(taken, [32, 40, 48, 50], 1) is None  # 49 would lie 0.028 UI short at the least
    taken[50] = -0.54
    assert phases.stride_next(taken, [32, 40, 48, 50], 1) == 49
    assert phases.stride_next({32: 0.0, 40: -0.2, 48: -0.49}, [32, 40, 48], 1) is None
    assert phases.stride_next({32: 0.0, 40: -0.2, 48: -0.47}, [32, 40, 48], 1) == 49
    assert phases.stride_next({32: 0.0, 24: 0.02}, [32, 24], -1) == 12  # short of 0.35 UI at code 0


def test_widest_gap_in_either_order():
    assert phases.widest_gap([9, 16, 24, 32]) == 20
    assert phases.widest_gap([9, 17, 24, 32]) == 13
    assert phases.widest_gap([9, 10, 11]) is None


def test_cautious_range_needs_a_clear_margin():
    assert phases.cautious_range({32: 0.0, 55: -0.495, 56: -0.503}) == [32, 55]
    assert phases.cautious_range({32: 0.0, 55: -0.48, 56: -0.503}) == [32, 55, 56]
    assert phases.cautious_range({32: 0.0, 9: 0.48, 8: 0.503, 7: None}) == [8, 9, 32]
    with pytest.raises(MeasurementError):
        phases.cautious_range({40: -0.2, 32: None})


# MISMATCH SAMPLE

def test_mismatch_sample_from_the_header():
    assert phases.mismatch_sample("* tt_025C_1v80 sample 1\n.param MC_MM_SWITCH=1\n.option seed=1\n")
    assert not phases.mismatch_sample("* tt_025C_1v80\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n")
    assert phases.mismatch_sample(".PARAM mc_mm_switch = 1\n")


@pytest.mark.parametrize("header", ["* tt\n.param vdd=1.8\n", ".param MC_MM_SWITCH=2\n",
                                    ".param MC_MM_SWITCH=0\n.param MC_MM_SWITCH=1\n", ""])
def test_mismatch_sample_garbled_header_fails(header):
    with pytest.raises(MeasurementError):
        phases.mismatch_sample(header)


# DUTY

@pytest.mark.parametrize("high, expected", [(1.30e-9, 0.52), (1.20e-9, 0.48), (1.25e-9, 0.5)])
def test_duty_known_answer(high, expected):
    signal = 2 * clock(0, high) - 1
    assert phases.duty(TIME, signal, 5e-9, 15e-9) == pytest.approx(expected, abs=1e-5)
    assert phases.duty_error_pct(TIME, signal, 5e-9, 15e-9) == pytest.approx(abs(expected - 0.5) * 100, abs=1e-3)


def test_duty_of_the_complement():
    signal = 2 * clock(0, 1.30e-9) - 1
    assert phases.duty(TIME, -signal, 5e-9, 15e-9) == pytest.approx(0.48, abs=1e-5)


# MISSING OR GARBLED INPUT

def test_three_phases_fail():
    with pytest.raises(MeasurementError):
        phases.spacings([edges(0), edges(625e-12), edges(1250e-12)], PERIOD)
    with pytest.raises(MeasurementError):
        phases.spacing_error([625e-12] * 3, PERIOD)


@pytest.mark.parametrize("bad", [[], [1e-9], [2e-9, 1e-9, 3e-9], [1e-9, math.nan, 3e-9], ["x", "y"]])
def test_garbled_edges_fail(bad):
    with pytest.raises(MeasurementError):
        phases.spacings([bad, edges(625e-12), edges(1250e-12), edges(1875e-12)], PERIOD)


def test_a_missing_successor_fails():
    with pytest.raises(MeasurementError):
        phases.lags(edges(0), [1e-9], PERIOD)


@pytest.mark.parametrize("period", [0, -2.5e-9, math.nan, "2.5n"])
def test_bad_period_fails(period):
    with pytest.raises(MeasurementError):
        phases.spacing_error([625e-12] * 4, period)


def test_empty_or_garbled_tables_fail():
    with pytest.raises(MeasurementError):
        phases.worst_spacing({}, PERIOD)
    with pytest.raises(MeasurementError):
        phases.worst_spacing({32: [625e-12, math.nan, 625e-12, 625e-12]}, PERIOD)
    with pytest.raises(MeasurementError):
        phases.deskew_range({24: 0.2, 40: -0.2})
    with pytest.raises(MeasurementError):
        phases.deskew_range({32: 0.0, 40: math.nan})
    with pytest.raises(MeasurementError):
        phases.relative_ui(math.nan, 0.0, PERIOD)


def test_duty_without_enough_cycles_fails():
    signal = 2 * clock(0) - 1
    with pytest.raises(MeasurementError):
        phases.duty(TIME, signal, 5e-9, 6e-9)
    with pytest.raises(MeasurementError):
        phases.duty(TIME, numpy.full(TIME.size, 0.3), 5e-9, 15e-9)
    with pytest.raises(MeasurementError):
        phases.rising_edges(TIME, signal, 0.0, 15e-9, 5e-9)


# MISMATCH SPREAD

def test_spread_known_answer():
    result = phases.spread([10.0, 12.0, 14.0, 16.0], 4)
    assert result == (4, pytest.approx(13.0), pytest.approx(2.581989, rel=1e-6), pytest.approx(16.0))
    assert phases.spread([16.0, 14.0, 12.0, 10.0], 4).worst == pytest.approx(16.0)


def test_spread_needs_every_sample():
    with pytest.raises(MeasurementError):
        phases.spread([10.0, 12.0, 14.0], 4)
    with pytest.raises(MeasurementError):
        phases.spread([10.0, math.nan, 14.0, 16.0], 4)
    with pytest.raises(MeasurementError):
        phases.spread(["a", "b"], 2)


def test_sample_values_from_the_table(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\n"
                     "phase_spacing,tt_025C_1v80,9.5,ps,schematic\n"
                     "phase_spacing_mismatch,tt_025C_1v80 sample 1,11.25,ps,schematic\n"
                     "phase_spacing_mismatch,tt_025C_1v80 sample 2,13.5,ps,schematic\n")
    assert phases.sample_values(table, "phase_spacing_mismatch") == [11.25, 13.5]
    with pytest.raises(KeyError):
        (tmp_path / "bad.csv").write_text("row,value\nphase_spacing_mismatch,1\n")
        phases.sample_values(tmp_path / "bad.csv", "phase_spacing_mismatch")


# BENCH CHECKS

def bench():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent.parent / "benches" / "phases.py"
    spec = importlib.util.spec_from_file_location("phases_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def check_output(lag=855e-12, spacings=(627e-12, 612e-12, 626e-12, 635e-12), drop=None):
    bus, edges = window_edges(lag, list(spacings))
    lines = ["ngspice 12 -> meas tran bus_1 when v(bus_p5)=0.9 rise=1 td=1.75e-08"]
    for edge in range(4):
        lines.append(f"bus_{edge + 1}               =  {bus[edge]:.6e}")
        lines += [f"p{index}_{edge + 1}                =  {edges[index][edge]:.6e}" for index in range(4)]
    return "\n".join(line for line in lines if not (drop and line.startswith(drop))) + "\n"


def test_check_window_reads_the_measures():
    window = bench().check_window(check_output())
    assert window.lag == pytest.approx(855e-12, abs=1e-15)
    assert window.spacings == pytest.approx([627e-12, 612e-12, 626e-12, 635e-12], abs=1e-15)


@pytest.mark.parametrize("drop", ["p2_3", "bus_1"])
def test_check_window_with_a_failed_measure_gives_nothing(drop):
    assert bench().check_window(check_output(drop=drop)) is None
    garbled = check_output().replace("p1_2                =  ", "p1_2                =  x")
    assert bench().check_window(garbled) is None


def test_code_levels_set_each_bit():
    assert bench().code_levels(41, 1.8) == [f"alter vcode{bit} dc = {level}" for bit, level in
                                            enumerate(["1.8", "0", "0", "1.8", "0", "1.8"])]


def test_a_sample_needs_nominal_codes_at_its_corner():
    module = bench()
    assert module.sample_plan("tt_025C_1v80").next() == 32
    with pytest.raises(MeasurementError):
        module.sample_plan("ss_105C_1v71")


# BAND SEARCH NEAR A KNOWN BAND

RESOLUTION = 100e6 / 256


def linear_band(offset, slope=2.03e6):
    return lambda code: 399.27e6 + (code - 49) * slope + offset


def search_from(frequency, start=49, slope=2.03e6):
    measured, runs = {}, []
    while True:
        band, codes = phases.band_step(measured, start, slope, 1024, RESOLUTION)
        if band is not None:
            return band, runs
        assert codes and not set(codes) & set(measured)
        runs.append(codes)
        measured.update({code: frequency(code) for code in codes})


def logic_search(frequency):
    from santilo import ring

    return ring.search(lambda code: ring.count(frequency(code)))


@pytest.mark.parametrize("offset", [0.0, -18e6, 15e6, -1.1e6, 0.6e6])
def test_band_step_agrees_with_the_logic(offset):
    band, runs = search_from(linear_band(offset))
    assert band == logic_search(linear_band(offset))
    assert len(runs) <= 3


def test_band_step_with_a_wrong_slope_still_agrees():
    frequency = linear_band(-18e6, 1.5e6)
    band, runs = search_from(frequency, slope=2.03e6)
    assert band == logic_search(frequency)


def test_band_step_picks_the_nearer_of_the_pair():
    measured = {49: 1023.9 * RESOLUTION, 50: 1024.2 * RESOLUTION + 2e6}
    assert phases.band_step(measured, 49, 2e6, 1024, RESOLUTION) == (49, None)
    measured = {49: 1020.5 * RESOLUTION, 50: 1025.5 * RESOLUTION}
    assert phases.band_step(measured, 49, 2e6, 1024, RESOLUTION) == (50, None)
    measured = {50: 1025.5 * RESOLUTION, 49: 1020.5 * RESOLUTION}
    assert phases.band_step(measured, 49, 2e6, 1024, RESOLUTION) == (50, None)


@pytest.mark.parametrize("measured", [{49: 401e6, 50: 399e6}, {49: math.nan}, {49: -1.0}])
def test_band_step_garbled_frequencies_fail(measured):
    with pytest.raises(MeasurementError):
        phases.band_step(measured, 49, 2e6, 1024, RESOLUTION)


# SUPPLY

def test_energy_per_bit_of_a_steady_current():
    times = numpy.linspace(0, 20e-9, 2001)
    current = numpy.full(times.size, -1e-3)
    # 10 pC over 16 bits at 1.8 V
    assert phases.energy_per_bit(times, current, 1.8, 5e-9, 15e-9) == pytest.approx(1.125e-12, rel=1e-6)


def test_energy_per_bit_takes_only_its_window():
    times = numpy.linspace(0, 20e-9, 2001)
    current = numpy.where(times < 10e-9, -1e-3, -3e-3)
    early = phases.energy_per_bit(times, current, 1.8, 2e-9, 8e-9)
    late = phases.energy_per_bit(times, current, 1.8, 12e-9, 18e-9)
    assert late == pytest.approx(3 * early, rel=1e-6)


def test_energy_per_bit_fails_on_a_returned_charge_or_bad_window():
    times = numpy.linspace(0, 20e-9, 2001)
    with pytest.raises(MeasurementError):
        phases.energy_per_bit(times, numpy.full(times.size, 1e-3), 1.8, 5e-9, 15e-9)
    with pytest.raises(MeasurementError):
        phases.energy_per_bit(times, numpy.full(times.size, -1e-3), 1.8, 15e-9, 25e-9)
    with pytest.raises(MeasurementError):
        phases.energy_per_bit(times[:-1], numpy.full(times.size, -1e-3), 1.8, 5e-9, 15e-9)
