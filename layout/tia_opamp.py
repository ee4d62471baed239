# tia_opamp layout, drawn as plain shapes: python3 layout/tia_opamp.py build/gds/tia_opamp.gds

import sys

from shapes import (box, channel, cover, down, draw_tracks, gate, label, mark, mcon, mim, mos, rail, rail_to_trunk,
                    resistor_row, riser, spread, start, strap, tie_gate, to_rail, top_plate, top_tap, track, tracks, up,
                    via1, via2, via3, write)

start("tia_opamp")

MIM_X = 1.0
VSS_X, VDD_X = 45.3, 48.1
ROW_LEFT = 44.5
PAIR_X, PAIR_Y = 108.0, 1.0
STRAP = {"zero": 20.0, "miller2_top": 120.0}


def lift(net, x, chans, extra=()):
    """Met3 riser at x through the listed channels only."""
    ys = list(extra)
    for chan in chans:
        track(chan, net, x)
        via2(x, chan[net])
        ys.append(chan[net])
    box("met3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)


def tap_column(x, y0, y1):
    # vertical n-tap strip in the pair well, joined in li to the rail strip below
    box("tap", x, y0, x + 0.53, y1)
    box("nsdm", x - 0.125, y0 - 0.125, x + 0.655, y1 + 0.125)
    for cy in spread(y0 + 0.6, y1 - 0.1, 0.17, 0.34):
        box("licon", x + 0.18, cy - 0.085, x + 0.35, cy + 0.085)
    box("li", x + 0.065, y0, x + 0.465, y1)


def stub(placed, finger, chan, net):
    # gate contact over one finger, for fingers paired on a shared drain
    x = placed.gates[finger] + 0.5
    mcon(x, placed.gate_y)
    box("met1", x - 0.115, placed.gate_y - 0.145, x + 0.115, chan[net])
    via1(x, chan[net])
    track(chan, net, x)


def switch_row(x, y, parts, upper, lower, rail_, gap=1.2):
    # one finger each: drain up, source down or to the rail, gate up over the source
    placed = []
    for _name, w, l, drain, gate_net, source in parts:
        part = mos(x, y, w, l)
        up(part, 1, upper, drain)
        if source == rail_[2]:
            to_rail(part, 0, rail_)
        else:
            down(part, 0, lower, source)
        gate(part, 0, upper, gate_net)
        placed.append(part)
        x = part.x1 + gap
    return placed


# channel between the pair rows
# The NMOS switch row below it and the first pair row share this channel, so
# the pair's drains, the holds and the replica sense reach their users on it.
middle = channel(105.2, ["mirror", "stage1", "inn", "inp", "common", "sense", "hold_gate", "sleep", "rng0",
                         "rng1", "rng1_n", "hold_bar", "wake", "vbn", "vbp", "bias_slow", "out", "zero",
                         "miller2_top", "miller2_bottom"])
middle_top = max(middle.values())

# input pair
# Two rows of two blocks, ten 100/1 fingers a block and a dummy at each end.
# Pairs of fingers share a drain and alternate A B A B A, and each block is
# the other's mirror with A and B exchanged, so the rows read ABABABABAB over
# BABABABABA: a common centroid in both directions, and the inp and inn
# wiring mirror each other about the centre.
BLOCK = 12 * 1.29 + 0.29
TAPS = (0.0, 17.3, 21.7, 39.0)
LEFT_BLOCK, REPLICA, RIGHT_BLOCK = 1.03, 18.33, 22.73
AXIS = PAIR_X + (LEFT_BLOCK + RIGHT_BLOCK + BLOCK) / 2
PAIR_RIGHT = PAIR_X + TAPS[-1] + 0.53
pair_nets = {"A": ("stage1", "inp"), "B": ("mirror", "inn")}


def pair_row(y, rail_, chan, pattern):
    blocks = []
    for offset, half, side in ((LEFT_BLOCK, pattern[:5], 0), (RIGHT_BLOCK, pattern[5:], 1)):
        bars = [(0, 0)] + [(1 + 2 * k, 2 + 2 * k) for k in range(5)] + [(11, 11)]
        block = mos(PAIR_X + offset, y, 100, 1, 12, bars)
        for col in range(13):
            if col % 2 or col in (0, 12):
                to_rail(block, col, rail_)
        tie_gate(block, 0)
        tie_gate(block, 12)
        for k, role in enumerate(half):
            drain, gate_net = pair_nets[role]
            up(block, 2 + 2 * k, chan, drain)
            stub(block, 1 + 2 * k + side, chan, gate_net)
        blocks.append(block)
    for offset in TAPS:
        tap_column(PAIR_X + offset, rail_[0] + 0.535, y + 100)
    return blocks


pair_rail1 = rail(PAIR_X, PAIR_RIGHT, PAIR_Y, "common", True)
row1 = pair_row(PAIR_Y + 3.0, pair_rail1, middle, "ABABABABAB")

# replica between the blocks of row 1
replica = mos(PAIR_X + REPLICA, PAIR_Y + 83.0, 20, 1, 2)
to_rail(replica, 0, pair_rail1)
to_rail(replica, 2, pair_rail1)
up(replica, 1, middle, "sense")
gate(replica, 0, middle, "inp")

pair_rail2 = rail(PAIR_X, PAIR_RIGHT, middle["sense"] + 0.8, "common", True)
row2_y = pair_rail2[1] + 1.4
pair_top = channel(row2_y + 101.2, ["stage1", "mirror", "inp", "inn"])
row2 = pair_row(row2_y, pair_rail2, pair_top, "BABABABABA")
for part in row1 + row2 + [replica]:
    cover([part], "psdm", 0.125)
mark("pair", row1 + row2)
mark("replica", [replica], margin=0.3)
box("nwell", PAIR_X - 0.6, PAIR_Y, PAIR_RIGHT + 0.6, row2_y + 100.6)

# pair risers, mirrored about the axis
lift("inn", AXIS - 21.2, [middle, pair_top])
lift("mirror", AXIS - 22.2, [middle, pair_top])
lift("inp", AXIS + 21.2, [middle, pair_top])
lift("stage1", AXIS + 22.2, [middle, pair_top])
for rail_ in (pair_rail1, pair_rail2):
    rail_to_trunk(rail_, AXIS, 1.0)
lift("common", AXIS, [middle], extra=(pair_rail1[0] + 0.3, pair_rail2[1] - 0.3))

# NMOS mirror row
# Two-finger islands ABBA on each side of the source resistors, so the
# mirror pair shares one centroid with Ra and Rb between its halves.
mirror_rail = rail(ROW_LEFT, 104.0, PAIR_Y, "vss", False, reach=104.5)
mirror_low = channel(27.8, ["source_a", "source_b"])
mirror_up = channel(41.5, ["mirror", "stage1", "out", "zero"])
ISLAND_Y = 29.6
roles = {"A": ("mirror", "source_a"), "B": ("stage1", "source_b")}


def mirror_half(x, order):
    islands = []
    for role in order:
        if role == "D":
            island = mos(x, ISLAND_Y, 10, 1)
            to_rail(island, 0, mirror_rail)
            to_rail(island, 1, mirror_rail)
            tie_gate(island, 0)
        else:
            drain, source = roles[role]
            island = mos(x, ISLAND_Y, 10, 1, 2)
            down(island, 0, mirror_low, source)
            down(island, 2, mirror_low, source)
            up(island, 1, mirror_up, drain)
            gate(island, 0, mirror_up, "mirror")
        islands.append(island)
        x = island.x1 + 0.6
    cover(islands, "nsdm", 0.125)
    return islands


left_half = mirror_half(45.5, "DABBA")
source_units = resistor_row(left_half[-1].x1 + 2.6, 3.0, [20.0] * 4)
for unit, side in ((source_units[0], -1.2), (source_units[3], 1.2)):
    riser(unit, "top", unit.cx + side, mirror_rail[1] - 0.1)
for unit in source_units:
    box("met1", unit.cx - unit.half, mirror_rail[1] - 0.1, unit.cx + unit.half, unit.bottom[0] + 0.1)
for unit, net in ((source_units[1], "source_a"), (source_units[2], "source_b")):
    box("met1", unit.cx - 0.2, unit.top[1] - 0.1, unit.cx + 0.2, mirror_low[net])
    via1(unit.cx, mirror_low[net])
    track(mirror_low, net, unit.cx)
right_half = mirror_half(source_units[-1].cx + 3.3, "ABBAD")
mark("mirror", left_half + right_half)
mark("Rsource", source_units, margin=0.3)

# stage 2 drive and the nulling resistor
drive = mos(right_half[-1].x1 + 1.2, ISLAND_Y, 10, 1, 8)
for col in range(9):
    if col % 2:
        up(drive, col, mirror_up, "out")
    else:
        to_rail(drive, col, mirror_rail)
for col in (2, 6):
    gate(drive, col, mirror_up, "stage1")
cover([drive], "nsdm", 0.125)
zero_unit = resistor_row(drive.x1 + 2.0, 3.0, [20.0])[0]
box("met1", zero_unit.cx - 0.2, zero_unit.top[1] - 0.1, zero_unit.cx + 0.2, mirror_up["zero"])
via1(zero_unit.cx, mirror_up["zero"])
track(mirror_up, "zero", zero_unit.cx)
riser(zero_unit, "bottom", zero_unit.cx + 1.2, mirror_up["stage1"])
via1(zero_unit.cx + 1.2, mirror_up["stage1"])
track(mirror_up, "stage1", zero_unit.cx + 1.2)
top_tap(ROW_LEFT, 104.0, 40.3, mirror_rail, False)

# PMOS current sources in the vdd well
# Tail and load share the vdd columns of one diffusion, load2 has its own
# for the switched source.
load_rail = rail(ROW_LEFT, 97.5, 45.1, "vdd", True)
load_low = channel(47.3, ["load2_source"])
load_up = channel(71.0, ["common", "out", "bias_p", "rng1_n"])
LOAD_Y = 48.5
tail = mos(46.0, LOAD_Y, 20, 1, 24)
for col in range(25):
    if col % 2 == 0:
        to_rail(tail, col, load_rail)
    else:
        up(tail, col, load_up, "common" if col < 16 else "out")
for col in (4, 12, 20):
    gate(tail, col, load_up, "bias_p")
load2 = mos(tail.x1 + 1.2, LOAD_Y, 20, 1, 12)
for col in range(13):
    if col % 2 == 0:
        down(load2, col, load_low, "load2_source")
    else:
        up(load2, col, load_up, "out")
for col in (2, 10):
    gate(load2, col, load_up, "bias_p")
switch = mos(load2.x1 + 1.2, LOAD_Y, 20, 0.15)
to_rail(switch, 0, load_rail)
down(switch, 1, load_low, "load2_source")
gate(switch, 0, load_up, "rng1_n")
cover([tail, load2, switch], "psdm", 0.125)
well_top = top_tap(ROW_LEFT, 97.5, 69.2, load_rail, True)
box("nwell", ROW_LEFT - 0.5, load_rail[0], 98.1, well_top + 0.2)

# NMOS switches and pd holds
switch_rail = rail(ROW_LEFT, 104.6, 75.7, "vss", False, reach=104.9)
switch_low = channel(77.9, ["inp", "miller2_top", "miller2_bottom", "bias_slow", "bias_p", "hold2_mid"])
switches = switch_row(61.0, 82.9, [
    ("XSmiller2_bottom", 10, 0.15, "out", "rng1", "miller2_bottom"),
    ("XHmiller2_bottom", 0.42, 0.5, "miller2_bottom", "rng1_n", "inp"),
    ("XSmiller2_top", 4, 0.15, "zero", "rng1", "miller2_top"),
    ("XHmiller2_top", 0.42, 0.5, "miller2_top", "rng1_n", "inp"),
    ("XIrng1_n", 1, 0.5, "rng1_n", "rng1", "vss"),
    ("XMpass", 2, 0.5, "vbp", "wake", "bias_slow"),
    ("XMbypass", 2, 0.5, "bias_slow", "hold_bar", "bias_p"),
    ("XMkeep_inv_n", 0.42, 0.5, "hold_bar", "hold_gate", "vss"),
    ("XMrelease", 1, 0.5, "hold_gate", "sense", "vss"),
    ("XMsense_sink", 0.42, 1, "sense", "vbn", "vss"),
    ("XMsense_reset", 0.42, 0.5, "sense", "sleep", "vss"),
    ("XMpull_down", 0.42, 10, "stage1", "sleep", "vss"),
    ("XShold2_code10", 20, 0.15, "inp", "rng1", "hold2_mid"),
    ("XShold2", 20, 0.15, "inp", "rng0", "hold2_mid"),
    ("XMhold2", 20, 0.15, "inn", "sleep", "hold2_mid"),
    ("XMhold", 2, 0.5, "inn", "hold_gate", "inp"),
], middle, switch_low, switch_rail)
cover(switches, "nsdm", 0.125)
top_tap(60.0, 104.6, 103.6, switch_rail, False)

# small PMOS above the channel
small_rail = rail(ROW_LEFT, 80.0, middle_top + 0.8, "vdd", True, reach=80.5)
small_up = channel(small_rail[1] + 6.0, ["bias_slow", "bias_p", "hold_gate", "hold_bar", "wake", "rng1",
                                        "rng1_n"])
smalls = switch_row(55.0, small_rail[1] + 1.4, [
    ("XMpull_up", 0.42, 0.5, "bias_slow", "wake", "vdd"),
    ("XMset", 1, 0.5, "hold_gate", "wake", "vdd"),
    ("XMkeep_inv_p", 0.42, 0.5, "hold_bar", "hold_gate", "vdd"),
    ("XMkeeper", 0.42, 4, "hold_gate", "hold_bar", "vdd"),
    ("XIrng1_p", 2, 0.5, "rng1_n", "rng1", "vdd"),
], small_up, None, small_rail)
cover(smalls, "psdm", 0.125)
box("nwell", ROW_LEFT - 0.5, small_rail[0], 80.6, small_up["bias_slow"] - 0.8)

# Rslow as four source_units folded above, both ends down into the channel
slow_units = resistor_row(71.0, max(small_up.values()) + 1.5, [49.28] * 4, w=0.35)
strap(slow_units[0], slow_units[1], "top")
strap(slow_units[1], slow_units[2], "bottom")
strap(slow_units[2], slow_units[3], "top")
for unit, net in ((slow_units[0], "bias_slow"), (slow_units[3], "bias_p")):
    box("met1", unit.cx - 0.2, small_up[net], unit.cx + 0.2, unit.bottom[0] + 0.1)
    via1(unit.cx, small_up[net])
    track(small_up, net, unit.cx)

# trunks
trunk_x = {}
x = 50.5
for net, chans in (("out", [mirror_up, load_up, middle]), ("zero", [mirror_up, middle]),
                   ("stage1", [mirror_up, middle]), ("mirror", [mirror_up, middle]), ("common", [load_up, middle]),
                   ("bias_p", [load_up, switch_low, small_up]), ("rng1_n", [load_up, middle, small_up]),
                   ("miller2_bottom", [switch_low, middle]), ("miller2_top", [switch_low, middle]),
                   ("inp", [switch_low, middle]), ("bias_slow", [switch_low, middle, small_up]),
                   ("hold_gate", [middle, small_up]), ("hold_bar", [middle, small_up]), ("wake", [middle, small_up]),
                   ("rng1", [middle, small_up])):
    lift(net, x, chans, [STRAP[net]] if net in STRAP else [])
    trunk_x[net] = x
    x += 1.0

# supplies
for rail_ in (mirror_rail, switch_rail):
    rail_to_trunk(rail_, VSS_X, 2.0)
box("met3", VSS_X - 1.0, mirror_rail[0], VSS_X + 1.0, switch_rail[1])
for rail_ in (load_rail, small_rail):
    rail_to_trunk(rail_, VDD_X, 2.0)
box("met3", VDD_X - 1.0, load_rail[0], VDD_X + 1.0, small_rail[1])

# Miller capacitors in a column, two source_units of 40 x 25.235 a capacitor
# Cmiller has its top plate on zero and its bottom plate on out, Cmiller2a
# and Cmiller2b share theirs on miller2_top and miller2_bottom.
UNIT_L = 25.235
for first, count, bottom_net, chan, top_net in ((1.0, 2, "out", mirror_up, "zero"),
                                                (55.0, 4, "miller2_bottom", switch_low, "miller2_top")):
    last = first + (count - 1) * 26.5 + UNIT_L
    box("met3", MIM_X - 0.2, first - 0.2, MIM_X + 42.0, last + 0.2)
    for k in range(count):
        mim(MIM_X, first + k * 26.5, 40.0, UNIT_L)
    top_plate(MIM_X + 0.2, first + 0.2, MIM_X + 39.8, last - 0.2)
    for cx in (MIM_X + 40.6, MIM_X + 41.2):
        via2(cx, chan[bottom_net])
        track(chan, bottom_net, cx)
    box("met4", MIM_X + 39.0, STRAP[top_net] - 0.5, trunk_x[top_net] + 0.5, STRAP[top_net] + 0.5)
    via3(trunk_x[top_net], STRAP[top_net])

# ports
label("met3", VDD_X, 100.0, "vdd")
label("met3", VSS_X, 60.0, "vss")
for net, y in (("out", 60.0), ("wake", 125.0), ("rng1", 125.0)):
    label("met3", trunk_x[net], y, net)
label("met3", AXIS + 21.2, 165.0, "inp")
label("met3", AXIS - 21.2, 165.0, "inn")
for net in ("vbp", "vbn", "sleep", "rng0"):
    label("met2", min(tracks[middle, net]), middle[net], net)

draw_tracks()

write(sys.argv[1])
