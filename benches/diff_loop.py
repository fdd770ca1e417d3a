from pipdir import measure, post, waves


def compute(folder):
    table = waves.read_table(folder / "ac.txt", complex_pairs=True)
    frequency = waves.column(table, "frequency")
    loop = -waves.column(table, "v(vo)") / waves.column(table, "v(vg)")
    current = waves.read_values(folder / "meta.txt", ["current"])["current"]
    if current == 0:
        raise waves.BadData("the threshold current is zero, so the edge never reached the capacitor")
    return {"pm_deg": measure.phase_margin(frequency, loop), "crossover_hz": measure.crossover(frequency, loop),
            "threshold_pa": current * 1e12}


post.main(compute)
