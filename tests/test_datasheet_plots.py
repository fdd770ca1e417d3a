from pathlib import Path

import matplotlib.image
import pytest

from benchdata import RELEASES, double_pulse_run, output_run
from pipdir import datasheet_plots

ROOT = Path(__file__).parent.parent
SWEEP = ROOT / "tests" / "cases" / "model_sweep.csv"
SCAN = ROOT / "doc" / "double_pulse_scan.md"
PLOTS = ["block_diagram", "output_current", "persistence", "double_pulse", "transit"]

VALUES = [
    ("output_current", "tt direction=1 temp=0 vout=1.2", "101", "nA", "schematic"),
    ("output_current", "tt direction=1 temp=0 vout=0.6", "104", "nA", "schematic"),
    ("output_current", "tt direction=-1 temp=0 vout=0.6", "99", "nA", "schematic"),
    ("output_current", "ss_cold direction=-1 temp=0 vout=0.6", "98", "nA", "schematic"),
    ("persistence", "tt direction=1 temp=0", "20", "ms", "schematic"),
    ("persistence", "ss_cold direction=-1 temp=0", "20", "ms", "schematic"),
    ("mismatch_latency_spread", '"tt ibg=100p polarity=1, sigma of 20 samples"', "0.04", "ms", "schematic"),
    ("double_pulse_classic", "tt", "2.0", "", "schematic"),
    ("sign_2ms", "tt direction=1 ibg=100p polarity=1", "103", "nA", "configured"),
    ("sign_50ms", "ss_cold direction=-1 ibg=10n polarity=-1", "99", "nA", "configured"),
]


def values_csv(run, rows=VALUES, header="row,where,value,unit,netlist"):
    (run / "spec").mkdir(parents=True, exist_ok=True)
    lines = [header] + [",".join(row) for row in rows]
    (run / "spec" / "values.csv").write_bytes(("\r\n".join(lines) + "\r\n").encode())


def ci_run(tmp_path):
    """A run folder with the figures and waveforms that the plots read."""
    run = tmp_path / "run"
    values_csv(run)
    for corner, sign in (("tt", 1), ("ss_cold", -1)):
        folder = run / "spec" / "persist" / f"{corner}_direction_{sign}_temp_0"
        folder.parent.mkdir(parents=True, exist_ok=True)
        output_run(folder, sign, 100e-9, {"trigger": 5e-3, "settled": 5.6e-3, "sign": sign})
    (run / "spec" / "double_pulse").mkdir(parents=True)
    double_pulse_run(run / "spec" / "double_pulse" / "tt", [(40.3e-3, 40.6e-3), (42e-3, 43.5e-3)], [(40.3e-3, 40.45e-3)],
                     RELEASES, [(40.4e-3, 42.2e-3)])
    return run


def run_main(tmp_path, run, *more):
    datasheet_plots.main([str(run), str(tmp_path / "plots"), "--run-name", "CI run of commit abc1234", "--scan", str(SCAN),
                          *more])


# VALUES
def test_values_of_a_run(tmp_path):
    values = datasheet_plots.read_values(ci_run(tmp_path))
    assert len(values) == len(VALUES)
    first = values[0]
    assert (first.row, first.corner, first.point, first.value, first.view) == \
        ("output_current", "tt", {"direction": "1", "temp": "0", "vout": "1.2"}, 101, "schematic")
    assert first.folder() == "tt_direction_1_temp_0_vout_1.2"
    spread = values[6]
    assert spread.point == {"ibg": "100p", "polarity": "1"} and spread.rest == "sigma of 20 samples"
    assert values[-1].view == "extracted" and values[-1].corner == "ss_cold"


@pytest.mark.parametrize("header, row, message", [
    ("row,where,value,unit", None, "header"),
    ("row,where,value,unit,netlist", ("persistence", "tt", "lots", "ms", "schematic"), "not a number"),
    ("row,where,value,unit,netlist", ("persistence", "tt", "nan", "ms", "schematic"), "no finite value"),
    ("row,where,value,unit,netlist", ("persistence", "tt", "20", "ms", "layout"), "neither schematic nor configured"),
    ("row,where,value,unit,netlist", ("persistence", "tt", "20", "ms"), "4 fields"),
    ("row,where,value,unit,netlist", ("persistence", "", "20", "ms", "schematic"), "no corner"),
])
def test_garbled_values_fail(tmp_path, header, row, message):
    values_csv(tmp_path, [row] if row else [], header)
    with pytest.raises(ValueError, match=message):
        datasheet_plots.read_values(tmp_path)


def test_missing_values_or_row_fail(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        datasheet_plots.read_values(tmp_path)
    values_csv(tmp_path, VALUES[:2])
    with pytest.raises(ValueError, match="no figure of the row persistence"):
        datasheet_plots.row_values(datasheet_plots.read_values(tmp_path), "persistence")


def test_output_current_of_leftward_motion_is_negative_and_ordered_by_voltage(tmp_path):
    found = datasheet_plots.row_values(datasheet_plots.read_values(ci_run(tmp_path)), "output_current")
    lines = datasheet_plots.current_lines(found)
    assert lines[("tt", "1", "0")] == [(0.6, 104), (1.2, 101)]
    assert lines[("tt", "-1", "0")] == [(0.6, -99)]
    assert lines[("ss_cold", "-1", "0")] == [(0.6, -98)]


@pytest.mark.parametrize("where", ["tt direction=2 temp=0 vout=0.6", "tt temp=0 vout=0.6", "tt direction=1 temp=0"])
def test_output_current_without_a_sign_or_voltage_fails(tmp_path, where):
    values_csv(tmp_path, [("output_current", where, "100", "nA", "schematic")])
    found = datasheet_plots.read_values(tmp_path)
    with pytest.raises(ValueError, match="no direction of 1 or -1 or no vout"):
        datasheet_plots.current_lines(found)


# DOUBLE PULSE SCAN
def test_onset_of_the_recorded_scan():
    assert datasheet_plots.read_onset(SCAN) == 26


@pytest.mark.parametrize("text, message", [
    ("Onset of the classic double pulse: none in the scan.\n", "not a transit"),
    ("Onset of the classic double pulse: soon ms transit.\n", "not a transit"),
    ("| 26 | 2 |\n", "no line on the onset"),
])
def test_scan_without_an_onset_fails(tmp_path, text, message):
    (tmp_path / "scan.md").write_text(text)
    with pytest.raises(ValueError, match=message):
        datasheet_plots.read_onset(tmp_path / "scan.md")
    with pytest.raises(ValueError, match="no such file"):
        datasheet_plots.read_onset(tmp_path / "missing.md")


# MODEL SWEEP
def test_sweep_of_the_test_case():
    sweep = datasheet_plots.read_sweep(SWEEP)
    assert sorted(sweep.curves) == [(-1, 1, "100p"), (1, -1, "10n"), (1, 1, "100p")]
    assert sweep.curves[(1, 1, "100p")] == [(1, 40), (3, 95), (10, 102), (30, 101), (100, 60)]
    assert datasheet_plots.worst(sweep) == [(1, 40), (3, 95), (10, 102), (30, 99), (100, 52)]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_the_sweep_in_either_order(tmp_path, order):
    rows = ["1,1,1,100p,40", "10,1,1,100p,90", "1,-1,1,100p,60", "10,-1,1,100p,70"]
    (tmp_path / "sweep.csv").write_text("transit_ms,direction,polarity,ibg,dir_na\n" + "\n".join(rows[::order]) + "\n")
    assert datasheet_plots.worst(datasheet_plots.read_sweep(tmp_path / "sweep.csv")) == [(1, 40), (10, 70)]


@pytest.mark.parametrize("text, message", [
    ("", "no header"),
    ("# only a comment\n", "no header"),
    ("transit_ms,direction,polarity,dir_na\n2,1,1,100\n", "no column ibg"),
    ("transit_ms,direction,polarity,ibg,dir_na\n", "no rows"),
    ("transit_ms,direction,polarity,ibg,dir_na\n2,1,1,100p,lots\n", ":2: not a row of numbers"),
    ("transit_ms,direction,polarity,ibg,dir_na\n2,1,1,100p\n", ":2: 4 fields"),
    ("transit_ms,direction,polarity,ibg,dir_na\n2,0,1,100p,90\n", ":2: a transit that is not positive"),
    ("transit_ms,direction,polarity,ibg,dir_na\n-2,1,1,100p,90\n", ":2: a transit that is not positive"),
    ("transit_ms,direction,polarity,ibg,dir_na\n2,1,1,,90\n", ":2: a transit that is not positive"),
    ("transit_ms,direction,polarity,ibg,dir_na\n2,1,1,100p,90\n2,1,1,100p,91\n", "appears twice"),
])
def test_garbled_sweep_fails(tmp_path, text, message):
    (tmp_path / "sweep.csv").write_text(text)
    with pytest.raises(ValueError, match=message):
        datasheet_plots.read_sweep(tmp_path / "sweep.csv")


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        datasheet_plots.read_sweep(tmp_path / "sweep.csv")


# PLOTS
@pytest.mark.parametrize("sweep", [[], ["--model-sweep", str(SWEEP)]])
def test_every_plot_is_written_at_800_by_500(tmp_path, sweep):
    run_main(tmp_path, ci_run(tmp_path), *sweep)
    for name in PLOTS:
        assert matplotlib.image.imread(tmp_path / "plots" / f"{name}.png").shape[:2] == (500, 800)


def test_persistence_that_disagrees_with_the_run_figure_fails(tmp_path):
    run = ci_run(tmp_path)
    values_csv(run, [row if row[0] != "persistence" else (*row[:2], "10", *row[3:]) for row in VALUES])
    with pytest.raises(ValueError, match="persistence 20 ms where values.csv has 10 ms"):
        run_main(tmp_path, run)


def test_missing_or_garbled_waveforms_fail(tmp_path):
    run = ci_run(tmp_path)
    (run / "spec" / "persist" / "ss_cold_direction_-1_temp_0" / "tran.txt").unlink()
    with pytest.raises(ValueError, match="ss_cold_direction_-1_temp_0.*no such data file"):
        run_main(tmp_path, run)

    run = ci_run(tmp_path / "second")
    path = run / "spec" / "double_pulse" / "tt" / "tran.txt"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not a row of numbers"):
        run_main(tmp_path, run)


def test_missing_run_fails(tmp_path):
    with pytest.raises(ValueError, match="no run folder"):
        run_main(tmp_path, tmp_path / "missing")
