# ==============================================================================
# clkbuf.py -- layout of the AC-coupled clock squarer
# ==============================================================================
import pya

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("clkbuf")

LAYERS = {
    "Activ": (1, 0),   "GatPoly": (5, 0), "Cont": (6, 0),    "NWell": (31, 0),
    "Metal1": (8, 0),  "Via1": (19, 0),   "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0),
}
PINS = {"Metal1": (8, 2, 25), "Metal2": (10, 2, 25), "Metal5": (67, 2, 25)}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
def at(x, y):
    return pya.DTrans(pya.DVector(x, y))


def rect(name, x1, y1, x2, y2, frame=pya.DTrans()):
    box = frame * pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layer[name]).insert(box)
    return box


def pcell(name, params, frame):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), frame))
    return cell


def boxes(cell, name):
    region = pya.Region(cell.begin_shapes_rec(layer[name])).merged()
    return sorted((poly.bbox().to_dtype(layout.dbu) for poly in region.each()),
                  key=lambda box: (box.left, box.bottom))


def stack(bottom, top_layer, x, y, columns=1, rows=1, topvias=1):
    params = {"b_layer": bottom, "t_layer": top_layer, "vn_columns": columns,
              "vn_rows": rows, "vt1_columns": topvias, "vt1_rows": topvias}
    pcell("via_stack", params, at(x, y))
    if bottom == "Metal1" and top_layer != "Metal2":
        rect("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(name, text, x, y, width=0.3):
    drawing, pin, texts = PINS[name]
    rect(name, x - width, y - width, x + width, y + width)
    top.shapes(layout.layer(drawing, pin)).insert(
        pya.DBox(x - width, y - width, x + width, y + width))
    top.shapes(layout.layer(drawing, texts)).insert(pya.DText(text, x, y))


def mos(model, w, l, ng, x, y, flip=False, rotate=False, tie=False):
    """Place a transistor with its gate strap, source bar and drain bar.

    In the device frame the gate strap lies below the active area, the source
    strips rise to a Metal1 bar above it and the drain strips meet a Metal2
    bar across its middle. flip puts the gate on top, rotate turns the device
    by 90 degrees with the gate on the right. Returns the three bars.
    """
    if rotate:
        frame = pya.DTrans(pya.DTrans.R90, pya.DVector(x, y))
    elif flip:
        frame = pya.DTrans(pya.DTrans.M0, pya.DVector(x, y + w / ng))
    else:
        frame = at(x, y)
    cell = pcell(model, {"w": "%gu" % w, "l": "%gu" % l, "ng": ng}, frame)
    height = w / ng
    strips = [box for box in boxes(cell, "Metal1") if box.bottom >= -1e-6]
    gates = boxes(cell, "GatPoly")

    # gate strap
    left = min(gate.left for gate in gates)
    right = max(gate.right for gate in gates)
    grow = max(0.0, (0.3 - (right - left)) / 2)
    left, right = left - grow, right + grow
    rect("GatPoly", left, -0.62, right, -0.18, frame)
    count = int((right - left - 0.14 + 0.18) / 0.34)
    start = (left + right) / 2 - (count * 0.34 - 0.18) / 2
    for index in range(count):
        rect("Cont", start + index * 0.34, -0.48, start + index * 0.34 + 0.16, -0.32, frame)
    gate = rect("Metal1", start - 0.05, -0.51, start + count * 0.34 - 0.13, -0.29, frame)
    if tie:
        return gate, None, None

    # source bar
    sources = strips[0::2]
    for strip in sources:
        rect("Metal1", strip.left, height, strip.right, height + 0.7, frame)
    source = rect("Metal1", sources[0].left, height + 0.4, sources[-1].right, height + 0.7, frame)

    # drain bar
    middle = height / 2
    drains = strips[1::2]
    for strip in drains:
        centre = strip.center().x
        rect("Metal1", centre - 0.105, middle - 0.145, centre + 0.105, middle + 0.145, frame)
        rect("Via1", centre - 0.095, middle - 0.095, centre + 0.095, middle + 0.095, frame)
    drain = rect("Metal2", drains[0].center().x - 0.3, middle - 0.18,
                 drains[-1].center().x + 0.3, middle + 0.18, frame)
    return gate, source, drain


def resistor(w, l, segments, x, y, pitch):
    """Straight rhigh segments side by side, joined in series at alternate ends.

    Returns the Metal1 end pads of the first and the last segment.
    """
    ends = []
    for index in range(segments):
        cell = pcell("rhigh", {"w": "%gu" % w, "l": "%gu" % l}, at(x + index * pitch, y))
        ends.append([box.moved(x + index * pitch, y) for box in boxes(cell, "Metal1")])
    for index in range(segments - 1):
        pad = ends[index][0] if index % 2 == 0 else ends[index][1]
        rect("Metal1", pad.left, pad.bottom, pad.right + pitch, pad.top)
    last = ends[-1][1] if segments % 2 == 0 else ends[-1][0]
    return ends[0][1], last


# ------------------------------------------------------------------------------
# Coupling capacitor
# ------------------------------------------------------------------------------
# The bottom plate (Metal5) is XOUT, which the core holds low-impedance with
# 16 pF, so its plate-to-substrate capacitance costs nothing there. The top
# plate is the stage input, shielded from the substrate by the bottom plate.
pcell("cmim", {"w": "42u", "l": "42u"}, at(0, 3))
label("Metal5", "XOUT", 10.0, 10.0)
rect("TopMetal1", 41.0, 18.5, 46.05, 21.5)
stack("Metal5", "TopMetal1", 45.0, 20.0, topvias=2)
stack("Metal1", "Metal5", 45.0, 20.0, columns=2, rows=2)
rect("Metal1", 45.0, 19.85, 47.1, 20.15)

# ------------------------------------------------------------------------------
# Rails and substrate ties
# ------------------------------------------------------------------------------
pcell("ptap1", {"w": "30u", "l": "1u"}, at(44, 0))
rect("Metal1", 44.0, 0.0, 74.0, 1.0)
label("Metal1", "VSS", 45.0, 0.5)
pcell("ntap1", {"w": "28u", "l": "1u"}, at(44, 48))
rect("Metal1", 44.0, 48.0, 72.0, 49.0)
label("Metal1", "VDDD", 45.0, 48.5)
for row in (79.5, 104.2, 128.9):
    pcell("ptap1", {"w": "81u", "l": "1u"}, at(0, row))
    rect("Metal1", 0.0, row, 81.0, row + 1.0)
rect("Metal1", 73.0, 0.0, 74.0, 129.9)

# ------------------------------------------------------------------------------
# Input stage
# ------------------------------------------------------------------------------
gate, source, drain = mos("nmos", 24, 0.13, 2, 48.0, 3.0, flip=True)
rect("Metal1", 46.8, gate.bottom, gate.right, gate.top)
rect("Metal1", source.left, 1.0, source.right, source.top)
rect("Metal2", drain.left, drain.bottom, 52.0, drain.top)

gate, source, drain = mos("pmos", 72, 0.13, 6, 48.0, 25.0)
rect("Metal1", 46.8, gate.bottom, gate.right, gate.top)
rect("Metal2", drain.left, drain.bottom, 52.0, drain.top)
tap = source.top + 0.4
pcell("ntap1", {"w": "3.3u", "l": "1u"}, at(48.0, tap))
rect("Metal1", source.left, source.bottom, source.right, tap + 0.2)
rect("NWell", 47.5, 24.5, 51.8, tap + 1.4)
stack("Metal1", "Metal3", 49.03, tap + 0.5)

# in: gates, capacitor and feedback resistor
rect("Metal1", 46.8, 15.29, 47.1, 46.65)
rect("Metal1", 46.8, 46.35, 55.0, 46.65)

# stage1: drains, feedback resistor and second stage
rect("Metal2", 51.7, 8.8, 52.0, 47.15)
rect("Metal2", 51.7, 46.85, 63.5, 47.15)

# ------------------------------------------------------------------------------
# Feedback resistor, 4 x 42.5 um
# ------------------------------------------------------------------------------
first, last = resistor(0.5, 42.5, 4, 54.5, 3.0, 2.0)
rect("Metal1", first.left, first.bottom, first.right, 46.65)
rect("Metal1", last.left, last.bottom, last.right, 47.15)
stack("Metal1", "Metal2", last.center().x, 47.0)

# ------------------------------------------------------------------------------
# Restoring stages and driver
# ------------------------------------------------------------------------------
STAGES = [  # NMOS w, ng, PMOS w, ng, x
    (0.5, 1, 1.5, 1, 64.0),
    (1.0, 1, 3.0, 1, 66.3),
    (3.0, 2, 9.0, 2, 68.6),
]
columns = [63.2, 65.2, 67.6, 70.5]
for index, (nw, nng, pw, png, x) in enumerate(STAGES):
    gate_n, source_n, drain_n = mos("nmos", nw, 0.13, nng, x, 3.0, flip=True)
    gate_p, source_p, drain_p = mos("pmos", pw, 0.13, png, x, 43.0 - pw / png)
    column = columns[index]
    rect("Metal1", column, gate_n.bottom, gate_n.right, gate_n.top)
    rect("Metal1", column, gate_p.bottom, gate_p.right, gate_p.top)
    rect("Metal1", column, gate_n.bottom, column + 0.3, gate_p.top)
    rect("Metal1", source_n.left, 1.0, source_n.right, source_n.top)
    rect("Metal1", source_p.left, source_p.bottom, source_p.right, 48.0)
    output = columns[index + 1]
    rect("Metal2", drain_n.left, drain_n.bottom, output + 0.3, drain_n.top)
    rect("Metal2", drain_p.left, drain_p.bottom, output + 0.3, drain_p.top)
    rect("Metal2", output, drain_n.bottom, output + 0.3, drain_p.top)
    if index < len(STAGES) - 1:
        stack("Metal1", "Metal2", output + 0.15, 20.0)
rect("Metal1", 63.2, 41.0, 63.5, 47.15)
stack("Metal1", "Metal2", 63.35, 47.0)
rect("NWell", 63.6, 38.0, 70.3, 49.3)
label("Metal2", "CLK", 70.65, 20.0, width=0.15)

# ------------------------------------------------------------------------------
# Current source and reference leg
# ------------------------------------------------------------------------------
gate, source, drain = mos("pmos", 40, 0.5, 4, 48.0, 51.0, flip=True)
source_gate = gate.center()
stack("Metal1", "Metal2", source_gate.x, source_gate.y)
rect("Metal1", source.left, 49.0, source.right, source.top)
vs_y = drain.center().y
stack("Metal2", "Metal3", 49.03, vs_y)
rect("Metal3", 48.88, tap + 0.5, 49.18, vs_y + 0.15)

gate, source, drain = mos("pmos", 2, 0.5, 1, 53.3, 51.0, flip=True)
rect("Metal1", 52.4, gate.bottom, gate.right, gate.top)
rect("Metal1", source.left, 49.0, source.right, source.top)
rect("Metal2", 52.4, drain.bottom, drain.right, drain.top)
stack("Metal1", "Metal2", 52.55, drain.center().y)
rect("NWell", 47.5, 47.7, 55.0, 62.0)

# vref to the resistor, whose far end meets the upper tie row
first, last = resistor(1.0, 25.0, 4, 36.0, 51.5, 2.5)
rect("Metal1", 52.4, 51.8, 52.7, last.top)
rect("Metal1", last.left, last.bottom, 52.7, last.top)
rect("Metal1", first.left, first.bottom, first.right, 79.5)

# ------------------------------------------------------------------------------
# Reference filter resistor, 4 x 17 um
# ------------------------------------------------------------------------------
first, last = resistor(0.5, 17.0, 4, 58.0, 59.5, 2.0)
rect("Metal1", 52.7, first.bottom, first.right, first.top)

# vg from the source's gate to the far end
filter_end = last.center()
stack("Metal1", "Metal2", filter_end.x, filter_end.y)
rect("Metal2", source_gate.x - 0.15, source_gate.y, source_gate.x + 0.15, 78.45)
rect("Metal2", source_gate.x - 0.15, 78.15, filter_end.x + 0.15, 78.45)

# ------------------------------------------------------------------------------
# Bypass capacitor on vs, two fingers tied row to row
# ------------------------------------------------------------------------------
for y in (82.0, 106.7):
    gate, source, drain = mos("nmos", 80, 20, 1, 80.0, y, rotate=True, tie=True)
    rect("Metal1", 1.0, y - 1.5, 79.0, y + 0.23)
    rect("Metal1", 1.0, y + 20.45, 79.0, y + 22.2)
    stack("Metal1", "Metal3", gate.center().x, y + 10.0)
    rect("Metal3", gate.center().x - 0.15, y + 9.85, 82.15, y + 10.15)
rect("Metal3", 48.88, vs_y - 0.15, 82.15, vs_y + 0.15)
rect("Metal3", 81.85, vs_y - 0.15, 82.15, 116.85)

# ------------------------------------------------------------------------------
# Filter capacitor on vg, channel and well on VDDD
# ------------------------------------------------------------------------------
# Tie the well above and below the fingers: a row on one side alone leaves
# the far end of the 20 um diffusion beyond the 20 um of LU.a. The rows stay
# 1.3 um inside the well, so the nBuLay that the deck grows there covers the
# rows' own and leaves no notch (NBL.b).
gate, source, drain = mos("pmos", 40, 40, 2, 0.0, 134.0, tie=True)
rect("Metal1", 0.0, 153.5, 81.0, 155.0)
for row in (131.8, 155.0):
    pcell("ntap1", {"w": "78u", "l": "1u"}, at(1.5, row))
    rect("Metal1", 1.5, row, 79.5, row + 1.0)
    stack("Metal1", "Metal2", 71.5, row + 0.5)
rect("NWell", -0.3, 130.2, 81.4, 157.6)

# VDDD up from the rail, vg up from the resistor
stack("Metal1", "Metal2", 71.5, 48.5)
rect("Metal2", 71.35, 48.5, 71.65, 155.5)
rect("Metal2", filter_end.x - 0.15, filter_end.y, filter_end.x + 0.15, gate.center().y)
stack("Metal1", "Metal2", filter_end.x, gate.center().y)

layout.write("build/layout/clkbuf.gds")
