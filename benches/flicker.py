from pipdir import measure, post, waves

LENGTH = 20e-3
BLOCK = 1e-3


def compute(folder):
    """Pulses of the core, and the largest 1 ms mean of its output, over the run's first 20 ms."""
    table = waves.read_table(folder / "tran.txt")
    supply = waves.read_values(folder / "meta.txt", ["supply"])["supply"]
    time = waves.column(table, "time")
    pulses = measure.pulses(time, waves.column(table, "v(xpixel.pulse)"), supply, stop=LENGTH)
    means = measure.charge_block_means(time, waves.column(table, "charge"), 0, LENGTH, BLOCK)
    return {"pulses": len(pulses), "iout_na": max(abs(mean) for mean in means) * 1e9}


post.main(compute)
