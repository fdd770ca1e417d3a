import numpy as np
import pytest

from benchdata import VDD, logic, run_post, write_table


def test_power_is_the_mean_over_the_window(tmp_path):
    # 0.2 uW for the first 10 ms and 0.5 uW after
    time = np.linspace(0, 20e-3, 2001)
    energy = np.where(time < 10e-3, 0.2e-6 * time, 2e-9 + 0.5e-6 * (time - 10e-3))
    folder = write_table(tmp_path / "run", {"time": time, "energy": energy}, {"window_start": 5e-3, "window_stop": 20e-3})
    code, figures, _ = run_post("power", folder)
    assert code == 0
    assert figures["mean_uw"] == [pytest.approx((0.2 * 5 + 0.5 * 10) / 15, rel=1e-3)]


# MISMATCH EDGE AND FLICKER
def bump(time, at, height, width=1e-3):
    return height * np.exp(-((time - at) / width) ** 2)


def margin_run(folder, bumps=((10e-3, 40e-12),), dips=((12e-3, 0.2),), pulses=((10e-3, 10.2e-3),), tripped=True, read=30e-3):
    """A 12 pA standing rectified current with bumps before the read edge at 30 ms and a 150 pA one after it.

    The threshold source carries 14 pA at rest, 28 pA while the amplifier falls and 20 pA where it is lowest.
    """
    time = np.arange(0, 40e-3, 10e-6)
    rectified = 12e-12 + bump(time, 31e-3, 150e-12, 0.2e-3) + sum(bump(time, at, height) for at, height in bumps)
    vpr = 0.6 - sum(bump(time, at, depth) for at, depth in dips) - bump(time, 33e-3, 0.5)
    amp = np.full_like(time, VDD)
    source = np.full_like(time, 14e-12)
    if tripped:
        falling, lowest = (time >= 30.5e-3) & (time < 31e-3), (time >= 31e-3) & (time < 32e-3)
        amp[falling], source[falling] = 0.5, 28e-12
        amp[lowest], source[lowest] = 0.01 + 1e-3 * np.abs(time[lowest] - 31.5e-3), 20e-12
    columns = {"time": time, "v(xpixel.pulse)": logic(time, list(pulses) + [(31e-3, 31.15e-3)]),
               "v(xpixel.vdif)": 0.3 + rectified * 1e10, "v(xpixel.vpr)": vpr, "charge": 0 * time,
               "v(xpixel.xthr.xcore.amp)": amp, "rectified": rectified, "source": source}
    return write_table(folder, columns, {"supply": VDD, "edge": 10e-3, "read": read})


def test_mc_edge_margin_is_the_peak_over_the_threshold(tmp_path):
    code, figures, _ = run_post("mc_edge", margin_run(tmp_path / "run"))
    assert code == 0
    # (12 + 40) pA over the 20 pA read where the amplifier is lowest; the read edge's pulse is not counted
    assert figures["edge_margin"] == [pytest.approx(2.6, rel=1e-3)]
    assert figures["pulses"] == [1]
    assert figures["vpr_min_v"] == [pytest.approx(0.4, abs=1e-3)]
    assert figures["vdif_peak_mv"] == [pytest.approx(820, rel=1e-3)]


def test_mc_flicker_margin_is_the_threshold_over_the_peak(tmp_path):
    code, figures, _ = run_post("mc_flicker", margin_run(tmp_path / "run", bumps=((5e-3, 3e-12),), pulses=()))
    assert code == 0
    assert figures["flicker_margin"] == [pytest.approx(20 / 15, rel=1e-3)]
    assert figures["pulses"] == [0]


@pytest.mark.parametrize("first, second", [(40e-12, 20e-12), (20e-12, 40e-12)])
def test_margins_take_the_highest_peak_in_either_order(tmp_path, first, second):
    folder = margin_run(tmp_path / "run", bumps=((8e-3, first), (20e-3, second)))
    assert run_post("mc_edge", folder)[1]["edge_margin"] == [pytest.approx(2.6, rel=1e-3)]
    assert run_post("mc_flicker", folder)[1]["flicker_margin"] == [pytest.approx(20 / 52, rel=1e-3)]


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_vpr_min_takes_the_lowest_dip_in_either_order_before_the_read(tmp_path, first, second):
    folder = margin_run(tmp_path / "run", dips=((8e-3, first), (20e-3, second)))
    assert run_post("mc_flicker", folder)[1]["vpr_min_v"] == [pytest.approx(0.3, abs=1e-3)]


def test_margins_fail_where_the_read_edge_does_not_trip(tmp_path):
    code, figures, error = run_post("mc_edge", margin_run(tmp_path / "run", tripped=False))
    assert code == 1 and not figures and "never trips" in error


def test_margins_fail_with_the_read_edge_past_the_run(tmp_path):
    code, figures, error = run_post("mc_flicker", margin_run(tmp_path / "run", read=45e-3))
    assert code == 1 and not figures and "outside the run" in error


@pytest.mark.parametrize("missing", ["source", "rectified", "v(xpixel.xthr.xcore.amp)"])
def test_margins_fail_without_a_current_or_the_amplifier(tmp_path, missing):
    folder = margin_run(tmp_path / "run")
    lines = (folder / "tran.txt").read_text().split("\n")
    drop = lines[0].split().index(missing)
    (folder / "tran.txt").write_text("\n".join(" ".join(word for index, word in enumerate(line.split()) if index != drop) for line in lines))
    code, figures, error = run_post("mc_edge", folder)
    assert code == 1 and not figures and missing in error


def test_margins_fail_without_the_read_time(tmp_path):
    folder = margin_run(tmp_path / "run")
    (folder / "meta.txt").write_text(f"supply {VDD}\nedge 0.01\n")
    code, figures, error = run_post("mc_flicker", folder)
    assert code == 1 and not figures and "read" in error


# FLICKER
def flicker_run(folder, pulses=(), level=0.0, stop=20.2e-3):
    # A 1 MHz ripple of 40 nA on top of the level, which the 10 us samples alias to a steady offset
    omega = 2 * np.pi * 1e6
    time = np.arange(0, stop + 5e-6, 10e-6)
    charge = level * time + 40e-9 / omega * (np.cos(0.3) - np.cos(omega * time + 0.3))
    columns = {"time": time, "v(xpixel.pulse)": logic(time, pulses), "v(xpixel.vdif)": 0.3 + 0 * time,
               "v(xpixel.vpr)": 0.7 + 0 * time, "charge": charge}
    return write_table(folder, columns, {"supply": VDD, "edge": 1})


@pytest.mark.parametrize("level", [-3e-9, 3e-9])
def test_flicker_gives_the_largest_millisecond_mean_of_the_output(tmp_path, level):
    code, figures, _ = run_post("flicker", flicker_run(tmp_path / "run", level=level))
    assert code == 0
    assert figures["iout_na"] == [pytest.approx(3, rel=0.01)]
    assert figures["pulses"] == [0]


def test_flicker_takes_the_worst_millisecond_in_either_order(tmp_path):
    for first, second, name in [(1e-9, 4e-9, "rising"), (4e-9, 1e-9, "falling")]:
        folder = flicker_run(tmp_path / name)
        table = (folder / "tran.txt").read_text().split("\n")
        header, rows = table[0].split(), [line.split() for line in table[1:] if line]
        time = np.array([float(row[0]) for row in rows])
        charge = np.where(time < 10e-3, first * time, first * 10e-3 + second * (time - 10e-3))
        columns = {name: np.array([float(row[index]) for row in rows]) for index, name in enumerate(header)}
        columns["charge"] = charge
        write_table(folder, columns, {"supply": VDD, "edge": 1})
        assert run_post("flicker", folder)[1]["iout_na"] == [pytest.approx(4, rel=1e-3)]


def test_flicker_counts_every_pulse_within_20_ms(tmp_path):
    folder = flicker_run(tmp_path / "run", pulses=[(3e-3, 3.1e-3), (9e-3, 9.1e-3), (20.1e-3, 20.15e-3)])
    assert run_post("flicker", folder)[1]["pulses"] == [2]


def test_flicker_fails_on_a_short_run(tmp_path):
    code, figures, error = run_post("flicker", flicker_run(tmp_path / "run", stop=15e-3))
    assert code == 1 and not figures and "outside the run" in error


def test_flicker_fails_without_the_output_charge(tmp_path):
    folder = flicker_run(tmp_path / "run")
    time = np.arange(0, 20.2e-3, 10e-6)
    write_table(folder, {"time": time, "v(xpixel.pulse)": 0 * time}, {"supply": VDD, "edge": 1})
    code, figures, error = run_post("flicker", folder)
    assert code == 1 and not figures and "charge" in error


# MISMATCH LATENCY
def latency_run(folder, pulses, edge=5e-3):
    time = np.arange(0, 8e-3, 5e-6)
    columns = {"time": time, "v(xpixel.pulse)": logic(time, pulses),
               "v(xpixel.vdif)": 0.3 + 0.2 * np.exp(-((time - 5.3e-3) / 0.2e-3) ** 2), "v(xpixel.vpr)": 0.7 + 0 * time}
    return write_table(folder, columns, {"supply": VDD, "edge": edge})


def test_mc_latency_times_the_first_pulse_from_the_crossing(tmp_path):
    code, figures, _ = run_post("mc_latency", latency_run(tmp_path / "run", [(5.4e-3, 5.55e-3), (7e-3, 7.1e-3)]))
    assert code == 0
    assert figures["latency_ms"] == [pytest.approx(0.4, abs=0.01)]
    assert figures["width_ms"] == [pytest.approx(0.15, abs=0.01)]
    assert figures["pulses"] == [2]
    assert figures["vdif_peak_mv"] == [pytest.approx(500, rel=1e-3)]


def test_mc_latency_of_a_pulse_before_the_crossing_is_negative(tmp_path):
    code, figures, _ = run_post("mc_latency", latency_run(tmp_path / "run", [(4.7e-3, 4.8e-3)]))
    assert code == 0 and figures["latency_ms"] == [pytest.approx(-0.3, abs=0.01)]


@pytest.mark.parametrize("pulses", [[], [(7.9e-3, 9e-3)]])
def test_mc_latency_fails_without_a_whole_pulse(tmp_path, pulses):
    code, figures, error = run_post("mc_latency", latency_run(tmp_path / "run", pulses))
    assert code == 1 and not figures and "pulse" in error


def test_mc_latency_fails_without_the_crossing_time(tmp_path):
    folder = latency_run(tmp_path / "run", [(5.4e-3, 5.55e-3)])
    (folder / "meta.txt").write_text(f"supply {VDD}\n")
    code, figures, error = run_post("mc_latency", folder)
    assert code == 1 and not figures and "edge" in error


# HOLD-OFF CHARGE
def holdoff_run(folder, rest=1e-12, event=3e-9, pulses=((1.05e-3, 1.3e-3),), rearm=12e-3):
    # Resting current all along, and the cycle's charge spread evenly over 1 to 13 ms
    time = np.arange(0, 20e-3 + 5e-7, 1e-6)
    charge = rest * time + event * np.clip((time - 1e-3) / 12e-3, 0, 1)
    armed = np.where((time > 1.05e-3) & (time < rearm), 0.0, VDD)
    columns = {"time": time, "charge": charge, "v(pulse)": logic(time, pulses), "v(xthr.armed)": armed}
    return write_table(folder, columns, {"supply": VDD})


@pytest.mark.parametrize("rest", [1e-12, 50e-12])
def test_holdoff_charge_takes_the_rest_away(tmp_path, rest):
    code, figures, _ = run_post("holdoff_charge", holdoff_run(tmp_path / "run", rest=rest))
    assert code == 0
    assert figures["cycle_nc"] == [pytest.approx(3, rel=1e-3)]
    assert figures["rearm_ms"] == [pytest.approx(12, abs=0.01)]


def test_holdoff_charge_needs_exactly_one_pulse(tmp_path):
    folder = holdoff_run(tmp_path / "run", pulses=((1.05e-3, 1.3e-3), (5e-3, 5.2e-3)))
    code, figures, error = run_post("holdoff_charge", folder)
    assert code == 1 and not figures and "2 pulses" in error


def test_holdoff_charge_fails_when_the_stage_never_rearms(tmp_path):
    code, figures, error = run_post("holdoff_charge", holdoff_run(tmp_path / "run", rearm=1.0))
    assert code == 1 and not figures


def test_holdoff_charge_fails_without_the_charge(tmp_path):
    folder = holdoff_run(tmp_path / "run")
    time = np.arange(0, 20e-3, 1e-5)
    write_table(folder, {"time": time, "v(pulse)": 0 * time}, {"supply": VDD})
    code, figures, error = run_post("holdoff_charge", folder)
    assert code == 1 and not figures and "charge" in error
