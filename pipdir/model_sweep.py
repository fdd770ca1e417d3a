"""Transit sweep of the model row: the middle output's sign from 1 to 100 ms, with and without the hold-off."""

import csv
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from pipdir import measure, model_params, spice, waves
from pipdir.measure import NoFigure
from pipdir.spice import ROOT, SimulationFailed
from pipdir.waves import BadData

MODEL = ROOT / "model/pixel.va"
OSDI = ROOT / "build/model/pixel.osdi"

TRANSITS_MS = (1, 2, 3, 5, 7, 10, 15, 20, 30, 50, 70, 80, 90, 100)
DIRECTIONS = (1, -1)
POLARITIES = (1, -1)
BACKGROUNDS = ("100p", "10n")
VARIANTS = {"pipdir": 1, "classic": 0}  # holdoff of each
PIXELS = ("a", "b", "c")

FIRST = 5e-3
MOST = 20e-6  # largest step, about ten in the shortest pulse
VOUT = 0.9

FIELDS = (["transit_ms", "direction", "polarity", "ibg", "dir_na", "pulses_a", "pulses_b", "pulses_c"]
          + [f"classic_{name}" for name in ("dir_na", "pulses_a", "pulses_b", "pulses_c")])


@dataclass(frozen=True)
class Point:
    transit: float
    direction: int
    polarity: int
    ibg: str

    def crossings(self):
        """Crossing time of each pixel, as the row benches place them."""
        later = FIRST + 2 * self.transit
        return {"a": FIRST if self.direction > 0 else later, "b": FIRST + self.transit, "c": later if self.direction > 0 else FIRST}

    def window(self):
        """From 1 to 5 ms after the later ramp of B and C ends, as in the row benches."""
        crossings = self.crossings()
        settle = (crossings["c"] if self.direction > 0 else crossings["b"]) + self.transit / 20
        return settle + 1e-3, settle + 5e-3


def points(transit_ms):
    return [Point(transit_ms * 1e-3, direction, polarity, ibg)
            for direction in DIRECTIONS for polarity in POLARITIES for ibg in BACKGROUNDS]


def parameter_names(source=MODEL):
    names = re.findall(r"^\s*parameter\s+(?:real|integer)\s+(\w+)", Path(source).read_text(), re.M)
    if not names:
        raise BadData(f"{source}: no parameters found")
    return names


def model_card(params, holdoff):
    """The .model line of the pixel with the given parameters and hold-off."""
    known = parameter_names()
    values = dict(params, holdoff=holdoff)
    for name, value in values.items():
        if name not in known:
            raise BadData(f"the model has no parameter {name}")
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BadData(f"parameter {name} is {value!r}, not a finite number")
    return ".model pixel_model pipdir_pixel\n" + "".join(f"+ {name}={value:.9g}\n" for name, value in sorted(values.items()))


def deck(params, holdoff, chosen, header, osdi=OSDI):
    """One transient run of the given points, each on a row, supply, light and sense of its own."""
    lines = [f"Model row, hold-off {holdoff}", ".control", f"pre_osdi {osdi}", ".endc",
             f".include {header}"]
    lines += [f".include {ROOT / 'benches/include' / name}" for name in ("supply.spice", "light.spice", "sense.spice")]
    lines += [f".include {ROOT / 'model/row.spice'}", model_card(params, holdoff)]
    saved = []
    for index, point in enumerate(chosen):
        crossings = point.crossings()
        lines += [f"* POINT {index}: direction {point.direction}, polarity {point.polarity}, {point.ibg}",
                  f"xsupply{index} vdd{index} 0 supply start=1e3 volts={{vdd}} rise=0",
                  f"xrow{index} vdd{index} 0 pd{index}_a pd{index}_b pd{index}_c iout{index}_a iout{index}_b iout{index}_c model_row"]
        for pixel in PIXELS:
            lines.append(f"xlight{index}_{pixel} pd{index}_{pixel} 0 light ibg={point.ibg} polarity={point.polarity} "
                         f"cross={crossings[pixel]:.9g} back=1e3 ramp={point.transit / 10:.9g} flicker=0")
        for pixel in PIXELS:
            lines.append(f"xsense{index}_{pixel} iout{index}_{pixel} 0 sense vout={VOUT}")
        saved += [f"v(xrow{index}.trig_{pixel})" for pixel in PIXELS] + [f"i(v.xsense{index}_b.vsense)"]
    stop = max(point.window()[1] for point in chosen) + 0.01e-3
    lines += [".csparam supply={vdd}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saved),
              f"tran {MOST / 10:.6g} {stop:.9g} 0 {MOST:.6g}",
              "wrdata tran.txt " + " ".join(saved),
              'echo "supply $&supply" > meta.txt',
              "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def simulate(params, holdoff, chosen, header, folder, osdi=OSDI):
    """Run one deck in its own folder and return its table and supply."""
    if not Path(osdi).is_file():
        raise SimulationFailed(f"{osdi}: the compiled model is missing (make model)")
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("tran.txt", "meta.txt"):
        (folder / stale).unlink(missing_ok=True)
    text, stop = deck(params, holdoff, chosen, header, osdi)
    spice.run(text, folder, "run")
    table = waves.read_table(folder / "tran.txt")
    if table["time"][-1] < stop * (1 - 1e-6):
        raise SimulationFailed(f"{folder}: the run ends at {table['time'][-1]:g} s, short of {stop:g} s")
    supply = waves.read_values(folder / "meta.txt", ["supply"])["supply"]
    return table, supply


def point_figures(table, supply, index, point):
    """dir_na of one point, the worst of the middle output in the edge direction over its window, and each pixel's pulses."""
    time_axis = waves.column(table, "time")
    output = point.direction * waves.column(table, f"i(v.xsense{index}_b.vsense)") * 1e9
    figures = {"dir_na": measure.window_min(time_axis, output, *point.window())}
    for pixel in PIXELS:
        trigger = waves.column(table, f"v(xrow{index}.trig_{pixel})")
        figures[f"pulses_{pixel}"] = len(measure.pulses(time_axis, supply - trigger, supply))
    return figures


def sweep(params, header, folder, transits_ms=TRANSITS_MS):
    """Every point of the sweep as a CSV row, both variants side by side."""
    rows = []
    for transit_ms in transits_ms:
        found = {}
        for variant, holdoff in VARIANTS.items():
            table, supply = simulate(params, holdoff, points(transit_ms), header, Path(folder) / f"{variant}_{transit_ms:g}ms")
            found[variant] = [point_figures(table, supply, index, point) for index, point in enumerate(points(transit_ms))]
        for index, point in enumerate(points(transit_ms)):
            row = {"transit_ms": transit_ms, "direction": point.direction, "polarity": point.polarity, "ibg": point.ibg}
            row.update(found["pipdir"][index])
            row.update({f"classic_{name}": value for name, value in found["classic"][index].items()})
            rows.append(row)
    return rows


def write_csv(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{row[name]:.6g}" if isinstance(row[name], float) else row[name] for name in FIELDS})


def read_csv(path):
    """Rows of a sweep CSV with their numbers parsed; a missing file, column or number fails."""
    path = Path(path)
    if not path.is_file():
        raise BadData(f"{path}: no such sweep file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != FIELDS:
            raise BadData(f"{path}: the columns are {reader.fieldnames}, not {FIELDS}")
        rows = []
        for number, raw in enumerate(reader, start=2):
            if None in raw:
                raise BadData(f"{path}:{number}: more values than columns")
            try:
                row = {name: (raw[name] if name == "ibg" else float(raw[name])) for name in FIELDS}
            except (TypeError, ValueError):
                raise BadData(f"{path}:{number}: not a row of the sweep") from None
            if not all(math.isfinite(value) for name, value in row.items() if name != "ibg"):
                raise BadData(f"{path}:{number}: a value is not finite")
            rows.append(row)
    if not rows:
        raise BadData(f"{path}: no points")
    return rows


def worst(rows, name):
    """The lowest value of a column and the point where it lies."""
    if not rows:
        raise NoFigure("the sweep has no points")
    lowest = min(rows, key=lambda row: row[name])
    return lowest[name], lowest


def report(rows):
    """The judged figure, the classic detector's worst beside it, and one line a point."""
    value, _ = worst(rows, "dir_na")
    classic, _ = worst(rows, "classic_dir_na")
    lines = [f"dir_na = {value:.6g}", f"classic_dir_na_worst = {classic:.6g}"]
    for row in rows:
        pulses = " ".join(f"{row[f'pulses_{pixel}']:.0f}" for pixel in PIXELS)
        classic_pulses = " ".join(f"{row[f'classic_pulses_{pixel}']:.0f}" for pixel in PIXELS)
        lines.append(f"point {row['transit_ms']:g} ms, direction {row['direction']:+.0f}, polarity {row['polarity']:+.0f}, "
                     f"{row['ibg']}: {row['dir_na']:.1f} nA, pulses {pulses}; classic {row['classic_dir_na']:.1f} nA, "
                     f"pulses {classic_pulses}")
    return "\n".join(lines)


def span(rows, name):
    low, high = min(row[name] for row in rows), max(row[name] for row in rows)
    return f"{low:.0f}" if low == high else f"{low:.0f} to {high:.0f}"


def table(rows):
    """Markdown table of the worst point at each transit, with the hold-off and without."""
    lines = ["| Transit (ms) | dir_na (nA) | Pulses of B | Without hold-off: dir_na (nA) | Pulses of B |", "|---|---|---|---|---|"]
    for transit in sorted({row["transit_ms"] for row in rows}):
        same = [row for row in rows if row["transit_ms"] == transit]
        lines.append(f"| {transit:g} | {worst(same, 'dir_na')[0]:.1f} | {span(same, 'pulses_b')} | "
                     f"{worst(same, 'classic_dir_na')[0]:.1f} | {span(same, 'classic_pulses_b')} |")
    return "\n".join(lines)


def main(arguments):
    """The command bench, with the parameters that the block simulations give at its corner.

    With --table CSV it prints the worst of each transit of a sweep's CSV instead.
    """
    started = time.monotonic()
    try:
        if arguments[:1] == ["--table"] and len(arguments) == 2:
            print(table(read_csv(arguments[1])))
            return
        if arguments:
            raise BadData(f"unknown arguments {' '.join(arguments)}")
        header, netlist, folder = spice.corner()
        params = model_params.extract(header, netlist, folder)
        rows = sweep(params, header, folder)
        write_csv(rows, folder / "model_sweep.csv")
        text = report(read_csv(folder / "model_sweep.csv"))
    except (BadData, NoFigure, SimulationFailed) as error:
        print(f"model_sweep: no figures: {error}", file=sys.stderr)
        sys.exit(1)
    print(text)
    print(f"model_sweep: {len(rows)} points in {time.monotonic() - started:.1f} s")


if __name__ == "__main__":
    main(sys.argv[1:])
