"""The waveforms that the row benches write, by pixel."""

from dataclasses import dataclass

import numpy as np

from pipdir import measure, waves

PIXELS = ("a", "b", "c")
TIMES = ["window_start", "window_stop", "edge_a", "edge_b", "edge_c", "back_delay", "supply", "sign"]


@dataclass
class Row:
    time: np.ndarray
    pulse: dict
    fac: dict
    iout: dict
    charge: dict
    meta: dict

    def pulses(self, pixel, start=None, stop=None):
        return measure.pulses(self.time, self.pulse[pixel], self.meta["supply"], start, stop)

    def signed_nano(self):
        """The middle output times the edge direction, in nA."""
        return self.meta["sign"] * self.iout["b"] * 1e9


def load(folder):
    table = waves.read_table(folder / "tran.txt")
    meta = waves.read_values(folder / "meta.txt", TIMES)
    if meta["sign"] not in (1, -1):
        raise waves.BadData(f"the edge direction is {meta['sign']:g}, not 1 or -1")

    def each(pattern):
        return {pixel: waves.column(table, pattern.format(pixel)) for pixel in PIXELS}

    return Row(
        time=waves.column(table, "time"),
        pulse=each("v(xrow.x{}.pulse)"),
        fac=each("v(xrow.fac_{})"),
        iout=each("i(v.xsense_{}.vsense)"),
        charge=each("charge_{}"),
        meta=meta,
    )
