# ============================================================================
# csp_core.py  KLayout layout of the CSP core
# ============================================================================
# klayout -zz -r layout/csp_core.py -rd out=build/layout/csp_core.gds
#
# Every terminal leaves its device on a Metal2 stub up into the channel above
# its row, where each net has one Metal3 track. Metal4 risers at the left edge
# join a net's tracks and rails. Only wires of one layer can meet, so stubs,
# tracks and risers each keep their own x or y. Units are um.

import os

import pya

OUT = globals().get("out", "build/layout/csp_core.gds")
LIBRARY = "SG13_dev"

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("csp_core")

LAYER = {name: layout.layer(number, 0) for name, number in {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29,
    "Metal3": 30, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67, "TopMetal1": 126,
    "NWell": 31, "ThickGateOx": 44}.items()}
LABEL = {"Metal1": layout.layer(8, 25), "Metal3": layout.layer(30, 25)}
CUTS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"),
        "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5")}

# ----------------------------------------------------------------------------
# Geometry rules of this drawing
# ----------------------------------------------------------------------------
PAD       = 0.2     # half side of a via landing
TRACK     = 0.7     # Metal3 track pitch, 0.4 um wide
STUB      = 0.15    # half width of a Metal2 stub
GAP       = 2.0     # between devices in a row
RISER     = 0.9     # Metal4 riser pitch
RISERS    = 24      # columns kept free at the left edge
LEFT      = 0.5
X0        = LEFT + RISER * RISERS + 3.0


def snap(value):
    return int(round(value * 200.0)) * 5


def rect(layer, x0, y0, x1, y1):
    top.shapes(LAYER[layer]).insert(pya.Box(snap(min(x0, x1)), snap(min(y0, y1)),
                                            snap(max(x0, x1)), snap(max(y0, y1))))


def pcell(name, x, y, params, rotation=0):
    cell = layout.create_cell(name, LIBRARY, params)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rotation, False, snap(x), snap(y))))
    return cell


def via(cut, x, y):
    rect(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in CUTS[cut]:
        rect(metal, x - PAD, y - PAD, x + PAD, y + PAD)


def stack(x, y, cuts):
    for cut in cuts:
        via(cut, x, y)


def label(layer, text, x, y):
    top.shapes(LABEL[layer]).insert(pya.Text(text, snap(x), snap(y)))


# ----------------------------------------------------------------------------
# Net bookkeeping
# ----------------------------------------------------------------------------
channels = []          # [{"y0": bottom, "nets": [..], "stubs": [(x, y, net)], "down": [(x, y, net)]}]
places = {}            # net -> [(y, x_min)] where a riser must land: tracks and rails
rails = []             # (net, y_centre)


def track_y(channel, net):
    return channel["y0"] + 0.35 + TRACK * channel["nets"].index(net)


# ----------------------------------------------------------------------------
# MOS device with its buses
# ----------------------------------------------------------------------------
# The kit's PCell draws the fingers and their contact strips. Even strips (the
# source side) drop to a bus under the active area, odd strips (the drain side)
# rise to a bus over it, and the gates meet in a poly bus contacted at the left.

def mos(kind, x, y, w, l, ng, gate, source, drain, rail, stubs, dummy=False):
    pcell("nmosHV" if kind == "n" else "pmosHV", x, y, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
    finger = w / ng
    pitch = l + 0.38
    width = 0.3 + ng * pitch
    for index in range(ng + 1):
        strip = x + 0.07 + index * pitch
        if index % 2 == 0:
            rect("Metal1", strip, y - 0.3, strip + 0.16, y)
        else:
            rect("Metal1", strip, y + finger, strip + 0.16, y + finger + 0.2)
    right = x + width + 0.55
    rect("Metal1", x, y - 0.7, right if dummy else x + width, y - 0.3)
    rect("Metal1", x, y + finger + 0.2, right, y + finger + 0.6)
    rect("GatPoly", x - 0.75, y + finger + 0.18, x + 0.34 + (ng - 1) * pitch + l, y + finger + 0.58)
    rect("Cont", x - 0.63, y + finger + 0.30, x - 0.47, y + finger + 0.46)
    rect("Metal1", x - 0.75, y + finger + 0.18, x - 0.35, y + finger + 0.58)

    # dummy: gate, drain and source on the rail
    if dummy:
        rect("Metal1", x - 0.35, y + finger + 0.2, x, y + finger + 0.58)
        rect("Metal1", x + width + 0.15, y - 0.7, right, y + finger + 0.6)
        rect("Metal1", x, y - 1.0, right, y - 0.7)
        return width

    if source == rail:
        rect("Metal1", x, y - 1.0, x + width, y - 0.7)
    else:
        stubs.append((x + 0.2, y - 0.5, source))
    stubs.append((x - 0.55, y + finger + 0.38, gate))
    stubs.append((x + width + 0.35, y + finger + 0.4, drain))
    return width


# ----------------------------------------------------------------------------
# Row of devices over a tap rail, and the channel above it
# ----------------------------------------------------------------------------

def row(y, kind, rail, devices, top_tap=None):
    stubs = []
    x = X0
    tallest = 0.0
    for device in devices:
        name, w, l, ng, gate, source, drain = device[:7]
        dummy = len(device) > 7 and device[7]
        width = mos(kind, x, y, w, l, ng, gate, source, drain, rail, stubs, dummy)
        tallest = max(tallest, w / ng)
        x += width + GAP
    end = x - GAP + 0.55

    # rail and taps
    rect("Metal1", LEFT, y - 2.4, end + 1.0, y - 1.0)
    tap = "ptap1" if kind == "n" else "ntap1"
    pcell(tap, X0 - 1.0, y - 2.2, {"w": f"{end - X0 + 2.0:.2f}u", "l": "1u"})
    rails.append((rail, y - 1.7))
    rect("ThickGateOx", X0 - 1.2, y - 0.8, end + 1.2, y + tallest + 0.7)
    top_edge = y + tallest + 0.6
    if top_tap:
        # second tie along the top, since the wide fingers reach beyond 20 um from the rail
        tap_y = y + tallest + 1.0
        pcell("ntap1", X0 - 1.0, tap_y, {"w": f"{end - X0 + 2.0:.2f}u", "l": "1u"})
        rect("Metal1", LEFT, tap_y + 0.03, end + 1.0, tap_y + 0.97)
        rails.append((top_tap, tap_y + 0.5))
        top_edge = tap_y + 1.0
    if kind == "p":
        rect("NWell", X0 - 1.5, y - 2.7, end + 1.5, top_edge + 0.3)

    channel = {"y0": top_edge + 0.4, "nets": [], "stubs": stubs, "down": []}
    for _, _, net in stubs:
        if net not in channel["nets"]:
            channel["nets"].append(net)
    channels.append(channel)
    return channel


def channel_top(channel):
    return channel["y0"] + TRACK * len(channel["nets"]) + 0.5


# ============================================================================
# Bias filter resistors
# ============================================================================
# Four rhigh units in series, each folded once (two 184 um legs) and turned to
# lie along x, so both ends are at the left. They lie in a well on VDD, the
# schematic's body terminal. Magic would otherwise give them the substrate, and
# with that body the channel's operating point failed to converge at tt.
y = 4.0
resistor_x = X0 + 2.0
resistor_end = resistor_x + 186.0
pcell("ntap1", X0 - 1.0, -0.2, {"w": f"{resistor_end - X0 + 1.0:.2f}u", "l": "1u"})
rect("Metal1", LEFT, -0.17, resistor_end, 0.77)
rails.append(("VDD", 0.3))
rect("NWell", X0 - 1.5, -0.7, resistor_end + 1.0, y + 3.0 * 3 + 0.8)
lows, highs = [], []
for index in range(4):
    strip_y = y + 3.0 * index
    pcell("rhigh", resistor_x, strip_y, {"w": "0.5u", "l": "184u", "b": "1"}, rotation=3)
    highs.append(strip_y - 0.25)
    lows.append(strip_y - 0.93)
for index in range(3):
    rect("Metal1", resistor_x - 0.41, highs[index] - 0.23, resistor_x - 0.15, lows[index + 1] + 0.23)
rect("Metal1", resistor_x - 1.6, lows[0] - 0.23, resistor_x - 0.15, lows[0] + 0.23)
resistors = {"y0": highs[3] + 1.5, "nets": ["IB", "PBF"], "down": [],
             "stubs": [(resistor_x - 1.4, lows[0], "IB"), (resistor_x - 0.28, highs[3], "PBF")]}
channels.append(resistors)
y = channel_top(resistors) + 2.4

# ============================================================================
# Twin sinks, common-centroid array
# ============================================================================
# Three rows of four units inside a ring of dummies. The pattern is point
# symmetric about the array's centre, so the reference (R), input (I) and TAC (T)
# units share one centroid.
PATTERN = ["IRTI", "RTTR", "ITRI"]
UNIT = (5.0, 35.0, 1)
names = {"R": "SREF", "I": "SRCI", "T": "SRCT"}
for unit_row in range(5):
    devices = []
    for column in range(6):
        inner = 1 <= unit_row <= 3 and 1 <= column <= 4
        if inner:
            letter = PATTERN[unit_row - 1][column - 1]
            devices.append(("xs" + letter.lower(), *UNIT, "SREF", "VSS", names[letter]))
        else:
            devices.append(("dummy", *UNIT, "VSS", "VSS", "VSS", True))
    channel = row(y, "n", "VSS", devices)
    y = channel_top(channel) + 2.4

# ============================================================================
# Bias devices and the sinks' cascodes and switch
# ============================================================================
channel_b = row(y, "n", "VSS", [
    ("xmnb",   8, 10, 1,  "NCP",   "VSS",  "NCP"),
    ("xmnp4",  8, 10, 1,  "NCP",   "VSS",  "VP3"),
    ("xmnp3",  8, 10, 1,  "NCP",   "VP3",  "VP2"),
    ("xmnp2",  8, 10, 1,  "NCP",   "VP2",  "VP1"),
    ("xmnp1",  8, 10, 1,  "NCP",   "VP1",  "VCP"),
    ("xmncd",  1, 9,  1,  "VCN",   "VSS",  "VCN"),
    ("xsci",   4, 1,  1,  "SCG",   "SRCI", "SINK_IN"),
    ("xsct",   4, 1,  1,  "SCG",   "SRCT", "ISINK_TAC"),
    ("xscgp",  4, 0.45, 1, "RST",  "SCAS", "SCG"),
    ("xscgn",  2, 0.45, 1, "SRSTB", "VSS", "SCG"),
    ("xsinvn", 1, 0.45, 1, "RST",  "VSS",  "SRSTB"),
    ("xscb",   1, 6,  1,  "SCAS",  "VSS",  "SCAS"),
    ("xmbyi",  1, 0.45, 1, "PON",  "VSS",  "PONB"),
])
rail_vss = y - 1.7
y = channel_top(channel_b) + 2.4

# ============================================================================
# Folding sinks and NMOS cascodes
# ============================================================================
channel_a = row(y, "n", "VSS", [
    ("xm5",  40,  1,  4,  "VCN", "FOLDA", "OUT"),
    ("xm3",  128, 10, 16, "NCP", "VSS",   "FOLDA"),
])
y = channel_top(channel_a) + 2.4
channel_a2 = row(y, "n", "VSS", [
    ("xm6",  40,  1,  4,  "VCN", "FOLDB", "MIRR"),
    ("xm4",  128, 10, 16, "NCP", "VSS",   "FOLDB"),
])
y = channel_top(channel_a2) + 3.0

# ============================================================================
# PMOS bias, tail and mirror load
# ============================================================================
channel_c = row(y, "p", "VDD", [
    ("xmpb",   8,   2,   1,  "IB",   "VDD",  "IB"),
    ("xmpc",   8,   2,   1,  "PBF",  "VDD",  "NCP"),
    ("xmpn1",  8,   2,   1,  "PBF",  "VDD",  "VCN1"),
    ("xmpn2",  8,   2,   1,  "PBF",  "VCN1", "VCN2"),
    ("xmpn3",  8,   2,   1,  "PBF",  "VCN2", "VCN3"),
    ("xmpn4",  8,   2,   1,  "PBF",  "VCN3", "VCN"),
    ("xmtail", 224, 2,   28, "PBF",  "VDD",  "TAIL"),
    ("xmpcd",  1,   5,   1,  "VCP",  "VDD",  "VCP"),
    ("xm7",    16,  4,   1,  "MIRR", "VDD",  "PCA"),
    ("xm9",    20,  0.5, 2,  "VCP",  "PCA",  "OUT"),
    ("xm10",   20,  0.5, 2,  "VCP",  "PCB",  "MIRR"),
    ("xm8",    16,  4,   1,  "MIRR", "VDD",  "PCB"),
    ("xsinvp", 2,   0.4, 1,  "RST",  "VDD",  "SRSTB"),
    ("xmbyq",  2,   0.4, 1,  "PON",  "VDD",  "PONB"),
    ("xmbyp",  2,   0.4, 1,  "PONB", "IB",   "PBF"),
])
rail_vdd = y - 1.7
y = channel_top(channel_c) + 3.5

# ============================================================================
# Input pair in its own well on TAIL
# ============================================================================
# ABBA groups of 30 fingers on one source rail, the fold clamps at the ends.
channel_d = row(y, "p", "TAIL", [
    ("xm11", 20,  0.5, 1,  "VSS",     "FOLDA", "VSS"),
    ("xm1",  600, 0.5, 30, "IN",      "TAIL",  "FOLDA"),
    ("xm2",  600, 0.5, 30, "VREF_IN", "TAIL",  "FOLDB"),
    ("xm2",  600, 0.5, 30, "VREF_IN", "TAIL",  "FOLDB"),
    ("xm1",  600, 0.5, 30, "IN",      "TAIL",  "FOLDA"),
    ("xm12", 20,  0.5, 1,  "VSS",     "FOLDB", "VSS"),
], top_tap="TAIL")

# ============================================================================
# Capacitors
# ============================================================================
# Each plate leaves on a tab: the Metal5 bottom plate by a Via4, the TopMetal1
# top plate by a via stack beside the cap, both down to the channel below.
for net in ("PBF", "VDD", "IN", "OUT", "SCAS", "VSS"):
    if net not in channel_d["nets"]:
        channel_d["nets"].append(net)
cap_y = channel_top(channel_d) + 7.0
cap_x = X0
for side, top_net, bottom_net in ((58.0, "PBF", "VDD"), (25.8, "IN", "OUT"), (20.0, "SCAS", "VSS")):
    pcell("cmim", cap_x, cap_y, {"w": f"{side:g}u", "l": f"{side:g}u"})
    bottom_x = cap_x + 1.5
    rect("Metal5", bottom_x - 0.5, cap_y - 3.0, bottom_x + 0.5, cap_y - 0.6)
    via("Via4", bottom_x, cap_y - 2.6)
    channel_d["down"].append((bottom_x, cap_y - 2.6, bottom_net))
    top_x = cap_x + side - 2.0
    rect("TopMetal1", top_x - 1.0, cap_y - 5.05, top_x + 1.0, cap_y + 1.3)
    pcell("via_stack", top_x, cap_y - 4.2, {"b_layer": "Metal4", "t_layer": "TopMetal1",
                                           "vn_columns": 1, "vn_rows": 1, "vt1_columns": 1, "vt1_rows": 1})
    channel_d["down"].append((top_x, cap_y - 4.2, top_net))
    cap_x += side + 6.0

# ============================================================================
# Channels
# ============================================================================
for channel in channels:
    reach = {}
    for x, y_from, net in channel["stubs"]:
        y_track = track_y(channel, net)
        rect("Metal2", x - STUB, y_from, x + STUB, y_track)
        via("Via1", x, y_from)
        via("Via2", x, y_track)
        reach.setdefault(net, []).append(x)
    for x, y_from, net in channel["down"]:
        y_track = track_y(channel, net)
        rect("Metal4", x - PAD, y_track - PAD, x + PAD, y_from + PAD)
        via("Via3", x, y_track)
        reach.setdefault(net, []).append(x)
    for net in channel["nets"]:
        places.setdefault(net, []).append(("track", track_y(channel, net), reach[net]))

for net, y_rail in rails:
    places.setdefault(net, []).append(("rail", y_rail, []))

# ============================================================================
# Risers
# ============================================================================
column = 0
riser_x = {}
for net, spots in places.items():
    if len(spots) > 1:
        riser_x[net] = LEFT + 0.6 + RISER * column
        column += 1
        rect("Metal4", riser_x[net] - PAD, min(spot[1] for spot in spots) - PAD,
             riser_x[net] + PAD, max(spot[1] for spot in spots) + PAD)
for net, spots in places.items():
    for kind, y_spot, xs in spots:
        if net in riser_x:
            xs = xs + [riser_x[net]]
            if kind == "rail":
                stack(riser_x[net], y_spot, ("Via1", "Via2", "Via3"))
            else:
                via("Via3", riser_x[net], y_spot)
        if kind == "track":
            rect("Metal3", min(xs) - PAD, y_spot - PAD, max(xs) + PAD, y_spot + PAD)
assert column <= RISERS, "more risers than reserved columns"

# ============================================================================
# Port labels
# ============================================================================
for port, channel in (("IN", channel_d), ("VREF_IN", channel_d), ("OUT", channel_a), ("SINK_IN", channel_b),
                      ("ISINK_TAC", channel_b), ("RST", channel_b), ("PON", channel_b), ("SCAS", channel_b), ("IB", resistors),
                      ("SREF", channels[2])):
    x_label = next(x for x, _, net in channel["stubs"] + channel["down"] if net == port)
    label("Metal3", port, x_label, track_y(channel, port))
label("Metal1", "VDD", X0, rail_vdd)
label("Metal1", "VSS", X0, rail_vss)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print(f"csp_core: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um written to {OUT}")
