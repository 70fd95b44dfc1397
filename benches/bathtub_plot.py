#!/usr/bin/env python3

import argparse
import math
import re
import resource
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))

from model import measured  # noqa: E402
from model.ring import TableError, band_scale  # noqa: E402
from santilo.measure import MeasurementError  # noqa: E402
from santilo.benches import bench_module  # noqa: E402

lane_bench = bench_module("lane")

TRAINING = "training.figures"
LOG = "command.log"
MARGIN_NAMES = ("margin_transistor_early_ui", "margin_transistor_late_ui", "margin_model_early_ui",
                "margin_model_late_ui")
FIGURE_LINE = re.compile(r"([a-z][a-z0-9_]*) = (.*)$")

# 256 ring periods (1,024 bits, eight PRBS7 periods) a code. Without jitter the margin repeats with the pattern,
# and 128 and 1,024 periods give the same figure to 1e-12 UI at tt.
SCAN_CYCLES = 256

# The lane bench prints its model margin at the trained code to four places; the scan must agree with it at
# that code, or the folder's files are not of one run.
AGREEMENT_UI = 1e-3


class PlotError(Exception):
    pass


class Point(NamedTuple):
    code: int
    position_ui: float  # sampling instant after the nearest eye centre
    early_ui: float
    late_ui: float


class Run(NamedTuple):
    folder: Path
    corner: str
    table: object
    parameters: dict
    band: int
    code: int
    figures: dict  # MARGIN_NAMES from the lane bench's log
    lead: int  # aggressor bits against the victim's at the lane's transmit pad


# READERS

def read_figures(path, names):
    """The named figures of a file of `name = value` lines, each exactly once. Other lines (notes, the paths
    written) are passed over."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no {path.name} at {path}")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        if name not in names:
            continue
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"unparsed figure line {line!r} in {path}") from None
        if not math.isfinite(value):
            raise PlotError(f"{name} in {path} is not a finite number")
        if name in found and found[name] != value:
            raise PlotError(f"{name} is given twice in {path}, as {found[name]:g} and {value:g}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path} gives no {', '.join(missing)}")
    return {name: found[name] for name in names}


def trained_codes(path):
    """Band and detune codes of lane 0 from the training's figures file, read as the lane bench reads them."""
    try:
        return lane_bench.trained_codes(path)
    except MeasurementError as error:
        raise PlotError(f"{path}: {error}") from None


def lane_margins(path):
    """Both sides of the transistor lane's and the model's timing margin from the lane bench's log (UI)."""
    figures = read_figures(path, MARGIN_NAMES)
    for name, value in figures.items():
        if not 0 <= value <= 1:
            raise PlotError(f"{name} = {value:g} in {path} is not a margin within one UI")
    return figures


def aggressor_lead(path):
    """The lane's aggressor lead in bits from the lane bench's log, which its model margin was taken with."""
    lead = read_figures(path, ["aggressor_lead_bits"])["aggressor_lead_bits"]
    if lead != round(lead) or not 0 <= lead < measured.PATTERN_BITS:
        raise PlotError(f"aggressor_lead_bits = {lead:g} in {path} is not a bit count within the PRBS7 period")
    return int(lead)


def read_run(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"no lane run folder at {folder}")
    try:
        table, parameters = measured.read(folder)
    except (measured.ParameterError, TableError, OSError) as error:
        raise PlotError(f"the model's measurements in {folder} can't be read: {error}") from None
    corner = parameters.get("corner")
    if corner != table.corner:
        raise PlotError(f"{folder}: the parameters are of {corner!r} and the ring table of {table.corner!r}")
    band, code = trained_codes(folder / TRAINING)
    return Run(folder, corner, table, parameters, band, code, lane_margins(folder / LOG),
               aggressor_lead(folder / LOG))


# SCAN

def locked_codes(table, band):
    scale = band_scale(band, table.band)
    codes = [code for code in table.codes if table.theta(code, scale) is not None]
    if not codes:
        raise PlotError(f"no detune code locks at band {band} on the ring table of {table.corner}")
    return codes


def position_ui(table, parameters, band, code):
    return measured.sampling_position_ui(measured.transistor_skew_ui(parameters),
                                         measured.settled_phase_ui(table, band, code))


def scan(table, parameters, found, band, codes, cycles=SCAN_CYCLES):
    """Both sides of lane 0's timing margin at each code, by its sampling position."""
    points = []
    for code in codes:
        result = measured.margin_at(table, parameters, found, band, code, cycles)
        points.append(Point(code, position_ui(table, parameters, band, code), result.early_ui, result.late_ui))
    return sorted(points, key=lambda point: point.position_ui)


def trained_point(run, points):
    """The scan's point at the trained code, which must agree with the model margin that the lane bench printed."""
    trained = [point for point in points if point.code == run.code]
    if len(trained) != 1:
        raise PlotError(f"{run.folder}: the scan has no point at the trained code {run.code}")
    for side in ("early", "late"):
        value, printed = getattr(trained[0], f"{side}_ui"), run.figures[f"margin_model_{side}_ui"]
        if abs(value - printed) > AGREEMENT_UI:
            raise PlotError(f"{run.folder}: the scan's {side} margin at code {run.code} is {value:.4f} UI and the "
                            f"lane bench's {printed:.4f} UI")
    return trained[0]


def scan_run(run, cycles=SCAN_CYCLES):
    """The scan over every code that locks at the trained band, on the run's own measurements."""
    codes = locked_codes(run.table, run.band)
    if run.code not in codes:
        raise PlotError(f"{run.folder}: the trained code {run.code} does not lock at band {run.band}")
    found = measured.crossings(run.parameters, measured.responses(run.parameters), lead=run.lead)
    points = scan(run.table, run.parameters, found, run.band, codes, cycles)
    return points, trained_point(run, points)


# PLOT

def draw(run, points, trained, label, png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    positions = [point.position_ui for point in points]
    figure, axes = pyplot.subplots(figsize=(5, 3), dpi=100)
    axes.plot(positions, [point.early_ui for point in points], color="tab:blue",
              label="model, before the sampling instant")
    axes.plot(positions, [point.late_ui for point in points], color="tab:orange",
              label="model, after the sampling instant")
    axes.scatter([trained.position_ui], [run.figures["margin_transistor_early_ui"]], marker="o", color="tab:blue",
                 edgecolors="black", zorder=3, label=f"schematic lane at code {run.code}, before")
    axes.scatter([trained.position_ui], [run.figures["margin_transistor_late_ui"]], marker="s",
                 color="tab:orange", edgecolors="black", zorder=3, label=f"schematic lane at code {run.code}, after")
    axes.set_xlim(-0.5, 0.5)
    axes.set_ylim(0, 1.1)
    axes.set_xlabel("sampling instant after the eye centre (UI)")
    axes.set_ylabel("timing margin (UI)")
    axes.set_title(f"{run.corner}, lane bench at {label}, band {run.band}\n"
                   "model on the schematic's measurements, markers from the schematic lane", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.xaxis.label.set_size(8)
    axes.yaxis.label.set_size(8)
    axes.legend(fontsize=6, loc="upper center", ncol=2, frameon=False)
    figure.tight_layout()
    description = (f"Generated by benches/bathtub_plot.py (make bathtub-plot) from the lane bench run folder "
                   f"{run.folder} at {label}; regenerate it rather than edit it.")
    figure.savefig(png, metadata={"Title": f"Timing margin against sampling position, {run.corner}",
                                  "Description": description})
    pyplot.close(figure)


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="the commit or run that made the lane bench folders")
    parser.add_argument("out", help="folder for bathtub_<corner>.png")
    parser.add_argument("folders", nargs="+", help="lane bench run folders, one a corner")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    if not out.is_dir():
        raise PlotError(f"no folder {out} for the plots")

    runs = [read_run(folder) for folder in arguments.folders]
    corners = [run.corner for run in runs]
    if len(set(corners)) != len(corners):
        raise PlotError(f"two folders hold one corner: {' '.join(corners)}")

    # Every corner is scanned before any plot is drawn, so that a failure leaves no new plot of one corner beside
    # an old one of another.
    scans = []
    for run in runs:
        before = resource.getrusage(resource.RUSAGE_SELF).ru_utime
        points, trained = scan_run(run)
        cpu = resource.getrusage(resource.RUSAGE_SELF).ru_utime - before
        scans.append((run, points, trained))
        codes = [point.code for point in points]
        print(f"{run.corner}: band {run.band}, {len(codes)} locked codes from {min(codes)} to {max(codes)}, "
              f"{SCAN_CYCLES} ring periods a code, {cpu:.1f} CPU s")
        print(f"{run.corner}: trained code {run.code} at {trained.position_ui:+.3f} UI, model "
              f"{trained.early_ui:.4f} / {trained.late_ui:.4f} UI, schematic lane "
              f"{run.figures['margin_transistor_early_ui']:.4f} / {run.figures['margin_transistor_late_ui']:.4f} UI "
              "before / after the sampling instant")
    for run, points, trained in scans:
        png = out / f"bathtub_{run.corner}.png"
        draw(run, points, trained, arguments.run, png)
        print(f"wrote {png}")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
