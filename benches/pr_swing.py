import numpy as np

from pipdir import measure, post, waves

SPAN = 20e-6


def slope(time, value, start, stop):
    """Central-difference slope over SPAN each side, on a uniform grid from start to stop."""
    grid = np.arange(start, stop, SPAN / 2)
    if len(grid) < 3 or start - SPAN < time[0] or stop + SPAN > time[-1]:
        raise measure.NoFigure(f"the run does not cover {start:g} to {stop:g} s")
    rate = (np.interp(grid + SPAN, time, value) - np.interp(grid - SPAN, time, value)) / (2 * SPAN)
    return grid, rate


def last_above(grid, rate, level, origin):
    """Time after origin at which rate is last above level, 0 if never; a run that ends above it has no figure."""
    above = np.nonzero(rate > level)[0]
    if not len(above):
        return 0.0
    if above[-1] == len(rate) - 1:
        raise measure.NoFigure(f"the recovery slope is still above {level:g} V/s when the run ends")
    return float(grid[above[-1]] - origin)


def compute(folder):
    table = waves.read_table(folder / "tran.txt")
    meta = waves.read_values(folder / "meta.txt", ["cross", "ramp", "polarity"])
    cross, ramp, polarity = meta["cross"], meta["ramp"], meta["polarity"]
    if polarity not in (1, -1):
        raise waves.BadData(f"polarity is {polarity:g}, so there is no edge")
    time = waves.column(table, "time")
    vpr = waves.column(table, "v(vpr)")
    begin, end = cross - ramp / 2, cross + ramp / 2
    stop = time[-1] - 2 * SPAN

    grid, rate = slope(time, vpr, begin - 1e-3, stop)
    during = (grid >= begin) & (grid <= end + 2e-3)
    after = grid > end
    recovery = -polarity * rate[after]
    return {"vpr_rest_v": measure.window_mean(time, vpr, begin - 1e-3, begin),
            "vpr_max_v": measure.window_max(time, vpr, begin, time[-1]),
            "vpr_min_v": measure.window_min(time, vpr, begin, time[-1]),
            "edge_slope_vps": float(np.max(polarity * rate[during])),
            "recovery_slope_vps": float(max(0.0, recovery.max())),
            "recovery_20_ms": last_above(grid[after], recovery, 20, end) * 1e3,
            "recovery_10_ms": last_above(grid[after], recovery, 10, end) * 1e3}


post.main(compute)
