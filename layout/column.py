"""Column layout of crossvt7: 16 cells, one leg's periphery, the write driver and the sense amplifier.

Run with KLayout's Python (klayout.db): python3 layout/column.py OUT.gds
"""
import sys

import klayout.db as db

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "metal1": (8, 0),
    "metal1_pin": (8, 2), "metal1_text": (8, 25), "metal2": (10, 0), "metal2_pin": (10, 2),
    "metal2_text": (10, 25), "psd": (14, 0), "via1": (19, 0), "nwell": (31, 0),
}

layout = db.Layout()
layout.dbu = 0.001


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(
        db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def contact(cell, x, y, pad=None):
    """Contact centred at (x, y) with a Metal1 pad; pad is the pad's half size (x, y)."""
    box(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    px, py = pad or (0.08, 0.13)
    box(cell, "metal1", x - px, y - py, x + px, y + py)


def poly_contact(cell, x, y, pad=(0.15, 0.15)):
    box(cell, "gatpoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    contact(cell, x, y, pad)


def via1(cell, x, y):
    box(cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, "metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    box(cell, "metal2", x - 0.145, y - 0.105, x + 0.145, y + 0.105)


def label(cell, layer, text, x, y):
    cell.shapes(layout.layer(*LAYERS[layer + "_pin"])).insert(db.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))
    cell.shapes(layout.layer(*LAYERS[layer + "_text"])).insert(db.DText(text, db.DTrans(x, y)))


# Bit cell
# Three NMOS strips and one PMOS strip run along the bitlines, gates across them. Rows of
# contacts and gates alternate at 0.3 um: row 0 and the even rows hold contacts, the odd rows gates.
ROW = [0.3 - 0.3 * k for k in range(7)]
CELL_PITCH = 2.4

# x of the strips: left NMOS (PGL over PDL), PMOS (PUL over PUR), right NMOS R1 (PMR over PDR), R2 (PGR)
LEFT = 0.0
PMOS = 1.82
R1 = 2.95
R2 = 3.65
QB_GATE_X = 2.42
Q_GATE_X = 1.48
BL_X, VSS_LEFT_X, VDD_X, VSS_RIGHT_X, BLB_X = 0.85, 0.2, 1.97, 3.5, 4.0


def bitcell():
    cell = layout.create_cell("bitcell7t")

    # left strip: BL, PGL (0.8), q, PDL (1.2), VSS
    box(cell, "activ", LEFT + 0.4, ROW[0] + 0.15, LEFT + 1.2, ROW[2])
    box(cell, "activ", LEFT, ROW[2] + 0.15, LEFT + 1.2, ROW[4] - 0.15)
    for x in (LEFT + 0.55, LEFT + 1.05):
        contact(cell, x, ROW[0])
    for x in (LEFT + 0.15, LEFT + 0.55, LEFT + 1.05):
        contact(cell, x, ROW[2])
        contact(cell, x, ROW[4])

    # PMOS strip: q, PUL (0.15, gate qb), VDD, PUR (0.15, gate q), qb
    box(cell, "activ", PMOS + 0.075, ROW[2], PMOS + 0.225, ROW[6])
    for row in (2, 4, 6):
        box(cell, "activ", PMOS, ROW[row] - 0.15, PMOS + 0.3, ROW[row] + 0.15)
        contact(cell, PMOS + 0.15, ROW[row])
    box(cell, "psd", PMOS - 0.225, ROW[2] + 0.15 + 0.18, PMOS + 0.525, ROW[6] - 0.15 - 0.18)

    # R1: qb, PMR (0.45, gate wlrb), m, PDR (0.9, gate q), VSS
    box(cell, "activ", R1, ROW[2] + 0.15, R1 + 0.45, ROW[4])
    box(cell, "activ", R1, ROW[4], R1 + 0.9, ROW[6] - 0.15)
    contact(cell, R1 + 0.15, ROW[2])
    contact(cell, R1 + 0.15, ROW[4])
    for x in (R1 + 0.15, R1 + 0.55):
        contact(cell, x, ROW[6])

    # R2: BLB, PGR (0.6, gate wl), m
    box(cell, "activ", R2, ROW[0] + 0.15, R2 + 0.6, ROW[2] - 0.15)
    contact(cell, R2 + 0.3, ROW[0])
    contact(cell, R2 + 0.3, ROW[2])

    # gates
    gate = 0.065
    box(cell, "gatpoly", -0.45, ROW[1] - gate, R2 + 0.6 + 0.18, ROW[1] + gate)       # wl
    poly_contact(cell, -0.3, ROW[1])
    box(cell, "gatpoly", LEFT - 0.18, ROW[3] - gate, QB_GATE_X, ROW[3] + gate)      # qb
    poly_contact(cell, QB_GATE_X, ROW[3], (0.08, 0.13))
    box(cell, "gatpoly", R1 - 0.18, ROW[3] - gate, R2 + 1.0, ROW[3] + gate)          # wlrb
    poly_contact(cell, R2 + 0.9, ROW[3])
    box(cell, "gatpoly", Q_GATE_X, ROW[5] - gate, R1 + 0.9 + 0.18, ROW[5] + gate)   # q
    poly_contact(cell, Q_GATE_X, ROW[5])

    # q: left strip, PMOS drain, gate of PUR and PDR
    box(cell, "metal1", LEFT + 0.07, ROW[2] - 0.13, PMOS + 0.23, ROW[2] + 0.13)
    box(cell, "metal1", Q_GATE_X - 0.08, ROW[2] - 0.08, Q_GATE_X + 0.08, ROW[5] + 0.08)

    # qb: PMOS drain, PMR drain, gate of PDL and PUL
    box(cell, "metal1", PMOS + 0.07, ROW[6] - 0.13, QB_GATE_X + 0.08, ROW[6] + 0.13)
    box(cell, "metal1", QB_GATE_X - 0.08, ROW[6] - 0.08, QB_GATE_X + 0.08, ROW[2] + 0.08)
    box(cell, "metal1", QB_GATE_X - 0.08, ROW[2] - 0.13, R1 + 0.23, ROW[2] + 0.13)

    # m: PGR source, PMR and PDR
    box(cell, "metal1", R2 + 0.22, ROW[4] - 0.13, R2 + 0.38, ROW[2] + 0.13)
    box(cell, "metal1", R1 + 0.07, ROW[4] - 0.13, R2 + 0.38, ROW[4] + 0.13)

    # bitlines and supplies on Metal2
    box(cell, "metal1", LEFT + 0.47, ROW[0] - 0.13, LEFT + 1.13, ROW[0] + 0.13)
    box(cell, "metal1", LEFT + 0.07, ROW[4] - 0.13, LEFT + 1.13, ROW[4] + 0.13)
    box(cell, "metal1", R1 + 0.07, ROW[6] - 0.13, R1 + 0.63, ROW[6] + 0.13)
    box(cell, "metal1", R2 + 0.07, ROW[0] - 0.13, BLB_X + 0.145, ROW[0] + 0.13)
    box(cell, "metal1", PMOS, ROW[4] - 0.16, PMOS + 0.3, ROW[4] + 0.16)
    via1(cell, BL_X, ROW[0])
    via1(cell, VSS_LEFT_X, ROW[4])
    via1(cell, VDD_X, ROW[4])
    via1(cell, VSS_RIGHT_X, ROW[6])
    via1(cell, BLB_X, ROW[0])
    top = ROW[0] + 0.255
    bottom = top - CELL_PITCH
    for x in (BL_X, VSS_LEFT_X, VDD_X, VSS_RIGHT_X, BLB_X):
        box(cell, "metal2", x - 0.1, bottom, x + 0.1, top)

    box(cell, "nwell", PMOS - 0.31, bottom, PMOS + 0.61, top)
    return cell


# Tap row
# A substrate tie under each VSS line and an n-well tie under VDD, every eight cells, which keeps
# every diffusion well inside the kit's 20 um latch-up distance.
TAP_PITCH = 1.2


def taprow():
    cell = layout.create_cell("taprow")
    y = -TAP_PITCH / 2
    for x in (VSS_LEFT_X, VSS_RIGHT_X):
        box(cell, "activ", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        box(cell, "psd", x - 0.28, y - 0.28, x + 0.28, y + 0.28)
        contact(cell, x, y, (0.18, 0.18))
        via1(cell, x, y)
    box(cell, "activ", VDD_X - 0.2, y - 0.25, VDD_X + 0.2, y + 0.25)
    contact(cell, VDD_X, y, (0.18, 0.18))
    via1(cell, VDD_X, y)
    for x in (BL_X, VSS_LEFT_X, VDD_X, VSS_RIGHT_X, BLB_X):
        box(cell, "metal2", x - 0.1, -TAP_PITCH, x + 0.1, 0)
    box(cell, "nwell", PMOS - 0.31, -TAP_PITCH, PMOS + 0.61, 0)
    return cell


def array(top, y):
    """Tap rows and 16 cells from y down; returns the y below them."""
    cell, tap = bitcell(), taprow()
    frame_top = ROW[0] + 0.255
    for row in range(16):
        if row % 8 == 0:
            top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(0, y)))
            y -= TAP_PITCH
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, y - frame_top)))
        y -= CELL_PITCH
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(0, y)))
    return y - TAP_PITCH


def main(path):
    top = layout.create_cell("column")
    array(top, 0)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
