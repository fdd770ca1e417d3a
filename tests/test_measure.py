import numpy as np
import pytest

from pipdir import measure
from pipdir.measure import NoFigure
from pipdir.waves import BadData


def square(times, high, vdd=1.8, step=1e-6, stop=10e-3):
    """A logic signal that is high between each (rise, fall) pair, with 1 us edges."""
    t = np.arange(0, stop, step)
    y = np.zeros_like(t)
    for rise, fall in times:
        y += vdd * np.clip((t - rise) / 1e-6 + 0.5, 0, 1) * np.clip((fall - t) / 1e-6 + 0.5, 0, 1)
    return t, np.minimum(y, high)


# PULSES
def test_pulses_gives_rise_and_fall_in_order():
    t, y = square([(1e-3, 1.5e-3), (4e-3, 6e-3)], 1.8)
    found = measure.pulses(t, y, 1.8)
    assert len(found) == 2
    assert found[0] == pytest.approx((1e-3, 1.5e-3), abs=1e-8)
    assert found[1] == pytest.approx((4e-3, 6e-3), abs=1e-8)


def test_pulses_skips_a_runt_that_never_reaches_seventy_percent():
    t, y = square([(1e-3, 2e-3)], 1.8 * 0.65)
    assert measure.pulses(t, y, 1.8) == []


def test_pulses_counts_a_chattering_edge_once():
    t = np.linspace(0, 1e-3, 1001)
    y = np.where(t < 0.5e-3, 0.0, 1.8)
    y[499:505] = [0.0, 0.95, 0.85, 0.95, 0.85, 1.8]
    assert len(measure.pulses(t, y, 1.8)) == 1


def test_pulses_reports_a_pulse_still_high_at_the_end():
    t, y = square([(8e-3, 20e-3)], 1.8)
    [(rise, fall)] = measure.pulses(t, y, 1.8)
    assert rise == pytest.approx(8e-3, abs=1e-8) and fall is None


def test_pulses_window_keeps_a_pulse_in_one_window_only():
    t, y = square([(2e-3, 3e-3)], 1.8)
    assert len(measure.pulses(t, y, 1.8, stop=2.5e-3)) == 1
    assert len(measure.pulses(t, y, 1.8, start=2.5e-3)) == 0


def test_pulses_of_an_active_low_signal_are_its_gaps():
    t, y = square([(2e-3, 3e-3)], 1.8)
    found = measure.pulses(t, 1.8 - y, 1.8)
    assert found[0][0] == pytest.approx(3e-3, abs=1e-8)


@pytest.mark.parametrize("t, y", [([0, 1], [0]), ([0, 1, 1], [0, 1, 0]), ([0], [0])])
def test_pulses_refuses_a_garbled_waveform(t, y):
    with pytest.raises(BadData):
        measure.pulses(t, y, 1.8)


# WINDOWS
def test_window_min_and_max_of_a_ramp():
    t = np.array([0.0, 1.0])
    y = np.array([0.0, 100.0])
    assert measure.window_min(t, y, 0.2, 0.6) == pytest.approx(20)
    assert measure.window_max(t, y, 0.2, 0.6) == pytest.approx(60)
    assert measure.window_mean(t, y, 0.2, 0.6) == pytest.approx(40)


def test_window_outside_the_run_has_no_figure():
    with pytest.raises(NoFigure):
        measure.window_min([0, 1], [0, 1], 0.5, 1.5)
    with pytest.raises(NoFigure):
        measure.window_min([0, 1], [0, 1], 0.6, 0.5)


def test_charge_block_means_are_exact_under_a_fast_ripple():
    # 1 ms blocks of a current of 2 nA, then 5 nA, with a 1 MHz ripple of 50 nA that the coarse samples alias
    t = np.append(np.arange(0, 2e-3, 4.3e-6), 2e-3)
    charge = np.where(t < 1e-3, 2e-9 * t, 2e-12 + 5e-9 * (t - 1e-3)) + 50e-9 / (2 * np.pi * 1e6) * (1 - np.cos(2 * np.pi * 1e6 * t))
    means = measure.charge_block_means(t, charge, 0, 2e-3, 1e-3)
    assert means == pytest.approx([2e-9, 5e-9], rel=0.02)


def test_value_at_outside_the_run_has_no_figure():
    with pytest.raises(NoFigure):
        measure.value_at([0, 1], [0, 1], [2])


# PHASE MARGIN
def two_pole(unity, pole, frequency):
    s = 2j * np.pi * frequency
    return unity / s / (1 + s / pole)


def test_phase_margin_of_an_integrator_and_a_pole():
    frequency = np.logspace(0, 6, 601)
    # crossover where |L| = 1: w^2 (1 + w^2/p^2) = u^2
    unity, pole = 2 * np.pi * 1000, 2 * np.pi * 1000
    w = np.sqrt((-pole**2 + np.sqrt(pole**4 + 4 * unity**2 * pole**2)) / 2)
    expected = 90 - np.degrees(np.arctan(w / pole))
    assert measure.phase_margin(frequency, two_pole(unity, pole, frequency)) == pytest.approx(expected, abs=0.2)
    assert expected == pytest.approx(51.8, abs=0.1)


def test_phase_margin_of_an_inverted_loop_is_negative():
    frequency = np.logspace(0, 6, 601)
    loop = two_pole(2 * np.pi * 1000, 2 * np.pi * 1000, frequency)
    assert measure.phase_margin(frequency, -loop) == pytest.approx(51.8 - 180, abs=0.2)


def crossing_twice(first_margin, second_margin):
    """|L| falls through 1 near 30 Hz and again near 300 Hz, with the given margins there."""
    frequency = np.logspace(0, 4, 401)
    magnitude = np.select([frequency < 30, frequency < 100, frequency < 300], [10.0, 0.5, 10.0], 0.5)
    phase = np.where(frequency < 100, first_margin - 180, second_margin - 180)
    return frequency, magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(30, 80), (80, 30)])
def test_phase_margin_takes_the_worst_crossing_in_either_order(first, second):
    assert measure.phase_margin(*crossing_twice(first, second)) == pytest.approx(30, abs=0.01)


def test_phase_margin_without_a_crossing_has_no_figure():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(NoFigure):
        measure.phase_margin(frequency, 0.5 / (1 + 1j * frequency))


def test_phase_margin_refuses_a_falling_frequency():
    with pytest.raises(BadData):
        measure.phase_margin([10, 1], [2, 0.5])


# PERSISTENCE
def held_output(spike=0.0):
    """On at 10 ms to 100 nA, held until 20 ms, then down to 0 at 40 ms: half its level at 30 ms."""
    t = np.array([0, 10e-3, 10.01e-3, 10.05e-3, 10.1e-3, 20e-3, 40e-3, 50e-3])
    y = np.array([0, 0, spike, 100e-9, 100e-9, 100e-9, 0, 0])
    return t, y


@pytest.mark.parametrize("spike", [100e-9, 900e-9, -900e-9])
def test_persistence_of_a_linear_decay_ignores_the_settling_spike(spike):
    t, y = held_output(spike)
    assert measure.persistence(t, y, 10e-3, 10.5e-3) == pytest.approx(20e-3, abs=1e-6)


def test_persistence_of_a_negative_output_needs_the_sign_turned():
    t, y = held_output()
    with pytest.raises(NoFigure):
        measure.persistence(t, -y, 10e-3, 10.5e-3)


def test_persistence_still_high_at_the_end_has_no_figure():
    t = np.array([0, 10e-3, 20e-3, 30e-3])
    with pytest.raises(NoFigure):
        measure.persistence(t, np.array([0, 1.0, 1.0, 1.0]), 5e-3, 12e-3)


def test_persistence_already_low_when_settled_has_no_figure():
    t, y = held_output()
    with pytest.raises(NoFigure):
        measure.persistence(t, y, 10e-3, 35e-3)


# CROSSINGS
def test_first_rise_after_a_start():
    t = np.linspace(0, 4, 401)
    y = np.where((t % 2) < 1, 0.0, 1.0)
    assert measure.first_rise(t, y, 0.5, 0) == pytest.approx(0.995, abs=0.01)
    assert measure.first_rise(t, y, 0.5, 1.5) == pytest.approx(2.995, abs=0.01)
    with pytest.raises(NoFigure):
        measure.first_rise(t, y, 0.5, 3.5)


def test_crossover_of_an_integrator_and_a_pole():
    frequency = np.logspace(0, 6, 601)
    # |L| = 1 where f^2 (1 + f^2/p^2) = u^2 with u = 1000 Hz and p = 10 kHz
    assert measure.crossover(frequency, two_pole(2 * np.pi * 1000, 2 * np.pi * 1e4, frequency)) == pytest.approx(995.1, rel=2e-3)
    with pytest.raises(NoFigure):
        measure.crossover(frequency, 0.5 + 0j * frequency)
