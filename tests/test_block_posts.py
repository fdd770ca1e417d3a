import numpy as np
import pytest

from test_bench_posts import run_post
from test_pixel_posts import write_table


def write_ac(folder, frequency, columns):
    folder.mkdir(exist_ok=True)
    names = " ".join(f"{name} {name}" for name in columns)
    rows = [" ".join([f"{f:.9e}"] + [f"{part:.9e}" for value in values for part in (value.real, value.imag)])
            for f, *values in zip(frequency, *columns.values())]
    (folder / "ac.txt").write_text(f"frequency {names}\n" + "\n".join(rows) + "\n")
    return folder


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
