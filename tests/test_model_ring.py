import math
from pathlib import Path

import pytest

from model import ring
from model.ring import RingTable, TableError

CASES = Path(__file__).parent / "cases"
CORNERS = ["tt_025C_1v80", "ss_105C_1v71", "ff_n40C_1v89"]
LOCK_RANGE = 2 * math.pi * 37e6


@pytest.fixture(scope="module", params=CORNERS)
def table(request):
    return RingTable.from_csv(CASES / f"ring_table_{request.param}.csv")


def integrated(theta, detune, lock_range, duration_s, step_s=ring.CLOCK_PERIOD_S):
    for _ in range(round(duration_s / step_s)):
        theta = ring.theta_after(theta, detune, lock_range, step_s)
    return theta


def runge_kutta(theta, detune, lock_range, duration_s, steps):
    step = duration_s / steps
    for _ in range(steps):
        k1 = ring.dtheta_dt(theta, detune, lock_range)
        k2 = ring.dtheta_dt(theta + step * k1 / 2, detune, lock_range)
        k3 = ring.dtheta_dt(theta + step * k2 / 2, detune, lock_range)
        k4 = ring.dtheta_dt(theta + step * k3, detune, lock_range)
        theta += step * (k1 + 2 * k2 + 2 * k3 + k4) / 6
    return theta


# ADLER

def test_steady_phase_at_half_the_lock_range_is_thirty_degrees():
    for start in (-1.0, 0.0, 2.0):
        theta = integrated(start, 0.5 * LOCK_RANGE, LOCK_RANGE, 500e-9)
        assert math.remainder(theta - math.pi / 6, 2 * math.pi) == pytest.approx(0, abs=1e-6)
    assert integrated(0.0, -0.5 * LOCK_RANGE, LOCK_RANGE, 500e-9) == pytest.approx(-math.pi / 6, abs=1e-6)
    assert ring.steady_theta(0.5 * LOCK_RANGE, LOCK_RANGE) == pytest.approx(math.pi / 6)


@pytest.mark.parametrize("ratio", [0.3, -0.8, 0.99, 1.5, -2.0])
def test_exact_step_matches_runge_kutta(ratio):
    for theta in (-2.5, 0.1, 1.3, 7.0):
        exact = ring.theta_after(theta, ratio * LOCK_RANGE, LOCK_RANGE, 4e-9)
        assert exact == pytest.approx(runge_kutta(theta, ratio * LOCK_RANGE, LOCK_RANGE, 4e-9, 400), abs=1e-7)


def test_lock_edge_holds_inside_and_slips_outside():
    inside = integrated(0.0, 0.99 * LOCK_RANGE, LOCK_RANGE, 4e-6)
    assert inside == pytest.approx(math.asin(0.99), abs=1e-3)
    for sign in (1, -1):
        outside = integrated(0.0, sign * 1.01 * LOCK_RANGE, LOCK_RANGE, 4e-6)
        assert sign * outside > 4 * math.pi
    assert ring.steady_theta(1.01 * LOCK_RANGE, LOCK_RANGE) is None


def test_beat_past_the_edge():
    detune = 2 * LOCK_RANGE
    expected = math.sqrt(3) * LOCK_RANGE / (2 * math.pi)
    assert ring.beat_frequency_hz(detune, LOCK_RANGE) == pytest.approx(expected, rel=1e-12)
    duration = 40 / expected
    turns = (integrated(0.0, detune, LOCK_RANGE, duration, duration / 4000) - 0.0) / (2 * math.pi)
    assert turns / duration == pytest.approx(expected, rel=0.01)
    turns = integrated(0.0, -detune, LOCK_RANGE, duration, duration / 4000) / (2 * math.pi)
    assert -turns / duration == pytest.approx(expected, rel=0.01)


def test_first_order_lag_after_one_time_constant():
    assert ring.lagged(0.0, 1.0, 30e-9, 30e-9) == pytest.approx(0.632, abs=5e-4)
    assert ring.lagged(5.0, 1.0, 30e-9, 30e-9) == pytest.approx(5 - 4 * 0.632, abs=2e-3)
    assert ring.lagged(0.0, 1.0, 0.0, 30e-9) == 0.0


def test_band_scale():
    assert ring.band_scale(50, 49) == pytest.approx(164 / 163)
    assert ring.band_scale(0, 49) == pytest.approx(114 / 163)


# TABLES

def test_table_phases_reproduced_at_every_locked_code(table):
    assert len(table.locked_codes) > 40
    for code in table.locked_codes:
        detune = ring.detune(table.free_running_hz[code], ring.CLOCK_HZ, table.offset_hz)
        theta = integrated(0.0, detune, table.lock_range, 2e-6)
        assert table.tap.phase_ui(theta) == pytest.approx(table.phase_ui[code], abs=0.005), code


def test_unlocked_codes_slip_at_the_beat(table):
    unlocked = [code for code in range(ring.CODES) if not table.locked[code]]
    assert unlocked
    for code in unlocked:
        detune = ring.detune(table.free_running_hz[code], ring.CLOCK_HZ, table.offset_hz)
        beat = ring.beat_frequency_hz(detune, table.lock_range)
        assert beat > 0, code
        duration = 20 / beat
        turns = abs(integrated(0.0, detune, table.lock_range, duration, min(2.5e-9, duration / 2000)))
        assert turns / (2 * math.pi) / duration == pytest.approx(beat, rel=0.01), code


def test_tap_phase_runs_a_clock_period_a_turn(table):
    theta = table.theta(ring.MID_CODE)
    assert table.tap.phase_ui(theta) == pytest.approx(0.0, abs=1e-12)
    assert table.tap.phase_ui(theta + 2 * math.pi) == pytest.approx(-4.0, abs=1e-12)
    assert table.tap.phase_ui(theta - 4 * math.pi) == pytest.approx(8.0, abs=1e-12)
    samples = [table.tap.phase_ui(theta + step * 0.01) for step in range(-700, 700)]
    assert all(b < a for a, b in zip(samples, samples[1:]))


def test_tap_phase_inverse(table):
    for theta in (-7.0, -1.2, 0.0, 0.4, 1.5, 2.5, 4.0, 11.0):
        assert table.tap.theta(table.tap.phase_ui(theta)) == pytest.approx(theta, abs=1e-9)
    first = table.locked_codes[0]
    assert table.tap.theta(table.phase_ui[first]) == pytest.approx(table.theta(first), abs=1e-12)


def test_fitted_lock_range_and_offset():
    figures = {}
    for corner in CORNERS:
        table = RingTable.from_csv(CASES / f"ring_table_{corner}.csv")
        figures[corner] = (table.lock_range_hz / ring.CLOCK_HZ, table.offset_hz / ring.CLOCK_HZ)
    assert figures["tt_025C_1v80"][0] == pytest.approx(0.0934, abs=5e-4)
    assert figures["tt_025C_1v80"][1] == pytest.approx(0.0216, abs=5e-4)
    assert figures["ss_105C_1v71"][0] == pytest.approx(0.0784, abs=5e-4)
    assert figures["ff_n40C_1v89"][0] == pytest.approx(0.1744, abs=2e-3)


def adler_table(lock_range_hz, offset_hz, first_hz, step_hz):
    """A table of an ideal Adler ring whose tap phase is -theta at a clock period a turn."""
    frequencies = [first_hz + code * step_hz for code in range(ring.CODES)]
    thetas = [ring.steady_theta(ring.detune(f, ring.CLOCK_HZ, offset_hz), 2 * math.pi * lock_range_hz)
              for f in frequencies]
    middle = thetas[ring.MID_CODE]
    phases = [None if theta is None else -(theta - middle) * 2 / math.pi for theta in thetas]
    return RingTable(range(ring.CODES), [phase is not None for phase in phases], phases, [0.5] * ring.CODES,
                     [30.0] * ring.CODES, frequencies, 49, "tt_025C_1v80")


def test_two_edge_fit_of_an_ideal_ring():
    table = adler_table(36e6, 8e6, 368e6, 1.4e6)
    assert table.lock_edges_hz()[0] is not None and table.lock_edges_hz()[1] is not None
    assert table.lock_range_hz == pytest.approx(36e6, abs=0.7e6)  # edges found to half a code step
    assert table.offset_hz == pytest.approx(8e6, abs=0.7e6)


@pytest.mark.parametrize("offset_hz, first_hz", [(10e6, 375e6), (-10e6, 365e6)])
def test_one_sided_fit_of_an_ideal_ring(offset_hz, first_hz):
    table = adler_table(50e6, offset_hz, first_hz, 1.5e6)
    low, high = table.lock_edges_hz()
    assert (low is None) != (high is None)
    assert table.lock_range_hz == pytest.approx(50e6, abs=1.5e6)
    assert table.offset_hz == pytest.approx(offset_hz, abs=2e6)


def test_ff_locks_down_to_code_zero():
    table = RingTable.from_csv(CASES / "ring_table_ff_n40C_1v89.csv")
    assert table.locked_codes == list(range(0, 59))
    assert table.theta(0) is not None and table.theta(59) is None
    assert table.lock_edges_hz()[1] == pytest.approx((484.145e6 + 487.053e6) / 2)


def test_header_fields(table):
    assert table.corner in CORNERS
    assert table.band == {"tt_025C_1v80": 49, "ss_105C_1v71": 41, "ff_n40C_1v89": 41}[table.corner]


def test_corner_stops_at_the_punctuation_after_it(tmp_path):
    # the model bench's header: "Ring table at tt_025C_1v80, from the model bench: --corner tt_025C_1v80, band ..."
    path = rewritten(tmp_path, lambda text: text.replace("--corner tt_025C_1v80 on", "--corner tt_025C_1v80, on"))
    assert RingTable.from_csv(path).corner == "tt_025C_1v80"


def test_clipped_table(table):
    clipped = table.clipped(20, 44)
    assert clipped.locked_codes == list(range(20, 45))
    assert clipped.theta(19) is None and clipped.theta(45) is None
    for code in clipped.locked_codes:
        assert clipped.settled_phase_ui(code) == pytest.approx(table.phase_ui[code], abs=1e-9)
    with pytest.raises(ValueError):
        clipped.settled_phase_ui(50)


def test_settling_time_constants(table):
    assert 2e-9 < table.settling_tau_typical_s < 15e-9
    assert table.settling_tau_typical_s < table.settling_tau_worst_s < 60e-9
    code = max(table.settling_taus_s, key=table.settling_taus_s.get)
    previous = code + 1 if code < ring.MID_CODE else code - 1
    spread = table.step_lag_spread_ps(previous, code, table.dwell_ns[code] * 1e-9, table.settling_taus_s[code])
    assert spread == pytest.approx(table.settling_ps[code] or 1.0, rel=0.05)
    earlier = table.step_lag_spread_ps(previous, code, table.dwell_ns[code] * 1e-9 - ring.CLOCK_PERIOD_S,
                                       table.settling_taus_s[code])
    assert earlier > spread


# BROKEN TABLES

def rewritten(tmp_path, change):
    text = (CASES / "ring_table_tt_025C_1v80.csv").read_text()
    path = tmp_path / "table.csv"
    path.write_text(change(text))
    return path


def replace_row(code, row):
    def change(text):
        lines = text.splitlines()
        index = next(i for i, line in enumerate(lines) if line.startswith(f"{code},"))
        lines[index] = row
        return "\n".join(lines) + "\n"
    return change


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        RingTable.from_csv(tmp_path / "none.csv")


@pytest.mark.parametrize("change", [
    replace_row(20, "20,1,0.35x9,0.990,37.5,383.830"),
    replace_row(20, "20,1,0.3519,0.990,37.5,"),
    replace_row(20, "20,2,0.3519,0.990,37.5,383.830"),
    replace_row(20, "20,1,0.3519,0.990,37.5"),
    replace_row(20, "20,1,0.2000,0.990,37.5,383.830"),
    replace_row(20, "20,1,,0.990,37.5,383.830"),
    replace_row(20, "20,0,,0.990,37.5,383.830"),
    replace_row(20, "20,1,0.3519,0.990,37.5,390.000"),
    replace_row(20, "20,1,nan,0.990,37.5,383.830"),
    lambda text: text.replace("free_running_mhz", "free_mhz"),
    lambda text: text.replace("code,locked,phase_ui,", "code,phase_ui,locked,"),
    lambda text: text.replace("--corner tt_025C_1v80", ""),
    lambda text: text.replace("band code 49", "band 49"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("63,")),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("40,")),
    lambda text: "",
], ids=["garbled phase", "no frequency", "locked flag", "short row", "phase not monotonic", "locked without phase",
        "locked run broken", "frequency not monotonic", "nan", "column renamed", "columns swapped", "no corner",
        "no band", "63 codes", "code missing", "empty"])
def test_garbled_table_fails(tmp_path, change):
    with pytest.raises(TableError):
        RingTable.from_csv(rewritten(tmp_path, change))
