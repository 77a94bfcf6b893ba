# ==============================================================================
# idac.py -- common-centroid layout of the current DAC
# ==============================================================================
import os
import pya

LIBRARY = "SG13_dev"
OUTPUT  = "build/layout/idac.gds"

GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL1PIN = (8, 2)
VIA1      = (19, 0)
METAL2    = (10, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
METAL3PIN = (30, 2)
TGO       = (44, 0)
PSD       = (14, 0)

# ------------------------------------------------------------------------------
# Unit placement
# ------------------------------------------------------------------------------
# Rows of the 3 x 11 array, bottom to top, by bit; D is a dummy. The pattern
# is symmetric about both axes, so every bit's centroid is the centre unit.
# The array's own dummies fill the middle row's ends.
PATTERN = [
    "43424342434",
    "D434101434D",
    "43424342434",
]

PITCH_X = 3.4
PITCH_Y = 3.5
COLUMNS = len(PATTERN[0]) + 2
ROWS    = len(PATTERN) + 2

# Track heights above a row's Activ, and slot heights for its source lines
IDAC_Y   = 2.15
VBN_Y    = 2.65
SOURCE_Y = [0.30, 0.75, 1.20, 1.65]

# Switches, one finger each, beside the array
SWITCH_W     = [1.0, 2.0, 4.0, 8.0, 16.0]
SWITCH_X     = 49.5
SWITCH_PITCH = 2.0
JOG_Y        = [0.5 + 0.45*bit for bit in range(5)]

# Vertical Metal3 lines outside the ring, left to right
BUS_X = {net: 45.6 + 0.5*index
         for index, net in enumerate(["IDAC", "VBN", "S4", "S3", "S2", "S1", "S0"])}

# ------------------------------------------------------------------------------
# Layout and helpers
# ------------------------------------------------------------------------------
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("idac")
layers = {}


def shapes(layer):
    if layer not in layers:
        layers[layer] = layout.layer(*layer)
    return top.shapes(layers[layer])


def box(layer, x1, y1, x2, y2):
    shapes(layer).insert(pya.DBox(x1, y1, x2, y2))


def place(name, params, x, y):
    cell = layout.create_cell(name, LIBRARY, params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def via1(x, y):
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via2(x, y):
    box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def track(x1, x2, y):
    box(METAL2, x1, y - 0.1, x2, y + 0.1)


def bus(net, y1, y2):
    x = BUS_X[net]
    box(METAL3, x - 0.1, y1 - 0.145, x + 0.1, y2 + 0.145)


def label(pin, text, x1, y1, x2, y2):
    box(pin, x1, y1, x2, y2)
    shapes(pin).insert(pya.DText(text, pya.DTrans((x1 + x2)/2, (y1 + y2)/2)))


# ------------------------------------------------------------------------------
# Units and dummies
# ------------------------------------------------------------------------------
# Units and dummies share one poly shape with the gate contact above the
# channel. Source on the left strip, drain on the right.
def device(x, y):
    place("nmosHV", {"w": "2u", "l": "2u", "ng": "1"}, x, y)
    box(GATPOLY, x + 1.04, y + 2.10, x + 1.64, y + 2.43)
    box(CONT,    x + 1.26, y + 2.20, x + 1.42, y + 2.36)


def unit(x, y, source_y):
    device(x, y)
    box(METAL1, x + 1.23, y + 2.15, x + 1.45, y + VBN_Y + 0.145)
    via1(x + 1.34, y + VBN_Y)
    box(METAL1, x + 2.425, y + 1.90, x + 2.635, y + IDAC_Y + 0.145)
    via1(x + 2.53, y + IDAC_Y)
    box(METAL1, x + 0.045, y + source_y - 0.145, x + 0.255, y + source_y + 0.145)
    via1(x + 0.15, y + source_y)


def dummy(x, y):
    device(x, y)
    box(METAL1, x + 0.07, y, x + 2.61, y + 2.45)


top_y   = (ROWS - 1)*PITCH_Y
right_x = (COLUMNS - 1)*PITCH_X

# Dummy rows and row ends, shorted into the ring
for column in range(1, COLUMNS - 1):
    x = column*PITCH_X
    dummy(x, 0)
    box(METAL1, x + 0.07, -1.2, x + 2.61, 0)
    dummy(x, top_y)
    box(METAL1, x + 0.07, top_y + 2.45, x + 2.61, top_y + 3.4)

for row in range(1, ROWS - 1):
    y = row*PITCH_Y
    dummy(0, y)
    box(METAL1, -1.0, y, 0.07, y + 2.0)
    dummy(right_x, y)
    box(METAL1, right_x + 2.61, y, right_x + 3.7, y + 2.0)

# ------------------------------------------------------------------------------
# Array rows and their Metal2 lines
# ------------------------------------------------------------------------------
bus_span = {net: [] for net in BUS_X}

for row, text in enumerate(PATTERN):
    y = (row + 1)*PITCH_Y
    bits = sorted({int(c) for c in text if c != "D"})
    slot = {bit: SOURCE_Y[index] for index, bit in enumerate(bits)}

    for column, code in enumerate(text):
        x = (column + 1)*PITCH_X
        if code == "D":
            # joined to the row-end dummy beside it
            dummy(x, y)
            side = x - PITCH_X + 2.61 if column == 0 else x + 2.61
            box(METAL1, side, y + 0.6, side + PITCH_X - 2.54, y + 1.4)
            continue
        line = int(code)
        unit(x, y, slot[line])

    for net, height in [("IDAC", IDAC_Y), ("VBN", VBN_Y)]:
        track(PITCH_X, BUS_X[net] + 0.145, y + height)
        via2(BUS_X[net], y + height)
        bus_span[net].append(y + height)
    for bit in bits:
        net = "S%d" % bit
        track(PITCH_X, BUS_X[net] + 0.145, y + slot[bit])
        via2(BUS_X[net], y + slot[bit])
        bus_span[net].append(y + slot[bit])

# One thick-oxide region, because the PCells' own ones are closer than TGO.f
box(TGO, -0.40, -0.60, right_x + 3.08, top_y + 2.85)

# ------------------------------------------------------------------------------
# Source switches
# ------------------------------------------------------------------------------
for bit, width in enumerate(SWITCH_W):
    x = SWITCH_X + bit*SWITCH_PITCH
    net = "S%d" % bit
    place("nmos", {"w": "%gu" % width, "l": "0.13u", "ng": "1"}, x, 0)

    box(GATPOLY, x + 0.255, width + 0.18, x + 0.555, width + 0.48)
    box(CONT,    x + 0.325, width + 0.25, x + 0.485, width + 0.41)
    box(METAL1,  x + 0.295, width + 0.20, x + 0.515, width + 0.80)
    label(METAL1PIN, "B%d" % bit, x + 0.295, width + 0.50, x + 0.515, width + 0.80)

    box(METAL1, x + 0.07, -1.2, x + 0.23, 0)

    box(METAL1, x + 0.555, JOG_Y[bit] - 0.145, x + 0.765, JOG_Y[bit] + 0.145)
    via1(x + 0.66, JOG_Y[bit])
    track(BUS_X[net] - 0.145, x + 0.805, JOG_Y[bit])
    via2(BUS_X[net], JOG_Y[bit])
    bus_span[net].append(JOG_Y[bit])

for net, heights in bus_span.items():
    bus(net, min(heights), max(heights))

for net in ["IDAC", "VBN"]:
    x = BUS_X[net]
    high = max(bus_span[net]) + 0.145
    label(METAL3PIN, net, x - 0.1, high - 0.6, x + 0.1, high)

# ------------------------------------------------------------------------------
# Substrate ring
# ------------------------------------------------------------------------------
# The bottom strip runs on under the switches and takes their sources.
ring_left  = -1.5
ring_right = right_x + 3.38
ring_top   = top_y + 3.15
switch_end = SWITCH_X + len(SWITCH_W)*SWITCH_PITCH + 0.5


def ptap(x1, y1, x2, y2):
    place("ptap1", {"w": "%gu" % round(x2 - x1, 3), "l": "%gu" % round(y2 - y1, 3)}, x1, y1)
    box(METAL1, x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)


ptap(ring_left - 0.3, -1.7, switch_end, -0.9)
ptap(ring_left - 0.3, ring_top, ring_right + 1.1, ring_top + 0.8)
ptap(ring_left, -0.6, ring_left + 0.8, ring_top - 0.3)
ptap(ring_right, -0.6, ring_right + 0.8, ring_top - 0.3)

# The strips stand apart at the corners for Activ spacing, and their pSD
# would then be 0.24 um apart, under pSD.b. pSD and Metal1 are bridged.
box(PSD, ring_left - 0.03, -1.0, ring_left + 0.83, ring_top + 0.1)
box(PSD, ring_right - 0.03, -1.0, ring_right + 0.83, ring_top + 0.1)
box(METAL1, ring_left + 0.07, -1.63, ring_left + 0.73, ring_top + 0.73)
box(METAL1, ring_right + 0.07, -1.63, ring_right + 0.73, ring_top + 0.73)
label(METAL1PIN, "VSS", 10.0, -1.63, 11.0, -0.97)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
