from pipdir import measure, post, waves
from pipdir.measure import NoFigure


def compute(folder):
    """Latency from the edge's crossing to the core's first pulse, and that pulse's width, with the pulse count."""
    table = waves.read_table(folder / "tran.txt")
    meta = waves.read_values(folder / "meta.txt", ["supply", "edge"])
    time = waves.column(table, "time")
    found = measure.pulses(time, waves.column(table, "v(xpixel.pulse)"), meta["supply"])
    if not found:
        raise NoFigure("the core gave no pulse")
    rise, fall = found[0]
    if fall is None:
        raise NoFigure("the first pulse is still high at the end of the run")
    vdif = waves.column(table, "v(xpixel.vdif)")
    return {"pulses": len(found), "latency_ms": (rise - meta["edge"]) * 1e3, "width_ms": (fall - rise) * 1e3,
            "vdif_peak_mv": measure.window_max(time, vdif, time[0], time[-1]) * 1e3}


post.main(compute)
