from pipdir import pixel, post


def compute(folder):
    """Pulses in the flicker, and the threshold current over the peak rectified current of the same sample."""
    data = pixel.load(folder)
    return {"pulses": len(data.pulses()), "flicker_margin": data.threshold_current() / data.peak_rectified(),
            "vpr_min_v": data.vpr_min(), "vdif_peak_mv": data.vdif_peak() * 1e3}


post.main(compute)
