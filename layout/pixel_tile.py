import sys

import gdstk

from pixel_array import (ANODE_STACK_Y, C_STACK, COLUMN_LINES, G_PAD, HEIGHT, HVI, MET1, MET2,
                         PITCH, ROW_LINES, ROW_WIDTH, ROWS, label, pixel_array, rect, write)

COLUMNS = ("LEFT", "MIDDLE", "RIGHT")


def pixel_tile(probed_row=0):
    array = pixel_array(probed_row)
    top = gdstk.Cell("pixel_tile")
    for index in range(len(COLUMNS)):
        top.add(gdstk.Reference(array, (index * PITCH, 0)))

    # PORTS
    # The row lines abut at the seams, and so do the end dummies' row lines, which join VSS.
    for index, column in enumerate(COLUMNS):
        left = index * PITCH
        for name, (x0, x1) in COLUMN_LINES.items():
            if name != "VSS":
                label(top, MET1, f"{name}_{column}", left + (x0 + x1) / 2, 0.5)
        for row in range(ROWS):
            label(top, MET2, f"ANODE{row}_{column}", left + 7.0, (row + 1) * HEIGHT + ANODE_STACK_Y)
    label(top, MET1, "VSS", sum(COLUMN_LINES["VSS"]) / 2, 0.5)
    for row in range(ROWS):
        base = (row + 1) * HEIGHT
        for name, bottom in ROW_LINES.items():
            label(top, MET2, f"{name}{row}", PITCH + 7.0, base + bottom + ROW_WIDTH / 2)

    # PROBES
    base = (probed_row + 1) * HEIGHT
    for index, column in enumerate(COLUMNS):
        left = index * PITCH
        label(top, MET2, f"G{probed_row}_{column}", left + 12.8, base + G_PAD[1], pin=False)
        label(top, MET2, f"C{probed_row}_{column}", left + C_STACK[0], base + C_STACK[1],
              pin=False)

    rect(top, HVI, 0, 0, len(COLUMNS) * PITCH, (ROWS + 2) * HEIGHT)
    return top


def main(path):
    write(pixel_tile(), path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pixel_tile.gds")
