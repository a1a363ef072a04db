"""What every bench script shares: its folder, the deck's output, printing figures, failing loudly."""

import os
import sys
from pathlib import Path

from .spice import SimulationError


def folder():
    """The run folder that signoff gives the bench."""
    place = os.environ.get("SIGNOFF_DIR")
    if not place or not Path(place).is_dir():
        raise SimulationError("SIGNOFF_DIR is not set to a folder; run this through signoff")
    return Path(place)


def deck_output():
    path = folder() / "run.log"
    if not path.is_file():
        raise SimulationError(f"the deck left no {path}")
    return path.read_text(errors="replace")


def vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise SimulationError("SIGNOFF_VDD is not set to a number") from None


def show(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def main(work):
    """Run work(); on any measurement failure print the reason and exit 1."""
    try:
        work()
    except (SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
