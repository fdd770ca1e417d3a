from pipdir import pixel, post


def compute(folder):
    """Pulses on the edge, and the peak rectified current over the threshold current of the same sample."""
    data = pixel.load(folder)
    return {"pulses": len(data.pulses()), "edge_margin": data.peak_rectified() / data.threshold_current(),
            "vpr_min_v": data.vpr_min(), "vdif_peak_mv": data.vdif_peak() * 1e3}


post.main(compute)
