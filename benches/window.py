from pipdir import measure, post, waves

# The window counts as closed once fac is back within this depth of VDD. The snap trips while the leak's slow
# ramp is still about 0.6 V below VDD, so only the snap crosses it.
CLOSED_DEPTH = 0.3


def compute(folder):
    table = waves.read_table(folder / "tran.txt")
    meta = waves.read_values(folder / "meta.txt", ["pulse", "early_end", "late", "supply"])
    time = waves.column(table, "time")
    end, late = meta["early_end"], meta["late"]

    def shortfall(name):
        return (meta["supply"] - float(measure.value_at(time, waves.column(table, name), [end - 1e-6])[0])) * 1e3

    fac = waves.column(table, "v(fac_long)")
    closed = measure.first_rise(time, fac, meta["supply"] - CLOSED_DEPTH, meta["pulse"])

    return {
        "open_right_mv": shortfall("v(right_early)"),
        "open_left_mv": shortfall("v(neighbour_left)"),
        "closed_short_v": measure.window_max(time, waves.column(table, "v(right_short)"), late, late + 2e-3),
        "closed_long_v": measure.window_max(time, waves.column(table, "v(right_long)"), late, late + 3e-3),
        "close_ms": (closed - meta["pulse"]) * 1e3,
    }


post.main(compute)
