"""Decks of the command benches: the kit header and cell netlist that signoff gives, then the
project's bench files with their includes read in, then the run's own parameters."""

import hashlib
import json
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


_COMMENT = re.compile(r"(?m)^\s*\*.*\n?")


def digest(text):
    """Digest of all that a deck from deck() reads: its text with the header and netlist that
    signoff gives read in place of their paths, the logic image and the start-up file. Comment
    lines are left out, since signoff names the bench in the netlist's first line."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = given(name)
        text = text.replace(f".include {path}", f".include {name}\n{path.read_text()}")
    parts = [_COMMENT.sub("", text)]
    if "ebedge_cal.vvp" in text:
        if not IMAGE.is_file():
            raise SimulationError(f"no logic image {IMAGE}; run make first")
        parts.append(IMAGE.read_bytes().hex())
    init = Path(os.environ.get("SPICE_USERINIT_DIR", "/nonexistent")) / ".spiceinit"
    parts.append(init.read_text() if init.is_file() else "no start-up file")
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


def shared_run(folder, name, bench_file, params=None, control=""):
    """run(), made once for each distinct deck in one signoff run. The command benches of a
    corner start from the same calibration deck, so the first to run it leaves its output in the
    run's output folder (OUT/shared_runs, beside OUT/spec), keyed by digest(), and the others read
    it there; a bench that finds none runs the deck itself. The deck is still written to the
    bench's folder, and the output to its log, with the folder that ran it in NAME.from."""
    folder = Path(folder)
    text = deck(f"ebedge {name}", bench_file, params, control)
    place = folder.resolve()
    # signoff runs a bench in OUT/spec/BENCH/CORNER; a folder laid out otherwise keeps its own
    out = place.parents[2] if len(place.parents) > 2 and place.parents[1].name == "spec" else place
    store = out / "shared_runs" / f"{name}_{digest(text)}.json"
    if store.is_file():
        try:
            kept = json.loads(store.read_text())
            output, origin = kept["output"], kept["folder"]
        except (ValueError, KeyError, TypeError) as error:
            raise SimulationError(f"{store} is not a shared run's record: {error}") from None
        path = spice.write_deck(text, folder, name)
        log = path.with_suffix(".log")
        log.write_text(output)
        spice.check(output, path, log)
        path.with_suffix(".from").write_text(f"{origin}\n")
        print(f"{name}: output of the same deck run in {origin}", flush=True)
        return output
    output = spice.run(text, folder, name)
    store.parent.mkdir(parents=True, exist_ok=True)
    part = store.with_name(f"{store.name}.{os.getpid()}.part")
    part.write_text(json.dumps({"folder": str(place), "output": output}))
    os.replace(part, store)
    return output
