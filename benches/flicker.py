from pipdir import measure, post, row

LENGTH = 20e-3
BLOCK = 1e-3


def compute(folder):
    """Pulses of the three pixels, and the largest 1 ms mean of any output, over the run's 20 ms."""
    data = row.load(folder)
    pulses = sum(len(data.pulses(pixel, stop=LENGTH)) for pixel in row.PIXELS)
    means = [mean for pixel in row.PIXELS for mean in measure.charge_block_means(data.time, data.charge[pixel], 0, LENGTH, BLOCK)]
    return {"pulses": pulses, "iout_na": max(abs(mean) for mean in means) * 1e9}


post.main(compute)
