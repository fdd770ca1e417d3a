import numpy as np

from pipdir import measure, post, waves


def crossover(frequency, loop):
    """Frequency at which |L| last falls through 1, interpolated on logarithmic scales."""
    magnitude = np.log(np.abs(loop))
    falls = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if not len(falls):
        raise measure.NoFigure("the loop gain never falls through 1 in the sweep")
    index = falls[-1]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    low, high = np.log(frequency[index]), np.log(frequency[index + 1])
    return float(np.exp(low + share * (high - low)))


def compute(folder):
    table = waves.read_table(folder / "ac.txt", complex_pairs=True)
    frequency = waves.column(table, "frequency")
    gate = waves.column(table, "v(fb)")
    if np.any(gate == 0):
        raise waves.BadData("the injected gate voltage is zero at some frequency")
    loop = -waves.column(table, "v(vfb)") / gate
    if abs(loop[0]) <= 1:
        raise measure.NoFigure(f"|L| is {abs(loop[0]):.3g} at the start of the sweep, so the crossover may lie below it")
    if abs(loop[-1]) >= 0.1:
        raise measure.NoFigure(f"|L| is still {abs(loop[-1]):.3g} at the end of the sweep")
    return {"pm_deg": measure.phase_margin(frequency, loop), "crossover_hz": crossover(frequency, loop),
            "low_gain_db": 20 * float(np.log10(abs(loop[0])))}


post.main(compute)
