"""Injection-locked ring: decks, band trim search and the phase arithmetic of its runs."""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from santilo import measure, ngspice

CLOCK_HZ = 400e6
COUNT_CLOCK_HZ = 100e6  # clk100, a quarter of the forwarded clock
COUNT_CYCLES = 256  # clk100 cycles a band decision
BAND_BITS = 7
DETUNE_BITS = 6
BUS_LANES = 16
BUS_WIRE_F = 200e-15
INJECTION_INPUT_F = 8e-15  # one lane's inject_p pin, injection enabled (7.6 fF in an ac run at tt)
SOURCE_OHMS = 100
EDGE_S = 100e-12
BIAS_A = 20e-6
RING_PATH = Path(__file__).resolve().parent.parent / "spice" / "ring.spice"


# CROSSINGS AND PHASE

def crossings(time, signal, level=0.0):
    """Times of rising crossings of level, linearly interpolated."""
    return measure.crossings(time, signal, level, +1)


def period(edges, start=0.0):
    """Mean spacing of rising edges after start; needs three edges or more."""
    edges = numpy.asarray(edges)
    edges = edges[edges >= start]
    if edges.size < 3:
        raise ValueError(f"{edges.size} edges after {start:g} s, too few for a period")
    return float(numpy.mean(numpy.diff(edges)))


def lags(reference, edges, start=0.0):
    """Delay from each reference edge after start to the next edge of the other signal."""
    reference = numpy.asarray(reference)
    edges = numpy.asarray(edges)
    delays = []
    for time in reference[reference >= start]:
        later = edges[edges > time]
        if later.size:
            delays.append(later[0] - time)
    if len(delays) < 2:
        raise ValueError("fewer than two edges follow the reference")
    return numpy.asarray(delays)


def locked(reference, edges, start, tolerance=0.002):
    """True when the edges keep the reference's period and a steady lag (within tolerance of a period)."""
    clock = period(reference, start)
    delay = lags(reference, edges, start)
    return abs(period(edges, start) - clock) < tolerance * clock and numpy.ptp(delay) < 5 * tolerance * clock


def spacings(ck0, ck90, ck180, ck270, start):
    """Mean spacings ck0 to ck90, ck90 to ck180, ck180 to ck270 and ck270 to the next ck0."""
    return [float(numpy.mean(lags(first, second, start)))
            for first, second in ((ck0, ck90), (ck90, ck180), (ck180, ck270), (ck270, ck0))]


def spacing_error(values, clock_period):
    """Largest deviation of the four quarter-phase spacings from a quarter period."""
    if len(values) != 4:
        raise ValueError("four spacings are needed")
    return max(abs(value - clock_period / 4) for value in values)


def adler_fit(frequencies, phases):
    """Lock centre, one-sided lock range and phase offset through three locked points.

    Solves sin(phase - offset) = (frequency - centre) / lock_range exactly; phases in radians.
    """
    frequencies = numpy.asarray(frequencies, dtype=float)
    phases = numpy.asarray(phases, dtype=float)
    if frequencies.size != 3 or phases.size != 3 or len(set(frequencies)) != 3:
        raise ValueError("three distinct frequencies with a phase each are needed")
    order = numpy.argsort(frequencies)
    frequencies, phases = frequencies[order], numpy.unwrap(phases[order])

    def solve(offset):
        matrix = numpy.column_stack([numpy.ones(3), numpy.sin(phases - offset)])
        coefficients, *_ = numpy.linalg.lstsq(matrix, frequencies, rcond=None)
        return coefficients, float(numpy.sum((matrix @ coefficients - frequencies) ** 2))

    grid = numpy.linspace(0, 2 * math.pi, 721)
    best = min(grid, key=lambda offset: solve(offset)[1])
    step = grid[1] - grid[0]
    for _ in range(60):
        step /= 2
        best = min((best - step, best, best + step), key=lambda offset: solve(offset)[1])
    (centre, lock_range), residual = solve(best)
    if lock_range < 0:
        lock_range, best = -lock_range, best + math.pi
    if residual > 1e-6 * float(numpy.sum(frequencies ** 2)):
        raise ValueError("the phases fit no Adler curve")
    if numpy.any(numpy.abs(frequencies - centre) >= lock_range):
        raise ValueError("a point lies outside the fitted lock range")
    return float(centre), float(lock_range), float(math.remainder(best, 2 * math.pi))


# BAND SEARCH

def count(frequency_hz):
    """Ring cycles counted in the logic's window."""
    return math.floor(frequency_hz / COUNT_CLOCK_HZ * COUNT_CYCLES)


def search(count_at, target=None, bits=BAND_BITS):
    """The logic's band search: successive approximation keeping counts at or below target, then the nearer of c and c+1."""
    target = count(CLOCK_HZ) if target is None else target
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if count_at(trial) <= target:
            code = trial
    if code + 1 < (1 << bits) and abs(count_at(code + 1) - target) < abs(count_at(code) - target):
        code += 1
    return code


def interpolate(codes, frequencies):
    """Frequency against band code through the simulated codes, quadratic in code."""
    codes = numpy.asarray(codes, dtype=float)
    frequencies = numpy.asarray(frequencies, dtype=float)
    if codes.size < 3 or codes.size != frequencies.size:
        raise ValueError("three codes or more, each with a frequency, are needed")
    if numpy.any(numpy.diff(frequencies[numpy.argsort(codes)]) <= 0):
        raise ValueError("frequency does not rise with band code")
    polynomial = numpy.polynomial.Polynomial.fit(codes, frequencies, 2)
    return lambda code: float(polynomial(code))


# DECKS

def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def instance(name, band, detune, enable, clock_hz=CLOCK_HZ, initial=None):
    """One ring with its own supply, bias sink, logic ties and injection bus; nodes are suffixed _name."""
    high = f"vdd_{name}"
    ties = " ".join(high if bit else "0" for bit in bits(band, BAND_BITS) + bits(detune, DETUNE_BITS))
    half = 0.5 / clock_hz
    bus = BUS_WIRE_F + (BUS_LANES - 1) * INJECTION_INPUT_F
    lines = [
        f"Vdd_{name} vdd_{name} 0 {{vdd}}",
        f"Ibias_{name} ibias_{name} 0 {BIAS_A:g}",
        f"Vclock_p_{name} clock_p_{name} 0 pulse(0 {{vdd}} 0 {EDGE_S:g} {EDGE_S:g} {half - EDGE_S:g} {2 * half:g})",
        f"Vclock_n_{name} clock_n_{name} 0 pulse({{vdd}} 0 0 {EDGE_S:g} {EDGE_S:g} {half - EDGE_S:g} {2 * half:g})",
        f"Rclock_p_{name} clock_p_{name} inject_p_{name} {SOURCE_OHMS}",
        f"Rclock_n_{name} clock_n_{name} inject_n_{name} {SOURCE_OHMS}",
        f"Cbus_p_{name} inject_p_{name} 0 {bus:g}",
        f"Cbus_n_{name} inject_n_{name} 0 {bus:g}",
        f"Xring_{name} inject_p_{name} inject_n_{name} {high if enable else '0'} ibias_{name} {ties} "
        f"ck0_{name} ck90_{name} ck180_{name} ck270_{name} vdd_{name} 0 ring",
    ]
    if initial:
        lines.append(".ic " + " ".join(f"v(xring_{name}.{node})={value:g}" for node, value in initial.items()))
    return lines


def deck(title, block, stop, vectors, table, operating_point=""):
    """A transient deck over one ring instance that writes the named vectors to table.

    Each ring gets its own deck because rings that are not synchronous share every time step in one deck.
    """
    lines = [f"* {title}", f".include {ngspice.header()}", f".include {ngspice.netlist()}", f".include {RING_PATH}", ""]
    lines += block + ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    if operating_point:
        lines += ["op", operating_point]
    lines += [f"tran 20p {stop:g}"]
    lines += [f"let {name} = {expression}" for name, expression in vectors.items()]
    lines += [f"wrdata {table} {' '.join(vectors)}", ".endc", ".end", ""]
    return "\n".join(lines)


def run_all(folder, decks):
    """Run (name, deck) pairs two at a time; returns each log by name."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        logs = pool.map(lambda item: ngspice.run(item[1], folder, item[0]), decks)
        return dict(zip([name for name, _ in decks], logs))


def free_running_deck(name, band, detune=32, stop=30e-9, initial=None):
    vectors = {"ring3": f"v(xring_{name}.ring3_p)-v(xring_{name}.ring3_n)"}
    block = instance(name, band, detune, False, initial=initial or {"ring0_p": 1.4, "ring0_n": 1.0})
    return deck(f"ring free-running at band {band}, detune {detune}", block, stop, vectors, f"{name}.txt")


def frequency_from(folder, name, settle):
    table = ngspice.read_table(Path(folder) / f"{name}.txt", ["time", "ring3"])
    return 1 / period(crossings(table["time"], table["ring3"]), settle)


def free_running(folder, bands, detune=32, stop=30e-9, settle=15e-9):
    """Free-running frequency (injection off) at each band code, a deck each."""
    names = {band: f"ring_band{band}" for band in bands}
    run_all(folder, [(name, free_running_deck(name, band, detune, stop)) for band, name in names.items()])
    return {band: frequency_from(folder, name, settle) for band, name in names.items()}


def band_code(folder, detune_code=32):
    """Band code that the logic's search would choose at this corner, and the free-running MHz there."""
    return search_band(folder, detune_code, {})


def search_band(folder, detune_code, known):
    """As band_code, reusing known free-running frequencies (band code to Hz) at this detune code."""
    measured = dict(known)
    measured.update(free_running(folder, [band for band in (0, 64, 127) if band not in measured], detune_code))
    model = interpolate(list(measured), list(measured.values()))
    guess = min(search(lambda code: count(model(code))), (1 << BAND_BITS) - 2)
    measured.update(free_running(folder, [band for band in (guess, guess + 1) if band not in measured], detune_code))
    band = search(lambda code: count(measured[code] if code in measured else model(code)))
    if band not in measured:
        measured.update(free_running(folder, [band], detune_code))
    return band, measured[band] / 1e6
