# ==========================================================
# spice.py  ngspice runs of the model's own decks
# ==========================================================
import math
import os
import re
import shutil
import subprocess

import numpy as np

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")

# any of these in a log voids the run, whatever ngspice's exit status
FAILURES = re.compile(
    r"^\s*error|timestep too small|simulation\(s\) aborted|singular matrix"
    r"|no such vector|could not find|cannot open|unknown subckt|gmin stepping failed"
    r"|source stepping failed|\bnan\b",
    re.IGNORECASE | re.MULTILINE,
)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", re.MULTILINE)


class SimulationError(Exception):
    pass


class Workspace:
    """The run folder of one corner: the sign-off header and cells, and one
    subfolder for each deck that the model runs there."""

    def __init__(self, folder, header, netlist, code=31):
        for path in (header, netlist):
            if not os.path.isfile(path):
                raise SimulationError(f"{path}: no such file")
        self.folder = os.path.abspath(folder)
        self.header = os.path.abspath(header)
        self.netlist = os.path.abspath(netlist)
        self.code = code
        os.makedirs(self.folder, exist_ok=True)

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimulationError("not set: " + " ".join(missing))
        return cls(*(os.environ[name] for name in names))

    def spiceinit(self):
        """One thread, and the kit's compiled device models, found beside the
        model libraries that the header loads."""
        with open(self.header) as handle:
            libraries = re.findall(r"^\.lib\s+(\S+)", handle.read(), re.MULTILINE)
        if not libraries:
            raise SimulationError(f"{self.header}: no .lib line")
        osdi = os.path.join(os.path.dirname(os.path.dirname(libraries[0])), "osdi")
        compiled = sorted(name for name in os.listdir(osdi) if name.endswith(".osdi")) if os.path.isdir(osdi) else []
        if not compiled:
            raise SimulationError(f"{osdi}: no compiled models")
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        lines += [f"osdi {os.path.join(osdi, name)}" for name in compiled]
        return "\n".join(lines) + "\n"

    def run(self, deck, name=None, timeout=900, **parameters):
        """Run model/decks/DECK.sp in its own subfolder with `parameters` as
        .param lines, and return that subfolder as a Run."""
        name = name or deck
        folder = os.path.join(self.folder, name)
        if os.path.isdir(folder):
            shutil.rmtree(folder)
        os.makedirs(folder)
        shutil.copy(os.path.join(DECKS, deck + ".sp"), os.path.join(folder, "deck.sp"))
        for part in os.listdir(DECKS):
            if part.endswith(".spice"):
                shutil.copy(os.path.join(DECKS, part), folder)
        shutil.copy(self.header, os.path.join(folder, "header.spice"))
        shutil.copy(self.netlist, os.path.join(folder, "cells.spice"))
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(self.spiceinit())
        with open(os.path.join(folder, "params.spice"), "w") as handle:
            # .csparam makes each one a vector in .control as well
            for key, value in dict(parameters, code=self.code).items():
                handle.write(f".param {key}={value:.12g}\n.csparam {key}={value:.12g}\n")

        try:
            result = subprocess.run(
                ["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout
            )
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name}: ngspice ran past {timeout} s")
        except FileNotFoundError:
            raise SimulationError("ngspice is not on PATH")
        log = result.stdout + result.stderr
        with open(os.path.join(folder, "deck.log"), "w") as handle:
            handle.write(log)
        if result.returncode != 0:
            raise SimulationError(f"{name}: ngspice exit status {result.returncode}, see {folder}/deck.log")
        failure = FAILURES.search(log)
        if failure:
            raise SimulationError(f"{name}: '{failure.group(0).strip()}' in {folder}/deck.log")
        return Run(folder, log)


class Run:
    def __init__(self, folder, log):
        self.folder = folder
        self.log = log

    def figures(self, *names):
        """Values printed as 'name = number'; every name asked for must be there."""
        found = {}
        for key, text in FIGURE.findall(self.log):
            try:
                value = float(text)
            except ValueError:
                continue
            if math.isfinite(value):
                found[key] = value
        missing = [name for name in names if name not in found]
        if missing:
            raise SimulationError(f"{self.folder}: not printed: {' '.join(missing)}")
        return [found[name] for name in names]

    def table(self, file, columns):
        """A wrdata table as an array of `columns` columns."""
        return read_table(os.path.join(self.folder, file), columns)


def read_table(path, columns):
    if not os.path.isfile(path):
        raise SimulationError(f"{path}: no such file")
    try:
        rows = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: garbled: {error}")
    if rows.shape[0] < 2 or rows.shape[1] != columns:
        raise SimulationError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns, expected {columns} columns")
    if not np.all(np.isfinite(rows)):
        raise SimulationError(f"{path}: value not finite")
    return rows
