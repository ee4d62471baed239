# tia_feedback layout, drawn as plain shapes: python3 layout/tia_feedback.py build/gds/tia_feedback.gds

import sys

from shapes import (box, channel, cover, label, mark, mim, rail, rail_to_trunk, resistor_row, riser, row, series,
                    start, top_plate, top_tap, track, trunk, via1, via2, via3, draw_tracks, write)

start("tia_feedback")

VSS_X, LEFT, P_X, MIM_X = 1.5, 4.0, 28.0, 60.0
CF_SIDE = 32.45
CF_PITCH = round(CF_SIDE + 1.2, 3)
LOWER = 3.0
UPPER = round(LOWER + CF_SIDE + 2.0, 3)


# switches, plate holds and the NMOS of the pin inverters
n_rail = rail(LEFT, 24.0, 3.0, "vss", False)
n_low = channel(5.2, ["tia_out", "vref"])
n_up = channel(28.8, ["rng0", "rng1", "rng0_n", "rng1_n", "cf1", "cf2", "r5", "r1"])
nmos = row(LEFT, 7.4, [
    ("XSrange2", 20, 0.15, 10, "r1", "rng1", "tia_out"),
    ("XSrange1", 20, 0.15, 5, "r5", "rng0", "tia_out"),
    ("XScf2", 20, 0.15, 1, "cf2", "rng1", "tia_out"),
    ("XScf1", 10, 0.15, 1, "cf1", "rng0", "tia_out"),
    ("XHcf2", 1, 0.5, 1, "cf2", "rng1_n", "vref"),
    ("XHcf1", 1, 0.5, 1, "cf1", "rng0_n", "vref"),
    ("XIrng1_n", 1, 0.5, 1, "rng1_n", "rng1", "vss"),
    ("XIrng0_n", 1, 0.5, 1, "rng0_n", "rng0", "vss"),
], n_up, n_low, n_rail)
cover(nmos, "nsdm", 0.125)
mark("range switches", nmos[:2])
top_tap(LEFT, 24.0, 28.1, n_rail, False)

# PMOS of the pin inverters in their own well
p_rail = rail(P_X, 31.2, 3.0, "vdd", True)
pmos = row(P_X, 7.4, [
    ("XIrng1_p", 2, 0.5, 1, "rng1_n", "rng1", "vdd"),
    ("XIrng0_p", 2, 0.5, 1, "rng0_n", "rng0", "vdd"),
], n_up, n_low, p_rail)
cover(pmos, "psdm", 0.125)
box("nwell", P_X - 0.6, p_rail[0], 31.8, 10.8)

# Rf: 25 units between dummies, pd at the right end next to Cf
units = resistor_row(5.0, 35.4, [6.74] * 27, xhigh=True)
string = units[25:0:-1]
series(string)
mark("Rf", units)
res_rail = rail(LEFT, 55.1, 47.7, "vss", False)
for unit, side in ((units[0], -1.2), (units[26], 1.2)):
    box("met1", unit.cx - unit.half, unit.top[1] - 0.1, unit.cx + unit.half, res_rail[0] + 0.1)
    riser(unit, "bottom", unit.cx + side, res_rail[0] + 1.0)


def joint(node):
    # middle of the strap that joins the units on either side of a string node
    first, second = string[node - 1], string[node]
    pad = first.bottom if node % 2 else first.top
    return (first.cx + second.cx) / 2, (pad[0] + pad[1]) / 2


def tap(node, net):
    # the string node this many units from pd, down to its track in met3
    x, y = joint(node)
    via1(x, y)
    via2(x, y)
    box("met3", x - 0.2, n_up[net] - 0.2, x + 0.2, y + 0.2)
    via2(x, n_up[net])
    track(n_up, net, x)


tap(1, "r1")
tap(5, "r5")

# tia_out end of the string
end = string[24]
end_y = sum(end.bottom) / 2
via1(end.cx, end_y)
via2(end.cx, end_y)

# Cf units, top plate on pd; tia_out and cf1 below, cf2 above
columns = [MIM_X + k * CF_PITCH + (0.8 if k == 4 else 0.0) for k in range(5)]
for y in (LOWER, UPPER):
    for x in columns:
        mim(x, y, CF_SIDE, CF_SIDE)
box("met3", columns[0] - 0.2, LOWER - 0.2, columns[3] + CF_SIDE + 0.2, LOWER + CF_SIDE + 0.2)
box("met3", columns[4] - 0.2, LOWER - 0.2, columns[4] + CF_SIDE + 0.2, LOWER + CF_SIDE + 0.2)
box("met3", columns[0] - 0.2, UPPER - 0.2, columns[4] + CF_SIDE + 0.2, UPPER + CF_SIDE + 0.2)
top_plate(columns[0] + 0.2, LOWER + 0.2, columns[4] + CF_SIDE - 0.2, UPPER + CF_SIDE - 0.2)
mark("Cf", (columns[0], LOWER, columns[4] + CF_SIDE, UPPER + CF_SIDE))

# bottom plates to their tracks
y = n_low["tia_out"]
track(n_low, "tia_out", MIM_X - 0.9)
via2(MIM_X - 0.9, y)
box("met3", MIM_X - 1.2, y - 0.3, MIM_X, y + 0.3)

y = n_up["cf2"]
track(n_up, "cf2", MIM_X - 2.3)
via2(MIM_X - 2.3, y)
box("met3", MIM_X - 2.7, y - 0.3, MIM_X - 1.9, UPPER + 2.0)
box("met3", MIM_X - 2.7, UPPER + 1.0, MIM_X, UPPER + 2.0)

# cf1 runs under the lower row to its unit at the far end
y = n_up["cf1"]
track(n_up, "cf1", MIM_X - 5.0)
via2(MIM_X - 5.0, y)
box("met3", MIM_X - 5.5, 0.0, MIM_X - 4.5, y + 0.3)
box("met3", MIM_X - 5.5, 0.0, columns[4] + 20.0, 1.0)
box("met3", columns[4] + 10.0, 0.0, columns[4] + 20.0, LOWER)

# pd: stacked vias on the first unit's free pad, met4 to the plate
first = string[0]
pd_y = sum(first.top) / 2
via1(first.cx, pd_y)
via2(first.cx, pd_y)
box("met3", first.cx - 0.4, pd_y - 0.4, first.cx + 0.4, pd_y + 0.4)
via3(first.cx, pd_y)
box("met4", first.cx - 0.5, pd_y - 0.5, columns[0] + 1.0, pd_y + 0.5)

# trunks to the bottom edge
trunk("tia_out", end.cx, extra=(0.0, end_y))
trunk("vref", 18.3, extra=(0.0,))
trunk("rng1", 25.0, extra=(0.0,))
trunk("rng0", 26.0, extra=(0.0,))

# supplies
for rail_ in (n_rail, res_rail):
    box("met1", VSS_X - 1.5, rail_[0], LEFT, rail_[1])
    rail_to_trunk(rail_, VSS_X, 3.0)
box("met3", VSS_X - 1.5, 0.0, VSS_X + 1.5, res_rail[1])
rail_to_trunk(p_rail, 29.5, 1.0)
box("met3", 29.0, 0.0, 30.0, p_rail[1] - 0.05)
draw_tracks()

# ports
label("met4", first.cx + 2.0, pd_y, "pd")
label("met3", end.cx, 20.0, "tia_out")
label("met3", VSS_X, 20.0, "vss")
label("met3", 29.5, 1.0, "vdd")
for net, x in (("vref", 18.3), ("rng1", 25.0), ("rng0", 26.0)):
    label("met3", x, 1.0, net)

# inner nodes of Rf, named so that the benches can probe them for a false
# operating point of res_xhigh_po
for node in range(1, 25):
    label("met1", *joint(node), f"r{node}")

write(sys.argv[1])
