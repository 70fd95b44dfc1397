"""Sources, the forwarded-clock path and deck assembly shared by the transistor benches."""

import re
import resource
from pathlib import Path

from santilo import ngspice
from santilo.measure import UI, MeasurementError

ROOT = Path(__file__).resolve().parent.parent

PERIOD = 4 * UI  # forwarded clock, 400 MHz
WORD = 8 * UI  # clk200 and rx_clk200
EDGE = 60e-12
START = 2.5e-9  # first ck0 and clk200 rise, 50 % point
IBIAS = 20e-6
IBIAS_SHUNT = 1e6  # the bias source's output resistance, in every deck that trims or runs a ring

BUS_LANES = 16
BUS_SECTIONS = 5
BUS_RESISTANCE = 50.0  # 1 mm of bus, each line

SPICE_FILES = ["channel/stripline.spice", "spice/tx_lane.spice", "spice/rx_lane.spice", "spice/ring.spice",
               "spice/lane.spice"]

# Trapezoidal integration rings point to point on the channel's skin-effect ladder and closes the eye falsely.
# Device bypass stays off: with it, gmin stepping at ff accepted an operating point that broke Kirchhoff's
# current law, with ibias at vdd, and the ring stalled for 100 ns after it.
OPTIONS = ".options klu method=gear reltol=3e-3"


# SOURCES

def pwl(changes, initial, edge=EDGE):
    """PWL text for a 0/vdd signal from (time, level) changes, each edge centred on its time."""
    points = [f"0 {{{initial}*vdd}}"]
    level = initial
    for time, new in changes:
        if new == level:
            continue
        points.append(f"{time - edge / 2:.6e} {{{level}*vdd}} {time + edge / 2:.6e} {{{new}*vdd}}")
        level = new
    lines = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def serial_pwl(bits, start, ui=UI, edge=EDGE):
    return pwl([(start + index * ui, bit) for index, bit in enumerate(bits)], bits[0], edge)


def clock_sources():
    """Quarter phases and clk200 through 50 ohm with 60 ps edges, 50 % duty."""
    lines = ["* TRANSMIT CLOCKS"]
    for index, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        delay = START + index * UI - EDGE / 2
        lines.append(f"v{name} {name}_source 0 pulse(0 {{vdd}} {delay:.6e} {EDGE:.3e} {EDGE:.3e} "
                     f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})")
        lines.append(f"r{name} {name}_source {name} 50")
    lines.append(f"vclk200 clk200_source 0 pulse(0 {{vdd}} {START - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} "
                 f"{WORD / 2 - EDGE:.6e} {WORD:.6e})")
    lines.append("rclk200 clk200_source clk200 50")
    return lines


def static_pins(values, prefix):
    """Static control pins through 1 kohm from the bench's own high rail or vss."""
    return [f"r{prefix}{name} {name} {'control_high' if value else '0'} 1k" for name, value in values.items()]


def code_pins(band, code):
    values = {f"band{bit}": band >> bit & 1 for bit in range(7)}
    values.update({f"code{bit}": code >> bit & 1 for bit in range(6)})
    return values


def bias_sources(vref_node="vref"):
    return ["* BIAS AND REFERENCE",
            "vcontrol control_high 0 {vdd}",
            "vreference reference_source 0 {vdd/2}",
            f"rreference reference_source {vref_node} 50",
            f"ibias ibias 0 {IBIAS:.3e}",
            f"rbias ibias 0 {IBIAS_SHUNT:g}"]


def pad_esd(name, node, supply):
    return f"x{name} {node} {name}_core {supply} 0 pad_esd"


# CLOCK PATH

def clock_lane(supply, inject_capacitance):
    """Forwarded clock through its channel into clock_rx, whose bus is loaded as by 16 lanes and 1 mm of wire."""
    lines = ["* CLOCK LANE",
             f"v{supply} {supply} 0 {{vdd}}",
             f"xclock_tx ck0 ck90 ck180 ck270 clock_near {supply} 0 clock_tx",
             "xclock_channel clock_near clock_far 0 channel_clock",
             f"xclock_rx clock_far vref bus_p0 bus_n0 {supply} 0 clock_rx",
             "* INJECTION BUS",
             "* The bus wire's capacitance sits inside clock_rx, so the sections carry only its resistance",
             "* and the inputs of the other 15 lanes."]
    others = BUS_LANES - 1
    for line in ("p", "n"):
        for section in range(BUS_SECTIONS):
            node = f"bus_{line}{section + 1}"
            lines.append(f"rbus_{line}{section} bus_{line}{section} {node} {BUS_RESISTANCE / BUS_SECTIONS:.4g}")
            lanes = others // BUS_SECTIONS + (1 if section < others % BUS_SECTIONS else 0)
            lines.append(f"cinject_{line}{section} {node} 0 {lanes * inject_capacitance:.4e}")
    return lines


def bus_end(line):
    return f"bus_{line}{BUS_SECTIONS}"


# DECKS

def deck(title, body, control):
    includes = [str(ngspice.header()), str(ngspice.netlist())] + [str(ROOT / name) for name in SPICE_FILES]
    for path in includes:
        if not Path(path).is_file():
            raise ngspice.SimulationError(f"{path} is missing")
    return "\n".join([title] + [f".include {path}" for path in includes] + body +
                     [OPTIONS, ".control", *control, ".endc", ".end", ""])


def write_control(table, vectors):
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {table} " + " ".join(vectors)]


def inner_net(subckt, child, port):
    """Net of a child's port inside a subcircuit of spice/rx_lane.spice, so inner nodes can be probed."""
    text = (ROOT / "spice/rx_lane.spice").read_text()
    text = re.sub(r"\n\+", " ", text)
    inside = False
    for line in text.split("\n"):
        words = line.split("*", 1)[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == subckt
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0].lower().startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if nodes[-1].lower() == child:
                return nodes[port].lower()
    raise ngspice.SimulationError(f"spice/rx_lane.spice has no {child} inside {subckt}")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ring_input_capacitance(folder, band, code, bench, name="inject_capacitance"):
    """Capacitance of one lane's inject_p input at the bus common mode, 400 MHz, injection enabled."""
    pins = code_pins(band, code) | {"inject_enable": 1}
    body = [*bias_sources(), *static_pins(pins, "pin_"),
            "vsupply vdd 0 {vdd}",
            "vinject_p inject_p 0 dc {vdd/2} ac 1",
            "vinject_n inject_n 0 dc {vdd/2}",
            "xring inject_p inject_n inject_enable ibias band0 band1 band2 band3 band4 band5 band6 "
            "code0 code1 code2 code3 code4 code5 ck0 ck90 ck180 ck270 vdd 0 ring"]
    control = ["ac lin 1 400meg 400meg", "let inject_capacitance = -imag(i(vinject_p))/(2*pi*400e6)",
               "print inject_capacitance"]
    log = ngspice.run(deck(f"{bench} ring input capacitance", body, control), folder, name)
    value = ngspice.measures(log).get("inject_capacitance")
    if value is None or not 0 < value < 1e-12:
        raise MeasurementError(f"ring input capacitance {value} is not plausible")
    return value
