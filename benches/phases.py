#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))

from santilo import ngspice, phases, ring  # noqa: E402
from santilo.decks import (PERIOD, bias_sources, bus_end, clock_lane, clock_sources, cpu_seconds,  # noqa: E402
                           deck, ring_input_capacitance, static_pins, write_control)
from santilo.measure import UI, MeasurementError  # noqa: E402

MID_CODE = 32
LAST_CODE = 63
MINIMUM_CODES = 7  # corner run
SAMPLE_MINIMUM_CODES = 3

# Band search on the ring alone, injection off. The free-running period holds within 0.3 ps from the first
# cycle, so the cycles after 3 ns give the count to well under one count of the logic's window.
BAND_STOP = 18e-9  # three rising edges after the settling time down to 220 MHz (band 0 at ss, -40 C)
SHORT_BAND_STOP = 12e-9  # three rising edges down to 333 MHz; a band slower than that is run again to BAND_STOP
BAND_SETTLE = 3e-9

# Code steps, decided at each check of the transient
FIRST_CHECK = 15e-9
CHECK = PERIOD
MINIMUM_DWELL = 15e-9
LONGEST_DWELL = 80e-9
# Once the windows have cleared a step of up to FIRST_STRIDE codes, a locked code's lag ran at most a third of a
# UI at tt, ss and ff, so a lag that runs a whole UI is a slip and the code is taken as unsettled at once.
SLIP = UI
SETTLE_SPAN = 10e-9  # spacings and lag are compared with the window this much earlier
SETTLED_SPACING = 0.8e-12
# The lag of a locked code still creeps by up to 1 ps/ns for 100 ns after a large code step while its spacings
# hold, so the lag bound only keeps out slips and the spacings decide when a code has settled.
SETTLED_LAG = 10e-12
# The checks' measures and the Python edges on the written table take their windows and crossings a little
# differently: at ss a code that a check took below 0.8 ps read 0.839 ps on the table.
AGREEMENT = 0.2e-12
FIRST_STRIDE = 8
NEARER_MARGIN = 0.01  # UI, so that stepping never counts a code that the written table puts out of range
SIDE_CODES = 3  # codes beyond the mid code on a side that ends at the last code short of 0.5 UI
STOP = 1.2e-6  # a bound on the transient, far beyond a corner run's codes
# Truncation error, not this bound, sets most time steps: 30 and 40 ps took as long and moved the spacings by
# 1 to 2 ps.
MAXIMUM_STEP = 20e-12
WINDOW = 4 * PERIOD  # settled end of each code, where lag and spacings are averaged
DUTY_START = 20e-9

# Codes of a mismatch sample, from the corner run at tt (schematic): the trimmed band and the frequency step
# there (Hz a code, 49 to 50), the codes nearest -0.5 and +0.5 UI, where each sample starts to look for its own,
# and the phase step there (UI a code, 51 to 52 and 16 to 17). The corner run puts the worst spacing at the
# -0.5 UI end (code 52), which a sample measures as its own end code, and the mid code is added.
NOMINAL_CODES = {"tt_025C_1v80": {"band": 49, "band_slope": 2.03e6, "early": 52, "late": 16,
                                  "slopes": (0.042, 0.047), "worst": (32,)}}

FIXED_BAND = 64  # free-running frequency printed here too, to compare ring loads at one band
PHASE_PINS = [f"{name}_slicer" for name in phases.PHASES]
RING_SUPPLY = "vring_vdd"
BUS = (bus_end("p"), bus_end("n"))


# BAND SEARCH

def free_running(folder, bands, measured, stop=None):
    """Free-running frequency at each band code not yet in measured, the ring alone at the mid detune code."""
    bands = [band for band in dict.fromkeys(bands) if band not in measured]
    stops = {band: stop or (BAND_STOP if band == 0 else SHORT_BAND_STOP) for band in bands}
    names = {band: f"ring_band{band}" for band in bands}
    ring.run_all(folder, [(names[band], ring.free_running_deck(names[band], band, MID_CODE, stops[band]))
                          for band in bands])
    slow = []
    for band in bands:
        try:
            measured[band] = ring.frequency_from(folder, names[band], BAND_SETTLE)
        except ValueError:
            if stops[band] >= BAND_STOP:
                raise MeasurementError(f"band {band} gave too few ring cycles in {BAND_STOP * 1e9:.0f} ns")
            slow.append(band)
    if slow:
        free_running(folder, slow, measured, BAND_STOP)


def band_code(folder, measured=None):
    """The logic's band search over free-running frequencies at the mid detune code, as ring.search_band makes
    it, on decks cut to three cycles after the settling time. measured, if given, keeps every band run."""
    measured = {} if measured is None else measured
    free_running(folder, (0, FIXED_BAND, 127), measured)
    model = ring.interpolate(list(measured), list(measured.values()))
    guess = min(ring.search(lambda code: ring.count(model(code))), (1 << ring.BAND_BITS) - 2)
    free_running(folder, (guess, guess + 1), measured)
    band = ring.search(lambda code: ring.count(measured[code] if code in measured else model(code)))
    free_running(folder, (band,), measured)
    return band, measured[band]


def band_near(folder, start, slope):
    """The same search's band, found from the codes next to a known band (a mismatch sample's from the corner's)."""
    measured = {}
    target = ring.count(ring.CLOCK_HZ)
    resolution = ring.COUNT_CLOCK_HZ / ring.COUNT_CYCLES
    while True:
        band, codes = phases.band_step(measured, start, slope, target, resolution, (1 << ring.BAND_BITS) - 1)
        if band is not None:
            return band, measured[band]
        if not codes:
            raise MeasurementError(f"the band search near band {start} stopped without a band")
        free_running(folder, codes, measured)


# LANE DECK

def lane_body(band, capacitance):
    """Clock path, the ring on the bus end and each phase loaded as in the lane.

    The ring is kicked at its first stage. Started from its balanced operating point instead, it took the mid
    code 22.5 ns longer to settle at ss and 5 ns less at ff, and as long at tt. The ring comes first, as it does
    in the band search decks, so that its devices take the same mismatch draws there."""
    body = ["* RING AT THE BUS END",
            f"xring {BUS[0]} {BUS[1]} inject_enable ibias band0 band1 band2 band3 band4 band5 band6 "
            f"code0 code1 code2 code3 code4 code5 {' '.join(PHASE_PINS)} ring_vdd 0 ring",
            ".ic v(xring.ring0_p)=1.4 v(xring.ring0_n)=1.0",
            f"{RING_SUPPLY} ring_vdd 0 {{vdd}}",
            "vlane_vdd lane_vdd 0 {vdd}",
            *static_pins({f"band{bit}": band >> bit & 1 for bit in range(7)} | {"inject_enable": 1}, "pin_")]
    for bit in range(6):
        body += [f"vcode{bit} code{bit}_source 0 dc {{{MID_CODE >> bit & 1}*vdd}}",
                 f"rcode{bit} code{bit}_source code{bit} 1k"]
    body += [*clock_sources(), *bias_sources(), *clock_lane("clock_vdd", capacitance),
             "* SLICER DATA",
             "* A static one through 50 ohm: each slicer still resolves on every clock edge.",
             "vdata data_source 0 {vdd}",
             "rdata data_source data 50",
             "cdata data 0 10f"]
    for name, pin in zip(phases.PHASES, PHASE_PINS):
        body += [f"* {name.upper()} LOAD",
                 "* Slicer clock pin, the retimer's own input cell on this phase and 60 um of wire, as in the lane",
                 f"xslicer_{name} data vref {pin} q_{name} lane_vdd 0 slicer",
                 f"cq_{name} q_{name} 0 7f",
                 f"xretimer_{name} {pin} 0 0 lane_vdd lane_vdd retimer_{name} sky130_fd_sc_hd__clkbuf_1",
                 f"cretimer_{name} retimer_{name} 0 5f",
                 f"cwire_{name} {pin} 0 12f"]
    return body


# CODE STEPS

def code_levels(code, vdd):
    return [f"alter vcode{bit} dc = {vdd * (code >> bit & 1):g}" for bit in range(6)]


def check_measures(time, vdd):
    """Rising edges of the bus and of each phase after one window and a period before time."""
    start = time - WINDOW - PERIOD
    lines = []
    for edge in range(1, 5):
        lines.append(f"meas tran bus_{edge} when v({BUS[0]})={vdd / 2} rise={edge} td={start:.6e}")
        for index, pin in enumerate(PHASE_PINS):
            lines.append(f"meas tran p{index}_{edge} when v({pin})={vdd / 2} rise={edge} td={start:.6e}")
    return lines


def check_window(output):
    """The window's lag, scatter and spacings from the measures' output, or None if an edge was not found."""
    values = dict(re.findall(r"(?m)^\s*((?:bus|p\d)_\d)\s*=\s*(\S+)\s*$", output))
    try:
        bus = [float(values[f"bus_{edge}"]) for edge in range(1, 5)]
        edges = [[float(values[f"p{index}_{edge}"]) for edge in range(1, 5)] for index in range(4)]
        return phases.window_figures(bus, edges, PERIOD)
    except (KeyError, ValueError, MeasurementError):
        return None


def run_codes(folder, body, plan, vdd, title):
    """One transient from start-up at the mid code through every code that plan asks for, each held until
    settled, slipped or the longest dwell, then entered from there. Returns the log and the written table.

    The log keeps ngspice's own output, less the measures of each check, a line a check with its figures in ps,
    and a line a code: 'settled CODE SINCE TIME LAG' or 'unsettled CODE SINCE TIME'."""
    name = "phases"
    table = f"{name}.txt"
    vectors = [f"v({node})" for node in BUS + tuple(PHASE_PINS)] + [f"i({RING_SUPPLY})"]
    settling = phases.Settling(PERIOD, round(SETTLE_SPAN / CHECK), MINIMUM_DWELL, LONGEST_DWELL,
                               phases.LOCK_TOLERANCE, SETTLED_LAG, SETTLED_SPACING, SLIP, WINDOW + 2 * PERIOD)
    with ngspice.Session(deck(title, body, ["set num_threads=1"]), folder, name) as session:
        log = session.output
        session.send([f"source {name}.sp", "save " + " ".join(vectors), f"stop when time = {FIRST_CHECK:.6e}",
                      f"tran 5p {STOP:.4e} 0 {MAXIMUM_STEP * 1e12:.0f}p"])
        code, mid_lag, time = plan.next(), None, FIRST_CHECK
        judge_slips = False
        if code != MID_CODE:
            raise MeasurementError(f"the plan starts at code {code}, not at the mid code")
        while True:
            window = check_window(session.send(check_measures(time, vdd), keep=False))
            verdict = settling.check(time, window, judge_slips=judge_slips)
            if window is None:
                log.append(f"check {time:.4e} {code} no edges\n")
            else:
                log.append(f"check {time:.4e} {code} lag {window.lag * 1e12:.2f} scatter {window.scatter * 1e12:.2f} "
                           f"drift {verdict.drift * 1e12:.2f} change {verdict.change * 1e12:.2f} travel "
                           f"{settling.travel * 1e12:.1f} spacings "
                           + " ".join(f"{value * 1e12:.2f}" for value in window.spacings) + "\n")
            if verdict.settled or verdict.slipped:
                if verdict.settled:
                    log.append(f"settled {code} {settling.since:.6e} {time:.6e} {window.lag:.6e}\n")
                    if mid_lag is None:
                        mid_lag = window.lag
                    plan.record(code, phases.relative_ui(window.lag, mid_lag, PERIOD))
                else:
                    log.append(f"unsettled {code} {settling.since:.6e} {time:.6e}\n")
                    if mid_lag is None:
                        break
                    plan.record(code, None)
                code, previous = plan.next(), code
                if code is None:
                    break
                # At ff, code 6 entered from 57 (every DAC bit switching) ran its lag 150 ps back and then a
                # whole UI forward after 15 ns, so a code entered by a longer jump than a stride is taken as
                # unlocked only when it has not settled within the longest dwell.
                judge_slips = abs(code - previous) <= FIRST_STRIDE
                session.send(code_levels(code, vdd))
                settling.start(time)
            time += CHECK
            if time > STOP - CHECK:
                log.append(f"unsettled {code} {settling.since:.6e} {time:.6e}\n")
                break
            session.send(["delete all", f"stop when time = {time:.6e}", "resume"])
        session.send([*write_control(table, vectors), *ngspice.STATISTICS])
        text = session.finish()
    return text, Path(folder) / table


# MEASUREMENT

def settled_codes(log):
    """(code, since, time) of each code held until settled, in the order stepped."""
    found = [(int(round(float(code))), float(since), float(time)) for code, since, time in
             re.findall(r"(?m)^settled (\S+) (\S+) (\S+) \S+\s*$", log)]
    if not found or found[0][0] != MID_CODE:
        raise MeasurementError("the ring did not settle at the mid code")
    return found


def measure_codes(log, path, vdd):
    """Lag and spacings of each settled code from the written table, the codes that did not settle, the bus
    duty error and the ring's energy a bit over the mid code's settled window."""
    table = ngspice.read_table(path, ["time", *[f"v({node})" for node in BUS + tuple(PHASE_PINS)],
                                      f"i({RING_SUPPLY})"])
    times = table["time"]
    bus = table[f"v({BUS[0]})"] - table[f"v({BUS[1]})"]

    def window(start, stop, count=None):
        reference = phases.rising_edges(times, bus, 0.0, start, stop)[:count]
        edges = [phases.rising_edges(times, table[f"v({pin})"], vdd / 2, start, stop)[:count] for pin in PHASE_PINS]
        return reference, edges

    def control_spacings(time):
        """Spacings as a check takes them: the first four edges after five periods before time."""
        return phases.paired_spacings(window(time - WINDOW - PERIOD, time, 4)[1], PERIOD)

    results = {}
    for code, _, time in settled_codes(log):
        reference, edges = window(time - WINDOW, time)
        if not phases.locked(reference, edges[0], PERIOD):
            results[code] = None
            continue
        tolerance = SETTLED_SPACING + AGREEMENT
        if not phases.settled(control_spacings(time - SETTLE_SPAN), control_spacings(time), tolerance):
            raise MeasurementError(f"code {code} was taken as settled, but its spacings moved by more than "
                                   f"{SETTLED_SPACING * 1e12:.1f} ps in the last {SETTLE_SPAN * 1e9:.0f} ns")
        results[code] = {"lag": phases.lag(reference, edges[0], PERIOD), "spacings": phases.spacings(edges, PERIOD)}
    unsettled = [int(round(float(code))) for code in re.findall(r"(?m)^unsettled (\S+) ", log)]
    duty = phases.duty_error_pct(times, bus, DUTY_START, times[-1])
    mid_time = next(time for code, _, time in settled_codes(log) if code == MID_CODE)
    energy = phases.energy_per_bit(times, table[f"i({RING_SUPPLY})"], vdd, mid_time - WINDOW, mid_time)
    return results, unsettled, duty, energy


def code_phases(results):
    """Phase in UI against the mid code of each code that held a steady lag."""
    if results.get(MID_CODE) is None:
        raise MeasurementError("the ring is not locked at the mid code")
    mid = results[MID_CODE]["lag"]
    return {code: phases.relative_ui(result["lag"], mid, PERIOD) for code, result in results.items()
            if result is not None}


def nominal_codes(corner):
    if corner not in NOMINAL_CODES:
        raise MeasurementError(f"no nominal codes at {corner!r} to start a mismatch sample from")
    return NOMINAL_CODES[corner]


def sample_plan(corner):
    nominal = nominal_codes(corner)
    return phases.SamplePlan(nominal["early"], nominal["late"], nominal["worst"], nominal["slopes"], MID_CODE,
                             LAST_CODE)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = ngspice.supply_vdd()
    # signoff writes MC_MM_SWITCH=1 into the header of each mismatch sample and 0 at a corner, and sets
    # SIGNOFF_SEED only for a sample
    sample = phases.mismatch_sample(ngspice.header().read_text())

    # BAND AND BUS LOAD
    if sample:
        nominal = nominal_codes(os.environ.get("SIGNOFF_CORNER", ""))
        band, frequency = band_near(folder, nominal["band"], nominal["band_slope"])
    else:
        measured = {}
        band, frequency = band_code(folder, measured)
        print(f"free_running_band{FIXED_BAND}_mhz = {measured[FIXED_BAND] / 1e6:.2f}")
    capacitance = ring_input_capacitance(folder, band, MID_CODE, "phases")
    band_cpu = cpu_seconds()
    print(f"band_code = {band}")
    print(f"free_running_mhz = {frequency / 1e6:.2f}")
    print(f"inject_capacitance_ff = {capacitance * 1e15:.2f}")

    # CODES STEPPED OUTWARD
    if sample:
        plan, minimum = sample_plan(os.environ["SIGNOFF_CORNER"]), SAMPLE_MINIMUM_CODES
        title = "phases bench, mismatch sample: the mid code and the codes around -0.5 and +0.5 UI"
    else:
        plan, minimum = phases.CornerPlan(MINIMUM_CODES, MID_CODE, LAST_CODE, FIRST_STRIDE, SIDE_CODES,
                                          NEARER_MARGIN), MINIMUM_CODES
        title = "phases bench, codes stepped up and then down from the mid code"
    log, path = run_codes(folder, lane_body(band, capacitance), plan, vdd, title)
    steps_cpu = cpu_seconds() - band_cpu
    results, unsettled, duty, energy = measure_codes(log, path, vdd)
    locked_phases = code_phases(results)
    spacing_table = {code: result["spacings"] for code, result in results.items() if result is not None}
    for code, result in results.items():
        if result is None:
            print(f"note: code {code} settled but did not hold a steady lag, so it is not judged")
    for code in unsettled:
        print(f"note: code {code} slipped or did not settle within {LONGEST_DWELL * 1e9:.0f} ns, "
              "so it is taken as unlocked")

    # DESKEW RANGE AND FIGURES
    deskew = phases.deskew_range(locked_phases, MID_CODE)
    judged = {code: spacing_table[code] for code in deskew.codes}
    if len(judged) < minimum:
        raise MeasurementError(f"{len(judged)} locked codes in the deskew range, fewer than {minimum}")
    worst = phases.worst_spacing(judged, PERIOD)
    print(f"deskew_early_code = {deskew.early}")
    print(f"deskew_late_code = {deskew.late}")
    print(f"judged_codes = {len(judged)}")
    print(f"note: codes judged {' '.join(str(code) for code in sorted(judged))}, stepped in the order "
          f"{' '.join(str(code) for code in plan.order)}")
    for code in sorted(locked_phases):
        print(f"locked_phase_code{code:02d}_ui = {locked_phases[code]:.4f}")
    for code in sorted(spacing_table):
        for name, value in zip(phases.SPACINGS, spacing_table[code]):
            print(f"spacing_{name}_code{code:02d}_ps = {value * 1e12:.2f}")
    print(f"worst_spacing_code = {worst.code}")
    print(f"note: the worst spacing is {worst.spacing} at code {worst.code}")
    print(f"spacing_error_ps = {worst.error * 1e12:.2f}")
    print(f"bus_duty_error_pct = {duty:.3f}")
    print(f"ring_energy_pj_per_bit = {energy * 1e12:.3f}")

    # COST
    transients = ngspice.transients(folder)
    print(f"stepping_equations = {transients['phases']['equations']:.0f}")
    print(f"simulated_ns = {sum(found['simulated_s'] for found in transients.values()) * 1e9:.1f}")
    print(f"accepted_points = {sum(found['accepted'] for found in transients.values()):.0f}")
    print(f"band_search_cpu_s = {band_cpu:.1f}")
    print(f"stepping_cpu_s = {steps_cpu:.1f}")
    print(f"bench_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, MeasurementError, KeyError, OSError) as error:
        print(f"phases bench stopped: {error}", file=sys.stderr)
        sys.exit(1)
