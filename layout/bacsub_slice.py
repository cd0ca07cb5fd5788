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


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/bacsub_slice.gds")
    library = gdstk.Library("bacsub", unit=1e-6, precision=1e-9)
    top = library.new_cell("bacsub_slice")
    ports = column(top)
    labels = Canvas(top)
    for name, (x, y) in ports.items():
        labels.label(METAL1, name, x, y)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    print(f"layout: wrote {out}")


if __name__ == "__main__":
    main()
