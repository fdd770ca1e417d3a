from pipdir import measure, post, waves


def compute(folder):
    table = waves.read_table(folder / "tran.txt")
    meta = waves.read_values(folder / "meta.txt", ["trigger_end", "idle_stop", "supply", "sign"])
    if meta["sign"] not in (1, -1):
        raise waves.BadData(f"the edge direction is {meta['sign']:g}, not 1 or -1")
    time = waves.column(table, "time")
    current = waves.column(table, "i(v.xsense.vsense)") * 1e9
    node = waves.column(table, "v(vright)" if meta["sign"] > 0 else "v(vleft)")
    end = meta["trigger_end"]
    return {
        "dir_na": measure.window_mean(time, meta["sign"] * current, end + 1e-3, end + 2e-3),
        "shortfall_mv": (meta["supply"] - float(measure.value_at(time, node, [end - 1e-6])[0])) * 1e3,
        "idle_na": measure.window_mean(time, current, 1e-3, meta["idle_stop"]),
    }


post.main(compute)
