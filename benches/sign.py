from pipdir import measure, post, row


def compute(folder):
    """Sign of the middle output, and the pulse latency of B and C after their crossings where both fired."""
    data = row.load(folder)
    start, stop = data.meta["window_start"], data.meta["window_stop"]
    figures = {"dir_na": measure.window_min(data.time, data.signed_nano(), start, stop),
               "peak_na": measure.window_max(data.time, data.signed_nano(), start, stop)}
    for pixel in row.PIXELS:
        figures[f"pulses_{pixel}"] = len(data.pulses(pixel))
    latency = []
    for pixel in "bc":
        edge = data.meta[f"edge_{pixel}"]
        later = [rise for rise, _ in data.pulses(pixel) if rise > edge - 1e-3]
        if later:
            latency.append((later[0] - edge) * 1e3)
    if len(latency) == 2:
        figures["latency_ms"] = latency
        figures["latency_spread_ms"] = abs(latency[0] - latency[1])
    return figures


post.main(compute)
