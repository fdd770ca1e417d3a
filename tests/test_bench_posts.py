import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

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


# SIGN
def test_sign_of_a_rightward_edge(tmp_path):
    folder = write_row(tmp_path / "run", sign=1, iout_b=step_at(30e-3, 100e-9), pulses={"b": [(25e-3, 25.3e-3)]})
    code, figures, _ = run_post("sign", folder)
    assert code == 0
    assert figures["dir_na"] == [pytest.approx(100, rel=1e-3)]
    assert figures["pulses_b"] == [1] and figures["pulses_a"] == [0]


def test_sign_turns_with_the_direction(tmp_path):
    folder = write_row(tmp_path / "run", sign=-1, iout_b=step_at(30e-3, 100e-9))
    assert run_post("sign", folder)[1]["dir_na"] == [pytest.approx(-100, rel=1e-3)]


def test_sign_takes_the_lowest_point_of_the_window(tmp_path):
    folder = write_row(tmp_path / "run", iout_b=step_at(30e-3, 100e-9, dip=(33e-3, 33.5e-3, 40e-9)))
    assert run_post("sign", folder)[1]["dir_na"] == [pytest.approx(40, rel=1e-3)]


def test_sign_fails_on_a_window_past_the_run(tmp_path):
    folder = write_row(tmp_path / "run", stop=34e-3, iout_b=step_at(30e-3, 100e-9))
    code, figures, error = run_post("sign", folder)
    assert code == 1 and not figures and "outside the run" in error


def test_sign_fails_without_its_parameters(tmp_path):
    folder = write_row(tmp_path / "run", iout_b=step_at(30e-3, 100e-9))
    (folder / "meta.txt").unlink()
    code, figures, _ = run_post("sign", folder)
    assert code == 1 and not figures


def test_sign_fails_on_a_direction_that_is_not_a_sign(tmp_path):
    folder = write_row(tmp_path / "run", sign=2, iout_b=step_at(30e-3, 100e-9))
    assert run_post("sign", folder)[0] == 1


# BAR
def test_bar_counts_each_edge_of_each_pixel(tmp_path):
    edges = (20e-3, 22e-3, 24e-3)
    pulses = {pixel: [(edge, edge + 0.3e-3), (edge + 20e-3, edge + 20.3e-3)] for pixel, edge in zip("abc", edges)}
    pulses["b"].append((edges[1] + 21e-3, edges[1] + 21.2e-3))
    folder = write_row(tmp_path / "run", pulses=pulses, edges=edges, back=20e-3, window=(26e-3, 30e-3))
    code, figures, _ = run_post("bar", folder)
    assert code == 0
    assert figures["pulses"] == [1, 1, 1, 2, 1, 1]


def test_bar_charges_a_stray_pulse_to_the_rising_edge(tmp_path):
    edges = (20e-3, 22e-3, 24e-3)
    pulses = {pixel: [(edge, edge + 0.3e-3), (edge + 20e-3, edge + 20.3e-3)] for pixel, edge in zip("abc", edges)}
    pulses["c"].insert(0, (5e-3, 5.2e-3))
    folder = write_row(tmp_path / "run", pulses=pulses, edges=edges, back=20e-3, window=(26e-3, 30e-3))
    assert run_post("bar", folder)[1]["pulses"] == [1, 1, 1, 1, 2, 1]


def test_bar_sees_a_missed_edge(tmp_path):
    edges = (20e-3, 22e-3, 24e-3)
    pulses = {pixel: [(edge, edge + 0.3e-3)] for pixel, edge in zip("abc", edges)}
    folder = write_row(tmp_path / "run", pulses=pulses, edges=edges, back=20e-3, window=(26e-3, 30e-3))
    assert run_post("bar", folder)[1]["pulses"] == [1, 0, 1, 0, 1, 0]


# FLICKER
@pytest.mark.parametrize("larger, smaller", [("a", "b"), ("b", "a")])
def test_flicker_gives_the_largest_millisecond_mean_of_any_output(tmp_path, larger, smaller):
    # A 1 MHz ripple of 40 nA that the 10 us samples alias to a steady 12 nA
    omega = 2 * np.pi * 1e6

    def rippled(level):
        return lambda time: level + 40e-9 * np.sin(omega * time + 0.3)

    def charge(level):
        return lambda time: level * time + 40e-9 / omega * (np.cos(0.3) - np.cos(omega * time + 0.3))

    levels = {larger: -3e-9, smaller: 1e-9}
    folder = write_row(tmp_path / "run", stop=21e-3, iout_a=rippled(levels["a"]), iout_b=rippled(levels["b"]),
                       charges={pixel: charge(level) for pixel, level in levels.items()})
    code, figures, _ = run_post("flicker", folder)
    assert code == 0
    assert figures["iout_na"] == [pytest.approx(3, rel=0.05)]
    assert figures["pulses"] == [0]


def test_flicker_counts_pulses_of_every_pixel(tmp_path):
    folder = write_row(tmp_path / "run", stop=21e-3, pulses={"a": [(3e-3, 3.1e-3)], "c": [(9e-3, 9.1e-3), (15e-3, 15.1e-3)]})
    assert run_post("flicker", folder)[1]["pulses"] == [3]


def test_flicker_fails_on_a_short_run(tmp_path):
    folder = write_row(tmp_path / "run", stop=15e-3)
    assert run_post("flicker", folder)[0] == 1


# START-UP
def test_startup_reports_early_pulses_and_facilitation_at_the_edge(tmp_path):
    edges = (101e-3, 111e-3, 121e-3)
    folder = write_row(tmp_path / "run", stop=130e-3, edges=edges, window=(122.5e-3, 126.5e-3), iout_b=step_at(121e-3, 90e-9),
                       pulses={"a": [(12e-3, 12.2e-3), (101e-3, 101.3e-3)], "b": [(111e-3, 111.3e-3)]})
    code, figures, _ = run_post("startup", folder)
    assert code == 0
    assert figures["dir_na"] == [pytest.approx(90, rel=1e-3)]
    assert figures["early_pulses"] == [1]
    assert figures["fac_a_v"] == [pytest.approx(VDD)]
