"""The output current that the persistence bench writes, and its persistence."""

from dataclasses import dataclass

import numpy as np

from pipdir import measure, waves


@dataclass
class Run:
    time: np.ndarray
    current: np.ndarray
    meta: dict


def load(folder):
    """The output current in the triggered direction, so that it is positive while it holds."""
    table = waves.read_table(folder / "tran.txt")
    meta = waves.read_values(folder / "meta.txt", ["trigger", "settled", "sign"])
    if meta["sign"] not in (1, -1):
        raise waves.BadData(f"the edge direction is {meta['sign']:g}, not 1 or -1")
    return Run(waves.column(table, "time"), meta["sign"] * waves.column(table, "i(v.xsense.vsense)"), meta)


def held(run):
    return measure.held_level(run.time, run.current, run.meta["settled"])


def half_ms(run):
    return measure.persistence(run.time, run.current, run.meta["trigger"], run.meta["settled"]) * 1e3


def figures(folder):
    return {"half_ms": half_ms(load(folder))}
