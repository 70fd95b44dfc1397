import math

import numpy
import pytest

from santilo import ngspice, ring


def square(frequency, delay, time):
    return numpy.sin(2 * math.pi * frequency * (time - delay))


TIME = numpy.linspace(0, 20e-9, 40001)


def test_crossings_of_a_sine():
    edges = ring.crossings(TIME, square(400e6, 100e-12, TIME))
    assert edges[0] == pytest.approx(100e-12, abs=0.1e-12)
    assert numpy.diff(edges) == pytest.approx(2.5e-9, abs=0.1e-12)


def test_period_catches_a_factor_of_two():
    assert ring.period(ring.crossings(TIME, square(400e6, 0, TIME))) == pytest.approx(2.5e-9, rel=1e-4)
    assert ring.period(ring.crossings(TIME, square(800e6, 0, TIME))) == pytest.approx(1.25e-9, rel=1e-4)


def test_lag_has_the_right_sense():
    clock = ring.crossings(TIME, square(400e6, 0, TIME))
    late = ring.crossings(TIME, square(400e6, 300e-12, TIME))
    assert numpy.mean(ring.lags(clock, late, 5e-9)) == pytest.approx(300e-12, abs=0.1e-12)
    assert numpy.mean(ring.lags(late, clock, 5e-9)) == pytest.approx(2.2e-9, abs=0.1e-12)


def test_locked_rejects_a_slipping_ring():
    clock = ring.crossings(TIME, square(400e6, 0, TIME))
    assert ring.locked(clock, ring.crossings(TIME, square(400e6, 50e-12, TIME)), 5e-9)
    assert not ring.locked(clock, ring.crossings(TIME, square(410e6, 50e-12, TIME)), 5e-9)


def test_count_window():
    assert ring.count(400e6) == 1024
    assert ring.count(200e6) == 512


def test_search_keeps_the_nearer_neighbour():
    # target 0.9 LSB above code 70: the search stops at 70 and keeps 71
    assert ring.search(lambda code: 1000 + 10 * (code - 70), target=1009) == 71
    # target 0.1 LSB above code 70 keeps 70
    assert ring.search(lambda code: 1000 + 10 * (code - 70), target=1001) == 70
    assert ring.search(lambda code: 900 + code, target=2000) == 127
    assert ring.search(lambda code: 900 + code, target=100) == 0


def test_interpolate_needs_rising_frequency():
    model = ring.interpolate([0, 64, 127], [300e6, 400e6, 480e6])
    assert model(64) == pytest.approx(400e6)
    with pytest.raises(ValueError):
        ring.interpolate([0, 64, 127], [480e6, 400e6, 300e6])
    with pytest.raises(ValueError):
        ring.interpolate([0, 64], [300e6, 400e6])


def test_crossings_reject_unequal_arrays():
    with pytest.raises(ValueError):
        ring.crossings(TIME, TIME[:-1])
    with pytest.raises(ValueError):
        ring.period([1e-9, 2e-9])


# SLIPS AND LOCK EDGES

def test_circular_mean_wraps():
    assert ring.circular_mean([0.2e-9, 0.4e-9], 2.5e-9) == pytest.approx(0.3e-9)
    assert ring.circular_mean([2.45e-9, 0.15e-9], 2.5e-9) == pytest.approx(0.05e-9, abs=1e-15)
    with pytest.raises(ValueError):
        ring.circular_mean([], 2.5e-9)
    with pytest.raises(ValueError):
        ring.circular_mean([float("nan")], 2.5e-9)


def test_slip_phase_rate_and_sense():
    clock = numpy.arange(200) / 400e6
    faster = 0.1e-9 + numpy.arange(-1, 202) / 401e6
    slower = 0.1e-9 + numpy.arange(-1, 199) / 396e6
    times, fast = ring.slip_phase(clock, faster)
    assert numpy.diff(fast) == pytest.approx(-1 / 400, rel=1e-6)
    times, slow = ring.slip_phase(clock, slower)
    assert numpy.diff(slow) == pytest.approx(4 / 400, rel=1e-6)
    assert slow[0] % 1 * 2.5e-9 == pytest.approx(0.1e-9, rel=1e-6)
    with pytest.raises(ValueError):
        ring.slip_phase(clock[:1], faster)
    with pytest.raises(ValueError):
        ring.slip_phase(clock[::-1], faster)


def adler_edges(points, free_hz, lock_hz, step=5e-12):
    """Rising edges of a ring obeying Adler's equation against a chirped clock."""
    time, clock, phase, edges, cycles = 0.0, 0.0, 1.0, [], 0
    times, frequencies = numpy.asarray(points).T
    while time < times[-1]:
        frequency = numpy.interp(time, times, frequencies)
        phase += 2 * math.pi * step * ((frequency - free_hz) - lock_hz * math.sin(phase))
        clock += frequency * step
        time += step
        ring_cycles = clock - phase / (2 * math.pi)
        if ring_cycles >= cycles + 1:
            cycles = math.floor(ring_cycles)
            edges.append(time)
    return numpy.asarray(edges)


@pytest.mark.parametrize("sense", [1, -1])
def test_chirp_finds_the_adler_edge_from_outside(sense):
    free_hz, lock_hz = 400e6, 30e6
    edge = free_hz - sense * lock_hz
    start = edge - sense * 8e6
    points = [(0, start), (15e-9, start), (15e-9 + 14e6 / 50e12, start + sense * 14e6)]
    clock = numpy.asarray(ring.chirp_edges(points)[0::2])
    times, phases = ring.slip_phase(clock, adler_edges(points, free_hz, lock_hz))
    found = ring.chirp_frequency(ring.lock_time(times, phases, 10e-9), points)
    # an inward chirp locks late, so the edge found lies inside the true one
    assert 0 <= sense * (found - edge) < 3.5e6


@pytest.mark.parametrize("sense", [1, -1])
def test_beat_over_whole_cycles_of_an_uneven_slip(sense):
    times = numpy.arange(400) * 0.1e-9
    phases = sense * (30e6 * times + 0.2 * numpy.sin(2 * math.pi * 30e6 * times))
    assert ring.beat(times, phases, 3e-9) == pytest.approx(30e6, rel=2e-3)
    assert ring.beat(times[:200], phases[:200], 3e-9) is None


def test_beat_rejects_garbled_input():
    with pytest.raises(ValueError):
        ring.beat(numpy.arange(10), numpy.arange(9), 0)
    with pytest.raises(ValueError):
        ring.beat(numpy.arange(10) * 1e-9, numpy.arange(10), 20e-9)


def held_beat(clock_hz, free_hz=400e6, lock_hz=36e6, stop=300e-9):
    points = [(0, clock_hz), (stop, clock_hz)]
    clock = numpy.asarray(ring.chirp_edges(points)[0::2])
    return ring.beat(*ring.slip_phase(clock, adler_edges(points, free_hz, lock_hz)), 20e-9)


def test_beat_of_a_held_adler_ring():
    for clock_hz in (340e6, 445e6):
        assert held_beat(clock_hz) == pytest.approx(math.sqrt((clock_hz - 400e6) ** 2 - 36e6 ** 2), rel=0.01)
    assert held_beat(390e6) is None


def test_beat_edges_known_answer():
    def beat_at(frequency):
        return math.sqrt((frequency - 396e6) ** 2 - 36e6 ** 2)

    low, high = ring.beat_edges((320e6, beat_at(320e6)), (480e6, beat_at(480e6)))
    assert low == pytest.approx(360e6, rel=1e-9) and high == pytest.approx(432e6, rel=1e-9)
    low, high = ring.beat_edges((350e6, beat_at(350e6)), (440e6, beat_at(440e6)))
    assert low == pytest.approx(360e6, rel=1e-9) and high == pytest.approx(432e6, rel=1e-9)


def test_beat_edges_of_adler_rings():
    low, high = ring.beat_edges((340e6, held_beat(340e6)), (460e6, held_beat(460e6)))
    assert low == pytest.approx(364e6, abs=1e6) and high == pytest.approx(436e6, abs=1e6)


def test_beat_edges_reject_garbled_input():
    with pytest.raises(ValueError):
        ring.beat_edges((480e6, 70e6), (320e6, 70e6))
    with pytest.raises(ValueError):
        ring.beat_edges((390e6, 60e6), (410e6, 60e6))
    with pytest.raises(ValueError):
        ring.beat_edges((320e6, 0.0), (480e6, 70e6))


def test_lock_time_known_turn_both_senses():
    times = numpy.arange(300) * 2.5e-9
    rising = numpy.where(times < 500e-9, times / 100e-9, 5 - (times - 500e-9) / 1e-6)
    assert ring.lock_time(times, rising, 10e-9) == pytest.approx(500e-9)
    assert ring.lock_time(times, -rising, 10e-9) == pytest.approx(500e-9)


def test_lock_time_needs_an_approach_from_outside():
    times = numpy.arange(300) * 2.5e-9
    assert ring.lock_time(times, 0.2 * numpy.sin(times / 50e-9), 10e-9) is None
    with pytest.raises(ring.Slipping):
        ring.lock_time(times, times / 100e-9, 10e-9)
    with pytest.raises(ValueError):
        ring.lock_time(times, times[:-1], 10e-9)


def test_chirp_edges_follow_the_sweep():
    edges = numpy.asarray(ring.chirp_edges([(0, 400e6), (20e-9, 400e6)]))
    assert numpy.diff(edges) == pytest.approx(1.25e-9, rel=1e-6)
    for rate in (50e12, -50e12, 150e12):
        points = [(0, 400e6), (10e-9, 400e6), (210e-9, 400e6 + rate * 200e-9)]
        rises = numpy.asarray(ring.chirp_edges(points)[0::2])
        middle = (rises[-1] + rises[-2]) / 2
        assert 1 / (rises[-1] - rises[-2]) == pytest.approx(ring.chirp_frequency(middle, points), rel=1e-4)
    knees = [(0, 420e6), (10e-9, 420e6), (50e-9, 410e6), (250e-9, 400e6)]
    assert ring.chirp_frequency(30e-9, knees) == pytest.approx(415e6)
    assert ring.chirp_frequency(150e-9, knees) == pytest.approx(405e6)
    with pytest.raises(ValueError):
        ring.chirp_edges([(0, 400e6)])
    with pytest.raises(ValueError):
        ring.chirp_edges([(0, 400e6), (10e-9, 400e6), (5e-9, 390e6)])


# PHASE TABLE AND DESKEW

def test_code_phases_known_delays_and_a_slip():
    clock = numpy.arange(120) / 400e6
    edges = numpy.concatenate([clock[clock < 100e-9] + 100e-12 + (numpy.arange(40) % 2) * 20e-12,
                               clock[(clock >= 100e-9) & (clock < 200e-9)] + 2.48e-9,
                               200e-9 + 2.48e-9 + numpy.arange(40) / 410e6])
    schedule = [(32, 0, 100e-9), (31, 100e-9, 200e-9), (30, 200e-9, 297e-9)]
    phases = ring.code_phases(clock, edges, schedule, 20e-9)
    assert phases[32] == pytest.approx(110e-12, abs=0.5e-12)
    assert phases[31] == pytest.approx(2.48e-9, abs=0.5e-12)
    assert phases[30] is None
    with pytest.raises(ValueError):
        ring.code_phases(clock, edges, [(29, 400e-9, 425e-9)], 10e-9)


def test_relative_ui_sign_and_wrap():
    table = ring.relative_ui({32: 1.0e-9, 31: 1.625e-9, 33: 0.375e-9, 34: None})
    assert table == {32: 0.0, 31: pytest.approx(1.0), 33: pytest.approx(-1.0), 34: None}
    assert ring.relative_ui({32: 2.4e-9, 33: 0.1e-9})[33] == pytest.approx(0.32)
    with pytest.raises(ValueError):
        ring.relative_ui({32: None, 33: 1e-9})


def linear_table(slope, first=0, last=63):
    return {code: (code - 32) * slope if first <= code <= last else None for code in range(64)}


def test_deskew_reach_step_and_range():
    early, late, step, (low, high) = ring.deskew(linear_table(0.03, 10, 60))
    assert early == pytest.approx(0.66) and late == pytest.approx(0.84)
    assert step == pytest.approx(0.03) and (low, high) == (15, 49)
    # decreasing phase with code swaps the sides
    early, late, step, (low, high) = ring.deskew(linear_table(-0.03, 10, 60))
    assert early == pytest.approx(0.84) and late == pytest.approx(0.66) and (low, high) == (15, 49)


@pytest.mark.parametrize("where", [20, 40])
def test_deskew_step_is_the_worst_in_either_half(where):
    table = linear_table(0.03)
    for code in range(where + 1, 64):
        table[code] += 0.02 if where > 32 else 0.0
    for code in range(0, where + 1):
        table[code] -= 0.02 if where < 32 else 0.0
    assert ring.deskew(table)[2] == pytest.approx(0.05)


def test_step_spread_smallest_and_ratio():
    table = linear_table(-0.03)
    table.update({code: table[code] - 0.03 for code in range(41, 64)})  # one step of 0.06 between 40 and 41
    assert ring.step_spread(table, 20, 50) == (pytest.approx(0.03), pytest.approx(2.0))
    assert ring.step_spread(table, 20, 40) == (pytest.approx(0.03), pytest.approx(1.0))
    table[30] = table[31]
    assert ring.step_spread(table, 20, 40)[1] == math.inf
    table[25] = None
    with pytest.raises(ValueError):
        ring.step_spread(table, 20, 40)


def test_monotonic_in_either_order_of_a_bump():
    table = linear_table(-0.03, 5, 60)
    assert ring.monotonic(table)
    table[45], table[46] = table[46], table[45]
    assert not ring.monotonic(table)
    table = linear_table(-0.03, 5, 60)
    table[20] = table[19] + 0.01  # a step up below the mid code
    assert not ring.monotonic(table)
    table = linear_table(-0.03, 5, 60)
    table[2] = 5.0  # beyond an unlocked code, so not joined to the mid code
    assert ring.monotonic(table)


def test_deskew_keeps_only_codes_joined_to_the_mid_code():
    table = linear_table(0.03, 20, 63)
    table[50] = None
    early, late, step, (low, high) = ring.deskew(table)
    assert late == pytest.approx(0.51) and high == 49
    assert early == pytest.approx(0.36) and low == 20
    with pytest.raises(ValueError):
        ring.deskew({31: 0.1, 33: -0.1})


# DECKS

def test_deck_keeps_the_named_nodes_and_its_step(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{name}.spice"
        path.write_text("* file\n")
        monkeypatch.setenv(name, str(path))
    vectors = {"inject": "v(inject_p_x)-v(inject_n_x)", "ck0": "v(ck0_x)"}
    text = ring.deck("title", ["R1 a 0 1"], 50e-9, vectors, "x.txt", step=30e-12)
    assert "save v(ck0_x) v(inject_n_x) v(inject_p_x)\ntran 3e-11 5e-08\n" in text
    assert "tran 2e-11 5e-08" in ring.deck("title", ["R1 a 0 1"], 50e-9, vectors, "x.txt")
    assert "save" not in ring.deck("title", ["R1 a 0 1"], None, {}, "", "print 1")
    assert ".options" not in text
    assert "R1 a 0 1\n.options klu\n" in ring.deck("title", ["R1 a 0 1"], None, {}, "", options=".options klu")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(ring.ngspice.SimulationError):
        ring.deck("title", ["R1 a 0 1"], 50e-9, vectors, "x.txt")


RC = "* rc\nV1 in 0 pwl(0 0 1n 1)\nR1 in out 1k\nC1 out 0 1p\n.end\n"


def test_run_checked_ends_at_the_first_check_done(tmp_path):
    table = tmp_path / "rc.txt"

    def done():
        return ring.ngspice.read_table(table, ["time"])["time"][-1] >= 3e-9

    ring.run_checked(RC, tmp_path, "rc", 10e-9, {"out": "v(out)"}, "rc.txt", done, [1e-9, 2e-9, 3e-9, 4e-9, 20e-9])
    early = ring.ngspice.read_table(table, ["time", "out"])
    assert 3e-9 <= early["time"][-1] < 3.2e-9
    ring.run_checked(RC, tmp_path, "rc", 10e-9, {"out": "v(out)"}, "rc.txt", lambda: False, [1e-9, 2e-9])
    whole = ring.ngspice.read_table(table, ["time", "out"])
    assert whole["time"][-1] == pytest.approx(10e-9)
    assert numpy.interp(2.5e-9, early["time"], early["out"]) == pytest.approx(
        numpy.interp(2.5e-9, whole["time"], whole["out"]), abs=1e-4)
    assert whole["out"][-1] == pytest.approx(1 - math.exp(-9) * (math.exp(1) - 1), abs=2e-3)


# The edge lags the reference by 100 ps, and by 50 ps more while vcode0_x is at 1 V.
SHIFTED = """* shifted
Vreference reference 0 sin(0 1 400meg)
Vcode0_x code 0 dc 0
Bedge edge 0 v = sin(2*pi*400e6*(time - 100p - 50p*v(code)))
.end
"""


def test_run_stepped_holds_and_steps_codes(tmp_path):
    stepper = ring.Stepper([32, 33])
    log = ring.run_stepped(SHIFTED, tmp_path, "shifted", {"reference": "v(reference)", "edge": "v(edge)"},
                           "shifted.txt", stepper, ("v(reference)", "v(edge)", 0.0),
                           lambda code: [f"alter vcode0_x dc = {code & 1}"], 12.5e-9, 1e-6)
    assert [record[0] for record in stepper.records] == [32, 33]
    assert [record[3] for record in stepper.records] == ["settled", "settled"]
    since, end = stepper.records[1][1:3]
    # a settled code is taken once the two-edge means span 10 ns, 15 ns after its step
    assert end - since == pytest.approx(15e-9, abs=0.1e-9)
    data = ring.ngspice.read_table(tmp_path / "shifted.txt", ["time", "reference", "edge"])
    times, lags = ring.edge_lags(ring.crossings(data["time"], data["reference"]),
                                 ring.crossings(data["time"], data["edge"]))
    assert lags[times < since][-1] == pytest.approx(100e-12, abs=0.5e-12)
    assert lags[times < end][-1] == pytest.approx(150e-12, abs=0.5e-12)
    assert ngspice.statistics(log)["simulated_s"] == pytest.approx(end, abs=0.1e-9)


def test_run_stepped_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(ring.ngspice.SimulationError):
        ring.run_stepped(SHIFTED.replace("Bedge", "Xedge"), tmp_path, "shifted", {"edge": "v(edge)"},
                         "shifted.txt", ring.Stepper([32, 33]), ("v(reference)", "v(edge)", 0.0),
                         lambda code: [], 12.5e-9, 1e-6)


def test_run_checked_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(ring.ngspice.SimulationError):
        ring.run_checked(RC.replace("C1 out 0 1p", "X1 out 0 absent"), tmp_path, "rc", 10e-9, {"out": "v(out)"},
                         "rc.txt", lambda: False, [1e-9])


# BENCH CLOCK

def source(lines, name):
    line = next(line for line in lines if line.startswith(name))
    return line.split(" ", 3)[3].replace("\n+", " ")


def midpoints(pwl):
    """50 % points of a 0/vdd PWL and the level each one goes to."""
    words = pwl.removeprefix("pwl(").removesuffix(")").split()
    points = [(float(words[index]), int(words[index + 1][1])) for index in range(0, len(words), 2)]
    return [((before[0] + after[0]) / 2, after[1]) for before, after in zip(points, points[1:]) if before[1] != after[1]]


def test_bench_clock_n_side_lags_by_the_bus_skew():
    lines = ring.instance("x", 45, 32, True)
    p = [float(word) for word in source(lines, "Vclock_p_x").removeprefix("pulse(").rstrip(")").split()[2:]]
    n = [float(word) for word in source(lines, "Vclock_n_x").removeprefix("pulse(").rstrip(")").split()[2:]]
    assert source(lines, "Vclock_n_x").startswith("pulse({vdd} 0 ")
    p_rise, p_fall = p[0] + p[1] / 2, p[0] + p[1] + p[3] + p[2] / 2
    n_fall, n_rise = n[0] + n[1] / 2, n[0] + n[1] + n[3] + n[2] / 2
    assert n_fall - p_rise == pytest.approx(56e-12, abs=0.1e-12)
    assert n_rise - p_fall == pytest.approx(86e-12, abs=0.1e-12)
    assert n[4] == p[4] == pytest.approx(2.5e-9)


def test_chirped_bench_clock_keeps_the_skew():
    edges = [1e-9, 2.3e-9, 3.5e-9, 4.7e-9]
    lines = ring.instance("x", 45, 32, True, clock_edges=edges)
    p = midpoints(source(lines, "Vclock_p_x"))
    n = midpoints(source(lines, "Vclock_n_x"))
    assert [level for _, level in p] == [1, 0, 1, 0]
    assert [level for _, level in n] == [0, 1, 0, 1]
    assert [time for time, _ in p] == pytest.approx(edges, abs=1e-15)
    assert numpy.subtract([time for time, _ in n], edges) == pytest.approx([56e-12, 86e-12] * 2, abs=1e-15)


def test_supply_ramp_takes_supply_and_bias_from_zero():
    lines = ring.instance("x", 45, 32, True, ramp=(1e-9, 2e-9))
    assert source(lines, "Vdd_x") == "pwl(0 0 1e-09 0 3e-09 {vdd})"
    assert source(lines, "Ibias_x") == "pwl(0 0 1e-09 0 3e-09 2e-05)"
    steady = ring.instance("x", 45, 32, True)
    assert source(steady, "Vdd_x") == "{vdd}"
    assert source(steady, "Ibias_x") == "2e-05"


# SETTLED SWEEPS

PERIOD = 2.5e-9


def test_period_average_over_whole_periods():
    time = numpy.linspace(0, 50e-9, 20001)
    current = 100e-6 + 40e-6 * numpy.sin(2 * math.pi * time / PERIOD)
    reference = numpy.arange(0, 50e-9, PERIOD) + 0.3e-9
    assert ring.period_average(time, current, reference, 20e-9, 40e-9) == pytest.approx(100e-6, rel=1e-4)
    # whole periods from any phase of the sine
    assert ring.period_average(time, current, reference + PERIOD / 4, 20e-9, 40e-9) == pytest.approx(100e-6, rel=1e-4)
    assert ring.period_average(time, 2 * current, reference, 20e-9, 40e-9) == pytest.approx(200e-6, rel=1e-4)


@pytest.mark.parametrize("garbled", ["short", "nan", "backwards", "one edge", "beyond"])
def test_period_average_rejects_garbled_input(garbled):
    time = numpy.linspace(0, 50e-9, 2001)
    current = numpy.full(time.size, 1e-4)
    reference = numpy.arange(0, 50e-9, PERIOD)
    start, end = 20e-9, 40e-9
    if garbled == "short":
        current = current[:-1]
    elif garbled == "nan":
        current[100] = float("nan")
    elif garbled == "backwards":
        time = time[::-1]
    elif garbled == "one edge":
        start, end = 20.1e-9, 22e-9
    else:
        reference = numpy.arange(0, 80e-9, PERIOD)
        start, end = 20e-9, 70e-9
    with pytest.raises(ValueError):
        ring.period_average(time, current, reference, start, end)


def test_edge_lags_known_delay_and_wrap():
    reference = numpy.arange(0, 20e-9, PERIOD)
    times, lags = ring.edge_lags(reference, reference + 0.7e-9)
    assert lags == pytest.approx(0.7e-9, abs=1e-15)
    times, lags = ring.edge_lags(reference, reference[1:] - 0.2e-9)
    assert lags == pytest.approx(2.3e-9, abs=1e-15)
    with pytest.raises(ValueError):
        ring.edge_lags(reference[::-1], reference)


def lag_run(lag, start=0.0, stop=200e-9):
    """Edges at each clock period with lag(time) behind them."""
    edges = numpy.arange(start, stop, PERIOD) + PERIOD / 2
    return edges, numpy.array([lag(time) for time in edges])


def test_settling_reads_the_change_over_the_last_span():
    times, lags = lag_run(lambda time: 800e-12 + 0.1e-12 * time / 1e-9)
    assert ring.settling(times, lags, 50e-9, 100e-9) == pytest.approx(1e-12, abs=1e-16)
    times, lags = lag_run(lambda time: 800e-12 - 0.2e-12 * time / 1e-9)
    assert ring.settling(times, lags, 50e-9, 100e-9) == pytest.approx(2e-12, abs=1e-16)
    assert ring.settling(times, lags, 95e-9, 100e-9) is None


def test_settling_sees_a_lag_that_turns_back():
    # back at its start after 10 ns, 3 ps away halfway; the two-edge means around the peak read 2.25 ps
    times, lags = lag_run(lambda time: 800e-12 + 3e-12 * max(0.0, 1 - abs(time - 93.75e-9) / 5e-9))
    assert ring.settling(times, lags, 50e-9, 100e-9) == pytest.approx(2.25e-12, abs=1e-16)
    # a lag that crosses the period's wrap while it moves 2 ps reads 2 ps, not a period
    times, lags = lag_run(lambda time: (PERIOD - 1e-12 + 0.2e-12 * (time - 90e-9) / 1e-9) % PERIOD)
    assert ring.settling(times, lags, 50e-9, 100e-9) == pytest.approx(2e-12, abs=1e-16)


def test_settling_ignores_a_two_period_alternation():
    # edge lags 1.29 ps apart on alternate periods, as a locked ring's transient gave at ff
    times, lags = lag_run(lambda time: 741.56e-12 + (1.29e-12 if time % 5e-9 > 2.5e-9 else 0.0))
    assert ring.settling(times, lags, 50e-9, 100e-9) == pytest.approx(0.0, abs=1e-16)
    times, lags = lag_run(lambda time: 741.56e-12 + 0.1e-12 * time / 1e-9
                          + (1.29e-12 if time % 5e-9 > 2.5e-9 else 0.0))
    assert ring.settling(times, lags, 50e-9, 100e-9) == pytest.approx(1e-12, abs=1e-16)


def drive(stepper, lag, stop=2e-6):
    time = 12.5e-9
    while not stepper.done and time < stop:
        code = stepper.check(time, time - 1e-9, lag(time, stepper.code) % PERIOD)
        time += PERIOD
    return stepper.records


def settling_lag(tau=5e-9, step=10e-12):
    """Each code's lag decays towards code * step with time constant tau from the moment it is entered."""
    entered = {}

    def lag(time, code):
        since = entered.setdefault(code, time)
        previous = code - 1 if code > 32 else code + 1
        target, start = code * step, previous * step if code != 32 else 200e-12
        return target + (start - target) * math.exp(-(time - since) / tau)
    return lag


def test_stepper_holds_each_code_until_settled():
    records = drive(ring.Stepper([32, 33, 34]), settling_lag())
    assert [record[0] for record in records] == [32, 33, 34]
    assert [record[3] for record in records] == ["settled"] * 3
    for _, since, end, _ in records[1:]:
        # 10 ps step, tau 5 ns: the change over 10 ns falls to 0.8 ps 22 ns after the first edge of the code
        assert 22.5e-9 <= end - since <= 27.5e-9
    slow = drive(ring.Stepper([32, 33]), settling_lag(tau=10e-9))
    assert slow[1][2] - slow[1][1] > records[1][2] - records[1][1]


def test_stepper_ends_a_side_at_a_slip_or_at_the_longest_hold():
    def slipping(time, code):
        return 0.0 if code < 34 else (time % 100e-9) / 100e-9 * PERIOD
    records = drive(ring.Stepper([32, 33, 34, 35]), slipping)
    assert [record[3] for record in records] == ["settled", "settled", "slipped"]

    def creeping(time, code):
        return 0.0 if code < 33 else 0.2e-12 * time / 1e-9
    records = drive(ring.Stepper([32, 33, 34], longest=20), creeping)
    assert [record[3] for record in records] == ["settled", "unsettled"]
    assert records[1][2] - records[1][1] == pytest.approx(20 * PERIOD, abs=PERIOD)


def test_stepper_holds_a_code_to_its_own_bound():
    tight = drive(ring.Stepper([32, 33, 34]), settling_lag())
    loose = drive(ring.Stepper([32, 33, 34], bounds={34: (4e-12, 10e-9)}), settling_lag())
    assert [record[3] for record in loose] == ["settled"] * 3
    assert loose[1][2] - loose[1][1] == pytest.approx(tight[1][2] - tight[1][1])
    # 10 ps step, tau 5 ns: the change over 10 ns falls to 4 ps 15 ns after the first edge of the code
    assert 15e-9 <= loose[2][2] - loose[2][1] <= 20.5e-9 < tight[2][2] - tight[2][1]
    short = drive(ring.Stepper([32, 33], bounds={33: (1e-12, 5e-9)}), settling_lag())
    assert short[1][2] - short[1][1] < tight[1][2] - tight[1][1]


def test_stepper_with_a_fixed_dwell_enters_every_code():
    def slipping(time, code):
        return 0.0 if code < 33 else (time % 100e-9) / 100e-9 * PERIOD
    records = drive(ring.Stepper([32, 33, 34], dwell=100e-9), slipping)
    assert [record[3] for record in records] == ["settled", "held", "held"]
    assert records[0][2] >= 100e-9 - PERIOD
    assert [end - since for _, since, end, _ in records[1:]] == pytest.approx([100e-9] * 2, abs=PERIOD)
    with pytest.raises(ValueError):
        ring.Stepper([])


def test_held_lag_is_the_mean_over_the_last_span_across_the_wrap():
    times = numpy.arange(1, 41) * PERIOD
    assert ring.held_lag(times, numpy.full(40, 1e-9), 0.0, times[-1]) == pytest.approx(1e-9)
    # lags either side of a whole period average to the period's start, not to half of it
    lags = numpy.where(numpy.arange(40) % 2, 2.49e-9, 0.01e-9)
    assert ring.held_lag(times, lags, 0.0, times[-1]) == pytest.approx(0.0, abs=1e-15)
    # the first half of the code, at 2 ns, lies before the last 10 ns
    lags = numpy.where(times < 50e-9, 2e-9, 1e-9)
    assert ring.held_lag(times, lags, 0.0, times[-1]) == pytest.approx(1e-9)
    assert ring.held_lag(times, lags, times[-1], times[-1] + PERIOD) is None


def table_lag(table, tau=5e-9, base=2.3e-9):
    """Each code's lag decays towards base plus its phase in table (UI) from the lag of the code before it; the
    base puts the lags across the wrap of a period."""
    entered, order = {}, []

    def lag(time, code):
        if code not in entered:
            entered[code] = time
            order.append(code)
        target = base + table[code] * ring.UI_S
        start = base + table[order[-2]] * ring.UI_S if len(order) > 1 else base - 100e-12
        return target + (start - target) * math.exp(-(time - entered[code]) / tau)
    return lag


@pytest.mark.parametrize("sense", [1, -1])
def test_stepper_ends_one_code_past_the_reach(sense):
    table = {code: (32 - code) * 0.064 for code in range(64)}  # 40 ps a code, later below the mid code
    codes = list(range(32, -1, -1)) if sense > 0 else list(range(32, 64))
    stepper = ring.Stepper(codes, reach=0.5 * ring.UI_S)
    records = drive(stepper, table_lag(table))
    crossing = 24 if sense > 0 else 40  # 320 ps from code 32, the first at 312.5 ps or more
    assert stepper.beyond == crossing
    assert stepper.beyond_offset == pytest.approx(sense * 320e-12, abs=1e-12)
    assert [record[0] for record in records] == codes[:codes.index(crossing) + 2]
    assert [record[3] for record in records] == ["settled"] * len(records)


def test_stepper_short_of_the_reach_ends_at_its_last_code_or_slip():
    table = {code: (32 - code) * 0.008 for code in range(64)}
    stepper = ring.Stepper(list(range(32, 22, -1)), reach=0.5 * ring.UI_S)
    records = drive(stepper, table_lag(table))
    assert stepper.beyond is None and records[-1][0] == 23
    without = drive(ring.Stepper(list(range(32, 22, -1))), table_lag(table))
    assert [record[0] for record in without] == [record[0] for record in records]

    def slipping(time, code):
        return 0.0 if code > 30 else (time % 100e-9) / 100e-9 * PERIOD
    stepper = ring.Stepper(list(range(32, 20, -1)), reach=0.5 * ring.UI_S)
    assert [record[3] for record in drive(stepper, slipping)] == ["settled", "settled", "slipped"]
    assert stepper.beyond is None


@pytest.mark.parametrize("shift", [0.0, 0.02, 0.035])
def test_swept_codes_give_the_whole_table_deskew_range_and_the_step_past_it(shift):
    # steps grow from 0.02 UI at the mid code to 0.05 UI at the ends; shift moves where 0.5 UI falls between codes
    steps = {code: 0.02 + 0.03 * abs(code - 31.5) / 31.5 for code in range(63)}
    table = {32: 0.0}
    for code in range(31, -1, -1):
        table[code] = table[code + 1] + steps[code] + (shift if code == 31 else 0.0)
    for code in range(33, 64):
        table[code] = table[code - 1] - steps[code - 1] - (shift if code == 33 else 0.0)
    swept = {}
    for codes in (list(range(32, -1, -1)), list(range(32, 64))):
        stepper = ring.Stepper(codes, reach=0.5 * ring.UI_S)
        swept |= {record[0]: table[record[0]] for record in drive(stepper, table_lag(table), stop=6e-6)}
    assert len(swept) < 40
    whole = ring.deskew(table)
    part = ring.deskew(swept)
    assert part[2:] == whole[2:]
    assert part[0] == pytest.approx(max(-value for value in swept.values()))
    assert min(part[:2]) >= 0.5
    low, high = part[3]
    assert ring.open_ends(set(swept), low, high) == []


def test_open_ends_name_an_end_whose_outer_code_was_not_entered():
    entered = set(range(14, 53))
    assert ring.open_ends(entered, 15, 51) == []
    assert ring.open_ends(entered, 14, 51) == [14]
    assert ring.open_ends(entered, 15, 52) == [52]
    assert ring.open_ends(entered, 14, 52) == [14, 52]
    # the first and last codes have no code beyond them
    assert ring.open_ends(set(range(0, 64)), 0, 63) == []


LOG = """
Accepted timepoints = 8577

Circuit Equations = 1259

Total analysis time (seconds) = 27.5
simulated_s = 1.4250200000e-07
"""


def test_statistics_of_a_log():
    found = ngspice.statistics(LOG)
    assert found == {"simulated_s": pytest.approx(142.502e-9), "accepted": 8577, "equations": 1259,
                     "analysis_s": 27.5}
    with pytest.raises(ring.ngspice.SimulationError):
        ngspice.statistics(LOG.replace("Accepted", "Rejected"))
    with pytest.raises(ring.ngspice.SimulationError):
        ngspice.statistics("")
