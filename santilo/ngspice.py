"""Batch and interactive ngspice runs, their wrdata tables and their transient statistics."""

import os
import re
import subprocess
import threading
from pathlib import Path

import numpy

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"
FATAL = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|too (few|many) parameters for subcircuit|unknown subckt|could not find a valid modelname",
                   re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def header():
    """The corner's model and parameter file that signoff writes, or the one named for a run by hand."""
    path = os.environ.get("SIGNOFF_HEADER")
    if not path or not Path(path).is_file():
        raise SimulationError("SIGNOFF_HEADER names no file, so no corner is loaded")
    return Path(path)


def supply_vdd():
    """The corner's supply voltage, as signoff gives it or as the header sets it."""
    if "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VDD"])
    match = re.search(r"(?im)^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header().read_text())
    if not match:
        raise SimulationError("the header sets no vdd")
    return float(match.group(1))


def netlist():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        raise SimulationError("SIGNOFF_NETLIST names no file, so no leaf cell is loaded")
    return Path(path)


def prepare(deck, folder, name):
    """Write the deck and the project's .spiceinit into folder; returns the folder and ngspice's environment."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text(SPICEINIT)
        environment["SPICE_USERINIT_DIR"] = str(folder.resolve())
    (folder / f"{name}.sp").write_text(deck)
    return folder, environment


def finish(folder, name, code, log):
    """Keep the log; a non-zero exit or an ngspice error in the log raises."""
    (folder / f"{name}.log").write_text(log)
    if code != 0:
        raise SimulationError(f"{name}: ngspice exited with {code}; see {folder / (name + '.log')}")
    if match := FATAL.search(log):
        line = log[match.start():].split("\n", 1)[0].strip()
        raise SimulationError(f"{name}: ngspice reported '{line}'; see {folder / (name + '.log')}")
    return log


def run(deck, folder, name, minutes=30):
    """Run one deck in batch mode and return its log; any ngspice error or a non-zero exit raises."""
    folder, environment = prepare(deck, folder, name)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice had not finished after {minutes} minutes") from None
    return finish(folder, name, done.returncode, done.stdout)



class Session:
    """An interactive ngspice on one deck, killed after minutes. send() returns each reply and keeps it in output,
    unless told not to; finish() quits and keeps the log as run() does."""

    def __init__(self, text, folder, name, minutes=60):
        self.folder, environment = prepare(text, folder, name)
        self.name, self.output, self.marks = name, [], 0
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, env=environment, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.watchdog = threading.Timer(minutes * 60, self.process.kill)
        self.watchdog.start()

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.stop()

    def send(self, commands, keep=True):
        self.marks += 1
        mark = f"@@mark{self.marks}"
        self.process.stdin.write("".join(f"{command}\n" for command in [*commands, f"echo {mark}"]))
        self.process.stdin.flush()
        lines = []
        while (line := self.process.stdout.readline()) and line.strip() != mark:
            lines.append(line)
        if not line:
            raise SimulationError(f"{self.name}: ngspice ended or was stopped before {mark}")
        reply = "".join(lines)
        if keep:
            self.output.append(reply)
        return reply

    def finish(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        self.output.append(self.process.stdout.read())
        code = self.process.wait()
        self.stop()
        return finish(self.folder, self.name, code, "".join(self.output))

    def stop(self):
        self.watchdog.cancel()
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()


# TRANSIENT STATISTICS

STATISTICS = ["rusage accept equations time", "let simulated_s = time[length(time)-1]", "print simulated_s"]


def statistics(log):
    """Simulated seconds, accepted time points, circuit equations and analysis seconds that a transient's log
    reports after STATISTICS."""
    found = {}
    for key, pattern in (("simulated_s", r"simulated_s\s*=\s*(\S+)"), ("accepted", r"Accepted timepoints\s*=\s*(\d+)"),
                         ("equations", r"Circuit Equations\s*=\s*(\d+)"),
                         ("analysis_s", r"Total analysis time \(seconds\)\s*=\s*(\S+)")):
        values = re.findall(rf"(?m)^\s*{pattern}\s*$", log)
        if not values:
            raise SimulationError(f"the log reports no {key}")
        found[key] = float(values[-1])
    return found


def transients(folder):
    """Statistics of every deck in folder by name, ac decks apart; a deck without a log, or a transient without
    its statistics, raises."""
    found = {}
    for deck_path in sorted(Path(folder).glob("*.sp")):
        if re.search(r"(?im)^\s*\.?ac\s+(lin|dec|oct)\b", deck_path.read_text()):
            continue
        log_path = deck_path.with_suffix(".log")
        if not log_path.is_file():
            raise SimulationError(f"{deck_path.name} has no log")
        try:
            found[deck_path.stem] = statistics(log_path.read_text())
        except SimulationError as error:
            raise SimulationError(f"{deck_path.name}: {error}") from None
    if not found:
        raise SimulationError(f"{folder} holds no transient deck")
    return found


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by the names asked for."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().split("\n")
    heading = lines[0].split()
    try:
        data = numpy.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(heading):
        raise SimulationError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns under {len(heading)} names")
    columns = {word.lower(): data[:, index] for index, word in enumerate(heading)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise SimulationError(f"{path} lacks {', '.join(missing)}")
    return {name: columns[name.lower()] for name in names}


def measures(log):
    """Every 'name = number' line of a log, as floats; a failed measure raises."""
    failed = re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed)", log)
    if failed:
        raise SimulationError(f"measure {''.join(failed[0])} failed")
    return {name.lower(): float(value) for name, value in
            re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", log)}
