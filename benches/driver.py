#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))

from santilo import driver, measure, ngspice  # noqa: E402
from santilo.decks import PERIOD, clock_sources, cpu_seconds, deck, write_control  # noqa: E402
from santilo.measure import UI, MeasurementError  # noqa: E402

LOADS = {"light": 60.0, "heavy": 40.0}  # either side of the line's 50 ohm, so the pad sits near mid supply

# The clock line's round trip is about 325 ps, so the launched step is read 150 ps after its quarter crossing.
STEP_BEFORE = 100e-12
STEP_AFTER = 150e-12
SETTLE = 5e-9  # edges before this are start-up
PERIODS = 3


# IMPEDANCE

def impedance_deck():
    """Driver and pad in both states, each under a light and a heavy load to the opposite rail."""
    body = ["* DRIVERS HELD HIGH AND LOW", "vdriver_vdd driver_vdd 0 {vdd}"]
    control = ["op"]
    for state, level, rail in (("up", "driver_vdd", "0"), ("down", "0", "driver_vdd")):
        for weight, load in LOADS.items():
            name = f"{state}_{weight}"
            body += [f"rin_{name} {level} in_{name} 1k",
                     f"xdriver_{name} in_{name} drive_{name} driver_vdd 0 sst_driver",
                     f"cdrive_{name} drive_{name} 0 8f",
                     f"xpad_{name} pad_{name} drive_{name} driver_vdd 0 pad_esd",
                     f"rload_{name} pad_{name} {rail} {load:g}"]
            control += [f"let pad_{name} = v(pad_{name})", f"print pad_{name}"]
    return deck("sst_driver output impedance", body, control)


def impedances(log, vdd):
    figures = ngspice.measures(log)
    result = {}
    for state, rail in (("up", vdd), ("down", 0.0)):
        pads = {}
        for weight in LOADS:
            name = f"pad_{state}_{weight}"
            if name not in figures:
                raise MeasurementError(f"the impedance run printed no {name}")
            pads[weight] = figures[name]
        # loads are tied to the rail opposite the driving one
        opposite = vdd - rail
        result[state] = driver.chord_impedance((LOADS["light"], pads["light"]), (LOADS["heavy"], pads["heavy"]),
                                               opposite)
    return result


# EDGES

def edge_deck():
    """The forwarded clock's transmit path with its own supplies: mux4 sending 1100 on the bench phases, the
    driver and its pad into the clock line, and the clock receiver's pad at the far end."""
    stop = SETTLE + PERIODS * PERIOD + 0.2e-9
    body = [*clock_sources(),
            "* CLOCK TRANSMITTER AND LINE",
            "vmux_vdd mux_vdd 0 {vdd}",
            "vdriver_vdd driver_vdd 0 {vdd}",
            "vreceiver_vdd receiver_vdd 0 {vdd}",
            "vreference reference_source 0 {vdd/2}",
            "rreference reference_source vref 50",
            "xmux mux_vdd mux_vdd 0 0 ck0 ck90 ck180 ck270 serial mux_vdd 0 mux4",
            "cserial serial 0 2f",
            "xdriver serial drive driver_vdd 0 sst_driver",
            "cdrive drive 0 8f",
            "xpad near drive driver_vdd 0 pad_esd",
            "xline near far 0 channel_clock",
            "xclock_rx far vref inject_p inject_n receiver_vdd 0 clock_rx"]
    vectors = ["v(serial)", "v(near)", "i(vdriver_vdd)"]
    control = ["save " + " ".join(vectors), f"tran 2p {stop:.4e} 0 10p", *write_control("edges.txt", vectors)]
    return deck("sst_driver edges into the clock line", body, control), vectors


def edges(table, vdd):
    times = table["time"]
    figures = {}
    for direction, sense in ((1, "rise"), (-1, "fall")):
        steps = driver.launched_steps(times, table["v(near)"], vdd, direction, STEP_BEFORE, STEP_AFTER, SETTLE)
        figures[f"edge_{sense}"] = driver.worst([step.transition for step in steps], f"{sense} edges")
        figures[f"delay_{sense}"] = float(numpy.mean(driver.delays(times, table["v(serial)"], vdd, direction, steps)))
    # Data at 1100 rises once in four bits, as a random stream does on average.
    charge = measure.charge(times, -table["i(vdriver_vdd)"], SETTLE, SETTLE + PERIODS * PERIOD)
    figures["energy"] = vdd * charge / (PERIODS * PERIOD / UI)
    return figures


# MAIN

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = ngspice.supply_vdd()

    log = ngspice.run(impedance_deck(), folder, "impedance", minutes=5)
    impedance = impedances(log, vdd)
    print(f"pullup_ohm = {impedance['up']:.2f}")
    print(f"pulldown_ohm = {impedance['down']:.2f}")

    text, vectors = edge_deck()
    ngspice.run(text, folder, "edges", minutes=10)
    table = ngspice.read_table(folder / "edges.txt", ["time", *vectors])
    figures = edges(table, vdd)
    print(f"edge_rise_ps = {figures['edge_rise'] * 1e12:.1f}")
    print(f"edge_fall_ps = {figures['edge_fall'] * 1e12:.1f}")
    print(f"edge_ps = {max(figures['edge_rise'], figures['edge_fall']) * 1e12:.1f}")
    print(f"delay_rise_ps = {figures['delay_rise'] * 1e12:.1f}")
    print(f"delay_fall_ps = {figures['delay_fall'] * 1e12:.1f}")
    print(f"delay_skew_ps = {abs(figures['delay_rise'] - figures['delay_fall']) * 1e12:.1f}")
    print(f"energy_pj_per_bit = {figures['energy'] * 1e12:.3f}")
    print(f"bench_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, MeasurementError, OSError) as error:
        print(f"driver bench stopped: {error}", file=sys.stderr)
        sys.exit(1)
