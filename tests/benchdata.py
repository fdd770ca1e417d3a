"""Run folders of known content, written as the decks write them, and a runner for the post scripts."""

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).parent.parent
VDD = 1.8
STEP = 10e-6


def run_post(module, folder):
    done = subprocess.run([sys.executable, "-m", f"benches.{module}", str(folder)], cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures.setdefault(name, []).append(float(value))
    return done.returncode, figures, done.stderr


def logic(time, pulses):
    high = np.zeros_like(time)
    for rise, fall in pulses:
        high[(time >= rise) & (time < fall)] = VDD
    return high


def write_row(folder, sign=1, pulses=None, iout_b=None, iout_a=None, stop=60e-3, edges=(20e-3, 25e-3, 30e-3), back=1e3,
              window=(31.1e-3, 35.1e-3), charges=None):
    """Row bench data of known content, as the row decks write it.

    The decks integrate each output at the simulator's own steps, so a test may give that running charge exactly.
    """
    time = np.arange(0, stop + STEP / 2, STEP)
    pulses = pulses or {}
    currents = {"a": iout_a(time) if iout_a else 0 * time, "b": iout_b(time) if iout_b else 0 * time, "c": 0 * time}
    columns = {"time": time}
    for pixel in "abc":
        columns[f"v(xrow.x{pixel}.pulse)"] = logic(time, pulses.get(pixel, []))
    for pixel in "abc":
        columns[f"v(xrow.fac_{pixel})"] = np.full_like(time, VDD)
    for name in ["v(xrow.xb.vright)", "v(xrow.xb.vleft)", "v(xrow.xb.vpr)", "v(xrow.xb.vdif)"]:
        columns[name] = 0 * time
    for pixel in "abc":
        columns[f"i(v.xsense_{pixel}.vsense)"] = currents[pixel]
    for pixel in "abc":
        charge = np.concatenate([[0], np.cumsum((currents[pixel][1:] + currents[pixel][:-1]) / 2 * np.diff(time))])
        columns[f"charge_{pixel}"] = charges[pixel](time) if charges and pixel in charges else charge
    folder.mkdir(exist_ok=True)
    lines = [" ".join(columns)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns.values())]
    (folder / "tran.txt").write_text("\n".join(lines) + "\n")
    meta = {"window_start": window[0], "window_stop": window[1], "edge_a": edges[0], "edge_b": edges[1], "edge_c": edges[2],
            "back_delay": back, "supply": VDD, "sign": sign}
    (folder / "meta.txt").write_text("".join(f"{name} {value}\n" for name, value in meta.items()))
    return folder


def step_at(when, level, dip=None):
    def current(time):
        value = np.where(time >= when, level, 0.0)
        if dip:
            value = np.where((time > dip[0]) & (time < dip[1]), dip[2], value)
        return value
    return current


def write_table(folder, columns, meta):
    folder.mkdir(exist_ok=True)
    lines = [" ".join(columns)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns.values())]
    (folder / "tran.txt").write_text("\n".join(lines) + "\n")
    (folder / "meta.txt").write_text("".join(f"{name} {value}\n" for name, value in meta.items()))
    return folder


def write_ac(folder, frequency, columns):
    folder.mkdir(exist_ok=True)
    names = " ".join(f"{name} {name}" for name in columns)
    rows = [" ".join([f"{f:.9e}"] + [f"{part:.9e}" for value in values for part in (value.real, value.imag)])
            for f, *values in zip(frequency, *columns.values())]
    (folder / "ac.txt").write_text(f"frequency {names}\n" + "\n".join(rows) + "\n")
    return folder


# DOUBLE PULSE BENCH
CROSS = 40e-3
TRANSIT = 15e-3


def bump(time, centre, height):
    return height * np.exp(-((time - centre) / 0.2e-3) ** 2)


def free_node(time, releases):
    """free is low from each (fall, rise) pair's fall to its rise: the power-up blanking and each hold-off."""
    level = np.full_like(time, VDD)
    for fall, rise in releases:
        level[(time >= fall) & (time < rise)] = 0.0
    return level


def double_pulse_run(folder, classic, product, releases, merged, bumps=((40.3e-3, 0.1),), transit=TRANSIT):
    time = np.arange(0, 60e-3, 10e-6)
    classic_vdif = 0.2 + sum(bump(time, centre, height) for centre, height in bumps)
    columns = {"time": time, "v(hit)": logic(time, classic), "v(pulse)": logic(time, product),
               "v(xthr.free)": free_node(time, releases), "v(merged)": logic(time, merged),
               "v(vdif_classic)": classic_vdif, "v(xclassic.vpr)": 0.9 + 0 * time, "v(vdif)": 0.2 + 0 * time,
               "v(vpr)": 0.6 + 0 * time}
    return write_table(folder, columns, {"cross": CROSS, "supply": VDD, "transit": transit})


# Power-up blanking ends at 10 ms; the hold-off from the pulse at 40.3 ms ends at 50.5 ms.
RELEASES = [(0, 10e-3), (40.3e-3, 50.5e-3)]


# OUTPUT CURRENT AND PERSISTENCE BENCHES
def output_run(folder, sign, level, names):
    """The triggered direction node charges at 5 ms; the output holds level from 5.1 ms and decays to 0 from 15 to 35 ms."""
    time = np.arange(0, 45e-3, 10e-6)
    held = np.interp(time, [0, 5e-3, 5.1e-3, 15e-3, 35e-3, 45e-3], [0, 0, level, level, 0, 0])
    node = np.interp(time, [0, 5e-3, 5.1e-3, 45e-3], [0, 0, VDD, 0.2])
    columns = {"time": time, "i(v.xsense.vsense)": sign * held, "v(vright)": node if sign > 0 else 0 * time,
               "v(vleft)": node if sign < 0 else 0 * time}
    return write_table(folder, columns, names)
