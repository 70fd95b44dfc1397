#!/usr/bin/env python3

import argparse
import json
import os
import resource
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))

from model import measured  # noqa: E402
from model.ring import RingTable  # noqa: E402
from santilo import characterise, decks, measure, ngspice, ring, tables  # noqa: E402
from santilo.characterise import CLOCK_DELAY_GUESS_S, PIN_TO_DECISION_S  # noqa: E402
from santilo.benches import bench_module  # noqa: E402
from santilo.measure import UI, MeasurementError  # noqa: E402


ring_bench = bench_module("ring")
phases_bench = bench_module("phases")
driver_bench = bench_module("driver")
logic_bench = bench_module("logic")

MID = ring.MID_CODE
PERIOD = 1 / ring.CLOCK_HZ

# Detune codes. The clock path deck gives the locked phase from code 16 to 48, stepped upward because a code
# entered from below settles in about two thirds of the time of one entered from above. Each ring-alone sweep
# starts at one of those end codes and carries the table on towards a lock edge, with a one-code step for the
# settling fit. Code 4 is the last locked code at tt and ss; entered from 15, it had not settled after 120 ns.
PATH_CODES = [16, 24, 32, 40, 48]
LOW_CODES = [16, 15, 8, 4, 0]
HIGH_CODES = [48, 49, 52, 56, 60, 63]
STEP_CODES = {15: 16, 49: 48}  # code entered by a one-code step: the code before it
# The detune DAC switches a segment of eight codes at a time, so the free-running frequency is taken at the
# segments' ends and linear between them (0.13 to 0.36 MHz off at the codes measured between them at tt).
FREE_CODES = [0, 8, 16, 24, 40, 48, 56, 63]

# Ring-alone sweeps. The first code only carries the clock path's phase over, so it is held as the clock path
# deck holds its codes, and the one-code steps as the ring bench holds its codes. Past the clock path's codes the
# lag relaxes at omega_L cos(theta), with time constants up to about 25 ns near the lock edges, so a code is held
# until its lag moves by 4 ps or less over 10 ns (then at most 12 ps, or 0.02 UI, from its settled value, against
# the training's tolerance of 0.1 UI), 30 to 35 ns less than to 1 ps. A code just past a lock edge can pass that
# bound while its lag creeps at the edge: code 56 at tt passed it after 93 ns and slipped after 420 ns. A lag
# creeping at 0.4 ps/ns there lies within about 0.16 MHz of the edge, against the 1.2 to 2.5 MHz between the
# measured codes that bracket each edge of the table.
SETTLED_S = ring_bench.RUN_SETTLED_S
SPAN_S = ring_bench.TABLE_WINDOW_S
START_SETTLED_S = 2e-12
START_SPAN_S = 5e-9
OUTER_SETTLED_S = 4e-12
LONGEST_PERIODS = ring_bench.LONGEST_PERIODS
START_PERIODS = ring_bench.START_PERIODS
FIRST_CHECK_S = ring_bench.FIRST_CHECK_S
SWEEP_STOP_S = 3e-6
PHASE_WINDOW_S = ring_bench.TABLE_WINDOW_S

# Free-running codes, a transient each from the operating point at the code, which settles the bias that a code
# step in one transient waits for (about 30 ns a code at tt, within 3e-4 of the frequency). The period holds from
# the first cycles, as in the phases bench's band search.
FREE_STOP_S = 12e-9
FREE_SETTLE_S = 3e-9

# Clock path. A code is held until the pad to ck0 lag spreads by 2 ps or less over 5 ns, or for 40 periods, and
# its delays and locked phase are read over its last two periods.
PATH_SETTLED_S = 2e-12
PATH_SPAN_S = 5e-9
PATH_LONGEST_PERIODS = 40
PATH_START_PERIODS = 60
PATH_FIRST_CHECK_S = 15e-9
PATH_WINDOW_S = 2 * PERIOD
PATH_STOP_S = 1.2e-6

# Figures the training case must write
TRAINING_FIGURES = ["training_us", "band_code_trained", "detune_code_trained", "margin_ui", "margin_1e12_ui",
                    "centre_error_worst_ui", "lanes_flagged", "training_problems"]

# Slicer deck: data edges swept from FIRST_OFFSET to LAST_OFFSET after a slicer's clock rise. Each of the four
# slicers takes an edge at its own quarter phase in every period, rising at ck0 and ck180 and falling at ck90 and
# ck270, so a period holds four points of the sweep. The decision flipped near 40 ps at tt (150 ps data edges).
FIRST_OFFSET_S = -15e-12
LAST_OFFSET_S = 75e-12
OFFSET_STEP_S = 3e-12
DATA_EDGE_S = 150e-12  # 0 to 100 %, near the channel's edge at the slicer
SLICER_FIRST_CYCLE = 2
LATE_S = 20e-12  # a decision this much later than a settled one counts as inside the aperture


def cpu_s():
    """CPU seconds of this bench and every process it has waited for."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


# LOCKED SWEEPS

def locked_sweep(folder, name, band, codes, vdd):
    """The ring alone, started at the first code and stepped through the others, each held until settled."""
    block = ring.instance(name, band, codes[0], True, initial=ring_bench.KICK, altered=True)
    text = ring.deck(f"ring at band {band}, detune stepped from {codes[0]} through {codes[-1]}", block, None, {}, "",
                     options=ring_bench.SOLVER)
    bounds = {code: (OUTER_SETTLED_S, SPAN_S) for code in codes[1:] if code not in STEP_CODES}
    bounds[codes[0]] = (START_SETTLED_S, START_SPAN_S)
    stepper = ring.Stepper(codes, SETTLED_S, SPAN_S, LONGEST_PERIODS, START_PERIODS, bounds=bounds)
    crossings = (f"v(inject_p_{name})-v(inject_n_{name})", f"v(ck0_{name})", vdd / 2)
    ring.run_stepped(text, folder, name, ring_bench.sweep_columns(name), f"{name}.txt", stepper, crossings,
                     ring.code_alters(name, vdd), FIRST_CHECK_S, SWEEP_STOP_S)
    keep_records(folder, name, stepper.records)
    return sweep_result(folder, name, stepper.records, vdd)


def keep_records(folder, name, records):
    """The codes a run held, with their times and status, beside its log."""
    (Path(folder) / f"{name}_records.json").write_text(json.dumps(records))


def sweep_result(folder, name, records, vdd):
    """Settled lag (s, or None), lag spread over the last window (s) and dwell (s) of each code held."""
    data = ring_bench.table(folder, name, list(ring_bench.sweep_columns(name)))
    reference, edges = ring_bench.rising(data, "inject"), ring_bench.rising(data, "ck0", vdd / 2)
    # The first code's own start-up can run its lag by half a period, which code_phases counts as a slip.
    schedule = [(code, max(since, end - 2 * PHASE_WINDOW_S) if index == 0 else since, end)
                for index, (code, since, end, _) in enumerate(records)]
    lags = ring.code_phases(reference, edges, schedule, PHASE_WINDOW_S)
    times, each = ring.edge_lags(reference, edges)
    result = {}
    for code, since, end, status in records:
        spread = ring.settling(times, each, since, end, SPAN_S)
        result[code] = {"lag": lags[code] if status == "settled" else None, "settling": spread, "dwell": end - since,
                        "status": status}
    return result


# FREE-RUNNING CODES

def free_running(folder, band, codes, vdd):
    """Free-running frequency at each code: one ring with injection off, a transient at each code in turn."""
    name = "model_free"
    block = ring.instance(name, band, codes[0], False, initial=ring_bench.KICK, altered=True)
    text = ring.deck(f"ring free-running at band {band}, detune codes {codes[0]} to {codes[-1]} in turn", block, None,
                     {}, "")
    ring3 = f"v(xring_{name}.ring3_p)-v(xring_{name}.ring3_n)"
    with ngspice.Session(text, folder, name) as session:
        session.send([f"source {name}.sp", "set wr_singlescale", "set wr_vecnames",
                      f"save {' '.join(ring.saved({'ring3': ring3}))}"])
        for code in codes:
            reply = session.send([*ring.code_alters(name, vdd)(code), f"tran {ring.STEP_S:g} {FREE_STOP_S:g}",
                                  f"let ring3 = {ring3}", f"wrdata {name}_code{code:02d}.txt ring3",
                                  *ngspice.STATISTICS])
            if ngspice.FATAL.search(reply):
                raise ngspice.SimulationError(f"{name}: the transient at code {code} failed")
        session.finish()
    return {code: ring.frequency_from(folder, f"{name}_code{code:02d}", FREE_SETTLE_S) for code in codes}


# CLOCK PATH

class Holding(ring.Stepper):
    """A Stepper that goes on to the next code after one that has not settled within its longest dwell."""

    def _finish(self, time, status):
        if status == "unsettled" and self.index + 1 < len(self.codes):
            self.records.append((self.code, self.since, time, status))
            self.readings.append(ring.settling(self.times, self.lags, self.since, time, self.span, self.clock_period))
            self._enter(self.index + 1, time)
            return self.code
        return super()._finish(time, status)


def path_columns():
    columns = {"pad": "v(clock_far)-v(vref)"}
    for name, pin in zip(phases_bench.phases.PHASES, phases_bench.PHASE_PINS):
        columns[f"{name}_pin"] = f"v({pin})"
        columns[f"{name}_decision"] = f"v(xslicer_{name}.outn)"
    return columns


def clock_path(folder, band, capacitance, vdd):
    """The ring at the end of the clock path with its slicers deciding a static one, codes stepped upward."""
    name = "model_path"
    body = []
    for line in phases_bench.lane_body(band, capacitance):
        if line.startswith("vcode"):
            bit = int(line[5])
            line = f"vcode{bit} code{bit}_source 0 dc {{{PATH_CODES[0] >> bit & 1}*vdd}}"
        body.append(line)
    text = decks.deck("ring at the end of the clock path, detune stepped upward", body, ["set num_threads=1"])
    stepper = Holding(PATH_CODES, PATH_SETTLED_S, PATH_SPAN_S, PATH_LONGEST_PERIODS, PATH_START_PERIODS)
    crossings = ("v(clock_far)-v(vref)", f"v({phases_bench.PHASE_PINS[0]})", vdd / 2)
    alter = lambda code: phases_bench.code_levels(code, vdd)  # noqa: E731
    ring.run_stepped(text, folder, name, path_columns(), f"{name}.txt", stepper, crossings, alter,
                     PATH_FIRST_CHECK_S, PATH_STOP_S)
    keep_records(folder, name, stepper.records)
    data = ngspice.read_table(Path(folder) / f"{name}.txt", ["time", *path_columns()])
    return stepper.records, stepper.readings, data


def path_phases(records, data, vdd):
    """Locked phase of ck0's pin behind the clock pad at each settled code of the clock path deck, in UI against
    the mid code; a code that did not settle is left out."""
    reference = ring.crossings(data["time"], data["pad"])
    edges = measure.crossings(data["time"], data["ck0_pin"], vdd / 2, +1)
    settled = [(code, max(since, end - 2 * PATH_WINDOW_S), end) for code, since, end, status in records
               if status == "settled"]
    lags = ring.code_phases(reference, edges, settled, PATH_WINDOW_S)
    if lags.get(MID) is None:
        raise MeasurementError(f"the clock path deck did not lock at code {MID}")
    return {code: value for code, value in ring.relative_ui(lags).items() if value is not None}


def path_delays(records, data, phase_ui, vdd):
    """Delay from the clock pad's rise to each slicer's decision over the last periods of each code, and its
    spread, by code and tap; the decision taken is the one near the model's sampling instant for that code. Also
    the delays from the pad to the clock pin before that decision and from the pin to the decision."""
    time = data["time"]
    found, pins = {}, {}
    for code, since, end, _ in records:
        if code not in phase_ui:
            continue
        start = end - PATH_WINDOW_S - PERIOD
        pads = ring.crossings(time, data["pad"])
        pads = pads[(pads >= start) & (pads <= end - PERIOD)]
        for tap, name in enumerate(phases_bench.phases.PHASES):
            decisions = measure.crossings(time, data[f"{name}_decision"], vdd / 2, -1)
            rises = measure.crossings(time, data[f"{name}_pin"], vdd / 2, +1)
            expected = CLOCK_DELAY_GUESS_S + (tap + phase_ui[code]) * UI
            found[(code, tap)] = characterise.pad_delays(pads, decisions, PERIOD, expected)
            pins[(code, tap)] = characterise.pin_delays(pads, rises, decisions, PERIOD, expected, PIN_TO_DECISION_S)
    return found, pins


def path_parameters(records, data, path_phase, slicer, vdd):
    """Clock pad to decision figures and the lane model's clock parameters from the clock path deck.

    The model's clock delay runs from the clock pad's rise to ck0's sampling instant at code 32: the clock pin's
    rise plus the slicer's sampling offset (the data's 50 % point that the decision flips at), less the locked
    phase and the tap, averaged over codes and slicers. Each slicer's spacing error is its own mean less that.
    """
    delays, pins = path_delays(records, data, path_phase, vdd)
    figures = {}
    residuals = []
    for (code, tap), (delay, spread) in delays.items():
        figures[f"pad_to_decision_code{code:02d}_ck{tap * 90}_ps"] = delay * 1e12
        residuals.append(delay - (tap + path_phase[code]) * UI)
    if numpy.ptp(residuals) > UI / 2:
        raise MeasurementError(f"the clock delay spreads by {numpy.ptp(residuals) * 1e12:.0f} ps over codes and "
                               "slicers")
    figures["clock_delay_ps"] = float(numpy.mean(residuals)) * 1e12
    figures["clock_delay_spread_ps"] = float(numpy.ptp(residuals)) * 1e12

    offset = (slicer[True][0] + slicer[False][0]) / 2
    to_pin = {key: early for key, (early, _) in pins.items()}
    clock_delay, spacing = characterise.sampling_delays(to_pin, path_phase, offset, UI)
    figures["pin_to_decision_ps"] = float(numpy.mean([late for _, late in pins.values()])) * 1e12
    figures["clock_sampling_delay_ps"] = clock_delay * 1e12
    for tap, error in enumerate(spacing):
        figures[f"sampling_spacing_error_ck{tap * 90}_ps"] = error * 1e12
    pads = ring.crossings(data["time"], data["pad"])
    source = characterise.source_delay(pads[pads > records[0][2] - PATH_WINDOW_S], decks.START, PERIOD)
    figures["clock_source_to_pad_ps"] = source * 1e12
    parameters = {"clock_delay_s": clock_delay, "spacing_errors_s": spacing, "source_delay_s": source,
                  "sampling_offset_s": offset, "threshold_offset_s": (slicer[True][0] - slicer[False][0]) / 2}
    return figures, parameters


# SLICER

def slicer_plan():
    """(cycle, slicer, offset, rising) of every data edge: each offset once rising and once falling, the rising
    ones shared between the slicers on ck0 and ck180 and the falling ones between ck90 and ck270."""
    offsets = numpy.arange(FIRST_OFFSET_S, LAST_OFFSET_S + OFFSET_STEP_S / 2, OFFSET_STEP_S)
    plan = []
    for index, offset in enumerate(offsets):
        cycle = SLICER_FIRST_CYCLE + index // 2
        for sense in range(2):
            plan.append((cycle, 2 * (index % 2) + sense, float(offset), sense == 0))
    return sorted(plan)


def slicer_deck():
    """Four slicers on the data node (50 um of wire, as in the lane), each clock pin and output loaded by its wire
    and the retimer's input; data edges placed about the slicers' clock rises by the plan."""
    plan = slicer_plan()
    changes = [(decks.START + cycle * PERIOD + slicer * UI + offset, 1 if rising else 0)
               for cycle, slicer, offset, rising in plan]
    stop = decks.START + (plan[-1][0] + 1.5) * PERIOD
    body = [*decks.clock_sources(),
            "vslicer_vdd lane_vdd 0 {vdd}",
            "vreference reference_source 0 {vdd/2}",
            "rreference reference_source vref 50",
            "cvref vref 0 10f",
            f"vdata data_source 0 {decks.pwl(changes, 0, DATA_EDGE_S)}",
            "rdata data_source core 50",
            "ccore core 0 10f",
            "* The retimer's input inverter on each output (0.84/0.42 um) and its clock cell on each phase stand",
            "* for the retimer, whose flip-flops cost most of this deck's time and do not touch the decision."]
    vectors = []
    for index, name in enumerate(phases_bench.phases.PHASES):
        body += [f"xslicer{index} core vref {name} s{index} lane_vdd 0 slicer",
                 f"xclock_load{index} {name} 0 0 lane_vdd lane_vdd clock_load{index} sky130_fd_sc_hd__clkbuf_1",
                 f"cclock_load{index} clock_load{index} 0 5f",
                 f"c{name} {name} 0 12f",
                 f"xoutput_load{index} s{index} 0 0 lane_vdd lane_vdd output_load{index} sky130_fd_sc_hd__inv_1",
                 f"cs{index} s{index} 0 5f"]
        vectors += [f"v({name})", f"v(xslicer{index}.outn)", f"v(xslicer{index}.outp)"]
    control = ["save " + " ".join(vectors), f"tran 1p {stop:.4e} 0 20p", *decks.write_control("slicer.txt", vectors),
               *ngspice.STATISTICS]
    return decks.deck("slicer aperture and offset", body, control), vectors, plan


def slicer_figures(folder, vdd):
    """Flip point, aperture and settled decision delay (s) of rising and falling data edges."""
    text, vectors, plan = slicer_deck()
    ngspice.run(text, folder, "slicer")
    data = ngspice.read_table(Path(folder) / "slicer.txt", ["time", *vectors])
    decided = {}
    for index, name in enumerate(phases_bench.phases.PHASES):
        decided[index] = characterise.decisions(data["time"], data[f"v({name})"], data[f"v(xslicer{index}.outn)"],
                                                data[f"v(xslicer{index}.outp)"], vdd)
    swept = characterise.sweep_by_sense(plan, decided, decks.START, PERIOD, UI)
    return {rising: characterise.aperture(*swept[rising], rising, LATE_S) for rising in (True, False)}


# BLOCK MEASUREMENTS

def measurements(folder):
    """The block measurements, their figures printed, the ring table and the model's parameters written; returns
    the CPU seconds they took."""
    start_cpu = cpu_s()
    vdd = ngspice.supply_vdd()
    figures, notes, cpu = {}, [], {}

    def timed(step, job):
        before = cpu_s()
        result = job()
        cpu[step] = cpu_s() - before
        return result

    # BAND, SLICER AND DRIVER
    def driver_edges():
        text, vectors = driver_bench.edge_deck()
        text = text.replace("\n.endc\n", "\n" + "\n".join(ngspice.STATISTICS) + "\n.endc\n")
        ngspice.run(text, folder, "edges", minutes=10)
        return driver_bench.edges(ngspice.read_table(folder / "edges.txt", ["time", *vectors]), vdd)

    band, free_mid = timed("band", lambda: phases_bench.band_code(folder))
    slicer = timed("slicer", lambda: slicer_figures(folder, vdd))
    driver = timed("driver", driver_edges)
    capacitance = timed("capacitance", lambda: decks.ring_input_capacitance(folder, band, MID, "model"))

    # RING AND CLOCK PATH
    free = timed("free", lambda: free_running(folder, band, FREE_CODES, vdd)) | {MID: free_mid}
    records, readings, data = timed("path", lambda: clock_path(folder, band, capacitance, vdd))
    low = timed("sweep_low", lambda: locked_sweep(folder, "model_sweep_low", band, LOW_CODES, vdd))
    high = timed("sweep_high", lambda: locked_sweep(folder, "model_sweep_high", band, HIGH_CODES, vdd))

    # LOCKED PHASES AND LOCK EDGES
    path_phase = path_phases(records, data, vdd)
    for code in (LOW_CODES[0], HIGH_CODES[0]):
        if code not in path_phase:
            raise MeasurementError(f"code {code}, where a ring-alone sweep is anchored, did not settle on the clock "
                                   "path")
    phases = dict(path_phase)
    entries = {}
    for sweep in (low, high):
        lags = {code: entry["lag"] for code, entry in sweep.items()}
        anchor = next(iter(sweep))
        for code, value in characterise.anchored_phases(lags, path_phase[anchor], UI, PERIOD).items():
            if code != anchor:
                phases[code] = value
                entries[code] = sweep[code]
    phases = dict(sorted(phases.items()))
    frequency = characterise.interpolated_frequencies(free)
    edges = characterise.lock_edges(frequency, phases)

    figures["band_code"] = band
    figures["free_running_mhz"] = free_mid / 1e6
    for code in sorted(free):
        figures[f"free_running_code{code:02d}_mhz"] = free[code] / 1e6
    for code in sorted(set(LOW_CODES + HIGH_CODES) - set(PATH_CODES)):
        if code not in entries:
            notes.append(f"note: detune code {code} was not entered, because its sweep ended nearer code {MID}")
    for code, value in phases.items():
        figures[f"locked_code{code:02d}"] = int(value is not None)
        if value is not None:
            figures[f"phase_code{code:02d}_ui"] = value
    for code, entry in sorted(entries.items()):
        if entry["settling"] is not None:
            figures[f"settling_code{code:02d}_ps"] = entry["settling"] * 1e12
        figures[f"dwell_code{code:02d}_ns"] = entry["dwell"] * 1e9
    for name, sweep in (("low", low), ("high", high)):
        anchor, entry = next(iter(sweep.items()))
        if entry["settling"] is not None:
            figures[f"sweep_{name}_start_settling_ps"] = entry["settling"] * 1e12
        figures[f"sweep_{name}_start_dwell_ns"] = entry["dwell"] * 1e9
    for side, edge in zip(("low", "high"), edges):
        if edge is None:
            notes.append(f"note: the {side} side stays locked to its end code, so it has no lock edge")
            continue
        figures[f"lock_{side}_mhz"] = edge[0] / 1e6
        figures[f"lock_{side}_resolution_mhz"] = edge[1] / 1e6

    # RING TABLE
    # The table is written twice: the model's lock range and offset from the first, whose unmeasured phases are
    # linear in frequency, place the second's in Adler's theta.
    steps = {code: (entries[code]["settling"] * 1e12, entries[code]["dwell"] * 1e9) for code in STEP_CODES
             if code in entries and phases[code] is not None and entries[code]["settling"] is not None}
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    path_csv = folder / "ring_table.csv"
    heading = [f"Ring table at {corner}, from the model bench: --corner {corner}, band code {band}.",
               f"Locked phases measured at codes {' '.join(str(code) for code in path_phase)} on the clock path and "
               f"at {' '.join(str(code) for code in phases if code not in path_phase)} on the ring alone, "
               "carried on from the path's phase at the code where each ring-alone sweep starts. Free-running "
               f"frequency measured at codes {' '.join(str(code) for code in sorted(free))}, linear in code between "
               "them, locked phase linear in Adler's theta, lock edges midway between the last locked and first "
               "unlocked measured code.",
               "settling_ps and dwell_ns are given at the codes entered by a one-code step only."]
    tables.write(path_csv, heading, characterise.table_rows(frequency, phases, steps))
    first = RingTable.from_csv(path_csv)
    rows = characterise.table_rows(frequency, phases, steps, ring.CLOCK_HZ + first.offset_hz, first.lock_range_hz)
    tables.write(path_csv, heading, rows)
    table = RingTable.from_csv(path_csv)
    figures["omega_l_mhz"] = table.lock_range_hz / 1e6
    figures["omega_l_pct"] = table.lock_range_hz / (ring.CLOCK_HZ + table.offset_hz) * 100
    figures["inject_off_offset_mhz"] = table.offset_hz / 1e6
    figures["inject_off_offset_pct"] = table.offset_hz / (ring.CLOCK_HZ + table.offset_hz) * 100
    figures["table_locked_first_code"] = table.locked_codes[0]
    figures["table_locked_last_code"] = table.locked_codes[-1]

    # SETTLING
    for code, previous in STEP_CODES.items():
        if code not in steps:
            notes.append(f"note: code {code} gave no settling")
            continue
        settling_ps, dwell_ns = steps[code]
        tau = characterise.settling_tau_s(table, previous, code, dwell_ns * 1e-9, max(settling_ps, 1e-3))
        if tau is None:
            raise MeasurementError(f"the step from {previous} to {code} gives no time constant")
        figures[f"settling_tau_code{code:02d}_ns"] = tau * 1e9

    # DRIVER AND SLICER
    figures["driver_edge_rise_ps"] = driver["edge_rise"] * 1e12
    figures["driver_edge_fall_ps"] = driver["edge_fall"] * 1e12
    for rising, sense in ((True, "rise"), (False, "fall")):
        flip, width, delay = slicer[rising]
        figures[f"slicer_flip_{sense}_ps"] = flip * 1e12
        figures[f"slicer_aperture_{sense}_ps"] = width * 1e12
        figures[f"slicer_decision_{sense}_ps"] = delay * 1e12
    figures["slicer_aperture_ps"] = max(slicer[True][1], slicer[False][1]) * 1e12
    figures["slicer_sampling_offset_ps"] = (slicer[True][0] + slicer[False][0]) / 2 * 1e12
    figures["slicer_threshold_offset_ps"] = (slicer[True][0] - slicer[False][0]) / 2 * 1e12

    # CLOCK PAD TO DECISION
    for (code, since, end, status), reading in zip(records, readings):
        if reading is not None:
            figures[f"path_settling_code{code:02d}_ps"] = reading * 1e12
        figures[f"path_dwell_code{code:02d}_ns"] = (end - since) * 1e9
        if status != "settled":
            notes.append(f"note: clock path code {code} was {status} after {(end - since) * 1e9:.1f} ns")
    found, parameters = path_parameters(records, data, path_phase, slicer, vdd)
    figures |= found
    parameters |= {"corner": corner, "vdd": vdd, "driver_edge_rise_s": driver["edge_rise"],
                   "driver_edge_fall_s": driver["edge_fall"]}
    measured.write_parameters(folder, parameters)

    for step, seconds in cpu.items():
        figures[f"cpu_{step}_s"] = seconds
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for line in notes:
        print(line)
    for name, found in ngspice.transients(folder).items():
        print(f"note: deck {name}: {found['simulated_s'] * 1e9:.1f} simulated ns (the last transient), "
              f"{found['accepted']:.0f} accepted points, {found['analysis_s']:.1f} analysis s")
    print(f"wrote {path_csv} and {folder / measured.PARAMETERS}")
    return cpu_s() - start_cpu


# TRAINING ON THE MODEL

def training(folder):
    """The logic's band trim and training in Icarus around lane models built on this run's measurements; returns
    the failed cases. A case that failed on the training's own problems has written them as figures, which rows
    judge, so only a case that failed without counting any is an error of the bench."""
    cases = logic_bench.run_cases("training", "santilo_logic", "model_cases", 1, folder,
                                  {"MODEL_DIR": str(folder)})
    figures = logic_bench.suite_figures("training", folder, TRAINING_FIGURES)
    for name, value in figures.items():
        if name not in TRAINING_FIGURES:
            print(f"{name} = {value:g}")
    for name in TRAINING_FIGURES:
        print(f"{name} = {figures[name]:g}")
    failed = [case for case, passed in cases if not passed]
    for case in failed:
        print(f"note: training case {case} failed, see {folder / 'training'}")
    if failed and not figures["training_problems"] > 0:
        raise logic_bench.BenchError(f"training case {', '.join(failed)} failed with no training problem counted")
    return failed


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--training-only", action="store_true",
                        help="train on the ring table and parameters already in the run folder")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).absolute()
    measured_cpu = 0.0 if arguments.training_only else measurements(folder)
    training(folder)
    total = cpu_s()
    print(f"measurement_cpu_s = {measured_cpu:.1f}")
    print(f"training_cpu_s = {total - measured_cpu:.1f}")
    print(f"bench_cpu_s = {total:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, OSError, KeyError, logic_bench.BenchError) as error:
        print(f"model bench stopped: {error}", file=sys.stderr)
        sys.exit(1)
