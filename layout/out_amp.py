# out_amp layout, drawn as plain shapes: python3 layout/out_amp.py build/gds/out_amp.gds

import sys

from shapes import (WIDE, box, channel, cover, label, mark, mim, mos, rail, rail_to_trunk, resistor_row, riser,
                    row, series, start, strap, tie_gate, to_rail, top_plate, top_tap, track, tracks, trunk, trunks,
                    up, down, gate, via1, via3, draw_tracks, write)

start("out_amp")
WIDE.add("out")

LEFT = 4.0
OUT_X, VSS_X, VDD_X, MIM_X = 1.5, 115.5, 120.0, 124.5

# resistor row, terminals up into one channel
res_rail = rail(LEFT, 72.0, 0.0, "vss", False, reach=VSS_X + 1.5)
res_up = channel(51.0, ["out", None, "fb", "vref", "casc_bias_deg", "sink_bias_deg", "sink_p_deg",
                        "sink_n_deg", "sleep_late", "hold_gate"])


def res_out(unit, net):
    y = res_up[net]
    box("met1", unit.cx - 0.2, unit.top[1] - 0.1, unit.cx + 0.2, y)
    via1(unit.cx, y)
    track(res_up, net, unit.cx)


def res_vss(unit, side=0.0):
    # top pad by a riser beside the unit, bottom pad straight down
    if side:
        riser(unit, "top", unit.cx + side, res_rail[0] + 1.0)
    else:
        box("met1", unit.cx - unit.half, res_rail[1] - 0.1, unit.cx + unit.half, unit.bottom[0] + 0.1)


# R2 between dummies
r2 = resistor_row(5.0, 3.0, [42.15] * 8)
for unit, side in ((r2[0], -1.2), (r2[7], 1.2)):
    res_vss(unit, side)
    res_vss(unit)
series(r2[1:7])
mark("R2", r2)
res_out(r2[1], "out")
res_out(r2[6], "fb")

# cascode bias resistor
rcb = resistor_row(21.83, 3.0, [42.15] * 6)
series(rcb)
res_out(rcb[0], "casc_bias_deg")
res_vss(rcb[5], 1.2)

# hold gate resistor
rhold = resistor_row(34.5, 3.0, [43.0], w=0.35)[0]
res_out(rhold, "sleep_late")
riser(rhold, "bottom", 35.5, res_up["hold_gate"])
via1(35.5, res_up["hold_gate"])
track(res_up, "hold_gate", 35.5)

# R1 between dummies
r1 = resistor_row(38.0, 3.0, [6.74] * 4, xhigh=True)
for unit, side in ((r1[0], -1.2), (r1[3], 1.2)):
    res_vss(unit, side)
    res_vss(unit)
strap(r1[1], r1[2], "bottom")
mark("R1", r1)
label("met1", (r1[1].cx + r1[2].cx) / 2, sum(r1[1].bottom) / 2, "r1_mid")
res_out(r1[1], "fb")
res_out(r1[2], "vref")

# sink degeneration
rsb = resistor_row(47.5, 3.0, [17.4] * 7)
series(rsb)
res_out(rsb[0], "sink_bias_deg")
res_vss(rsb[6])
for x, net in ((62.0, "sink_p_deg"), (67.5, "sink_n_deg")):
    units = resistor_row(x, 3.0, [17.4] * 2)
    series(units)
    res_out(units[0], net)
    res_vss(units[1], 1.2)

# sinks and bias diode interleaved, one island per finger, dummy at each end
sink_rail = rail(LEFT, 95.0, 59.4, "vss", False, reach=VSS_X + 1.5)
sink_low = channel(61.6, ["sink_p_deg", "sink_n_deg", "sink_bias_deg"])
sink_up = channel(85.6, ["sink_bias", "fold_p", "fold_n", "sink_diode"])
roles = {"P": ("fold_p", "sink_p_deg"), "N": ("fold_n", "sink_n_deg"), "B": ("sink_diode", "sink_bias_deg")}
islands = []
for k, role in enumerate("DPNPNPNPBBNPNPNPND"):
    island = mos(LEFT + k * 5.08, 64.2, 20, 4, 1)
    islands.append(island)
    if role == "D":
        to_rail(island, 0, sink_rail)
        to_rail(island, 1, sink_rail)
        tie_gate(island, 0)
    else:
        up(island, 1, sink_up, roles[role][0])
        down(island, 0, sink_low, roles[role][1])
        gate(island, 0, sink_up, "sink_bias")
box("li", islands[1].cols[0] - 0.085, islands[1].gate_y - 0.085, islands[16].cols[1] + 0.085,
    islands[1].gate_y + 0.085)
cover(islands, "nsdm", 0.125)
mark("sinks", islands)
top_tap(LEFT, 95.0, 84.9, sink_rail, False)

# NMOS row
n_rail = rail(LEFT, 85.0, 89.0, "vss", False, reach=VSS_X + 1.5)
n_low = channel(91.2, ["casc_bias_deg", "fold_p", "fold_n", "vref", "kick_mid", "out", None, "sink_diode"])
n_up = channel(109.2, ["out", None, "n1", "mirror", "n2", "n3", "boost", "arm", "hold_gate", "kick_mid",
                       "wake_late", "sink_bias", "sleep_late", "arm_n", "casc_bias"])
nmos = row(LEFT, 97.8, [
    ("XShold", 10, 0.5, 4, "out", "hold_gate", "vref"),
    ("XMn", 10, 0.5, 4, "out", "n3", "vss"),
    ("XSkick", 4, 0.5, 1, "kick_mid", "wake_late", "out"),
    ("XMkick", 4, 2, 1, "n1", "arm", "kick_mid"),
    ("XSn3", 1, 0.5, 1, "n3", "arm", "vss"),
    ("XSboo", 1, 0.5, 1, "boost", "arm", "vss"),
    ("XMa", 10, 1, 4, "boost", "n2", "vss"),
    ("XM2", 10, 1, 1, "n3", "n2", "vss"),
    ("XMdio", 10, 1, 4, "n2", "n2", "vss"),
    ("XSn2", 1, 0.5, 1, "n2", "sleep_late", "vss"),
    ("XMclear", 10, 1, 2, "arm", "n2", "vss"),
    ("XMkeep_low", 0.42, 2, 1, "arm", "arm_n", "vss"),
    ("XMarm_n", 0.42, 0.5, 1, "arm_n", "arm", "vss"),
    ("XMcas_p", 10, 1, 1, "n1", "casc_bias", "fold_p"),
    ("XMcas_n", 10, 1, 1, "mirror", "casc_bias", "fold_n"),
    ("XMcb_n", 10, 1, 1, "casc_bias", "casc_bias", "casc_bias_deg"),
    ("XScas", 1, 0.5, 1, "casc_bias", "sleep_late", "vss"),
    ("XSsd", 2, 0.5, 1, "sink_bias", "wake_late", "sink_diode"),
], n_up, n_low, n_rail)
cover(nmos, "nsdm", 0.125)
top_tap(LEFT, 85.0, 108.5, n_rail, False)

# PMOS row in the vdd well
p_rail = rail(LEFT, 112.0, 122.2, "vdd", True, reach=VDD_X + 1.5)
p_low = channel(124.4, ["load_mid", "ra_top"])
p_up = channel(139.6, ["out", None, "vbp", "tail", "sink_bias", "casc_bias", "load_mid", "n3", "mirror",
                       "n1", "n2", "ra_top", "arm", "boost", "wake_late", "arm_n"])
pmos = row(LEFT, 126.2, [
    ("XMp", 10, 0.5, 32, "out", "n1", "vdd"),
    ("XSn1", 1, 0.5, 1, "n1", "wake_late", "vdd"),
    ("XMinv", 10, 0.5, 4, "n2", "n1", "vdd"),
    ("XMld_o", 12, 4, 2, "n1", "mirror", "vdd"),
    ("XMld_d", 12, 4, 2, "mirror", "mirror", "vdd"),
    ("XSmir", 1, 0.5, 1, "mirror", "wake_late", "vdd"),
    ("XMl2b", 10, 1, 2, "n3", "vbp", "load_mid"),
    ("XMl2a", 10, 1, 2, "load_mid", "vbp", "vdd"),
    ("XSra", 10, 0.5, 2, "ra_top", "arm", "vdd"),
    ("XMra", 6, 1, 1, "boost", "boost", "ra_top"),
    ("XSarm", 2, 0.5, 1, "arm", "wake_late", "vdd"),
    ("XMkeep_high", 0.42, 8, 1, "arm", "arm_n", "vdd"),
    ("XMarm_p", 0.42, 0.5, 1, "arm_n", "arm", "vdd"),
    ("XMcb_p", 10, 1, 2, "casc_bias", "vbp", "vdd"),
    ("XSsnk", 1, 0.5, 1, "sink_bias", "wake_late", "vdd"),
    ("XMsb_p", 10, 1, 2, "sink_bias", "vbp", "vdd"),
    ("XMtail", 10, 1, 12, "tail", "vbp", "vdd"),
], p_up, p_low, p_rail)
cover(pmos, "psdm", 0.125)
mark("mirror", pmos[3:5])
well_top = top_tap(LEFT, 112.0, 138.9, p_rail, True)
box("nwell", LEFT - 0.6, p_rail[0], 112.6, well_top + 0.2)

# input pair ABBA on one diffusion, dummy at each end, own well on tail
pair_rail = rail(LEFT, 101.0, 152.6, "tail", True)
pair_up = channel(172.0, ["inp", "inn", "fold_p", "fold_n"])
pair = mos(LEFT, 155.6, 15, 2, 42, bars=[(0, 0), (1, 10), (11, 30), (31, 40), (41, 41)])
for col in range(43):
    if col % 2 or col in (0, 42):
        to_rail(pair, col, pair_rail)
    else:
        up(pair, col, pair_up, "fold_n" if 12 <= col <= 30 else "fold_p")
    if col % 2 and 3 <= col <= 39 and col not in (11, 31):
        gate(pair, col, pair_up, "inn" if 11 < col < 31 else "inp")
tie_gate(pair, 0)
tie_gate(pair, 42)
mark("pair", [pair])
cover([pair], "psdm", 0.125)
cover([pair], "lvtn", 0.18)
well_top = top_tap(LEFT, 101.0, 171.3, pair_rail, True)
box("nwell", LEFT - 0.6, pair_rail[0], 101.6, well_top + 0.2)

# trunks
for x, net in enumerate(["vref", "casc_bias_deg", "sink_bias_deg", "sink_p_deg", "sink_n_deg", "sleep_late",
                         "hold_gate", "sink_diode", "kick_mid", "sink_bias", "fold_p", "fold_n", "casc_bias",
                         "n1", "mirror", "n2", "n3", "boost", "arm", "arm_n", "wake_late", "load_mid",
                         "ra_top"], start=30):
    trunk(net, x)
trunk("out", OUT_X, width=3.0)
rail_to_trunk(pair_rail, 53.0, 1.0)
trunk("tail", 53.0, extra=pair_rail[:2])

# supplies
for rail_ in (res_rail, sink_rail, n_rail):
    rail_to_trunk(rail_, VSS_X, 3.0)
box("met3", VSS_X - 1.5, 0.0, VSS_X + 1.5, n_rail[1])
rail_to_trunk(p_rail, VDD_X, 3.0)
box("met3", VDD_X - 1.5, p_rail[0], VDD_X + 1.5, 175.0)
draw_tracks()

# Cm as four strips, top plate on n1
box("met3", MIM_X - 2.0, 0.3, MIM_X + 4 * 33.7 - 1.0, 130.7)
for k in range(4):
    mim(MIM_X + k * 33.7, 0.5, 32.5, 130.0)
top_plate(MIM_X + 0.2, 0.7, MIM_X + 4 * 33.7 - 1.4, 130.3)
box("met4", trunks["n1"] - 0.5, 114.5, MIM_X + 0.5, 115.5)
via3(trunks["n1"], 115.0)

# Ca as two units, top plate on boost, bottom plate on n3
box("met3", MIM_X - 2.5, 132.3, MIM_X + 101.4, 157.7)
for k in range(2):
    mim(MIM_X + k * 51.2, 132.5, 50.0, 25.0)
top_plate(MIM_X + 0.2, 132.7, MIM_X + 101.0, 157.3)
for cy in (134.6, 135.4):
    for cx in (MIM_X - 2.0, MIM_X - 1.4):
        via3(cx, cy)
box("met4", trunks["n3"] - 0.5, 134.3, MIM_X - 1.1, 135.7)
via3(trunks["n3"], 135.0)
box("met4", trunks["boost"] - 0.5, 139.5, MIM_X + 0.5, 140.5)
via3(trunks["boost"], 140.0)

# ports and probed nets
label("met3", VDD_X, 170.0, "vdd")
label("met3", VSS_X, 40.0, "vss")
label("met3", OUT_X, 80.0, "out")
label("met3", MIM_X - 1.5, 60.0, "cm")
for chan, net in ((pair_up, "inp"), (pair_up, "inn"), (res_up, "fb"), (p_up, "vbp")):
    label("met2", min(tracks[chan, net]), chan[net], net)
box("met3", LEFT, 176.0, LEFT + 2.0, 178.0)
label("met3", LEFT + 1.0, 177.0, "vbn")
for net in ("vref", "sleep_late", "wake_late", "n1", "n2", "n3", "boost", "mirror", "fold_p", "fold_n",
            "tail", "arm", "arm_n", "kick_mid", "sink_diode", "ra_top"):
    heights = [chan[net] for chan, name in tracks if name == net]
    label("met3", trunks[net], (min(heights) + max(heights)) / 2 + 0.4, net)

write(sys.argv[1])
