from pipdir import measure, post, waves


def compute(folder):
    table = waves.read_table(folder / "tran.txt")
    meta = waves.read_values(folder / "meta.txt", ["cross", "supply"])
    cross, supply = meta["cross"], meta["supply"]
    time = waves.column(table, "time")
    classic = measure.pulses(time, waves.column(table, "v(hit)"), supply)
    product = measure.pulses(time, waves.column(table, "v(pulse)"), supply)
    vdif = waves.column(table, "v(vdif)")
    figures = {"classic_pulses": len(classic), "holdoff_pulses": len(product),
               "vdif_peak_mv": measure.window_max(time, vdif, cross - 1e-3, time[-1]) * 1e3}
    if classic and classic[0][1] is not None:
        figures["classic_width_ms"] = (classic[0][1] - classic[0][0]) * 1e3
    if len(classic) >= 2:
        end = classic[1][1]
        if end is None:
            raise measure.NoFigure("the classic second pulse is still high when the run ends")
        figures["classic_end_ms"] = (end - cross) * 1e3
    if product:
        start, stop = product[0]
        if stop is None:
            raise measure.NoFigure("the product pulse is still high when the run ends")
        figures["pulse_ms"] = (stop - start) * 1e3
        figures["holdoff_end_ms"] = (measure.first_rise(time, waves.column(table, "v(xthr.free)"), supply / 2, start) - cross) * 1e3
    return figures


post.main(compute)
