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
MINIMUM_CODES = 7

# Band search on the ring alone, injection off. The free-running period holds within 0.3 ps from the first
# cycle, so the cycles after 3 ns give the count to well under one count of the logic's window.
BAND_STOP = 18e-9  # three rising edges after the settling time down to 220 MHz (band 0 at ss, -40 C)
BAND_SETTLE = 3e-9

# Code steps, decided inside the transient
FIRST_CHECK = 15e-9
CHECK = PERIOD
MINIMUM_DWELL = 15e-9
LONGEST_DWELL = 80e-9
# Once the windows have cleared its step, a locked code's lag ran at most a third of a UI at tt, ss and ff, so a
# lag that runs a whole UI is a slip and the code is taken as unsettled at once.
SLIP = UI
SETTLE_SPAN = 10e-9  # spacings and lag are compared with the window this much earlier
SETTLED_SPACING = 0.8e-12
# The lag of a locked code still creeps by up to 1 ps/ns for 100 ns after a large code step while its spacings
# hold, so the lag bound only keeps out slips and the spacings decide when a code has settled.
SETTLED_LAG = 10e-12
# The control's measures and the Python edges on the written table take their windows and crossings a little
# differently: at ss a code the control took below 0.8 ps read 0.839 ps on the table.
AGREEMENT = 0.2e-12
FIRST_STRIDE = 8
NEARER_MARGIN = 0.01  # UI, so that the control never counts a code that the measured table puts out of range
SIDE_CODES = 3  # codes beyond the mid code on a side that ends at the last code short of 0.5 UI
STOP = 600e-9
# Truncation error, not this bound, sets most time steps: 30 and 40 ps took as long and moved the spacings by
# 1 to 2 ps.
MAXIMUM_STEP = 20e-12
WINDOW = 4 * PERIOD  # settled end of each code, where lag and spacings are averaged
DUTY_START = 20e-9

PHASE_PINS = [f"{name}_slicer" for name in phases.PHASES]
BUS = (bus_end("p"), bus_end("n"))



def band_code(folder):
    """The logic's band search over free-running frequencies at the mid detune code."""
    band, free_mhz = ring.search_band(folder, MID_CODE, {}, stop=BAND_STOP, settle=BAND_SETTLE)
    return band, free_mhz * 1e6


# LANE DECK

def lane_body(band, capacitance):
    """Clock path, the ring on the bus end and each phase loaded as in the lane.

    Both sides use this text unchanged, so a mismatch sample draws the same devices in both. The ring comes first,
    as it does in the band search decks, so that its devices take the first draws there too."""
    body = ["* RING AT THE BUS END",
            f"xring {BUS[0]} {BUS[1]} inject_enable ibias band0 band1 band2 band3 band4 band5 band6 "
            f"code0 code1 code2 code3 code4 code5 {' '.join(PHASE_PINS)} lane_vdd 0 ring",
            ".ic v(xring.ring0_p)=1.4 v(xring.ring0_n)=1.0",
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


def stepping(side, vdd, table, wanted, needed):
    """Control that steps the code outward from the mid code towards the code where the phase reaches 0.5 UI,
    extrapolated from the last two codes.

    Each code is held until its four spacings have settled, then 'settled CODE SINCE TIME LAG' is echoed. A step
    that passes 0.5 UI by more than one code is walked back inward one code at a time, so the codes on both sides
    of 0.5 UI are always measured, each entered from lock. A code that does not settle is echoed as unsettled and
    the side walks back inward one code at a time until a code settles. A side whose last code falls well short of
    0.5 UI is spread over wanted codes beyond the mid code. When the side ends with fewer than needed codes within
    0.5 UI, codes are filled in, each in the middle of the widest gap between the codes taken."""
    end = 0 if side < 0 else LAST_CODE
    history = round(SETTLE_SPAN / CHECK)
    figures = ["lag", "s0", "s1", "s2", "s3"]
    levels = []
    for bit in range(6):
        levels += [f"let level = {vdd}*(floor(code/{1 << bit}) - 2*floor(code/{2 << bit}))",
                   f"alter vcode{bit} dc = $&level"]

    # Lag, scatter and spacings
    measure = [f"let from = t - {WINDOW + PERIOD:.6e}"]
    for edge in range(1, 5):
        measure.append(f"meas tran bus_{edge} when v({BUS[0]})={vdd / 2} rise={edge} td=$&from")
        for index, pin in enumerate(PHASE_PINS):
            measure.append(f"meas tran p{index}_{edge} when v({pin})={vdd / 2} rise={edge} td=$&from")
    measure += ["let first = p0_1 - bus_1",
                "let first = first - period*floor(first/period)",
                "let spread = 0", "let low = 0", "let high = 0"]
    for edge in range(2, 5):
        measure += [f"let difference = p0_{edge} - bus_{edge} - first",
                    "let difference = difference - period*floor(difference/period + 0.5)",
                    "let spread = spread + difference",
                    "if difference < low", "  let low = difference", "end",
                    "if difference > high", "  let high = difference", "end"]
    measure += ["let scatter = high - low", "let lag = first + spread/4",
                "let turn = lag - lag_h1",
                "let turn = turn - period*floor(turn/period + 0.5)",
                f"if t - since > {WINDOW + 2 * PERIOD - 1e-12}",
                "  let travel = travel + turn",
                "end"]
    for index in range(4):
        measure.append(f"let s{index} = 0")
        for edge in range(1, 5):
            measure += [f"let difference = p{(index + 1) % 4}_{edge} - p{index}_{edge}",
                        f"let s{index} = s{index} + (difference - period*floor(difference/period))/4"]

    # Change over one settling span
    measure += ["let drift = lag - lag_h" + str(history),
                "let drift = abs(drift - period*floor(drift/period + 0.5))",
                "let change = 0"]
    for index in range(4):
        measure += [f"let difference = abs(s{index} - s{index}_h{history})",
                    "if difference > change", "  let change = difference", "end"]
    for figure in figures:
        measure += [f"let {figure}_h{depth} = {figure}_h{depth - 1}" for depth in range(history, 1, -1)]
        measure.append(f"let {figure}_h1 = {figure}")

    # Widest gap between the codes taken within 0.5 UI, from the mid code to the outermost one
    fill = ["let widest = 1",
            "let previous = mid_code",
            "let index = mid_code + side",
            "while abs(index - mid_code) <= abs(outer - mid_code)",
            "  if inside[index] = 1",
            "    if abs(index - previous) > widest",
            "      let widest = abs(index - previous)",
            "      let next = previous + side*floor(widest/2)",
            "    end",
            "    let previous = index",
            "  end",
            "  let index = index + side",
            "end",
            "if widest < 2",
            "  let done = 1",
            "end"]

    # The outer code of the pair around 0.5 UI counts only when clearly the nearer one
    ending = ["let ended = 1",
              "if abs(code - code_last) = 1",
              "  if reach >= 0.5",
              f"    if reach - 0.5 < 0.5 - reach_last - {NEARER_MARGIN}",
              "      let taken = taken + 1",
              "    end",
              "  else",
              "    if reach_last >= 0.5",
              f"      if reach_last - 0.5 < 0.5 - reach - {NEARER_MARGIN}",
              "        let taken = taken + 1",
              "      end",
              "    end",
              "  end",
              "end"]

    decide = ["let relative = lag - mid",
              "let relative = relative - period*floor(relative/period + 0.5)",
              f"let reach = abs(relative)/{UI}",
              "if reach < 0.5",
              "  let inside[code] = 1",
              "  let taken = taken + 1",
              "  if abs(code - mid_code) > abs(outer - mid_code)",
              "    let outer = code",
              "  end",
              "end",
              "let gap = abs(code - code_last)",
              f"let distance = abs({end} - code)",
              "let next = code",
              "let ended = 0",
              "if filling = 1",
              "  let ended = 1",
              "else",
              "  if retreat = 1",
              "    let ended = 1",
              "  else",
              "    if back = 1",
              "      if reach < 0.5",
              *["        " + line for line in ending],
              "      else",
              "        let next = code - side",
              "      end",
              "    else",
              "      if reach >= 0.5",
              "        if gap = 1",
              *["          " + line for line in ending],
              "        else",
              "          let back = 1",
              "          let next = code - side",
              "        end",
              "      else",
              f"        if code = {end}",
              "          let ended = 1",
              "        else",
              f"          let steps = {FIRST_STRIDE}",
              "          if gap > 0",
              "            let slope = (reach - reach_last)/gap",
              "            if slope > 0",
              "              let steps = floor(0.7*(0.5 - reach)/slope)",
              "            end",
              f"            if steps > {FIRST_STRIDE}",
              f"              let steps = {FIRST_STRIDE}",
              "            end",
              "            if reach + slope*distance < 0.35",
              "              let left = wanted - taken",
              "              if left < 1",
              "                let left = 1",
              "              end",
              "              let steps = floor((distance + left - 1)/left)",
              "            end",
              "          end",
              "          if steps < 1",
              "            let steps = 1",
              "          end",
              "          let next = code + side*steps",
              "          if next < 0",
              "            let next = 0",
              "          end",
              f"          if next > {LAST_CODE}",
              f"            let next = {LAST_CODE}",
              "          end",
              "        end",
              "      end",
              "    end",
              "  end",
              "end",
              "let reach_last = reach",
              "let code_last = code"]

    # A side that has ended fills in codes while it is short
    close = ["if ended = 1",
             "  if taken < needed",
             "    let filling = 1",
             *["    " + line for line in fill],
             "  else",
             "    let done = 1",
             "  end",
             "end"]

    # An unsettled code sends the side back inward, one code at a time
    unsettled = ["echo unsettled $&code $&since $&t",
                 "if have_mid = 0",
                 "  let done = 1",
                 "else",
                 "  let next = code - side",
                 "  let ended = 0",
                 "  if filling = 1",
                 "    let done = 1",
                 "  else",
                 "    let retreat = 1",
                 "    if next = code_last",
                 "      let ended = 1",
                 "    end",
                 "    if inside[next] = 1",
                 "      let ended = 1",
                 "    end",
                 *["    " + line for line in close],
                 "  end",
                 "end"]

    start = [f"let {figure}_h{depth} = 0" for figure in figures for depth in range(1, history + 1)]
    control = ["set num_threads=1",
               "save " + " ".join([f"v({node})" for node in BUS + tuple(PHASE_PINS)]),
               f"let period = {PERIOD}", f"let side = {side}", f"let wanted = {wanted}", f"let needed = {needed}",
               "let taken = 0", f"let mid_code = {MID_CODE}", f"let outer = {MID_CODE}",
               f"let code = {MID_CODE}", f"let code_last = {MID_CODE}", f"let inside = vector({LAST_CODE + 1})*0",
               f"let t = {FIRST_CHECK}", "let since = 0", "let done = 0", "let next = 0", "let ended = 0",
               "let back = 0", "let retreat = 0", "let filling = 0", "let mid = 0", "let have_mid = 0",
               "let reach_last = 0", "let travel = 0", *start,
               f"stop when time = {FIRST_CHECK}",
               f"tran 5p {STOP:.4e} 0 {MAXIMUM_STEP * 1e12:.0f}p",
               "while done = 0",
               *["  " + line for line in measure],
               "  let dwell = t - since",
               "  let accept = 0",
               f"  if dwell > {MINIMUM_DWELL - 1e-12}",
               f"    if scatter < {phases.LOCK_TOLERANCE}",
               f"      if drift < {SETTLED_LAG}",
               f"        if change < {SETTLED_SPACING}",
               "          let accept = 1",
               "        end",
               "      end",
               "    end",
               "  end",
               "  let moved = 0",
               "  if accept = 0",
               "    let slipped = 0",
               f"    if abs(travel) > {SLIP}",
               "      let slipped = have_mid",
               "    end",
               f"    if dwell > {LONGEST_DWELL}",
               "      let slipped = 1",
               "    end",
               "    if slipped = 1",
               *["      " + line for line in unsettled],
               "      let moved = 1",
               "    end",
               "  end",
               "  if accept = 1",
               "    echo settled $&code $&since $&t $&lag",
               "    if have_mid = 0",
               "      let mid = lag",
               "      let have_mid = 1",
               f"      let inside[{MID_CODE}] = 1",
               f"      let next = {MID_CODE} + side*{FIRST_STRIDE}",
               "    else",
               *["      " + line for line in decide],
               *["      " + line for line in close],
               "    end",
               "    let moved = 1",
               "  end",
               "  if moved = 1",
               "    if done = 0",
               "      let code = next",
               *["      " + line for line in levels],
               "      let since = t",
               "      let travel = 0",
               "    end",
               "  end",
               "  if done = 0",
               f"    let t = t + {CHECK}",
               f"    if t > {STOP - CHECK}",
               "      echo unsettled $&code $&since $&t",
               "      let done = 1",
               "    else",
               "      stop when time = $&t",
               "      resume",
               "    end",
               "  end",
               "end",
               *write_control(table, [f"v({node})" for node in BUS + tuple(PHASE_PINS)])]
    return control


def run_side(folder, body, side, vdd, wanted, needed):
    name = "phases_down" if side < 0 else "phases_up"
    text = deck(f"phases bench, codes stepped {'down' if side < 0 else 'up'} from the mid code", body,
                stepping(side, vdd, f"{name}.txt", wanted, needed))
    log = ngspice.run(text, folder, name)
    return log, measure_side(log, Path(folder) / f"{name}.txt", vdd)


def side_phases(results):
    """Phase in UI against the side's own mid code of each code that held a steady lag."""
    if results.get(MID_CODE) is None:
        raise MeasurementError("the ring is not locked at the mid code")
    mid = results[MID_CODE]["lag"]
    return {code: phases.relative_ui(result["lag"], mid, PERIOD) for code, result in results.items()
            if result is not None}


def run_sides(folder, band, capacitance, vdd):
    """Up side first, then the down side, which fills in codes until the two sides make up the minimum."""
    body = lane_body(band, capacitance)
    runs = {1: run_side(folder, body, 1, vdd, SIDE_CODES, 0)}
    needed = phases.second_side(side_phases(runs[1][1][0]), MINIMUM_CODES, MID_CODE)
    runs[-1] = run_side(folder, body, -1, vdd, max(SIDE_CODES, needed), needed)
    return runs


# MEASUREMENT

def settled_codes(log):
    """(code, since, time) of each code held until settled, in the order stepped."""
    found = [(int(round(float(code))), float(since), float(time)) for code, since, time in
             re.findall(r"(?m)^settled (\S+) (\S+) (\S+) \S+\s*$", log)]
    if not found or found[0][0] != MID_CODE:
        raise MeasurementError("the ring did not settle at the mid code")
    return found


def measure_side(log, path, vdd):
    table = ngspice.read_table(path, ["time", *[f"v({node})" for node in BUS + tuple(PHASE_PINS)]])
    times = table["time"]
    bus = table[f"v({BUS[0]})"] - table[f"v({BUS[1]})"]

    def window(start, stop, count=None):
        reference = phases.rising_edges(times, bus, 0.0, start, stop)[:count]
        edges = [phases.rising_edges(times, table[f"v({pin})"], vdd / 2, start, stop)[:count] for pin in PHASE_PINS]
        return reference, edges

    def control_spacings(time):
        """Spacings as the control takes them: the first four edges after five periods before time."""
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
    unsettled = re.findall(r"(?m)^unsettled (\S+) ", log)
    duty = phases.duty_error_pct(times, bus, DUTY_START, times[-1])
    return results, [int(round(float(code))) for code in unsettled], duty


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = ngspice.supply_vdd()

    # BAND AND BUS LOAD
    band, free_running = band_code(folder)
    capacitance = ring_input_capacitance(folder, band, MID_CODE, "phases")
    band_cpu = cpu_seconds()
    print(f"band_code = {band}")
    print(f"free_running_mhz = {free_running / 1e6:.2f}")
    print(f"inject_capacitance_ff = {capacitance * 1e15:.2f}")

    # CODES STEPPED OUTWARD
    runs = run_sides(folder, band, capacitance, vdd)
    steps_cpu = cpu_seconds() - band_cpu
    locked_phases, spacing_table, duties = {}, {}, []
    for side, (log, (results, unsettled, duty)) in runs.items():
        duties.append(duty)
        side_table = side_phases(results)
        for code, result in results.items():
            if result is None:
                print(f"note: code {code} settled but did not hold a steady lag, so it is not judged")
                continue
            phase = side_table[code]
            if code == MID_CODE and code in spacing_table:
                if phases.spacing_error(result["spacings"], PERIOD) <= phases.spacing_error(
                        spacing_table[code], PERIOD):
                    continue
            locked_phases[code] = phase
            spacing_table[code] = result["spacings"]
        for code in unsettled:
            print(f"note: code {code} slipped or did not settle within {LONGEST_DWELL * 1e9:.0f} ns, "
                  "so it is taken as unlocked")

    # DESKEW RANGE AND FIGURES
    deskew = phases.deskew_range(locked_phases, MID_CODE)
    judged = {code: spacing_table[code] for code in deskew.codes}
    if len(judged) < MINIMUM_CODES:
        raise MeasurementError(f"{len(judged)} locked codes in the deskew range, fewer than {MINIMUM_CODES}")
    worst = phases.worst_spacing(judged, PERIOD)
    print(f"deskew_early_code = {deskew.early}")
    print(f"deskew_late_code = {deskew.late}")
    print(f"judged_codes = {len(judged)}")
    for code in sorted(locked_phases):
        print(f"locked_phase_code{code:02d}_ui = {locked_phases[code]:.4f}")
    for code in sorted(judged):
        for name, value in zip(phases.SPACINGS, judged[code]):
            print(f"spacing_{name}_code{code:02d}_ps = {value * 1e12:.2f}")
    print(f"worst_spacing_code = {worst.code}")
    print(f"note: the worst spacing is {worst.spacing} at code {worst.code}")
    print(f"spacing_error_ps = {worst.error * 1e12:.2f}")
    print(f"bus_duty_error_pct = {max(duties):.3f}")
    print(f"band_search_cpu_s = {band_cpu:.1f}")
    print(f"stepping_cpu_s = {steps_cpu:.1f}")
    print(f"bench_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, MeasurementError, KeyError, OSError) as error:
        print(f"phases bench stopped: {error}", file=sys.stderr)
        sys.exit(1)
