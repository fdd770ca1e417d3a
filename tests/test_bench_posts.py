import numpy as np
import pytest

from benchdata import VDD, run_post, step_at, write_row


# SIGN
def test_sign_of_a_rightward_edge(tmp_path):
    folder = write_row(tmp_path / "run", sign=1, iout_b=step_at(30e-3, 100e-9), pulses={"b": [(25e-3, 25.3e-3)]})
    code, figures, _ = run_post("sign", folder)
    assert code == 0
    assert figures["dir_na"] == [pytest.approx(100, rel=1e-3)]
    assert figures["pulses_b"] == [1] and figures["pulses_a"] == [0]


def test_sign_gives_the_latency_of_b_and_c(tmp_path):
    pulses = {"b": [(25.4e-3, 25.6e-3)], "c": [(30.7e-3, 30.9e-3)]}
    folder = write_row(tmp_path / "run", iout_b=step_at(30e-3, 100e-9), pulses=pulses)
    figures = run_post("sign", folder)[1]
    assert figures["latency_ms"] == [pytest.approx(0.4, abs=0.02), pytest.approx(0.7, abs=0.02)]
    assert figures["latency_spread_ms"] == [pytest.approx(0.3, abs=0.02)]


def test_sign_gives_no_latency_without_both_pulses(tmp_path):
    folder = write_row(tmp_path / "run", iout_b=step_at(30e-3, 100e-9), pulses={"b": [(25.4e-3, 25.6e-3)]})
    figures = run_post("sign", folder)[1]
    assert "latency_ms" not in figures and figures["dir_na"] == [pytest.approx(100, rel=1e-3)]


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


# START-UP
def test_startup_reports_early_pulses_and_facilitation_at_the_edge(tmp_path):
    edges = (101e-3, 111e-3, 121e-3)
    folder = write_row(tmp_path / "run", stop=130e-3, edges=edges, window=(122.5e-3, 126.5e-3), iout_b=step_at(121e-3, 90e-9),
                       pulses={"a": [(12e-3, 12.2e-3), (101e-3, 101.3e-3)], "b": [(111e-3, 111.3e-3)]})
    code, figures, _ = run_post("startup", folder)
    assert code == 0
    assert figures["dir_na"] == [pytest.approx(90, rel=1e-3)]
    assert figures["early_pulses"] == [1]
    assert figures["fac_drop_mv"] == [pytest.approx(0, abs=1e-6)] * 3
