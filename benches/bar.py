from pipdir import post, row


def compute(folder):
    """Pulses of each pixel, before and after its bar's falling edge; a stray pulse counts against the rising edge."""
    data = row.load(folder)
    counts = []
    for pixel in row.PIXELS:
        split = data.meta[f"edge_{pixel}"] + data.meta["back_delay"] - 1e-3
        counts += [len(data.pulses(pixel, stop=split)), len(data.pulses(pixel, start=split))]
    print("pulses by pixel and edge:", " ".join(map(str, counts)))
    return {"pulses": counts}


post.main(compute)
