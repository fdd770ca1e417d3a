"""Photocurrents, pulses and outputs of the row for a rightward and a leftward edge, as one PNG."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from pipdir import row, waves

RUNS = {"rightward": "tt_direction_1", "leftward": "tt_direction_-1"}


def draw(runs, output):
    figure, axes = plt.subplots(3, 2, sharex="col", figsize=(9, 6.5))
    for column, (title, folder) in enumerate(runs.items()):
        data = row.load(folder)
        table = waves.read_table(folder / "tran.txt")
        milliseconds = data.time * 1e3
        for offset, pixel in enumerate(row.PIXELS):
            light = waves.column(table, f"@b.xlight_{pixel}.bph[i]")
            axes[0, column].plot(milliseconds, light * 1e9, label=pixel.upper())
            axes[1, column].plot(milliseconds, data.pulse[pixel] + 2.2 * offset, label=pixel.upper())
            axes[2, column].plot(milliseconds, data.iout[pixel] * 1e9, label=pixel.upper())
        for start in ("window_start", "window_stop"):
            axes[2, column].axvline(data.meta[start] * 1e3, color="gray", linestyle=":")
        axes[0, column].set_title(f"{title} edge")
        axes[2, column].set_xlabel("time (ms)")
    axes[0, 0].set_ylabel("photocurrent (nA)")
    axes[1, 0].set_ylabel("pulse (V, offset)")
    axes[2, 0].set_ylabel("iout (nA)")
    axes[0, 0].legend(loc="upper left", fontsize="small")
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    spec, output = Path(sys.argv[1]), Path(sys.argv[2])
    draw({title: spec / name for title, name in RUNS.items()}, output)
