#!/usr/bin/env python3

import math
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from santilo import ngspice, ring  # noqa: E402

DETUNE_CODES = (0, 32, 63)
CENTRE_OFFSETS_HZ = (-10e6, 10e6)
LATCHED_LOW_V = 0.4
STARTUP_MIN_SWING_V = 0.2
LOCK_STOP_S = 45e-9
STARTUP_STOP_S = 40e-9
WINDOW_S = 15e-9


def table(folder, name, vectors):
    return ngspice.read_table(Path(folder) / f"{name}.txt", ["time"] + list(vectors))


def startup(folder, vdd):
    """Rings held at the two equal-halves latched states by .ic, injection off, band codes 0 and 127; then rings
    left at their DC operating point with no kick, injection off and on, as at power-up."""
    decks = []
    for band in (0, 127):
        for sense, first in (("a", LATCHED_LOW_V), ("b", vdd)):
            second = vdd if first == LATCHED_LOW_V else LATCHED_LOW_V
            levels = [first, second, first, second]
            initial = {f"ring{stage}_{half}": levels[stage] for stage in range(4) for half in ("p", "n")}
            name = f"ring_startup{band}{sense}"
            decks.append((name, ring.free_running_deck(name, band, 32, STARTUP_STOP_S, initial)))
    for band in (0, 127):
        for enable in (False, True):
            name = f"ring_powerup{band}{'on' if enable else 'off'}"
            vectors = {"ring3": f"v(xring_{name}.ring3_p)-v(xring_{name}.ring3_n)"}
            title = f"ring from its operating point at band {band}, injection {'on' if enable else 'off'}"
            decks.append((name, ring.deck(title, ring.instance(name, band, 32, enable), STARTUP_STOP_S, vectors,
                                          f"{name}.txt")))
    ring.run_all(folder, decks)
    swings, frequencies = {}, {}
    for name, _ in decks:
        data = table(folder, name, ["ring3"])
        swings[name] = float(numpy.ptp(data["ring3"][data["time"] >= STARTUP_STOP_S - 10e-9]))
        if name.startswith("ring_startup") and name.endswith("a") and swings[name] > STARTUP_MIN_SWING_V:
            frequencies[int(name[len("ring_startup"):-1])] = ring.frequency_from(folder, name, 25e-9)
    latched = min(swing for name, swing in swings.items() if name.startswith("ring_startup"))
    powerup = min(swing for name, swing in swings.items() if name.startswith("ring_powerup"))
    return latched, powerup, frequencies


def locked_deck(name, band, code, clock_hz, ratio=""):
    block = ring.instance(name, band, code, True, clock_hz, {"ring0_p": 1.4, "ring0_n": 1.0})
    vectors = {"inject": f"v(inject_p_{name})-v(inject_n_{name})", "supply": f"-i(vdd_{name})"}
    vectors.update({f"ck{phase}": f"v(ck{phase}_{name})" for phase in (0, 90, 180, 270)})
    if ratio:
        stage = f"@m.xring_{name}.xstage0"
        ratio = (f"let {ratio} = {stage}.xmtail_inject.msky130_fd_pr__nfet_01v8[id]"
                 f" / {stage}.xmtail.msky130_fd_pr__nfet_01v8[id]\nprint {ratio}")
    return ring.deck(f"ring locked at band {band}, detune {code}, {clock_hz / 1e6:g} MHz", block, LOCK_STOP_S,
                     vectors, f"{name}.txt", ratio)


def locked_table(folder, name):
    return table(folder, name, ["inject", "supply", "ck0", "ck90", "ck180", "ck270"])


def edges(data, phase):
    signal = data[f"ck{phase}"]
    return ring.crossings(data["time"], signal, 0.5 * (float(numpy.max(signal)) + float(numpy.min(signal))))


def phase_of(data, clock_hz, start, name):
    reference = ring.crossings(data["time"], data["inject"])
    if not ring.locked(reference, edges(data, 0), start):
        raise ngspice.SimulationError(f"{name} is not locked to {clock_hz / 1e6:g} MHz")
    return 2 * math.pi * clock_hz * float(numpy.mean(ring.lags(reference, edges(data, 0), start)))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ngspice.SimulationError("SIGNOFF_DIR is not set")
    vdd = ngspice.supply_vdd()
    figures = {}

    # START-UP
    latched, powerup, known = startup(folder, vdd)
    figures["startup_worst_swing_v"] = latched
    figures["powerup_worst_swing_v"] = powerup
    figures["startup_oscillates"] = int(min(latched, powerup) > STARTUP_MIN_SWING_V)

    # BAND TRIM
    band, free_mhz = ring.search_band(folder, 32, known)
    figures["band_code"] = band
    figures["free_running_mhz"] = free_mhz

    # LOCKED SPACING AND INJECTION RATIO
    names = {code: f"ring_locked{code}" for code in DETUNE_CODES}
    logs = ring.run_all(folder, [(name, locked_deck(name, band, code, ring.CLOCK_HZ, f"injection_ratio_code{code}"))
                                 for code, name in names.items()])
    start = LOCK_STOP_S - WINDOW_S
    clock_period = 1 / ring.CLOCK_HZ
    phases = {}
    for code, name in names.items():
        figures[f"injection_ratio_code{code}"] = ngspice.measures(logs[name])[f"injection_ratio_code{code}"]
        data = locked_table(folder, name)
        reference = ring.crossings(data["time"], data["inject"])
        figures[f"locked_code{code}"] = int(ring.locked(reference, edges(data, 0), start))
        if not figures[f"locked_code{code}"]:
            continue
        phases[code] = phase_of(data, ring.CLOCK_HZ, start, name)
        spacing = ring.spacings(*(edges(data, phase) for phase in (0, 90, 180, 270)), start)
        for label, value in zip(("ck0_ck90", "ck90_ck180", "ck180_ck270", "ck270_ck0"), spacing):
            figures[f"spacing_{label}_code{code}_ps"] = value * 1e12
        figures[f"spacing_error_code{code}_ps"] = ring.spacing_error(spacing, clock_period) * 1e12
        figures[f"locked_phase_code{code}_deg"] = math.degrees(phases[code])
        if code == 32:
            figures["inject_to_ck0_code32_ps"] = phases[code] / (2 * math.pi * ring.CLOCK_HZ) * 1e12
            figures["supply_code32_ma"] = float(numpy.mean(data["supply"][data["time"] >= start])) * 1e3

    # INJECTION OFF AGAINST LOCK CENTRE
    frequencies = [ring.CLOCK_HZ + offset for offset in CENTRE_OFFSETS_HZ]
    centre_names = {frequency: f"ring_centre{frequency / 1e6:.0f}" for frequency in frequencies}
    decks = [(name, locked_deck(name, band, 32, frequency)) for frequency, name in centre_names.items()]
    decks.append(("ring_off", ring.free_running_deck("ring_off", band, 32, 30e-9)))
    ring.run_all(folder, decks)
    fitted = [phase_of(locked_table(folder, name), frequency, start, name) for frequency, name in centre_names.items()]
    if 32 not in phases:
        raise ngspice.SimulationError("the mid code is not locked at 400 MHz")
    centre_hz, lock_range_hz, _ = ring.adler_fit(frequencies + [ring.CLOCK_HZ], fitted + [phases[32]])
    off_hz = ring.frequency_from(folder, "ring_off", 15e-9)
    figures["inject_off_mhz"] = off_hz / 1e6
    figures["locked_centre_mhz"] = centre_hz / 1e6
    figures["inject_off_error_pct"] = abs(off_hz - centre_hz) / centre_hz * 100
    figures["lock_range_mhz"] = lock_range_hz / 1e6

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, OSError, KeyError, StopIteration) as error:
        print(f"ring_run: {error}", file=sys.stderr)
        sys.exit(1)
