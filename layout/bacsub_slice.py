# bacsub slice layout
import pathlib
import sys

import gdstk

# device sizes from blocks/, width and length in um
CELL_PULLUP = (0.15, 0.5)        # bacsub_cell Xpullup_q, Xpullup_qb
CELL_PULLDOWN = (0.3, 0.13)      # bacsub_cell Xpulldown_q, Xpulldown_qb
CELL_ACCESS = (0.3, 0.39)        # bacsub_cell Xaccess_q, Xaccess_qb
READ_STACK = (0.3, 0.3)          # bacsub_cell Xread_access, Xread_drive; bacsub_slice XRA, XRD
CODE_UNIT = (0.15, 10.0)         # bacsub_cmp XU0 to XU3, one unit each
MARGIN_DEVICE = (1.0, 0.5, 4)    # bacsub_cmp XM1, width and length of one finger, fingers
MARGIN_SWITCH = (1.0, 0.5, 2)    # bacsub_cmp XS1, w=2u ng=2
SA_P1 = (1.2, 0.5)               # bacsub_sa XP1
SA_N1 = (1.2, 0.7)               # bacsub_sa XN1
SA_P2 = (0.6, 0.3)               # bacsub_sa XP2
SA_N2 = (0.15, 0.3)              # bacsub_sa XN2

# code units of one bank: bit and unit count
CODE_BITS = {0: 1, 1: 2, 2: 4, 3: 8}
# interleaved order of the units' bits, centred on bit 0; each entry is a column and a replica unit
UNIT_ORDER = [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]
DUMMIES = 2

# layers
ACTIV = (1, 0)
POLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)

# rules used below (SG13G2 layout rules)
CONT_SIZE = 0.16
VIA_SIZE = 0.19
GATE_TO_CONT = 0.11
ACTIV_ENCLOSES_CONT = 0.07
POLY_ENDCAP = 0.18
POLY_SPACE = 0.18

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Canvas:
    """Draws into one cell at an offset, mirrored in y or with x and y swapped."""

    def __init__(self, cell, x=0.0, y=0.0, flip=False, swap=False):
        self.cell = cell
        self.x = x
        self.y = y
        self.flip = flip
        self.swap = swap

    def point(self, x, y):
        if self.swap:
            x, y = y, x
        if self.flip:
            y = -y
        return snap(self.x + x), snap(self.y + y)

    def box(self, layer, x0, y0, x1, y1):
        (a, b), (c, d) = self.point(x0, y0), self.point(x1, y1)
        self.cell.add(gdstk.rectangle((min(a, c), min(b, d)), (max(a, c), max(b, d)),
                                      layer=layer[0], datatype=layer[1]))

    def centred(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cont(self, x, y):
        self.centred(CONT, x, y, CONT_SIZE)

    def via1(self, x, y):
        self.centred(VIA1, x, y, VIA_SIZE)

    def via2(self, x, y):
        self.centred(VIA2, x, y, VIA_SIZE)

    def label(self, layer, text, x, y):
        px, py = self.point(x, y)
        self.cell.add(gdstk.Label(text, (px, py), layer=layer[0], texttype=25))


# 8T cell: mirrored pairs share the VSS boundary (y = 0) and the VDD and RBL boundary
# (y = CELL_HEIGHT); the read stack runs in y beside the 6T
NMOS_Y = 0.58
PMOS_Y = NMOS_Y + 1.12
CELL_HEIGHT = PMOS_Y + 0.71
READ_X = 3.17
REPLICA_X = READ_X + 1.3
TAP_X = 5.30
DRIVE_GATE = (1.43, 1.73)
ACCESS_GATE = (1.91, 2.21)


def read_strip(canvas, x, drive_pad, access_pad):
    """One read stack in y: VSS contact at 0, drive gate, access gate, bitline contact at the top."""
    width, length = READ_STACK
    canvas.box(ACTIV, x, 0, x + width, CELL_HEIGHT)
    canvas.cont(x + width / 2, 0)
    canvas.cont(x + width / 2, CELL_HEIGHT)
    # drive gate, pad on the left
    canvas.box(POLY, x - 0.37, DRIVE_GATE[0], x + width + POLY_ENDCAP, DRIVE_GATE[1])
    canvas.cont(x - 0.22, sum(DRIVE_GATE) / 2)
    # access gate, pad on the right
    canvas.box(POLY, x - POLY_ENDCAP, ACCESS_GATE[0], x + width + 0.37, ACCESS_GATE[1])
    canvas.cont(x + width + 0.22, sum(ACCESS_GATE) / 2)
    drive = (x - 0.22, sum(DRIVE_GATE) / 2)
    access = (x + width + 0.22, sum(ACCESS_GATE) / 2)
    return drive, access


def bit_cell(canvas, tied):
    """One 8T cell and the replica stack beside it. tied: WWL and RWL held at VSS."""
    h = CELL_HEIGHT
    yn, yp = NMOS_Y, PMOS_Y
    cy_n = yn + 0.15
    cy_p = yp + 0.15

    # NMOS row: WBL, access, Q, pull-down, VSS, pull-down, QB, access, WBLB
    canvas.box(ACTIV, 0, yn, 2.92, yn + 0.3)
    for x in (0.15, 0.92, 1.465, 2.00, 2.77):
        canvas.cont(x, cy_n)

    # PMOS row, W = 0.15 um with contact heads
    canvas.box(ACTIV, 0.37, yp + 0.075, 2.55, yp + 0.225)
    for x0, x1 in ((0.37, 0.67), (1.31, 1.61), (2.25, 2.55)):
        canvas.box(ACTIV, x0, yp, x1, yp + 0.3)
    for x in (0.52, 1.46, 2.40):
        canvas.cont(x, cy_p)
    canvas.box(PSD, 0.19, yp - 0.225, 2.73, yp + 0.525)
    canvas.box(NWELL, 0.06, 1.25, 2.86, h)

    # well tie under the VDD rail, shared with the mirrored cell
    canvas.box(ACTIV, 0.5, h - 0.15, 2.4, h)
    for x in (0.7, 1.1, 1.8, 2.2):
        canvas.cont(x, h)

    # gates: QB drives the Q-side pull-down and pull-up, Q the QB side
    pull_low = yn - POLY_ENDCAP
    pull_high = yp + 0.225 + POLY_ENDCAP
    canvas.box(POLY, 1.11, pull_low, 1.24, pull_high)
    canvas.box(POLY, 0.74, yp - 0.105, 1.24, pull_high)
    canvas.box(POLY, 1.025, yn + 0.73, 1.325, yn + 1.03)
    canvas.cont(1.175, yn + 0.88)
    canvas.box(POLY, 1.68, pull_low, 1.81, pull_high)
    canvas.box(POLY, 1.68, yp - 0.105, 2.18, pull_high)
    canvas.box(POLY, 1.595, yn + 0.39, 1.895, yn + 0.69)
    canvas.cont(1.745, yn + 0.54)

    # write wordline: both access gates and a bar below the row
    canvas.box(POLY, 0.34, 0.09, 0.73, yn + 0.3 + POLY_ENDCAP)
    canvas.box(POLY, 2.19, 0.09, 2.58, yn + 0.3 + POLY_ENDCAP)
    canvas.box(POLY, -0.5, 0.09, 2.58, 0.22)
    canvas.box(POLY, -0.5, 0.09, -0.2, 0.39)
    canvas.cont(-0.35, 0.24)
    canvas.box(METAL1, -0.52, 0.08, -0.2, 0.39)

    # Q: drain contacts and the QB-side gate
    canvas.box(METAL1, 0.84, yn + 0.02, 1.00, yn + 0.62)
    canvas.box(METAL1, 0.44, yn + 0.46, 1.875, yn + 0.62)
    canvas.box(METAL1, 0.44, yn + 0.46, 0.60, yp + 0.28)
    # QB: drain contacts, the Q-side gate and the read stack's drive gate
    canvas.box(METAL1, 1.92, yn + 0.02, 2.24, yn + 0.28)
    canvas.box(METAL1, 2.08, yn + 0.02, 2.24, yn + 0.96)
    canvas.box(METAL1, 1.045, yn + 0.80, 3.08, yn + 0.96)
    canvas.box(METAL1, 2.08, yn + 0.80, 2.48, yp + 0.28)
    canvas.box(METAL1, 2.82, yn + 0.80, 3.08, DRIVE_GATE[1] - 0.02)

    # supplies
    canvas.box(METAL1, 1.385, 0, 1.545, yn + 0.28)
    canvas.box(METAL1, 1.38, yp + 0.02, 1.54, h)
    canvas.box(METAL1, 0.0, h - 0.2, 2.90, h)
    canvas.via1(1.46, h)
    canvas.box(METAL2, 1.36, 0, 1.56, h)
    canvas.box(METAL1, -0.52 if tied else 0.0, 0, TAP_X + 0.3, 0.1)

    # write bitlines
    canvas.box(METAL1, 0.0, yn - 0.005, 0.31, yn + 0.305)
    canvas.via1(0.15, cy_n)
    canvas.box(METAL2, 0.05, 0, 0.25, h)
    canvas.box(METAL1, 2.615, yn - 0.005, 2.925, yn + 0.305)
    canvas.via1(2.77, cy_n)
    canvas.box(METAL2, 2.67, 0, 2.87, h)

    # read stack and its bitline
    drive, access = read_strip(canvas, READ_X, None, None)
    canvas.box(METAL1, READ_X - 0.02, h - 0.17, READ_X + 0.255, h)
    canvas.via1(READ_X + 0.15, h)
    canvas.box(METAL2, READ_X + 0.05, 0, READ_X + 0.25, h)
    canvas.box(METAL1, access[0] - 0.085, ACCESS_GATE[0] - 0.06, access[0] + 0.175, ACCESS_GATE[1] - 0.01)
    if tied:
        canvas.box(METAL1, access[0] - 0.08, 0, access[0] + 0.08, ACCESS_GATE[1] - 0.02)
        canvas.box(METAL1, -0.52, 0.0, -0.2, 0.39)

    # replica stack: access gate on VSS, drive gate on VDD
    drive_r, access_r = read_strip(canvas, REPLICA_X, None, None)
    canvas.box(METAL1, REPLICA_X - 0.02, h - 0.17, REPLICA_X + 0.255, h)
    canvas.via1(REPLICA_X + 0.15, h)
    canvas.box(METAL2, REPLICA_X + 0.05, 0, REPLICA_X + 0.25, h)
    canvas.box(METAL1, drive_r[0] - 0.2, DRIVE_GATE[0] - 0.01, drive_r[0] + 0.085, DRIVE_GATE[1] + 0.01)
    canvas.via1(drive_r[0] - 0.09, drive_r[1])
    canvas.box(METAL2, drive_r[0] - 0.19, 0, drive_r[0] + 0.01, h)
    canvas.box(METAL1, access_r[0] - 0.08, ACCESS_GATE[0] + 0.02, TAP_X + 0.3, ACCESS_GATE[1] - 0.02)

    # substrate tie, VSS in y
    canvas.box(ACTIV, TAP_X, 0, TAP_X + 0.3, h)
    canvas.box(PSD, TAP_X - 0.03, 0, TAP_X + 0.33, h)
    canvas.box(METAL1, TAP_X, 0, TAP_X + 0.3, h)
    for y in (0.0, 0.6, 1.2, 1.8):
        canvas.cont(TAP_X + 0.15, y)
    return {"wwl": (-0.36, 0.235), "rwl": access}


def column(top):
    """Eight cells, rows 0 and 127 at the ends, in mirrored pairs."""
    h = CELL_HEIGHT
    ports = {}
    for row in range(8):
        flip = row % 2 == 1
        base = (row + 1) * h if flip else row * h
        canvas = Canvas(top, 0, base, flip=flip)
        pins = bit_cell(canvas, tied=row not in (0, 7))
        # latch nodes named as in the schematic, so that benches can set the stored bit
        instance = f"xc{row}"
        ports[instance + "/q"] = canvas.point(1.3, NMOS_Y + 0.54)
        ports[instance + "/qb"] = canvas.point(2.5, NMOS_Y + 0.88)
        if row in (0, 7):
            name = "0" if row == 0 else "127"
            ports["WWL" + name] = canvas.point(*pins["wwl"])
            ports["RWL" + name] = canvas.point(*pins["rwl"])

    # column ends: the outer halves of the VSS rail and contacts
    edge = Canvas(top)
    for y0, y1 in ((-0.15, 0), (8 * h, 8 * h + 0.15)):
        for x in (READ_X, REPLICA_X, TAP_X):
            edge.box(ACTIV, x, y0, x + 0.3, y1)
        edge.box(PSD, TAP_X - 0.03, y0 - 0.03 * (y0 < 0), TAP_X + 0.33, y1 + 0.03 * (y1 > 0))
    for y0, y1 in ((-0.1, 0), (8 * h, 8 * h + 0.1)):
        edge.box(METAL1, 0.0, y0, TAP_X + 0.3, y1)
    edge.box(METAL1, TAP_X, -0.15, TAP_X + 0.3, 8 * h + 0.15)
    return ports


# bank row below the column: code units in y (L along y), one row in x
UNIT_PITCH = 0.88
UNIT_X = 2.0
GATE_TOP = -1.5
GATE_BOTTOM = GATE_TOP - CODE_UNIT[1]
RAIL = (GATE_BOTTOM - 0.90, GATE_BOTTOM - 0.56)
RBL_BUS = (GATE_TOP + 0.12, GATE_TOP + 0.32)
RBLR_BUS = (GATE_TOP + 0.625, GATE_TOP + 0.825)
STACK_Y = GATE_TOP + 0.725
MARGIN_X = -0.62
MARGIN_Y = GATE_TOP + 0.3 - 5.58
BUS_TOP = GATE_BOTTOM - 1.4
BUS_PITCH = 0.45
BUSES = ["CMPB3", "CMPBR3", "CMPB2", "CMPBR2", "CMPB1", "CMPBR1", "CMPB0", "CMPBR0", "MBIAS", "MRG_ENB"]


def bus_y(name):
    return BUS_TOP - 0.1 - BUS_PITCH * BUSES.index(name)


def gate_stub(canvas, x, y, bus):
    """Via from a gate pad's M1 down an M2 stub to its M3 bus."""
    canvas.via1(x, y)
    canvas.box(METAL2, x - 0.1, bus_y(bus) - 0.145, x + 0.1, y + 0.145)
    canvas.via2(x, bus_y(bus))


def via_stack(canvas, x, y):
    """M1 to M3 at one point, on an M2 pad."""
    canvas.via1(x, y)
    canvas.box(METAL2, x - 0.195, y - 0.195, x + 0.195, y + 0.195)
    canvas.via2(x, y)


def code_unit(canvas, x, kind, bit=None):
    """One unit: source at the bottom on the VDD rail, drain at the top. kind: column, replica or dummy."""
    width, length = CODE_UNIT
    canvas.box(ACTIV, x, GATE_BOTTOM - 0.07, x + width, GATE_TOP + 0.07)
    canvas.box(ACTIV, x - 0.075, GATE_BOTTOM - 0.37, x + 0.225, GATE_BOTTOM - 0.07)
    canvas.box(ACTIV, x - 0.075, GATE_TOP + 0.07, x + 0.225, GATE_TOP + 0.37)
    canvas.cont(x + 0.075, GATE_BOTTOM - 0.22)
    canvas.cont(x + 0.075, GATE_TOP + 0.22)
    canvas.box(POLY, x - POLY_ENDCAP, GATE_BOTTOM, x + width + POLY_ENDCAP, GATE_TOP)
    canvas.box(POLY, x - 0.37, GATE_BOTTOM + 0.2, x, GATE_BOTTOM + 0.5)
    pad = (x - 0.22, GATE_BOTTOM + 0.35)
    canvas.cont(*pad)
    canvas.box(METAL1, x - 0.325, GATE_BOTTOM + 0.13, x - 0.115, GATE_BOTTOM + 0.57)

    # source to the rail
    canvas.box(METAL1, x - 0.005, RAIL[0], x + 0.155, GATE_BOTTOM - 0.09)
    # drain
    canvas.box(METAL1, x - 0.08, GATE_TOP + 0.07, x + 0.23, GATE_TOP + 0.37)
    if kind == "dummy":
        canvas.box(METAL1, x - 0.325, RAIL[0], x + 0.155, GATE_BOTTOM - 0.09)
        canvas.box(METAL1, x - 0.325, RAIL[0], x - 0.115, GATE_BOTTOM + 0.57)
        return
    if kind == "column":
        canvas.via1(x + 0.075, GATE_TOP + 0.22)
        gate_stub(canvas, *pad, f"CMPB{bit}")
    else:
        canvas.box(METAL1, x - 0.03, GATE_TOP + 0.07, x + 0.18, STACK_Y + 0.145)
        via_stack(canvas, x + 0.075, STACK_Y)
        gate_stub(canvas, *pad, f"CMPBR{bit}")


def margin_strip(canvas, x, y, replica):
    """Margin device (four fingers, gate MBIAS) and its switch (two fingers) in one strip in y.
    Slots from the bottom: VDD, MS, VDD, MS, RBL, MS, VDD; gates M M M S S M."""
    width, length, _ = MARGIN_DEVICE
    slots = [("VDD", 0.15), ("MS", 1.03), ("VDD", 1.91), ("MS", 2.79), ("RBL", 3.67), ("MS", 4.55), ("VDD", 5.43)]
    gates = [("M", 0.34), ("M", 1.22), ("M", 2.10), ("S", 2.98), ("S", 3.86), ("M", 4.74)]
    canvas.box(ACTIV, x, y, x + width, y + 5.58)
    for net, cy in slots:
        for cx in (0.16, 0.5, 0.84):
            canvas.cont(x + cx, y + cy)
        if net == "VDD":
            canvas.box(METAL1, x, y + cy - 0.08, x + 2.1, y + cy + 0.08)
        else:
            canvas.box(METAL1, x, y + cy - 0.145, x + width, y + cy + 0.145)
        if net == "MS":
            canvas.via1(x + 0.15, y + cy)
    for kind, y0 in gates:
        if kind == "M":
            canvas.box(POLY, x - 0.66, y + y0, x + width + POLY_ENDCAP, y + y0 + length)
        else:
            canvas.box(POLY, x - POLY_ENDCAP, y + y0, x + 1.66, y + y0 + length)
    canvas.box(POLY, x - 0.66, y + 0.34, x - 0.36, y + 5.24)
    canvas.box(POLY, x + 1.36, y + 2.98, x + 1.66, y + 4.36)

    # MS node on M2 over the strip's left edge
    canvas.box(METAL2, x + 0.05, y + 0.885, x + 0.25, y + 4.695)
    # margin gate on the left spine
    canvas.cont(x - 0.51, y + 0.59)
    canvas.box(METAL1, x - 0.67, y + 0.44, x - 0.36, y + 0.75)
    gate_stub(canvas, x - 0.51, y + 0.59, "MBIAS")
    # switch gate on the right spine: MRG_ENB, or VDD in the replica's bank
    canvas.cont(x + 1.51, y + 3.23)
    if replica:
        canvas.box(METAL1, x + 1.355, y + 3.075, x + 2.1, y + 3.385)
    else:
        canvas.box(METAL1, x + 1.355, y + 3.075, x + 1.665, y + 3.385)
        gate_stub(canvas, x + 1.51, y + 3.23, "MRG_ENB")
    # switch output on an M2 riser
    canvas.via1(x + 0.75, y + 3.67)
    top = STACK_Y + 0.195 if replica else RBL_BUS[1]
    canvas.box(METAL2, x + 0.65, y + 3.525, x + 0.85, top)
    if replica:
        canvas.via2(x + 0.75, STACK_Y)
    # VDD in y, down to the rail
    canvas.box(METAL1, x + 1.9, RAIL[0], x + 2.1, y + 5.51)


def unit_kinds():
    """Unit order in x: dummies, interleaved column and replica units, dummies."""
    order = [("dummy", None)] * DUMMIES
    for pair, bit in enumerate(UNIT_ORDER):
        units = [("column", bit), ("replica", bit)]
        order += units if pair % 2 == 0 else units[::-1]
    return order + [("dummy", None)] * DUMMIES


def bank_row(top):
    canvas = Canvas(top)
    kinds = unit_kinds()
    xs = [UNIT_X + UNIT_PITCH * i for i in range(len(kinds))]
    for x, (kind, bit) in zip(xs, kinds):
        code_unit(canvas, x, kind, bit)
    columns = [x for x, (kind, _) in zip(xs, kinds) if kind == "column"]
    replicas = [x for x, (kind, _) in zip(xs, kinds) if kind == "replica"]

    # dummies tied to VDD: drains joined over the row's ends and down to the rail
    left, right = xs[0], xs[-1]
    canvas.box(METAL1, left - 0.72, GATE_TOP + 0.07, xs[DUMMIES - 1] + 0.23, GATE_TOP + 0.37)
    canvas.box(METAL1, left - 0.72, RAIL[0], left - 0.52, STACK_Y + 0.145)
    canvas.box(METAL1, xs[-DUMMIES] - 0.08, GATE_TOP + 0.07, right + 0.65, GATE_TOP + 0.37)
    canvas.box(METAL1, right + 0.45, RAIL[0], right + 0.65, GATE_TOP + 0.37)

    # margin devices: the column's at the left end, the replica's at the right
    replica_x = right + 1.56
    margin_strip(canvas, MARGIN_X, MARGIN_Y, replica=False)
    margin_strip(canvas, replica_x, MARGIN_Y, replica=True)

    # bitline buses over the drains: RBL on M2, RBLR on M3
    canvas.box(METAL2, MARGIN_X + 0.65, RBL_BUS[0], columns[-1] + 0.225, RBL_BUS[1])
    canvas.box(METAL3, replicas[0] - 0.12, RBLR_BUS[0], replica_x + 0.95, RBLR_BUS[1])

    # rail, well tie, implant and well
    west, east = MARGIN_X - 0.8, replica_x + 2.2
    canvas.box(METAL1, west + 0.1, RAIL[0], east, RAIL[1])
    canvas.box(ACTIV, west + 0.2, GATE_BOTTOM - 0.88, east - 0.1, GATE_BOTTOM - 0.58)
    x = west + 0.4
    while x < east - 0.3:
        canvas.cont(x, GATE_BOTTOM - 0.73)
        x += 0.5
    canvas.box(PSD, MARGIN_X - 0.3, GATE_BOTTOM - 0.55, replica_x + 1.3, GATE_TOP + 0.55)
    canvas.box(NWELL, west - 0.1, GATE_BOTTOM - 1.12, east + 0.2, GATE_TOP + 0.68)

    # gate buses
    for name in BUSES:
        y = bus_y(name)
        canvas.box(METAL3, west - 0.6, y - 0.1, replica_x + 0.2, y + 0.1)
        canvas.label(METAL3, name, west - 0.4, y)
    return {"rbl_riser": None, "east": east}


# sense amplifier right of the column: NMOS on the column's VSS rail, PMOS above
SA_X = 6.2
SA_NMOS_Y = 0.5
SA_PMOS_Y = 2.7


def sense_amplifier(top):
    canvas = Canvas(top)
    x, yn, yp = SA_X, SA_NMOS_Y, SA_PMOS_Y
    w1, l1 = SA_N1
    wp1, lp1 = SA_P1
    wp2, lp2 = SA_P2
    gate_rbl = x + 0.34
    gate_x = 8.16

    # first stage: N1 and P1, drains on X at the left, gates on RBL
    canvas.box(ACTIV, x, yn, gate_rbl + l1 + 0.34, yn + w1)
    canvas.box(ACTIV, x, yp, gate_rbl + lp1 + 0.34, yp + wp1)
    for y in (0.15, 0.6, 1.05):
        canvas.cont(x + 0.15, yn + y)
        canvas.cont(gate_rbl + l1 + 0.19, yn + y)
        canvas.cont(x + 0.15, yp + y)
        canvas.cont(gate_rbl + lp1 + 0.19, yp + y)
    canvas.box(POLY, gate_rbl, yn - POLY_ENDCAP, gate_rbl + l1, yn + w1 + POLY_ENDCAP)
    canvas.box(POLY, gate_rbl, yn + w1, gate_rbl + lp1, yp + wp1 + POLY_ENDCAP)
    canvas.box(POLY, gate_rbl + 0.1, 2.30, gate_rbl + 0.4, 2.60)
    canvas.cont(gate_rbl + 0.25, 2.45)

    # output stage: N2 with contact heads, P2; gates on X
    canvas.box(ACTIV, 7.79, 1.025, 8.83, 1.175)
    canvas.box(ACTIV, 7.79, 0.95, 8.09, 1.25)
    canvas.box(ACTIV, 8.53, 0.95, 8.83, 1.25)
    canvas.cont(7.94, 1.10)
    canvas.cont(8.68, 1.10)
    canvas.box(ACTIV, 7.82, yp, 8.80, yp + wp2)
    canvas.cont(7.97, yp + 0.3)
    canvas.cont(8.65, yp + 0.3)
    canvas.box(POLY, gate_x, 1.025 - POLY_ENDCAP, gate_x + lp2, yp + wp2 + POLY_ENDCAP)
    canvas.box(POLY, 8.06, 1.86, 8.36, 2.16)
    canvas.cont(8.21, 2.01)

    # implant, well and its tie under the VDD rail
    canvas.box(PSD, x - 0.18, yp - 0.3, 8.98, yp + wp1 + 0.3)
    canvas.box(ACTIV, x, 4.25, 8.8, 4.55)
    for cx in (6.4, 6.9, 7.4, 7.9, 8.4):
        canvas.cont(cx, 4.40)
    canvas.box(NWELL, 5.89, 2.2, 9.11, 4.8)

    # X, Q, supplies
    canvas.box(METAL1, 6.27, 0.52, 6.43, yp + 1.18)
    canvas.box(METAL1, 6.27, 1.93, 8.34, 2.09)
    canvas.box(METAL1, 8.57, 0.97, 8.76, yp + 0.43)
    canvas.box(METAL1, 7.35, -0.1, 7.51, yn + 1.18)
    canvas.box(METAL1, 7.86, -0.1, 8.02, 1.23)
    canvas.box(METAL1, TAP_X, -0.1, 9.0, 0.3)
    canvas.box(METAL1, 7.15, yp + 0.02, 7.31, 4.58)
    canvas.box(METAL1, 7.89, yp + 0.17, 8.05, 4.58)
    canvas.box(METAL1, 6.0, 4.22, 9.0, 4.58)

    # RBL: pad, riser from the bank's bus
    canvas.box(METAL1, 6.615, 2.30, 6.98, 2.60)
    canvas.via1(6.79, 2.45)
    canvas.box(METAL2, 6.69, RBL_BUS[0], 6.89, 2.595)
    # VDD over M3 to the replica's VDD line
    via_stack(canvas, 6.2, 4.4)
    canvas.box(METAL3, REPLICA_X - 0.51, 4.3, 6.345, 4.5)
    canvas.via2(REPLICA_X - 0.31, 4.4)
    return (8.665, 2.0)


def joins(top):
    """Column to bank: bitlines down to their buses, VDD lines to the bank's rail."""
    canvas = Canvas(top)
    canvas.box(METAL2, READ_X + 0.05, RBL_BUS[0], READ_X + 0.25, 0)
    canvas.box(METAL2, REPLICA_X + 0.05, STACK_Y, REPLICA_X + 0.25, 0)
    canvas.box(METAL2, 1.36, -0.745, 1.56, 0)
    canvas.box(METAL1, UNIT_X - 0.72, -0.8, 1.60, -0.4)
    canvas.via1(1.46, -0.6)
    canvas.box(METAL2, REPLICA_X - 0.41, -0.35, REPLICA_X - 0.21, 0)
    canvas.via2(1.46, -0.2)
    canvas.via2(REPLICA_X - 0.31, -0.2)
    canvas.box(METAL3, 1.31, -0.3, REPLICA_X - 0.15, -0.1)


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/bacsub_slice.gds")
    library = gdstk.Library("bacsub", unit=1e-6, precision=1e-9)
    top = library.new_cell("bacsub_slice")
    ports = column(top)
    bank_row(top)
    ports["Q"] = sense_amplifier(top)
    joins(top)
    labels = Canvas(top)
    for name, (x, y) in ports.items():
        labels.label(METAL1, name, x, y)
    for name, x in (("WBL", 0.15), ("WBLB", 2.77), ("RBL", READ_X + 0.15), ("RBLR", REPLICA_X + 0.15)):
        labels.label(METAL2, name, x, 1.0)
    labels.label(METAL1, "VSS", TAP_X + 0.15, 1.0)
    labels.label(METAL1, "VDD", UNIT_X, RAIL[0] + 0.17)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    print(f"layout: wrote {out}")


if __name__ == "__main__":
    main()
