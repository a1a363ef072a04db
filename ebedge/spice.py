"""Running ngspice and reading what it prints."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    """ngspice failed, or its output is missing or cannot be read."""


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VALUE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})(?=\s|$)", re.M)
_FAILED = re.compile(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)")
_FATAL = re.compile(r"(?im)^\s*(?:error(?!: measure)\b.*|fatal\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*|"
                    r"unable to open .*|.*no such command.*|too (?:few|many) parameters for subcircuit.*|.*mismatched input counts.*)$")


def values(text):
    """Every 'name = number' line, the last value of each name."""
    return {name.lower(): float(value) for name, value in _VALUE.findall(text)}


def failed_measures(text):
    return [(first or second).lower() for first, second in _FAILED.findall(text)]


def measures(text, names, may_fail=()):
    """The named values, or an error naming those that ngspice did not print or could not measure."""
    found, failed = values(text), set(failed_measures(text))
    missing = [name for name in names if name.lower() in failed and name.lower() not in may_fail or name.lower() not in found and name.lower() not in may_fail]
    if missing:
        raise SimulationError(f"ngspice gave no value for {', '.join(missing)}")
    return {name: (None if name.lower() in failed else found.get(name.lower())) for name in names}


def run(deck, folder, name):
    """Write the deck to folder/name.sp, run ngspice in batch mode there and return its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=os.environ | {"OMP_NUM_THREADS": "1"})
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode:
        raise SimulationError(f"ngspice exited with {done.returncode} on {path}; see {log}")
    if fatal := _FATAL.findall(text):
        raise SimulationError(f"ngspice reported '{fatal[0].strip()}' on {path}; see {log}")
    if "Doing analysis at TEMP" not in text:
        raise SimulationError(f"ngspice ran no analysis on {path}; see {log}")
    return text


def table(path, columns):
    """A file written by 'wrdata' with the given number of vectors: (time, [column, ...]) as arrays."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} is not a table of numbers: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise SimulationError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows; expected {2 * columns} columns")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise SimulationError(f"{path} has time running backwards")
    return time, [data[:, 2 * index + 1] for index in range(columns)]
