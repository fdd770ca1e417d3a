import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from pipdir import model_sweep
from pipdir.measure import NoFigure
from pipdir.model_sweep import Point
from pipdir.waves import BadData

VDD = 1.8
STEP = 10e-6

# The kit's typical device models, which the bench's photodiode needs.
KIT_FILES = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice", "continuous/parameters_cap_nom.spice",
             "continuous/models_global.spice", "continuous/models_fet.spice", "continuous/models_bjt.spice",
             "continuous/models_diodes.spice", "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             "corners/tt.spice", "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
             "rescap/res_typical__cap_typical__lin.spice"]


def table_of(stop, output=None, triggers=None, index=0):
    """A sweep table of one point: the middle output in A and each trigger as (start, end) pulses, active low."""
    time = np.arange(0, stop + STEP / 2, STEP)
    table = {"time": time, f"i(v.xsense{index}_b.vsense)": output(time) if output else 0 * time}
    for pixel in "abc":
        trigger = np.full_like(time, VDD)
        for start, end in (triggers or {}).get(pixel, []):
            trigger[(time >= start) & (time < end)] = 0
        table[f"v(xrow{index}.trig_{pixel})"] = trigger
    return table


def row(transit_ms, dir_na, classic_dir_na=0.0, direction=1):
    found = {"transit_ms": transit_ms, "direction": direction, "polarity": 1, "ibg": "100p", "dir_na": dir_na,
             "classic_dir_na": classic_dir_na}
    found.update({f"{prefix}pulses_{pixel}": 1 for prefix in ("", "classic_") for pixel in "abc"})
    return found


def test_crossings_and_window_follow_the_row_benches():
    rightward, leftward = Point(10e-3, 1, 1, "1n"), Point(10e-3, -1, 1, "1n")
    assert rightward.crossings() == pytest.approx({"a": 5e-3, "b": 15e-3, "c": 25e-3})
    assert leftward.crossings() == pytest.approx({"a": 25e-3, "b": 15e-3, "c": 5e-3})
    assert rightward.window() == pytest.approx((26.5e-3, 30.5e-3))
    assert leftward.window() == pytest.approx((16.5e-3, 20.5e-3))


def test_sweep_has_every_transit_direction_polarity_and_background():
    assert {1, 2, 3, 5, 7, 10, 15, 20, 30, 50, 70, 100} <= set(model_sweep.TRANSITS_MS)
    found = model_sweep.points(2)
    assert len(found) == 8
    assert {(point.direction, point.polarity, point.ibg) for point in found} == {
        (direction, polarity, ibg) for direction in (1, -1) for polarity in (1, -1) for ibg in ("100p", "10n")}


def test_dir_na_is_the_lowest_output_in_the_window_times_the_direction():
    point = Point(10e-3, 1, 1, "1n")

    def output(time):
        value = np.where(time > 26e-3, 100e-9, 0.0)
        value[(time > 28e-3) & (time < 28.5e-3)] = 60e-9
        return value

    figures = model_sweep.point_figures(table_of(32e-3, output), VDD, 0, point)
    assert figures["dir_na"] == pytest.approx(60, abs=0.01)


def test_dir_na_turns_with_the_direction():
    point = Point(10e-3, -1, 1, "1n")
    figures = model_sweep.point_figures(table_of(22e-3, lambda time: np.full_like(time, -100e-9)), VDD, 0, point)
    assert figures["dir_na"] == pytest.approx(100, abs=0.01)
    figures = model_sweep.point_figures(table_of(22e-3, lambda time: np.full_like(time, 100e-9)), VDD, 0, point)
    assert figures["dir_na"] == pytest.approx(-100, abs=0.01)


def test_dir_na_ignores_the_output_outside_the_window():
    point = Point(10e-3, 1, 1, "1n")

    def output(time):
        return np.where((time > 26.4e-3) & (time < 30.6e-3), 100e-9, -100e-9)

    assert model_sweep.point_figures(table_of(32e-3, output), VDD, 0, point)["dir_na"] == pytest.approx(100, abs=0.01)


def test_pulses_are_counted_on_the_active_low_trigger():
    # B's second pulse is still running when the run ends, which a count on the trigger itself would miss.
    triggers = {"a": [(5e-3, 5.2e-3)], "b": [(15e-3, 15.2e-3), (31.9e-3, 33e-3)]}
    figures = model_sweep.point_figures(table_of(32e-3, triggers=triggers), VDD, 0, Point(10e-3, 1, 1, "1n"))
    assert (figures["pulses_a"], figures["pulses_b"], figures["pulses_c"]) == (1, 2, 0)


def test_point_figures_fail_on_a_missing_vector_or_a_short_run():
    point = Point(10e-3, 1, 1, "1n")
    table = table_of(32e-3)
    del table["v(xrow0.trig_c)"]
    with pytest.raises(BadData):
        model_sweep.point_figures(table, VDD, 0, point)
    with pytest.raises(NoFigure):
        model_sweep.point_figures(table_of(29e-3), VDD, 0, point)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_lowest_point_in_either_order(order):
    rows = [row(2, 98.5), row(100, -3.2, direction=-1)][::order]
    value, where = model_sweep.worst(rows, "dir_na")
    assert value == -3.2 and where["transit_ms"] == 100


def test_report_prints_the_worst_and_a_line_a_point():
    text = model_sweep.report([row(2, 98.5, classic_dir_na=0.4), row(50, 99.0, classic_dir_na=97.0)])
    lines = text.splitlines()
    assert lines[0] == "dir_na = 98.5"
    assert lines[1] == "classic_dir_na_worst = 0.4"
    assert len(lines) == 4
    assert all(" = " not in line for line in lines[2:])


def test_csv_keeps_every_point(tmp_path):
    rows = [row(1, 100.0, 0.1), row(100, 0.02, 0.0, direction=-1)]
    model_sweep.write_csv(rows, tmp_path / "sweep.csv")
    assert model_sweep.read_csv(tmp_path / "sweep.csv") == rows


def test_csv_fails_when_missing_garbled_or_empty(tmp_path):
    with pytest.raises(BadData):
        model_sweep.read_csv(tmp_path / "none.csv")
    model_sweep.write_csv([row(1, 100.0)], tmp_path / "sweep.csv")
    text = (tmp_path / "sweep.csv").read_text()
    (tmp_path / "garbled.csv").write_text(text.replace("100", "1O0"))
    with pytest.raises(BadData):
        model_sweep.read_csv(tmp_path / "garbled.csv")
    (tmp_path / "short.csv").write_text(text.replace(",classic_pulses_c", ""))
    with pytest.raises(BadData):
        model_sweep.read_csv(tmp_path / "short.csv")
    (tmp_path / "empty.csv").write_text(text.splitlines()[0] + "\n")
    with pytest.raises(BadData):
        model_sweep.read_csv(tmp_path / "empty.csv")


def test_model_card_takes_only_the_model_parameters():
    card = model_sweep.model_card({"c_dif": 1e-12, "holdoff": 1}, 0)
    assert "+ c_dif=1e-12" in card and "+ holdoff=0" in card and "holdoff=1" not in card
    with pytest.raises(BadData):
        model_sweep.model_card({"c_diff": 1e-12}, 1)
    with pytest.raises(BadData):
        model_sweep.model_card({"c_dif": float("nan")}, 1)


def test_every_fixed_parameter_is_in_the_model():
    names = set(model_sweep.parameter_names())
    assert {"gain_transient", "slope_factor", "c_dif", "i_threshold", "c_hold", "i_hold", "i_fac_leak", "c_fac", "i_dir_leak",
            "c_dir", "v_dir_drop", "i_tail", "v_ota_half", "v_ota_width", "v_steer", "holdoff"} <= names


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    """The model compiled by OpenVAF and a header of the kit's typical models; a missing tool fails."""
    folder = tmp_path_factory.mktemp("model")
    openvaf = shutil.which("openvaf") or "/usr/local/bin/openvaf"
    done = subprocess.run([openvaf, str(model_sweep.MODEL), "-o", str(folder / "pixel.osdi")], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    kit = os.environ.get("PDK_ROOT")
    assert kit, "PDK_ROOT is not set"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1", ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    lines += [f".include {kit}/sky130A/libs.tech/combined/{name}" for name in KIT_FILES]
    lines += [".option gmin=1e-14 abstol=1e-15 method=gear", ".temp 27", ".param vdd=1.8"]
    (folder / "header.spice").write_text("\n".join(lines) + "\n")
    return folder


def test_model_row_gives_the_edge_direction(compiled, tmp_path):
    point = Point(2e-3, 1, -1, "1n")
    table, supply = model_sweep.simulate({}, 1, [point], compiled / "header.spice", tmp_path, compiled / "pixel.osdi")
    figures = model_sweep.point_figures(table, supply, 0, point)
    assert supply == 1.8
    assert 90 < figures["dir_na"] < 110
    assert (figures["pulses_a"], figures["pulses_b"], figures["pulses_c"]) == (1, 1, 1)


def test_model_row_without_holdoff_loses_the_sign_at_1_ms(compiled, tmp_path):
    point = Point(1e-3, -1, -1, "1n")
    table, supply = model_sweep.simulate({}, 0, [point], compiled / "header.spice", tmp_path, compiled / "pixel.osdi")
    figures = model_sweep.point_figures(table, supply, 0, point)
    assert figures["dir_na"] < 50
    assert figures["pulses_b"] == 2


def test_a_simulation_that_fails_raises(compiled, tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    with pytest.raises(model_sweep.SimulationFailed):
        model_sweep.simulate({}, 1, [Point(2e-3, 1, 1, "1n")], tmp_path / "header.spice", tmp_path / "run", compiled / "pixel.osdi")
    with pytest.raises(model_sweep.SimulationFailed):
        model_sweep.simulate({}, 1, [Point(2e-3, 1, 1, "1n")], compiled / "header.spice", tmp_path / "run", tmp_path / "none.osdi")


def test_command_fails_without_its_inputs(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "pipdir.model_sweep"], cwd=model_sweep.ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "dir_na" not in done.stdout
    done = subprocess.run([sys.executable, "-m", "pipdir.model_sweep", "--defaults"],
                          cwd=model_sweep.ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "unknown arguments" in done.stderr


def test_table_gives_the_worst_of_each_transit_and_the_spread_of_pulses():
    rows = [row(2, 99.0, 20.0), row(2, 97.5, 30.0, direction=-1), row(10, 100.0, 100.0)]
    rows[1]["classic_pulses_b"] = 2
    lines = model_sweep.table(rows).splitlines()
    assert lines[2] == "| 2 | 97.5 | 1 | 20.0 | 1 to 2 |"
    assert lines[3] == "| 10 | 100.0 | 1 | 100.0 | 1 |"
