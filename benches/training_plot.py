#!/usr/bin/env python3
"""Training trace of one lane from the logic bench: each code visited, what the lane saw there, the trained code."""

import argparse
import sys
from pathlib import Path

ALIGN_STEPS = 127
COUNT_CYCLES = 16  # the COUNT register's reset value
KINDS = ("reference", "moved by one bit", "other alignment", "no alignment", "off frequency")


class TraceError(Exception):
    pass


def read_trace(path):
    """Header facts and visits (code, alignment, stable, errors, count) of a trace written by the logic bench."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"no training trace at {path}")
    header, visits = {}, []
    rows = [line for line in path.read_text().splitlines() if line.strip()]
    for line in rows:
        if line.startswith("#"):
            words = line[1:].split()
            if words and words[0] in ("boundaries", "trained"):
                try:
                    header[words[0]] = [float(word) for word in words[1:]]
                except ValueError:
                    raise TraceError(f"unparsed header line {line!r} in {path}") from None
            else:
                header.setdefault("title", line[1:].strip())
            continue
        if line.startswith("visit,"):
            continue
        fields = line.split(",")
        if len(fields) != 6:
            raise TraceError(f"unparsed trace line {line!r} in {path}")
        try:
            visits.append(tuple(int(field) for field in fields[1:]))
        except ValueError:
            raise TraceError(f"unparsed trace line {line!r} in {path}") from None
    if not visits or "trained" not in header or len(header["trained"]) != 1:
        raise TraceError(f"the trace at {path} has no visits or no trained code")
    return header, visits


def visit_kinds(visits, count_cycles=COUNT_CYCLES):
    """What the lane saw at each visit, against its reference alignment. As in the logic, an off-frequency count or
    a jump other than one bit ends the reference, and the next aligned visit is read as the new one."""
    expected = 2 * count_cycles
    reference = None
    kinds = []
    for code, alignment, stable, errors, count in visits:
        if abs(count - expected) > 1:
            kinds.append("off frequency")
            reference = None
            continue
        if not stable or errors:
            kinds.append("no alignment")
            continue
        if reference is None:
            reference = alignment
        move = (alignment - reference) % ALIGN_STEPS
        if move == 0:
            kinds.append("reference")
        elif move in (1, ALIGN_STEPS - 1):
            kinds.append("moved by one bit")
        else:
            kinds.append("other alignment")
            reference = None
    return kinds


def draw(header, visits, png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    import matplotlib.ticker

    kinds = visit_kinds(visits)
    styles = {"reference": ("o", "tab:blue"), "moved by one bit": ("^", "tab:orange"),
              "other alignment": ("D", "tab:purple"), "no alignment": ("x", "tab:gray"),
              "off frequency": ("s", "tab:red")}
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    for kind in KINDS:
        points = [(visit, visits[visit][0]) for visit in range(len(visits)) if kinds[visit] == kind]
        if points:
            marker, colour = styles[kind]
            axes.scatter(*zip(*points), marker=marker, color=colour, label=kind, zorder=3)
    for number, boundary in enumerate(header.get("boundaries", [])):
        axes.axhline(boundary, color="tab:gray", linestyle=":", label="table's bit boundary" if number == 0 else None)
    axes.axhline(header["trained"][0], color="tab:green", label="trained code")
    axes.xaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    axes.set_xlabel("code visited, in order")
    axes.set_ylabel("detune code")
    axes.set_ylim(-1, 64)
    axes.set_title(header.get("title", ""), fontsize=8)
    axes.legend(fontsize=7, loc="best")
    figure.tight_layout()
    figure.savefig(png)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("trace")
    parser.add_argument("png")
    arguments = parser.parse_args()
    header, visits = read_trace(arguments.trace)
    draw(header, visits, arguments.png)


if __name__ == "__main__":
    try:
        main()
    except TraceError as error:
        print(f"error: {error}")
        sys.exit(1)
