"""Record of the block benches at the crossed corners, from the runs that `signoff sim --out SIM/BENCH` leaves.

    python3 -m pipdir.crossed doc/crossed_corners.md benches/crossed.toml build/signoff/crossed BENCH [BENCH ...]
"""

import datetime
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
TABLE_ROW = re.compile(r"^\|(.+)\|\s*$")
BAR = re.compile(r"(?<!\\)\|")  # a cell's own bar is written \|
NO_FIGURES = re.compile(r"^post: no figures: (.+)$", re.M)
NOT_RUN = "not run: no run folder"


@dataclass
class Row:
    name: str
    figure: str
    low: float | None = None
    high: float | None = None
    unit: str = ""
    statistic: str | None = None

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.low is not None:
            return f"at least {self.low:g}{unit}"
        return f"at most {self.high:g}{unit}"

    def holds(self, values):
        return all((self.low is None or value >= self.low) and (self.high is None or value <= self.high) for value in values)


@dataclass
class Run:
    corner: str
    point: str
    figures: dict = field(default_factory=dict)
    failure: str | None = None


# CONFIGURATION
def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such configuration")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None


def corners(config):
    """The [[corner]] entries of the configuration itself, not of what it includes."""
    found = read_toml(config).get("corner", [])
    if not found:
        raise ValueError(f"{config}: no [[corner]] of its own")
    for corner in found:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            raise ValueError(f"{config}: a corner lacks {', '.join(missing)}")
    return found


def spec_entries(config, root):
    """(file, entry) for every [[spec]] entry of the configuration and the files that it includes, innermost first."""
    files, path = [], Path(config)
    while path is not None:
        if path in [known for known, _ in files]:
            raise ValueError(f"{path}: included twice")
        data = read_toml(path)
        files.append((path, data))
        path = Path(root) / data["include"] if "include" in data else None
    return [(path, spec) for path, data in reversed(files) for spec in data.get("spec", [])]


def rows(config, root):
    """Every [[spec]] row with a min or a max, innermost file first."""
    found = []
    for path, spec in spec_entries(config, root):
        if "min" not in spec and "max" not in spec:
            continue
        try:
            found.append(Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"), spec.get("unit", ""),
                             spec.get("statistic")))
        except KeyError as error:
            raise ValueError(f"{path}: a row lacks {error}") from None
    return found


# RUNS
def point_label(suffix):
    """'ibg_100p_polarity_1.0' as 'ibg=100p polarity=1.0'; a name that does not pair up stays as it is."""
    if not suffix:
        return ""
    words = suffix.split("_")
    if len(words) % 2:
        return suffix
    return " ".join(f"{name}={value}" for name, value in zip(words[::2], words[1::2]))


def read_run(folder, corner):
    run = Run(corner, point_label(folder.name[len(corner) + 1:]))
    texts = {}
    for name in ("run.log", "post.log"):
        log = folder / name
        texts[name] = log.read_text(errors="replace") if log.is_file() else ""
        for figure, value in FIGURE.findall(texts[name]):
            try:
                run.figures.setdefault(figure, []).append(float(value))
            except ValueError:
                raise ValueError(f"{log}: the figure {figure} is '{value}', not a number") from None
    if not run.figures:
        reason = NO_FIGURES.search(texts["post.log"])
        if reason:
            run.failure = reason.group(1).strip()
        else:
            last = [line.strip() for line in texts["run.log"].splitlines() if line.strip()]
            run.failure = f"the log ends: {last[-1]}" if last else "no log"
    return run


def runs(sim, bench, names):
    """Runs of one bench, by corner. A corner with no run folder gets one run that says so."""
    spec = Path(sim) / bench / "spec" / bench
    folders = sorted(path for path in spec.glob("*") if path.is_dir()) if spec.is_dir() else []
    found = {name: [] for name in names}
    for folder in folders:
        matches = [name for name in names if folder.name == name or folder.name.startswith(name + "_")]
        if matches:
            corner = max(matches, key=len)
            found[corner].append(read_run(folder, corner))
    for name, listed in found.items():
        if not listed:
            listed.append(Run(name, "", failure=NOT_RUN))
    return found


def signoff_table(sim, bench):
    """The lines of the table of rows that `signoff sim` left for a bench, header first; None if it left none.

    A table with a header and no row means that signoff judged no row in these runs. A garbled table is an error.
    """
    path = Path(sim) / bench / "spec" / "table.md"
    if not path.is_file():
        return None
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not all(TABLE_ROW.match(line) for line in lines):
        raise ValueError(f"{path}: not a table with a header")
    width = len(BAR.findall(lines[0]))
    if any(len(BAR.findall(line)) != width for line in lines):
        raise ValueError(f"{path}: rows of unequal width")
    return lines


def netlists(sim, bench):
    """'bias, ftc (schematic)', from the netlists (CELL.KIND.spice) that `signoff sim` used for a bench."""
    kinds = {}
    for path in sorted((Path(sim) / bench / "netlists").glob("*.*.spice")):
        cell, kind = path.name.split(".")[:2]
        kinds.setdefault(kind, []).append(cell)
    return "; ".join(f"{', '.join(cells)} ({kind})" for kind, cells in kinds.items())


# JUDGEMENT
def verdicts(bench, run, every):
    """(row, text) for each row on a figure that the run printed."""
    result = []
    for row in every:
        owner, _, figure = row.figure.partition(".")
        if owner != bench or figure not in run.figures:
            continue
        if row.statistic:
            result.append((row, "not judged (the row limits the " + row.statistic + " of its mismatch samples)"))
        elif row.holds(run.figures[figure]):
            result.append((row, "holds"))
        else:
            result.append((row, f"misses ({row.limit()})"))
    return result


def summary(bench, listed, every):
    """One cell of the summary: the rows missed, the runs without a figure, or that every row holds."""
    failed = [run for run in listed if run.failure]
    missed = list(dict.fromkeys(row.name for run in listed for row, text in verdicts(bench, run, every)
                                if text.startswith("misses")))
    words = []
    if missed:
        words.append("misses " + ", ".join(missed))
    if failed:
        words.append(f"{len(failed)} of {len(listed)} runs without a figure")
    if not words:
        judged = any(text == "holds" for run in listed for _, text in verdicts(bench, run, every))
        words.append("every row holds" if judged else "no row")
    return "; ".join(words)


# RECORD
def cell(values):
    return ", ".join(f"{value:.5g}" for value in values)


def bench_section(bench, found, every, table, used):
    names = list(dict.fromkeys(name for listed in found.values() for run in listed for name in run.figures))
    lines = [f"## {bench}", "", f"Netlists: {used}." if used else "The netlists of these runs are not recorded.", ""]
    on_bench = [row for row in every if row.figure.partition(".")[0] == bench]
    if on_bench:
        lines += ["Rows on its figures: " + "; ".join(f"{row.name} ({row.figure.partition('.')[2]}, {row.limit()})"
                                                       for row in on_bench) + ".", ""]
    lines += ["| " + " | ".join(["Corner", "Point", *names, "Rows"]) + " |", "|---" * (len(names) + 3) + "|"]
    for corner, listed in found.items():
        for run in listed:
            if run.failure:
                text = "no figure: " + run.failure.replace("|", "/")[:120]
            else:
                text = "; ".join(f"{row.name} {verdict}" for row, verdict in verdicts(bench, run, every)) or "no row"
            figures = [cell(run.figures.get(name, [])) for name in names]
            lines.append("| " + " | ".join([corner, run.point, *figures, text]) + " |")
    if table is None:
        lines += ["", "`signoff sim` left no table of rows for this bench."]
    elif len(table) == 2:
        lines += ["", "`signoff sim` judged no row in these runs."]
    else:
        lines += ["", "Rows as `signoff sim` judged them over these runs:", "", *table]
    return lines


def record(config, sim, benches, day, root="."):
    if not benches:
        raise ValueError("name at least one bench")
    if not Path(sim).is_dir():
        raise ValueError(f"{sim}: no run folder")
    every, crossed = rows(config, root), corners(config)
    names = [corner["name"] for corner in crossed]
    found = {bench: runs(sim, bench, names) for bench in benches}
    tables = {bench: signoff_table(sim, bench) for bench in benches}
    if all(run.failure == NOT_RUN for by_corner in found.values() for listed in by_corner.values() for run in listed):
        raise ValueError(f"{sim}: no run of any bench")

    lines = [
        f"<!-- Generated by pipdir/crossed.py, which `make crossed` runs, from {sim}; not edited by hand. -->",
        "# Crossed corners",
        "",
        "The locked corners pair the slow process with the low supply and cold, and the fast process with the high "
        "supply and heat. The specification's ranges (1.62 to 1.98 V, 0 to 70 C, every process and passive corner) "
        "also allow the crossings below, which CI does not run. We run each block's shortest bench there with "
        f"`make crossed` (the commands are in the Makefile). The runs were made on {day}.",
        "",
        "| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for corner in crossed:
        passives = corner.get("res", "typical") if corner.get("res") == corner.get("cap") else f"{corner.get('res')} and {corner.get('cap')}"
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {passives} |")
    lines += [
        "",
        "A figure is held to every row of the sign-off configuration (locked or the project's own) that names it, "
        "at every point run here, whatever corners and points the row names itself. It holds when every value "
        "printed lies within the row's limits. A run that failed or printed no figure is listed with its reason. "
        "Below each bench, the table that `signoff sim` left judges the same rows over these corners by its own "
        "rules, which also refuse a figure that seems to lack its unit's prefix or meets a lone maximum only by being "
        "negative.",
        "",
        "## Summary",
        "",
        "| Bench | " + " | ".join(names) + " |",
        "|---" * (len(names) + 1) + "|",
    ]
    for bench, by_corner in found.items():
        lines.append(f"| {bench} | " + " | ".join(summary(bench, by_corner[name], every) for name in names) + " |")
    for bench, by_corner in found.items():
        lines += [""] + bench_section(bench, by_corner, every, tables[bench], netlists(sim, bench))
    return "\n".join(lines) + "\n"


def main(output, config, sim, *benches):
    text = record(config, sim, list(benches), datetime.date.today().isoformat())
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except (ValueError, TypeError, OSError) as error:
        print(f"crossed: {error}", file=sys.stderr)
        sys.exit(1)
