"""The datasheet's plots, from a sign-off run's folder, the double pulse scan and the model's transit sweep."""

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D
from matplotlib.patches import FancyBboxPatch

from pipdir import double_pulse_plot, persist, waves
from pipdir.measure import NoFigure

SIZE = (10, 6.25)  # 800 by 500 pixels at 80 dpi
DPI = 80
COLUMNS = ["row", "where", "value", "unit", "netlist"]
SWEEP_COLUMNS = ["transit_ms", "direction", "polarity", "ibg", "dir_na"]
ONSET = re.compile(r"^Onset of the classic double pulse: (.+)$", re.M)
CORNER_COLOURS = ["C0", "C3", "C2", "C1", "C4"]

# signoff calls the netlists that the configuration names "configured". In signoff/pipdir.toml those are the
# extracted cells wherever a cell has a layout.
VIEWS = {"schematic": "schematic", "configured": "extracted"}


@dataclass
class Value:
    row: str
    corner: str
    point: dict
    value: float
    view: str
    rest: str = ""

    def folder(self):
        """The run folder's name, which signoff builds from the corner and the point in the same order."""
        return "_".join([self.corner] + [f"{name}_{value}" for name, value in self.point.items()])


@dataclass
class Sweep:
    source: str
    curves: dict = field(default_factory=dict)
    classic: dict = field(default_factory=dict)


# INPUTS
def read_values(run):
    """Every figure of a sign-off run's spec/values.csv, in its order."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or [word.strip() for word in lines[0]] != COLUMNS:
        raise ValueError(f"{path}: the header is not {','.join(COLUMNS)}")
    found = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(line)} fields where the header names {len(COLUMNS)}")
        row, where, value, _, netlist = line
        words = where.replace(",", " ").split()
        try:
            number_value = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: the value '{value}' is not a number") from None
        if not words or not math.isfinite(number_value):
            raise ValueError(f"{path}:{number}: no corner or no finite value")
        if netlist not in VIEWS:
            raise ValueError(f"{path}:{number}: the netlist '{netlist}' is neither schematic nor configured")
        point = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        rest = " ".join(word for word in words[1:] if "=" not in word)
        found.append(Value(row, words[0], point, number_value, VIEWS[netlist], rest))
    return found


def row_values(values, row, path="values.csv"):
    found = [value for value in values if value.row == row]
    if not found:
        raise ValueError(f"{path}: no figure of the row {row}")
    return found


def corners(found):
    return list(dict.fromkeys(value.corner for value in found))


def views(found):
    return " and ".join(dict.fromkeys(value.view for value in found))


def read_onset(scan):
    """The slowest transit in ms at which the classic detector fires twice, from the double pulse scan's record."""
    path = Path(scan)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    match = ONSET.search(path.read_text())
    if not match:
        raise ValueError(f"{path}: no line on the onset of the classic double pulse")
    words = re.fullmatch(r"(\S+) ms transit\.", match.group(1).strip())
    try:
        onset = float(words.group(1)) if words else math.nan
    except ValueError:
        onset = math.nan
    if not onset > 0:
        raise ValueError(f"{path}: the onset reads '{match.group(1).strip()}', not a transit")
    return onset


def read_sweep(path):
    """dir_na against transit of each direction, polarity and background, from the model's sweep. Lines that begin
    with # are comments."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise ValueError(f"{path}: no header")
    header = [word.strip() for word in lines[0][1].split(",")]
    missing = [name for name in SWEEP_COLUMNS if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    sweep = Sweep(str(path))
    for number, line in lines[1:]:
        words = [word.strip() for word in line.split(",")]
        if len(words) != len(header):
            raise ValueError(f"{path}:{number}: {len(words)} fields where the header names {len(header)}")
        entry = dict(zip(header, words))
        try:
            transit, direction = float(entry["transit_ms"]), float(entry["direction"])
            polarity, dir_na = float(entry["polarity"]), float(entry["dir_na"])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if not (transit > 0 and math.isfinite(transit) and math.isfinite(dir_na)) or direction not in (1, -1) \
                or polarity not in (1, -1) or not entry["ibg"]:
            raise ValueError(f"{path}:{number}: a transit that is not positive, a direction or polarity that is "
                             "not 1 or -1, no background or a dir_na that is not finite")
        key = (int(direction), int(polarity), entry["ibg"])
        sweep.curves.setdefault(key, []).append((transit, dir_na))
        if "classic_dir_na" in entry:
            try:
                classic = float(entry["classic_dir_na"])
            except ValueError:
                raise ValueError(f"{path}:{number}: classic_dir_na is not a number") from None
            sweep.classic.setdefault(key, []).append((transit, classic))
    if not sweep.curves:
        raise ValueError(f"{path}: no rows")
    for key, points in sweep.curves.items():
        transits = [transit for transit, _ in points]
        if len(set(transits)) != len(transits):
            raise ValueError(f"{path}: a transit appears twice for direction={key[0]} polarity={key[1]} ibg={key[2]}")
        points.sort()
    for points in sweep.classic.values():
        points.sort()
    return sweep


# PLOTS
def save(figure, output):
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def current_lines(found):
    """{(corner, direction, temp): [(vout, iout in nA)]}, with iout negative for leftward motion, by vout."""
    lines = {}
    for value in found:
        try:
            sign, vout = float(value.point["direction"]), float(value.point["vout"])
        except (KeyError, ValueError):
            sign = vout = math.nan
        if sign not in (1, -1) or not math.isfinite(vout):
            raise ValueError(f"output_current at {value.corner}: no direction of 1 or -1 or no vout in {value.point}")
        key = (value.corner, value.point["direction"], value.point.get("temp"))
        lines.setdefault(key, []).append((vout, sign * value.value))
    return {key: sorted(points) for key, points in lines.items()}


def output_current(values, run_name, output):
    found = row_values(values, "output_current")
    names = corners(found)
    figure, axis = plt.subplots(figsize=SIZE)
    for sign in (1, -1):
        axis.axhspan(75 * sign, 125 * sign, color="0.9", zorder=0)
    lines = current_lines(found)
    temperatures = list(dict.fromkeys(key[2] for key in lines))
    styles = dict(zip(temperatures, ["-", "--", ":", "-."]))
    for (corner, _, temperature), points in lines.items():
        axis.plot([vout for vout, _ in points], [current for _, current in points], marker="o",
                  color=CORNER_COLOURS[names.index(corner) % len(CORNER_COLOURS)], linestyle=styles[temperature])
    handles = [Line2D([], [], color=CORNER_COLOURS[index % len(CORNER_COLOURS)], marker="o", label=name)
               for index, name in enumerate(names)]
    handles += [Line2D([], [], color="black", linestyle=styles[temperature], label=f"{temperature} C")
                for temperature in temperatures]
    handles.append(plt.Rectangle((0, 0), 1, 1, color="0.9", label="specification, 75 to 125 nA"))
    axis.legend(handles=handles, loc="center right", fontsize="small")
    axis.axhline(0, color="black", linewidth=0.5)
    axis.set_xlabel("output voltage (V)")
    axis.set_ylabel("iout (nA), positive for rightward motion")
    axis.set_title(f"Triggered output current, iout bench, {run_name}, {views(found)}, {', '.join(names)}")
    save(figure, output)


def persistence(values, run, run_name, output):
    found = row_values(values, "persistence")
    names = corners(found)
    figure, axes = plt.subplots(1, len(names), sharey=True, figsize=SIZE, squeeze=False)
    highest, peak = 0.0, 0.0
    for axis, corner in zip(axes[0], names):
        for index, value in enumerate(item for item in found if item.corner == corner):
            folder = Path(run) / "spec" / "persist" / value.folder()
            try:
                data = persist.load(folder)
                held, half = persist.held(data), persist.half_ms(data)
            except (waves.BadData, NoFigure) as error:
                raise ValueError(f"{folder}: {error}") from None
            if abs(half - value.value) > 1e-3 * value.value:
                raise ValueError(f"{folder}: persistence {half:.4g} ms where values.csv has {value.value:.4g} ms")
            highest, peak = max(highest, held), max(peak, float(data.current.max()))
            milliseconds = (data.time - data.meta["trigger"]) * 1e3
            colour = f"C{index}"
            label = " ".join(f"{name}={text}" for name, text in value.point.items())
            axis.plot(milliseconds, data.current * 1e9, color=colour, label=label)
            axis.axhline(held / 2 * 1e9, color=colour, linestyle=":", linewidth=1)
            axis.plot([half], [held / 2 * 1e9], marker="o", color=colour)
        for limit in (10, 30):
            axis.axvline(limit, color="gray", linestyle="--")
        axis.set_xlim(-2, 45)
        axis.set_title(corner)
        axis.set_xlabel("time after the trigger (ms)")
        axis.legend(loc="upper right", fontsize="x-small")
    # The amplifier rings at the trigger, far above the held level, so the axis stops short of that spike.
    axes[0][0].set_ylim(-0.2 * highest * 1e9, 1.4 * highest * 1e9)
    axes[0][0].set_ylabel("iout in the triggered direction (nA)")
    figure.suptitle(f"Persistence, persist bench, {run_name}, {views(found)}\nDotted lines at half the held level, "
                    f"dashed at the 10 and 30 ms limits; the spike at the trigger (up to {peak * 1e9:.0f} nA) is cut off",
                    fontsize="medium")
    save(figure, output)


def double_pulse(values, run, run_name, output):
    found = row_values(values, "double_pulse_classic")
    corner = found[0].corner
    folder = Path(run) / "spec" / "double_pulse" / corner
    try:
        double_pulse_plot.draw(folder, output, f"double_pulse bench, {run_name}, {views(found)}, {corner}", SIZE)
    except (waves.BadData, NoFigure) as error:
        raise ValueError(f"{folder}: {error}") from None


def worst(sweep, curves=None):
    """(transit, lowest dir_na of every curve there), by transit."""
    lowest = {}
    for points in (sweep.curves if curves is None else curves).values():
        for transit_ms, dir_na in points:
            lowest[transit_ms] = min(dir_na, lowest.get(transit_ms, math.inf))
    return sorted(lowest.items())


def transit(values, onset, sweep, run_name, output):
    figure, axis = plt.subplots(figsize=SIZE)
    if sweep:
        for (direction, polarity, ibg), points in sorted(sweep.curves.items()):
            axis.plot([point[0] for point in points], [point[1] for point in points], linewidth=1, alpha=0.6,
                      label=f"model, direction={direction} polarity={polarity} ibg={ibg}")
        ordered = worst(sweep)
        axis.plot([point[0] for point in ordered], [point[1] for point in ordered], color="black", linewidth=2,
                  label="model, worst at each transit")
        if sweep.classic:
            classic = worst(sweep, sweep.classic)
            axis.plot([point[0] for point in classic], [point[1] for point in classic], color="black", linewidth=1.5,
                      linestyle="--", label="model without hold-off (classic stage), worst")
    transistors = row_values(values, "sign_2ms") + row_values(values, "sign_50ms")
    names = corners(transistors)
    for index, corner in enumerate(names):
        points = [(2 if value.row == "sign_2ms" else 50, value.value) for value in transistors if value.corner == corner]
        axis.plot([point[0] * (1 + 0.06 * (index - 1)) for point in points], [point[1] for point in points],
                  linestyle="none", marker="o", markersize=5, color=CORNER_COLOURS[index % len(CORNER_COLOURS)],
                  label=f"transistors, {corner}")
    axis.axvline(onset, color="gray", linestyle="--", label=f"classic detector fires twice at {onset:g} ms and faster (tt, schematic)")
    axis.axhline(50, color="red", linestyle=":", label="model_speed_range, at least 50 nA")
    axis.set_xscale("log")
    axis.set_xticks([1, 2, 5, 10, 20, 50, 100], ["1", "2", "5", "10", "20", "50", "100"])
    axis.set_xlim(0.8, 130)
    axis.set_ylim(0, None)
    axis.set_xlabel("transit time (ms)")
    axis.set_ylabel("iout in the edge direction (nA)")
    model = f"model sweep at {Path(sweep.source).parent.name}" if sweep else "no model sweep given"
    axis.set_title(f"Output in the edge direction against transit, {model}\n"
                   f"transistors: sign_2ms and sign_50ms rows, {run_name}, {views(transistors)}", fontsize="medium")
    axis.legend(loc="lower left", fontsize="x-small", ncol=2)
    save(figure, output)


def block_diagram(output):
    figure, axis = plt.subplots(figsize=SIZE)
    axis.set_xlim(0, 100)
    axis.set_ylim(0, 62.5)
    axis.axis("off")

    def box(x, y, width, height, text, style="round,pad=0.4", colour="#dbe8f5"):
        axis.add_patch(FancyBboxPatch((x, y), width, height, boxstyle=style, facecolor=colour, edgecolor="black"))
        axis.text(x + width / 2, y + height / 2, text, ha="center", va="center", fontsize=10)

    def arrow(start, end, text="", offset=(0, 1.2), align="center"):
        axis.annotate("", xy=end, xytext=start, arrowprops={"arrowstyle": "->", "linewidth": 1.2})
        if text:
            axis.text((start[0] + end[0]) / 2 + offset[0], (start[1] + end[1]) / 2 + offset[1], text, ha=align,
                      va="bottom", fontsize=9, family="monospace")

    # CORE
    axis.add_patch(FancyBboxPatch((2, 14), 91, 36, boxstyle="square,pad=0", facecolor="none", edgecolor="gray",
                                  linestyle="--"))
    axis.text(3, 47.5, "core", fontsize=10, color="gray")
    blocks = [("Photoreceptor", 4), ("Differentiator", 20.5), ("Threshold\nwith hold-off", 37), ("FTC", 56),
              ("Output\namplifier", 77)]
    width, height, base = 12, 9, 26
    for text, x in blocks:
        box(x, base, width, height, text)
    middle = base + height / 2
    links = [(0, 1, middle, "vpr"), (1, 2, middle, "vdif"), (2, 3, middle + 1.5, "pulse"), (3, 4, middle, "vright\nvleft")]
    for left, right, level, name in links:
        arrow((blocks[left][1] + width + 0.6, level), (blocks[right][1] - 0.6, level), name)
    arrow((blocks[2][1] + width + 0.6, middle - 2), (blocks[3][1] - 0.6, middle - 2))
    axis.text(52.5, middle - 3, "pulse_n", ha="center", va="top", fontsize=9, family="monospace")
    arrow((blocks[4][1] + width + 0.6, middle), (96, middle))
    axis.text(96.5, middle, "iout", ha="left", va="center", fontsize=9, family="monospace")

    # PHOTODIODE
    axis.text(10, 3.5, "photodiode", ha="center", fontsize=9)
    arrow((10, 6), (10, base - 0.6), "pd", offset=(1, -3), align="left")

    # NEIGHBOURS
    box(26, 54, 16, 5, "left neighbour", colour="#f2f2f2")
    box(68, 54, 16, 5, "right neighbour", colour="#f2f2f2")
    arrow((44, base + height + 0.6), (36, 53.4), "trig_out (pulse_n)", offset=(-2, 0), align="right")
    arrow((60, base + height + 0.6), (40, 53.4), "fac_out", offset=(2, 1), align="left")
    arrow((74, 53.4), (65, base + height + 0.6), "fac_in, trig_in", offset=(2, 0), align="left")

    # BIAS
    box(30, 3, 40, 6, "Bias references, one block a row", colour="#f7ecd9")
    arrow((50, 9.6), (50, 14), "ten bias lines, pb_pr to nb_out", offset=(1.5, -1.5), align="left")
    figure.suptitle("PIPDIR pixel: the blocks and nets of cells/pixel.spice", fontsize="medium")
    save(figure, output)


# COMMAND LINE
def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m pipdir.datasheet_plots")
    parser.add_argument("run", help="a sign-off run's folder, such as build/signoff/pipdir")
    parser.add_argument("output", type=Path, help="folder of the PNGs")
    parser.add_argument("--run-name", required=True, help="what the titles call the run, such as 'CI run of commit abc1234'")
    parser.add_argument("--scan", required=True, help="the double pulse scan's record")
    parser.add_argument("--model-sweep", help="the model's transit sweep (CSV); without it the plot says so")
    options = parser.parse_args(arguments)
    if not Path(options.run).is_dir():
        raise ValueError(f"{options.run}: no run folder")

    values = read_values(options.run)
    onset = read_onset(options.scan)
    sweep = read_sweep(options.model_sweep) if options.model_sweep else None
    block_diagram(options.output / "block_diagram.png")
    output_current(values, options.run_name, options.output / "output_current.png")
    persistence(values, options.run, options.run_name, options.output / "persistence.png")
    double_pulse(values, options.run, options.run_name, options.output / "double_pulse.png")
    transit(values, onset, sweep, options.run_name, options.output / "transit.png")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ValueError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)
