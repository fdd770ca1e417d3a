import numpy as np
import pytest

from benchdata import CROSS, RELEASES, VDD, double_pulse_run, logic, output_run, run_post, write_ac, write_table


# PHOTORECEPTOR LOOP
def integrator_and_pole(frequency, unity, pole):
    s = 2j * np.pi * frequency
    return unity / s / (1 + s / pole)


def test_pr_loop_margin_and_crossover(tmp_path):
    frequency = np.logspace(0, 8, 321)
    loop = integrator_and_pole(frequency, 2 * np.pi * 400, 2 * np.pi * 4000)
    # return = -L times the injected gate voltage, here 0.5 V
    folder = write_ac(tmp_path / "run", frequency, {"v(vfb)": -loop * 0.5, "v(fb)": 0.5 + 0 * frequency})
    code, figures, _ = run_post("pr_loop", folder)
    assert code == 0
    assert figures["pm_deg"] == [pytest.approx(90 - np.degrees(np.arctan(0.1)), abs=0.3)]
    assert figures["crossover_hz"] == [pytest.approx(400, rel=0.02)]


def test_pr_loop_with_the_return_of_the_wrong_sign_fails_the_margin(tmp_path):
    frequency = np.logspace(0, 8, 321)
    loop = integrator_and_pole(frequency, 2 * np.pi * 400, 2 * np.pi * 4000)
    folder = write_ac(tmp_path / "run", frequency, {"v(vfb)": loop, "v(fb)": 1 + 0 * frequency})
    assert run_post("pr_loop", folder)[1]["pm_deg"][0] < 0


def test_pr_loop_refuses_a_sweep_that_starts_past_the_crossover(tmp_path):
    frequency = np.logspace(3, 8, 201)
    loop = integrator_and_pole(frequency, 2 * np.pi * 400, 2 * np.pi * 4000)
    folder = write_ac(tmp_path / "run", frequency, {"v(vfb)": -loop, "v(fb)": 1 + 0 * frequency})
    code, figures, error = run_post("pr_loop", folder)
    assert code == 1 and not figures and "start of the sweep" in error


# PHOTORECEPTOR SWING
def swing_run(folder, polarity):
    """vpr rests at 0.5 V, moves 0.2 V in the 0.2 ms ramp and recovers by 0.05 V with a 1 ms time constant."""
    time = np.arange(0, 30e-3, 5e-6)
    cross, ramp = 10e-3, 0.2e-3
    ramped = np.clip((time - cross + ramp / 2) / ramp, 0, 1)
    after = np.where(time > cross + ramp / 2, 1 - np.exp(-(time - cross - ramp / 2) / 1e-3), 0)
    vpr = 0.5 + polarity * (0.2 * ramped - 0.05 * after)
    return write_table(folder, {"time": time, "v(vpr)": vpr}, {"cross": cross, "ramp": ramp, "polarity": polarity})


@pytest.mark.parametrize("polarity", [1, -1])
def test_pr_swing_extremes_and_slopes(tmp_path, polarity):
    code, figures, _ = run_post("pr_swing", swing_run(tmp_path / "run", polarity))
    assert code == 0
    assert figures["vpr_rest_v"] == [pytest.approx(0.5, abs=1e-6)]
    assert figures["vpr_max_v" if polarity > 0 else "vpr_min_v"] == [pytest.approx(0.5 + polarity * 0.2, abs=1e-3)]
    assert figures["vpr_min_v" if polarity > 0 else "vpr_max_v"] == [pytest.approx(0.5, abs=1e-6)]
    assert figures["edge_slope_vps"] == [pytest.approx(1000, rel=0.01)]
    # the recovery slope is 50 V/s at its start and falls below 20 V/s after ln(2.5) ms
    assert figures["recovery_slope_vps"] == [pytest.approx(50, rel=0.02)]
    assert figures["recovery_20_ms"] == [pytest.approx(np.log(2.5), rel=0.02)]


def test_pr_swing_needs_an_edge(tmp_path):
    folder = swing_run(tmp_path / "run", 1)
    (folder / "meta.txt").write_text("cross 0.01\nramp 0.0002\npolarity 0\n")
    assert run_post("pr_swing", folder)[0] == 1


# PHOTORECEPTOR STEP
def step_run(folder, overshoot):
    """An underdamped second-order step of 2 mV up at 5 ms and back at 15 ms, with a small drift."""
    time = np.arange(0, 25e-3, 2e-6)
    zeta = np.sqrt(np.log(overshoot) ** 2 / (np.pi ** 2 + np.log(overshoot) ** 2))
    omega = 2 * np.pi * 2000

    def response(since):
        since = np.maximum(since, 0)
        damped = omega * np.sqrt(1 - zeta ** 2)
        return 1 - np.exp(-zeta * omega * since) * (np.cos(damped * since) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(damped * since))

    vfb = 0.4 + 2e-3 * (response(time - 5e-3) - response(time - 15e-3)) + 1e-6 * time
    return write_table(folder, {"time": time, "v(vfb)": vfb, "v(vpr)": vfb}, {"up": 5e-3, "down": 15e-3})


@pytest.mark.parametrize("overshoot", [0.02, 0.2])
def test_pr_step_overshoot(tmp_path, overshoot):
    code, figures, _ = run_post("pr_step", step_run(tmp_path / "run", overshoot))
    assert code == 0
    assert figures["overshoot_pct"] == [pytest.approx(100 * overshoot, rel=0.05)]
    assert figures["step_mv"] == [pytest.approx(2, rel=0.01)]


def test_pr_step_refuses_steps_too_close(tmp_path):
    folder = step_run(tmp_path / "run", 0.1)
    (folder / "meta.txt").write_text("up 0.005\ndown 0.008\n")
    assert run_post("pr_step", folder)[0] == 1


# DIFFERENTIATOR LOOP
def test_diff_loop_margin_and_threshold(tmp_path):
    frequency = np.logspace(-1, 7, 321)
    loop = integrator_and_pole(frequency, 2 * np.pi * 3000, 2 * np.pi * 3000)
    folder = write_ac(tmp_path / "run", frequency, {"v(vo)": -loop, "v(vg)": 1 + 0 * frequency})
    (folder / "meta.txt").write_text("current 2.1e-11\n")
    code, figures, _ = run_post("diff_loop", folder)
    assert code == 0
    assert figures["pm_deg"] == [pytest.approx(51.8, abs=0.3)]
    assert figures["threshold_pa"] == [pytest.approx(21)]


def test_diff_loop_refuses_a_zero_threshold_current(tmp_path):
    frequency = np.logspace(-1, 7, 321)
    loop = integrator_and_pole(frequency, 2 * np.pi * 3000, 2 * np.pi * 3000)
    folder = write_ac(tmp_path / "run", frequency, {"v(vo)": -loop, "v(vg)": 1 + 0 * frequency})
    (folder / "meta.txt").write_text("current 0\n")
    assert run_post("diff_loop", folder)[0] == 1


# DOUBLE PULSE
def test_double_pulse_times_both_classic_pulses_the_holdoff_and_the_merged_pulse(tmp_path):
    folder = double_pulse_run(tmp_path / "run", [(40.3e-3, 40.6e-3), (42e-3, 43.5e-3)], [(40.3e-3, 40.45e-3)], RELEASES,
                              [(40.4e-3, 42.2e-3)])
    code, figures, _ = run_post("double_pulse", folder)
    assert code == 0
    assert figures["classic_pulses"] == [2] and figures["holdoff_pulses"] == [1] and figures["merged_pulses"] == [1]
    assert figures["classic_width_ms"] == [pytest.approx(0.3, abs=0.02)]
    assert figures["classic_second_ms"] == [pytest.approx(1.5, abs=0.02)]
    assert figures["classic_end_ms"] == [pytest.approx(3.5, abs=0.02)]
    assert figures["pulse_ms"] == [pytest.approx(0.15, abs=0.02)]
    assert figures["holdoff_end_ms"] == [pytest.approx(10.5, abs=0.02)]
    assert figures["holdoff_margin_ms"] == [pytest.approx(7.0, abs=0.03)]
    assert figures["merged_width_ms"] == [pytest.approx(1.8, abs=0.02)]
    assert figures["classic_vdif_peak_mv"] == [pytest.approx(300, rel=1e-3)]


@pytest.mark.parametrize("first, second", [((40.3e-3, 40.6e-3), (42e-3, 43.5e-3)), ((40.3e-3, 41.8e-3), (42.2e-3, 42.5e-3))])
def test_double_pulse_takes_the_width_of_the_first_and_the_end_of_the_second(tmp_path, first, second):
    folder = double_pulse_run(tmp_path / "run", [first, second], [(40.3e-3, 40.45e-3)], RELEASES, [(40.4e-3, 42.2e-3)])
    figures = run_post("double_pulse", folder)[1]
    assert figures["classic_width_ms"] == [pytest.approx((first[1] - first[0]) * 1e3, abs=0.02)]
    assert figures["classic_second_ms"] == [pytest.approx((second[1] - second[0]) * 1e3, abs=0.02)]
    assert figures["classic_end_ms"] == [pytest.approx((second[1] - CROSS) * 1e3, abs=0.02)]


@pytest.mark.parametrize("bumps", [((40.3e-3, 0.1), (42e-3, 0.05)), ((40.3e-3, 0.05), (42e-3, 0.1))])
def test_double_pulse_vdif_peak_is_the_higher_bump_in_either_order(tmp_path, bumps):
    folder = double_pulse_run(tmp_path / "run", [(40.3e-3, 40.6e-3)], [(40.3e-3, 40.45e-3)], RELEASES, [], bumps)
    assert run_post("double_pulse", folder)[1]["classic_vdif_peak_mv"] == [pytest.approx(300, rel=1e-3)]


def test_double_pulse_holdoff_that_ends_before_the_second_pulse_has_a_negative_margin(tmp_path):
    folder = double_pulse_run(tmp_path / "run", [(40.3e-3, 40.6e-3), (42e-3, 43.5e-3)], [(40.3e-3, 40.45e-3)],
                              [(0, 10e-3), (40.3e-3, 42e-3)], [(40.4e-3, 42.2e-3)])
    figures = run_post("double_pulse", folder)[1]
    assert figures["holdoff_end_ms"] == [pytest.approx(2.0, abs=0.02)]
    assert figures["holdoff_margin_ms"] == [pytest.approx(-1.5, abs=0.03)]


def test_double_pulse_without_a_second_classic_pulse_prints_the_rest(tmp_path):
    folder = double_pulse_run(tmp_path / "run", [(40.3e-3, 41.5e-3)], [(40.3e-3, 40.45e-3)], RELEASES, [(40.4e-3, 42.2e-3)])
    code, figures, _ = run_post("double_pulse", folder)
    assert code == 0
    assert figures["classic_pulses"] == [1] and figures["holdoff_end_ms"] == [pytest.approx(10.5, abs=0.02)]
    assert not {"classic_second_ms", "classic_end_ms", "holdoff_margin_ms"} & set(figures)


def test_double_pulse_second_pulse_still_high_at_the_end_has_no_end(tmp_path):
    folder = double_pulse_run(tmp_path / "run", [(40.3e-3, 40.6e-3), (42e-3, 70e-3)], [(40.3e-3, 40.45e-3)], RELEASES, [])
    code, figures, _ = run_post("double_pulse", folder)
    assert code == 0 and figures["classic_pulses"] == [2]
    assert not {"classic_second_ms", "classic_end_ms", "holdoff_margin_ms", "merged_width_ms"} & set(figures)


def test_double_pulse_without_a_release_has_no_holdoff_end(tmp_path):
    folder = double_pulse_run(tmp_path / "run", [(40.3e-3, 40.6e-3), (42e-3, 43.5e-3)], [(40.3e-3, 40.45e-3)],
                              [(0, 10e-3), (40.3e-3, 1.0)], [(40.4e-3, 42.2e-3)])
    code, figures, _ = run_post("double_pulse", folder)
    assert code == 0 and figures["classic_end_ms"] == [pytest.approx(3.5, abs=0.02)]
    assert "holdoff_end_ms" not in figures and "holdoff_margin_ms" not in figures


def test_double_pulse_refuses_missing_or_garbled_data(tmp_path):
    folder = double_pulse_run(tmp_path / "run", [(40.3e-3, 40.6e-3)], [(40.3e-3, 40.45e-3)], RELEASES, [])
    (folder / "meta.txt").write_text(f"cross {CROSS}\nsupply {VDD}\n")
    code, figures, error = run_post("double_pulse", folder)
    assert code == 1 and not figures and "transit" in error

    folder = double_pulse_run(tmp_path / "garbled", [(40.3e-3, 40.6e-3)], [(40.3e-3, 40.45e-3)], RELEASES, [])
    lines = (folder / "tran.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (folder / "tran.txt").write_text("\n".join(lines) + "\n")
    code, figures, error = run_post("double_pulse", folder)
    assert code == 1 and not figures and "not a row of numbers" in error

    assert run_post("double_pulse", tmp_path / "missing")[0] == 1


def test_double_pulse_needs_the_merged_stage(tmp_path):
    folder = double_pulse_run(tmp_path / "run", [(40.3e-3, 40.6e-3)], [(40.3e-3, 40.45e-3)], RELEASES, [])
    lines = (folder / "tran.txt").read_text().splitlines()
    lines[0] = lines[0].replace("v(merged)", "v(other)")
    (folder / "tran.txt").write_text("\n".join(lines) + "\n")
    code, figures, error = run_post("double_pulse", folder)
    assert code == 1 and not figures and "v(merged)" in error


# TRANSIT SCAN
def scan_points(counts):
    return [(transit, {"classic_pulses": count}) for transit, count in counts]


@pytest.mark.parametrize("order", [1, -1])
def test_scan_onset_is_the_slowest_transit_that_fires_twice(order):
    from pipdir import double_pulse_scan
    counts = [(30, 1), (20, 1), (15, 2), (10, 2), (2, 2)][::order]
    assert double_pulse_scan.onset(scan_points(counts)) == 15
    assert double_pulse_scan.onset(scan_points([(30, 1), (20, 0)][::order])) is None


def test_scan_reads_every_run_slowest_first(tmp_path):
    from pipdir import double_pulse_scan
    for transit, classic in [(5e-3, [(40.1e-3, 40.5e-3), (41e-3, 41.4e-3)]), (20e-3, [(40.1e-3, 41.5e-3)])]:
        double_pulse_run(tmp_path / f"tt_transit_{transit * 1e3:g}m", classic, [(40.1e-3, 40.25e-3)], RELEASES, [],
                         transit=transit)
    points = double_pulse_scan.scan(tmp_path)
    assert [transit for transit, _ in points] == [pytest.approx(20), pytest.approx(5)]
    assert double_pulse_scan.onset(points) == pytest.approx(5)
    assert "Onset of the classic double pulse: 5 ms transit." in double_pulse_scan.table(points)


def test_scan_of_an_empty_folder_fails(tmp_path):
    from pipdir import double_pulse_scan
    with pytest.raises(ValueError):
        double_pulse_scan.scan(tmp_path)


def test_double_pulse_plot_writes_a_small_png(tmp_path):
    from pipdir import double_pulse_plot
    folder = double_pulse_run(tmp_path / "run", [(40.3e-3, 40.6e-3), (42e-3, 43.5e-3)], [(40.3e-3, 40.45e-3)], RELEASES,
                              [(40.4e-3, 42.2e-3)])
    output = tmp_path / "double_pulse.png"
    double_pulse_plot.draw(folder, output)
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and output.stat().st_size < 100_000


# OUTPUT CURRENT AND PERSISTENCE
@pytest.mark.parametrize("sign", [1, -1])
def test_iout_takes_the_triggered_sign(tmp_path, sign):
    folder = output_run(tmp_path / "run", sign, 100e-9, {"trigger_end": 5.1e-3, "idle_stop": 4e-3, "supply": VDD, "sign": sign})
    code, figures, _ = run_post("iout", folder)
    assert code == 0
    assert figures["dir_na"] == [pytest.approx(100, rel=1e-3)]
    assert figures["idle_na"] == [pytest.approx(0, abs=1e-6)]


def test_iout_of_the_wrong_sign_is_negative(tmp_path):
    folder = output_run(tmp_path / "run", -1, 100e-9, {"trigger_end": 5.1e-3, "idle_stop": 4e-3, "supply": VDD, "sign": 1})
    assert run_post("iout", folder)[1]["dir_na"] == [pytest.approx(-100, rel=1e-3)]


@pytest.mark.parametrize("sign", [1, -1])
def test_persist_from_trigger_to_half_the_held_level(tmp_path, sign):
    folder = output_run(tmp_path / "run", sign, 100e-9, {"trigger": 5e-3, "settled": 5.6e-3, "sign": sign})
    code, figures, _ = run_post("persist", folder)
    assert code == 0
    assert figures["half_ms"] == [pytest.approx(20, abs=0.02)]


def test_persist_fails_on_the_wrong_sign(tmp_path):
    folder = output_run(tmp_path / "run", -1, 100e-9, {"trigger": 5e-3, "settled": 5.6e-3, "sign": 1})
    assert run_post("persist", folder)[0] == 1


def test_persist_fails_without_its_settling_time(tmp_path):
    folder = output_run(tmp_path / "run", 1, 100e-9, {"trigger": 5e-3, "sign": 1})
    code, figures, error = run_post("persist", folder)
    assert code == 1 and not figures and "settled" in error


# FACILITATION WINDOW
def facilitation(time, pulse, close):
    """fac drops 1.5 V at the pulse, leaks up at 12 V/s until 0.6 V below VDD, and snaps to VDD close seconds after the pulse."""
    leak = np.minimum(VDD - 1.5 + 12.0 * np.clip(time - pulse, 0, None), VDD - 0.6)
    return np.where((time < pulse) | (time >= pulse + close), VDD, leak)


def window_run(folder, early_level, late_level, pulse=5e-3, close=70e-3):
    time = np.arange(0, 106e-3, 10e-6)
    columns = {"time": time, "v(right_early)": np.where(time > 60e-3, early_level, 0.0),
               "v(neighbour_left)": np.where(time > 60e-3, early_level - 0.05, 0.0),
               "v(right_short)": np.where((time > 90e-3) & (time < 91e-3), late_level, 0.0),
               "v(right_long)": np.where((time > 90e-3) & (time < 92e-3), 2 * late_level, 0.0),
               "v(fac_long)": facilitation(time, pulse, close)}
    return write_table(folder, columns, {"pulse": pulse, "early_end": 60.1e-3, "late": 90e-3, "supply": VDD})


def test_window_open_and_closed(tmp_path):
    code, figures, _ = run_post("window", window_run(tmp_path / "run", VDD - 0.01, 0.1))
    assert code == 0
    assert figures["open_right_mv"] == [pytest.approx(10, abs=0.01)]
    assert figures["open_left_mv"] == [pytest.approx(60, abs=0.01)]
    assert figures["closed_short_v"] == [pytest.approx(0.1)]
    assert figures["closed_long_v"] == [pytest.approx(0.2)]


@pytest.mark.parametrize("pulse, close", [(5e-3, 70e-3), (8e-3, 62e-3)])
def test_window_close_is_the_snap_after_the_pulse(tmp_path, pulse, close):
    code, figures, _ = run_post("window", window_run(tmp_path / "run", VDD, 0, pulse, close))
    assert code == 0
    assert figures["close_ms"] == [pytest.approx(close * 1e3, abs=0.02)]


def test_window_that_never_snaps_has_no_close(tmp_path):
    code, figures, error = run_post("window", window_run(tmp_path / "run", VDD, 0, close=200e-3))
    assert code == 1 and not figures and "never rises" in error


def test_window_fails_without_its_times(tmp_path):
    folder = window_run(tmp_path / "run", VDD, 0)
    (folder / "meta.txt").write_text("early_end 0.0601\nsupply 1.8\n")
    assert run_post("window", folder)[0] == 1


def test_window_fails_without_fac(tmp_path):
    folder = window_run(tmp_path / "run", VDD, 0)
    lines = (folder / "tran.txt").read_text().split("\n")
    (folder / "tran.txt").write_text("\n".join(" ".join(line.split()[:-1]) for line in lines if line) + "\n")
    code, figures, error = run_post("window", folder)
    assert code == 1 and not figures and "fac_long" in error
