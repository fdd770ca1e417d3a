from pipdir import measure, post, waves

REST = (0.2e-3, 0.9e-3)
CYCLE = (0.9e-3, 19.9e-3)


def compute(folder):
    """Supply charge of one pulse and hold-off cycle above the resting current, and the time the stage re-arms."""
    table = waves.read_table(folder / "tran.txt")
    supply = waves.read_values(folder / "meta.txt", ["supply"])["supply"]
    time, charge = waves.column(table, "time"), waves.column(table, "charge")
    [rest] = measure.charge_block_means(time, charge, REST[0], REST[1], REST[1] - REST[0])
    start, stop = measure.value_at(time, charge, CYCLE)
    pulses = measure.pulses(time, waves.column(table, "v(pulse)"), supply)
    if len(pulses) != 1 or pulses[0][1] is None:
        raise measure.NoFigure(f"{len(pulses)} pulses where the hit should give one whole pulse")
    rearm = measure.first_rise(time, waves.column(table, "v(xthr.armed)"), supply / 2, pulses[0][1])
    if rearm > CYCLE[1]:
        raise measure.NoFigure("the stage re-arms after the end of the counted cycle")
    return {"cycle_nc": (stop - start - rest * (CYCLE[1] - CYCLE[0])) * 1e9, "rearm_ms": rearm * 1e3}


post.main(compute)
