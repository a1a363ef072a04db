"""Running ngspice and reading what it prints."""

import ctypes
import ctypes.util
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


def write_deck(deck, folder, name):
    """folder/name.sp holding the deck, with the folder made."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    return path


def check(text, path, log, analysis=True):
    """Fail on an ngspice error in the output, or, where an analysis was asked for, on none run."""
    if fatal := _FATAL.findall(text):
        raise SimulationError(f"ngspice reported '{fatal[0].strip()}' on {path}; see {log}")
    if analysis and "Doing analysis at TEMP" not in text:
        raise SimulationError(f"ngspice ran no analysis on {path}; see {log}")


def run(deck, folder, name):
    """Write the deck to folder/name.sp, run ngspice in batch mode there and return its output."""
    path = write_deck(deck, folder, name)
    log = path.with_suffix(".log")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True, env=os.environ | {"OMP_NUM_THREADS": "1"})
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode:
        raise SimulationError(f"ngspice exited with {done.returncode} on {path}; see {log}")
    check(text, path, log)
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


class Session:
    """A deck loaded once into the ngspice library and run again after each change of its
    instances' parameters. Expanding the kit's models takes longer than a strike run, so a bench
    that runs one deck many times with other source values keeps it loaded. Each run's output goes
    to its own log and is checked as run() checks a batch run's. One session at a time: the library
    holds one circuit, in the calling thread."""

    _library = None
    _open = None
    startup = ""

    def __init__(self, deck, folder, name):
        if Session._open is not None:
            raise SimulationError(f"the ngspice session {Session._open} is still open")
        self.folder, self.lines, self.exited = Path(folder), [], None
        path = write_deck(deck, folder, name)
        self._start()
        Session._open = self.name = name
        try:
            text = self._command(f"source {path}")
            path.with_suffix(".log").write_text(text)
            check(text, path, path.with_suffix(".log"), analysis=False)
        except SimulationError:
            self.close()
            raise

    def _start(self):
        Session._current = self
        if Session._library is None:
            os.environ["OMP_NUM_THREADS"] = "1"
            found = ctypes.util.find_library("ngspice")
            if not found:
                raise SimulationError("the ngspice shared library (libngspice) is not installed")
            library = ctypes.CDLL(found)
            library.ngSpice_Init.argtypes = [ctypes.c_void_p] * 7
            library.ngSpice_Command.argtypes = [ctypes.c_char_p]
            Session._library = library
            Session._callbacks = (_SEND_CHAR(Session._send), _SEND_STAT(lambda *args: 0), _EXIT(Session._exit))
            if library.ngSpice_Init(*[ctypes.cast(callback, ctypes.c_void_p) for callback in Session._callbacks], None, None, None, None):
                raise SimulationError("the ngspice shared library did not start")
            self._user_init()

    def _user_init(self):
        """The batch runs read the start-up file in SPICE_USERINIT_DIR, which the library does not
        look at, so its commands are given here, once."""
        place = os.environ.get("SPICE_USERINIT_DIR")
        if not place:
            return
        path = Path(place) / ".spiceinit"
        if not path.is_file():
            raise SimulationError(f"SPICE_USERINIT_DIR names {place}, which holds no .spiceinit")
        lines = [line.strip() for line in path.read_text().splitlines()]
        Session.startup = "".join(self._command(line) for line in lines if line and not line.startswith("*"))
        check(Session.startup, path, path, analysis=False)

    @staticmethod
    def _send(text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        Session._current.lines.append(line)
        return 0

    @staticmethod
    def _exit(status, unload, quit, ident, user):
        Session._current.exited = status
        return 0

    def _command(self, command):
        self.lines = []
        code = Session._library.ngSpice_Command(command.encode())
        text = "\n".join(self.lines) + "\n"
        if code or self.exited is not None:
            raise SimulationError(f"ngspice failed on '{command}' in session {self.name}:\n{text[-2000:]}")
        return text

    def run(self, name, values):
        """Set each {instance: {parameter: value}}, run the deck's analysis, and return its output."""
        if Session._open != self.name:
            raise SimulationError(f"the ngspice session {self.name} is closed")
        log = self.folder / f"{name}.log"
        head = [f"* {self.name}.sp with"] + [f"* {instance} {parameter} = {value!r}" for instance, changes in values.items()
                                             for parameter, value in changes.items()]
        for instance, changes in values.items():
            for parameter, value in changes.items():
                text = self._command(f"alter @{instance}[{parameter}] = {value!r}")
                if text.strip():
                    log.write_text("\n".join(head) + "\n" + text)
                    raise SimulationError(f"ngspice did not take {instance} {parameter}: {text.strip()[:200]}; see {log}")
        text = self._command("run")
        self._command("destroy all")
        log.write_text("\n".join(head) + "\n" + text)
        check(text, self.folder / f"{self.name}.sp", log)
        return text

    def close(self):
        if Session._open == self.name:
            Session._open = None
            if self.exited is None:
                self._command("remcirc")

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
