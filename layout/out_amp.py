# out_amp layout, drawn as plain shapes: python3 layout/out_amp.py build/gds/out_amp.gds

import math
import os
import sys
from types import SimpleNamespace

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20),
    "urpm": (79, 20), "polyres": (66, 13),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("out_amp")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def nm(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def label(layer, x, y, text):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def spread(start, stop, size, pitch):
    """Centres of as many cuts as fit between start and stop, on the 5 nm grid."""
    count = max(1, int(math.floor((stop - start - size) / pitch + 1e-9)) + 1)
    first = round(((start + stop) / 2 - (count - 1) * pitch / 2) * 200) / 200
    return [round((first + k * pitch) * 200) / 200 for k in range(count)]


# cuts

def mcon(x, y):
    box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def via1(x, y):
    box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(x, y):
    box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    box("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def via3(x, y):
    box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("met3", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


# transistor with fingers

def mos(x, y, w, l, fingers, bars=None):
    """Sources on the even columns and drains on the odd ones, gate contacts in one row above.

    bars lists the finger groups whose gates are joined in li; by default all of them.
    """
    pitch = l + 0.29
    width = fingers * pitch + 0.29
    device = SimpleNamespace(x0=x, x1=x + width, y0=y, y1=y + w,
                             cols=[x + 0.145 + k * pitch for k in range(fingers + 1)], m1=[])
    box("diff", x, y, x + width, y + w)

    # gates
    cut = y + w + 0.235
    device.gate_y = cut + 0.085
    for finger in range(fingers):
        left = x + 0.29 + finger * pitch
        box("poly", left, y - 0.13, left + l, cut + 0.25)
        for cx in spread(left + 0.1, left + l - 0.1, 0.17, 0.34):
            box("licon", cx - 0.085, cut, cx + 0.085, cut + 0.17)
    box("npc", x + 0.29, cut - 0.1, x + width - 0.29, cut + 0.27)
    for first, last in bars or [(0, fingers - 1)]:
        left = x + 0.29 + first * pitch if first else device.cols[0] - 0.085
        right = x + 0.29 + last * pitch + l if last < fingers - 1 else device.cols[-1] + 0.085
        box("li", left, cut, right, cut + 0.17)

    # source and drain columns
    for cx in device.cols:
        cuts = spread(y + 0.06, y + w - 0.06, 0.17, 0.34)
        li_top = min(cuts[-1] + 0.165, y + w + 0.02)
        li_bottom = min(cuts[0] - 0.165, li_top - 0.4)
        for cy in cuts:
            box("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        box("li", cx - 0.085, li_bottom, cx + 0.085, li_top)
        # mcons stop short of the diffusion edge to keep the gate stubs clear
        contacts = spread(li_bottom, min(li_top, y + w - 0.03), 0.17, 0.36)
        for cy in contacts:
            mcon(cx, cy)
        device.m1.append((contacts[0] - 0.145, contacts[-1] + 0.145))
        box("met1", cx - 0.115, contacts[0] - 0.145, cx + 0.115, contacts[-1] + 0.145)
    return device


def tie_gate(device, col):
    # dummy gate onto its own column, in li
    cx = device.cols[col]
    box("li", cx - 0.085, device.y1 - 0.6, cx + 0.085, device.gate_y + 0.085)


# channels, tracks and trunks

tracks = {}
trunks = {}
WIDE = {"out"}


class Channel(dict):
    __hash__ = object.__hash__


def channel(y, nets, pitch=0.8):
    """Met2 tracks bottom up; None leaves the slot beside a wide track free."""
    return Channel({net: y + k * pitch for k, net in enumerate(nets) if net})


def track(chan, net, x):
    tracks.setdefault((chan, net), []).append(x)


def up(device, col, chan, net):
    cx, y = device.cols[col], chan[net]
    box("met1", cx - 0.115, device.m1[col][0], cx + 0.115, y)
    via1(cx, y)
    track(chan, net, cx)


def down(device, col, chan, net):
    cx, y = device.cols[col], chan[net]
    box("met1", cx - 0.115, y, cx + 0.115, device.m1[col][1])
    via1(cx, y)
    track(chan, net, cx)


def to_rail(device, col, rail_):
    cx = device.cols[col]
    box("met1", cx - 0.115, rail_[1] - 0.1, cx + 0.115, device.m1[col][1])


def gate(device, col, chan, net):
    cx, y = device.cols[col], chan[net]
    mcon(cx, device.gate_y)
    box("met1", cx - 0.115, device.gate_y - 0.145, cx + 0.115, y)
    via1(cx, y)
    track(chan, net, cx)


def wire(device, drain, gate_net, source, upper, lower, rail_):
    for col in range(len(device.cols)):
        if col % 2:
            up(device, col, upper, drain)
            continue
        if source == rail_[2]:
            to_rail(device, col, rail_)
        else:
            down(device, col, lower, source)
        gate(device, col, upper, gate_net)


def draw_tracks():
    for (chan, net), xs in tracks.items():
        half = 0.5 if net in WIDE else 0.2
        box("met2", min(xs) - 0.3, chan[net] - half, max(xs) + 0.3, chan[net] + half)


def trunk(net, x, width=0.4, extra=()):
    # met3 riser through every channel that carries the net
    ys = list(extra)
    for chan, name in list(tracks):
        if name == net:
            ys.append(chan[net])
            track(chan, net, x)
            via2(x, chan[net])
    box("met3", x - width / 2, min(ys) - 0.2, x + width / 2, max(ys) + 0.2)
    trunks[net] = x


# taps and rails

def rail(x0, x1, y, net, ntap, reach=None, height=1.6):
    # met1 rail over a tap strip
    middle = y + height / 2
    box("tap", x0, middle - 0.265, x1, middle + 0.265)
    box("nsdm" if ntap else "psdm", x0 - 0.125, middle - 0.39, x1 + 0.125, middle + 0.39)
    for cx in spread(x0 + 0.1, x1 - 0.1, 0.17, 0.34):
        box("licon", cx - 0.085, middle - 0.085, cx + 0.085, middle + 0.085)
    box("li", x0, middle - 0.2, x1, middle + 0.2)
    for cx in spread(x0 + 0.1, x1 - 0.1, 0.17, 0.36):
        mcon(cx, middle)
    box("met1", x0 - 1.0, y, reach or x1 + 0.5, y + height)
    return (y, y + height, net)


def top_tap(x0, x1, y, rail_, ntap):
    """Second tap strip above a row, joined to the rail at the left end.

    The rows are taller than Magic's 15 um latch-up distance allows with the rail tap alone.
    The strip is wired in li so that the drain and gate stubs can cross it in met1.
    """
    box("tap", x0, y, x1, y + 0.53)
    box("nsdm" if ntap else "psdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.655)
    for cx in spread(x0 + 0.1, x1 - 0.1, 0.17, 0.34):
        box("licon", cx - 0.085, y + 0.18, cx + 0.085, y + 0.35)
    join = x0 - 0.8
    box("li", join - 0.2, y + 0.065, x1, y + 0.465)
    mcon(join, y + 0.265)
    box("met1", join - 0.2, rail_[0] + 0.2, join + 0.2, y + 0.44)
    return y + 0.53


def rail_to_trunk(rail_, x, width):
    y0, y1, _ = rail_
    box("met2", x - width / 2, y0 + 0.1, x + width / 2, y1 - 0.1)
    box("met3", x - width / 2, y0 + 0.05, x + width / 2, y1 - 0.05)
    for cx in spread(x - width / 2 + 0.1, x + width / 2 - 0.1, 0.15, 0.32):
        for cy in spread(y0 + 0.2, y1 - 0.2, 0.15, 0.32):
            box("via", cx - 0.075, cy - 0.075, cx + 0.075, cy + 0.075)
    for cx in spread(x - width / 2 + 0.15, x + width / 2 - 0.15, 0.2, 0.4):
        for cy in spread(y0 + 0.25, y1 - 0.25, 0.2, 0.4):
            box("via2", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)


# poly resistor unit

def resistor(cx, y, l, w=1.41):
    half = w / 2
    top_y = y + l + 4.16
    box("poly", cx - half, y, cx + half, top_y)
    box("polyres", cx - half, y + 2.08, cx + half, y + 2.08 + l)
    box("npc", cx - half - 0.095, y - 0.095, cx + half + 0.095, top_y + 0.095)
    pads = []
    for head in (y, y + l + 2.08):
        cut = head + 0.08 if head == y else head
        for lx in ([cx - 0.355, cx + 0.355] if w > 1 else [cx]):
            box("licon", lx - 0.095, cut, lx + 0.095, cut + 2.0)
        li_bottom = head if head == y else head - 0.08
        box("li", cx - half, li_bottom, cx + half, li_bottom + 2.16)
        for mx in spread(cx - half, cx + half, 0.17, 0.36):
            for my in spread(li_bottom + 0.01, li_bottom + 2.15, 0.17, 0.36):
                mcon(mx, my)
        box("met1", cx - half + 0.05, li_bottom + 0.03, cx + half - 0.05, li_bottom + 2.13)
        pads.append((li_bottom + 0.03, li_bottom + 2.13))
    return SimpleNamespace(cx=cx, half=half - 0.05, bottom=pads[0], top=pads[1])


def resistor_row(x, y, lengths, w=1.41, xhigh=False, pitch=1.89):
    units = [resistor(x + k * pitch, y, length, w) for k, length in enumerate(lengths)]
    top_y = y + max(lengths) + 4.16
    right = units[-1].cx + w / 2
    box("psdm", x - w / 2 - 0.11, y - 0.11, right + 0.11, top_y + 0.11)
    margin = 0.2 if w > 1 else 0.46
    box("urpm" if xhigh else "rpm", x - w / 2 - margin, y - 0.2, right + margin, top_y + 0.2)
    return units


def strap(first, second, end):
    pad = getattr(first, end)
    box("met1", first.cx, pad[0], second.cx, pad[1])


def series(units):
    # straps alternate between the bottom and top pads, first at the bottom
    for index, (first, second) in enumerate(zip(units, units[1:])):
        strap(first, second, "bottom" if index % 2 == 0 else "top")


def riser(unit, end, x, y):
    # from one pad sideways, then along the unit to height y
    pad = getattr(unit, end)
    box("met1", min(unit.cx, x) - 0.2, pad[0], max(unit.cx, x) + 0.2, pad[0] + 0.4)
    box("met1", x - 0.2, min(pad[0], y), x + 0.2, max(pad[1], y))


# MIM unit on a shared met3 plate

def mim(x, y, w, l):
    box("capm", x, y, x + w, y + l)
    for cx in spread(x + 0.5, x + w - 0.5, 0.2, 1.6):
        for cy in spread(y + 0.5, y + l - 0.5, 0.2, 1.6):
            box("via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)


def row(x, y, devices, upper, lower, rail_, gap=1.0):
    placed = {}
    for name, w, l, fingers, drain, gate_net, source in devices:
        device = mos(x, y, w, l, fingers)
        wire(device, drain, gate_net, source, upper, lower, rail_)
        placed[name] = device
        x = device.x1 + gap
    return list(placed.values())


def cover(devices, layer, margin):
    box(layer, min(d.x0 for d in devices) - margin, min(d.y0 for d in devices) - margin,
        max(d.x1 for d in devices) + margin, max(d.y1 for d in devices) + margin)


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
box("met4", MIM_X + 0.2, 0.7, MIM_X + 4 * 33.7 - 1.4, 130.3)
box("met4", trunks["n1"] - 0.5, 114.5, MIM_X + 0.5, 115.5)
via3(trunks["n1"], 115.0)

# Ca as two units, top plate on boost, bottom plate on n3
box("met3", MIM_X - 2.5, 132.3, MIM_X + 101.4, 157.7)
for k in range(2):
    mim(MIM_X + k * 51.2, 132.5, 50.0, 25.0)
box("met4", MIM_X + 0.2, 132.7, MIM_X + 101.0, 157.3)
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

os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
layout.write(sys.argv[1])
