from pathlib import Path

import numpy as np
import pytest

from pipdir import waves
from pipdir.waves import BadData

CASES = Path(__file__).parent / "cases"


def test_read_table_by_name():
    table = waves.read_table(CASES / "ac_pair.txt", complex_pairs=True)
    assert table["frequency"] == pytest.approx([1, 10])
    assert waves.column(table, "V(A)") == pytest.approx([2 - 1j, 0.5 - 0.5j])


def test_read_table_keeps_real_columns_apart():
    table = waves.read_table(CASES / "ac_pair.txt")
    assert len(table) == 2
    assert table["v(a)"] == pytest.approx([-1, -0.5])


@pytest.mark.parametrize("name", ["garbled_tran.txt", "one_row_tran.txt", "short_line_tran.txt", "falling_time_tran.txt", "no_such_file.txt"])
def test_read_table_refuses_a_bad_file(name):
    with pytest.raises(BadData):
        waves.read_table(CASES / name)


def test_read_table_refuses_an_odd_ac_table(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(a) v(a) v(b)\n 1 2 3 4\n 2 2 3 4\n")
    with pytest.raises(BadData):
        waves.read_table(path, complex_pairs=True)


def test_read_table_refuses_a_value_that_is_not_finite(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(" time v(a)\n 0 1\n 1 nan\n")
    with pytest.raises(BadData):
        waves.read_table(path)


def test_column_names_what_is_there():
    with pytest.raises(BadData, match="v\\(a\\)"):
        waves.column({"time": np.zeros(2), "v(a)": np.zeros(2)}, "v(b)")


def test_read_values(tmp_path):
    path = tmp_path / "meta.txt"
    path.write_text("window_start 0.026\nWINDOW_STOP 3e-2\n")
    assert waves.read_values(path, ["window_start", "window_stop"]) == {"window_start": 0.026, "window_stop": 0.03}


def test_read_values_refuses_a_garbled_or_short_file(tmp_path):
    with pytest.raises(BadData):
        waves.read_values(CASES / "garbled_meta.txt", ["window_start"])
    path = tmp_path / "meta.txt"
    path.write_text("window_start 0.026\n")
    with pytest.raises(BadData, match="window_stop"):
        waves.read_values(path, ["window_start", "window_stop"])
    with pytest.raises(BadData):
        waves.read_values(tmp_path / "missing.txt", ["window_start"])


# RUN TIME
def test_bench_times_add_up_by_bench(tmp_path):
    from pipdir import runtime
    for bench, point, seconds in [("flicker", "tt_ibg_1n", 120.5), ("flicker", "ff_hot_ibg_1n", 60), ("iout", "tt_vout_0.6", 1.5)]:
        folder = tmp_path / bench / point
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"No. of Data Rows : 10\nTotal analysis time (seconds) = {seconds}\n")
    assert runtime.bench_times(tmp_path) == {"flicker": (2, 180.5), "iout": (1, 1.5)}


def test_bench_times_refuse_an_unfinished_run(tmp_path):
    from pipdir import runtime
    folder = tmp_path / "sign_2ms" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Doing analysis at TEMP = 27\n")
    with pytest.raises(ValueError, match="did not finish"):
        runtime.bench_times(tmp_path)
    with pytest.raises(ValueError, match="no run logs"):
        runtime.bench_times(tmp_path / "empty")
