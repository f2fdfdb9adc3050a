"""Column layout of crossvt7: 16 cells, one leg's periphery, the write driver and the sense amplifier.

Run with KLayout's Python (klayout.db): python3 layout/column.py OUT.gds
"""
import math
import sys

import klayout.db as db

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "metal1": (8, 0),
    "metal1_pin": (8, 2), "metal1_text": (8, 25), "metal2": (10, 0), "metal2_pin": (10, 2),
    "metal2_text": (10, 25), "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0),
    "metal3_pin": (30, 2), "metal3_text": (30, 25), "nwell": (31, 0), "via3": (49, 0), "metal4": (50, 0),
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
# Supplies run on Metal4 over the cells, because beside the bitlines on Metal2 they made half of
# the bitlines' wiring capacitance.
BL_X, VSS_LEFT_X, VDD_X, VSS_RIGHT_X, BLB_X = 1.05, 0.2, 1.97, 3.1, 4.0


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
    stack_via(cell, VSS_LEFT_X, ROW[4], 4)
    stack_via(cell, VDD_X, ROW[4], 4)
    stack_via(cell, VSS_RIGHT_X, ROW[6], 4)
    via1(cell, BLB_X, ROW[0])
    top = ROW[0] + 0.255
    bottom = top - CELL_PITCH
    for x in (BL_X, BLB_X):
        box(cell, "metal2", x - 0.1, bottom, x + 0.1, top)
    for x in (VSS_LEFT_X, VDD_X, VSS_RIGHT_X):
        box(cell, "metal4", x - 0.1, bottom, x + 0.1, top)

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
        stack_via(cell, x, y, 4)
    box(cell, "activ", VDD_X - 0.2, y - 0.25, VDD_X + 0.2, y + 0.25)
    contact(cell, VDD_X, y, (0.18, 0.18))
    stack_via(cell, VDD_X, y, 4)
    for x in (BL_X, BLB_X):
        box(cell, "metal2", x - 0.1, -TAP_PITCH, x + 0.1, 0)
    for x in (VSS_LEFT_X, VDD_X, VSS_RIGHT_X):
        box(cell, "metal4", x - 0.1, -TAP_PITCH, x + 0.1, 0)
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
        origin = y - frame_top
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, origin)))
        label(top, "metal1", f"wl{row}", -0.3, origin + ROW[1])
        label(top, "metal1", f"wlrb{row}", R2 + 0.9, origin + ROW[3])
        y -= CELL_PITCH
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(0, y)))
    return y - TAP_PITCH


# Periphery
# One NMOS row under a channel of Metal3 tracks, one per net, and one PMOS row above it. Each strip
# is a diffusion with its gates across it, and nodes and gates alternate on a 0.41 um grid, so that
# every terminal drops straight to its net's track without meeting another: NMOS terminals on Metal2,
# PMOS terminals on Metal4. Nets in None are stack nodes, left unrouted.
# Each strip: (w, l, nodes, gates), and the devices' own widths where they differ from w.
GRID = 0.41
# Groups side by side, each with its NMOS and PMOS strips over the same stretch of the channel, so
# that tracks stay short. Every width and length is the schematic's (spice/colleg.sp, spice/column.sp
# and spice/senseamp.sp, where each size has its reason beside it); LVS holds them equal.
GROUPS = [
    # leg: write mux (NMOS halves in two fingers) and its select inverter; bitline precharge,
    # equalizer, read mux and the write mux's PMOS halves
    ([(1.0, 0.13, ["wdl", "bl", "wdl"], ["wsel", "wsel"]),
      (1.0, 0.13, ["wdlb", "blb", "wdlb"], ["wsel", "wsel"]),
      (0.15, 0.13, ["wselb", "vss"], ["wsel"])],
     [(0.6, 0.13, ["rdl", "bl", "vddp", "blb", "rdlb"], ["rselb", "preb", "preb", "rselb"], [0.6, 0.2, 0.2, 0.6]),
      (1.0, 0.13, ["wdl", "bl", "blb", "wdlb"], ["wselb", "preb", "wselb"], [1.0, 0.15, 1.0]),
      (0.3, 0.13, ["wselb", "vddp"], ["wsel"])]),
    # write driver: inverters, then the clocked inverters in fingers of 1.5 um (NMOS) and
    # 1.2 um (PMOS)
    ([(0.6, 0.13, ["db", "vss", "wenb"], ["d", "wen"]),
      (1.5, 0.13, ["wdl", "wdl_n", "vss", "wdl_n", "wdl", "wdl_n", "vss", "wdl_n", "wdl"],
       ["wen", "db", "db", "wen", "wen", "db", "db", "wen"]),
      (1.5, 0.13, ["wdlb", "wdlb_n", "vss", "wdlb_n", "wdlb", "wdlb_n", "vss", "wdlb_n", "wdlb"],
       ["wen", "d", "d", "wen", "wen", "d", "d", "wen"])],
     [(1.2, 0.13, ["db", "vddp", "wenb"], ["d", "wen"]),
      (1.2, 0.13, ["vddp", "wdl_p", "wdl", "wdl_p", "vddp"], ["db", "wenb", "wenb", "db"]),
      (1.2, 0.13, ["vddp", "wdlb_p", "wdlb", "wdlb_p", "vddp"], ["d", "wenb", "wenb", "d"])]),
]
N_STRIPS = [spec for n_strips, _ in GROUPS for spec in n_strips]
P_STRIPS = [spec for _, p_strips in GROUPS for spec in p_strips]
RAILS = {"vss", "vddp"}
PORTS = {"bl", "blb", "preb", "rselb", "wsel", "rdl", "rdlb", "wdl", "wdlb", "sae", "wen", "iso", "out", "d"}
TRACK_PITCH = 0.42
# The bitlines take the first rows, next to the PMOS that reach them. The read pair has rows of its
# own, between grounded shields (None), so that both halves see the same wiring and no clock runs
# beside them. preb follows, on the row the sense amplifier takes it on.
TOP_ROWS = ["bl", None, "blb", None, "rdl", None, "rdlb", None, None, "preb"]


def tallest(specs):
    return max(max(spec[0], 0.3) for spec in specs)


def contact_column(cell, x, edge, sign, height):
    """Contacts at 0.34 um pitch, centred on a diffusion of the given height from edge."""
    count = int((height + 0.04) / 0.34 + 1e-9)
    first = (height - count * 0.34 + 0.18) / 2 + 0.08
    for c in range(count):
        y = edge + sign * (first + c * 0.34)
        box(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def strips(cell, x, y, specs, pmos, drops, height):
    """Draws strips from x; y is the diffusion edge next to the rail, height the row's tallest."""
    sign = 1 if not pmos else -1
    tallest = height
    pad_y = y + sign * (tallest + 0.45)
    for spec in specs:
        w, length, nodes, gates = spec[:4]
        widths = spec[4] if len(spec) > 4 else [w] * len(gates)
        assert len(nodes) == len(gates) + 1 == len(widths) + 1, spec
        x0 = x
        for k, width in enumerate(widths):
            box(cell, "activ", x0 + 2 * GRID * k, y, x0 + 2 * GRID * (k + 1), y + sign * width)
        for k, net in enumerate(nodes):
            nx = x0 + 2 * GRID * k
            height = max([0.3] + widths[max(k - 1, 0):k + 1])
            far = y + sign * height
            box(cell, "activ", nx - 0.15, y, nx + 0.15, far)
            contact_column(cell, nx, y, sign, height)
            if net in RAILS:
                box(cell, "metal1", nx - 0.105, y - sign * 0.6, nx + 0.105, far - sign * 0.02)
            else:
                box(cell, "metal1", nx - 0.105, y - sign * 0.2, nx + 0.105, far - sign * 0.02)
                if net is not None:
                    drops.setdefault(net, []).append((nx, y - sign * 0.05, pmos))
        for k, net in enumerate(gates):
            gx = x0 + GRID * (2 * k + 1)
            box(cell, "gatpoly", gx - length / 2, y - sign * 0.18, gx + length / 2, pad_y)
            box(cell, "gatpoly", gx - 0.15, pad_y - 0.15, gx + 0.15, pad_y + 0.15)
            contact(cell, gx, pad_y, (0.15, 0.15))
            drops.setdefault(net, []).append((gx, pad_y, pmos))
        x = x0 + 2 * GRID * len(gates) + 2 * GRID
    return pad_y, x


def stack_via(cell, x, y, top):
    """Vias from Metal1 at (x, y) up to Metal2 (top 2) or Metal4 (top 4)."""
    box(cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, "metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    if top == 2:
        box(cell, "metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
        return
    for via, metal in (("via2", "metal2"), ("via3", "metal3")):
        box(cell, metal, x - 0.13, y - 0.28, x + 0.13, y + 0.28)
        box(cell, via, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, "metal4", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def periphery(top, y, x_start, array_lines):
    """Draws the periphery under y; array_lines maps the array's Metal2 nets to their x."""
    drops = {}
    # PMOS row, rails above it
    vdd_rail = y - 0.5
    vddp_rail = vdd_rail - 1.0
    p_edge = vddp_rail - 0.6
    p_pad = p_edge - tallest(P_STRIPS) - 0.45
    # Tracks share a row where their spans do not overlap: a first pass on a scratch cell gives
    # every terminal's x, which does not depend on the rows' heights.
    # The sense amplifier sits right after the leg, so that the read pair stays short. The write
    # driver sits left of the bitlines' drops and the array's supply lines, so that the write pair
    # runs only from it to the leg: past the sense amplifier it carried 22 fF.
    scratch = layout.create_cell("scratch")
    spans = {net: [x] for net, x in array_lines.items()}
    widths = []
    for n_strips, p_strips in GROUPS:
        _, n_end = strips(scratch, 0, 0, n_strips, False, {}, 1)
        _, p_end = strips(scratch, 0, 0, p_strips, True, {}, 1)
        widths.append(max(n_end, p_end))
    # the write driver ends 0.7 um left of the first of those lines
    starts = [x_start, min(VSS_LEFT_X, BL_X) - 0.7 + 2 * GRID - widths[1]]
    far_left, wd_right = starts[1] - 0.6, starts[1] + widths[1] - 2 * GRID
    for index, (n_strips, p_strips) in enumerate(GROUPS):
        found = {}
        strips(scratch, starts[index], 0, n_strips, False, found, 1)
        strips(scratch, starts[index], 0, p_strips, True, found, 1)
        for net, places in found.items():
            spans.setdefault(net, []).extend(place[0] for place in places)
    junction = x_start + widths[0] + 0.4
    sa_x0 = junction + 0.6
    sa_right = sa_x0 + GRID * len(SA_SLOTS)
    x = sa_right + 1.0
    layout.delete_cell(scratch.cell_index())
    end = x + 0.4
    for net in SA_PORTS:
        spans.setdefault(net, []).append(junction)
    track_rows = [float("inf")] * len(TOP_ROWS)
    track_of = {net: k for k, net in enumerate(TOP_ROWS) if net}
    for net in sorted(set(spans) - set(track_of), key=lambda net: (min(spans[net]), net)):
        left = min(spans[net])
        for k, row_end in enumerate(track_rows):
            if row_end + 0.15 + 0.21 + 0.15 <= left:
                break
        else:
            k = len(track_rows)
            track_rows.append(0)
        track_rows[k] = max(max(spans[net]), left + 0.45)
        track_of[net] = k
    first_track = p_pad - 0.8
    track_y = {net: first_track - TRACK_PITCH * k for net, k in track_of.items()}
    n_pad = first_track - TRACK_PITCH * len(track_rows) - 0.3
    n_edge = n_pad - tallest(N_STRIPS) - 0.45
    for x, (n_strips, p_strips) in zip(starts, GROUPS):
        strips(top, x, n_edge, n_strips, False, drops, tallest(N_STRIPS))
        strips(top, x, p_edge, p_strips, True, drops, tallest(P_STRIPS))
    vss_rail = n_edge - 0.6

    # sense amplifier, on the read pair's and preb's rows where they leave the channel
    sa_rows = {net: track_of[net] for net in SA_PORTS if net in track_of}
    _, sa_vss_rail = sense_amp(top, sa_x0, p_edge, vddp_rail, first_track, sa_rows)
    for net in sa_rows:
        via2_at(top, junction, track_y[net])
    for strap in (sa_x0 - 1.1, sa_right + 0.5):
        box(top, "metal1", strap - 0.2, vss_rail - 0.2, strap + 0.2, sa_vss_rail + 0.2)
    right = end

    # rails: Metal1 0.4 um, with ties under VSS and VDD
    for rail in (vdd_rail, vddp_rail):
        box(top, "metal1", far_left, rail - 0.2, right, rail + 0.2)
    box(top, "metal1", far_left, vss_rail - 0.2, right, vss_rail + 0.2)
    for x in [i * 2.0 for i in range(math.ceil(far_left / 2.0), int(right / 2.0) + 1)]:
        box(top, "activ", x - 0.3, vss_rail - 0.175, x + 0.3, vss_rail + 0.175)
        box(top, "psd", x - 0.33, vss_rail - 0.205, x + 0.33, vss_rail + 0.205)
        contact(top, x, vss_rail, (0.15, 0.15))
        if x > x_start or x < wd_right - 0.3:
            box(top, "activ", x - 0.3, vdd_rail - 0.175, x + 0.3, vdd_rail + 0.175)
            contact(top, x, vdd_rail, (0.15, 0.15))
    p_bottom = p_edge - 0.75 - max(spec[0] for spec in P_STRIPS)
    for x0, x1 in ((x_start - 1.0, right + 0.5), (far_left - 0.4, wd_right + 0.1)):
        box(top, "nwell", x0, vdd_rail + 0.6, x1, p_pad + 0.1)
    for x0, x1 in ((x_start - 0.5, right), (far_left, wd_right - 0.4)):
        box(top, "psd", x0, p_edge + 0.3, x1, p_bottom)

    # drops and tracks
    for net, places in drops.items():
        for x, ty, pmos in places:
            stack_via(top, x, ty, 4 if pmos else 2)
            layer = "metal4" if pmos else "metal2"
            box(top, layer, x - 0.1, ty, x + 0.1, track_y[net])
            via = "via3" if pmos else "via2"
            box(top, via, x - 0.095, track_y[net] - 0.095, x + 0.095, track_y[net] + 0.095)
            box(top, layer, x - 0.1, track_y[net] - 0.145, x + 0.1, track_y[net] + 0.145)
    for net, x in array_lines.items():
        box(top, "metal2", x - 0.1, y, x + 0.1, track_y[net] - 0.145)
        box(top, "via2", x - 0.095, track_y[net] - 0.095, x + 0.095, track_y[net] + 0.095)
        drops.setdefault(net, []).append((x, 0, False))
    for net in sa_rows:
        drops.setdefault(net, []).append((junction, 0, False))
    for net, places in drops.items():
        xs = [x for x, _, _ in places]
        left, far = min(xs) - 0.15, max(max(xs) + 0.15, min(xs) + 0.6)
        box(top, "metal3", left, track_y[net] - 0.1, far, track_y[net] + 0.1)
        if net in PORTS and net not in SA_PORTS:
            label(top, "metal3", net, min(xs), track_y[net])

    # shields, tied to the VSS rail past the last strip
    for k, net in enumerate(TOP_ROWS):
        if net is None:
            shield_y = first_track - TRACK_PITCH * k
            box(top, "metal3", x_start - 0.3, shield_y - 0.1, junction - 0.5, shield_y + 0.1)
            tie = junction - 0.7
            box(top, "via2", tie - 0.095, shield_y - 0.095, tie + 0.095, shield_y + 0.095)
            box(top, "metal2", tie - 0.1, vss_rail, tie + 0.1, shield_y + 0.145)
            via1(top, tie, vss_rail)
    label(top, "metal1", "vdd", -0.3, vdd_rail)
    label(top, "metal1", "vddp", -0.3, vddp_rail)
    label(top, "metal1", "vss", -0.3, vss_rail)
    return vdd_rail, vss_rail


def via2_at(cell, x, y):
    box(cell, "via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, "metal2", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    box(cell, "metal3", x - 0.145, y - 0.105, x + 0.145, y + 0.105)


def pin_via(cell, x, y):
    """Via1 on a vertical Metal1 line end, onto a Metal2 track."""
    box(cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, "metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box(cell, "metal2", x - 0.145, y - 0.105, x + 0.145, y + 0.105)


# Sense amplifier
# One PMOS row under VDDP and one NMOS row over its own VSS rail, in slots on the 0.41 um grid
# (nodes and gates alternate). A gate that both rows share is one poly line across. Nets run on
# Metal2 rows between the two, reached by Metal1 from the nodes and by poly contacts from the gates.
# Each slot: (PMOS, NMOS), each None, ("n", net) or ("g", net, w, l); None nets are series nodes.
def cmos(pmos_w, nmos_w, p_nodes, n_nodes, gates):
    slots = []
    for k, gate in enumerate(gates):
        slots.append((("n", p_nodes[k]), ("n", n_nodes[k])))
        slots.append((("g", gate, pmos_w, 0.13), ("g", gate, nmos_w, 0.13)))
    slots.append((("n", p_nodes[-1]), ("n", n_nodes[-1])))
    return slots + [(None, None)]


def n(net):
    return ("n", net)


LATCH_W, LATCH_L = 0.4, 0.3
SA_SLOTS = (
    cmos(0.3, 0.15, ["vddp", "saeb"], ["vss", "saeb"], ["sae"])
    + cmos(0.9, 0.15, ["vddp", None, None, "set"], ["set", "vss", "set", "vss"], ["saeb", "b", "abar"])
    + cmos(0.3, 0.15, ["vddp", "abar"], ["vss", "abar"], ["a"])
    # isolation, read-pair precharge and the latch PMOS over the tail and the latch NMOS, in
    # common centroid (B A A B) between dummy gates; a and b each cross once; the tail's precharge
    # PMOS last
    + [(n("a"), n("tail")), (("g", "sae", 0.4, 0.13), ("g", "sae", 0.3, 0.13)), (n("rdl"), n("vss")),
       (("g", "preb", 0.15, 0.13), ("g", "sae", 0.3, 0.13)), (n("vddp"), n("tail")),
       (("g", "preb", 0.15, 0.13), None), (n("rdlb"), None), (("g", "sae", 0.4, 0.13), "dummy"),
       (n("b"), n("b")), (("g", "a", 0.3, 0.13), ("g", "a", LATCH_W, LATCH_L)), (n("vddp"), n("tail")),
       (("g", "b", 0.3, 0.13), ("g", "b", LATCH_W, LATCH_L)), (n("a"), n("a")),
       (None, ("g", "b", LATCH_W, LATCH_L)), (None, n("tail")), (None, ("g", "a", LATCH_W, LATCH_L)),
       (None, n("b")), (None, "dummy"), (None, None),
       (n("tail"), None), (("g", "sae", 0.15, 0.13), None), (n("vddp"), None), (None, None)]
    + cmos(0.3, 0.15, ["vddp", "bbar"], ["vss", "bbar"], ["b"])
    + cmos(0.9, 0.15, ["vddp", None, None, "rst"], ["rst", "vss", "rst", "vss"], ["saeb", "a", "bbar"])
    + cmos(0.6, 0.15, ["vddp", None, None, "out"], ["out", "vss", "out", "vss"], ["rst", "iso", "outb"])
    + cmos(0.6, 0.15, ["vddp", None, "outb"], ["outb", "vss", "outb"], ["set", "out"])
)
SA_PORTS = ("rdl", "rdlb", "preb")
# Nets kept off neighbouring rows. Beside sae and preb the latch's tail, which floats until SAE,
# was kicked 0.16 V above VDD, and beside saeb, set was kicked below ground by 3.7 fF.
APART = {frozenset(pair) for pair in (("tail", "sae"), ("tail", "preb"), ("set", "saeb"), ("rst", "saeb"))}
SA_RAILS = {"vddp", "vss"}


def row_width(slots, side, k):
    """Height of node k's diffusion: its devices' widest, and at least a contact's."""
    widths = [0.3]
    for j in (k - 1, k + 1):
        if 0 <= j < len(slots) and isinstance(slots[j][side], tuple) and slots[j][side][0] == "g":
            widths.append(slots[j][side][2])
    return max(widths)


def sense_amp(top, x0, p_edge, vddp_rail, first_track, fixed_rows):
    """Draws the sense amplifier from x0; returns its right end and its VSS rail."""
    def slot_x(k):
        return x0 + GRID * k

    # pins: (net, x, side, kind)
    pins = []
    constraints = set()
    for k, (p_item, n_item) in enumerate(SA_SLOTS):
        nets = []
        for side, item in ((0, p_item), (1, n_item)):
            if isinstance(item, tuple) and item[1] is not None and item[1] not in SA_RAILS:
                pins.append((item[1], slot_x(k), side, item[0]))
                nets.append(item[1])
            else:
                nets.append(None)
        if nets[0] and nets[1] and nets[0] != nets[1]:
            constraints.add((nets[0], nets[1]))

    # rows: a PMOS pin's net lies at least two rows above an NMOS pin's net in the same slot
    spans = {}
    for net, x, _, _ in pins:
        spans.setdefault(net, []).append(x)
    for net in fixed_rows:
        spans[net].append(x0 - 0.6)
    # The latch pair lies on rows beside one half of the read pair each, so that their wiring stays
    # balanced. On the first free rows b ran beside set.
    fixed_rows = {**fixed_rows, "a": fixed_rows["rdlb"] + 1, "b": fixed_rows["rdl"] - 1}
    widest_p = max(item[2] for item, _ in SA_SLOTS if isinstance(item, tuple) and item[0] == "g")
    top_row = math.ceil((first_track - (p_edge - widest_p - 0.51)) / TRACK_PITCH)
    row_of = dict(fixed_rows)
    occupied = {}
    for net, row in row_of.items():
        occupied.setdefault(row, []).append((min(spans[net]), max(max(spans[net]), min(spans[net]) + 0.46), net))
    remaining = sorted(set(spans) - set(row_of), key=lambda net: (min(spans[net]), net))
    while remaining:
        ready = [net for net in remaining
                 if all(above in row_of for above, below in constraints if below == net)]
        net = ready[0]
        lowest = max([top_row] + [row_of[above] + 2 for above, below in constraints if below == net])
        highest_below = [row_of[below] - 2 for above, below in constraints if above == net and below in row_of]
        left = min(spans[net])
        right = max(max(spans[net]), left + 0.46)
        row = lowest
        while (any(not (right + 0.6 <= a or b + 0.6 <= left) for a, b, _ in occupied.get(row, []))
               or any(not (right <= a or b <= left) and frozenset((net, other)) in APART
                      for near in (row - 1, row + 1) for a, b, other in occupied.get(near, []))):
            row += 1
        assert not highest_below or row <= min(highest_below), net
        row_of[net] = row
        occupied.setdefault(row, []).append((left, right, net))
        remaining.remove(net)
    row_y = {net: first_track - TRACK_PITCH * row for net, row in row_of.items()}
    lowest_y = min(row_y.values())
    widest_n = max(item[2] for _, item in SA_SLOTS if isinstance(item, tuple) and item[0] == "g")
    n_top = lowest_y - 0.51
    n_edge = n_top - widest_n
    vss_rail = n_edge - 0.6

    # diffusion, contacts, gates
    for side, edge, sign in ((0, p_edge, -1), (1, n_edge, 1)):
        for k, slot in enumerate(SA_SLOTS):
            item = slot[side]
            x = slot_x(k)
            if item == "dummy":
                # tied to the VSS rail by a contact under it, so that no gate floats
                box(top, "gatpoly", x - LATCH_L / 2, edge + sign * (LATCH_W + 0.18), x + LATCH_L / 2, vss_rail - 0.15)
                box(top, "cont", x - 0.08, vss_rail - 0.08, x + 0.08, vss_rail + 0.08)
                continue
            if item is None:
                continue
            if item[0] == "g":
                _, net, w, length = item
                box(top, "activ", x - GRID, edge, x + GRID, edge + sign * w)
                other = slot[1 - side]
                shared = isinstance(other, tuple) and other[0] == "g" and other[1] == net
                if shared and side == 1:
                    continue
                y_far = edge + sign * (w + 0.18)
                box(top, "gatpoly", x - length / 2, edge - sign * 0.18, x + length / 2, y_far)
                if shared:
                    _, _, n_w, n_length = other
                    n_far = n_edge + n_w + 0.18
                    box(top, "gatpoly", x - 0.065, n_far, x + 0.065, y_far)
                    box(top, "gatpoly", x - n_length / 2, n_edge - 0.18, x + n_length / 2, n_far)
                else:
                    box(top, "gatpoly", x - 0.065, min(y_far, row_y[net]), x + 0.065, max(y_far, row_y[net]))
                # pad grown to Metal1's least area
                poly_contact(top, x, row_y[net], (0.105, 0.215))
                pin_via(top, x, row_y[net])
                continue
            _, net = item
            height = row_width(SA_SLOTS, side, k)
            box(top, "activ", x - 0.15, edge, x + 0.15, edge + sign * height)
            if net is None:
                continue
            contact_column(top, x, edge, sign, height)
            if net in SA_RAILS:
                rail = vddp_rail if side == 0 else vss_rail
                box(top, "metal1", x - 0.105, min(rail, edge + sign * height), x + 0.105, max(rail, edge + sign * height))
                continue
            other = slot[1 - side]
            if isinstance(other, tuple) and other[0] == "n" and other[1] == net:
                if side == 0:
                    box(top, "metal1", x - 0.105, n_edge + 0.02, x + 0.105, p_edge - 0.02)
                    pin_via(top, x, row_y[net])
                continue
            box(top, "metal1", x - 0.105, min(row_y[net], edge + sign * 0.02), x + 0.105, max(row_y[net], edge + sign * 0.02))
            pin_via(top, x, row_y[net])

    # Metal2 rows, ports labelled on them
    for net, xs in spans.items():
        box(top, "metal2", min(xs) - 0.145, row_y[net] - 0.1, max(max(xs) + 0.145, min(xs) + 0.6), row_y[net] + 0.1)
        if net in PORTS:
            label(top, "metal2", net, min(xs), row_y[net])

    # VSS rail with substrate ties, implants
    right = slot_x(len(SA_SLOTS))
    box(top, "metal1", x0 - 1.3, vss_rail - 0.2, right, vss_rail + 0.2)
    dummies = [slot_x(k) for k, slot in enumerate(SA_SLOTS) if slot[1] == "dummy"]
    for x in [x0 + 2.0 * i for i in range(int((right - x0) / 2.0) + 1)]:
        if any(abs(x - dummy) < 0.7 for dummy in dummies):
            continue
        box(top, "activ", x - 0.3, vss_rail - 0.175, x + 0.3, vss_rail + 0.175)
        box(top, "psd", x - 0.33, vss_rail - 0.205, x + 0.33, vss_rail + 0.205)
        contact(top, x, vss_rail, (0.15, 0.15))
    return right, vss_rail


def main(path):
    top = layout.create_cell("column")
    bottom = array(top, 0)
    vdd_rail, vss_rail = periphery(top, bottom, 4.8, {"bl": BL_X, "blb": BLB_X})
    for x in (VSS_LEFT_X, VSS_RIGHT_X):
        box(top, "metal4", x - 0.1, vss_rail, x + 0.1, bottom)
        stack_via(top, x, vss_rail, 4)
    box(top, "metal4", VDD_X - 0.1, vdd_rail, VDD_X + 0.1, bottom)
    stack_via(top, VDD_X, vdd_rail, 4)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
