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
# bits of the units, one line a gate row from the top and five unit strips across,
# centred on bit 0 so that every bit's centroid is the bank's centre
BANK_ROWS = [[3, 3, 2, 3, 3], [2, 1, 0, 1, 2], [3, 3, 2, 3, 3]]
STRIPS = len(BANK_ROWS[0])
assert all(sum(row.count(bit) for row in BANK_ROWS) == count for bit, count in CODE_BITS.items())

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
    """Draws into one cell at an offset, mirrored in y (flip) or in x (mirror)."""

    def __init__(self, cell, x=0.0, y=0.0, flip=False, mirror=False):
        self.cell = cell
        self.x = x
        self.y = y
        self.flip = flip
        self.mirror = mirror

    def point(self, x, y):
        if self.flip:
            y = -y
        if self.mirror:
            x = -x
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

# Metal2 tracks over the cell: WBL, WBLB, VDD, RBL. VDD runs between WBLB and RBL to
# shield the read bitline from the write bitline's swing.
M2_WIDTH = 0.2
M2_SPACE = 0.21
VDD_X = N_CONTACTS["wblb"] + M2_WIDTH + M2_SPACE
RBL_X = VDD_X + M2_WIDTH + M2_SPACE

# read stack beside the 6T, then the substrate tie
READ_X = snap_up(max(P_END + 0.62, N_END + 0.21, RBL_X - READ_W / 2, VDD_X + 0.105 + 0.18 + 0.02))
RBL_X = READ_X + READ_W / 2
TAP_X = READ_X + READ_W + 0.575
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



# column pitch: the cell with its tie, clear of the next column's wordline pad, and five
# code unit strips; a multiple of five grid steps so that the strips stay on the grid
UNIT_W, UNIT_L = CODE_UNIT
PITCH = math.ceil(max(TAP_X + 0.3 + 0.18 + 0.52, STRIPS * (UNIT_W + 2 * POLY_ENDCAP + 0.37)) / (STRIPS * GRID) - 1e-6) * STRIPS * GRID
PITCH = round(PITCH, 4)
UNIT_PITCH = round(PITCH / STRIPS, 4)


def cell_rails(canvas, tied):
    """VSS rail at y = 0, shared with the mirrored neighbour, and the tie strip in y."""
    canvas.box(METAL1, -0.52 if tied else 0.0, 0, TAP_X + 0.3, 0.1)
    tie_strip(canvas)


def tie_strip(canvas):
    """Substrate tie in y at TAP_X, one cell high."""
    h = CELL_HEIGHT
    canvas.box(ACTIV, TAP_X, 0, TAP_X + 0.3, h)
    canvas.box(PSD, TAP_X - 0.03, 0, TAP_X + 0.33, h)
    canvas.box(METAL1, TAP_X, 0, TAP_X + 0.3, h)
    y = 0.0
    while y < h - 0.4:
        canvas.cont(TAP_X + 0.15, y)
        y += 0.6


def bit_cell(canvas, tied):
    """One 8T cell. tied: WWL and RWL held at VSS."""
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

    # supplies: VDD rail out to the VDD line between WBLB and RBL
    canvas.box(METAL1, nc["vss"] - 0.08, 0, nc["vss"] + 0.08, CY_N + 0.13)
    canvas.box(METAL1, pc["vdd"] - 0.08, CY_P - 0.13, pc["vdd"] + 0.08, h)
    canvas.box(METAL1, 0.0, h - 0.2, VDD_X + 0.105, h)
    canvas.via1(VDD_X, h)
    canvas.box(METAL2, VDD_X - 0.1, 0, VDD_X + 0.1, h)
    cell_rails(canvas, tied)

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
    return {"wwl": (-0.36, WWL_BAR[0] + 0.145), "rwl": access}


def replica_stack(canvas):
    """One replica read stack at the read stack's place: access gate on VSS, drive gate on VDD."""
    h = CELL_HEIGHT
    drive, access = read_strip(canvas, READ_X)
    bitline_contact(canvas, READ_X)
    canvas.box(METAL1, drive[0] - 0.2, drive[1] - 0.16, drive[0] + 0.085, drive[1] + 0.16)
    canvas.via1(VDD_X, drive[1])
    canvas.box(METAL2, VDD_X - 0.1, 0, VDD_X + 0.1, h)
    canvas.box(METAL1, access[0] - 0.08, access[1] - 0.13, TAP_X + 0.3, access[1] + 0.13)
    canvas.box(METAL1, READ_X - 0.6, 0, TAP_X + 0.3, 0.1)
    tie_strip(canvas)


def columns(top):
    """The critical column and the replica column, eight rows each, rows 0 and 127 at the ends."""
    h = CELL_HEIGHT
    ports = {}
    for row in range(8):
        flip = row % 2 == 1
        base = (row + 1) * h if flip else row * h
        canvas = Canvas(top, 0, base, flip=flip)
        pins = bit_cell(canvas, tied=row not in (0, 7))
        replica_stack(Canvas(top, PITCH, base, flip=flip))
        # latch nodes named as in the schematic, so that benches can set the stored bit
        instance = f"xc{row}"
        ports[instance + "/q"] = canvas.point((P_CONTACTS["q"] + Q_GATE_X) / 2, Q_WIRE)
        ports[instance + "/qb"] = canvas.point(P_CONTACTS["qb"] + 0.1, QB_WIRE)
        if row in (0, 7):
            name = "0" if row == 0 else "127"
            ports["WWL" + name] = canvas.point(*pins["wwl"])
            ports["RWL" + name] = canvas.point(*pins["rwl"])

    # column ends: the outer halves of the VSS rails and contacts, joined over both columns
    edge = Canvas(top)
    for y0, y1 in ((-0.15, 0), (8 * h, 8 * h + 0.15)):
        for x in (READ_X, TAP_X, PITCH + READ_X, PITCH + TAP_X):
            edge.box(ACTIV, x, y0, x + 0.3, y1)
        for x in (TAP_X, PITCH + TAP_X):
            edge.box(PSD, x - 0.03, y0 - 0.03 * (y0 < 0), x + 0.33, y1 + 0.03 * (y1 > 0))
    for y0, y1 in ((-0.16, 0), (8 * h, 8 * h + 0.16)):
        edge.box(METAL1, 0.0, y0, PITCH + TAP_X + 0.3, y1)
    for x in (TAP_X, PITCH + TAP_X):
        edge.box(METAL1, x, -0.15, x + 0.3, 8 * h + 0.15)
    return ports


# Bank under each column: five strips of three code units in y (L along y), the strips'
# middle VDD source and lower RBL drain shared between gate rows. The strips sit on a
# pitch of one fifth of the column pitch, so the banks of neighbouring columns continue
# the same grid. Each strip leaves one Metal2 track free between its gate pads, which
# carries RBL (strip 3), VSS (strip 1) and VDD (strip 2) through the bank.
SLOT = snap((UNIT_PITCH - 0.44) / 2)
UNIT_X0 = snap(RBL_X - SLOT - 3 * UNIT_PITCH)
STRIP_X = [snap(UNIT_X0 + UNIT_PITCH * i) for i in range(STRIPS)]
VSS_X = STRIP_X[1] + SLOT
VDD_BANK_X = STRIP_X[2] + SLOT
assert abs(STRIP_X[3] + SLOT - RBL_X) < 1e-6

BANK_NWELL_TOP = -0.5
TOP_TIE = (-1.1, -0.8)
UNIT_TOP = TOP_TIE[0] - 0.03 - 0.18
STRIP_SLOTS = ["RBL", "VDD", "RBL", "VDD"]


def strip_plan():
    """Contact slot centres and gate spans of a strip, from the top."""
    y = UNIT_TOP
    slots, gates = [], []
    for k, net in enumerate(STRIP_SLOTS):
        last = k == len(STRIP_SLOTS) - 1
        if k == 0:
            slots.append((net, y - 0.15))
            y -= END_SLOT
        else:
            slots.append((net, y - 0.19))
            y -= END_SLOT if last else MID_SLOT
        if not last:
            gates.append((y, y - UNIT_L))
            y -= UNIT_L
    return slots, gates, y


SLOTS, GATES, UNIT_BOTTOM = strip_plan()
BOTTOM_TIE = (UNIT_BOTTOM - 0.51, UNIT_BOTTOM - 0.21)


def track_y(row, bit):
    """The gate line of one bit in one gate row, spread evenly over the gate."""
    bits = sorted(set(BANK_ROWS[row]), reverse=True)
    top, bottom = GATES[row]
    return top - (bits.index(bit) + 1) * (top - bottom) / (len(bits) + 1)


def via_stack(canvas, x, y):
    """M1 to M3 at one point, on an M2 pad."""
    canvas.via1(x, y)
    canvas.box(METAL2, x - 0.195, y - 0.195, x + 0.195, y + 0.195)
    canvas.via2(x, y)


def gate_pad(canvas, x, y):
    """Poly pad left of a strip's gate, with its contact and M1."""
    canvas.box(POLY, x - 0.37, y - 0.15, x, y + 0.15)
    canvas.cont(x - 0.22, y)
    canvas.box(METAL1, x - 0.325, y - 0.22, x - 0.115, y + 0.22)
    return x - 0.22, y


def unit_strip(canvas, x, strip, dummy=False):
    """Three code units in one diffusion; a dummy has every node on VDD."""
    canvas.box(ACTIV, x, UNIT_TOP, x + UNIT_W, UNIT_BOTTOM)
    for _, y in SLOTS:
        canvas.cont(x + UNIT_W / 2, y)
    for row, (top, bottom) in enumerate(GATES):
        canvas.box(POLY, x - POLY_ENDCAP, bottom, x + UNIT_W + POLY_ENDCAP, top)
        if dummy:
            gate_pad(canvas, x, (top + bottom) / 2)
        else:
            via_stack(canvas, *gate_pad(canvas, x, track_y(row, BANK_ROWS[row][strip])))
    if dummy:
        canvas.box(METAL1, x - 0.325, SLOTS[-1][1], x - 0.115, SLOTS[0][1] + 0.13)
        for net, y in SLOTS:
            canvas.box(METAL1, x - 0.325, y - 0.13, x + UNIT_W / 2 + 0.08, y + 0.13)


def bank(canvas, bitline_x):
    """One column's bank: its strips and their drain lines to the bitline."""
    for i, x in enumerate(STRIP_X):
        unit_strip(canvas, x, i)
    for net, y in SLOTS:
        if net == "RBL":
            canvas.box(METAL1, STRIP_X[0] - 0.005, y - 0.13, STRIP_X[-1] + UNIT_W + 0.005, y + 0.13)
            canvas.via1(bitline_x, y)


# margin strip: device and switch fingers share one diffusion, so one width
MARGIN_W, MARGIN_L, _ = MARGIN_DEVICE
assert MARGIN_SWITCH[:2] == (MARGIN_W, MARGIN_L), "the margin device and switch share one strip"
MARGIN_SLOTS = ["VDD", "MS", "VDD", "MS", "RBL", "MS", "VDD"]
MARGIN_GATES = ["M", "M", "M", "S", "S", "M"]
assert (MARGIN_GATES.count("M"), MARGIN_GATES.count("S")) == (MARGIN_DEVICE[2], MARGIN_SWITCH[2])
MARGIN_HEIGHT = 2 * END_SLOT + 5 * MID_SLOT + 6 * MARGIN_L
MARGIN_X = RBL_X + 0.25 - MARGIN_W
MARGIN_TOP = BOTTOM_TIE[0] - 0.03 - 0.18
MARGIN_Y = MARGIN_TOP - MARGIN_HEIGHT


def margin_strip(canvas, replica, vdd_bottom):
    """Margin device (gate MBIAS) and its switch in one strip in y, output on the bitline.
    Slots from the bottom: VDD, MS, VDD, MS, RBL, MS, VDD; gates M M M S S M."""
    x, y = MARGIN_X, MARGIN_Y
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
    canvas.box(PSD, x - 0.3, y - 0.18, right + 0.3, edge + 0.18)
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
    # margin gate on the left spine, switch gate on the right: MRG_ENB, or VDD in the replica
    margin_pad = (x - 0.51, margin_gates[0] + length / 2)
    canvas.cont(*margin_pad)
    canvas.box(METAL1, x - 0.67, margin_pad[1] - 0.155, x - 0.36, margin_pad[1] + 0.155)
    via_stack(canvas, *margin_pad)
    switch_pad = (right + 0.51, switch_gates[0] + length / 2)
    canvas.cont(*switch_pad)
    if replica:
        canvas.box(METAL1, right + 0.355, switch_pad[1] - 0.155, right + 1.1, switch_pad[1] + 0.155)
    else:
        canvas.box(METAL1, right + 0.355, switch_pad[1] - 0.155, right + 0.665, switch_pad[1] + 0.155)
        via_stack(canvas, *switch_pad)
    # output on the bitline, which passes over the strip
    canvas.via1(right - 0.25, next(cy for net, cy in slots if net == "RBL"))
    # VDD in y, from the bank's lower rail down to the sense amplifier's rail
    canvas.box(METAL1, right + 0.9, vdd_bottom, right + 1.1, SLOTS[-1][1])
    return margin_pad, switch_pad


# sense amplifier under the margin strip, mirrored in x so that its input lies under the
# bitline; NMOS at the bottom on its VSS rail, PMOS above in the bank's N-well
SA_NMOS_Y = 0.5
SA_X_WIRE = SA_NMOS_Y + max(SA_N1[0], SA_N2[0]) + 0.31
SA_RBL_PAD = SA_X_WIRE + 0.44
SA_PMOS_Y = SA_RBL_PAD + 0.25
SA_INPUT = END_SLOT + 0.25
SA_TIE = SA_PMOS_Y + max(SA_P1[0], SA_P2[0]) + 0.35
SA_X = RBL_X + SA_INPUT
SA_Y = MARGIN_Y - 0.18 - 0.03 - SA_TIE - 0.3


def sa_contacts(canvas, x, y, width):
    for cy in contact_rows(width):
        canvas.cont(x, y + cy)


def sense_amplifier(canvas):
    """Both stages in local coordinates: x from the first stage's X contacts, y from the VSS rail."""
    x, yn, yp = 0.0, SA_NMOS_Y, SA_PMOS_Y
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
    canvas.cont(SA_INPUT, SA_RBL_PAD)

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
    assert abs(top_p + 0.35 - SA_TIE) < 1e-6
    canvas.box(PSD, x - 0.18, yp - 0.3, right + 0.18, top_p + 0.3)
    canvas.box(ACTIV, x, SA_TIE, right, SA_TIE + 0.3)
    cx = x + 0.2
    while cx < right - 0.15:
        canvas.cont(cx, SA_TIE + 0.15)
        cx += 0.5
    canvas.box(NWELL, x - 0.31, yp - 0.5, right + 0.31, SA_TIE + 0.55)

    # X, Q, supplies
    q_x = (gate_x + l2 + 0.22, p2[1] - 0.15)
    canvas.box(METAL1, x + 0.07, yn + 0.02, x + 0.23, yp + wp1 - 0.02)
    canvas.box(METAL1, x + 0.07, SA_X_WIRE - 0.08, gate_x + 0.18, SA_X_WIRE + 0.08)
    canvas.box(METAL1, min(q_x) - 0.08, cy2 - 0.13, max(q_x) + 0.08, yp + wp2 - 0.02)
    canvas.box(METAL1, n1_end - 0.23, -0.1, n1_end - 0.07, yn + w1 - 0.02)
    canvas.box(METAL1, gate_x - 0.3, -0.1, gate_x - 0.14, cy2 + 0.13)
    canvas.box(METAL1, p1_end - 0.23, yp + 0.02, p1_end - 0.07, SA_TIE + 0.27)
    canvas.box(METAL1, p2[0] + 0.07, yp + 0.02, p2[0] + 0.23, SA_TIE + 0.27)
    canvas.box(METAL1, x - 0.2, SA_TIE - 0.03, right + 0.2, SA_TIE + 0.33)

    # RBL pad and its via to the bitline above
    canvas.box(METAL1, gate_rbl + 0.075, SA_RBL_PAD - 0.15, gate_rbl + 0.44, SA_RBL_PAD + 0.15)
    canvas.via1(SA_INPUT, SA_RBL_PAD)
    return canvas.point(sum(q_x) / 2, SA_X_WIRE), right


def clamp(canvas, centre, source_y):
    """A read-stack-sized NMOS hanging from a VSS rail: source contact on the rail, gate
    below, then the drain, which is tapped from the bitline above."""
    x = centre - READ_W / 2
    gate = (source_y - 0.19, source_y - 0.19 - READ_L)
    drain = gate[1] - 0.19
    canvas.box(ACTIV, x, source_y + 0.15, x + READ_W, drain - 0.15)
    canvas.cont(centre, source_y)
    canvas.cont(centre, drain)
    canvas.box(POLY, x - 0.45, gate[1], x + READ_W + POLY_ENDCAP, gate[0])
    canvas.box(POLY, x - 0.45, drain - 0.22, x - 0.07, gate[0])
    pad = (x - 0.26, drain - 0.06)
    canvas.cont(*pad)
    canvas.box(METAL1, x - 0.365, pad[1] - 0.13, x - 0.155, pad[1] + 0.3)
    canvas.box(METAL1, centre - 0.105, drain - 0.215, centre + 0.105, drain + 0.215)
    canvas.via1(centre, drain)
    return canvas.point(*pad), drain


def slice_bank(top):
    """Banks, margin strips, sense amplifier and clamps of both columns, and their lines."""
    canvas = Canvas(top)
    ports = {}
    left_dummy = STRIP_X[0] - UNIT_PITCH
    right_dummy = 2 * PITCH + STRIP_X[0]
    west = left_dummy - 0.7
    east = right_dummy + UNIT_W + 0.7

    # strips of both banks and a dummy strip at each end of the row
    for tile, bitline in ((0.0, "RBL"), (PITCH, "RBLR")):
        bank(Canvas(top, tile), RBL_X)
    unit_strip(canvas, left_dummy, 0, dummy=True)
    unit_strip(canvas, right_dummy, 0, dummy=True)

    # VDD: the ties above and below the strips, the middle source line, a line in y in
    # each column, and the cells' VDD line
    for y0, y1 in (TOP_TIE, BOTTOM_TIE):
        canvas.box(ACTIV, west, y0, east, y1)
        x = west + 0.3
        while x < east - 0.2:
            canvas.cont(x, (y0 + y1) / 2)
            x += 0.5
    canvas.box(METAL1, west, TOP_TIE[0], east, TOP_TIE[1])
    canvas.box(METAL1, west, BOTTOM_TIE[0], east, SLOTS[-1][1] + 0.13)
    for net, y in SLOTS[1:-1]:
        if net == "VDD":
            canvas.box(METAL1, left_dummy - 0.325, y - 0.13, right_dummy + UNIT_W + 0.005, y + 0.13)
    vdd_ys = [sum(TOP_TIE) / 2] + [y for net, y in SLOTS if net == "VDD"]
    for tile in (0.0, PITCH):
        for y in vdd_ys:
            canvas.via1(tile + VDD_BANK_X, y)
        canvas.box(METAL2, tile + VDD_BANK_X - 0.1, vdd_ys[-1] - 0.145, tile + VDD_BANK_X + 0.1, vdd_ys[0] + 0.145)
        canvas.via1(tile + VDD_X, vdd_ys[0])
        canvas.box(METAL2, tile + VDD_X - 0.1, vdd_ys[0] - 0.145, tile + VDD_X + 0.1, 0)
    canvas.box(PSD, left_dummy - 0.3, UNIT_BOTTOM - 0.18, right_dummy + UNIT_W + 0.3, UNIT_TOP + 0.18)

    # margin strips, and the column's sense amplifier and clamp; the replica's clamp
    # sits where the column has its sense amplifier
    rail = (SA_Y - 0.1, SA_Y + 0.3)
    column_margin = margin_strip(Canvas(top), False, SA_Y + SA_TIE - 0.03)
    margin_strip(Canvas(top, PITCH), True, MARGIN_Y + 0.07)
    ports["Q"], sa_right = sense_amplifier(Canvas(top, SA_X, SA_Y, mirror=True))
    canvas.box(METAL1, SA_X, SA_Y + SA_TIE - 0.03, MARGIN_X + MARGIN_W + 1.1, SA_Y + SA_TIE + 0.33)
    canvas.box(METAL1, VSS_X - 0.15, rail[0], SA_X + 0.2, rail[1])
    ports["CLAMP"], drain = clamp(canvas, RBL_X, SA_Y + 0.05)
    canvas.box(METAL1, PITCH + VSS_X - 0.15, rail[0], PITCH + RBL_X + 0.3, rail[1])
    ports["PARK"], _ = clamp(canvas, PITCH + RBL_X, SA_Y + 0.05)

    # substrate tie under the clamps, on the VSS lines
    tie = (SA_Y - 1.35, SA_Y - 1.05)
    canvas.box(ACTIV, VSS_X - 0.3, tie[0], PITCH + RBL_X + 0.5, tie[1])
    canvas.box(PSD, VSS_X - 0.33, tie[0] - 0.03, PITCH + RBL_X + 0.53, tie[1] + 0.03)
    canvas.box(METAL1, VSS_X - 0.3, tie[0], PITCH + RBL_X + 0.5, tie[1])
    x = VSS_X - 0.1
    while x < PITCH + RBL_X + 0.3:
        canvas.cont(x, sum(tie) / 2)
        x += 0.5

    # bitlines and VSS lines in y through the bank
    for tile in (0.0, PITCH):
        canvas.box(METAL2, tile + RBL_X - 0.1, drain - 0.145, tile + RBL_X + 0.1, 0)
        canvas.box(METAL1, tile + VSS_X - 0.15, -0.2, tile + VSS_X + 0.15, 0.1)
        canvas.via1(tile + VSS_X, -0.05)
        canvas.via1(tile + VSS_X, SA_Y + 0.1)
        canvas.via1(tile + VSS_X, SA_Y - 1.2)
        canvas.box(METAL2, tile + VSS_X - 0.1, SA_Y - 1.2 - 0.145, tile + VSS_X + 0.1, -0.05 + 0.145)

    # one N-well over the strips, the margin strips and the sense amplifier's PMOS
    canvas.box(NWELL, west - 0.3, SA_Y + SA_TIE + 0.2, east + 0.3, BANK_NWELL_TOP)

    # code lines on M3 over the gates: the column's to straps at the west end, the
    # replica's to straps at the east end
    straps = {}
    for tile, prefix, side in ((0.0, "CMPB", -1), (PITCH, "CMPBR", 1)):
        for bit in sorted(CODE_BITS, reverse=True):
            name = f"{prefix}{bit}"
            x = west - 0.6 - 0.5 * (3 - bit) if side < 0 else east + 0.6 + 0.5 * (3 - bit)
            ys = []
            for row, bits in enumerate(BANK_ROWS):
                pads = [tile + STRIP_X[i] - 0.22 for i, b in enumerate(bits) if b == bit]
                if not pads:
                    continue
                y = track_y(row, bit)
                ys.append(y)
                reach = max(pads) if side < 0 else min(pads)
                canvas.box(METAL3, min(x, reach) - 0.145, y - 0.1, max(x, reach) + 0.145, y + 0.1)
                canvas.via2(x, y)
            canvas.box(METAL2, x - 0.1, min(ys) - 0.145, x + 0.1, max(max(ys) + 0.145, min(ys) + 0.6))
            straps[name] = (x, max(ys))

    # margin lines: MBIAS to both strips, MRG_ENB to the column's switch
    mbias_x = PITCH + column_margin[0][0]
    mbias_y = column_margin[0][1]
    canvas.box(METAL3, west - 0.6, mbias_y - 0.1, mbias_x + 0.145, mbias_y + 0.1)
    straps["MBIAS"] = (west - 0.5, mbias_y)
    enable_x, enable_y = column_margin[1]
    canvas.box(METAL3, west - 0.6, enable_y - 0.1, enable_x + 0.145, enable_y + 0.1)
    straps["MRG_ENB"] = (west - 0.5, enable_y)
    return ports, straps


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/bacsub_slice.gds")
    library = gdstk.Library("bacsub", unit=1e-6, precision=1e-9)
    top = library.new_cell("bacsub_slice")
    ports = columns(top)
    bank_ports, lines = slice_bank(top)
    ports.update(bank_ports)

    # labels: ports on M1, bitlines on M2, code and margin lines on M3
    labels = Canvas(top)
    for name, (x, y) in ports.items():
        labels.label(METAL1, name, x, y)
    bitlines = (("WBL", N_CONTACTS["wbl"]), ("WBLB", N_CONTACTS["wblb"]),
                ("RBL", RBL_X), ("RBLR", PITCH + RBL_X))
    for name, x in bitlines:
        labels.label(METAL2, name, x, 1.0)
    for name, (x, y) in lines.items():
        labels.label(METAL3, name, x, y)
    labels.label(METAL1, "VSS", TAP_X + 0.15, 1.0)
    labels.label(METAL1, "VDD", 0.0, sum(TOP_TIE) / 2)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    print(f"layout: wrote {out} (column pitch {PITCH} um, cell pitch {CELL_HEIGHT} um)")


if __name__ == "__main__":
    main()
