#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))

from santilo import ngspice, phases, ring, sensitivity  # noqa: E402
from santilo.benches import bench_module  # noqa: E402
from santilo.decks import (PERIOD, bias_sources, clock_lane, clock_sources, code_pins, cpu_seconds, deck,  # noqa: E402
                           pwl, static_pins, write_control)
from santilo.measure import MeasurementError  # noqa: E402

bench = bench_module("phases")

NOMINAL = ROOT / "build/phases-sensitivity/nominal"  # the phases bench at the corner, unless PHASES_NOMINAL names one

# Every run holds each code for the same count of periods, so that what is left of the settling cancels in the
# differences to the baseline.
START_PERIODS = 40  # start-up at the mid code
CODE_PERIODS = 48  # each end code
TRANSIT_PERIODS = 16
TRANSIT_STRIDE = 8
# The spacings scatter by about 0.5 ps from period to period with the time step, so each code is averaged over
# its last 16 periods, which start at least 50 ns after the code step.
WINDOW_PERIODS = 16
FREE_STOP = 20e-9  # ring alone at the fixed band, mid code, injection off
FREE_SETTLE = 5e-9
LOAD_GATE_SHIFT = 5e-3  # both stage-0 loads together, standing in for their gate net

# Receiver alone: the clock path with the sixteenth ring as a capacitor, as the other fifteen are
RECEIVER_STOP = 30e-9
RECEIVER_START = 15e-9

INSTANCES = {"xring.xstage0": "summing_stage", "xring.xstage1": "delay_stage", "xring.xstage2": "delay_stage",
             "xring.xstage3": "delay_stage", "xring.xbuffer0": "phase_buffer", "xring.xbuffer90": "phase_buffer",
             "xring.xbias": "ring_bias", "xslicer_ck0": "slicer", "xclock_rx.xreceiver": "clock_receiver"}

REPLICA = ["xmreplica_diode", "xmreplica_load", "xmreplica_tail", "xmswing_source", "xmswing_diode", "xmswing_sink",
           "xmreference", "xmreference_cross", "xmamp_tail", "xmamp_in1", "xmamp_in2", "xmamp_load1", "xmamp_load2"]
ENABLE = ["xmenable_p", "xmenable_n", "xmpass_pn", "xmpass_pp", "xmpass_nn", "xmpass_np", "xmpark_pn", "xmpark_pp",
          "xmpark_nn", "xmpark_np"]
SLICER_CLOCK = ["xmtail", "xmrl", "xmrr", "xmrxl", "xmrxr"]
RECEIVER_CHECK = "xmia1"


# GROUPS
# kind: "device" moves one device by its sigma (partner: its mirror twin, judged by symmetry); "together" moves
# several at once and counts them as one term; "net" adds devices that act only through one bias net, scaled by
# that net's operating-point change; "receiver" scales every receiver device by its duty change at the bus.

def _groups():
    groups = {"baseline": {"kind": "baseline"}}
    for stage in (1, 2, 3):
        instance = f"xring.xstage{stage}"
        groups[f"stage{stage}_pair"] = {"kind": "device", "instance": instance, "device": "xm1", "partner": "xm2"}
        groups[f"stage{stage}_loads"] = {"kind": "device", "instance": instance, "device": "xmload1",
                                         "partner": "xmload2"}
        groups[f"stage{stage}_cross"] = {"kind": "device", "instance": instance, "device": "xmcross1",
                                         "partner": "xmcross2"}
        groups[f"stage{stage}_tail"] = {"kind": "net", "instance": instance, "device": "xmtail", "net": f"{instance}.reference",
                                        "scaled": ["xmdiode", "xmref"], "gain": "gate"}
    stage0 = "xring.xstage0"
    for name, device, partner in (("pair", "xm1", "xm2"), ("inject", "xminject1", "xminject2"),
                                  ("load", "xmload1", "xmload2"), ("diode_load", "xmdiode_load1", "xmdiode_load2"),
                                  ("pull", "xmpull1", "xmpull2"), ("ring_tail", "xmtail", None),
                                  ("inject_tail", "xmtail_inject", None)):
        groups[f"stage0_{name}"] = {"kind": "device", "instance": stage0, "device": device, "partner": partner}
    groups["stage0_detune"] = {"kind": "net", "instance": stage0, "device": "xmdiode", "net": "xring.detune",
                               "scaled": ["xmbase"], "gain": "op"}
    groups["stage0_replica"] = {"kind": "net", "instance": stage0, "device": None, "net": f"{stage0}.load_gate",
                                "moved": [("xmload1", LOAD_GATE_SHIFT), ("xmload2", LOAD_GATE_SHIFT)],
                                "scaled": REPLICA, "gain": "gate"}
    groups["stage0_enable"] = {"kind": "together", "instance": stage0, "devices": ENABLE}
    buffer = "xring.xbuffer0"
    for name, device in (("pair_p", "xmin_p"), ("pair_n", "xmin_n"), ("mirror", "xmmirror"), ("load", "xmload"),
                         ("inverter1_p", "xmp1"), ("inverter1_n", "xmn1"), ("inverter2_p", "xmp2"),
                         ("inverter2_n", "xmn2"), ("inverter3_p", "xmp3"), ("inverter3_n", "xmn3")):
        groups[f"buffer_{name}"] = {"kind": "device", "instance": buffer, "device": device, "twins": True}
    groups["buffer_tail"] = {"kind": "net", "instance": buffer, "device": "xmtail", "net": f"{buffer}.reference",
                             "scaled": ["xmbias_p", "xmbias_n"], "gain": "gate", "twins": True}
    groups["slicer"] = {"kind": "together", "instance": "xslicer_ck0", "devices": SLICER_CLOCK, "twins": True}
    groups["receiver"] = {"kind": "receiver", "instance": "xclock_rx.xreceiver"}
    groups["bias_trim"] = {"kind": "bias", "instance": "xring.xbias", "device": "xmtrim_mirror"}
    groups["bias_dac"] = {"kind": "device", "instance": "xring.xbias", "device": "xmdac_mirror", "partner": None}
    # Checks of the symmetries and of the scaling, each against a group above
    groups["check_stage2_partner"] = {"kind": "device", "instance": "xring.xstage2", "device": "xm2",
                                      "partner": None}
    groups["check_stage2_ref"] = {"kind": "device", "instance": "xring.xstage2", "device": "xmref", "partner": None}
    groups["check_buffer90_pair_p"] = {"kind": "device", "instance": "xring.xbuffer90", "device": "xmin_p",
                                       "partner": None}
    groups["check_receiver"] = {"kind": "receiver", "instance": "xclock_rx.xreceiver", "device": RECEIVER_CHECK}
    groups["check_stage2_diode"] = {"kind": "device", "instance": "xring.xstage2", "device": "xmdiode",
                                    "partner": None}
    groups["check_replica_diode"] = {"kind": "device", "instance": stage0, "device": "xmreplica_diode",
                                     "partner": None}
    return groups


GROUPS = _groups()


# DEVICES AND SHIFTS

def vector(instance, device, model):
    return f"@m.{instance}.{device}.m{model}[delvto]"


def device_sigma(devices, instance, device, factor):
    cell = INSTANCES[instance]
    if device not in devices.get(cell, {}):
        raise MeasurementError(f"{cell} has no device {device}")
    model, width, length, mult = devices[cell][device]
    return model, sensitivity.sigma(model, width, length, mult, factor)


def mismatch_factor(header):
    found = re.findall(r"(?im)^\s*\.param\s+mismatch_factor\s*=\s*(\S+)\s*$", header)
    if len(found) != 1:
        raise MeasurementError(f"the header sets mismatch_factor {len(found)} times")
    return float(found[0])


# NOMINAL RUN

def nominal(corner):
    path = Path(os.environ.get("PHASES_NOMINAL", NOMINAL)) / "spec" / "phases" / corner / "command.log"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing; run the nominal phases bench first")
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)\s*$", path.read_text()))
    try:
        return {"band": int(values["band_code"]), "capacitance": float(values["inject_capacitance_ff"]) * 1e-15,
                "codes": [bench.MID_CODE, int(values["deskew_early_code"]), int(values["deskew_late_code"])]}
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{path} lacks the band, capacitance or end codes ({error})") from None


# LANE TRANSIENT

def schedule(codes):
    """(code, start, stop, measured) of each code held: the mid code from start-up, then the others in order. The
    early end is entered through a code halfway there, held TRANSIT_PERIODS and not measured: at tt a jump from 32
    straight to 47 (-0.51 UI) pulled the ring out of lock for good, where the phases bench steps 32, 40, 47."""
    times, start = [], 0.0
    for index, code in enumerate(codes):
        if index == 1 and abs(code - codes[0]) > TRANSIT_STRIDE:
            stop = start + TRANSIT_PERIODS * PERIOD
            times.append(((code + codes[0]) // 2, start, stop, False))
            start = stop
        stop = start + (START_PERIODS if index == 0 else CODE_PERIODS) * PERIOD
        times.append((code, start, stop, True))
        start = stop
    return times


def stepped_body(band, capacitance, held):
    """The phases bench's lane deck with its code pins stepped at the scheduled times."""
    body = bench.lane_body(band, capacitance)
    stepped = []
    for line in body:
        match = re.match(r"vcode(\d) (code\d_source) 0 dc ", line)
        if match:
            bit = int(match.group(1))
            changes = [(start, code >> bit & 1) for code, start, _, _ in held[1:]]
            line = f"vcode{bit} {match.group(2)} 0 {pwl(changes, held[0][0] >> bit & 1)}"
        stepped.append(line)
    if sum(line.startswith("vcode") for line in stepped) != 6:
        raise MeasurementError("the lane deck's code sources were not found")
    return stepped


def lane_run(folder, band, capacitance, held, alters, vdd):
    vectors = [f"v({node})" for node in bench.BUS + tuple(bench.PHASE_PINS)]
    control = ["set num_threads=1", *alters, "save " + " ".join(vectors),
               f"tran 5p {held[-1][2]:.6e} 0 {bench.MAXIMUM_STEP * 1e12:.0f}p",
               *write_control("lane.txt", vectors), *ngspice.STATISTICS]
    ngspice.run(deck("phases sensitivity, codes held a fixed count of periods",
                     stepped_body(band, capacitance, held), control), folder, "lane")
    table = ngspice.read_table(Path(folder) / "lane.txt", ["time", *vectors])
    times = table["time"]
    bus = table[vectors[0]] - table[vectors[1]]
    results = {}
    for code, _, stop, measured in held:
        if not measured:
            continue
        start = stop - WINDOW_PERIODS * PERIOD
        edges = [phases.rising_edges(times, table[f"v({pin})"], vdd / 2, start, stop) for pin in bench.PHASE_PINS]
        if not phases.locked(phases.rising_edges(times, bus, 0.0, start, stop), edges[0], PERIOD):
            raise MeasurementError(f"code {code} is not locked at the end of its {CODE_PERIODS} periods")
        count = min(len(values) for values in edges)
        periods = numpy.array([phases.paired_spacings([values[index:index + 1] for values in edges], PERIOD)
                               for index in range(count)])
        half = count // 2
        results[code] = {"spacings": phases.spacings(edges, PERIOD),
                         "drift": float(numpy.max(numpy.abs(periods[half:].mean(0) - periods[:half].mean(0)))),
                         "noise": float(numpy.max(periods.std(0, ddof=1)) / numpy.sqrt(count)),
                         "duty": phases.duty(times, bus, start, stop)}
    return results


# RING ALONE

def free_running(folder, band, alters):
    """Free-running frequency (Hz) at band and the mid code, injection off, with the group's devices moved."""
    name = "free"
    text = ring.free_running_deck(name, band, bench.MID_CODE, FREE_STOP)
    moved = [line.replace("@m.xring.", f"@m.xring_{name}.") for line in alters]
    if moved and "@m.xring_" not in "".join(moved):
        raise MeasurementError("the moved devices are outside the ring, which runs alone here")
    text = text.replace("set num_threads=1", "\n".join(["set num_threads=1", *moved]), 1)
    ngspice.run(text, folder, name)
    return ring.frequency_from(folder, name, FREE_SETTLE)


# OPERATING POINTS OF THE RING ALONE

def op_changes(folder, band, codes, net, shifts):
    """Change of a bias net (V) at each code for each (name, vector, shift) moved alone from nominal. The
    ring-alone deck names its ring as the lane deck does, so the nets and devices keep their names."""
    node = f"v({net})"
    found = {}
    for code in codes:
        pins = code_pins(band, code) | {"inject_enable": 1}
        body = [*bias_sources(), *static_pins(pins, "pin_"), "vsupply vdd 0 {vdd}",
                "vinject_p inject_p 0 dc {vdd/2}", "vinject_n inject_n 0 dc {vdd/2}",
                "xring inject_p inject_n inject_enable ibias band0 band1 band2 band3 band4 band5 band6 "
                "code0 code1 code2 code3 code4 code5 ck0 ck90 ck180 ck270 vdd 0 ring"]
        # Each operating point is a plot of its own, so every net is printed whole and differenced here.
        control = ["op", f"let net_nominal = {node}", "print net_nominal"]
        for index, (_, path, shift) in enumerate(shifts):
            control += [f"alter {path} = {shift:.6e}", "op", f"let net_{index} = {node}", f"print net_{index}",
                        f"alter {path} = 0"]
        log = ngspice.run(deck("phases sensitivity, bias net at the operating point", body, control), folder,
                          f"op_{net.replace('.', '_')}_code{code}")
        values = ngspice.measures(log)
        try:
            found[code] = {name: values[f"net_{index}"] - values["net_nominal"]
                           for index, (name, _, _) in enumerate(shifts)}
        except KeyError as error:
            raise MeasurementError(f"the operating points at code {code} gave no {error}") from None
    return found


# RECEIVER ALONE

def receiver_duties(folder, capacitance, shifts, vdd):
    """Duty (high fraction) of the bus end for the nominal receiver and for each (name, vector, shift)."""
    nodes = [bench.BUS[0], bench.BUS[1]]
    body = [*clock_sources(), *bias_sources(), *clock_lane("clock_vdd", capacitance),
            f"cself_p {nodes[0]} 0 {capacitance:.4e}", f"cself_n {nodes[1]} 0 {capacitance:.4e}"]
    control = ["set num_threads=1"]
    cases = [("nominal", None, 0.0), *shifts]
    for index, (_, path, shift) in enumerate(cases):
        if path:
            control.append(f"alter {path} = {shift:.6e}")
        control += [f"tran 5p {RECEIVER_STOP:.4e} 0 20p", *write_control(f"receiver_{index}.txt",
                                                                         [f"v({node})" for node in nodes])]
        if path:
            control.append(f"alter {path} = 0")
        control.append("destroy all")
    ngspice.run(deck("phases sensitivity, clock receiver alone", body, control), folder, "receiver")
    duties = {}
    for index, (name, _, _) in enumerate(cases):
        table = ngspice.read_table(Path(folder) / f"receiver_{index}.txt", ["time", *[f"v({node})" for node in nodes]])
        bus = table[f"v({nodes[0]})"] - table[f"v({nodes[1]})"]
        duties[name] = phases.duty(table["time"], bus, RECEIVER_START, RECEIVER_STOP)
    return duties


# MAIN

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    group_name = os.environ.get("PHASES_GROUP", "")
    if group_name not in GROUPS:
        raise MeasurementError(f"no group {group_name!r}; set PHASES_GROUP to one of {', '.join(GROUPS)}")
    group = GROUPS[group_name]
    header = ngspice.header().read_text()
    if phases.mismatch_sample(header):
        raise MeasurementError("the sensitivities are taken at a corner, not in a mismatch sample")
    factor = mismatch_factor(header)
    devices = sensitivity.cell_devices(ngspice.netlist().read_text())
    vdd = ngspice.supply_vdd()
    start = nominal(corner)
    band, capacitance, codes = start["band"], start["capacitance"], start["codes"]
    held = schedule(codes)
    kind, instance = group["kind"], group.get("instance")
    print(f"band_code = {band}")
    print(f"note: group {group_name}, codes {' '.join(map(str, codes))} held {START_PERIODS} and {CODE_PERIODS} "
          f"periods")

    def shift_of(device, value=None):
        model, own = device_sigma(devices, instance, device, factor)
        return device, vector(instance, device, model), own if value is None else value

    # SHIFTS
    moved = []
    if kind in ("device", "bias") or kind == "net" and group["device"]:
        moved = [shift_of(group["device"])]
    elif kind == "net":
        moved = [shift_of(device, value) for device, value in group["moved"]]
    elif kind == "together":
        moved = [shift_of(device) for device in group["devices"]]
    elif kind == "receiver":
        receiver = sensitivity.cell_devices(ngspice.netlist().read_text())["clock_receiver"]
        shifts = [shift_of(device) for device in sorted(receiver)]
        for name, _, value in shifts:
            print(f"sigma_{name}_mv = {value * 1e3:.4f}")
        duties = receiver_duties(folder, capacitance, shifts, vdd)
        for name, value in duties.items():
            print(f"receiver_duty_{name}_pct = {value * 100:.5f}")
        chosen = group.get("device") or max(receiver, key=lambda name: abs(duties[name] - duties["nominal"]))
        moved = [shift for shift in shifts if shift[0] == chosen]
    for device, _, value in moved:
        print(f"shift_{device}_mv = {value * 1e3:.4f}")

    # BIAS NETS
    if kind in ("net", "bias"):
        if kind == "net":
            nets = {group["net"]: [shift_of(device) for device in group["scaled"]] + moved}
        else:
            ring_bias = sorted(devices["ring_bias"])
            nets = {f"xring.{net}": [shift_of(device) for device in ring_bias] for net in ("bias", "dac_bias")}
        for net, shifts in nets.items():
            for name, _, value in shifts:
                print(f"sigma_{name}_mv = {value * 1e3:.4f}")
            label = net.rsplit(".", 1)[1]
            for code, changes in op_changes(folder, band, codes, net, shifts).items():
                for name, change in changes.items():
                    print(f"op_{label}_{name}_code{code:02d}_mv = {change * 1e3:.5f}")

    # RING ALONE AND LANE
    alters = [f"alter {path} = {value:.6e}" for _, path, value in moved]
    inside = [line for line in alters if "@m.xring." in line]
    if len(inside) == len(alters):
        print(f"free_running_mhz = {free_running(folder, band, inside) / 1e6:.5f}")
    elif inside:
        raise MeasurementError("a group moves devices both inside and outside the ring")
    results = lane_run(folder, band, capacitance, held, alters, vdd)
    for code, figures in results.items():
        for index, name in enumerate(phases.SPACINGS):
            print(f"spacing_{name}_code{code:02d}_ps = {figures['spacings'][index] * 1e12:.4f}")
        print(f"drift_code{code:02d}_ps = {figures['drift'] * 1e12:.4f}")
        print(f"noise_code{code:02d}_ps = {figures['noise'] * 1e12:.4f}")
        print(f"bus_duty_code{code:02d}_pct = {figures['duty'] * 100:.5f}")
    statistics = ngspice.statistics((folder / "lane.log").read_text())
    print(f"simulated_ns = {statistics['simulated_s'] * 1e9:.1f}")
    print(f"bench_cpu_s = {cpu_seconds():.1f}")


# TABLE

TAPS = {"xring.xbuffer0": 0, "xring.xbuffer90": 1, "xring.xbuffer180": 2, "xring.xbuffer270": 3}
SLICERS = {"xslicer_ck0": 0, "xslicer_ck90": 1, "xslicer_ck180": 2, "xslicer_ck270": 3}
ROWS = [  # table row, its groups
    *[(f"Stage {stage} {part}", [f"stage{stage}_{key}"]) for stage in (1, 2, 3)
      for part, key in (("pair", "pair"), ("loads", "loads"), ("cross pair", "cross"), ("tail and mirror", "tail"))],
    ("Stage 0 pair", ["stage0_pair"]), ("Stage 0 injection pair", ["stage0_inject"]),
    ("Stage 0 loads", ["stage0_load", "stage0_diode_load", "stage0_pull"]),
    ("Stage 0 tails", ["stage0_ring_tail", "stage0_inject_tail", "stage0_detune"]),
    ("Stage 0 replica and swing", ["stage0_replica"]), ("Stage 0 enable and park", ["stage0_enable"]),
    ("Buffer pair", ["buffer_pair_p", "buffer_pair_n"]), ("Buffer mirror load", ["buffer_mirror", "buffer_load"]),
    ("Buffer tail and bias", ["buffer_tail"]),
    *[(f"Buffer inverter {index}", [f"buffer_inverter{index}_p", f"buffer_inverter{index}_n"]) for index in (1, 2, 3)],
    ("Slicer clock input", ["slicer"]), ("Clock receiver", ["receiver"]), ("Ring bias", ["bias_trim"])]


def run_values(folder, group):
    logs = sorted((Path(folder) / group / "spec" / "phases_sensitivity").glob("*/command.log"))
    if len(logs) != 1:
        raise MeasurementError(f"group {group} has {len(logs)} runs in {folder}, not one")
    text = logs[0].read_text()
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text)}
    if "bench_cpu_s" not in values:
        raise MeasurementError(f"group {group} did not finish; see {logs[0]}")
    found = re.search(r"(?m)^note: group \S+, codes ((?:\d+ ?)+) held", text)
    if not found:
        raise MeasurementError(f"group {group} does not say which codes it held")
    values["codes"] = [int(code) for code in found.group(1).split()]
    return values


def run_spacings(values, codes, frequency):
    """Four spacings (s) and the free-running frequency (Hz) at each code of codes (mid, early end, late end),
    read from the run's own codes in that order, since a group reused from a run on earlier cells held that
    run's end codes. A run whose devices sit outside the ring has no frequency of its own and takes frequency."""
    if len(values["codes"]) != len(codes):
        raise MeasurementError(f"a run held codes {values['codes']}, not three")
    try:
        return {code: [values[f"spacing_{name}_code{own:02d}_ps"] * 1e-12 for name in phases.SPACINGS]
                + [values.get("free_running_mhz", frequency) * 1e6] for code, own in zip(codes, values["codes"])}
    except KeyError as error:
        raise MeasurementError(f"a run lacks {error}") from None


def differences(run, baseline):
    return {code: [later - earlier for later, earlier in zip(run[code], baseline[code])] for code in baseline}


def scaled(changes, ratios):
    return {code: [value * ratios[code] for value in changes[code]] for code in changes}


def spread_by(changes, mapping, label, instance):
    """The device at instance and its twins on the other taps, as mapping gives their tap."""
    base = mapping[instance]
    return {f"{other}.{label}": {code: sensitivity.rotated(values, tap - base) for code, values in changes.items()}
            for other, tap in mapping.items()}


def contributions(folder, codes):
    """{group: {device: {code: four changes (s)}}} for every device counted, the checks apart, and the checks'
    largest difference (s) from what the groups predict."""
    # A check that was not run is reported as such; every group that the table counts must be there.
    values = {group: run_values(folder, group) for group in GROUPS
              if not group.startswith("check_") or (Path(folder) / group).is_dir()}
    frequency = values["baseline"]["free_running_mhz"]
    baseline = run_spacings(values["baseline"], codes, frequency)
    # A group linked in from an earlier table is differenced against that table's own baseline.
    baselines = {}
    for group in values:
        home = (Path(folder) / group).resolve().parent
        if home not in baselines:
            own = run_values(home, "baseline")
            baselines[home] = run_spacings(own, codes, own["free_running_mhz"])
        baselines[group] = baselines[home]
    change = {}
    for group in values:
        home_frequency = baselines[group][codes[0]][4] / 1e6
        change[group] = differences(run_spacings(values[group], codes, home_frequency), baselines[group])
    found, sigmas, scales = {}, {}, {}

    def op(group, net, device, code):
        own = values[group]["codes"][codes.index(code)]
        return values[group][f"op_{net}_{device}_code{own:02d}_mv"] * 1e-3

    def sigma_of(group, device):
        for key in (f"shift_{device}_mv", f"sigma_{device}_mv"):
            if key in values[group]:
                return values[group][key] * 1e-3
        raise MeasurementError(f"group {group} printed no sigma for {device}")

    for group, spec in GROUPS.items():
        kind, instance = spec["kind"], spec.get("instance")
        if kind == "baseline" or group.startswith("check_") or group == "bias_dac":
            continue
        devices = found.setdefault(group, {})
        twins = spec.get("twins")
        mapping = TAPS if instance in TAPS else SLICERS

        def add(label, changes, scale=1.0):
            added = spread_by(changes, mapping, label, instance) if twins else {f"{instance}.{label}": changes}
            devices.update(added)
            scales.update({device: scale for device in added})

        if kind == "device":
            add(spec["device"], change[group])
            sigmas[group] = [sigma_of(group, spec["device"])]
            if spec.get("partner"):
                add(spec["partner"], {code: sensitivity.rotated(values_, 2) for code, values_ in change[group].items()})
        elif kind == "together":
            add("+".join(spec["devices"]), change[group])
            sigmas[group] = [sigma_of(group, device) for device in spec["devices"]]
        elif kind == "net":
            net = spec["net"].rsplit(".", 1)[1]
            if spec["device"]:
                add(spec["device"], change[group])
            for device in spec["scaled"]:
                ratios = {}
                for code in codes:
                    if spec["gain"] == "op":
                        moved = op(group, net, spec["device"], code)
                    elif spec["device"]:
                        moved = -sigma_of(group, spec["device"])
                    else:
                        moved = -LOAD_GATE_SHIFT
                    ratios[code] = op(group, net, device, code) / moved
                add(device, scaled(change[group], ratios), max(abs(value) for value in ratios.values()))
            sigmas[group] = [sigma_of(group, device) for device in
                             ([spec["device"]] if spec["device"] else []) + spec["scaled"]]
        elif kind == "bias":
            ring_bias = sorted(name[len("sigma_"):-len("_mv")] for name in values[group]
                               if name.startswith("sigma_") and name.endswith("_mv"))
            first, second = spec["device"], GROUPS["bias_dac"]["device"]
            for device in ring_bias:
                devices[f"{instance}.{device}"] = {}
                scales[f"{instance}.{device}"] = 1.0
            for code in codes:
                matrix = numpy.array([[op(group, "bias", first, code), op(group, "dac_bias", first, code)],
                                      [op(group, "bias", second, code), op(group, "dac_bias", second, code)]])
                solved = numpy.linalg.solve(matrix, numpy.array([change[group][code], change["bias_dac"][code]]))
                for device in ring_bias:
                    nets = numpy.array([op(group, "bias", device, code), op(group, "dac_bias", device, code)])
                    devices[f"{instance}.{device}"][code] = (nets @ solved).tolist()
            sigmas[group] = [sigma_of(group, device) for device in ring_bias]
        elif kind == "receiver":
            chosen = next(name[len("shift_"):-len("_mv")] for name in values[group] if name.startswith("shift_"))
            duty = {name[len("receiver_duty_"):-len("_pct")]: value for name, value in values[group].items()
                    if name.startswith("receiver_duty_")}
            moved = duty[chosen] - duty["nominal"]
            for device in duty:
                if device != "nominal":
                    ratio = (duty[device] - duty["nominal"]) / moved
                    add(device, scaled(change[group], {code: ratio for code in codes}), abs(ratio))
            sigmas[group] = [sigma_of(group, device) for device in duty if device != "nominal"]

    # CHECKS
    checks = {}
    for group, title, predicted in (
            ("check_stage2_partner", "stage 2 XM2 against the mirror of XM1", ("stage2_pair", "xring.xstage2.xm2")),
            ("check_stage2_ref", "stage 2 XMref against its scaling from XMtail", ("stage2_tail", "xring.xstage2.xmref")),
            ("check_stage2_diode", "stage 2 XMdiode against its scaling from XMtail",
             ("stage2_tail", "xring.xstage2.xmdiode")),
            ("check_replica_diode", "stage 0 XMreplica_diode against its scaling from the loads",
             ("stage0_replica", "xring.xstage0.xmreplica_diode")),
            ("check_buffer90_pair_p", "buffer 90 pair input against buffer 0's, one tap on",
             ("buffer_pair_p", "xring.xbuffer90.xmin_p")),
            ("check_receiver", f"receiver {RECEIVER_CHECK.upper()} against its duty scaling",
             ("receiver", f"xclock_rx.xreceiver.{RECEIVER_CHECK}"))):
        checks[title] = (change.get(group), found[predicted[0]][predicted[1]])
    return found, sigmas, baseline, checks, values, scales


def collect(folder, corner, output):
    codes = run_values(folder, "baseline")["codes"]
    found, sigmas, baseline, checks, values, scales = contributions(folder, codes)
    every = {device: changes for group in found.values() for device, changes in group.items()}
    total = sensitivity.predicted_sigma(every)
    # A band retrimmed without steps would take out each device's frequency change as the trimmed mirror's
    # diode does, moving the bias and the DAC together.
    band = found["bias_trim"]["xring.xbias.xmtrim_diode"]
    trimmed = {device: {code: [value - changes[code][4] / band[code][4] * step
                               for value, step in zip(changes[code][:4], band[code][:4])] for code in codes}
               for device, changes in every.items()}
    total_trimmed = sensitivity.predicted_sigma(trimmed)
    noise = {code: values["baseline"][f"noise_code{own:02d}_ps"] * 1e-12
             for code, own in zip(codes, values["baseline"]["codes"])}
    noise_sigma = {code: numpy.sqrt(2 * sum(scale ** 2 for scale in scales.values())) * noise[code] for code in codes}
    worst_code, worst_index, worst_value = sensitivity.worst_sigma(total)
    order = [codes[1], codes[0], codes[2]]  # early end, mid, late end
    columns = [(code, index) for code in order for index in range(4)]

    def cell(value):
        return f"{value * 1e12:.2f}"

    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Group", "     - Devices", "     - σ (mV)",
             *[f"     - {phases.SPACINGS[index].replace('_', '→')} @{code}" for code, index in columns],
             "     - Share"]
    for title, groups in ROWS:
        devices = {device: changes for group in groups for device, changes in found[group].items()}
        group_sigma = sensitivity.predicted_sigma(devices)
        share = sum(changes[worst_code][worst_index] ** 2 for changes in devices.values()) / worst_value ** 2
        spread = sorted({round(value * 1e3, 2) for group in groups for value in sigmas[group]})
        shown = f"{spread[0]:.2f}" if len(spread) == 1 else f"{spread[0]:.2f} to {spread[-1]:.2f}"
        lines += [f"   * - {title}", f"     - {len(devices)}", f"     - {shown}",
                  *[f"     - {cell(group_sigma[code][index])}" for code, index in columns],
                  f"     - {share * 100:.1f} %"]
    lines += ["   * - Predicted σ", f"     - {len(every)}", "     -",
              *[f"     - {cell(total[code][index])}" for code, index in columns], "     - 100 %"]
    lines += ["   * - Predicted σ, band trimmed without steps", f"     - {len(every)}", "     -",
              *[f"     - {cell(total_trimmed[code][index])}" for code, index in columns], "     -"]
    lines += ["   * - Baseline spacing", "     -", "     -",
              *[f"     - {baseline[code][index] * 1e12:.1f}" for code, index in columns], "     -"]
    nominal_spacings = {code: values_[:4] for code, values_ in baseline.items()}
    frequency = values["baseline"]["free_running_mhz"]
    summary = [f"worst predicted sigma {worst_value * 1e12:.2f} ps ({phases.SPACINGS[worst_index]} at code "
               f"{worst_code}); with the band trimmed without steps "
               f"{max(max(row[:4]) for row in total_trimmed.values()) * 1e12:.2f} ps",
               f"free-running frequency at band {values['baseline']['band_code']:.0f}: {frequency:.2f} MHz, predicted sigma "
               f"{total[codes[0]][4] / 1e6:.3f} MHz",
               f"timing noise of one run, at most {max(noise.values()) * 1e12:.3f} ps a spacing, adds up to "
               f"{max(noise_sigma.values()) * 1e12:.2f} ps to a predicted sigma (root-sum-square over the devices' "
               "scaled differences)"]
    for label, model in (("fixed band", every), ("band trimmed without steps", trimmed)):
        errors = sensitivity.monte_carlo(nominal_spacings, {device: {code: row[:4] for code, row in by_code.items()}
                                                            for device, by_code in model.items()})
        summary.append(f"{label}, 20000 draws of the linear model, largest spacing error over the three codes: "
                       f"mean {errors.mean() * 1e12:.1f} ps, sigma {errors.std() * 1e12:.1f} ps, median "
                       f"{numpy.median(errors) * 1e12:.1f} ps, 90th percentile "
                       f"{numpy.percentile(errors, 90) * 1e12:.1f} ps, {(errors <= 25e-12).mean() * 100:.0f} % "
                       "within 25 ps")
    for title, (measured, predicted) in checks.items():
        if measured is None:
            summary.append(f"check, {title}: not run")
            continue
        largest = max(abs(a - b) for code in codes for a, b in zip(measured[code][:4], predicted[code][:4]))
        size = max(abs(value) for code in codes for value in measured[code][:4])
        summary.append(f"check, {title}: largest difference {largest * 1e12:.3f} ps on changes up to "
                       f"{size * 1e12:.3f} ps")
    drift = max(run[f"drift_code{code:02d}_ps"] for run in values.values() for code in run["codes"])
    summary.append(f"spacings moved at most {drift:.3f} ps between the two halves of a code's window in any run")
    reused = [group for group in values if (Path(folder) / group).is_symlink()]
    cpu = sum(run["bench_cpu_s"] for group, run in values.items() if group not in reused)
    summary.append(f"{len(values) - len(reused)} runs, {cpu:.0f} CPU s"
                   + (f"; {len(reused)} groups reused from {Path(folder, reused[0]).resolve().parent}, their end codes "
                      "taken as this table's" if reused else ""))
    Path(output).write_text("\n".join(lines) + "\n\n" + "\n".join(f"- {line}" for line in summary) + "\n")
    print("\n".join(summary))



if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["groups"]:
            print(" ".join(GROUPS))
        elif sys.argv[1:2] == ["collect"] and len(sys.argv) == 5:
            collect(*sys.argv[2:])
        else:
            main()
    except (ngspice.SimulationError, MeasurementError, KeyError, OSError) as error:
        print(f"phases sensitivity stopped: {error}", file=sys.stderr)
        sys.exit(1)
