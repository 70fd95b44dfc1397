"""Ring tables for the logic's test cases: the ring bench's code table and a free-running detune code sweep."""

import csv
import math
import re
from pathlib import Path

import numpy

from santilo import ngspice, ring

CODES = 1 << ring.DETUNE_BITS
COLUMNS = ["code", "locked", "phase_ui", "settling_ps", "dwell_ns", "free_running_mhz"]
PERIODS = 5  # whole periods a code is read over
STEADY = 1e-4  # their spread, of their mean; 0.25 ps at 400 MHz
LONGEST_PERIODS = 80  # clock periods a code may take to read steady, the first code's start-up included
FIRST_CHECK_S = 10e-9


class TableError(ValueError):
    pass


# BENCH OUTPUT

FIGURE = re.compile(r"([a-z_][a-z0-9_]*) = (\S+)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
CODE_FIGURE = re.compile(r"(phase|locked|settling|dwell)_code(\d\d)(?:_(ui|ps|ns))?")
TABLE_FIGURE = re.compile(r"(phase_code\d\d_ui|locked_code\d\d|settling_code\d\d_ps|dwell_code\d\d_ns|band_code|"
                          r"ibias_scale|whole_table|bench_cpu_s)\b")
UNITS = {"phase": "ui", "settling": "ps", "dwell": "ns"}


def read_figures(text):
    """Figures of the ring bench's printed output by name, each as its printed text.

    A line that names one of the table's figures must hold exactly one number, each such figure must appear
    once, and the bench must have reached its last figure, bench_cpu_s.
    """
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("ring bench stopped"):
            raise TableError(f"the ring bench stopped: {line}")
        match = FIGURE.fullmatch(line)
        if TABLE_FIGURE.match(line):
            if not match or not NUMBER.fullmatch(match.group(2)):
                raise TableError(f"garbled line in the ring bench output: {line!r}")
            if match.group(1) in figures:
                raise TableError(f"{match.group(1)} appears twice in the ring bench output")
        if match and NUMBER.fullmatch(match.group(2)):
            figures[match.group(1)] = match.group(2)
    for name in ("band_code", "ibias_scale", "whole_table", "bench_cpu_s"):
        if name not in figures:
            raise TableError(f"the ring bench output has no {name}, so the run did not finish")
    return figures


def bench_rows(figures):
    """One row a detune code from the bench's figures: locked, phase, settling and dwell as printed, or None. The
    run must have swept the whole table."""
    if figures.get("whole_table") != "1":
        raise TableError(f"whole_table is {figures.get('whole_table')}, so the ring bench swept only the codes about "
                         "the deskew range; run it with --at whole_table=1")
    rows = {code: {"locked": None, "phase": None, "settling": None, "dwell": None} for code in range(CODES)}
    for name, value in figures.items():
        match = CODE_FIGURE.fullmatch(name)
        if not match:
            continue
        kind, code, unit = match.group(1), int(match.group(2)), match.group(3)
        if code >= CODES or unit != UNITS.get(kind):
            raise TableError(f"{name} is no figure of the ring table")
        rows[code][kind] = value
    for code, row in rows.items():
        if row["locked"] not in ("0", "1"):
            raise TableError(f"locked_code{code:02d} is {row['locked'] or 'missing'}, not 0 or 1")
        if (row["locked"] == "1") != (row["phase"] is not None):
            state = "locked" if row["locked"] == "1" else "not locked"
            raise TableError(f"code {code} is {state} but {'has no' if row['phase'] is None else 'has a'} phase")
        if row["settling"] is not None and row["dwell"] is None:
            raise TableError(f"code {code} has a settling figure but no dwell")
        if row["phase"] is not None and not math.isfinite(float(row["phase"])):
            raise TableError(f"phase_code{code:02d}_ui is not finite")
        if row["settling"] is not None and not 0 <= float(row["settling"]) < math.inf:
            raise TableError(f"settling_code{code:02d}_ps is not a spread")
        if row["dwell"] is not None and not 0 < float(row["dwell"]) < math.inf:
            raise TableError(f"dwell_code{code:02d}_ns is not a positive time")
    middle = rows[ring.MID_CODE]
    if middle["phase"] is None or float(middle["phase"]) != 0:
        raise TableError(f"code {ring.MID_CODE}, the phase reference, is not at 0 UI")
    return rows


def band(figures):
    value = float(figures["band_code"])
    if value != int(value) or not 0 <= value < 1 << ring.BAND_BITS:
        raise TableError(f"band_code {figures['band_code']} is no band code")
    return int(value)


def point_folder(run, corner):
    """The one folder of the ring bench's run at the corner, under any parameters set there. signoff names the
    point on the first line of each folder's header.spice (* tt_025C_1v80 temp=25.0), so a corner whose name only
    begins the same is not taken."""
    found = []
    for folder in sorted((Path(run) / "spec" / "ring").glob("*/")):
        header = folder / "header.spice"
        first = header.read_text().split("\n", 1)[0].split() if header.is_file() else []
        if first[:1] == ["*"] and first[1:2] == [corner]:
            found.append(folder)
    if len(found) != 1:
        raise TableError(f"{Path(run) / 'spec' / 'ring'} holds {len(found)} runs at {corner}, not one")
    return found[0]


def netlists(values_csv, corner):
    """Netlist kinds (schematic, layout) that signoff gives the run's rows at the corner, under any parameters that
    the run set there."""
    path = Path(values_csv)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    with path.open(newline="") as handle:
        kinds = {row["netlist"] for row in csv.DictReader(handle)
                 if (row.get("where") or "").split(" ")[0] == corner and row.get("netlist")}
    if not kinds:
        raise TableError(f"{path} names no netlist at {corner}")
    return sorted(kinds)


# FREE-RUNNING SWEEP

def whole_periods(edges, since, count=PERIODS):
    """The last count whole periods (s) from rising edges, or None unless they all follow the first whole period
    after since."""
    edges = numpy.asarray(edges, dtype=float)
    if edges.ndim != 1 or numpy.any(numpy.diff(edges) <= 0):
        raise ValueError("edges must rise in time")
    edges = edges[edges > since]
    if edges.size < count + 2:
        return None
    return numpy.diff(edges[-count - 1:])


def steady_frequency(periods, tolerance=STEADY):
    """Frequency (Hz) over the periods once they all lie within tolerance of their mean of each other, else None."""
    if periods is None:
        return None
    periods = numpy.asarray(periods, dtype=float)
    if periods.size < 2 or numpy.any(periods <= 0) or not numpy.all(numpy.isfinite(periods)):
        raise ValueError("two or more positive periods are needed")
    if numpy.ptp(periods) > tolerance * periods.mean():
        return None
    return periods.size / periods.sum()


class FreeSweep:
    """Detune codes stepped in the order given, each held until its free-running period is steady.

    check() takes the time, the last whole periods and the edge before them about once a clock period, and returns
    the code to step to, or None to hold. A code reads steady by steady_frequency once that edge, too, came after
    the code was entered. The first whole period after a change is several ps off either way and the next ones
    swing back, so the spread of a few periods, not the change between two windows, decides. A code that has not
    read steady within longest clock periods raises.
    """

    def __init__(self, codes, longest=LONGEST_PERIODS, count=PERIODS, tolerance=STEADY,
                 clock_period=1 / ring.CLOCK_HZ):
        if not codes:
            raise ValueError("a sweep needs codes")
        self.codes, self.index, self.since = list(codes), 0, 0.0
        self.longest, self.count, self.tolerance, self.clock_period = longest, count, tolerance, clock_period
        self.records = []  # (code, since, end, Hz)
        self.done = False

    @property
    def code(self):
        return self.codes[self.index]

    def check(self, time, periods, lead):
        """periods as whole_periods gives them (or None), with lead the edge before the first of them."""
        if self.done:
            raise ValueError("the sweep has ended")
        frequency = None if periods is None or lead <= self.since else steady_frequency(periods, self.tolerance)
        if frequency is None:
            if time - self.since > self.longest * self.clock_period:
                raise ValueError(f"detune code {self.code} had no steady period {(time - self.since) * 1e9:.1f} ns "
                                 "after it was entered")
            return None
        self.records.append((self.code, self.since, time, frequency))
        if self.index + 1 == len(self.codes):
            self.done = True
            return None
        self.index, self.since = self.index + 1, time
        return self.code


def run_free_sweep(text, folder, name, signal, sweep, alter, table, first_check=FIRST_CHECK_S, stop=20e-6,
                   step=ring.STEP_S, minutes=60):
    """Run the circuit in text (a deck with no analysis) in an interactive ngspice, reading the ring's last whole
    periods once a clock period and stepping the code when the sweep says so; then write time and the signal to
    table. Returns the log; an ngspice error, a non-zero exit or the time-out raises.

    meas keeps seven digits of a time, 1 ps at 1 us, so each edge is found by rise=last before the one after it,
    and each period is measured as one TRIG to TARG interval from a quarter of a clock period before its edges.
    """
    clock = sweep.clock_period
    count = sweep.count
    saves = sorted(set(re.findall(r"v\([^()]*\)", signal)))
    sample = [f"let check_ring = {signal}", "meas tran check_edge0 when check_ring=0 rise=last"]
    for index in range(1, count + 2):
        sample += [f"let check_to = check_edge{index - 1} - {clock / 4:.6e}",
                   f"meas tran check_edge{index} when check_ring=0 rise=last to=$&check_to"]
    for index in range(count):
        sample += [f"let check_from = check_edge{index + 1} - {clock / 4:.6e}",
                   f"let check_near = check_edge{index} - {clock / 4:.6e}",
                   f"meas tran check_period{index} trig check_ring val=0 rise=1 td=$&check_from "
                   "targ check_ring val=0 rise=1 td=$&check_near"]
    names = [f"check_edge{count + 1}", *(f"check_period{index}" for index in reversed(range(count)))]
    sample.append(f"print {' '.join(names)}")
    with ngspice.Session(text, folder, name, minutes) as session:
        session.send([f"source {name}.sp", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(saves)}"])
        start, target = f"tran {step:g} {stop:g}", first_check
        while not sweep.done:
            reply = session.send([f"stop when time > {target:.6e}", start, "let check_time = time[length(time)-1]",
                                  "print check_time"])
            if re.search(r"(?im)^\s*error\b|failed", reply):
                raise ngspice.SimulationError(f"{name}: the transient failed before {target * 1e9:.2f} ns")
            now = re.search(r"(?m)^check_time\s*=\s*(\S+)\s*$", reply)
            if now is None or float(now.group(1)) < target:
                raise ngspice.SimulationError(f"{name}: the transient ended before the sweep, near "
                                              f"{target * 1e9:.2f} ns")

            # A failed meas keeps the value of an earlier check, so a reply with any error reads as no periods
            reply = session.send(sample, keep=False)
            values = dict(re.findall(r"(?m)^(check_\w+)\s*=\s*(\S+)\s*$", reply))
            try:
                lead, *periods = (float(values[key]) for key in names)
                readable = not re.search(r"(?i)error|failed", reply)
            except (KeyError, ValueError):
                readable = False
            code = sweep.check(float(now.group(1)), periods if readable else None, lead if readable else 0.0)
            session.send(["delete all", *(alter(code) if code is not None else [])])
            start, target = "resume", target + clock
        session.send([f"let ring = {signal}", f"wrdata {table} ring", *ngspice.STATISTICS])
        return session.finish()


def table_frequencies(time, signal, records, count=PERIODS):
    """Frequency (Hz) of each record's code from the written run, over its last whole periods before its end; a
    code whose periods do not all follow its first whole period raises."""
    edges = ring.crossings(time, signal)
    result = {}
    for code, since, end, _ in records:
        periods = whole_periods(edges[edges <= end], since, count)
        if periods is None:
            raise ValueError(f"detune code {code} has too few whole periods in the written run")
        result[code] = count / periods.sum()
    return result


# TABLE

def rows(bench, free_hz):
    """Table rows in code order; every code needs a free-running frequency."""
    missing = [code for code in range(CODES) if code not in free_hz]
    if missing:
        raise TableError(f"no free-running frequency at codes {missing}")
    result = []
    for code in range(CODES):
        row = bench[code]
        result.append([str(code), row["locked"], row["phase"] or "", row["settling"] or "", row["dwell"] or "",
                       f"{free_hz[code] / 1e6:.3f}"])
    return result


def write(path, comments, table_rows):
    """The table as CSV under its comment lines, each prefixed '# '."""
    lines = [f"# {line}".rstrip() for line in comments]
    lines.append(",".join(COLUMNS))
    lines += [",".join(row) for row in table_rows]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """A written table's rows by code, values as text; comment lines are skipped."""
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != COLUMNS:
        raise TableError(f"{path} has columns {reader.fieldnames}")
    return {int(row["code"]): row for row in reader}
