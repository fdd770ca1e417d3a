from pipdir import measure, post, waves


def compute(folder):
    """Pulses of the single core, with the differentiator output's peak as the analog figure beside the count."""
    table = waves.read_table(folder / "tran.txt")
    supply = waves.read_values(folder / "meta.txt", ["supply"])["supply"]
    time = waves.column(table, "time")
    pulses = measure.pulses(time, waves.column(table, "v(xpixel.pulse)"), supply)
    vdif = waves.column(table, "v(xpixel.vdif)")
    return {"pulses": len(pulses), "vdif_peak_mv": measure.window_max(time, vdif, time[0], time[-1]) * 1e3}


post.main(compute)
