# bacsub slice layout
import math
import pathlib
import sys

import gdstk

# device sizes from blocks/, width and length in um
CELL_PULLUP = (0.15, 0.5)        # bacsub_cell Xpullup_q, Xpullup_qb
CELL_PULLDOWN = (0.3, 0.13)      # bacsub_cell Xpulldown_q, Xpulldown_qb
CELL_ACCESS = (0.3, 0.39)        # bacsub_cell Xaccess_q, Xaccess_qb
READ_STACK = (0.3, 0.3)          # bacsub_cell Xread_access, Xread_drive; bacsub_slice XRA, XRD
CODE_UNIT = (0.3, 7.5)           # bacsub_cmp XU0 to XU3, one unit each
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
assert all(UNIT_ORDER.count(bit) == count for bit, count in CODE_BITS.items())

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
POLY_ENDCAP = 0.18
POLY_SPACE = 0.18

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def snap_up(value):
    return round(math.ceil(round(value / GRID, 6)) * GRID, 4)


def contact_rows(width):
    """Contact centres across a diffusion of this width, 0.15 um in from both edges."""
    count = max(1, int((width - 0.3) / 0.34 + 1e-9) + 1)
    if count == 1:
        return [width / 2]
    step = (width - 0.3) / (count - 1)
    return [0.15 + step * k for k in range(count)]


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
# (y = CELL_HEIGHT); the read stack runs in y beside the 6T. Every place below follows
# from the sizes at the top and the rules.
END_SLOT = 0.34      # contact 0.07 from the diffusion's end and 0.11 from the gate
MID_SLOT = 0.38      # contact between two gates
HEAD_SLOT = 0.44     # contact between two contact heads, each 0.07 off its gate

N_WIDTH = CELL_ACCESS[0]
assert CELL_PULLDOWN[0] == N_WIDTH, "the access and pull-down devices share one diffusion"
P_WIDTH, P_LENGTH = CELL_PULLUP
P_HEAD = max(P_WIDTH, 0.3)
READ_W, READ_L = READ_STACK

# NMOS row along x: WBL, access, Q, pull-down, VSS, pull-down, QB, access, WBLB. The Q and
# QB slots widen when a long pull-up would push the PMOS row past the write bitlines.
ACCESS_Q = (END_SLOT, END_SLOT + CELL_ACCESS[1])
DRAIN_SLOT = max(MID_SLOT, P_LENGTH + 0.74 - CELL_PULLDOWN[1] - ACCESS_Q[1])
PULLDOWN_Q = (ACCESS_Q[1] + DRAIN_SLOT, ACCESS_Q[1] + DRAIN_SLOT + CELL_PULLDOWN[1])
PULLDOWN_QB = (PULLDOWN_Q[1] + HEAD_SLOT, PULLDOWN_Q[1] + HEAD_SLOT + CELL_PULLDOWN[1])
ACCESS_QB = (PULLDOWN_QB[1] + DRAIN_SLOT, PULLDOWN_QB[1] + DRAIN_SLOT + CELL_ACCESS[1])
N_END = ACCESS_QB[1] + END_SLOT
N_CONTACTS = {"wbl": 0.15, "q": ACCESS_Q[1] + DRAIN_SLOT / 2, "vss": (PULLDOWN_Q[1] + PULLDOWN_QB[0]) / 2,
              "qb": PULLDOWN_QB[1] + DRAIN_SLOT / 2, "wblb": N_END - 0.15}
# PMOS row: each pull-up ends where its pull-down ends, on one gate
PULLUP_Q = (PULLDOWN_Q[1] - P_LENGTH, PULLDOWN_Q[1])
PULLUP_QB = (PULLDOWN_QB[0], PULLDOWN_QB[0] + P_LENGTH)
P_START = PULLUP_Q[0] - 0.37
P_END = PULLUP_QB[1] + 0.37
P_CONTACTS = {"q": PULLUP_Q[0] - 0.22, "vdd": (PULLUP_Q[1] + PULLUP_QB[0]) / 2, "qb": PULLUP_QB[1] + 0.22}
P_HEADS = [(P_START, PULLUP_Q[0] - 0.07), (PULLUP_Q[1] + 0.07, PULLUP_QB[0] - 0.07), (PULLUP_QB[1] + 0.07, P_END)]
QB_GATE_X = sum(PULLDOWN_Q) / 2
Q_GATE_X = sum(PULLDOWN_QB) / 2
QB_JOG = Q_GATE_X + 0.13 + 0.18 + 0.08

# rows in y: wordline bar, NMOS, the Q and QB wires, PMOS, VDD rail
WWL_BAR = (0.09, 0.22)
NMOS_Y = WWL_BAR[1] + POLY_SPACE + POLY_ENDCAP
CY_N = NMOS_Y + N_WIDTH / 2
Q_WIRE = NMOS_Y + max(N_WIDTH / 2 + 0.31, N_WIDTH + 0.14) + 0.08
QB_WIRE = Q_WIRE + 0.34
PMOS_Y = QB_WIRE + 0.24
CY_P = PMOS_Y + P_HEAD / 2
CHANNEL = (CY_P - P_WIDTH / 2, CY_P + P_WIDTH / 2)
PULL_LOW = NMOS_Y - POLY_ENDCAP
PULL_HIGH = CHANNEL[1] + POLY_ENDCAP
PSD_Y = (min(CHANNEL[0] - 0.3, PMOS_Y - 0.18), max(CHANNEL[1] + 0.3, PMOS_Y + P_HEAD + 0.18))
CELL_HEIGHT = snap_up(max(PSD_Y[1] + 0.185, PMOS_Y + P_HEAD + 0.36, CY_P + 0.51))
NWELL_BOTTOM = NMOS_Y + N_WIDTH + 0.37
assert NWELL_BOTTOM <= PMOS_Y - 0.31

# read stack beside the 6T, the replica stack beside it, then the substrate tie
READ_X = snap_up(max(P_END + 0.62, N_END + 0.21))
REPLICA_X = READ_X + READ_W + 1.0
TAP_X = REPLICA_X + READ_W + 0.53
ACCESS_GATE = (CELL_HEIGHT - 0.2 - READ_L, CELL_HEIGHT - 0.2)
DRIVE_GATE = (ACCESS_GATE[0] - POLY_SPACE - READ_L, ACCESS_GATE[0] - POLY_SPACE)


def read_strip(canvas, x):
    """One read stack in y: VSS contact at 0, drive gate, access gate, bitline contact at the top."""
    canvas.box(ACTIV, x, 0, x + READ_W, CELL_HEIGHT)
    for cx in contact_rows(READ_W):
        canvas.cont(x + cx, 0)
        canvas.cont(x + cx, CELL_HEIGHT)
    drive = (x - 0.22, sum(DRIVE_GATE) / 2)
    access = (x + READ_W + 0.22, sum(ACCESS_GATE) / 2)
    # drive gate, pad on the left
    canvas.box(POLY, x - 0.37, DRIVE_GATE[0], x + READ_W + POLY_ENDCAP, DRIVE_GATE[1])
    canvas.box(POLY, x - 0.37, drive[1] - 0.15, x - 0.07, drive[1] + 0.15)
    canvas.cont(*drive)
    # access gate, pad on the right
    canvas.box(POLY, x - POLY_ENDCAP, ACCESS_GATE[0], x + READ_W + 0.37, ACCESS_GATE[1])
    canvas.box(POLY, x + READ_W + 0.07, access[1] - 0.15, x + READ_W + 0.37, access[1] + 0.15)
    canvas.cont(*access)
    return drive, access


def bitline_contact(canvas, x):
    """The read stack's shared bitline contact: M1, via and the M2 bitline."""
    h = CELL_HEIGHT
    centre = x + READ_W / 2
    canvas.box(METAL1, x - 0.02, h - 0.17, x + READ_W - 0.045, h)
    canvas.via1(centre, h)
    canvas.box(METAL2, centre - 0.1, 0, centre + 0.1, h)


def bit_cell(canvas, tied):
    """One 8T cell and the replica stack beside it. tied: WWL and RWL held at VSS."""
    h = CELL_HEIGHT
    nc, pc = N_CONTACTS, P_CONTACTS

    # NMOS row
    canvas.box(ACTIV, 0, NMOS_Y, N_END, NMOS_Y + N_WIDTH)
    for x in nc.values():
        for cy in contact_rows(N_WIDTH):
            canvas.cont(x, NMOS_Y + cy)

    # PMOS row with contact heads
    canvas.box(ACTIV, P_START, CHANNEL[0], P_END, CHANNEL[1])
    for x0, x1 in P_HEADS:
        canvas.box(ACTIV, x0, PMOS_Y, x1, PMOS_Y + P_HEAD)
    for x in pc.values():
        canvas.cont(x, CY_P)
    canvas.box(PSD, P_START - 0.18, PSD_Y[0], P_END + 0.18, PSD_Y[1])
    canvas.box(NWELL, P_START - 0.31, NWELL_BOTTOM, P_END + 0.31, h)

    # well tie under the VDD rail, shared with the mirrored cell
    tie = (P_START + 0.13, P_END - 0.15)
    canvas.box(ACTIV, tie[0], h - 0.15, tie[1], h)
    x = tie[0] + 0.2
    while x <= tie[1] - 0.2:
        if abs(x - pc["vdd"]) > 0.3:
            canvas.cont(x, h)
        x += 0.4

    # gates: QB drives the Q-side pull-down and pull-up, Q the QB side
    canvas.box(POLY, PULLDOWN_Q[0], PULL_LOW, PULLDOWN_Q[1], PULL_HIGH)
    canvas.box(POLY, PULLUP_Q[0], CHANNEL[0] - POLY_ENDCAP, PULLUP_Q[1], PULL_HIGH)
    canvas.box(POLY, QB_GATE_X - 0.15, QB_WIRE - 0.15, QB_GATE_X + 0.15, QB_WIRE + 0.15)
    canvas.cont(QB_GATE_X, QB_WIRE)
    canvas.box(POLY, PULLDOWN_QB[0], PULL_LOW, PULLDOWN_QB[1], PULL_HIGH)
    canvas.box(POLY, PULLUP_QB[0], CHANNEL[0] - POLY_ENDCAP, PULLUP_QB[1], PULL_HIGH)
    canvas.box(POLY, Q_GATE_X - 0.15, Q_WIRE - 0.15, Q_GATE_X + 0.15, Q_WIRE + 0.15)
    canvas.cont(Q_GATE_X, Q_WIRE)

    # write wordline: both access gates and a bar below the row
    for x0, x1 in (ACCESS_Q, ACCESS_QB):
        canvas.box(POLY, x0, WWL_BAR[0], x1, NMOS_Y + N_WIDTH + POLY_ENDCAP)
    canvas.box(POLY, -0.5, WWL_BAR[0], ACCESS_QB[1], WWL_BAR[1])
    canvas.box(POLY, -0.5, WWL_BAR[0], -0.2, WWL_BAR[0] + 0.3)
    canvas.cont(-0.35, WWL_BAR[0] + 0.15)
    canvas.box(METAL1, -0.52, WWL_BAR[0] - 0.01, -0.2, WWL_BAR[0] + 0.3)

    # Q: drain contacts and the QB-side gate
    canvas.box(METAL1, nc["q"] - 0.08, CY_N - 0.13, nc["q"] + 0.08, Q_WIRE + 0.08)
    canvas.box(METAL1, pc["q"] - 0.08, Q_WIRE - 0.08, Q_GATE_X + 0.13, Q_WIRE + 0.08)
    canvas.box(METAL1, pc["q"] - 0.08, Q_WIRE - 0.08, pc["q"] + 0.08, CY_P + 0.13)
    # QB: drain contacts, the Q-side gate and the read stack's drive gate
    canvas.box(METAL1, nc["qb"] - 0.08, CY_N - 0.13, QB_JOG + 0.08, CY_N + 0.13)
    canvas.box(METAL1, QB_JOG - 0.08, CY_N - 0.13, QB_JOG + 0.08, QB_WIRE + 0.08)
    canvas.box(METAL1, QB_GATE_X - 0.13, QB_WIRE - 0.08, READ_X - 0.09, QB_WIRE + 0.08)
    canvas.box(METAL1, QB_JOG - 0.08, QB_WIRE - 0.08, pc["qb"] + 0.08, CY_P + 0.13)
    drive_y = sum(DRIVE_GATE) / 2
    canvas.box(METAL1, READ_X - 0.35, min(QB_WIRE, drive_y) - 0.08, READ_X - 0.09, drive_y + 0.13)

    # supplies
    canvas.box(METAL1, nc["vss"] - 0.08, 0, nc["vss"] + 0.08, CY_N + 0.13)
    canvas.box(METAL1, pc["vdd"] - 0.08, CY_P - 0.13, pc["vdd"] + 0.08, h)
    canvas.box(METAL1, 0.0, h - 0.2, READ_X - 0.27, h)
    canvas.via1(pc["vdd"], h)
    canvas.box(METAL2, pc["vdd"] - 0.1, 0, pc["vdd"] + 0.1, h)
    canvas.box(METAL1, -0.52 if tied else 0.0, 0, TAP_X + 0.3, 0.1)

    # write bitlines
    for x in (nc["wbl"], nc["wblb"]):
        canvas.box(METAL1, x - 0.155, NMOS_Y - 0.005, x + 0.155, NMOS_Y + N_WIDTH + 0.005)
        canvas.via1(x, CY_N)
        canvas.box(METAL2, x - 0.1, 0, x + 0.1, h)

    # read stack and its bitline
    _, access = read_strip(canvas, READ_X)
    bitline_contact(canvas, READ_X)
    canvas.box(METAL1, access[0] - 0.085, access[1] - 0.21, access[0] + 0.175, access[1] + 0.14)
    if tied:
        canvas.box(METAL1, access[0] - 0.08, 0, access[0] + 0.08, access[1] + 0.13)
        canvas.box(METAL1, -0.52, 0.0, -0.2, WWL_BAR[0] + 0.3)

    # replica stack: access gate on VSS, drive gate on VDD
    drive_r, access_r = read_strip(canvas, REPLICA_X)
    bitline_contact(canvas, REPLICA_X)
    canvas.box(METAL1, drive_r[0] - 0.2, drive_r[1] - 0.16, drive_r[0] + 0.085, drive_r[1] + 0.16)
    canvas.via1(drive_r[0] - 0.09, drive_r[1])
    canvas.box(METAL2, drive_r[0] - 0.19, 0, drive_r[0] + 0.01, h)
    canvas.box(METAL1, access_r[0] - 0.08, access_r[1] - 0.13, TAP_X + 0.3, access_r[1] + 0.13)

    # substrate tie, VSS in y
    canvas.box(ACTIV, TAP_X, 0, TAP_X + 0.3, h)
    canvas.box(PSD, TAP_X - 0.03, 0, TAP_X + 0.33, h)
    canvas.box(METAL1, TAP_X, 0, TAP_X + 0.3, h)
    y = 0.0
    while y < h - 0.4:
        canvas.cont(TAP_X + 0.15, y)
        y += 0.6
    return {"wwl": (-0.36, WWL_BAR[0] + 0.145), "rwl": access}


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
        ports[instance + "/q"] = canvas.point((P_CONTACTS["q"] + Q_GATE_X) / 2, Q_WIRE)
        ports[instance + "/qb"] = canvas.point(P_CONTACTS["qb"] + 0.1, QB_WIRE)
        if row in (0, 7):
            name = "0" if row == 0 else "127"
            ports["WWL" + name] = canvas.point(*pins["wwl"])
            ports["RWL" + name] = canvas.point(*pins["rwl"])

    # column ends: the outer halves of the VSS rail and contacts
    edge = Canvas(top)
    for y0, y1 in ((-0.15, 0), (8 * h, 8 * h + 0.15)):
        for x in (READ_X, REPLICA_X):
            edge.box(ACTIV, x, y0, x + READ_W, y1)
        edge.box(ACTIV, TAP_X, y0, TAP_X + 0.3, y1)
        edge.box(PSD, TAP_X - 0.03, y0 - 0.03 * (y0 < 0), TAP_X + 0.33, y1 + 0.03 * (y1 > 0))
    for y0, y1 in ((-0.1, 0), (8 * h, 8 * h + 0.1)):
        edge.box(METAL1, 0.0, y0, TAP_X + 0.3, y1)
    edge.box(METAL1, TAP_X, -0.15, TAP_X + 0.3, 8 * h + 0.15)

    # clamps on RBL and RBLR above the column's top end, sharing its VSS contacts
    for x, gate in ((READ_X, "CLAMP"), (REPLICA_X, "PARK")):
        ports[gate] = clamp(edge, x, 8 * h)
    return ports


def clamp(canvas, x, y):
    """A read-stack-sized NMOS in y from the VSS contact at y: gate, then the bitline drain."""
    gate = (y + 0.19, y + 0.19 + READ_L)
    drain = gate[1] + 0.19
    canvas.box(ACTIV, x, y, x + READ_W, drain + 0.15)
    for cx in contact_rows(READ_W):
        canvas.cont(x + cx, drain)
    canvas.box(POLY, x - 0.37, gate[0], x + READ_W + POLY_ENDCAP, gate[1])
    canvas.box(POLY, x - 0.37, gate[0], x - 0.07, gate[0] + 0.5)
    pad = (x - 0.22, gate[0] + 0.31)
    canvas.cont(*pad)
    canvas.box(METAL1, x - 0.35, pad[1] - 0.13, x - 0.14, pad[1] + 0.3)

    # drain up to the bitline on Metal2
    centre = x + READ_W / 2
    canvas.box(METAL1, centre - 0.105, drain - 0.215, centre + 0.105, drain + 0.215)
    canvas.via1(centre, drain)
    canvas.box(METAL2, centre - 0.1, y - 0.1, centre + 0.1, drain + 0.145)
    return canvas.point(*pad)


# bank row below the column: code units in y (L along y), one row in x
UNIT_W, UNIT_L = CODE_UNIT
UNIT_HEAD = max(UNIT_W, 0.3)
UNIT_PITCH = UNIT_W + POLY_ENDCAP + POLY_SPACE + 0.37
UNIT_X = 2.0
GATE_TOP = -1.5
GATE_BOTTOM = GATE_TOP - UNIT_L
RAIL = (GATE_BOTTOM - 0.90, GATE_BOTTOM - 0.56)
RBL_BUS = (GATE_TOP + 0.12, GATE_TOP + 0.32)
RBLR_BUS = (GATE_TOP + 0.625, GATE_TOP + 0.825)
STACK_Y = GATE_TOP + 0.725
BUS_TOP = GATE_BOTTOM - 1.4
BUS_PITCH = 0.45
BUSES = ["CMPB3", "CMPBR3", "CMPB2", "CMPBR2", "CMPB1", "CMPBR1", "CMPB0", "CMPBR0", "MBIAS", "MRG_ENB"]

# margin strip: device and switch fingers share one diffusion, so one width
MARGIN_W, MARGIN_L, _ = MARGIN_DEVICE
assert MARGIN_SWITCH[:2] == (MARGIN_W, MARGIN_L), "the margin device and switch share one strip"
MARGIN_SLOTS = ["VDD", "MS", "VDD", "MS", "RBL", "MS", "VDD"]
MARGIN_GATES = ["M", "M", "M", "S", "S", "M"]
assert (MARGIN_GATES.count("M"), MARGIN_GATES.count("S")) == (MARGIN_DEVICE[2], MARGIN_SWITCH[2])
MARGIN_HEIGHT = 2 * END_SLOT + 5 * MID_SLOT + 6 * MARGIN_L
MARGIN_X = UNIT_X - 0.72 - MARGIN_W - 0.9
MARGIN_Y = GATE_TOP + 0.3 - MARGIN_HEIGHT


def bus_y(name):
    return BUS_TOP - 0.1 - BUS_PITCH * BUSES.index(name)


# where each bus is tapped, so that it ends at its last stub
BUS_TAPS = {name: [] for name in BUSES}


def gate_stub(canvas, x, y, bus):
    """Via from a gate pad's M1 down an M2 stub to its M3 bus."""
    BUS_TAPS[bus].append(canvas.point(x, y)[0])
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
    centre = x + UNIT_W / 2
    head = (centre - UNIT_HEAD / 2, centre + UNIT_HEAD / 2)
    canvas.box(ACTIV, x, GATE_BOTTOM - 0.07, x + UNIT_W, GATE_TOP + 0.07)
    canvas.box(ACTIV, head[0], GATE_BOTTOM - 0.37, head[1], GATE_BOTTOM - 0.07)
    canvas.box(ACTIV, head[0], GATE_TOP + 0.07, head[1], GATE_TOP + 0.37)
    canvas.cont(centre, GATE_BOTTOM - 0.22)
    canvas.cont(centre, GATE_TOP + 0.22)
    canvas.box(POLY, x - POLY_ENDCAP, GATE_BOTTOM, x + UNIT_W + POLY_ENDCAP, GATE_TOP)
    canvas.box(POLY, x - 0.37, GATE_BOTTOM + 0.2, x, GATE_BOTTOM + 0.5)
    pad = (x - 0.22, GATE_BOTTOM + 0.35)
    canvas.cont(*pad)
    canvas.box(METAL1, x - 0.325, GATE_BOTTOM + 0.13, x - 0.115, GATE_BOTTOM + 0.57)

    # source to the rail
    canvas.box(METAL1, centre - 0.08, RAIL[0], centre + 0.08, GATE_BOTTOM - 0.09)
    # drain
    canvas.box(METAL1, centre - 0.155, GATE_TOP + 0.07, centre + 0.155, GATE_TOP + 0.37)
    if kind == "dummy":
        canvas.box(METAL1, x - 0.325, RAIL[0], centre + 0.08, GATE_BOTTOM - 0.09)
        canvas.box(METAL1, x - 0.325, RAIL[0], x - 0.115, GATE_BOTTOM + 0.57)
        return
    if kind == "column":
        canvas.via1(centre, GATE_TOP + 0.22)
        gate_stub(canvas, *pad, f"CMPB{bit}")
    else:
        canvas.box(METAL1, centre - 0.105, GATE_TOP + 0.07, centre + 0.105, STACK_Y + 0.145)
        via_stack(canvas, centre, STACK_Y)
        gate_stub(canvas, *pad, f"CMPBR{bit}")


def margin_strip(canvas, x, y, replica):
    """Margin device (gate MBIAS) and its switch in one strip in y.
    Slots from the bottom: VDD, MS, VDD, MS, RBL, MS, VDD; gates M M M S S M."""
    width, length = MARGIN_W, MARGIN_L
    right = x + width
    slots, gates = [], []
    edge = y
    for k, net in enumerate(MARGIN_SLOTS):
        size = END_SLOT if k in (0, len(MARGIN_SLOTS) - 1) else MID_SLOT
        centre = edge + (0.15 if k == 0 else size - 0.15 if k == len(MARGIN_SLOTS) - 1 else size / 2)
        slots.append((net, centre))
        edge += size
        if k < len(MARGIN_GATES):
            gates.append((MARGIN_GATES[k], edge))
            edge += length
    canvas.box(ACTIV, x, y, right, edge)
    for net, cy in slots:
        for cx in contact_rows(width):
            canvas.cont(x + cx, cy)
        if net == "VDD":
            canvas.box(METAL1, x, cy - 0.08, right + 1.1, cy + 0.08)
        else:
            canvas.box(METAL1, x, cy - 0.145, right, cy + 0.145)
        if net == "MS":
            canvas.via1(x + 0.15, cy)
    for kind, y0 in gates:
        if kind == "M":
            canvas.box(POLY, x - 0.66, y0, right + POLY_ENDCAP, y0 + length)
        else:
            canvas.box(POLY, x - POLY_ENDCAP, y0, right + 0.66, y0 + length)
    margin_gates = [y0 for kind, y0 in gates if kind == "M"]
    switch_gates = [y0 for kind, y0 in gates if kind == "S"]
    canvas.box(POLY, x - 0.66, margin_gates[0], x - 0.36, margin_gates[-1] + length)
    canvas.box(POLY, right + 0.36, switch_gates[0], right + 0.66, switch_gates[-1] + length)

    # MS node on M2 over the strip's left edge
    ms = [cy for net, cy in slots if net == "MS"]
    canvas.box(METAL2, x + 0.05, ms[0] - 0.145, x + 0.25, ms[-1] + 0.145)
    # margin gate on the left spine
    margin_pad = (x - 0.51, margin_gates[0] + length / 2)
    canvas.cont(*margin_pad)
    canvas.box(METAL1, x - 0.67, margin_pad[1] - 0.155, x - 0.36, margin_pad[1] + 0.155)
    gate_stub(canvas, *margin_pad, "MBIAS")
    # switch gate on the right spine: MRG_ENB, or VDD in the replica's bank
    switch_pad = (right + 0.51, switch_gates[0] + length / 2)
    canvas.cont(*switch_pad)
    if replica:
        canvas.box(METAL1, right + 0.355, switch_pad[1] - 0.155, right + 1.1, switch_pad[1] + 0.155)
    else:
        canvas.box(METAL1, right + 0.355, switch_pad[1] - 0.155, right + 0.665, switch_pad[1] + 0.155)
        gate_stub(canvas, *switch_pad, "MRG_ENB")
    # switch output on an M2 riser
    output = (right - 0.25, next(cy for net, cy in slots if net == "RBL"))
    canvas.via1(*output)
    top = STACK_Y + 0.195 if replica else RBL_BUS[1]
    canvas.box(METAL2, output[0] - 0.1, output[1] - 0.145, output[0] + 0.1, top)
    if replica:
        canvas.via2(output[0], STACK_Y)
    # VDD in y, down to the rail
    canvas.box(METAL1, right + 0.9, RAIL[0], right + 1.1, slots[-1][1] + 0.08)
    return output


def unit_kinds():
    """Unit order in x: dummies, interleaved column and replica units, dummies.
    Each bit's pairs alternate column-replica and replica-column, so both banks' units
    of that bit share one centroid."""
    order = [("dummy", None)] * DUMMIES
    seen = {bit: 0 for bit in CODE_BITS}
    for bit in UNIT_ORDER:
        units = [("column", bit), ("replica", bit)]
        order += units if seen[bit] % 2 == 0 else units[::-1]
        seen[bit] += 1
    return order + [("dummy", None)] * DUMMIES


def bank_row(top):
    canvas = Canvas(top)
    kinds = unit_kinds()
    xs = [UNIT_X + UNIT_PITCH * i for i in range(len(kinds))]
    for x, (kind, bit) in zip(xs, kinds):
        code_unit(canvas, x, kind, bit)
    columns = [x + UNIT_W / 2 for x, (kind, _) in zip(xs, kinds) if kind == "column"]
    replicas = [x + UNIT_W / 2 for x, (kind, _) in zip(xs, kinds) if kind == "replica"]

    # dummies tied to VDD: drains joined over the row's ends and down to the rail
    left, right = xs[0], xs[-1]
    canvas.box(METAL1, left - 0.72, GATE_TOP + 0.07, xs[DUMMIES - 1] + UNIT_W / 2 + 0.155, GATE_TOP + 0.37)
    canvas.box(METAL1, left - 0.72, RAIL[0], left - 0.52, STACK_Y + 0.145)
    canvas.box(METAL1, xs[-DUMMIES] + UNIT_W / 2 - 0.155, GATE_TOP + 0.07, right + 0.65, GATE_TOP + 0.37)
    canvas.box(METAL1, right + 0.45, RAIL[0], right + 0.65, GATE_TOP + 0.37)

    # margin devices: the column's at the left end, the replica's at the right
    replica_x = right + 1.56
    margin_strip(canvas, MARGIN_X, MARGIN_Y, replica=False)
    margin_strip(canvas, replica_x, MARGIN_Y, replica=True)

    # bitline buses over the drains: RBL on M2, RBLR on M3
    canvas.box(METAL2, MARGIN_X + MARGIN_W - 0.35, RBL_BUS[0], columns[-1] + 0.15, RBL_BUS[1])
    canvas.box(METAL3, replicas[0] - 0.195, RBLR_BUS[0], replica_x + MARGIN_W - 0.05, RBLR_BUS[1])

    # rail, well tie, implant and well
    west, east = MARGIN_X - 0.8, replica_x + MARGIN_W + 1.2
    canvas.box(METAL1, west + 0.1, RAIL[0], east, RAIL[1])
    canvas.box(ACTIV, west + 0.2, GATE_BOTTOM - 0.88, east - 0.1, GATE_BOTTOM - 0.58)
    x = west + 0.4
    while x < east - 0.3:
        canvas.cont(x, GATE_BOTTOM - 0.73)
        x += 0.5
    canvas.box(PSD, MARGIN_X - 0.3, GATE_BOTTOM - 0.55, replica_x + MARGIN_W + 0.3, GATE_TOP + 0.55)
    canvas.box(NWELL, west - 0.1, GATE_BOTTOM - 1.12, east + 0.2, GATE_TOP + 0.68)

    # gate buses, each from the row's west end to its last stub
    for name in BUSES:
        y = bus_y(name)
        canvas.box(METAL3, west - 0.6, y - 0.1, max(BUS_TAPS[name]) + 0.15, y + 0.1)
        canvas.label(METAL3, name, west - 0.4, y)
    return replicas


# sense amplifier right of the column: NMOS on the column's VSS rail, PMOS above
SA_X = TAP_X + 0.9
SA_NMOS_Y = 0.5
SA_X_WIRE = SA_NMOS_Y + max(SA_N1[0], SA_N2[0]) + 0.31
SA_RBL_PAD = SA_X_WIRE + 0.44
SA_PMOS_Y = SA_RBL_PAD + 0.25


def sa_contacts(canvas, x, y, width):
    for cy in contact_rows(width):
        canvas.cont(x, y + cy)


def sense_amplifier(top, replicas):
    canvas = Canvas(top)
    x, yn, yp = SA_X, SA_NMOS_Y, SA_PMOS_Y
    w1, l1 = SA_N1
    wp1, lp1 = SA_P1
    w2, l2 = SA_N2
    wp2, lp2 = SA_P2
    gate_rbl = x + END_SLOT
    n1_end = gate_rbl + l1 + END_SLOT
    p1_end = gate_rbl + lp1 + END_SLOT
    gate_x = n1_end + 0.21 + 0.37
    head2 = max(w2, 0.3)
    cy2 = yn + w1 / 2
    p2 = (gate_x - END_SLOT, gate_x + lp2 + END_SLOT)
    right = max(p2[1], gate_x + l2 + 0.37)

    # first stage: N1 and P1, drains on X at the left, gates on RBL
    canvas.box(ACTIV, x, yn, n1_end, yn + w1)
    canvas.box(ACTIV, x, yp, p1_end, yp + wp1)
    sa_contacts(canvas, x + 0.15, yn, w1)
    sa_contacts(canvas, n1_end - 0.15, yn, w1)
    sa_contacts(canvas, x + 0.15, yp, wp1)
    sa_contacts(canvas, p1_end - 0.15, yp, wp1)
    canvas.box(POLY, gate_rbl, yn - POLY_ENDCAP, gate_rbl + l1, yn + w1 + POLY_ENDCAP)
    canvas.box(POLY, gate_rbl, yp - POLY_ENDCAP, gate_rbl + lp1, yp + wp1 + POLY_ENDCAP)
    canvas.box(POLY, gate_rbl, yn + w1, gate_rbl + min(l1, lp1), yp)
    canvas.box(POLY, gate_rbl + 0.1, SA_RBL_PAD - 0.15, gate_rbl + 0.4, SA_RBL_PAD + 0.15)
    canvas.cont(gate_rbl + 0.25, SA_RBL_PAD)

    # output stage: N2 with contact heads, P2; gates on X
    canvas.box(ACTIV, gate_x - 0.37, cy2 - w2 / 2, gate_x + l2 + 0.37, cy2 + w2 / 2)
    canvas.box(ACTIV, gate_x - 0.37, cy2 - head2 / 2, gate_x - 0.07, cy2 + head2 / 2)
    canvas.box(ACTIV, gate_x + l2 + 0.07, cy2 - head2 / 2, gate_x + l2 + 0.37, cy2 + head2 / 2)
    canvas.cont(gate_x - 0.22, cy2)
    canvas.cont(gate_x + l2 + 0.22, cy2)
    canvas.box(ACTIV, p2[0], yp, p2[1], yp + wp2)
    sa_contacts(canvas, p2[0] + 0.15, yp, wp2)
    sa_contacts(canvas, p2[1] - 0.15, yp, wp2)
    canvas.box(POLY, gate_x, cy2 - w2 / 2 - POLY_ENDCAP, gate_x + l2, cy2 + w2 / 2 + POLY_ENDCAP)
    canvas.box(POLY, gate_x, yp - POLY_ENDCAP, gate_x + lp2, yp + wp2 + POLY_ENDCAP)
    canvas.box(POLY, gate_x, cy2, gate_x + min(l2, lp2), yp)
    canvas.box(POLY, gate_x - 0.1, SA_X_WIRE - 0.15, gate_x + 0.2, SA_X_WIRE + 0.15)
    canvas.cont(gate_x + 0.05, SA_X_WIRE)

    # implant, well and its tie under the VDD rail
    top_p = yp + max(wp1, wp2)
    tie_y = top_p + 0.35
    canvas.box(PSD, x - 0.18, yp - 0.3, right + 0.18, top_p + 0.3)
    canvas.box(ACTIV, x, tie_y, right, tie_y + 0.3)
    cx = x + 0.2
    while cx < right - 0.15:
        canvas.cont(cx, tie_y + 0.15)
        cx += 0.5
    canvas.box(NWELL, x - 0.31, yp - 0.5, right + 0.31, tie_y + 0.55)

    # X, Q, supplies
    q_x = (gate_x + l2 + 0.22, p2[1] - 0.15)
    canvas.box(METAL1, x + 0.07, yn + 0.02, x + 0.23, yp + wp1 - 0.02)
    canvas.box(METAL1, x + 0.07, SA_X_WIRE - 0.08, gate_x + 0.18, SA_X_WIRE + 0.08)
    canvas.box(METAL1, min(q_x) - 0.08, cy2 - 0.13, max(q_x) + 0.08, yp + wp2 - 0.02)
    canvas.box(METAL1, n1_end - 0.23, -0.1, n1_end - 0.07, yn + w1 - 0.02)
    canvas.box(METAL1, gate_x - 0.3, -0.1, gate_x - 0.14, cy2 + 0.13)
    canvas.box(METAL1, TAP_X, -0.1, right + 0.2, 0.3)
    canvas.box(METAL1, p1_end - 0.23, yp + 0.02, p1_end - 0.07, tie_y + 0.33)
    canvas.box(METAL1, p2[0] + 0.07, yp + 0.02, p2[0] + 0.23, tie_y + 0.33)
    canvas.box(METAL1, x - 0.2, tie_y - 0.03, right + 0.2, tie_y + 0.33)

    # RBL: pad, and a riser from the bank's bus that passes the replica units' stacks in
    # a gap between two of them, then turns under the column's bottom edge
    riser = gate_rbl + 0.25
    canvas.box(METAL1, gate_rbl + 0.075, SA_RBL_PAD - 0.15, gate_rbl + 0.44, SA_RBL_PAD + 0.15)
    canvas.via1(riser, SA_RBL_PAD)
    gaps = [(a + b) / 2 for a, b in zip(replicas, replicas[1:]) if b - a >= 1.01 and (a + b) / 2 > REPLICA_X + 0.8]
    passing = min(gaps, key=lambda x: abs(x - riser))
    turn = -0.25
    canvas.box(METAL2, passing - 0.1, RBL_BUS[0], passing + 0.1, turn + 0.1)
    canvas.box(METAL2, min(passing, riser) - 0.1, turn - 0.1, max(passing, riser) + 0.1, turn + 0.1)
    canvas.box(METAL2, riser - 0.1, turn - 0.1, riser + 0.1, SA_RBL_PAD + 0.145)
    # VDD over M3 to the replica's VDD line
    via_stack(canvas, x, tie_y + 0.15)
    canvas.box(METAL3, REPLICA_VDD_X - 0.2, tie_y + 0.05, x + 0.145, tie_y + 0.25)
    canvas.via2(REPLICA_VDD_X, tie_y + 0.15)
    return (sum(q_x) / 2, SA_X_WIRE)


REPLICA_VDD_X = REPLICA_X - 0.31


def joins(top, first_replica):
    """Column to bank: bitlines down to their buses, VDD lines to the bank's rail."""
    canvas = Canvas(top)
    vdd = P_CONTACTS["vdd"]
    rbl, rblr = READ_X + READ_W / 2, REPLICA_X + READ_W / 2
    canvas.box(METAL2, rbl - 0.1, RBL_BUS[0], rbl + 0.1, 0)
    canvas.box(METAL2, rblr - 0.1, STACK_Y, rblr + 0.1, 0)
    canvas.box(METAL2, min(rblr, first_replica) - 0.1, STACK_Y - 0.1, max(rblr, first_replica) + 0.1, STACK_Y + 0.1)
    canvas.box(METAL2, vdd - 0.1, -0.745, vdd + 0.1, 0)
    canvas.box(METAL1, UNIT_X - 0.72, -0.8, vdd + 0.14, -0.4)
    canvas.via1(vdd, -0.6)
    canvas.box(METAL2, REPLICA_VDD_X - 0.1, -0.35, REPLICA_VDD_X + 0.1, 0)
    canvas.via2(vdd, -0.2)
    canvas.via2(REPLICA_VDD_X, -0.2)
    canvas.box(METAL3, vdd - 0.15, -0.3, REPLICA_VDD_X + 0.15, -0.1)


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/bacsub_slice.gds")
    library = gdstk.Library("bacsub", unit=1e-6, precision=1e-9)
    top = library.new_cell("bacsub_slice")
    ports = column(top)
    replicas = bank_row(top)
    ports["Q"] = sense_amplifier(top, replicas)
    joins(top, replicas[0])
    labels = Canvas(top)
    for name, (x, y) in ports.items():
        labels.label(METAL1, name, x, y)
    bitlines = (("WBL", N_CONTACTS["wbl"]), ("WBLB", N_CONTACTS["wblb"]),
                ("RBL", READ_X + READ_W / 2), ("RBLR", REPLICA_X + READ_W / 2))
    for name, x in bitlines:
        labels.label(METAL2, name, x, 1.0)
    labels.label(METAL1, "VSS", TAP_X + 0.15, 1.0)
    labels.label(METAL1, "VDD", UNIT_X, RAIL[0] + 0.17)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    print(f"layout: wrote {out}")


if __name__ == "__main__":
    main()
