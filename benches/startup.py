from pipdir import measure, post, row


def compute(folder):
    """Sign after the start-up edge, pulses before that edge, and how far each facilitation node is below VDD when it arrives."""
    data = row.load(folder)
    arrival = min(data.meta[f"edge_{pixel}"] for pixel in row.PIXELS)
    start, stop = data.meta["window_start"], data.meta["window_stop"]
    facilitation = [float(measure.value_at(data.time, data.fac[pixel], arrival)) for pixel in row.PIXELS]
    return {"dir_na": measure.window_min(data.time, data.signed_nano(), start, stop),
            "early_pulses": sum(len(data.pulses(pixel, stop=arrival - 1e-3)) for pixel in row.PIXELS),
            "fac_drop_mv": [(data.meta["supply"] - level) * 1e3 for level in facilitation]}


post.main(compute)
