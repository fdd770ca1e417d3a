from pipdir import measure, post, row


def compute(folder):
    data = row.load(folder)
    start, stop = data.meta["window_start"], data.meta["window_stop"]
    figures = {"dir_na": measure.window_min(data.time, data.signed_nano(), start, stop),
               "peak_na": measure.window_max(data.time, data.signed_nano(), start, stop)}
    for pixel in row.PIXELS:
        figures[f"pulses_{pixel}"] = len(data.pulses(pixel))
    return figures


post.main(compute)
