"""Parameters of the Verilog-A pixel, from simulations of the blocks at one corner."""

import math
import os

import numpy as np

from pipdir import spice, waves
from pipdir.measure import NoFigure

BOLTZMANN_OVER_Q = 8.617333e-5
BIAS = "xsupply vdd 0 supply volts={vdd}\n" \
       "xcurrents vdd 0 pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out bias_currents\n" \
       "xbias vdd 0 pb_pr pb_thr pb_fac pb_diff nb_cas nb_diff nb_rect nb_hold nb_leak nb_out bias\n"
FREQUENCY = 1e3


def corner_value(name):
    text = os.environ.get(f"SIGNOFF_{name}")
    if text is None:
        raise waves.BadData(f"SIGNOFF_{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise waves.BadData(f"SIGNOFF_{name} is '{text}', not a number") from None


def capacitance(table, source):
    """Capacitance that an AC source of 1 V sees, from its current at FREQUENCY."""
    current = waves.column(table, f"i({source})")[0]
    return abs(current.imag) / (2 * math.pi * FREQUENCY)


def crossing(x, y, level):
    """First x at which y passes level, between samples."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    above = y >= level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if not len(changes):
        raise NoFigure(f"the curve never passes {level:.4g}")
    index = changes[0]
    return float(x[index] + (level - y[index]) * (x[index + 1] - x[index]) / (y[index + 1] - y[index]))


def effective_leak(volts, current, top, bottom):
    """Constant current that discharges a capacitor from top to bottom in the time that current(volts) takes."""
    if not bottom < top:
        raise NoFigure(f"the discharge runs from {top:.3g} V up to {bottom:.3g} V")
    volts, current = np.asarray(volts, float), np.abs(np.asarray(current, float))
    inside = (volts >= bottom) & (volts <= top)
    if inside.sum() < 3:
        raise NoFigure(f"fewer than three points of the leak between {bottom:.3g} and {top:.3g} V")
    if np.any(current[inside] <= 0):
        raise NoFigure("the leak carries no current somewhere in its range")
    volts, inverse = volts[inside], 1 / current[inside]
    seconds_per_farad = np.sum(np.diff(volts) * (inverse[1:] + inverse[:-1]) / 2)
    return float((volts[-1] - volts[0]) / seconds_per_farad)


def tail_shape(volts, current):
    """Tail current, and the input level and width at which the amplifier's current falls to half."""
    volts, current = np.asarray(volts, float), np.asarray(current, float)
    tail = float(current.max())
    if tail <= 0:
        raise NoFigure("the output amplifier carries no current")
    quarter, half, three_quarters = (crossing(volts, current, share * tail) for share in (0.25, 0.5, 0.75))
    return tail, half, (three_quarters - quarter) / (2 * math.log(3))


def steering_width(difference, current, tail):
    """Width v_steer of tail * tanh(difference / v_steer), from the two half-current points."""
    difference, current = np.asarray(difference, float), np.asarray(current, float)
    low = crossing(difference, current, -tail / 2)
    high = crossing(difference, current, tail / 2)
    if not low < high:
        raise NoFigure("the output current falls as the right input rises")
    return (high - low) / 2 / math.atanh(0.5)


# BLOCK DECKS
def direction_node(header, netlist, folder, vdd):
    """Leak current and capacitance of vright with the window shut, and of fac inside the window."""
    body = BIAS + f"""
xftc vdd 0 pulse pulse_n fac_in trig_in fac vleft vright pb_fac nb_leak nb_out ftc
vpulse pulse 0 0
vpulse_n pulse_n 0 {{vdd}}
vtrig trig_in 0 {{vdd}}
vfac_in fac_in 0 {{vdd}}
vfac fac 0 {{vdd}}
vright vright 0 1 ac 1
vleft vleft 0 0
"""
    control = f"""
dc vright 0.05 {vdd - 0.05:.4f} 0.01
wrdata right_leak.txt i(vright)
ac lin 3 {FREQUENCY} {3 * FREQUENCY}
wrdata right_ac.txt i(vright)
alter @vright[acmag] = 0
alter @vfac[acmag] = 1
alter vfac = {vdd - 1.0:.4f}
ac lin 3 {FREQUENCY} {3 * FREQUENCY}
wrdata fac_ac.txt i(vfac)
op
echo "fac_current $&i(vfac)" > fac_leak.txt
"""
    spice.run(spice.deck("Direction and facilitation nodes", header, netlist, body, control), folder, "ftc_nodes")
    leak = waves.read_table(folder / "right_leak.txt")
    fac = waves.read_values(folder / "fac_leak.txt", ["fac_current"])
    return {"right_volts": waves.column(leak, "v-sweep"), "right_current": waves.column(leak, "i(vright)"),
            "c_dir": capacitance(waves.read_table(folder / "right_ac.txt", complex_pairs=True), "vright"),
            "c_fac": capacitance(waves.read_table(folder / "fac_ac.txt", complex_pairs=True), "vfac"),
            "i_fac_leak": abs(fac["fac_current"])}


def charged_level(header, netlist, folder):
    """Level of vright 0.5 ms after the right neighbour's shortest trigger, inside this pixel's window."""
    body = f".param direction=1 vout=0.9\n.include {spice.INCLUDE / 'ftc_bench.spice'}\n"
    control = """
tran 5u 16m 0 20u
meas tran charged find v(vright) at=15.605m
echo "charged $&charged" > charged.txt
"""
    spice.run(spice.deck("Charged direction node", header, netlist, body, control), folder, "ftc_charge")
    return waves.read_values(folder / "charged.txt", ["charged"])["charged"]


def output_amplifier(header, netlist, folder, vdd):
    """Output current against the right input, with the left input low and then at 1 V."""
    body = BIAS + """
xota vdd 0 vright vleft iout nb_out output_ota
xsense iout 0 sense vout=0.9
vright vright 0 1
vleft vleft 0 0
"""
    control = f"""
dc vright 0 {vdd:.4f} 0.005
wrdata ota_level.txt i(v.xsense.vsense)
alter vleft = 1
dc vright 0.6 1.4 0.002
wrdata ota_steer.txt i(v.xsense.vsense)
"""
    spice.run(spice.deck("Output amplifier", header, netlist, body, control), folder, "ota")
    level = waves.read_table(folder / "ota_level.txt")
    steer = waves.read_table(folder / "ota_steer.txt")
    tail, half, width = tail_shape(waves.column(level, "v-sweep"), waves.column(level, "i(v.xsense.vsense)"))
    difference = waves.column(steer, "v-sweep") - 1
    return {"i_tail": tail, "v_ota_half": half, "v_ota_width": width,
            "v_steer": steering_width(difference, waves.column(steer, "i(v.xsense.vsense)"), tail)}


def threshold(header, netlist, folder):
    """Input current at which the stage trips, and the hold node's leak and capacitance.

    The stage reads its input through a diode of the differentiator's output size, as in the pixel.
    """
    body = BIAS + """
xthr vdd 0 vdif pulse pulse_n pb_thr nb_hold threshold
xdif vdif vdif 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
idif 0 vdif 1p
vhold xthr.hold 0 0.6 ac 1
"""
    control = f"""
dc idif 1p 100p 0.1p
wrdata trip.txt v(xthr.hit)
ac lin 3 {FREQUENCY} {3 * FREQUENCY}
wrdata hold_ac.txt i(vhold)
op
echo "hold_current $&i(vhold)" > hold.txt
"""
    spice.run(spice.deck("Threshold stage", header, netlist, body, control), folder, "threshold")
    trip = waves.read_table(folder / "trip.txt")
    hit = waves.column(trip, "v(xthr.hit)")
    return {"i_threshold": crossing(waves.column(trip, "i-sweep"), hit, (hit.max() + hit.min()) / 2),
            "i_hold": abs(waves.read_values(folder / "hold.txt", ["hold_current"])["hold_current"]),
            "c_hold": capacitance(waves.read_table(folder / "hold_ac.txt", complex_pairs=True), "vhold")}


def photoreceptor(header, netlist, folder, temp):
    """Transient gain at 100 Hz, and the feedback node's rise per decade of photocurrent as a slope factor."""
    body = BIAS + """
xpr vdd 0 pd vpr vfb vfb pb_pr nb_cas photoreceptor
xdiode 0 pd sky130_fd_pr__photodiode area=400 perim=80
iph pd 0 1n ac 1
"""
    control = """
op
echo "low $&v(vfb)" > levels.txt
ac lin 3 100 300
wrdata gain.txt v(vpr) v(vfb)
alter iph = 10n
op
echo "high $&v(vfb)" >> levels.txt
"""
    spice.run(spice.deck("Photoreceptor", header, netlist, body, control), folder, "photoreceptor")
    levels = waves.read_values(folder / "levels.txt", ["low", "high"])
    gain = waves.read_table(folder / "gain.txt", complex_pairs=True)
    thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
    return {"gain_transient": float(abs(waves.column(gain, "v(vpr)")[0] / waves.column(gain, "v(vfb)")[0])),
            "slope_factor": (levels["high"] - levels["low"]) / (thermal * math.log(10))}


def drawn_size(netlist, cell, instance):
    """Parameters of one instance line inside a subcircuit of the netlist, by name."""
    inside = False
    for line in netlist.read_text().lower().split("\n"):
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words[:1] == [instance]:
            return {key: value for key, sign, value in (word.partition("=") for word in words) if sign}
    raise waves.BadData(f"{netlist}: no {instance} in the subcircuit {cell}")


def differentiator(header, netlist, folder):
    """Capacitance of the differentiating capacitor as drawn in the cell netlist."""
    size = drawn_size(netlist, "differentiator", "xcap")
    if "w" not in size or "l" not in size:
        raise waves.BadData(f"{netlist}: xcap of the differentiator has no w and l")
    body = f"xcap top 0 sky130_fd_pr__cap_mim_m3_1 w={size['w']} l={size['l']}\nvtop top 0 0 ac 1\n"
    control = f"ac lin 3 {FREQUENCY} {3 * FREQUENCY}\nwrdata dif_ac.txt i(vtop)\n"
    spice.run(spice.deck("Differentiating capacitor", header, netlist, body, control), folder, "capacitor")
    return {"c_dif": capacitance(waves.read_table(folder / "dif_ac.txt", complex_pairs=True), "vtop")}


def extract(header, netlist, folder):
    """Every parameter that the blocks set, by its name in the model."""
    vdd, temp = corner_value("VDD"), corner_value("TEMP")
    folder = folder / "blocks"
    params = {}
    params.update(output_amplifier(header, netlist, folder, vdd))
    nodes = direction_node(header, netlist, folder, vdd)
    top = charged_level(header, netlist, folder)
    params["v_dir_drop"] = vdd - top
    params["i_dir_leak"] = effective_leak(nodes["right_volts"], nodes["right_current"], top, params["v_ota_half"])
    params.update({name: nodes[name] for name in ("c_dir", "c_fac", "i_fac_leak")})
    params.update(threshold(header, netlist, folder))
    params.update(photoreceptor(header, netlist, folder, temp))
    params.update(differentiator(header, netlist, folder))
    return params

