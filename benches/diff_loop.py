from pipdir import measure, post, waves


def compute(folder):
    table = waves.read_table(folder / "ac.txt", complex_pairs=True)
    frequency = waves.column(table, "frequency")
    loop = -waves.column(table, "v(vo)") / waves.column(table, "v(vg)")
    current = waves.read_values(folder / "meta.txt", ["current"])["current"]
    if current == 0:
        raise waves.BadData("the threshold current is zero, so the edge never reached the capacitor")
    crossing = frequency[abs(loop) >= 1].max() if (abs(loop) >= 1).any() else None
    if crossing is None:
        raise measure.NoFigure("the loop gain never reaches 1")
    return {"pm_deg": measure.phase_margin(frequency, loop), "crossover_hz": float(crossing), "threshold_pa": current * 1e12}


post.main(compute)
