import numpy as np

from pipdir import measure, post, waves

SETTLED = 4e-3
TREND = 5e-3


def overshoot(time, value, start):
    """Overshoot in percent of the step at start.

    The adaptive element pulls vpr back over several milliseconds and, through the finite loop gain, makes
    vfb drift by about 1% of the step. A line fitted from start + SETTLED over TREND stands for the settled level,
    and the overshoot is measured against that line extended back to the step.
    """
    before = measure.window_mean(time, value, start - 2e-3, start)
    grid, held = measure.window(time, value, start + SETTLED, start + SETTLED + TREND)
    trend = np.polyfit(grid, held, 1)
    step = np.polyval(trend, start + SETTLED) - before
    if step == 0:
        raise measure.NoFigure(f"no step at {start:g} s")
    grid, early = measure.window(time, value, start, start + SETTLED)
    beyond = np.sign(step) * (early - np.polyval(trend, grid))
    return 100 * max(0.0, float(beyond.max())) / abs(step), step


def compute(folder):
    table = waves.read_table(folder / "tran.txt")
    meta = waves.read_values(folder / "meta.txt", ["up", "down"])
    up, down = meta["up"], meta["down"]
    if up + SETTLED + TREND > down:
        raise waves.BadData("the step back comes before the first step has been fitted")
    time = waves.column(table, "time")
    vfb = waves.column(table, "v(vfb)")
    rise, step_up = overshoot(time, vfb, up)
    fall, step_down = overshoot(time, vfb, down)
    if step_up <= 0 or step_down >= 0:
        raise measure.NoFigure("vfb does not follow the photocurrent up and back")
    return {"overshoot_pct": max(rise, fall), "overshoot_up_pct": rise, "overshoot_down_pct": fall,
            "step_mv": step_up * 1e3}


post.main(compute)
