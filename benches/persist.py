import numpy as np

from pipdir import measure, post, waves


def held_persistence(time, current, trigger, settled, width=0.5e-3):
    """Time from the trigger until the output falls below half the level that it holds.

    The held level is the largest mean over windows of the given width from settled on, so the
    amplifier's ringing while the direction node charges does not count as the peak.
    """
    held = max(measure.block_means(time, current, settled, time[-1], width))
    if held <= 0:
        raise measure.NoFigure("the output holds no current of the triggered sign")
    after = time >= settled
    late_time, late = time[after], current[after]
    if late[0] < held / 2:
        raise measure.NoFigure("the output is already below half its held level when it has settled")
    falls = np.nonzero((late[:-1] >= held / 2) & (late[1:] < held / 2))[0]
    if not len(falls):
        raise measure.NoFigure("the output is still above half its held level when the run ends")
    index = falls[0]
    fall = late_time[index] + (held / 2 - late[index]) * (late_time[index + 1] - late_time[index]) / (late[index + 1] - late[index])
    return fall - trigger


def compute(folder):
    table = waves.read_table(folder / "tran.txt")
    meta = waves.read_values(folder / "meta.txt", ["trigger", "settled", "sign"])
    if meta["sign"] not in (1, -1):
        raise waves.BadData(f"the edge direction is {meta['sign']:g}, not 1 or -1")
    time = waves.column(table, "time")
    current = meta["sign"] * waves.column(table, "i(v.xsense.vsense)")
    return {"half_ms": held_persistence(time, current, meta["trigger"], meta["settled"]) * 1e3}


post.main(compute)
