# humtia macro, the four drawn blocks and the straps between them: python3 layout/humtia.py build/gds/humtia.gds

import os
import sys

from shapes import box, cuts3, label, mark, place, start, via2, via3, write

GDS = os.path.dirname(os.path.abspath(sys.argv[1]))
start("humtia")


class Block:
    """A placed block, with its own coordinates turned into the macro's."""

    def __init__(self, name, x, y, mirror_x=False, mirror_y=False):
        cell = place(os.path.join(GDS, f"{name}.gds"), x, y, mirror_x, mirror_y)
        self.x, self.y, self.mirror_x, self.mirror_y = x, y, mirror_x, mirror_y
        outline = cell.dbbox()
        corners = [self.at(outline.left, outline.bottom), self.at(outline.right, outline.top)]
        mark(name, (min(c[0] for c in corners), min(c[1] for c in corners),
                    max(c[0] for c in corners), max(c[1] for c in corners)), margin=0.0)

    def at(self, x, y):
        return (round(self.x - x if self.mirror_x else self.x + x, 3),
                round(self.y - y if self.mirror_y else self.y + y, 3))


# Floorplan
# The TIA sits on the left with its input pair at the macro's left edge, the
# feedback network above it with Cf (pd) over the pair, and out_amp on the
# right with its output devices at the right edge. bias sits beside the
# feedback network, upside down, so that its lines face the strap channel
# between the two rows. pd and vref leave at the left edge, out at the right,
# the control pins at the top and the supplies at the bottom.
WIDTH, HEIGHT = 428.3, 352.0
tia = Block("tia_opamp", 158.265, 17.2, mirror_x=True)
feedback = Block("tia_feedback", 236.05, 266.0, mirror_x=True)
amplifier = Block("out_amp", WIDTH, 54.0, mirror_x=True)
bias = Block("bias", 243.0, 350.4, mirror_y=True)

# Supply straps along the bottom edge
# Each block's supply trunk is carried down in met3 to its strap. The lower
# strap (vss) is reached under the upper one in met3.
VSS_STRAP, VDD_STRAP = (0.0, 6.0), (8.0, 14.0)
box("met4", 0.0, VSS_STRAP[0], WIDTH, VSS_STRAP[1])
box("met4", 0.0, VDD_STRAP[0], WIDTH, VDD_STRAP[1])


def to_vss(x0, x1, top_y):
    box("met3", x0, VSS_STRAP[0] + 0.5, x1, top_y)
    cuts3(x0, VSS_STRAP[0] + 0.5, x1, VSS_STRAP[1] - 0.5)


def to_vdd(x0, x1, top_y):
    box("met3", x0, VDD_STRAP[0] + 0.5, x1, top_y)
    cuts3(x0, VDD_STRAP[0] + 0.5, x1, VDD_STRAP[1] - 0.5)


# TIA and out_amp trunks, mirrored, so each trunk's x pair comes out reversed
tia_vss = tia.at(46.3, 1.0), tia.at(44.3, 1.0)
to_vss(tia_vss[0][0], tia_vss[1][0], tia_vss[0][1] + 0.5)
tia_vdd = tia.at(49.1, 45.1), tia.at(47.1, 45.1)
to_vdd(tia_vdd[0][0], tia_vdd[1][0], tia_vdd[0][1] + 0.5)
amp_vss = amplifier.at(117.0, 0.0), amplifier.at(114.0, 0.0)
to_vss(amp_vss[0][0], amp_vss[1][0], amp_vss[0][1] + 0.5)
amp_vdd = amplifier.at(121.5, 122.2), amplifier.at(118.5, 122.2)
to_vdd(amp_vdd[0][0], amp_vdd[1][0], amp_vdd[0][1] + 0.5)

# Strap channel between the rows
# Signals run in met3 from left to right, and each pin comes to its track by
# a met4 riser with a via at each end. The supplies take the two top tracks,
# fed by two wide risers in the gap between the TIA and out_amp.
CHANNEL = 234.0
TRACKS = {net: CHANNEL + 2.6 + 2.0 * k for k, net in enumerate(
    ["vref", "tia_out", "rng0", "rng1", "vbn", "vbp", "sleep", "wake", "sleep_late", "wake_late"])}
VSS_TRACK, VDD_TRACK = (257.0, 260.0), (261.5, 264.5)
GAP_VSS, GAP_VDD = (158.5, 162.0), (163.5, 167.0)
reach = {net: [] for net in TRACKS}
reach["vss"], reach["vdd"] = [GAP_VSS[0]], [GAP_VDD[0]]

# gap risers
box("met3", GAP_VSS[0], VSS_STRAP[0] + 0.5, GAP_VSS[1], 17.0)
cuts3(GAP_VSS[0], VSS_STRAP[0] + 0.5, GAP_VSS[1], VSS_STRAP[1] - 0.5)
cuts3(GAP_VSS[0], 15.0, GAP_VSS[1], 17.0)
box("met4", GAP_VSS[0], 15.0, GAP_VSS[1], VSS_TRACK[1])
cuts3(GAP_VSS[0], VSS_TRACK[0], GAP_VSS[1], VSS_TRACK[1])
box("met4", GAP_VDD[0], VDD_STRAP[0], GAP_VDD[1], VDD_TRACK[1])
cuts3(GAP_VDD[0], VDD_TRACK[0], GAP_VDD[1], VDD_TRACK[1])


def stack(x, y):
    """via2 and via3 on one spot, with met3 enough for both cuts' area and enclosure."""
    via2(x, y)
    via3(x, y)
    box("met3", x - 0.28, y - 0.28, x + 0.28, y + 0.28)


def riser(net, x, y, pin="met3"):
    """A met4 riser from a pin at (x, y) to its track, with via2 first on a met2 pin."""
    if pin == "met2":
        stack(x, y)
    else:
        via3(x, y)
    track_y = TRACKS[net]
    box("met4", x - 0.2, min(y, track_y), x + 0.2, max(y, track_y))
    via3(x, track_y)
    reach[net].append(x)


# TIA pins, from below
riser("rng0", *tia.at(99.735, 111.6), pin="met2")
riser("sleep", *tia.at(83.745, 110.8), pin="met2")
riser("vbn", *tia.at(80.965, 115.6), pin="met2")
riser("vbp", *tia.at(72.635, 116.4), pin="met2")
riser("rng1", *tia.at(64.5, 132.6))
riser("wake", *tia.at(63.5, 131.8))

# The TIA output trunk passes under a met4 strap of its Miller capacitor,
# so it is carried up in met3 past that strap before its riser starts.
tia_out = tia.at(50.5, 118.0)
box("met3", tia_out[0] - 0.2, tia_out[1], tia_out[0] + 0.2, tia_out[1] + 7.0)
riser("tia_out", tia_out[0], tia_out[1] + 6.6)

# vref comes up in met3 from the TIA's input, the lowest track
inp = tia.at(148.965, 216.0)
box("met3", inp[0] - 0.2, inp[1] - 0.5, inp[0] + 0.2, TRACKS["vref"] + 0.4)
reach["vref"].append(inp[0])

# pd: the TIA's inverting input straight up to the Cf plate's lower bar
inn = tia.at(106.565, 216.4)
plate = feedback.at(0.0, 3.5)
via3(*inn)
box("met4", inn[0] - 0.4, inn[1] - 0.2, inn[0] + 0.4, plate[1] + 0.3)

# feedback pins, from above
for net, x in (("tia_out", 6.89), ("vref", 18.3), ("rng1", 25.0), ("rng0", 26.0)):
    riser(net, *feedback.at(x, 0.3))
fb_vdd = feedback.at(30.0, 0.0), feedback.at(29.0, 0.0)
box("met3", fb_vdd[0][0], VDD_TRACK[1] - 0.1, fb_vdd[1][0], fb_vdd[0][1] + 0.5)
reach["vdd"].append(fb_vdd[1][0])
fb_vss = feedback.at(3.0, 0.0), feedback.at(0.0, 0.0)
cuts3(fb_vss[0][0], fb_vss[0][1], fb_vss[1][0], fb_vss[0][1] + 2.0)
box("met4", fb_vss[0][0], VSS_TRACK[0], fb_vss[1][0], fb_vss[0][1] + 2.0)
cuts3(fb_vss[0][0], VSS_TRACK[0], fb_vss[1][0], VSS_TRACK[1])
reach["vss"].append(fb_vss[1][0])

# bias pins, from above (bias is upside down, so its trunks end low)
for net, x, end in (("vbn", 34.0, 70.4), ("vbp", 35.0, 69.6), ("sleep", 44.0, 77.6), ("wake", 45.0, 78.4),
                    ("sleep_late", 52.0, 83.2), ("wake_late", 53.0, 84.0)):
    riser(net, *bias.at(x, end))
bias_vdd = bias.at(69.0, 42.8), bias.at(72.0, 42.8)
box("met3", bias_vdd[0][0], VDD_TRACK[0], bias_vdd[1][0], bias_vdd[0][1] + 0.5)
reach["vdd"].append(bias_vdd[1][0])
bias_vss = bias.at(72.5, 46.6), bias.at(75.5, 46.6)
box("met3", bias_vss[0][0], VSS_TRACK[0], bias_vss[1][0], bias_vss[0][1] + 0.5)
reach["vss"].append(bias_vss[1][0])

# out_amp pins, from below
riser("vbn", *amplifier.at(5.0, 177.0))
riser("vref", *amplifier.at(30.0, 93.4))
riser("sleep_late", *amplifier.at(35.0, 118.6))
riser("wake_late", *amplifier.at(50.0, 150.6))
riser("tia_out", *amplifier.at(88.0, 172.0), pin="met2")
riser("vbp", *amplifier.at(105.0, 141.2), pin="met2")

# out_amp's own loops, closed here: fb to inn, and Cm's lower plate (cm) to out
fb, inn_amp = amplifier.at(38.0, 52.6), amplifier.at(38.0, 172.8)
for point in (fb, inn_amp):
    stack(*point)
box("met4", fb[0] - 0.2, fb[1], fb[0] + 0.2, inn_amp[1])
out_low, cm = amplifier.at(1.5, 50.8), amplifier.at(123.3, 46.0)
box("met3", out_low[0] - 1.5, cm[1] - 0.5, out_low[0] + 1.5, out_low[1] + 0.5)
cuts3(out_low[0] - 1.5, cm[1] - 0.5, out_low[0] + 1.5, cm[1] + 0.5)
via3(*cm)
box("met4", cm[0] - 0.2, cm[1] - 0.5, out_low[0] + 1.5, cm[1] + 0.5)

# Control pins at the top edge
# rng0 and rng1 rise from their tracks between the feedback network and
# bias, en from its trunk's far end straight up through bias.
RNG_X = {"rng0": 239.5, "rng1": 241.5}
for net, x in RNG_X.items():
    via3(x, TRACKS[net])
    box("met4", x - 0.4, TRACKS[net] - 0.2, x + 0.4, HEIGHT)
    reach[net].append(x)
en = bias.at(41.0, 32.2)
via3(*en)
box("met4", en[0] - 0.4, en[1] - 0.2, en[0] + 0.4, HEIGHT)

# Tracks, each from its first pin to its last; vref runs on to the left edge
reach["vref"].append(0.4)
for net, y in TRACKS.items():
    box("met3", min(reach[net]) - 0.4, y - 0.4, max(reach[net]) + 0.4, y + 0.4)
box("met3", min(reach["vss"]), VSS_TRACK[0], max(reach["vss"]), VSS_TRACK[1])
box("met3", min(reach["vdd"]), VDD_TRACK[0], max(reach["vdd"]), VDD_TRACK[1])

# pd leaves at the left edge from the plate's outer bar
pd = feedback.at(227.35, 35.0)
box("met4", 0.0, pd[1] - 1.0, pd[0], pd[1] + 1.0)

# Pins and the nets that benches probe
label("met4", 0.5, pd[1], "pd")
label("met3", 0.5, TRACKS["vref"], "vref")
label("met3", out_low[0], 150.0, "out")
label("met4", en[0], HEIGHT - 0.5, "en")
for net, x in RNG_X.items():
    label("met4", x, HEIGHT - 0.5, net)
label("met4", 0.5, sum(VSS_STRAP) / 2, "vss")
label("met4", 0.5, sum(VDD_STRAP) / 2, "vdd")
for net in ("tia_out", "vbn", "vbp", "sleep", "wake", "sleep_late", "wake_late"):
    label("met3", min(reach[net]), TRACKS[net], net)
label("met4", fb[0], fb[1] + 10.0, "fb")

write(sys.argv[1])
