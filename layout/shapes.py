# Layers, cuts and the small device shapes that every block script draws with

import math
import os
from types import SimpleNamespace

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20),
    "urpm": (79, 20), "polyres": (66, 13),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

layout = None
top = None
index = {}
groups = []


def start(name):
    """A new layout with one top cell, which every shape below goes into."""
    global layout, top
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    index.clear()
    index.update({layer: layout.layer(*number) for layer, number in LAYERS.items()})
    tracks.clear()
    trunks.clear()
    groups.clear()
    return top


def write(path):
    # the matched groups go beside the GDS, for the layout picture
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    with open(os.path.splitext(path)[0] + ".groups", "w") as handle:
        handle.writelines(f"{name} {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}\n" for name, x0, y0, x1, y1 in groups)


def extent(items):
    """Bounding box of transistors and resistor units."""
    boxes = [(item.x0, item.y0, item.x1, item.y1) if hasattr(item, "x0")
             else (item.cx - item.half, item.bottom[0], item.cx + item.half, item.top[1]) for item in items]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def mark(name, items, margin=0.5):
    """Note the outline of a matched group (devices, or a box in um), for the layout picture."""
    x0, y0, x1, y1 = items if all(isinstance(item, (int, float)) for item in items) else extent(items)
    groups.append((name, x0 - margin, y0 - margin, x1 + margin, y1 + margin))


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

def mos(x, y, w, l, fingers=1, bars=None):
    """Sources on the even columns and drains on the odd ones, gate contacts in one row above.

    bars lists the finger groups whose gates are joined in li; by default all of them.
    """
    pitch = l + 0.29
    width = fingers * pitch + 0.29
    device = SimpleNamespace(x0=x, x1=x + width, y0=y, y1=y + w,
                             cols=[x + 0.145 + k * pitch for k in range(fingers + 1)], m1=[],
                             gates=[x + 0.29 + k * pitch for k in range(fingers)])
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
        # a contact does not fit inside a short gate, so the group's gates
        # are joined by a poly bar that carries the contacts
        if l < 0.27:
            start_x, stop_x = x + 0.29 + first * pitch, x + 0.29 + last * pitch + l
            box("poly", start_x - 0.06, cut - 0.08, stop_x + 0.06, cut + 0.25)
            box("npc", start_x - 0.11, cut - 0.1, stop_x + 0.11, cut + 0.27)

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


def cover(devices, layer, margin):
    box(layer, min(d.x0 for d in devices) - margin, min(d.y0 for d in devices) - margin,
        max(d.x1 for d in devices) + margin, max(d.y1 for d in devices) + margin)


# channels, tracks and trunks

tracks = {}
trunks = {}
WIDE = set()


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


def row(x, y, devices, upper, lower, rail_, gap=1.0):
    placed = {}
    for name, w, l, fingers, drain, gate_net, source in devices:
        device = mos(x, y, w, l, fingers)
        wire(device, drain, gate_net, source, upper, lower, rail_)
        placed[name] = device
        x = device.x1 + gap
    return list(placed.values())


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

    Rows taller than Magic's 15 um latch-up distance need more than the rail tap.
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
    for index_, (first, second) in enumerate(zip(units, units[1:])):
        strap(first, second, "bottom" if index_ % 2 == 0 else "top")


def riser(unit, end, x, y):
    # from one pad sideways, then along the unit to height y
    pad = getattr(unit, end)
    box("met1", min(unit.cx, x) - 0.2, pad[0], max(unit.cx, x) + 0.2, pad[0] + 0.4)
    box("met1", x - 0.2, min(pad[0], y), x + 0.2, max(pad[1], y))


# MIM unit on a shared met3 plate

# Magic counts met4 over met3 as overlap capacitance even where the MIM's top
# plate lies between them, so a whole met4 plate adds about 4% to every MIM
# in the extracted netlist. The top plate is reached by a met4 frame and a few
# strips over the via columns instead.
PLATE_BAR = 0.6
PLATE_PITCH = 8.0


def mim(x, y, w, l):
    box("capm", x, y, x + w, y + l)
    bars = max(1, math.ceil((w - 1.0) / PLATE_PITCH))
    columns = [round((x + 0.5 + k * (w - 1.0) / bars) * 200) / 200 for k in range(bars + 1)]
    for cx in columns:
        for cy in spread(y + 0.5, y + l - 0.5, 0.2, 1.6):
            box("via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
    for cx in columns[1:-1]:
        box("met4", cx - 0.25, y + 0.2, cx + 0.25, y + l - 0.2)
    top_plate(x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)


def top_plate(x0, y0, x1, y1):
    """Met4 frame just inside the outline of a MIM unit or of a whole array, joining their top plates."""
    box("met4", x0, y0, x0 + PLATE_BAR, y1)
    box("met4", x1 - PLATE_BAR, y0, x1, y1)
    box("met4", x0, y0, x1, y0 + PLATE_BAR)
    box("met4", x0, y1 - PLATE_BAR, x1, y1)


# blocks and supply cuts of the assembled macro

def place(gds, x, y, mirror_x=False, mirror_y=False):
    """Read a block's GDS into the layout and place its cell at (x, y), mirrored in x (x to -x) or y."""
    before = {cell.cell_index() for cell in layout.each_cell()}
    layout.read(gds)
    block = [cell for cell in layout.top_cells() if cell.cell_index() not in before]
    if len(block) != 1:
        raise ValueError(f"{gds} must hold one top cell")
    rotation = db.Trans.M90 if mirror_x else db.Trans.M0 if mirror_y else db.Trans.R0
    top.insert(db.CellInstArray(block[0].cell_index(), db.Trans(rotation, nm(x), nm(y))))
    return block[0]


def cuts3(x0, y0, x1, y1):
    """A field of via3 cuts with their met3 and met4 over the box."""
    box("met3", x0, y0, x1, y1)
    box("met4", x0, y0, x1, y1)
    for cx in spread(x0 + 0.065, x1 - 0.065, 0.2, 0.5):
        for cy in spread(y0 + 0.065, y1 - 0.065, 0.2, 0.5):
            box("via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
