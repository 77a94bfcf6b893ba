# ==============================================================================
# xo_core.py -- layout of the Pierce amplifier core
# ==============================================================================
import pya

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("xo_core")

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal2":      (10, 0),
    "Metal2.pin":  (10, 2),
    "Via1":        (19, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Metal4.pin":  (50, 2),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
}
layer = {name: ly.layer(*number) for name, number in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(x1, y1, x2, y2))


def cut(name, x, y, size=0.19):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pad(name, x, y, half=0.25):
    box(name, x - half, y - half, x + half, y + half)


def stack(x, y, bottom, upper):
    """Via stack with square landing pads, from metal number bottom to upper."""
    for level in range(bottom, upper):
        pad("Metal%d" % level, x, y)
        cut("Via%d" % level, x, y)
    pad("Metal%d" % upper, x, y)


def label(name, text, x, y):
    pad(name + ".pin", x, y, 0.14)
    top.shapes(layer[name + ".pin"]).insert(pya.DText(text, x, y))


def place(pcell, x, y, **params):
    cell = ly.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


# ------------------------------------------------------------------------------
# Multi-finger MOS with its gate bar below and the strips brought out
# ------------------------------------------------------------------------------
# The PCell leaves the gate fingers uncontacted. Every finger gets a poly bar
# below it, contacts and a Metal1 island with a Via1 to the gate bus on Metal2.
# Even strips run down into the bottom tap and odd strips up to the drain bus.
def mos(pcell, x, y, width, length, fingers, drain_top):
    place(pcell, x, y, w="%gu" % (width * fingers), l="%gu" % length,
          ng=fingers)
    pitch = length + 0.38
    box("GatPoly", x + 0.34, y - 0.9, x + 0.34 + (fingers - 1) * pitch + length,
        y - 0.18)
    for finger in range(fingers):
        middle = x + 0.34 + finger * pitch + length / 2
        half = 0.105 if length < 1 else length / 2 - 0.4
        box("Metal1", middle - half, y - 0.86, middle + half, y - 0.4)
        contacts = int((2 * half - 0.16) / 0.4) + 1
        for index in range(contacts):
            cut("Cont", middle + (index - (contacts - 1) / 2) * 0.4, y - 0.62,
                0.16)
        vias = int((2 * half - 0.4) / 2.0) + 1
        for index in range(vias):
            cut("Via1", middle + (index - (vias - 1) / 2) * 2.0, y - 0.62)
    for strip in range(fingers + 1):
        left = x + strip * pitch + 0.07
        if strip % 2 == 0:
            box("Metal1", left, y - 1.9, left + 0.16, y)
        else:
            box("Metal1", left, y + width, left + 0.16, y + drain_top)
    return x + fingers * pitch + 0.3


# ==============================================================================
# Bypass at VP: four rows of thick-oxide MOS under four MIM plates
# ==============================================================================
# Fingers of 34 um keep every point of the N+ area within 18.2 um of the
# substrate ties between the rows (LU.b).
BYPASS_W, BYPASS_L, BYPASS_NG = 34.0, 29.0, 5
ROW_PITCH = 37.4
BYPASS_X, BYPASS_Y = 2.0, 3.2
bypass_right = BYPASS_X + BYPASS_NG * (BYPASS_L + 0.38) + 0.3
TRUNK_X = 157.0

for row in range(4):
    y = BYPASS_Y + row * ROW_PITCH
    mos("nmosHV", BYPASS_X, y, BYPASS_W, BYPASS_L, BYPASS_NG, 35.6)
    for strip in range(0, BYPASS_NG + 1, 2):
        left = BYPASS_X + strip * (BYPASS_L + 0.38) + 0.07
        box("Metal1", left, y + BYPASS_W, left + 0.16, y + 35.6)
    box("Metal2", BYPASS_X + 0.5, y - 0.77, TRUNK_X + 0.4, y - 0.47)
    pad("Metal2", TRUNK_X, y - 0.62, 0.3)
    cut("Via2", TRUNK_X, y - 0.62)

for row in range(5):
    y = BYPASS_Y + row * ROW_PITCH - 2.2
    place("ptap1", BYPASS_X, y, w="%gu" % (bypass_right - BYPASS_X), l="1u")
    box("Metal1", BYPASS_X + 0.08, y + 0.11, bypass_right - 0.08, y + 0.89)
    if row == 2:
        continue
    for column in range(7):
        stack(10.0 + 20.0 * column, y + 0.5, 1, 5)
    stack(145.0, y + 0.5, 1, 5)

box("ThickGateOx", BYPASS_X - 0.6, BYPASS_Y - 2.6, bypass_right + 0.6,
    BYPASS_Y + 4 * ROW_PITCH - 0.8)

# MIM plates: bottom plates (Metal5) on VSS, top plates tied on TopMetal1
PLATE = 74.0
for plate_x in (1.6, 77.8):
    for plate_y in (1.6, 77.8):
        place("cmim", plate_x, plate_y, w="74u", l="74u")
for center in (38.6, 114.8):
    box("TopMetal1", 73.0, center - 2.5, 80.0, center + 2.5)
    box("TopMetal1", center - 2.5, 73.0, center + 2.5, 80.0)
    box("TopMetal1", 150.0, center - 2.5, 164.0, center + 2.5)
    box("Metal5", 159.5, center - 2.0, 163.5, center + 2.0)
    for dx in (-0.6, 0.6):
        for dy in (-0.6, 0.6):
            cut("TopVia1", 161.5 + dx, center + dy, 0.42)
    cut("Via4", 161.5, center)
    box("Metal4", TRUNK_X - 0.5, center - 0.3, 161.8, center + 0.3)
    cut("Via3", TRUNK_X, center)

# ==============================================================================
# Push-pull stack: PMOS and NMOS interdigitated about the shared XIN and XOUT
# ==============================================================================
STACK_W = 33.5
STACK_Y = 160.0
GAP = 2.5
BLOCKS = [
    ("pmosHV", 6, STACK_W),
    ("nmosHV", 6, STACK_W),
    ("pmosHV", 12, STACK_W),
    ("nmosHV", 6, STACK_W),
    ("pmosHV", 6, STACK_W),
]
x = 10.0
blocks = []
for pcell, fingers, width in BLOCKS:
    length = 0.4 if pcell == "pmosHV" else 0.45
    right = mos(pcell, x, STACK_Y, width, length, fingers, STACK_W + 1.4)
    blocks.append((pcell, x, right))
    x = right + GAP
stack_left, stack_right = blocks[0][1], blocks[-1][2]

# Drain bus (XOUT) on Metal1 above, gate bus (XIN) on Metal2 below
box("Metal1", stack_left, STACK_Y + STACK_W + 0.6, stack_right,
    STACK_Y + STACK_W + 1.6)
box("Metal2", 1.9, STACK_Y - 0.77, stack_right, STACK_Y - 0.47)

# Ties below and above every block, strapped on Metal3
for pcell, left, right in blocks:
    tap = "ntap1" if pcell == "pmosHV" else "ptap1"
    for y in (STACK_Y - 2.4, STACK_Y + STACK_W + 2.2):
        place(tap, left, y, w="%gu" % (right - left), l="1u")
        box("Metal1", left + 0.08, y + 0.11, right - 0.08, y + 0.89)
        stack((left + right) / 2, y + 0.5, 1, 3)
    middle = (left + right) / 2
    box("Metal3", middle - 0.5, STACK_Y - 1.9, middle + 0.5,
        STACK_Y + STACK_W + 2.7)
    if pcell == "pmosHV":
        box("NWell", left - 1.25, STACK_Y - 3.2, right + 1.25,
            STACK_Y + STACK_W + 4.0)
        pad("Metal4", middle, STACK_Y + STACK_W + 2.7)
        cut("Via3", middle, STACK_Y + STACK_W + 2.7)
    else:
        pad("Metal4", middle, STACK_Y - 1.9)
        cut("Via3", middle, STACK_Y - 1.9)

box("ThickGateOx", stack_left - 1.6, STACK_Y - 3.6, stack_right + 1.6,
    STACK_Y + STACK_W + 4.4)

# VP on Metal4 above the stack, VSS on Metal4 below it and down to a plate
box("Metal4", stack_left, STACK_Y + STACK_W + 2.4, TRUNK_X + 0.5,
    STACK_Y + STACK_W + 3.0)
cut("Via3", TRUNK_X, STACK_Y + STACK_W + 2.7)
box("Metal4", 3.0, STACK_Y - 2.2, stack_right, STACK_Y - 1.6)
box("Metal4", 3.0, 150.0, 3.6, STACK_Y - 1.6)
pad("Metal5", 3.3, 150.5)
cut("Via4", 3.3, 150.5)

# VP trunk on Metal3 along the right side
box("Metal3", TRUNK_X - 1.0, 2.0, TRUNK_X + 1.0, STACK_Y + STACK_W + 3.2)

# ------------------------------------------------------------------------------
# Feedback resistor at the left, XOUT brought over the stack to its top
# ------------------------------------------------------------------------------
RF_X, RF_Y = 2.0, STACK_Y - 0.62 + 0.28
place("rhigh", RF_X, RF_Y, w="0.5u", l="68u", b=0)
cut("Via1", RF_X + 0.25, RF_Y - 0.28)
cut("Via1", RF_X + 0.25, RF_Y + 68.28)
box("Metal2", RF_X + 0.1, RF_Y - 0.43, RF_X + 0.4, RF_Y - 0.13)
riser = blocks[0][2] + GAP / 2
cut("Via1", riser, STACK_Y + STACK_W + 1.1)
pad("Metal1", riser, STACK_Y + STACK_W + 1.1)
box("Metal2", riser - 0.25, STACK_Y + STACK_W + 0.85, riser + 0.25,
    RF_Y + 68.58)
box("Metal2", RF_X + 0.1, RF_Y + 68.13, riser + 0.25, RF_Y + 68.58)

# ==============================================================================
# Current mirror, 1 to 4 in common centroid: S S D S S
# ==============================================================================
MIRROR_X, MIRROR_Y = 62.0, 166.0
MIRROR_W = 10.0
MIRROR = ["source", "source", "diode", "source", "source"]
x = MIRROR_X
drains = []
for role in MIRROR:
    right = mos("pmosHV", x, MIRROR_Y, MIRROR_W, 2.0, 1, MIRROR_W + 1.6)
    drains.append((role, x + 2.38 + 0.15))
    x = right + 2.0
mirror_right = x - 2.0
mirror_top = MIRROR_Y + MIRROR_W + 1.2

place("ntap1", MIRROR_X, MIRROR_Y - 2.4, w="%gu" % (mirror_right - MIRROR_X),
      l="1u")
box("Metal1", MIRROR_X + 0.08, MIRROR_Y - 2.29, mirror_right - 0.08,
    MIRROR_Y - 1.51)
box("Metal2", MIRROR_X, MIRROR_Y - 0.77, mirror_right + 2.0, MIRROR_Y - 0.47)
for role, drain in drains:
    box("Metal1", drain - 0.145, mirror_top - 0.4, drain + 0.145,
        mirror_top + 0.4)
    cut("Via1", drain, mirror_top)
    if role == "diode":
        box("Metal2", drain - 0.15, MIRROR_Y - 0.77, drain + 0.15,
            mirror_top + 0.25)
    else:
        pad("Metal2", drain, mirror_top)
        cut("Via2", drain, mirror_top)
box("Metal3", MIRROR_X, mirror_top - 0.5, TRUNK_X + 1.0, mirror_top + 0.5)
box("NWell", MIRROR_X - 1.0, MIRROR_Y - 3.2, mirror_right + 1.0,
    MIRROR_Y + MIRROR_W + 1.0)
box("ThickGateOx", MIRROR_X - 1.4, MIRROR_Y - 3.6, mirror_right + 1.4,
    MIRROR_Y + MIRROR_W + 1.4)

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
label("Metal2", "XIN", 3.0, STACK_Y - 0.62)
label("Metal2", "XOUT", riser, RF_Y + 60.0)
label("Metal2", "IDAC", mirror_right + 1.5, MIRROR_Y - 0.62)
label("Metal1", "VDDA", mirror_right - 1.0, MIRROR_Y - 1.9)
label("Metal4", "VSS", 10.0, STACK_Y - 1.9)

ly.write("build/layout/xo_core.gds")
