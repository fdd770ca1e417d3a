from pipdir import measure, post, row


def compute(folder):
    """Sign after the start-up edge, pulses before that edge, and each pixel's facilitation when it arrives."""
    data = row.load(folder)
    arrival = min(data.meta[f"edge_{pixel}"] for pixel in row.PIXELS)
    start, stop = data.meta["window_start"], data.meta["window_stop"]
    figures = {"dir_na": measure.window_min(data.time, data.signed_nano(), start, stop),
               "early_pulses": sum(len(data.pulses(pixel, stop=arrival - 1e-3)) for pixel in row.PIXELS)}
    for pixel in row.PIXELS:
        figures[f"fac_{pixel}_v"] = float(measure.value_at(data.time, data.fac[pixel], arrival))
    return figures


post.main(compute)
