# bias layout, drawn as plain shapes: python3 layout/bias.py build/gds/bias.gds

import sys

from shapes import (box, channel, cover, down, draw_tracks, gate, label, mark, mim, mos, rail, rail_to_trunk,
                    resistor_row, riser, row, series, start, tie_gate, to_rail, top_plate, top_tap, track, tracks, trunk,
                    trunks, up, via1, via3, write)

start("bias")

LEFT = 2.0
VDD_X, VSS_X, MIM_X = 70.5, 74.0, 76.0
ROW_Y = 5.6

# NMOS row on the vss rail
n_rail = rail(LEFT, 68.5, 0.0, "vss", False, reach=VSS_X + 1.5)
n_low = channel(2.2, ["degen", "cascode_n", "trip_n", "vdd"])
n_up = channel(27.2, ["degen", "vbn", "cascode_n", "vbp", "kick", "off", "en", "en_n", "en_buf", "sleep", "wake",
                      "ramp", "trip_n", "trip", "on", "sleep_late", "wake_late"])

# source resistor, three units between dummies
rs = resistor_row(LEFT + 1.0, 3.0, [12.795] * 5)
for unit, side in ((rs[0], -1.2), (rs[4], 1.2)):
    riser(unit, "top", unit.cx + side, n_rail[0] + 1.0)
for unit in (rs[0], rs[3], rs[4]):
    box("met1", unit.cx - unit.half, n_rail[1] - 0.1, unit.cx + unit.half, unit.bottom[0] + 0.1)
series(rs[1:4])
mark("Rs", rs)
box("met1", rs[1].cx - 0.2, rs[1].top[1] - 0.1, rs[1].cx + 0.2, n_up["degen"])
via1(rs[1].cx, n_up["degen"])
track(n_up, "degen", rs[1].cx)

# ratio pair as R R D R R, one island a unit, dummy at each end
islands = []
for k, role in enumerate("-RRDRR-"):
    island = mos(13.5 + k * 2.1, ROW_Y, 10, 1, 1)
    islands.append(island)
    if role == "-":
        to_rail(island, 0, n_rail)
        to_rail(island, 1, n_rail)
        tie_gate(island, 0)
        continue
    if role == "D":
        up(island, 1, n_up, "vbn")
        to_rail(island, 0, n_rail)
    else:
        up(island, 1, n_up, "cascode_n")
        down(island, 0, n_low, "degen")
    gate(island, 0, n_up, "vbn")
box("li", islands[1].cols[0] - 0.085, islands[1].gate_y - 0.085, islands[5].cols[1] + 0.085,
    islands[1].gate_y + 0.085)

# cascode, start-up and logic
nmos = row(29.5, ROW_Y, [
    ("XMn_cascode", 20, 0.5, 4, "vbp", "vbn", "cascode_n"),
    ("XMs_sense", 10, 1, 1, "kick", "vbn", "vss"),
    ("XMs_kick", 2, 1, 1, "vbp", "kick", "vss"),
    ("XMs_clear", 0.5, 0.5, 1, "kick", "off", "vss"),
    ("XMd_vbn", 2, 0.5, 1, "vbn", "off", "vss"),
    ("XMe_inv_n", 1, 0.5, 1, "en_n", "en", "vss"),
    ("XMe_buf_n", 2, 0.5, 1, "en_buf", "en_n", "vss"),
    ("XMe_sleep_n", 2, 0.5, 1, "sleep", "en_buf", "vss"),
    ("XMe_wake_n", 2, 0.5, 1, "wake", "en_n", "vss"),
    ("XMr_reset", 2, 0.5, 1, "ramp", "en_buf", "vss"),
    ("XMt_n1", 0.5, 1, 1, "trip_n", "ramp", "vss"),
    ("XMt_n2", 0.5, 1, 1, "trip", "ramp", "trip_n"),
    ("XMt_nf", 1, 0.5, 1, "trip_n", "trip", "vdd"),
    ("XMl_off_n", 1, 0.5, 1, "off", "trip", "vss"),
    ("XMl_on_n", 2, 0.5, 1, "on", "off", "vss"),
    ("XMl_sleep_n", 3, 0.5, 1, "sleep_late", "on", "vss"),
    ("XMl_wake_n", 3, 0.5, 1, "wake_late", "off", "vss"),
], n_up, n_low, n_rail)
cover(islands + nmos, "nsdm", 0.125)
mark("ratio", islands)
cover(nmos[:1], "lvtn", 0.18)
top_tap(LEFT, 68.5, 26.3, n_rail, False)

# PMOS row in the vdd well
p_rail = rail(LEFT, 92.0, 41.0, "vdd", True)
p_low = channel(43.2, ["cascode_p", "charge", "keep", "trip_p", "vss", "pull"])
p_up = channel(69.8, ["vbp", "vbn", "cascode_p", "kick", "pull", "off", "on", "en", "en_n", "en_buf", "sleep",
                      "wake", "charge", "ramp", "keep", "trip_p", "trip", "sleep_late", "wake_late"])
pmos = row(LEFT, ROW_Y + 42.6, [
    ("XMp_diode", 20, 1, 1, "vbp", "vbp", "vdd"),
    ("XMp_mirror", 20, 1, 1, "cascode_p", "vbp", "vdd"),
    ("XMp_cascode", 20, 0.5, 1, "vbn", "vbp", "cascode_p"),
    ("XMd_vbp", 4, 0.5, 1, "vbp", "on", "vdd"),
    ("XMr_source", 4, 5, 1, "charge", "vbp", "vdd"),
    ("XMs_pull2", 0.42, 20, 1, "pull", "off", "vdd"),
    ("XMs_pull1", 0.42, 20, 1, "kick", "off", "pull"),
    ("XMe_inv_p", 2, 0.5, 1, "en_n", "en", "vdd"),
    ("XMe_buf_p", 4, 0.5, 1, "en_buf", "en_n", "vdd"),
    ("XMe_sleep_p", 4, 0.5, 1, "sleep", "en_buf", "vdd"),
    ("XMe_wake_p", 4, 0.5, 1, "wake", "en_n", "vdd"),
    ("XMr_switch", 1, 0.5, 1, "ramp", "en_buf", "charge"),
    ("XMk_enable", 1, 0.5, 1, "keep", "en_buf", "vdd"),
    ("XMk_hold", 1, 0.5, 1, "ramp", "on", "keep"),
    ("XMt_p1", 1, 1, 1, "trip_p", "ramp", "vdd"),
    ("XMt_p2", 1, 1, 1, "trip", "ramp", "trip_p"),
    ("XMt_pf", 1, 0.5, 1, "trip_p", "trip", "vss"),
    ("XMl_off_p", 2, 0.5, 1, "off", "trip", "vdd"),
    ("XMl_on_p", 4, 0.5, 1, "on", "off", "vdd"),
    ("XMl_sleep_p", 6, 0.5, 1, "sleep_late", "on", "vdd"),
    ("XMl_wake_p", 6, 0.5, 1, "wake_late", "off", "vdd"),
], p_up, p_low, p_rail)
cover(pmos, "psdm", 0.125)
mark("mirror", pmos[:2])
cover(pmos[2:3], "lvtn", 0.18)
well_top = top_tap(LEFT, 92.0, 68.9, p_rail, True)
box("nwell", LEFT - 0.6, p_rail[0], 92.6, well_top + 0.2)

# trunks
for x, net in enumerate(["degen", "cascode_n", "vbn", "vbp", "kick", "pull", "cascode_p", "off", "on", "en",
                         "en_n", "en_buf", "sleep", "wake", "charge", "keep", "ramp", "trip_n", "trip_p", "trip",
                         "sleep_late", "wake_late"], start=32):
    trunk(net, x)

# supplies
trunk("vss", VSS_X, width=3.0, extra=n_rail[:2])
rail_to_trunk(n_rail, VSS_X, 3.0)
trunk("vdd", VDD_X, width=3.0, extra=p_rail[:2])
rail_to_trunk(p_rail, VDD_X, 3.0)
draw_tracks()

# delay capacitor, top plate on ramp, bottom plate on vss
box("met3", VSS_X, 0.6, MIM_X + 36.4, 37.4)
mim(MIM_X, 1.0, 36.0, 36.0)
top_plate(MIM_X + 0.2, 1.2, MIM_X + 35.8, 36.8)
ramp_y = n_up["ramp"]
box("met4", trunks["ramp"] - 0.5, ramp_y - 0.5, MIM_X + 0.5, ramp_y + 0.5)
via3(trunks["ramp"], ramp_y)

# ports
label("met3", VDD_X, 30.0, "vdd")
label("met3", VSS_X, 20.0, "vss")
for net in ("en", "vbp", "vbn", "sleep", "wake", "sleep_late", "wake_late"):
    heights = [chan[net] for chan, name in tracks if name == net]
    label("met3", trunks[net], (min(heights) + max(heights)) / 2 + 0.4, net)

write(sys.argv[1])
