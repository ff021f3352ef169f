# ==============================================================================
# comparator.py
# Column comparator layout in a fixed-pitch strip
# ==============================================================================

import sys
from collections import defaultdict

import klayout.db as db

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

UNIT  = 5.5       # MIM unit side
EDGE  = 0.42      # capm to the strip edge, half of capm.2a
GAP   = 1.48      # capm gap between different bottom plates
TAB   = 0.45      # bottom-plate tab that carries a via2
CLEAR = 1.34      # capm to unrelated met3
ROW   = UNIT + GAP

COL_X = [EDGE, EDGE + UNIT + CLEAR + TAB, EDGE + 2 * UNIT + CLEAR + TAB + GAP]
PITCH = COL_X[2] + UNIT + EDGE      # 20.61 um

LAYERS = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44),
    "poly":  (66, 20), "licon": (66, 44), "li":    (67, 20),
    "mcon":  (67, 44), "met1":  (68, 20), "via1":  (68, 44),
    "met2":  (69, 20), "via2":  (69, 44), "met3":  (70, 20),
    "via3":  (70, 44), "met4":  (71, 20), "capm":  (89, 44),
    "nsdm":  (93, 44), "psdm":  (94, 20), "npc":   (95, 20),
    "lvtn":  (125, 44),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("comparator")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


# ------------------------------------------------------------------------------
# Primitives
# ------------------------------------------------------------------------------

def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(net, layer, x1, y1, x2, y2):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 16)).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(layout.layer(number, 5)).insert(
        db.DText(net, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


def via_array(layer, x1, y1, x2, y2, size, space):
    pitch = size + space
    nx = max(1, int((x2 - x1 + space) / pitch + 1e-6))
    ny = max(1, int((y2 - y1 + space) / pitch + 1e-6))
    x0 = (x1 + x2 - nx * pitch + space) / 2
    y0 = (y1 + y2 - ny * pitch + space) / 2
    for i in range(nx):
        for j in range(ny):
            box(layer, x0 + i * pitch, y0 + j * pitch,
                x0 + i * pitch + size, y0 + j * pitch + size)


# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

TRACK = 0.26      # met1 track width
WIRE2 = 0.30      # met2 wire width

tracks = defaultdict(list)


def via12(x, y):
    square("via1", x, y, 0.15)
    box("met1", x - 0.16, y - TRACK / 2, x + 0.16, y + TRACK / 2)
    box("met2", x - WIRE2 / 2, y - 0.16, x + WIRE2 / 2, y + 0.16)


def via23(x, y):
    square("via2", x, y, 0.20)
    box("met2", x - WIRE2 / 2, y - 0.185, x + WIRE2 / 2, y + 0.185)
    box("met3", x - 0.165, y - 0.185, x + 0.165, y + 0.185)


def via34(x, y):
    square("via3", x, y, 0.20)
    box("met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    box("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def pin(net, x, y):
    """Li stub end with its mcon on a met1 track."""
    square("mcon", x, y, 0.17)
    box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    tracks[(y, net)].append(x)


def riser(net, x, y1, y2):
    """Met2 between two met1 tracks of one net."""
    box("met2", x - WIRE2 / 2, min(y1, y2) - 0.16, x + WIRE2 / 2, max(y1, y2) + 0.16)
    for y in (y1, y2):
        via12(x, y)
        tracks[(y, net)].append(x)


def drop(net, x, y_track, y_rail):
    """Met2 from a met1 track onto a met3 rail."""
    box("met2", x - WIRE2 / 2, min(y_track, y_rail) - 0.185,
        x + WIRE2 / 2, max(y_track, y_rail) + 0.185)
    via12(x, y_track)
    via23(x, y_rail)
    tracks[(y_track, net)].append(x)


def draw_tracks():
    for (y, net), xs in tracks.items():
        box("met1", min(xs) - 0.16, y - TRACK / 2, max(xs) + 0.16, y + TRACK / 2)


def rail(net, y, width=0.6):
    box("met3", 0, y - width / 2, PITCH, y + width / 2)
    label(net, "met3", 0, y - width / 2, 0.6, y + width / 2)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

SD_IN  = 0.30     # contacted diffusion between gates
SD_END = 0.29     # contacted diffusion at a row end
SD_GAP = 0.25     # uncontacted diffusion in a series stack


def contacts(x, y1, y2, margin=0.06):
    """Licon column on diffusion with its li strip."""
    count = max(1, int((y2 - y1 - 2 * margin + 0.17) / 0.34 + 1e-6))
    y0 = (y1 + y2 - count * 0.34 + 0.17) / 2
    for i in range(count):
        box("licon", x - 0.085, y0 + i * 0.34, x + 0.085, y0 + i * 0.34 + 0.17)
    return y0 - 0.08


def mos(x, y, w, spec, up, down, lvt=False):
    """One diffusion strip: spec alternates drain/source nets and (L, gate net).

    Every drain or source leaves upward on li to its track in `up`, every
    gate downward through a poly pad to its track in `down`. A None net is
    an uncontacted node inside a series stack, and a number one of that
    length. A gate given as (L, net, side) is tied under the diffusion to its
    neighbour on that side (-1 or +1), and one given as (L, net, "lvt") is a
    low-threshold gate in a strip that lvt leaves regular.
    """
    cursor, ties, sources = x, [], {}
    for i, item in enumerate(spec):
        if isinstance(item, tuple):
            length, net = item[:2]
            xc = cursor + length / 2
            pad = max(length, 0.27)
            box("poly", cursor, y - 0.15, cursor + length, y + w + 0.13)
            box("poly", xc - pad / 2, y - 0.49, xc + pad / 2, y - 0.15)
            box("licon", xc - 0.085, y - 0.41, xc + 0.085, y - 0.24)
            if "lvt" in item[2:]:
                box("lvtn", cursor - 0.18, y - 0.18, cursor + length + 0.18, y + w + 0.18)
            sides = [extra for extra in item[2:] if isinstance(extra, int)]
            if sides:
                ties.append((i + sides[0], xc))
            else:
                box("li", xc - 0.085, down[net], xc + 0.085, y - 0.15)
                pin(net, xc, down[net])
            cursor += length
        elif isinstance(item, float):
            cursor += item
        else:
            end = i in (0, len(spec) - 1)
            size = SD_END if end else SD_IN if item else SD_GAP
            if item:
                xc = cursor + size - 0.145 if i == 0 else cursor + 0.145 if end else cursor + size / 2
                bottom = contacts(xc, y, y + w)
                box("li", xc - 0.085, bottom, xc + 0.085, up[item])
                pin(item, xc, up[item])
                sources[i] = xc
            cursor += size

    # tied gates
    for i, xg in ties:
        box("li", sources[i] - 0.085, y - 0.41, sources[i] + 0.085, y + 0.1)
        box("li", min(sources[i], xg - 0.165), y - 0.41, max(sources[i], xg + 0.165), y - 0.15)
    box("diff", x, y, cursor, y + w)
    if lvt:
        box("lvtn", x - 0.18, y - 0.18, cursor + 0.18, y + w + 0.18)
    return cursor


def tap(x, y, w, h, net, up, implant):
    box("tap", x, y, x + w, y + h)
    box(implant, x - 0.125, y - 0.125, x + w + 0.125, y + h + 0.125)
    xc = x + w / 2
    bottom = contacts(xc, y, y + h, margin=0.12)
    box("li", xc - 0.085, bottom, xc + 0.085, up[net])
    pin(net, xc, up[net])


def implant_band(layer, x1, x2, y, w):
    box(layer, x1 - 0.125, y - 0.125, x2 + 0.125, y + w + 0.125)
    box("npc", x1 - 0.1, y - 0.51, x2 + 0.1, y - 0.13)


def channel(y, nets):
    """Met1 tracks on a 0.40 um pitch from y upward."""
    return {net: round(y + 0.4 * i, 3) for i, net in enumerate(nets)}


# ------------------------------------------------------------------------------
# MIM units
# ------------------------------------------------------------------------------

def mim(x, y, w=UNIT, h=UNIT):
    """Capm over met3 with via3 to the met4 top plate."""
    box("capm", x, y, x + w, y + h)
    box("met3", x - 0.14, y - 0.14, x + w + 0.14, y + h + 0.14)
    via_array("via3", x + 0.14, y + 0.14, x + w - 0.14, y + h - 0.14, 0.2, 0.2)
    box("met4", x, y, x + w, y + h)


# ------------------------------------------------------------------------------
# Bias sampling
# ------------------------------------------------------------------------------

RAIL_VBN, RAIL_VBC, RAIL_BS = 0.6, 1.5, 2.4
Y_SWITCH = 3.6
Y_ISLAND = 6.9                                  # held-node via3 landing
Y_HOLD   = Y_ISLAND + 0.5 + CLEAR                # hold capm bottom
X_VBN_H, X_VBC_H = 2.5, PITCH - 2.5

rail("vbn", RAIL_VBN)
rail("vbc", RAIL_VBC)
rail("bs",  RAIL_BS)

below = channel(2.8, ["bs"])
above = channel(4.4, ["vbn", "vbc", "vss", "vbn_h", "vbc_h"])
end = mos(1.6, Y_SWITCH, 0.42, ["vbn", (0.5, "bs"), "vbn_h"], above, below)
implant_band("nsdm", 1.6, end, Y_SWITCH, 0.42)
end = mos(17.2, Y_SWITCH, 0.42, ["vbc_h", (0.5, "bs"), "vbc"], above, below)
implant_band("nsdm", 17.2, end, Y_SWITCH, 0.42)
tap(10.0, Y_SWITCH, 0.3, 0.42, "vss", above, "psdm")

drop("vbn", 1.0,  above["vbn"], RAIL_VBN)
drop("vbc", 19.0, above["vbc"], RAIL_VBC)
drop("bs",  4.0,  below["bs"],  RAIL_BS)
drop("vss", 10.15, above["vss"], Y_HOLD + 0.5)

for x, net in ((X_VBN_H, "vbn_h"), (X_VBC_H, "vbc_h")):
    via12(x, above[net])
    tracks[(above[net], net)].append(x)
    box("met3", x - 0.3, Y_ISLAND - 0.5, x + 0.3, Y_ISLAND + 0.5)
    via23(x, Y_ISLAND - 0.25)
    via34(x, Y_ISLAND + 0.25)
    box("met4", x - 0.3, Y_ISLAND, x + 0.3, Y_HOLD)

mim(COL_X[0], Y_HOLD)
mim(COL_X[2], Y_HOLD)


# ------------------------------------------------------------------------------
# Input capacitor array
# ------------------------------------------------------------------------------

# Rows bottom to top are dummy, C_C1, C_R, C_C2, dummy, between dummy columns.
# Every dummy and both hold capacitors share one vss plate.
ROW_Y  = [Y_HOLD + UNIT + 0.84 + ROW * i for i in range(5)]
X_C    = COL_X[1]
Y_BAND = ROW_Y[4] + UNIT + 0.7                  # top of the vss band
X_COL, X_RAMP = 5.5, X_C + 1.0

for row, y in enumerate(ROW_Y):
    for column, x in enumerate(COL_X):
        mim(x, y)

plate = db.Region(db.Box(0, int((Y_HOLD - 0.14) * 1000), int(PITCH * 1000), int(Y_BAND * 1000)))
plate -= db.Region(db.DBox(COL_X[0] + UNIT + 0.14, ROW_Y[1] - CLEAR,
                           COL_X[2] - 0.14, ROW_Y[3] + UNIT + CLEAR).to_itype(0.001))
top.shapes(index["met3"]).insert(plate)

# dummy top plates, tied to the band
box("met4", COL_X[0], ROW_Y[0], COL_X[0] + UNIT, Y_BAND - 0.2)
box("met4", COL_X[0], ROW_Y[0], COL_X[2] + UNIT, ROW_Y[0] + UNIT)
box("met4", X_C, ROW_Y[4], COL_X[2] + UNIT, Y_BAND - 0.2)
box("met4", COL_X[2], ROW_Y[0], COL_X[2] + UNIT, Y_BAND - 0.2)
for x1, x2 in ((COL_X[0], COL_X[0] + UNIT), (X_C, COL_X[2] + UNIT)):
    via_array("via3", x1 + 0.2, Y_BAND - 0.5, x2 - 0.2, Y_BAND - 0.3, 0.2, 0.2)

# col and ramp plates with their via2 tabs
for y, net, x in ((ROW_Y[1], "col", X_COL), (ROW_Y[2], "ramp", X_RAMP), (ROW_Y[3], "col", X_COL)):
    box("met3", X_C - TAB, y + 2.5, X_C, y + 3.0)
    via23(X_C - 0.28, y + 2.75)
    box("met2", x, y + 2.6, X_C - 0.36, y + 2.9)
box("met2", X_COL - WIRE2 / 2, 0, X_COL + WIRE2 / 2, ROW_Y[3] + 2.9)
box("met2", X_RAMP - WIRE2 / 2, 0, X_RAMP + WIRE2 / 2, ROW_Y[2] + 2.9)
label("col",  "met2", X_COL - WIRE2 / 2, 0, X_COL + WIRE2 / 2, 0.4)
label("ramp", "met2", X_RAMP - WIRE2 / 2, 0, X_RAMP + WIRE2 / 2, 0.4)

# vin top plate, leaving through the left gap
X_VIN = round((COL_X[0] + UNIT + X_C) / 2, 2)
X_LAND = 5.9                                    # vin via3 landing, in channel C1
Y_VIN = Y_BAND + 6.2
box("met4", X_C, ROW_Y[1], X_C + UNIT, ROW_Y[3] + UNIT)
box("met4", X_VIN - 0.45, ROW_Y[3] + 2.0, X_C, ROW_Y[3] + UNIT)
box("met4", X_VIN - 0.45, ROW_Y[3] + 2.0, X_VIN + 0.45, Y_BAND + 1.1)
box("met4", X_LAND - 0.45, Y_BAND + 0.2, X_VIN + 0.45, Y_BAND + 1.1)
box("met4", X_LAND - 0.45, Y_BAND + 0.2, X_LAND + 0.45, Y_VIN + 0.5)

# Carry the vss plate up under the vin riser, so that az, az_n and the
# first-stage tracks below it couple to vss instead of the input.
box("met3", 3.0, Y_BAND - 0.2, 7.9, Y_VIN - 0.9)
via23(6.75, Y_VIN - 1.2)
box("met2", 6.6, Y_VIN - 1.2, 6.9, Y_VIN + 0.9)

# long met2 of the held nodes, under the dummy columns
Y_UNDER = Y_BAND - 2.2
box("met2", X_VBN_H - WIRE2 / 2, above["vbn_h"], X_VBN_H + WIRE2 / 2, Y_UNDER + 0.16)
box("met2", X_VBC_H - WIRE2 / 2, above["vbc_h"], X_VBC_H + WIRE2 / 2, Y_BAND + 1.0)

# vss shield between the col wire and the vbn_h riser, tied to the plate in
# the gaps between MIM rows; without it vbn_h followed the column by 0.59 fF
X_SHIELD = 4.0
box("met2", X_SHIELD - WIRE2 / 2, above["vbc_h"] + 0.5, X_SHIELD + WIRE2 / 2, ROW_Y[3] + UNIT)
for y in ROW_Y[:4]:
    via23(X_SHIELD, y + UNIT + GAP / 2)


# ------------------------------------------------------------------------------
# First stage and clamps
# ------------------------------------------------------------------------------

Y_N1, Y_P1, Y_P2, Y_N2 = Y_BAND + 2.4, Y_BAND + 8.1, Y_BAND + 13.8, Y_BAND + 20.3
RAIL_VDD, RAIL_AZ, RAIL_VSS = Y_P1 + 1.0, Y_P2 + 1.0, Y_BAND + 24.4
HEIGHT = RAIL_VSS + 0.6

ch_a = channel(Y_BAND + 0.4,  ["az", "vss", "az_n", "vbn_h"])
ch_a["clamp_ref"] = ch_a["vbn_h"]
ch_1 = channel(Y_BAND + 4.85, ["az_n", "x", "vdd", "vss", "vin", "clamp_ref", "clamp_gate"])
ch_2 = channel(Y_BAND + 10.55, ["vdd", "clamp_ref", "x", "clamp_gate", "az", "y", "y_n"])
# Run vss between the outputs and the held biases, and cross vbc_h over the
# outputs in met3 above a vss plate, to keep the decision swing off the held nodes.
ch_3 = channel(Y_BAND + 16.25, ["vdd", "az_n", "out", "x", "y", "y_n", "vss", "vbc_h", "vbn_h"])
ch_4 = channel(Y_BAND + 21.75, ["vss", "sink", "x", "y", "y_n", "out"])

rail("vdd", RAIL_VDD)
rail("az",  RAIL_AZ)
rail("vss", RAIL_VSS)

# N1: clamp_dn, dummy drive, auto-zero switch and its dummy, reference sinks
tap(0.5, Y_N1, 0.3, 1.0, "vss", ch_1, "psdm")
end = mos(1.2, Y_N1, 2.0, ["vdd", (0.5, "clamp_ref"), "x", (0.5, "clamp_ref"), "vdd"], ch_1, ch_a, lvt=True)
mos(3.48, Y_N1, 0.42, ["az_n", (0.15, "az"), "vss"], ch_1, ch_a)
mos(4.61, Y_N1, 0.84, ["x", (0.5, "az"), "vin"], ch_1, ch_a)
mos(6.09, Y_N1, 0.42, ["vin", (0.5, "az_n"), None], ch_1, ch_a)
bottom = contacts(7.025, Y_N1, Y_N1 + 0.42)
box("li", 6.94, bottom, 7.11, Y_N1 + 1.47)
box("li", 6.15, Y_N1 + 1.3, 7.11, Y_N1 + 1.47)
end = mos(7.6, Y_N1, 1.0, ["clamp_gate", (2, "vbn_h"), None, (2, "vbn_h"), None,
                           (2, "vbn_h"), None, (2, "vbn_h"), "vss"], ch_1, ch_a)
implant_band("nsdm", 1.2, end, Y_N1, 2.0)
tap(17.4, Y_N1, 0.3, 1.0, "vss", ch_1, "psdm")

# P1: input pair of fingers with their cascode between shorted dummies,
# reference diode, shift diode. The cascode's gates sit on the shared drain
# x, so the drain's strap runs between quiet gates, and the input drains are
# the uncontacted diffusion between the pairs of gates, 0.5 um for the lvt
# edge.
box("nwell", 0, Y_P1 - 1.2, PITCH, Y_P2 + 2.5)
tap(0.4, Y_P1, 0.3, 2.0, "vdd", ch_2, "nsdm")
mos(1.25, Y_P1, 2.0, ["vdd", (1, "vdd", -1), "vdd", (1, "vin"), 0.5, (0.5, "clamp_gate", "lvt"),
                      "x", (0.5, "clamp_gate", "lvt"), 0.5, (1, "vin"), "vdd", (1, "vdd", +1),
                      "vdd"], ch_2, ch_1)
mos(9.0, Y_P1, 2.0, ["clamp_ref", (2, "clamp_ref"), "vdd", (2, "clamp_ref"), "clamp_ref"], ch_2, ch_1)
end = mos(14.2, Y_P1, 2.0, ["clamp_gate", (0.5, "clamp_gate"), "clamp_ref", (0.5, "clamp_gate"),
                            "clamp_gate", (0.5, "clamp_gate"), "clamp_ref", (0.5, "clamp_gate"),
                            "clamp_gate"], ch_2, ch_1, lvt=True)
implant_band("psdm", 1.25, end, Y_P1, 2.0)
tap(18.2, Y_P1, 0.3, 2.0, "vdd", ch_2, "nsdm")

# P2: upper clamp, trip device, dummy drive and inverter pull-ups
tap(0.4, Y_P2, 0.3, 2.0, "vdd", ch_3, "nsdm")
mos(1.4, Y_P2, 2.0, ["x", (0.5, "clamp_gate"), "vss", (0.5, "clamp_gate"), "x",
                     (0.5, "clamp_gate"), "vss", (0.5, "clamp_gate"), "x"], ch_3, ch_2, lvt=True)
mos(5.3, Y_P2, 2.0, ["y", (2, "x"), "vdd"], ch_3, ch_2)
mos(8.3, Y_P2, 0.42, ["az_n", (0.15, "az"), "vdd"], ch_3, ch_2)
mos(9.45, Y_P2, 0.42, ["y_n", (1, "y"), "vdd"], ch_3, ch_2)
end = mos(11.45, Y_P2, 0.84, ["out", (0.5, "y_n"), "vdd"], ch_3, ch_2)
implant_band("psdm", 1.2, end, Y_P2, 2.0)
tap(12.95, Y_P2, 0.3, 2.0, "vdd", ch_3, "nsdm")


# ------------------------------------------------------------------------------
# Load, output stage and restoring inverters
# ------------------------------------------------------------------------------

# The keeper and the tail sink share one tail diffusion, so both vbn_h gates
# stay on the load side, away from y and the inverters. Tail and the keeper's
# vdd run on the free right-hand ends of the sink and x tracks. The row has no
# tap of its own because the top-edge tie is within reach.
casc, sink = (0.5, "vbc_h"), (2, "vbn_h")
above_n2 = dict(ch_4, tail=ch_4["sink"], vdd=ch_4["x"])
mos(0.5, Y_N2, 1.0, ["x", casc, "sink", sink, "vss", sink, "sink", casc, "x",
                     casc, "sink", sink, "vss", sink, "sink", casc, "x"], ch_4, ch_3)
mos(13.45, Y_N2, 1.0, ["vdd", (0.5, "vbn_h"), "tail", (2, "vbn_h"), "vss"], above_n2, ch_3)
mos(17.1, Y_N2, 1.0, ["y", (0.5, "vbc_h"), "tail"], above_n2, ch_3)
end = mos(18.45, Y_N2, 0.42, ["y_n", (0.65, "y"), "vss", (0.5, "y_n"), "out"], ch_4, ch_3)
implant_band("nsdm", 0.5, end, Y_N2, 1.0)

# vin landing
box("met3", X_LAND - 0.3, Y_VIN - 0.5, X_LAND + 0.3, Y_VIN + 0.5)
via34(X_LAND, Y_VIN + 0.25)
via23(X_LAND, Y_VIN - 0.25)
box("met2", X_LAND - WIRE2 / 2, Y_VIN - 0.25, X_LAND + WIRE2 / 2, ch_1["vin"])
via12(X_LAND, ch_1["vin"])
tracks[(ch_1["vin"], "vin")].append(X_LAND)


# ------------------------------------------------------------------------------
# Vertical wiring
# ------------------------------------------------------------------------------

# Held nodes cross the az rail in met1 under a supply patch and the output
# tracks in met3 over a vss patch, to keep az and the decision off them.
X_VBN_RISE, X_CLAMP_REF = 16.85, 1.25
Y_JUMP_LOW, Y_JUMP_HIGH = RAIL_AZ - 1.4, RAIL_AZ + 1.0
Y_HOP_LOW, Y_HOP_HIGH = ch_3["vdd"] + 0.25, ch_3["vss"] + 0.1

via12(X_VBN_H, Y_UNDER)
box("met1", X_VBN_H - 0.16, Y_UNDER - TRACK / 2, X_VBN_RISE + 0.16, Y_UNDER + TRACK / 2)
via12(X_VBN_RISE, Y_UNDER)
via12(X_VBN_RISE, ch_a["vbn_h"])
tracks[(ch_a["vbn_h"], "vbn_h")].append(X_VBN_RISE)

for x, net, y_from in ((X_VBN_RISE, "vbn_h", Y_UNDER), (X_VBC_H, "vbc_h", Y_BAND + 1.0)):
    box("met2", x - WIRE2 / 2, y_from - 0.16, x + WIRE2 / 2, Y_JUMP_LOW + 0.16)
    via12(x, Y_JUMP_LOW)
    box("met1", x - 0.13, Y_JUMP_LOW, x + 0.13, Y_JUMP_HIGH)
    via12(x, Y_JUMP_HIGH)
    box("met2", x - WIRE2 / 2, Y_JUMP_HIGH - 0.16, x + WIRE2 / 2, Y_HOP_LOW + 0.185)
    via23(x, Y_HOP_LOW)
    box("met3", x - 0.165, Y_HOP_LOW, x + 0.165, Y_HOP_HIGH)
    via23(x, Y_HOP_HIGH)
    box("met2", x - WIRE2 / 2, Y_HOP_HIGH - 0.185, x + WIRE2 / 2, ch_3[net] + 0.16)
    via12(x, ch_3[net])
    tracks[(ch_3[net], net)].append(x)
riser("clamp_ref", X_CLAMP_REF, ch_a["clamp_ref"], ch_1["clamp_ref"])

box("met2", 16.5, Y_JUMP_LOW + 0.3, 18.7, Y_JUMP_HIGH - 0.3)
box("met2", 0.65, ch_a["az_n"], 0.95, ch_1["vdd"])

tracks[(ch_3["vss"], "vss")].append(X_VBC_H)
box("met2", X_VBC_H + 0.29, ch_3["vdd"] - 0.16, X_VBC_H + 0.59, ch_4["vss"] + 0.16)
via12(X_VBC_H + 0.44, ch_4["vss"])
tracks[(ch_4["vss"], "vss")].append(X_VBC_H + 0.44)
box("met2", 16.5, Y_HOP_LOW + 0.325, X_VBC_H + 0.59, Y_HOP_HIGH - 0.325)
via12(X_VBC_H + 0.44, ch_3["vss"])
tracks[(ch_3["vss"], "vss")].append(X_VBC_H + 0.44)

riser("az_n", 3.2, ch_a["az_n"], ch_1["az_n"])
riser("az_n", 7.4, ch_a["az_n"], ch_3["az_n"])
riser("x", 2.0, ch_1["x"], ch_2["x"])
riser("x", 4.9, ch_2["x"], ch_3["x"])
riser("x", 4.9, ch_3["x"], ch_4["x"])
riser("clamp_ref", 9.0, ch_1["clamp_ref"], ch_2["clamp_ref"])
riser("clamp_gate", 12.2, ch_1["clamp_gate"], ch_2["clamp_gate"])
riser("y", 10.0, ch_2["y"], ch_3["y"])
riser("y", 19.5, ch_3["y"], ch_4["y"])
riser("y_n", 11.4, ch_2["y_n"], ch_3["y_n"])
riser("y_n", 20.05, ch_3["y_n"], ch_4["y_n"])
riser("vss", 3.0, ch_3["vss"], ch_4["vss"])
box("met2", 3.0 - WIRE2 / 2, ch_3["vdd"] - 0.16, 3.0 + WIRE2 / 2, ch_3["vss"])
riser("vdd", 0.8, ch_1["vdd"], ch_2["vdd"])
riser("vdd", 0.8, ch_2["vdd"], ch_3["vdd"])
riser("vdd", 13.6, ch_3["vdd"], above_n2["vdd"])
riser("out", 18.99, ch_3["out"], ch_4["out"])

drop("vdd", 0.8,  ch_2["vdd"], RAIL_VDD)
drop("az",  0.25, ch_a["az"],  RAIL_AZ)
box("li", 0.565, ch_a["vss"], 0.735, Y_N1 + 0.2)
pin("vss", 0.65, ch_a["vss"])
tracks[(ch_a["vss"], "vss")].append(2.9)
riser("vss", 2.6, ch_a["vss"], ch_1["vss"])
box("met1", 7.75, ch_a["az_n"] - 0.05, 8.45, ch_1["vss"])
box("met1", 0.3, Y_BAND - 0.73, 8.0, Y_BAND - 0.47)
drop("vss", 1.8, Y_BAND - 0.6, Y_BAND - 0.2)
drop("az",  8.3,  ch_2["az"],  RAIL_AZ)
drop("vss", 17.3, ch_1["vss"], Y_BAND - 0.2)
riser("vss", 17.3, ch_1["vss"], ch_3["vss"])
drop("vss", 16.2, ch_4["vss"], RAIL_VSS)

via12(12.3, ch_4["out"])
tracks[(ch_4["out"], "out")].append(12.3)
box("met2", 12.3 - WIRE2 / 2, ch_4["out"] - 0.16, 12.3 + WIRE2 / 2, HEIGHT)
label("out", "met2", 12.3 - WIRE2 / 2, HEIGHT - 0.4, 12.3 + WIRE2 / 2, HEIGHT)

# substrate tie along the top edge, within latch-up reach of the load
Y_TIE = RAIL_VSS - 0.35
box("tap", 0.3, Y_TIE, PITCH - 0.3, Y_TIE + 0.41)
box("psdm", 0, Y_TIE - 0.125, PITCH, Y_TIE + 0.535)
via_array("licon", 0.4, Y_TIE + 0.12, PITCH - 0.4, Y_TIE + 0.29, 0.17, 0.17)
box("li", 0.3, Y_TIE + 0.04, PITCH - 0.3, Y_TIE + 0.37)
via_array("mcon", 0.4, Y_TIE + 0.12, PITCH - 0.4, Y_TIE + 0.29, 0.17, 0.19)
box("met1", 0.3, Y_TIE + 0.075, PITCH - 0.3, Y_TIE + 0.335)
via12(16.2, Y_TIE + 0.205)

draw_tracks()


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

path = sys.argv[1] if len(sys.argv) > 1 else "build/layout/comparator.gds"
layout.write(path)
print(f"comparator: {PITCH:.3f} x {HEIGHT:.3f} um")
