"""Shared frame of the benches' post scripts."""

import math
import os
import sys
from pathlib import Path

from pipdir.measure import NoFigure
from pipdir.waves import BadData


def folder():
    """The run folder that signoff names, or the one given on the command line."""
    place = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not place:
        raise BadData("no run folder: set SIGNOFF_DIR or give it as the argument")
    return Path(place)


def parameter(name):
    """A bench parameter that signoff passes as SIGNOFF_<NAME>."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        raise BadData(f"SIGNOFF_{name.upper()} is not set")
    try:
        return float(text)
    except ValueError:
        raise BadData(f"SIGNOFF_{name.upper()} is '{text}', not a number") from None


def main(compute):
    """Print the figures that compute(folder) returns, or fail with the reason and no figure.

    A figure given as a list is printed once for each of its values.
    """
    try:
        figures = {name: value if isinstance(value, list) else [value] for name, value in compute(folder()).items()}
        for name, values in figures.items():
            if not values or not all(math.isfinite(value) for value in values):
                raise NoFigure(f"{name} has no finite value")
    except (BadData, NoFigure) as error:
        print(f"post: no figures: {error}", file=sys.stderr)
        sys.exit(1)
    for name, values in figures.items():
        for value in values:
            print(f"{name} = {value:.6g}")
