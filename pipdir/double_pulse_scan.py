"""Table of a transit scan of the double pulse bench, with the onset of the classic double pulse."""

import sys
from pathlib import Path

from pipdir import double_pulse

COLUMNS = [("classic_pulses", "{:.0f}"), ("classic_width_ms", "{:.3f}"), ("classic_second_ms", "{:.3f}"), ("classic_end_ms", "{:.3f}"),
           ("holdoff_pulses", "{:.0f}"), ("holdoff_margin_ms", "{:.2f}"), ("merged_pulses", "{:.0f}"), ("merged_width_ms", "{:.3f}")]


def scan(spec):
    """(transit in ms, figures) of every run under a bench folder, slowest edge first."""
    points = []
    for folder in sorted(path.parent for path in Path(spec).glob("*/tran.txt")):
        points.append((double_pulse.load(folder).meta["transit"] * 1e3, double_pulse.figures(folder)))
    if not points:
        raise ValueError(f"{spec}: no runs")
    return sorted(points, key=lambda point: -point[0])


def onset(points):
    """The slowest transit at which the classic stage fires twice or more, or None."""
    twice = [transit for transit, found in points if found["classic_pulses"] >= 2]
    return max(twice) if twice else None


def table(points):
    lines = ["Transit scan of the double pulse bench at tt, from `make double-pulse-scan`.", "",
             "| Transit (ms) | " + " | ".join(name for name, _ in COLUMNS) + " |",
             "|---" * (len(COLUMNS) + 1) + "|"]
    for transit, found in points:
        cells = [form.format(found[name]) if name in found else "" for name, form in COLUMNS]
        lines.append(f"| {transit:g} | " + " | ".join(cells) + " |")
    first = onset(points)
    lines += ["", "Onset of the classic double pulse: " + (f"{first:g} ms transit." if first else "none in the scan.")]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    spec, output = Path(sys.argv[1]), Path(sys.argv[2])
    text = table(scan(spec))
    output.write_text(text)
    print(text, end="")
