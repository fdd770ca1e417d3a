from pipdir import measure, post, waves


def compute(folder):
    table = waves.read_table(folder / "tran.txt")
    window = waves.read_values(folder / "meta.txt", ["window_start", "window_stop"])
    time, energy = waves.column(table, "time"), waves.column(table, "energy")
    start, stop = window["window_start"], window["window_stop"]
    [mean] = measure.charge_block_means(time, energy, start, stop, stop - start)
    return {"mean_uw": mean * 1e6}


post.main(compute)
