#!/usr/bin/env python3

import os
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from santilo import decks, ngspice, ring  # noqa: E402

MID = ring.MID_CODE
RATIO_CODES = (0, 32, 63)
REACH_UI = 0.5  # the deskew rows' reach each side of the mid code
KICK = {"ring0_p": 1.4, "ring0_n": 1.0}

LATCHED_LOW_V = 0.4
STARTUP_MIN_SWING_V = 0.2
STARTUP_STOP_S = 25e-9  # full swing within 15 ns; band 0 at ss, -40 C (near 240 MHz) needs 15 ns for three edges
STARTUP_CHECK_S = 20e-9  # a ring swinging fully from 10 ns, with its three edges, stops here
POWERUP_STOP_S = 60e-9  # the ring at the end of the lane's clock path locks within 30 ns at every corner
RAMP_START_S = 1e-9
RAMP_RISE_S = 2e-9  # supply and bias current from zero, with the forwarded clock already running
RAMP_STOP_S = 150e-9  # ss locks 93 ns after a 2 ns ramp, held back by ibias settling in ring_bias
SWING_WINDOW_S = 10e-9
LOCK_WINDOW_S = 20e-9
LOCK_CHECK_S = 10e-9
COARSE_STEP_S = 30e-12  # start-ups, probes and chirps; a chirped lock edge moves by 0.1 MHz against 20 ps
# KLU took the same time points and iterations as the default solver on a sweep deck, with edges within 1e-8 ps,
# in 11 % less CPU time.
SOLVER = ".options klu"

FREE_STOP_S = 20e-9
FREE_SETTLE_S = 10e-9

CHIRP_RATE = 50e6 / 1e-6  # Hz/s
CHIRP_ENABLE_S = 3e-9  # injection enabled on a ring already running, as after band trim
CHIRP_HOLD_S = 10e-9  # start frequency held
CHIRP_SETTLE_S = 8e-9  # phase before this is start-up
CHIRP_OUTSIDE = 0.01  # start, beyond the edge from the probes' beats
CHIRP_INSIDE = 0.03  # end, inside it; a chirp stops early once the ring has locked
CHIRP_CHECK_S = 10e-9  # a running chirp is checked for lock this often
CHIRP_LOCKED_S = 50e-9  # a ring that has not slipped for this long after the hold is locked from the start
CHIRP_MARGIN = 0.01  # past a frequency seen locked or slipping, when a chirp runs again
CHIRP_TRIES = 5
PROBE_S = 40e-9  # a slipping ring runs a whole cycle within this at beats of 31 MHz and more
PROBE_WINDOW_S = 12e-9
PROBE_OFFSET = 0.2  # first probes, either side of the free-running frequency
PROBE_STEP = 0.05  # further out after a probe that did not slip a whole cycle, twice that after a locked one
PROBE_ROUNDS = 4

TABLE_WINDOW_S = 10e-9
SETTLED_S = 1e-12  # lag spread over the last TABLE_WINDOW_S of a locked code
# The run reads its lags from measured crossings and the table from the written waveform, and the two spreads
# differ by under 0.001 ps, so the run holds a code until 0.99 ps: a code that read exactly 1 ps in the run came
# out just over it in the table and ended its side there.
RUN_SETTLED_S = 0.99e-12
LONGEST_PERIODS = 48  # clock periods a code may take to settle after a one-code step
START_PERIODS = 80  # the mid code, from the kick
FIRST_CHECK_S = 12.5e-9
SWEEP_STOP_S = 12e-6  # bound on the transient; the sweep ends it


def table(folder, name, vectors):
    return ngspice.read_table(Path(folder) / f"{name}.txt", ["time"] + list(vectors))


def rising(data, name, level=0.0):
    return ring.crossings(data["time"], data[name], level)


def ibias_scale():
    value = float(os.environ.get("SIGNOFF_IBIAS_SCALE", "1"))
    if not 0.5 <= value <= 1.5:
        raise ValueError(f"ibias scale {value} is outside 0.5 to 1.5")
    return value


def switch(name):
    """A 0 or 1 parameter given by --at NAME=VALUE, off when not given."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        return False
    if value.strip() not in ("0", "1", "0.0", "1.0"):
        raise ValueError(f"{name} is {value}, not 0 or 1")
    return float(value) == 1


# START-UP

def startup_job(text, vectors, frequency):
    """A start-up run that ends at STARTUP_CHECK_S once the ring swings fully over the last SWING_WINDOW_S (and, with
    frequency, has the edges for a free-running frequency after FREE_SETTLE_S), else at STARTUP_STOP_S."""
    def done(folder, name):
        if swing(folder, name) <= STARTUP_MIN_SWING_V:
            return False
        if frequency:
            try:
                ring.frequency_from(folder, name, FREE_SETTLE_S)
            except ValueError:
                return False
        return True

    return lambda folder, name: ring.run_checked(text, folder, name, STARTUP_STOP_S, vectors, f"{name}.txt",
                                                 lambda: done(folder, name), [STARTUP_CHECK_S], COARSE_STEP_S)


def startup_decks(vdd, scale):
    """Equal-halves latched states by .ic at band codes 0 and 127, injection off; then the rings at their DC
    operating point with no kick, injection off and on."""
    jobs = []
    for band in (0, 127):
        for sense, first in (("a", LATCHED_LOW_V), ("b", vdd)):
            second = vdd if first == LATCHED_LOW_V else LATCHED_LOW_V
            levels = [first, second, first, second]
            initial = {f"ring{stage}_{half}": levels[stage] for stage in range(4) for half in ("p", "n")}
            name = f"ring_startup{band}{sense}"
            vectors = {"ring3": f"v(xring_{name}.ring3_p)-v(xring_{name}.ring3_n)"}
            block = ring.instance(name, band, MID, False, initial=initial, bias_scale=scale)
            text = ring.deck(f"ring free-running at band {band} from a latched state", block, None, {}, "",
                             options=SOLVER)
            jobs.append((name, startup_job(text, vectors, sense == "a")))
    for band in (0, 127):
        for enable in (False, True):
            name = f"ring_powerup{band}{'on' if enable else 'off'}"
            vectors = {"ring3": f"v(xring_{name}.ring3_p)-v(xring_{name}.ring3_n)"}
            title = f"ring from its operating point at band {band}, injection {'on' if enable else 'off'}"
            block = ring.instance(name, band, MID, enable, bias_scale=scale)
            jobs.append((name, startup_job(ring.deck(title, block, None, {}, "", options=SOLVER), vectors, False)))
    return jobs


def swing(folder, name):
    data = table(folder, name, ["ring3"])
    return float(numpy.ptp(data["ring3"][data["time"] >= data["time"][-1] - SWING_WINDOW_S]))


def locked_at_end(folder, name, reference, vdd):
    """Whether ck0 held the reference's period and a steady lag over the last LOCK_WINDOW_S of the table."""
    data = table(folder, name, [reference, "ck0"])
    try:
        return ring.locked(rising(data, reference), rising(data, "ck0", vdd / 2), data["time"][-1] - LOCK_WINDOW_S)
    except ValueError:
        return False


def until_locked(text, stop, vectors, reference, vdd, resolution=None):
    """A run that ends at the first check, 10 ns apart, where the ring has locked and swings fully."""
    def done(folder, name):
        return locked_at_end(folder, name, reference, vdd) and swing(folder, name) > STARTUP_MIN_SWING_V

    checks = numpy.arange(LOCK_WINDOW_S + LOCK_CHECK_S, stop, LOCK_CHECK_S)
    return lambda folder, name: ring.run_checked(text, folder, name, stop, vectors, f"{name}.txt",
                                                 lambda: done(folder, name), checks, COARSE_STEP_S,
                                                 resolution=resolution)


def bias_lines(scale):
    lines = decks.bias_sources()
    return [f"ibias ibias 0 {decks.IBIAS * scale:.4e}" if line.startswith("ibias ") else line for line in lines]


def lane_powerup_job(band, capacitance, scale, vdd):
    """The ring at the end of the lane's clock path (clock driver, channel, clock receiver, loaded bus), from the
    DC operating point with no kick, until it has locked."""
    pins = decks.code_pins(band, MID) | {"inject_enable": 1}
    body = [*decks.clock_sources(), *bias_lines(scale), *decks.clock_lane("clock_vdd", capacitance),
            "* RING AT THE BUS END",
            "vring_vdd ring_vdd 0 {vdd}",
            *decks.static_pins(pins, "pin_"),
            f"xring {decks.bus_end('p')} {decks.bus_end('n')} inject_enable ibias band0 band1 band2 band3 band4 "
            "band5 band6 code0 code1 code2 code3 code4 code5 ck0_ring ck90_ring ck180_ring ck270_ring ring_vdd 0 ring",
            *[f"cphase{angle} ck{angle}_ring 0 {ring.PHASE_LOAD_F:.3e}" for angle in (0, 90, 180, 270)]]
    vectors = {"ring3": "v(xring.ring3_p)-v(xring.ring3_n)", "ck0": "v(ck0_ring)",
               "bus": f"v({decks.bus_end('p')})-v({decks.bus_end('n')})"}
    text = decks.deck("ring powered up at the end of the lane's clock path", body, [])
    return until_locked(text, POWERUP_STOP_S, vectors, "bus", vdd, resolution=5e-12)


def ramp_job(band, scale, vdd):
    """The ring at the band code and the mid detune code, injection on, as its supply and bias rise from zero,
    until it has locked."""
    name = "ring_ramp"
    block = ring.instance(name, band, MID, True, bias_scale=scale, ramp=(RAMP_START_S, RAMP_RISE_S))
    vectors = {"ring3": f"v(xring_{name}.ring3_p)-v(xring_{name}.ring3_n)",
               "inject": f"v(inject_p_{name})-v(inject_n_{name})", "ck0": f"v(ck0_{name})"}
    text = ring.deck(f"ring at band {band} after a {RAMP_RISE_S * 1e9:g} ns supply ramp", block, None, {}, "",
                     options=SOLVER)
    return until_locked(text, RAMP_STOP_S, vectors, "inject", vdd)


# PHASE TABLE

def dwell_s():
    """Fixed time a code is held, for comparison runs; None holds each code until it has settled."""
    value = os.environ.get("SIGNOFF_DWELL_NS")
    if value is None:
        return None
    dwell = float(value) * 1e-9
    if not 10e-9 < dwell <= 200e-9:
        raise ValueError(f"dwell {value} ns is outside 10 to 200 ns")
    return dwell


def sweep_columns(name, currents=False):
    """The ring's ports; with currents, also stage 0's two tail currents, which only the schematic ring has."""
    columns = {"inject": f"v(inject_p_{name})-v(inject_n_{name})", "ck0": f"v(ck0_{name})"}
    if currents:
        stage = f"@m.xring_{name}.xstage0"
        columns |= {"tail": f"{stage}.xmtail.msky130_fd_pr__nfet_01v8[id]",
                    "tail_inject": f"{stage}.xmtail_inject.msky130_fd_pr__nfet_01v8[id]"}
    return columns


def sweep_job(band, codes, scale, vdd, dwell, reach, currents, sweeps):
    """A sweep from the mid code outward, each code held until settled and, with reach (s), ended one code after
    the first that settles that far from the mid code; its stepper lands in sweeps[name]."""
    def run(folder, name):
        block = ring.instance(name, band, codes[0], True, initial=KICK, bias_scale=scale, altered=True)
        text = ring.deck(f"ring at band {band}, detune stepped from {codes[0]} towards {codes[-1]}", block, None, {},
                         "", options=SOLVER)
        stepper = ring.Stepper(codes, RUN_SETTLED_S, TABLE_WINDOW_S, LONGEST_PERIODS, START_PERIODS, dwell,
                               reach=reach)
        crossings = (f"v(inject_p_{name})-v(inject_n_{name})", f"v(ck0_{name})", vdd / 2)
        log = ring.run_stepped(text, folder, name, sweep_columns(name, currents), f"{name}.txt", stepper, crossings,
                               ring.code_alters(name, vdd), FIRST_CHECK_S, SWEEP_STOP_S)
        sweeps[name] = stepper
        return log
    return run


def sweep_table(folder, name, records, vdd, currents=False):
    """Phase (s, or None), lag spread over the last window (s) and dwell (s) of each code held, and the table."""
    data = table(folder, name, list(sweep_columns(name, currents)))
    reference, edges = rising(data, "inject"), rising(data, "ck0", vdd / 2)
    schedule = [(code, since, end) for code, since, end, _ in records]
    phases = ring.code_phases(reference, edges, schedule, TABLE_WINDOW_S)
    times, lags = ring.edge_lags(reference, edges)
    result = {}
    for code, since, end, status in records:
        change = ring.settling(times, lags, since, end, TABLE_WINDOW_S)
        # A fixed dwell reads every code that holds its phase, with its settling beside it for comparison.
        steady = change is not None and (status == "held" or status == "settled" and change <= SETTLED_S)
        result[code] = {"phase": phases[code] if steady else None, "settling": change, "dwell": end - since,
                        "status": status}
    return result, data, reference


def injection_ratio(data, reference, since, end):
    """Stage 0's injection tail over both tails, from currents averaged over whole clock periods of the code's
    last window."""
    start = end - TABLE_WINDOW_S
    tail = ring.period_average(data["time"], data["tail"], reference, start, end)
    inject = ring.period_average(data["time"], data["tail_inject"], reference, start, end)
    if tail <= 0 or inject <= 0:
        raise ngspice.SimulationError(f"stage 0's tail currents {tail:.3g} and {inject:.3g} A are not both positive")
    return inject / (tail + inject)


def side_note(name, stepper, codes):
    """Where a sweep stopped, and why."""
    direction = "downward" if codes[-1] < codes[0] else "upward"
    code, _, _, status = stepper.records[-1]
    if stepper.beyond is not None:
        reason = (f"one code past code {stepper.beyond}, the first to settle {REACH_UI:g} UI or more from code "
                  f"{codes[0]} ({stepper.beyond_offset / ring.UI_S:+.3f} UI as the run read it)")
    elif status in ("slipped", "unsettled"):
        reason = ("where the ring slipped" if status == "slipped" else
                  f"which had not settled within {LONGEST_PERIODS} clock periods")
    else:
        reason = "the end of the code range"
    return f"note: the {direction} sweep ({name}) stopped at code {code}, {reason}"


# LOCK EDGES

def chirp_points(start, stop):
    return [(0.0, start), (CHIRP_HOLD_S, start), (CHIRP_HOLD_S + abs(stop - start) / CHIRP_RATE, stop)]


def chirp_vectors(name):
    return {"inject": f"v(inject_p_{name})-v(inject_n_{name})", "ck0": f"v(ck0_{name})"}


def chirp_deck(name, band, points, scale, analysis=True):
    """A ring started free-running by a kick, with the chirped clock injected from CHIRP_ENABLE_S.

    A ring started from rest under injection locks well outside the range that it pulls into from a slipping
    state, so the injection is enabled on a running ring, as the logic does after band trim.
    """
    block = ring.instance(name, band, MID, CHIRP_ENABLE_S, initial=KICK, clock_edges=ring.chirp_edges(points),
                          bias_scale=scale)
    return ring.deck(f"ring at band {band}, detune {MID}, clock chirped from {points[0][1] / 1e6:.2f} to "
                     f"{points[-1][1] / 1e6:.2f} MHz", block, points[-1][0] if analysis else None,
                     chirp_vectors(name), f"{name}.txt", step=COARSE_STEP_S, options=SOLVER)


def chirp_job(band, points, scale, vdd):
    """A chirp that ends once the ring shows its lock edge, or shows that it was locked from the start."""
    def done(folder, name):
        try:
            reference, edges, times, phases = slip(folder, name, vdd)
            if ring.lock_time(times, phases, CHIRP_SETTLE_S) is not None:
                return True
            quiet = numpy.ptp(phases[times >= CHIRP_SETTLE_S]) < 0.25
            return (times[-1] > CHIRP_HOLD_S + CHIRP_LOCKED_S and quiet
                    and ring.locked(reference, edges, times[-1] - PROBE_WINDOW_S))
        except (ValueError, ngspice.SimulationError):
            return False

    stop = points[-1][0]
    checks = numpy.arange(CHIRP_HOLD_S + 3 * CHIRP_CHECK_S, stop, CHIRP_CHECK_S)
    return lambda folder, name: ring.run_checked(chirp_deck(name, band, points, scale, False), folder, name, stop,
                                                 chirp_vectors(name), f"{name}.txt", lambda: done(folder, name),
                                                 checks, COARSE_STEP_S)


def slip(folder, name, vdd):
    data = table(folder, name, ["inject", "ck0"])
    reference, edges = rising(data, "inject"), rising(data, "ck0", vdd / 2)
    return reference, edges, *ring.slip_phase(reference, edges)


def probe(folder, name, vdd):
    """Whether a ring held at one clock frequency locked, and its beat when it slipped a whole cycle or more."""
    reference, edges, times, phases = slip(folder, name, vdd)
    if ring.locked(reference, edges, PROBE_S - PROBE_WINDOW_S):
        return True, None
    return False, ring.beat(times, phases, CHIRP_SETTLE_S)


def predict_edges(folder, band, free_hz, vdd, scale, others=()):
    """Lock edges by Adler's relation through the beats of two rings held outside lock, one on each side.

    The probes start PROBE_OFFSET from the free-running frequency and move out while a ring locks or slips
    less than a whole cycle. The other jobs share the first round.
    """
    trials = {"low": free_hz * (1 - PROBE_OFFSET), "high": free_hz * (1 + PROBE_OFFSET)}
    beats = {}
    for attempt in range(PROBE_ROUNDS):
        names = {side: f"ring_probe_{side}{attempt}" for side in trials if side not in beats}
        if not names:
            break
        jobs = [(name, chirp_deck(name, band, [(0.0, trials[side]), (PROBE_S, trials[side])], scale))
                for side, name in names.items()]
        ring.run_all(folder, jobs + list(others))
        others = ()
        for side, name in names.items():
            locked, beat = probe(folder, name, vdd)
            if beat is not None:
                beats[side] = (trials[side], beat)
                continue
            sense = 1 if side == "low" else -1
            trials[side] *= 1 - sense * PROBE_STEP * (2 if locked else 1)
            print(f"note: the {side} probe {'locked' if locked else 'slipped less than a cycle'}; it moves out to "
                  f"{trials[side] / 1e6:.2f} MHz")
    if len(beats) < 2:
        raise ngspice.SimulationError(f"no ring held on both sides slipped a whole cycle in {PROBE_ROUNDS} probes")
    low, high = ring.beat_edges(beats["low"], beats["high"])
    return {"low": low, "high": high}, {side: trial for side, (trial, _) in beats.items()}


def chirp_plans(predicted, slipping):
    """(sense, start, stop) of the first chirp on each side, never starting beyond a probe seen slipping."""
    plans = {}
    for side, sense in (("low", 1), ("high", -1)):
        edge = predicted[side]
        start = max(edge * (1 - sense * CHIRP_OUTSIDE), slipping[side], key=lambda value: sense * value)
        plans[side] = (sense, start, edge * (1 + sense * CHIRP_INSIDE))
    return plans


def lock_edges(folder, band, plans, vdd, scale, others=()):
    """Lock edges from chirps that start outside each edge and move inwards.

    A chirp that finds the ring locked from its start runs again from further out to just inside its old start,
    and one that ends still slipping runs again from just outside its end and further in, up to CHIRP_TRIES
    chirps a side. The other jobs share the first round.
    """
    found, tries = {}, {side: 0 for side in plans}
    while len(found) < len(plans):
        jobs, runs = list(others), {}
        others = ()
        for side, (sense, start, stop) in plans.items():
            if side in found:
                continue
            if tries[side] == CHIRP_TRIES:
                raise ngspice.SimulationError(f"no {side} lock edge approached from outside in {CHIRP_TRIES} chirps")
            name = f"ring_chirp_{side}{tries[side]}"
            tries[side] += 1
            runs[side] = (name, chirp_points(start, stop))
            jobs.append((name, chirp_job(band, runs[side][1], scale, vdd)))
        ring.run_all(folder, sorted(jobs, key=lambda job: not job[0].startswith("ring_sweep")))
        for side, (name, points) in runs.items():
            sense, start, stop = plans[side]
            *_, times, phases = slip(folder, name, vdd)
            try:
                moment = ring.lock_time(times, phases, CHIRP_SETTLE_S)
            except ring.Slipping:
                plans[side] = (sense, stop * (1 - sense * CHIRP_MARGIN / 2), stop * (1 + sense * 2 * CHIRP_INSIDE))
                print(f"note: the {side} chirp ended still slipping at {stop / 1e6:.2f} MHz; it runs again further in")
                continue
            if moment is None:
                plans[side] = (sense, start * (1 - sense * CHIRP_OUTSIDE), start * (1 + sense * CHIRP_MARGIN))
                print(f"note: the ring was locked from the start of the {side} chirp at {start / 1e6:.2f} MHz; "
                      "it runs again further out")
                continue
            found[side] = ring.chirp_frequency(moment, points)
    return found, tries


# RUN STATISTICS

GROUPS = {"band search": "ring_band", "latched start-ups": "ring_startup", "lane power-up": "ring_powerup_lane",
          "operating-point start-ups": "ring_powerup", "supply ramp": "ring_ramp", "free-running codes": "ring_free",
          "probes": "ring_probe", "chirps": "ring_chirp", "sweeps": "ring_sweep"}


def run_statistics(folder):
    """Totals over every transient deck in folder, and each group's decks, simulated s, accepted points,
    equations and analysis s."""
    totals = {"simulated_s": 0.0, "accepted": 0.0}
    groups = {}
    for name, found in ngspice.transients(folder).items():
        totals["simulated_s"] += found["simulated_s"]
        totals["accepted"] += found["accepted"]
        group = next((group for group, prefix in GROUPS.items() if name.startswith(prefix)), "other")
        count, simulated, accepted, equations, analysis = groups.get(group, (0, 0.0, 0.0, 0.0, 0.0))
        groups[group] = (count + 1, simulated + found["simulated_s"], accepted + found["accepted"],
                         max(equations, found["equations"]), analysis + found["analysis_s"])
    return totals, groups


# MAIN

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = ngspice.supply_vdd()
    scale = ibias_scale()
    figures = {"ibias_scale": scale}

    # START-UP AND BAND SEARCH
    jobs = startup_decks(vdd, scale)
    jobs.append(("ring_band64", ring.free_running_deck("ring_band64", 64, MID, FREE_STOP_S, bias_scale=scale)))
    ring.run_all(folder, jobs)
    swings = {name: swing(folder, name) for name, _ in jobs if name.startswith("ring_")
              and not name.startswith("ring_band")}
    known = {64: ring.frequency_from(folder, "ring_band64", FREE_SETTLE_S)}
    for band in (0, 127):
        if swings[f"ring_startup{band}a"] > STARTUP_MIN_SWING_V:
            known[band] = ring.frequency_from(folder, f"ring_startup{band}a", FREE_SETTLE_S)
    band, free_mhz = ring.search_band(folder, MID, known, scale, FREE_STOP_S, FREE_SETTLE_S)
    figures["band_code"] = band
    figures["free_running_mhz"] = free_mhz
    figures["trim_residual_pct"] = abs(free_mhz * 1e6 - ring.CLOCK_HZ) / ring.CLOCK_HZ * 100

    # RUNS AT THE BAND CODE
    capacitance = decks.ring_input_capacitance(folder, band, MID, "ring")
    jobs = [(f"ring_free{code}", ring.free_running_deck(f"ring_free{code}", band, code, FREE_STOP_S, bias_scale=scale))
            for code in (0, 63)]
    predicted, slipping = predict_edges(folder, band, free_mhz * 1e6, vdd, scale, jobs)

    # LOCK EDGES, PHASE TABLE AND THE LANE'S POWER-UP
    # CI sweeps each side one code past the first code settled at REACH_UI, so the deskew range and the step across
    # its end are measured. The whole table, a fixed dwell and the injection ratio sweep on to the lock edges.
    dwell = dwell_s()
    currents = switch("injection_ratio")
    whole = dwell is not None or currents or switch("whole_table")
    reach = None if whole else REACH_UI * ring.UI_S
    figures["whole_table"] = int(whole)
    sides = {"ring_sweep_low": list(range(MID, -1, -1)), "ring_sweep_high": list(range(MID, 64))}
    sweeps = {}
    others = [(name, sweep_job(band, codes, scale, vdd, dwell, reach, currents, sweeps))
              for name, codes in sides.items()]
    others += [("ring_powerup_lane", lane_powerup_job(band, capacitance, scale, vdd)),
               ("ring_ramp", ramp_job(band, scale, vdd))]
    edges, tries = lock_edges(folder, band, chirp_plans(predicted, slipping), vdd, scale, others)

    # START-UP FIGURES
    swings["ring_powerup_lane"] = swing(folder, "ring_powerup_lane")
    swings["ring_ramp"] = swing(folder, "ring_ramp")
    lane_lock = locked_at_end(folder, "ring_powerup_lane", "bus", vdd)
    ramp_lock = locked_at_end(folder, "ring_ramp", "inject", vdd)
    passed = {name: value > STARTUP_MIN_SWING_V for name, value in swings.items()}
    passed["ring_powerup_lane"] = passed["ring_powerup_lane"] and lane_lock
    passed["ring_ramp"] = passed["ring_ramp"] and ramp_lock
    figures["startup_oscillates"] = int(all(passed.values()))
    figures["startup_worst_swing_v"] = min(value for name, value in swings.items() if "startup" in name)
    figures["powerup_worst_swing_v"] = min(value for name, value in swings.items()
                                           if "powerup" in name and name != "ring_powerup_lane")
    figures["powerup_lane_swing_v"] = swings["ring_powerup_lane"]
    figures["powerup_lane_locked"] = int(lane_lock)
    figures["ramp_swing_v"] = swings["ring_ramp"]
    figures["ramp_locked"] = int(ramp_lock)
    for name in swings:
        figures[f"{name.removeprefix('ring_')}_ok"] = int(passed[name])
    figures["inject_capacitance_ff"] = capacitance * 1e15

    # LOCK RANGE
    figures["predicted_lock_low_mhz"] = predicted["low"] / 1e6
    figures["predicted_lock_high_mhz"] = predicted["high"] / 1e6
    low, high = edges["low"], edges["high"]
    if high <= low:
        raise ngspice.SimulationError(f"lock edges out of order: {low / 1e6:.2f} and {high / 1e6:.2f} MHz")
    centre = (low + high) / 2
    omega = (high - low) / 2
    figures["lock_low_mhz"] = abs(low) / 1e6
    figures["lock_high_mhz"] = abs(high) / 1e6
    figures["chirps_low"] = tries["low"]
    figures["chirps_high"] = tries["high"]
    figures["locked_centre_mhz"] = centre / 1e6
    figures["omega_l_pct"] = omega / centre * 100
    offset = (free_mhz * 1e6 - centre) / centre * 100
    figures["inject_off_offset_pct"] = offset
    figures["inject_off_offset_abs_pct"] = abs(offset)

    # REACH
    free = {code: ring.frequency_from(folder, f"ring_free{code}", FREE_SETTLE_S) for code in (0, 63)}
    figures["free_running_code0_mhz"] = free[0] / 1e6
    figures["free_running_code63_mhz"] = free[63] / 1e6
    figures["reach_low_over_omega_l"] = (centre - min(free.values())) / omega
    figures["reach_high_over_omega_l"] = (max(free.values()) - centre) / omega

    # PHASE TABLE
    # With settled dwells a side ends at its first code that is not locked. Should the table put a code above 1 ps
    # that the run took as settled, the codes the run went on to are not counted either.
    records = {name: stepper.records for name, stepper in sweeps.items()}
    entries, relative, ratios, notes, disagreement = {}, {}, {}, [], 0.0
    for name, codes in sides.items():
        result, data, reference = sweep_table(folder, name, records[name], vdd, currents)
        notes.append(side_note(name, sweeps[name], codes))
        for (code, *_, status), reading in zip(records[name], sweeps[name].readings):
            # A slipping ring skips or doubles an edge, so the run's one lag a period and the table's every edge
            # can differ in whether they span 10 ns; only a code read as locked must agree.
            unlocked = status in ("slipped", "unsettled") or result[code]["phase"] is None
            if unlocked and (reading is None or result[code]["settling"] is None):
                continue
            if (reading is None) != (result[code]["settling"] is None):
                raise ngspice.SimulationError(f"{name}: code {code} has a lag spread in the run or the table only")
            if reading is not None:
                disagreement = max(disagreement, abs(reading - result[code]["settling"]))
        phases, ended, outermost = {}, None, records[name][-1][0]
        if outermost != codes[-1]:
            notes.append(f"note: detune codes {codes[codes.index(outermost) + 1]} to {codes[-1]} were not entered, "
                         f"because the sweep from code {MID} ended at code {outermost}")
        for code in codes:
            entry = result.get(code)
            phases[code] = None
            if entry is None:
                continue
            if ended is not None:
                notes.append(f"note: detune code {code} is not counted, because code {ended} nearer code {MID} is "
                             "not locked")
            elif entry["phase"] is None:
                change = "none" if entry["settling"] is None else f"{entry['settling'] * 1e12:.2f} ps"
                notes.append(f"note: detune code {code} is not locked ({entry['status']}, lag spread {change} over "
                             f"the last {TABLE_WINDOW_S * 1e9:g} ns of {entry['dwell'] * 1e9:.1f} ns)")
                ended = code if dwell is None else None
            else:
                phases[code] = entry["phase"]
        relative |= {code: value for code, value in ring.relative_ui(phases).items() if code != MID}
        entries[name] = result
        for wanted in (code for code in RATIO_CODES if currents and code in codes and code not in ratios):
            nearest = min((code for code in codes if phases[code] is not None), key=lambda code: abs(code - wanted))
            if nearest != wanted:
                notes.append(f"note: injection_ratio_code{wanted} is read at code {nearest}, the nearest locked code")
            _, since, end, _ = next(record for record in records[name] if record[0] == nearest)
            ratios[wanted] = injection_ratio(data, reference, since, end)
    relative[MID] = 0.0
    early, late, step, (first, last) = ring.deskew(relative, reach=REACH_UI)
    entered = {record[0] for name in sides for record in records[name]}
    if open_ends := ring.open_ends(entered, first, last):
        raise ngspice.SimulationError(f"the sweeps ended at code {open_ends[0]}, an end of the deskew range "
                                      f"{first} to {last}, so the step across it was not measured")
    smallest, ratio = ring.step_spread(relative, first, last)
    figures["deskew_early_ui"] = early
    figures["deskew_late_ui"] = late
    figures["deskew_step_ps"] = step * ring.UI_S * 1e12
    figures["deskew_smallest_step_ps"] = smallest * ring.UI_S * 1e12
    figures["deskew_step_ratio"] = ratio
    figures["phase_monotonic"] = int(ring.monotonic(relative))
    figures["deskew_range_first_code"] = first
    figures["deskew_range_last_code"] = last
    for code in ratios:
        figures[f"injection_ratio_code{code}"] = ratios[code]
    figures["settling_table_against_run_ps"] = disagreement * 1e12
    figures["sweep_low_last_code"] = records["ring_sweep_low"][-1][0]
    figures["sweep_high_last_code"] = records["ring_sweep_high"][-1][0]
    figures["sweep_low_ns"] = records["ring_sweep_low"][-1][2] * 1e9
    figures["sweep_high_ns"] = records["ring_sweep_high"][-1][2] * 1e9

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for line in notes:
        print(line)
    upper = {code: entry for code, entry in entries["ring_sweep_high"].items() if code != MID}
    held = entries["ring_sweep_low"] | upper
    high_mid = entries["ring_sweep_high"][MID]
    if high_mid["phase"] is None:
        raise ngspice.SimulationError(f"code {MID} of the upward sweep is not locked")
    print(f"note: code {MID} of the upward sweep settled to {high_mid['settling'] * 1e12:.2f} ps in "
          f"{high_mid['dwell'] * 1e9:.1f} ns; the table gives the downward sweep's")
    for code in range(64):
        if not whole and code not in entered:
            continue
        value = relative.get(code)
        if value is not None:
            print(f"phase_code{code:02d}_ui = {value:.4f}")
        print(f"locked_code{code:02d} = {int(value is not None)}")
        if code in held:
            if held[code]["settling"] is not None:
                print(f"settling_code{code:02d}_ps = {held[code]['settling'] * 1e12:.3f}")
            print(f"dwell_code{code:02d}_ns = {held[code]['dwell'] * 1e9:.1f}")

    # RUN STATISTICS
    totals, groups = run_statistics(folder)
    for group, (decks_run, simulated, accepted, equations, analysis) in groups.items():
        print(f"note: {group}: {decks_run} decks, {simulated * 1e9:.1f} simulated ns, {accepted:.0f} accepted points, "
              f"{equations:.0f} equations, {analysis:.1f} analysis s")
    print(f"simulated_ns = {totals['simulated_s'] * 1e9:.1f}")
    print(f"accepted_points = {totals['accepted']:.0f}")
    print(f"bench_cpu_s = {decks.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, OSError, KeyError) as error:
        print(f"ring bench stopped: {error}", file=sys.stderr)
        sys.exit(1)
