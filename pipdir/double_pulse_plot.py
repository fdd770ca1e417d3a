"""The classic detector's two pulses, the one pulse left by the hold-off, and PIPDIR's merged pulse, as one PNG."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from pipdir import double_pulse, measure

TRACES = [("classic", "classic vdif, stage without hold-off"), ("product", "classic vdif, PIPDIR stage with hold-off"),
          ("merged", "PIPDIR front end, stage without hold-off")]


def draw(folder, output, source="", size=(7, 5)):
    """The plot of one run; source, where given, is a second title line that names the run."""
    run = double_pulse.load(folder)
    found = double_pulse.figures(folder)
    cross, supply = run.meta["cross"], run.meta["supply"]
    milliseconds = (run.time - cross) * 1e3
    shown = (milliseconds > -3) & (milliseconds < 13)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=size, gridspec_kw={"height_ratios": [1, 1.3]})
    top.plot(milliseconds[shown], run.classic_vdif[shown] * 1e3, label="classic vdif")
    top.plot(milliseconds[shown], run.vdif[shown] * 1e3, label="PIPDIR vdif")
    top.set_ylabel("vdif (mV)")
    top.legend(loc="upper right", fontsize="small")
    title = f"falling 74% edge, {run.meta['transit'] * 1e3:g} ms transit, 1 nA"
    top.set_title(f"{title}\n{source}" if source else title)

    for offset, (name, label) in enumerate(TRACES):
        level = getattr(run, name)[shown] / supply + 1.5 * (len(TRACES) - 1 - offset)
        bottom.plot(milliseconds[shown], level, label=label, color=f"C{offset + 2}")
    if "holdoff_end_ms" in found:
        bottom.axvline(found["holdoff_end_ms"], color="gray", linestyle=":", label="hold-off ends")
    if "classic_end_ms" in found:
        bottom.axvline(found["classic_end_ms"], color="gray", linestyle="--", label="classic second pulse ends")
    bottom.set_yticks([])
    bottom.set_ylabel("pulses (offset)")
    bottom.set_xlabel("time after the crossing (ms)")
    bottom.legend(loc="center left", bbox_to_anchor=(0.36, 0.5), fontsize="small")

    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=80)
    plt.close(figure)


if __name__ == "__main__":
    draw(Path(sys.argv[1]), Path(sys.argv[2]))
