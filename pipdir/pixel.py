"""The waveforms that the single-core benches write, and the detection margin of the threshold stage."""

from dataclasses import dataclass

import numpy as np

from pipdir import measure, waves
from pipdir.measure import NoFigure

AMP = "v(xpixel.xthr.xcore.amp)"


@dataclass
class Pixel:
    time: np.ndarray
    pulse: np.ndarray
    vdif: np.ndarray
    vpr: np.ndarray
    amp: np.ndarray
    rectified: np.ndarray
    source: np.ndarray
    meta: dict

    def counted(self):
        """Start and end of the window before the read edge, which the pulses and peaks are taken from."""
        read = self.meta["read"]
        if not self.time[0] < read < self.time[-1]:
            raise NoFigure(f"the read edge at {read:g} s lies outside the run ({self.time[0]:g} to {self.time[-1]:g} s)")
        return self.time[0], read

    def pulses(self):
        start, stop = self.counted()
        return measure.pulses(self.time, self.pulse, self.meta["supply"], start, stop)

    def peak_rectified(self):
        return measure.window_max(self.time, np.abs(self.rectified), *self.counted())

    def vpr_min(self):
        return measure.window_min(self.time, self.vpr, *self.counted())

    def vdif_peak(self):
        return measure.window_max(self.time, self.vdif, *self.counted())

    def threshold_current(self):
        """Current of the threshold source where the amplifier is lowest after the read edge.

        The source carries its saturation current, the threshold, only while the stage is tripped; at rest it
        carries whatever the mirror gives. A read edge that leaves the amplifier above half VDD has no figure.
        """
        after = self.time >= self.counted()[1]
        lowest = np.argmin(self.amp[after])
        if self.amp[after][lowest] >= self.meta["supply"] / 2:
            raise NoFigure(f"the read edge leaves the threshold amplifier at {self.amp[after][lowest]:.3g} V, so the stage never trips")
        current = abs(float(self.source[after][lowest]))
        if current == 0:
            raise NoFigure("the threshold source carries no current")
        return current


def load(folder):
    table = waves.read_table(folder / "tran.txt")
    return Pixel(
        time=waves.column(table, "time"),
        pulse=waves.column(table, "v(xpixel.pulse)"),
        vdif=waves.column(table, "v(xpixel.vdif)"),
        vpr=waves.column(table, "v(xpixel.vpr)"),
        amp=waves.column(table, AMP),
        rectified=waves.column(table, "rectified"),
        source=waves.column(table, "source"),
        meta=waves.read_values(folder / "meta.txt", ["supply", "read"]),
    )
