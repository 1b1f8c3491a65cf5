import pathlib
import sys

import gdstk

# LAYERS
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
HVI = (75, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
PIN = {MET1: (68, 16), MET2: (69, 16)}
TEXT = {MET2: (69, 5), MET3: (70, 5)}

# PIXEL GRID
PITCH = 15.0
HEIGHT = 17.3
ROWS = 16

# DEVICES
WIDTH = 0.42
DRIVER_LENGTH = 15.0
SWITCH_LENGTH = 0.5
RESET_LENGTH = 1.0  # MRS, long to cut its leakage into the idle anode
STRIP_BOTTOM = 15.45
STRIP_TOP = STRIP_BOTTOM + WIDTH
STRIP_MIDDLE = (STRIP_BOTTOM + STRIP_TOP) / 2
# The driver's gate poly ends 2.14 um short of the right edge, because the next column's DATA
# runs 0.85 um past that edge and Magic counts its fringe to field poly up to 8 um away.
DRIVER_LEFT = 10.15
DRIVER_STEP = 0.72
GATE_BOTTOM = 0.9

# Row line bottoms, one 0.26 um met2 line each
ROW_LINES = {"SEL": 12.0, "PRE": 12.4, "REF": 12.8, "CMP": 13.2, "WR": 13.6, "EM": 14.0}
ROW_WIDTH = 0.26

# Column lines on met1, left and right edges
COLUMN_LINES = {
    "VSS": (0.15, 0.71),
    "DATA": (0.85, 1.15),
    "VREF": (3.07, 3.30),
    "VINT": (3.74, 3.97),
    "VPIX": (8.69, 8.92),
}

# DATA shield: VSS met2 over it, broken only where the row lines cross, and VSS met1 on
# both sides. Without the met1 guard the plate's fringe field reaches DATA past the met2.
SHIELD = (0.1, 1.6)
GUARD = (1.29, 1.55)

# MIM capacitors: capm rectangles, bottom plates sized 0.14 around them
CCP = (1.0, 0.74, 14.0, 11.34)
CST = (2.0, 13.11, 12.0, 16.51)
PLATE_MARGIN = 0.14

# Taps on the plates for their via2, which may not sit under capm
C_STACK = (2.395, 11.6)
ANODE_STACK_Y = 16.45
ANODE_TAB_X = 12.26
G_ISLAND = (13.65, 14.875)
G_PAD = (9.865, 14.875)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, half_x, half_y=None):
    half_y = half_x if half_y is None else half_y
    rect(cell, layer, x - half_x, y - half_y, x + half_x, y + half_y)


def licon(cell, x, y):
    square(cell, LICON, x, y, 0.085)


def li_to_met1(cell, x, y):
    square(cell, LI, x, y, 0.085, 0.165)
    square(cell, MCON, x, y, 0.085)
    square(cell, MET1, x, y, 0.13, 0.17)


def met1_to_met2(cell, x, y):
    square(cell, MET1, x, y, 0.13, 0.17)
    square(cell, VIA, x, y, 0.075)
    square(cell, MET2, x, y, 0.16, 0.13)


def met2_to_met3(cell, x, y):
    square(cell, MET2, x, y, 0.185, 0.14)
    square(cell, VIA2, x, y, 0.1)
    square(cell, MET3, x, y, 0.165)


def poly_contact(cell, x, y):
    licon(cell, x, y)
    square(cell, NPC, x, y, 0.185)
    square(cell, LI, x, y, 0.085, 0.165)


def switch_strip(cell, left, terminals, rows, gate_length=SWITCH_LENGTH):
    """Draw a horizontal strip of switches that share their diffusions.

    terminals names each diffusion from left to right, rows the row line of each gate
    between them. Returns the centre x of every diffusion contact, by name.
    """
    contacts = {}
    x = left
    for index, name in enumerate(terminals):
        end = index in (0, len(terminals) - 1)
        length = 0.30 if end else 0.29
        centre = x + 0.155 if index == 0 else x + 0.145
        contacts[name] = centre
        licon(cell, centre, STRIP_MIDDLE)
        square(cell, LI, centre, STRIP_MIDDLE, 0.085, 0.165)
        x += length
        if index < len(rows):
            gate_centre = x + gate_length / 2
            pad_y = ROW_LINES[rows[index]] + ROW_WIDTH / 2
            rect(cell, POLY, x, pad_y - 0.165, x + gate_length, STRIP_TOP + 0.13)
            poly_contact(cell, gate_centre, pad_y)
            square(cell, MCON, gate_centre, pad_y, 0.085)
            met1_to_met2(cell, gate_centre, pad_y)
            x += gate_length
    rect(cell, DIFF, left, STRIP_BOTTOM, x, STRIP_TOP)
    return contacts


def driver(cell):
    """Four 15 um segments side by side, D and ANODE contacted at the top.

    The segments join in pairs through bridges of diffusion beyond the gate, so DRV1 to
    DRV3 need no contacts.
    """
    lefts = [DRIVER_LEFT + index * DRIVER_STEP for index in range(4)]
    gate_top = GATE_BOTTOM + DRIVER_LENGTH
    for index, left in enumerate(lefts):
        top = gate_top + (0.6 if index in (1, 2) else 0.3)
        rect(cell, DIFF, left, GATE_BOTTOM - 0.6, left + WIDTH, top)
    rect(cell, DIFF, lefts[0], GATE_BOTTOM - 0.6, lefts[1] + WIDTH, GATE_BOTTOM - 0.3)
    rect(cell, DIFF, lefts[2], GATE_BOTTOM - 0.6, lefts[3] + WIDTH, GATE_BOTTOM - 0.3)
    rect(cell, DIFF, lefts[1], gate_top + 0.3, lefts[2] + WIDTH, gate_top + 0.6)

    rect(cell, POLY, lefts[0] - 0.13, GATE_BOTTOM, lefts[3] + WIDTH + 0.13, gate_top)
    rect(cell, POLY, G_PAD[0] - 0.165, G_PAD[1] - 0.165, lefts[0] - 0.13, G_PAD[1] + 0.165)

    contact_y = gate_top + 0.145
    for left in (lefts[0], lefts[3]):
        licon(cell, left + WIDTH / 2, contact_y)
    rect(cell, NSDM, lefts[0] - 0.125, GATE_BOTTOM - 0.725, lefts[3] + WIDTH + 0.125,
         gate_top + 0.725)
    return lefts[0] + WIDTH / 2, lefts[3] + WIDTH / 2, contact_y


def pixel():
    cell = gdstk.Cell("pixel")

    # SWITCHES
    data_side = switch_strip(cell, 1.45, ["DATA", "C", "VREF"], ["WR", "REF"])
    reset_side = switch_strip(cell, 3.70, ["VINT", "ANODE"], ["SEL"], RESET_LENGTH)
    gate_side = switch_strip(cell, 7.07, ["D", "G", "VPIX", "D2"], ["CMP", "PRE", "EM"])
    rect(cell, NSDM, 1.325, STRIP_BOTTOM - 0.125, DRIVER_LEFT, STRIP_TOP + 0.125)

    # DRIVER
    d_x, anode_x, contact_y = driver(cell)

    # DIFFUSIONS TO COLUMN LINES
    rect(cell, LI, COLUMN_LINES["DATA"][0] + 0.05, STRIP_MIDDLE - 0.165,
         data_side["DATA"] + 0.085, STRIP_MIDDLE + 0.165)
    for name, x in (("DATA", 1.0), ("VREF", data_side["VREF"]), ("VINT", reset_side["VINT"]),
                    ("VPIX", gate_side["VPIX"])):
        square(cell, MCON, x, STRIP_MIDDLE, 0.085)

    # D
    track = (16.0, 16.17)
    for x in (gate_side["D"], gate_side["D2"]):
        rect(cell, LI, x - 0.085, STRIP_MIDDLE, x + 0.085, track[1])
    rect(cell, LI, gate_side["D"] - 0.085, track[0], d_x + 0.085, track[1])
    square(cell, LI, d_x, contact_y, 0.085, 0.165)

    # G
    g_x = gate_side["G"]
    rect(cell, LI, g_x - 0.085, G_PAD[1] - 0.165, g_x + 0.085, STRIP_MIDDLE)
    rect(cell, LI, g_x - 0.085, G_PAD[1] - 0.165, G_PAD[0] + 0.17, G_PAD[1] + 0.165)
    poly_contact(cell, *G_PAD)
    square(cell, MCON, *G_PAD, 0.085)
    met1_to_met2(cell, *G_PAD)
    rect(cell, MET2, G_PAD[0] - 0.16, G_PAD[1] - 0.175, G_ISLAND[0] + 0.185, G_PAD[1] + 0.175)
    met2_to_met3(cell, *G_ISLAND)
    square(cell, MET3, *G_ISLAND, 0.25)
    square(cell, VIA3, *G_ISLAND, 0.1)

    # C
    # C runs down on met1 rather than li, so that the guard beside DATA stands between them.
    c_x, c_y = C_STACK
    square(cell, MCON, c_x, STRIP_MIDDLE, 0.085)
    rect(cell, MET1, c_x - 0.115, c_y, c_x + 0.115, STRIP_MIDDLE + 0.145)
    li_to_met1(cell, c_x, c_y)
    met1_to_met2(cell, c_x, c_y)
    met2_to_met3(cell, c_x, c_y)

    # ANODE
    for x, bottom in ((reset_side["ANODE"], STRIP_MIDDLE), (anode_x, contact_y - 0.165)):
        rect(cell, LI, x - 0.085, bottom, x + 0.085, ANODE_STACK_Y + 0.165)
        li_to_met1(cell, x, ANODE_STACK_Y)
        met1_to_met2(cell, x, ANODE_STACK_Y)
    rect(cell, MET2, reset_side["ANODE"] - 0.16, ANODE_STACK_Y - 0.15, anode_x + 0.16,
         ANODE_STACK_Y + 0.15)
    met2_to_met3(cell, ANODE_TAB_X, ANODE_STACK_Y)

    # CAPACITORS
    for capm in (CCP, CST):
        rect(cell, CAPM, *capm)
        x0, y0, x1, y1 = capm
        rect(cell, MET3, x0 - PLATE_MARGIN, y0 - PLATE_MARGIN, x1 + PLATE_MARGIN, y1 + PLATE_MARGIN)
    for x, y in ((13.65, 11.0), (11.7, G_ISLAND[1])):
        square(cell, VIA3, x, y, 0.1)
    rect(cell, MET4, 13.45, 10.83, 13.85, G_ISLAND[1] + 0.175)
    rect(cell, MET4, 11.53, G_ISLAND[1] - 0.175, 13.85, G_ISLAND[1] + 0.175)

    # ROW AND COLUMN LINES
    for bottom in ROW_LINES.values():
        rect(cell, MET2, 0, bottom, PITCH, bottom + ROW_WIDTH)
    for left, right in COLUMN_LINES.values():
        rect(cell, MET1, left, 0, right, HEIGHT)

    # DATA SHIELD
    band = (min(ROW_LINES.values()) - 0.14, max(ROW_LINES.values()) + ROW_WIDTH + 0.14)
    rect(cell, MET2, SHIELD[0], 0, SHIELD[1], band[0])
    rect(cell, MET2, SHIELD[0], band[1], SHIELD[1], HEIGHT)
    vss_x = sum(COLUMN_LINES["VSS"]) / 2
    for y in (2.0, 9.0, 16.0):
        square(cell, VIA, vss_x, y, 0.075)

    # DATA GUARD
    # The li part lies over the WR gate, between the DATA and C contacts.
    guard_x = sum(GUARD) / 2
    rect(cell, MET1, GUARD[0], 0, GUARD[1], HEIGHT)
    for y in (2.0, 9.0, 16.0):
        square(cell, VIA, guard_x, y, 0.075)
    wr_x = data_side["DATA"] + 0.145 + SWITCH_LENGTH / 2
    rect(cell, LI, wr_x - 0.085, STRIP_BOTTOM - 0.2, wr_x + 0.085, 16.35)
    rect(cell, LI, guard_x - 0.085, 16.18, wr_x + 0.085, 16.35)
    square(cell, MCON, guard_x, 16.265, 0.085)

    # SUBSTRATE TAP
    tap_y = 6.0
    square(cell, TAP, vss_x, tap_y, 0.205)
    square(cell, PSDM, vss_x, tap_y, 0.33)
    licon(cell, vss_x, tap_y)
    square(cell, LI, vss_x, tap_y, 0.085, 0.165)
    square(cell, MCON, vss_x, tap_y, 0.085)
    return cell


def label(cell, layer, text, x, y, pin=True):
    if pin:
        square(cell, PIN[layer], x, y, 0.07)
        cell.add(gdstk.Label(text, (x, y), layer=PIN[layer][0], texttype=PIN[layer][1]))
    else:
        cell.add(gdstk.Label(text, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def pixel_array(probed_row=0):
    cell = pixel()
    top = gdstk.Cell("pixel_array")
    places = ROWS + 2
    for place in range(places):
        top.add(gdstk.Reference(cell, (0, place * HEIGHT)))

    # END DUMMIES
    vss_x = sum(COLUMN_LINES["VSS"]) / 2
    for place in (0, places - 1):
        base = place * HEIGHT
        for bottom in ROW_LINES.values():
            square(top, VIA, vss_x, base + bottom + ROW_WIDTH / 2, 0.075)
        rect(top, MET2, SHIELD[1] - 0.1, base + ANODE_STACK_Y - 0.15, 4.1 + RESET_LENGTH,
             base + ANODE_STACK_Y + 0.15)

    # PORTS
    for name, (left, right) in COLUMN_LINES.items():
        label(top, MET1, name, (left + right) / 2, 0.5)
    for row in range(ROWS):
        base = (row + 1) * HEIGHT
        for name, bottom in ROW_LINES.items():
            label(top, MET2, f"{name}{row}", 7.0, base + bottom + ROW_WIDTH / 2)
        label(top, MET2, f"ANODE{row}", 7.0, base + ANODE_STACK_Y)

    # PROBES
    base = (probed_row + 1) * HEIGHT
    label(top, MET2, f"G{probed_row}", 12.8, base + G_PAD[1], pin=False)
    label(top, MET2, f"C{probed_row}", C_STACK[0], base + C_STACK[1], pin=False)

    rect(top, HVI, 0, 0, PITCH, places * HEIGHT)
    return top


def write(top, path):
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(top, *top.dependencies(True))
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


def main(path):
    write(pixel_array(), path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pixel_array.gds")
