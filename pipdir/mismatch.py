"""Record of the mismatch benches over many samples, from the runs that `signoff sim --out OUT/BENCH` leaves."""

import argparse
import datetime
import itertools
import math
import re
import subprocess
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import MaxNLocator

from pipdir import crossed

MARGINS = {"mc_edge": "edge_margin", "mc_flicker": "flicker_margin"}
SAMPLE = re.compile(r"^(?:(.+)_)?sample_(\d+)$")
RUN_INPUTS = ["benches", "cells", "signoff", "pipdir"]
NAMED = 5  # a pulse count held by this many samples or fewer names them


@dataclass
class Point:
    bench: str
    label: str
    runs: dict = field(default_factory=dict)

    def values(self, figure):
        """(sample, value) of every run that printed the figure, by sample."""
        return [(number, run.figures[figure][0]) for number, run in sorted(self.runs.items()) if not run.failure]


# CONFIGURATION
def value_text(value):
    return f"{value:g}" if isinstance(value, (int, float)) else str(value)


def points(config, root="."):
    """The corner and the points of each mismatch bench, from the rows that take samples on its figures."""
    found, corners = {bench: [] for bench in MARGINS}, set()
    for path, spec in crossed.spec_entries(config, root):
        bench = str(spec.get("figure", "")).partition(".")[0]
        if bench not in MARGINS or "samples" not in spec:
            continue
        if len(spec.get("corners", [])) != 1:
            raise ValueError(f"{path}: the row {spec.get('name')} must name exactly one corner")
        corners.update(spec["corners"])
        grid = {name: values if isinstance(values, list) else [values] for name, values in spec.get("at", {}).items()}
        for combination in itertools.product(*grid.values()):
            label = " ".join(f"{name}={value_text(value)}" for name, value in sorted(zip(grid, combination)))
            if label not in [point.label for point in found[bench]]:
                found[bench].append(Point(bench, label))
    missing = [bench for bench, listed in found.items() if not listed]
    if missing:
        raise ValueError(f"{config}: no row takes samples of {', '.join(missing)}")
    if len(corners) != 1:
        raise ValueError(f"{config}: the mismatch rows name the corners {', '.join(sorted(corners))}, not one")
    return corners.pop(), found


# RUNS
def read_bench(out, bench, corner, listed, samples):
    """Fill each point with its runs. A sample with no folder gets a run that says so; a folder that the
    command can't have made is an error."""
    spec = Path(out) / bench / "spec" / bench
    by_words = {frozenset(point.label.split()): point for point in listed}
    folders = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
    for folder in folders:
        match = SAMPLE.match(folder.name[len(corner) + 1:]) if folder.name.startswith(corner + "_") else None
        if not match:
            raise ValueError(f"{folder}: not a mismatch sample at {corner}")
        point = by_words.get(frozenset(crossed.point_label(match.group(1) or "").split()))
        number = int(match.group(2))
        if point is None or not 1 <= number <= samples:
            raise ValueError(f"{folder}: a run outside the {samples} samples of the points of {bench}")
        run = crossed.read_run(folder, corner)
        if not run.failure:
            for figure in ("pulses", MARGINS[bench]):
                if figure not in run.figures:
                    run.failure = f"no {figure} printed"
                elif len(run.figures[figure]) != 1:
                    raise ValueError(f"{folder}: {figure} printed {len(run.figures[figure])} times")
        point.runs[number] = run
    for point in listed:
        for number in range(1, samples + 1):
            point.runs.setdefault(number, crossed.Run(corner, point.label, failure=crossed.NOT_RUN))


def statistics(values):
    """Count, lowest value and its sample, mean, sigma (with n - 1) and the count below 1 of (sample, value) pairs."""
    if not values:
        return None
    numbers = np.array([value for _, value in values])
    lowest = min(values, key=lambda item: item[1])
    return {"count": len(values), "minimum": lowest[1], "sample": lowest[0], "mean": float(numbers.mean()),
            "sigma": float(numbers.std(ddof=1)) if len(values) > 1 else math.nan, "below": int((numbers < 1).sum())}


# RECORD
def number(value, form="{:.3f}"):
    return "" if value is None or (isinstance(value, float) and math.isnan(value)) else form.format(value)


def summary_lines(found, samples):
    lines = ["| Figure | Point | Samples with a figure | Minimum | At sample | Mean | Sigma | Below 1 |",
             "|---|---|---|---|---|---|---|---|"]
    for bench, listed in found.items():
        margin = MARGINS[bench]
        every = []
        for point in listed:
            values = point.values(margin)
            every += [((point.label, sample), value) for sample, value in values]
            lines.append(stat_line(margin, point.label, statistics(values), samples, str))
        lines.append(stat_line(margin, "every point", statistics(every), samples * len(listed),
                               lambda where: f"{where[1]} ({where[0]})"))
    return lines


def stat_line(margin, label, found, total, where):
    if found is None:
        return f"| {margin} | {label} | 0 of {total} |  |  |  |  |  |"
    return (f"| {margin} | {label} | {found['count']} of {total} | {found['minimum']:.3f} | {where(found['sample'])} | "
            f"{found['mean']:.3f} | {number(found['sigma'])} | {found['below']} |")


def row_lines(found, rows, samples):
    lines = ["| Row | Limit | Point | Samples that hold | Samples that miss |", "|---|---|---|---|---|"]
    for bench, listed in found.items():
        for row in rows:
            if row.figure != f"{bench}.pulses":
                continue
            for point in listed:
                counts = point.values("pulses")
                holding = sum(row.holds([count]) for _, count in counts)
                missing = ", ".join(str(sample) for sample, count in counts if not row.holds([count]))
                lines.append(f"| {row.name} | pulses {row.limit()} | {point.label} | {holding} of {samples} | {missing} |")
    return lines


def count_lines(found):
    """How many samples gave each pulse count, with the samples named where there are few of them."""
    lines = ["| Bench | Point | Pulses | Samples |", "|---|---|---|---|"]
    for bench, listed in found.items():
        for point in listed:
            groups = {}
            for sample, count in point.values("pulses"):
                groups.setdefault(count, []).append(sample)
            for count, numbers in sorted(groups.items()):
                names = f" ({', '.join(str(sample) for sample in numbers)})" if len(numbers) <= NAMED else ""
                lines.append(f"| {bench} | {point.label} | {count:g} | {len(numbers)}{names} |")
    return lines


def sample_lines(bench, listed, samples):
    margin = MARGINS[bench]
    header = ["Sample"] + [f"{name} ({point.label})" for point in listed for name in ("pulses", margin)]
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    for sample in range(1, samples + 1):
        cells = [str(sample)]
        for point in listed:
            run = point.runs[sample]
            if run.failure:
                cells += ["no figure", "no figure"]
            else:
                cells += [f"{run.figures['pulses'][0]:g}", f"{run.figures[margin][0]:.3f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def record(found, rows, samples, corner, day, commit, command, out):
    runs = {bench: samples * len(listed) for bench, listed in found.items()}
    failed = [(bench, point.label, sample, run.failure) for bench, listed in found.items() for point in listed
              for sample, run in sorted(point.runs.items()) if run.failure]
    commands = "<br>".join(f"`{command.format(bench=bench)}`" for bench in found)
    lines = [
        f"<!-- Generated by pipdir/mismatch.py, which `make mismatch-100` runs, from {out}; not edited by hand. -->",
        f"# Mismatch over {samples} samples",
        "",
        f"We ran the two mismatch benches at {corner} with {samples} samples each, outside CI, whose rows mismatch_fires "
        "and mismatch_silent take 20. Both benches simulate the schematic core with its estimated wire loads. "
        "Sample N draws its mismatch from seed N at every point of a bench.",
        "",
        "On the 50 ms edge, edge_margin is the peak of the rectified differentiator current over the threshold "
        "current. In 20 ms of 10% 120 Hz flicker, flicker_margin is the threshold current over that peak. A margin "
        "above 1 means that the sample fires on the edge or stays silent in the flicker. Note that neither margin "
        "includes the mismatch of the stage's own mirror.",
        "",
        "| Run | |",
        "|---|---|",
        f"| Date | {day} |",
        f"| Commit | {commit} |",
        f"| Commands | {commands} |",
        "| Runs | " + ", ".join(f"{count} of {bench}" for bench, count in runs.items())
        + f", {len(failed)} without a figure |",
        "",
        "## Summary",
        "",
        *summary_lines(found, samples),
        "",
        *row_lines(found, rows, samples),
        "",
        *count_lines(found),
        "",
    ]
    if failed:
        lines += ["Runs without a figure:", "", "| Bench | Point | Sample | Reason |", "|---|---|---|---|"]
        lines += [f"| {bench} | {label} | {sample} | {reason.replace('|', '/')[:120]} |" for bench, label, sample, reason in failed]
    else:
        lines.append("Every run printed its figures.")
    for bench, listed in found.items():
        lines += ["", f"## {bench}", "", *sample_lines(bench, listed, samples)]
    return "\n".join(lines) + "\n"


# PLOT
def plot(found, samples, corner, caption, output):
    figure, axes = plt.subplots(1, len(found), figsize=(10, 6.25))
    for axis, (bench, listed) in zip(np.atleast_1d(axes), found.items()):
        margin = MARGINS[bench]
        values = {point.label: [value for _, value in point.values(margin)] for point in listed}
        pooled = [value for listed_values in values.values() for value in listed_values]
        if pooled:
            bins = np.linspace(min(min(pooled), 0.9), max(pooled), 31)
            for label, listed_values in values.items():
                axis.hist(listed_values, bins=bins, histtype="step", linewidth=1.5, label=label)
        else:
            axis.text(0.5, 0.5, "no sample printed a margin", transform=axis.transAxes, ha="center")
        axis.axvline(1, color="red", linestyle="--", label="margin 1")
        axis.set_title(f"{margin} ({bench})")
        axis.set_xlabel(margin)
        axis.set_ylabel("samples")
        axis.yaxis.set_major_locator(MaxNLocator(integer=True))
        axis.legend(fontsize="small")
    figure.suptitle(f"{samples} mismatch samples at {corner}, schematic core\n" + textwrap.fill(caption, 110), fontsize="medium")
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=80)
    plt.close(figure)


# COMMAND LINE
def git(*words):
    done = subprocess.run(["git", *words], capture_output=True, text=True)
    if done.returncode:
        raise ValueError(f"git {' '.join(words)}: {done.stderr.strip()}")
    return done.stdout.strip()


def commit_text():
    """The commit, and the files of the runs' inputs that differ from it."""
    commit = git("rev-parse", "--short", "HEAD")
    changed = git("diff", "--name-only", "HEAD", "--", *RUN_INPUTS)
    if changed:
        return f"{commit}, with changes to " + ", ".join(changed.splitlines())
    return commit


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m pipdir.mismatch")
    parser.add_argument("out", help="folder that holds OUT/BENCH of each bench's signoff sim")
    parser.add_argument("--config", default="signoff/pipdir.toml")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--command", required=True, help="the signoff sim command, with {bench}")
    parser.add_argument("--record", type=Path, required=True)
    parser.add_argument("--plot", type=Path, required=True)
    options = parser.parse_args(arguments)
    if options.samples < 2:
        raise ValueError("a sigma needs at least 2 samples")
    if not Path(options.out).is_dir():
        raise ValueError(f"{options.out}: no run folder")

    corner, found = points(options.config)
    for bench, listed in found.items():
        read_bench(options.out, bench, corner, listed, options.samples)
    if all(run.failure for listed in found.values() for point in listed for run in point.runs.values()):
        raise ValueError(f"{options.out}: no run printed a figure")

    day, commit = datetime.date.today().isoformat(), commit_text()
    text = record(found, crossed.rows(options.config, "."), options.samples, corner, day, commit, options.command, options.out)
    options.record.parent.mkdir(parents=True, exist_ok=True)
    options.record.write_text(text)
    plot(found, options.samples, corner, f"make mismatch-100 on {day}, commit {commit}", options.plot)
    failed = sum(bool(run.failure) for listed in found.values() for point in listed for run in point.runs.values())
    if failed:
        raise ValueError(f"{failed} runs without a figure, listed in {options.record}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ValueError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
