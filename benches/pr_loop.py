import numpy as np

from pipdir import measure, post, waves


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
    return {"pm_deg": measure.phase_margin(frequency, loop), "crossover_hz": measure.crossover(frequency, loop),
            "low_gain_db": 20 * float(np.log10(abs(loop[0])))}


post.main(compute)
