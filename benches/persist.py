from pipdir import measure, post, waves


def compute(folder):
    table = waves.read_table(folder / "tran.txt")
    meta = waves.read_values(folder / "meta.txt", ["trigger", "settled", "sign"])
    if meta["sign"] not in (1, -1):
        raise waves.BadData(f"the edge direction is {meta['sign']:g}, not 1 or -1")
    time = waves.column(table, "time")
    current = meta["sign"] * waves.column(table, "i(v.xsense.vsense)")
    return {"half_ms": measure.persistence(time, current, meta["trigger"], meta["settled"]) * 1e3}


post.main(compute)
