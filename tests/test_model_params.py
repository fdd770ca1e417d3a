import math

import numpy as np
import pytest

from pipdir import model_agree, model_params, spice
from pipdir.measure import NoFigure
from pipdir.waves import BadData


# CROSSINGS
def test_crossing_interpolates_between_samples():
    x = np.array([0.0, 1.0, 2.0])
    assert model_params.crossing(x, np.array([0.0, 2.0, 4.0]), 3.0) == pytest.approx(1.5)


def test_crossing_finds_a_falling_curve_too():
    x = np.array([0.0, 1.0, 2.0])
    assert model_params.crossing(x, np.array([4.0, 2.0, 0.0]), 1.0) == pytest.approx(1.5)


def test_crossing_fails_on_a_curve_that_never_reaches_the_level():
    with pytest.raises(NoFigure):
        model_params.crossing([0, 1, 2], [0, 1, 2], 5)


# LEAK
def test_effective_leak_of_a_constant_current_is_that_current():
    volts = np.linspace(0, 1.8, 181)
    assert model_params.effective_leak(volts, np.full_like(volts, -40e-12), 1.6, 0.5) == pytest.approx(40e-12)


def test_effective_leak_is_the_harmonic_mean_over_the_discharge():
    volts = np.linspace(0, 2, 2001)
    current = 10e-12 * (1 + volts)
    expected = 1.0 / (1e11 * math.log(2.0 / 1.0))
    assert model_params.effective_leak(volts, current, 1.0, 0.0) == pytest.approx(expected, rel=1e-4)


def test_effective_leak_fails_for_a_range_upside_down():
    volts = np.linspace(0, 1.8, 181)
    with pytest.raises(NoFigure):
        model_params.effective_leak(volts, np.full_like(volts, 1e-11), 0.5, 1.6)


def test_effective_leak_fails_where_the_leak_carries_nothing():
    volts = np.linspace(0, 1.8, 181)
    current = np.where(volts > 1.0, 0.0, 1e-11)
    with pytest.raises(NoFigure):
        model_params.effective_leak(volts, current, 1.6, 0.5)


# OUTPUT AMPLIFIER
def test_tail_shape_of_a_logistic_curve():
    volts = np.linspace(0, 1.8, 3601)
    current = 100e-9 / (1 + np.exp(-(volts - 0.48) / 0.04))
    tail, half, width = model_params.tail_shape(volts, current)
    assert tail == pytest.approx(100e-9, rel=1e-3)
    assert half == pytest.approx(0.48, abs=1e-3)
    assert width == pytest.approx(0.04, rel=0.02)


def test_tail_shape_fails_without_current():
    with pytest.raises(NoFigure):
        model_params.tail_shape([0, 1, 2], [0, 0, 0])


def test_steering_width_of_a_tanh():
    difference = np.linspace(-0.4, 0.4, 801)
    current = 100e-9 * np.tanh(difference / 0.08)
    assert model_params.steering_width(difference, current, 100e-9) == pytest.approx(0.08, rel=0.01)


def test_steering_width_fails_for_a_swapped_sign():
    difference = np.linspace(-0.4, 0.4, 801)
    current = -100e-9 * np.tanh(difference / 0.08)
    with pytest.raises(NoFigure):
        model_params.steering_width(difference, current, 100e-9)


# CAPACITANCE
def test_capacitance_from_the_current_of_a_one_volt_source():
    current = np.array([-2j * math.pi * 1e3 * 0.5e-12, -2j * math.pi * 2e3 * 0.5e-12])
    table = {"frequency": np.array([1e3, 2e3]), "i(vright)": current}
    assert model_params.capacitance(table, "vright") == pytest.approx(0.5e-12)


# NETLIST
def test_drawn_size_reads_the_instance_inside_its_subcircuit(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a\nxcap a 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3\n.ends\n"
                       ".subckt differentiator a b\nxcap a b sky130_fd_pr__cap_mim_m3_1 w=22 l=21\n.ends\n")
    assert model_params.drawn_size(netlist, "differentiator", "xcap") == {"w": "22", "l": "21"}


def test_drawn_size_fails_when_the_instance_is_missing(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt differentiator a b\nxother a b sky130_fd_pr__cap_mim_m3_1 w=22 l=22\n.ends\n")
    with pytest.raises(BadData):
        model_params.drawn_size(netlist, "differentiator", "xcap")


# AGREEMENT
def test_agreement_is_the_error_in_percent_of_the_transistors():
    assert model_agree.agreement([20.0, 10.0], [23.0, 9.0]) == pytest.approx([15.0, 10.0])
    assert max(model_agree.agreement([10.0, 20.0], [9.0, 23.0])) == pytest.approx(15.0)


def test_agreement_fails_without_figures():
    with pytest.raises(NoFigure):
        model_agree.agreement([], [])
    with pytest.raises(NoFigure):
        model_agree.agreement([10.0], [9.0, 8.0])


# RUNNING NGSPICE
def test_corner_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BadData):
        spice.corner()


def test_run_fails_on_a_deck_with_an_error(tmp_path):
    with pytest.raises(spice.SimulationFailed):
        spice.run("garbled deck\nr1 a 0 nothing_here\n.op\n.end\n", tmp_path, "garbled")


def test_run_passes_a_clean_deck(tmp_path):
    spice.run("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n", tmp_path, "divider")
    assert "5.000000e-01" in (tmp_path / "divider.log").read_text()
