"""Decks of the command benches: the kit header and cell netlist that signoff gives, then the
project's bench files with their includes read in, then the run's own parameters."""

import os
import re
from pathlib import Path

from . import spice
from .spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
IMAGE = ROOT / "build" / "ebedge_cal.vvp"
_INCLUDE = re.compile(r"""(?im)^\s*\.inc(?:lude)?\s+['"]?([^'"\s]+)['"]?\s*$""")


def given(name):
    path = os.environ.get(name)
    if not path or not Path(path).is_file():
        raise SimulationError(f"{name} does not name a file; run this through signoff")
    return Path(path)


def flatten(path, seen=()):
    """The file's text with every .include of a project file read in place."""
    path = Path(path).resolve()
    if path in seen:
        raise SimulationError(f"{path} includes itself")
    if not path.is_file():
        raise SimulationError(f"no bench file {path}")

    def read(match):
        return flatten(path.parent / match[1], (*seen, path))

    text = path.read_text()
    return _INCLUDE.sub(read, text).replace("$ROOT/build/ebedge_cal.vvp", "./ebedge_cal.vvp")


def deck(title, bench_file, params=None, control=""):
    """A whole deck: title, header, netlist, bench file (or files, in order), parameters last so they win, control block."""
    files = [bench_file] if isinstance(bench_file, str) else list(bench_file)
    lines = [title, f".include {given('SIGNOFF_HEADER')}", f".include {given('SIGNOFF_NETLIST')}"]
    lines += [flatten(ROOT / "benches" / name) for name in files]
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    lines += [control, ".end"]
    return "\n".join(lines)


def link_image(folder):
    """ngspice lowers the case of the d_cosim path, so the logic image is linked into the run folder."""
    if not IMAGE.is_file():
        raise SimulationError(f"no logic image {IMAGE}; run make first")
    place = Path(folder) / "ebedge_cal.vvp"
    place.unlink(missing_ok=True)
    place.symlink_to(IMAGE)


def run(folder, name, bench_file, params=None, control=""):
    return spice.run(deck(f"ebedge {name}", bench_file, params, control), folder, name)
