"""Threshold sensitivities of the quarter-phase spacings and the spread that they predict."""

import math
import re
from pathlib import Path

import numpy

from santilo.measure import MeasurementError

# Pelgrom constants of the kit's continuous models (V um), sw_mm_vth0_* in models_global.spice
MATCHING = {"sky130_fd_pr__nfet_01v8": 3.356e-3, "sky130_fd_pr__pfet_01v8": 5.856e-3,
            "sky130_fd_pr__nfet_01v8_lvt": 5.456e-3, "sky130_fd_pr__pfet_01v8_lvt": 1.089e-2}
SPACINGS = ("ck0_ck90", "ck90_ck180", "ck180_ck270", "ck270_ck0")


# DEVICES

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    """A SPICE number with its scale letter (520000u is 0.52)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasurementError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def sigma(model, width, length, mult=1, factor=1.0):
    """Threshold sigma (V) of one device as the kit draws it. Only nfet_01v8 scales its draw by the geometry
    terms of its delvto; the other models add the draw after them."""
    if model not in MATCHING:
        raise MeasurementError(f"no matching constant for {model}")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0
               for value in (width, length, mult, factor)):
        raise MeasurementError(f"{model} needs a positive width, length, mult and factor")
    value = MATCHING[model] * factor / math.sqrt(length * width * mult)
    if model == "sky130_fd_pr__nfet_01v8":
        value *= ((0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965)
                  * (0.001 * 56 / (width * length) + 0.999))
    return value


def cell_devices(text):
    """{cell: {device: (model, w, l, mult)}} for every MOSFET of a netlist's subcircuits (names in lower case)."""
    text = re.sub(r"\n\+", " ", text)
    cells, current = {}, None
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = cells.setdefault(words[1].lower(), {})
        elif head.startswith(".ends"):
            current = None
        elif current is not None and head.startswith("x"):
            model = next((word for word in words if word.lower() in MATCHING), None)
            if model is None:
                continue
            values = {key.lower(): value for key, value in
                      (word.split("=", 1) for word in words if "=" in word and not word.startswith("'"))}
            try:
                current[head] = (model.lower(), number(values["w"]), number(values["l"]),
                                 number(values.get("mult", "1")))
            except (KeyError, MeasurementError):
                raise MeasurementError(f"{head} in {words[0]} has no numeric w and l: {line.strip()}") from None
    if not cells:
        raise MeasurementError("the netlist holds no subcircuit")
    return cells


# SYMMETRY

def rotated(changes, steps):
    """Spacing changes of the device that sits steps phases later (90 degrees each): a buffer's twin on the next
    tap, or with steps = 2 a ring device's mirror partner. A fifth entry (the frequency change) is kept."""
    changes = list(changes)
    if len(changes) not in (4, 5):
        raise MeasurementError(f"four spacing changes needed, got {len(changes)}")
    return [changes[(index - steps) % 4] for index in range(4)] + changes[4:]


# PREDICTION

def predicted_sigma(contributions):
    """Root-sum-square of each spacing over devices; contributions maps device to {code: four changes}."""
    if not contributions:
        raise MeasurementError("no device contributions")
    codes = None
    total = {}
    for device, by_code in contributions.items():
        if codes is None:
            codes = sorted(by_code)
        if sorted(by_code) != codes:
            raise MeasurementError(f"{device} has codes {sorted(by_code)}, not {codes}")
        for code in codes:
            values = numpy.asarray(by_code[code], dtype=float)
            if values.shape not in ((4,), (5,)) or not numpy.all(numpy.isfinite(values)):
                raise MeasurementError(f"{device} at code {code} has no four finite changes")
            if code in total and total[code].shape != values.shape:
                raise MeasurementError(f"{device} at code {code} has {values.size} changes, others another count")
            total[code] = total.get(code, 0.0) + values ** 2
    return {code: numpy.sqrt(value).tolist() for code, value in total.items()}


def worst_sigma(sigmas):
    """(code, spacing index, sigma) of the largest predicted sigma; ties go to the lower code."""
    found = max(((sigmas[code][index], -code, index) for code in sigmas for index in range(4)))
    return -found[1], found[2], found[0]


def monte_carlo(nominal, contributions, draws=20000, seed=1, period=2.5e-9):
    """Largest spacing error over codes and spacings of draws of the linear model: nominal maps code to four
    spacings (s), contributions maps device to {code: four changes (s) a sigma}. Returns the draws' errors."""
    devices = sorted(contributions)
    codes = sorted(nominal)
    matrix = numpy.array([[contributions[device][code][index] for code in codes for index in range(4)]
                          for device in devices])
    base = numpy.array([nominal[code][index] for code in codes for index in range(4)])
    generator = numpy.random.default_rng(seed)
    spacings = base + generator.standard_normal((draws, len(devices))) @ matrix
    return numpy.max(numpy.abs(spacings - period / 4), axis=1)
