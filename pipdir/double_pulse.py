"""The waveforms and figures of the double pulse bench."""

from dataclasses import dataclass

import numpy as np

from pipdir import measure, waves

META = ["cross", "supply", "transit"]


@dataclass
class Run:
    time: np.ndarray
    classic: np.ndarray
    product: np.ndarray
    free: np.ndarray
    merged: np.ndarray
    classic_vdif: np.ndarray
    vdif: np.ndarray
    meta: dict


def load(folder):
    table = waves.read_table(folder / "tran.txt")
    meta = waves.read_values(folder / "meta.txt", META)
    if meta["supply"] <= 0 or meta["transit"] <= 0:
        raise waves.BadData("supply and transit must be positive")
    return Run(
        time=waves.column(table, "time"),
        classic=waves.column(table, "v(hit)"),
        product=waves.column(table, "v(pulse)"),
        free=waves.column(table, "v(xthr.free)"),
        merged=waves.column(table, "v(merged)"),
        classic_vdif=waves.column(table, "v(vdif_classic)"),
        vdif=waves.column(table, "v(vdif)"),
        meta=meta,
    )


def width_ms(found, index):
    """Width of the pulse at index, or None where there is no such pulse or it is still high at the end."""
    if len(found) <= index or found[index][1] is None:
        return None
    rise, fall = found[index]
    return (fall - rise) * 1e3


def figures(folder):
    """Every figure that the run gives. One that it can't give, such as the end of a second pulse that never came, is left out."""
    run = load(folder)
    cross, supply = run.meta["cross"], run.meta["supply"]
    classic = measure.pulses(run.time, run.classic, supply)
    product = measure.pulses(run.time, run.product, supply)
    merged = measure.pulses(run.time, run.merged, supply)

    # COUNTS AND THEIR ANALOG FIGURES
    found = {"classic_pulses": len(classic), "holdoff_pulses": len(product), "merged_pulses": len(merged),
             "classic_vdif_peak_mv": measure.window_max(run.time, run.classic_vdif, cross - 1e-3, run.time[-1]) * 1e3}
    widths = {"classic_width_ms": width_ms(classic, 0), "classic_second_ms": width_ms(classic, 1), "pulse_ms": width_ms(product, 0),
              "merged_width_ms": width_ms(merged, 0)}
    found.update({name: value for name, value in widths.items() if value is not None})

    # END OF THE CLASSIC SECOND PULSE
    if len(classic) >= 2 and classic[1][1] is not None:
        found["classic_end_ms"] = (classic[1][1] - cross) * 1e3

    # END OF THE HOLD-OFF
    # free rises past half VDD once the hold-off that the first product pulse started has run out.
    if product:
        try:
            found["holdoff_end_ms"] = (measure.first_rise(run.time, run.free, supply / 2, product[0][0]) - cross) * 1e3
        except measure.NoFigure:
            pass
    if "classic_end_ms" in found and "holdoff_end_ms" in found:
        found["holdoff_margin_ms"] = found["holdoff_end_ms"] - found["classic_end_ms"]
    return found
