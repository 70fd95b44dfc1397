import sys
from pathlib import Path

import numpy

# STRIPLINE, PER METRE
LENGTH = 25e-3                                   # m
IMPEDANCE = 50.0                                 # ohm, lossless part
DELAY = 6.5e-9                                   # s/m, relative permittivity 3.8
INDUCTANCE = IMPEDANCE * DELAY                   # L, H/m
CAPACITANCE = DELAY / IMPEDANCE                  # C, F/m
# R0 is that of a 4 um by 3 um copper line, and Rs is fitted to the loss.
RESISTIVITY = 1.72e-8                            # ohm m, copper
WIDTH = 4e-6
THICKNESS = 3e-6
DC_RESISTANCE = RESISTIVITY / (WIDTH * THICKNESS)  # R0, ohm/m
LOSS_TANGENT = 0.01
COUPLING = 0.08                                  # kL = kC to each neighbour

# FIT TARGET
LOSS_DB = 4.0
LOSS_FREQUENCY = 800e6
PORT = 50.0

# LADDER
SEGMENTS = 6
# The lumped section holds a quarter of each segment's L and C and all of its coupling, so K = kL / 0.25.
# The share must exceed 2 kC to leave the victim a positive capacitance to ground.
LUMPED_SHARE = 0.25
SKIN_CORNERS = numpy.geomspace(80e6, 20e9, 4)    # Hz, parallel R-L cells
DIELECTRIC_CORNERS = numpy.geomspace(300e6, 10e9, 2)  # Hz, series R-C branches
FIT_FREQUENCIES = numpy.geomspace(20e6, 40e9, 240)

SPICE = Path(__file__).with_name("stripline.spice")


def series_impedance(frequency, skin):
    """R0 + Rs sqrt(f) (1 + j) + j w L, ohm/m."""
    root = numpy.sqrt(frequency)
    return DC_RESISTANCE + skin * root * (1 + 1j) + 2j * numpy.pi * frequency * INDUCTANCE


def shunt_admittance(frequency):
    """j w C (1 - j tan delta), S/m."""
    return 2j * numpy.pi * frequency * CAPACITANCE * (1 - 1j * LOSS_TANGENT)


# SKIN AND DIELECTRIC BRANCHES
def skin_cells(skin):
    """Parallel R-L cells in series whose sum follows Rs sqrt(f) (1 + j), weighted by the whole resistance."""
    ratio = FIT_FREQUENCIES[:, None] / SKIN_CORNERS[None, :]
    basis = numpy.vstack([ratio**2 / (1 + ratio**2), ratio / (1 + ratio**2)])
    root = numpy.sqrt(FIT_FREQUENCIES)
    target = numpy.concatenate([root, root]) * skin
    weight = 1 / numpy.concatenate([DC_RESISTANCE + skin * root] * 2)
    resistances = numpy.linalg.lstsq(basis * weight[:, None], target * weight, rcond=None)[0]
    if numpy.any(resistances <= 0):
        raise ValueError("skin fit gave a cell without positive resistance, so SKIN_CORNERS must move")
    return resistances, resistances / (2 * numpy.pi * SKIN_CORNERS)


def dielectric_branches():
    """Series R-C branches whose conductance follows w C tan delta, in ohm m and F/m."""
    ratio = FIT_FREQUENCIES[:, None] / DIELECTRIC_CORNERS[None, :]
    basis = ratio**2 / (1 + ratio**2)
    target = 2 * numpy.pi * FIT_FREQUENCIES * CAPACITANCE * LOSS_TANGENT
    conductances = numpy.linalg.lstsq(basis / target[:, None], numpy.ones_like(target), rcond=None)[0]
    if numpy.any(conductances <= 0):
        raise ValueError("dielectric fit gave a branch without positive conductance, so DIELECTRIC_CORNERS must move")
    return 1 / conductances, conductances / (2 * numpy.pi * DIELECTRIC_CORNERS)


# ONE SEGMENT OF THE LADDER
def segment_values(skin):
    """Element values of one segment: T line, series branch and shunt branch."""
    piece = LENGTH / SEGMENTS
    cell_resistances, cell_inductances = skin_cells(skin)
    branch_resistances, branch_capacitances = dielectric_branches()
    return {
        "delay": (1 - LUMPED_SHARE) * DELAY * piece,            # T line between two lumped sections
        "resistance": DC_RESISTANCE * piece,
        "cell_resistances": cell_resistances * piece,
        "cell_inductances": cell_inductances * piece,
        "inductance": LUMPED_SHARE * INDUCTANCE * piece,
        "capacitance": LUMPED_SHARE * CAPACITANCE * piece,
        "mutual": COUPLING * INDUCTANCE * piece,
        "coupling_capacitance": COUPLING * CAPACITANCE * piece,
        "branch_resistances": branch_resistances / piece,
        "branch_capacitances": branch_capacitances * piece,
    }


def ladder_abcd(frequency, skin):
    """Chain matrix of the uncoupled ladder exactly as written to SPICE."""
    values = segment_values(skin)
    omega = 2 * numpy.pi * numpy.asarray(frequency, dtype=float)
    series = values["resistance"] + 1j * omega * values["inductance"]
    for resistance, inductance in zip(values["cell_resistances"], values["cell_inductances"]):
        series = series + resistance * 1j * omega * inductance / (resistance + 1j * omega * inductance)
    shunt = 1j * omega * values["capacitance"]
    for resistance, capacitance in zip(values["branch_resistances"], values["branch_capacitances"]):
        shunt = shunt + 1j * omega * capacitance / (1 + 1j * omega * resistance * capacitance)
    lumped = numpy.array([[1 + series * shunt, series], [shunt, numpy.ones_like(shunt)]])

    def line(delay):
        angle = omega * delay
        return numpy.array([[numpy.cos(angle), 1j * IMPEDANCE * numpy.sin(angle)],
                            [1j * numpy.sin(angle) / IMPEDANCE, numpy.cos(angle)]])

    def cascade(first, second):
        return numpy.einsum("ij...,jk...->ik...", first, second)

    chain = cascade(line(values["delay"] / 2), lumped)
    for _ in range(SEGMENTS - 1):
        chain = cascade(cascade(chain, line(values["delay"])), lumped)
    return cascade(chain, line(values["delay"] / 2))


def transmission(frequency, skin):
    """S21 between PORT-ohm ports."""
    (a, b), (c, d) = ladder_abcd(frequency, skin)
    return 2 / (a + b / PORT + c * PORT + d)


# FIT
def fit_skin():
    """Rs, ohm/(m sqrt(Hz)), that gives LOSS_DB at LOSS_FREQUENCY, by bisection since the loss rises with Rs."""
    low, high = 0.0, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        loss = -20 * numpy.log10(abs(transmission(LOSS_FREQUENCY, middle)))
        low, high = (middle, high) if loss < LOSS_DB else (low, middle)
    return (low + high) / 2


# SPICE
def number(value):
    return f"{value:.6g}"


def t_line(name, start, end, delay):
    # rel=10 thins the T lines' breakpoints. With the default rel=1 a 500 ns run of the three lines had not
    # finished after 14 minutes.
    return f"T{name} {start} vss {end} vss Z0={number(IMPEDANCE)} TD={number(delay)} rel=10"


def line_section(name, start, index, values, inductor):
    """T line, R0, skin cells and lumped inductor of one segment, then its dielectric branches."""
    end = f"{name}{index}"
    delay = values["delay"] / 2 if index == 1 else values["delay"]
    cards = [t_line(f"{name}{index}", start, f"{end}_t", delay), f"R{end} {end}_t {end}_s0 {number(values['resistance'])}"]
    node = f"{end}_s0"
    for cell, (resistance, inductance) in enumerate(zip(values["cell_resistances"], values["cell_inductances"]), 1):
        following = f"{end}_s{cell}"
        cards.append(f"R{end}s{cell} {node} {following} {number(resistance)}")
        cards.append(f"L{end}s{cell} {node} {following} {number(inductance)}")
        node = following
    cards.append(f"{inductor} {node} {end} {number(values['inductance'])}")
    for branch, (resistance, capacitance) in enumerate(zip(values["branch_resistances"], values["branch_capacitances"]), 1):
        cards.append(f"R{end}d{branch} {end} {end}_d{branch} {number(resistance)}")
        cards.append(f"C{end}d{branch} {end}_d{branch} vss {number(capacitance)}")
    return cards


# Half a T line opens and closes each line, so every lumped section sits in the middle of its segment and
# both ends of the channel look alike.
def line_start(name, index, near):
    return near if index == 1 else f"{name}{index - 1}"


def line_end(name, far, values):
    return t_line(f"{name}{SEGMENTS + 1}", f"{name}{SEGMENTS}", far, values["delay"] / 2)


def coupled_subcircuit(values):
    cards = [".subckt channel_coupled a_near victim_near b_near a_far victim_far b_far vss"]
    ground = {"a": values["capacitance"] - values["coupling_capacitance"],
              "v": values["capacitance"] - 2 * values["coupling_capacitance"],
              "b": values["capacitance"] - values["coupling_capacitance"]}
    ports = {"a": ("a_near", "a_far"), "v": ("victim_near", "victim_far"), "b": ("b_near", "b_far")}
    factor = values["mutual"] / values["inductance"]
    for index in range(1, SEGMENTS + 1):
        cards.append(f"* SEGMENT {index}")
        for name in ("a", "v", "b"):
            cards += line_section(name, line_start(name, index, ports[name][0]), index, values, f"L{name}{index}")
            cards.append(f"C{name}{index} {name}{index} vss {number(ground[name])}")
        cards.append(f"Cav{index} a{index} v{index} {number(values['coupling_capacitance'])}")
        cards.append(f"Cvb{index} v{index} b{index} {number(values['coupling_capacitance'])}")
        cards.append(f"Kav{index} La{index} Lv{index} {number(factor)}")
        cards.append(f"Kvb{index} Lv{index} Lb{index} {number(factor)}")
    cards.append("* FAR ENDS")
    cards += [line_end(name, ports[name][1], values) for name in ("a", "v", "b")]
    cards.append(".ends channel_coupled")
    return cards


def clock_subcircuit(values):
    cards = [".subckt channel_clock near far vss"]
    for index in range(1, SEGMENTS + 1):
        cards.append(f"* SEGMENT {index}")
        cards += line_section("c", line_start("c", index, "near"), index, values, f"Lc{index}")
        cards.append(f"Cc{index} c{index} vss {number(values['capacitance'])}")
    cards += ["* FAR END", line_end("c", "far", values), ".ends channel_clock"]
    return cards


def write_spice(path=SPICE, skin=None):
    skin = fit_skin() if skin is None else skin
    values = segment_values(skin)
    loss = -20 * numpy.log10(abs(transmission(LOSS_FREQUENCY, skin)))
    lines = ["* Generated by channel/stripline.py and must not be edited by hand.",
             f"* {LENGTH * 1e3:g} mm stripline, {SEGMENTS} segments a line: R0 = {number(DC_RESISTANCE)} ohm/m, "
             f"Rs = {number(skin)} ohm/(m sqrt(Hz)), L = {number(INDUCTANCE)} H/m, C = {number(CAPACITANCE)} F/m, "
             f"tan delta = {LOSS_TANGENT}, kL = kC = {COUPLING}",
             f"* Ladder loss {loss:.3f} dB at {LOSS_FREQUENCY / 1e6:.0f} MHz between {PORT:.0f} ohm ports",
             ""]
    lines += coupled_subcircuit(values) + [""] + clock_subcircuit(values)
    Path(path).write_text("\n".join(lines) + "\n")
    return skin, loss


if __name__ == "__main__":
    skin, loss = write_spice(sys.argv[1] if len(sys.argv) > 1 else SPICE)
    print(f"Rs = {skin:.6g} ohm/(m sqrt(Hz)), R0 = {DC_RESISTANCE:.6g} ohm/m, loss {loss:.3f} dB at {LOSS_FREQUENCY / 1e6:.0f} MHz")
