"""Persistence of the Verilog-A pixel against the transistors' at one corner."""

import sys

import numpy as np

from pipdir import measure, model_params, model_sweep, spice, waves
from pipdir.measure import NoFigure

SETTLE = 0.6e-3
FIRST_EDGE = 5e-3
SECOND_EDGE = 15e-3
STOP = 60e-3
SIDE = {1: "right", -1: "left"}


def transistor_persistence(header, netlist, folder, direction):
    body = f"""
.param direction={direction} vout=0.9
.include {spice.INCLUDE / 'ftc_bench.spice'}
.csparam trigger={{max(own, other)}}
.csparam settled={{max(own, other) + width + 0.5m}}
"""
    control = f"""
save v.xsense.vsense#branch
tran 5u {STOP} 0 50u
wrdata ftc_{SIDE[direction]}.txt i(v.xsense.vsense)
echo "trigger $&trigger" > ftc_{SIDE[direction]}_meta.txt
echo "settled $&settled" >> ftc_{SIDE[direction]}_meta.txt
"""
    name = f"ftc_{SIDE[direction]}"
    spice.run(spice.deck("Persistence of the FTC and output amplifier", header, netlist, body, control), folder, name)
    table = waves.read_table(folder / f"{name}.txt")
    meta = waves.read_values(folder / f"{name}_meta.txt", ["trigger", "settled"])
    current = direction * waves.column(table, "i(v.xsense.vsense)")
    return measure.persistence(waves.column(table, "time"), current, meta["trigger"], meta["settled"])


def model_persistence(header, netlist, folder, params, direction, vdd):
    """The model pixel's persistence when one side's pulse opens a window and the other side's pulse follows.

    Rightward, this pixel's edge opens its own window and the right neighbour's trigger comes 10 ms later.
    Leftward, the right neighbour's window (fac_in) opens first and this pixel's own pulse comes 10 ms later.
    """
    own = FIRST_EDGE if direction > 0 else SECOND_EDGE
    body = f"""
.param edge={own}
.include {spice.INCLUDE / 'light.spice'}
xsupply vdd 0 supply volts={{vdd}}
xlight pd 0 light ibg=1n polarity=1 cross={{edge}} ramp=0.2m
npixel vdd 0 pd fac_out trig_out fac_in trig_in iout pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out pixel_model
{model_sweep.model_card(params, 1)}
xsense iout 0 sense vout=0.9
rfac fac_in fac_drive 100k
rtrig trig_in trig_drive 10k
"""
    if direction > 0:
        body += f"""vfac fac_drive 0 {{vdd}}
vtrig trig_drive 0 pwl(0 {{vdd}} {SECOND_EDGE} {{vdd}} {SECOND_EDGE + 5e-9} 0 {SECOND_EDGE + 0.1e-3} 0 {SECOND_EDGE + 0.1e-3 + 5e-9} {{vdd}})
"""
        probe = "v(trig_in)"
    else:
        body += f"""vfac fac_drive 0 pwl(0 {{vdd}} {FIRST_EDGE} {{vdd}} {FIRST_EDGE + 1e-6} 0)
vtrig trig_drive 0 {{vdd}}
"""
        probe = "v(trig_out)"
    name = f"model_{SIDE[direction]}"
    control = f"""
tran 5u {STOP} 0 20u
wrdata {name}.txt i(v.xsense.vsense) {probe}
"""
    spice.run(spice.deck("Persistence of the model pixel", header, netlist, body, control, osdi=model_sweep.OSDI), folder, name)
    table = waves.read_table(folder / f"{name}.txt")
    time = waves.column(table, "time")
    trigger_level = waves.column(table, probe)
    late = time > SECOND_EDGE - 1e-3
    falls = np.nonzero(late[1:] & (trigger_level[:-1] >= vdd / 2) & (trigger_level[1:] < vdd / 2))[0]
    if not len(falls):
        raise NoFigure(f"{probe} never falls after {SECOND_EDGE * 1e3:g} ms, so the model was not triggered")
    trigger = float(time[falls[0] + 1])
    current = direction * waves.column(table, "i(v.xsense.vsense)")
    return measure.persistence(time, current, trigger, trigger + SETTLE)


def agreement(transistor, model):
    """Error of each model figure against the transistors', in percent of the transistors'."""
    if len(transistor) != len(model) or not transistor:
        raise NoFigure("the model and the transistors have no matching figures")
    if any(value <= 0 for value in transistor):
        raise NoFigure("a transistor persistence is not positive")
    return [100 * abs(m - t) / t for t, m in zip(transistor, model)]


def main():
    header, netlist, folder = spice.corner()
    params = model_params.extract(header, netlist, folder)
    vdd = model_params.corner_value("VDD")
    (folder / "model_params.txt").write_text("".join(f"{name} {value:.6g}\n" for name, value in params.items()))
    transistor, model = [], []
    for direction in (1, -1):
        transistor.append(transistor_persistence(header, netlist, folder, direction) * 1e3)
        model.append(model_persistence(header, netlist, folder, params, direction, vdd) * 1e3)
    errors = agreement(transistor, model)
    for direction, t, m in zip(("right", "left"), transistor, model):
        print(f"persist_{direction}_ms = {t:.6g}")
        print(f"model_persist_{direction}_ms = {m:.6g}")
    print(f"persist_err_pct = {max(errors):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (waves.BadData, NoFigure, spice.SimulationFailed) as error:
        print(f"model_agree: no figure: {error}", file=sys.stderr)
        sys.exit(1)
