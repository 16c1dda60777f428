import os
import pya

# device table: name, kind, drain, gate, source, w (um, total), l (um), fingers
# a device split into several entries is one schematic device drawn as parallel
# parts, so the pair, the sinks and the loads interleave about a common centre
NMOS_ROW = [
    ("XMB1", "nmos", "ibias", "ibias", "vss", 2, 0.5, 1),
    ("XMB2", "nmos", "pbias", "ibias", "vss", 1, 0.5, 1),
    ("XMB5", "nmos", "ncasc", "ncasc", "vss", 0.5, 3, 1),
    ("XMB7", "nmos", "cmref", "cmref", "vss", 0.8, 1, 1),
    ("XMB9", "nmos", "nbias", "nbias", "vss", 2, 1, 1),
    ("DN1", "nmos", "vss", "vss", "vss", 6, 1, 1),
    ("XM8a", "nmos", "fold_p", "nbias", "vss", 12, 1, 2),
    ("XM9a", "nmos", "fold_n", "nbias", "vss", 12, 1, 2),
    ("XM9b", "nmos", "fold_n", "nbias", "vss", 12, 1, 2),
    ("XM8b", "nmos", "fold_p", "nbias", "vss", 12, 1, 2),
    ("DN2", "nmos", "vss", "vss", "vss", 6, 1, 1),
    ("XM10", "nmos", "mid_p", "ncasc", "fold_p", 16, 0.3, 4),
    ("XM11", "nmos", "mid_n", "ncasc", "fold_n", 16, 0.3, 4),
    ("XM20", "nmos", "comp_p", "on", "fold_p", 4, 0.13, 1),
    ("XM21", "nmos", "comp_n", "on", "fold_n", 4, 0.13, 1),
    ("XM22", "nmos", "mid_p", "onb", "mid_n", 1, 0.13, 1),
    ("XM14", "nmos", "outp", "cmgate", "sink_p", 30, 1, 6),
    ("XM15", "nmos", "outn", "cmgate", "sink_n", 30, 1, 6),
    ("XM16", "nmos", "sink_p", "on", "vss", 20, 0.13, 4),
    ("XM17", "nmos", "sink_n", "on", "vss", 20, 0.13, 4),
    ("XM25", "nmos", "cmtop", "onb", "vss", 1, 0.13, 1),
    ("XM26", "nmos", "cmsense", "onb", "cmref", 0.5, 0.13, 1),
]
PMOS_ROW = [
    ("XMB3", "pmos", "pbias", "pbias", "vdd", 2, 1, 1),
    ("XMB4", "pmos", "ncasc", "pbias", "vdd", 1, 1, 1),
    ("XMB6", "pmos", "cmref", "pbias", "vdd", 1, 1, 1),
    ("XMB8", "pmos", "nbias", "pbias", "vdd", 2, 1, 1),
    ("XM3", "pmos", "tail", "pbias", "vdd", 38, 1, 10),
    ("DP1", "pmos", "vdd", "vdd", "vdd", 3.5, 0.5, 1),
    ("XM4a", "pmos", "mid_p", "mid_p", "vdd", 3.5, 0.5, 1),
    ("XM6a", "pmos", "mid_p", "mid_n", "vdd", 3.2, 0.5, 1),
    ("XM5a", "pmos", "mid_n", "mid_n", "vdd", 3.5, 0.5, 1),
    ("XM7a", "pmos", "mid_n", "mid_p", "vdd", 3.2, 0.5, 1),
    ("XM7b", "pmos", "mid_n", "mid_p", "vdd", 3.2, 0.5, 1),
    ("XM5b", "pmos", "mid_n", "mid_n", "vdd", 3.5, 0.5, 1),
    ("XM6b", "pmos", "mid_p", "mid_n", "vdd", 3.2, 0.5, 1),
    ("XM4b", "pmos", "mid_p", "mid_p", "vdd", 3.5, 0.5, 1),
    ("DP2", "pmos", "vdd", "vdd", "vdd", 3.5, 0.5, 1),
    ("XM12", "pmos", "outp", "mid_p", "vdd", 49, 0.5, 14),
    ("XM13", "pmos", "outn", "mid_n", "vdd", 49, 0.5, 14),
    ("XM18", "pmos", "outp", "on", "vdd", 4, 0.13, 1),
    ("XM19", "pmos", "outn", "on", "vdd", 4, 0.13, 1),
    ("XM23", "pmos", "mid_p", "on", "mid_n", 1, 0.13, 1),
    ("XM24", "pmos", "cmtop", "onb", "vdd", 1, 0.13, 1),
]
PAIR_ROW = [
    ("DI1", "pmos", "tail", "tail", "tail", 8, 0.5, 1),
    ("XM1a", "pmos", "fold_p", "inp", "tail", 48, 0.5, 6),
    ("XM2a", "pmos", "fold_n", "inn", "tail", 48, 0.5, 6),
    ("XM2b", "pmos", "fold_n", "inn", "tail", 48, 0.5, 6),
    ("XM1b", "pmos", "fold_p", "inp", "tail", 48, 0.5, 6),
    ("DI2", "pmos", "tail", "tail", "tail", 8, 0.5, 1),
]
# capacitors: name, plus (top plate), minus, side (um)
CAPS = [
    ("XC1", "comp_p", "outp", 31.6),
    ("XC2", "comp_n", "outn", 31.6),
    ("XC3", "cmsense", "outp", 18.3),
    ("XC5", "cmsense", "cmtop", 18.3),
    ("XC4", "cmsense", "outn", 18.3),
]
RESISTOR = ("XR1", "cmsense", "cmgate", 1, 2)

PORTS = ["inp", "inn", "outp", "outn", "on", "onb", "ibias", "vdd", "vss"]
NETS = PORTS + ["pbias", "ncasc", "cmref", "nbias", "tail", "fold_p", "fold_n",
                "mid_p", "mid_n", "comp_p", "comp_n", "sink_p", "sink_n",
                "cmgate", "cmsense", "cmtop"]

GAP = 1.2          # between devices in a row
TRACK = 1.0        # bus pitch in a channel
RING = 1.0         # guard ring width

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("opamp1")
library = pya.Library.library_by_name("SG13_dev")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal2.text": (10, 25),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, half):
    box(name, x - half, y - half, x + half, y + half)


def via(x, y, lower, upper):
    # stack of square cuts with 0.06 um pads between metal levels lower and upper
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    cuts = ["Via1", "Via2", "Via3", "Via4"]
    for level in range(metals.index(lower), metals.index(upper)):
        square(cuts[level], x, y, 0.095)
        for metal in metals[level:level + 2]:
            box(metal, x - 0.155, y - 0.25, x + 0.155, y + 0.25)


def place(pcell, params, x, y):
    cell = layout.add_pcell_variant(library, library.layout().pcell_id(pcell), params)
    top.insert(pya.DCellInstArray(cell, pya.DTrans(x, y)))
    return layout.cell(cell)


def fmt(value):
    return "%gu" % value


taps = {net: [] for net in NETS}    # (x, y) where each net leaves for its channel bus


def draw_transistor(device, x0, y0):
    name, kind, drain, gate, source, width, length, fingers = device
    finger = width / fingers
    place(kind, {"w": fmt(width), "l": fmt(length), "ng": str(fingers)}, x0, y0)
    pitch = length + 0.38
    strips = [x0 + 0.15 + k * pitch for k in range(fingers + 1)]
    top_y = y0 + finger

    # gate strap above the channel
    centres = [(strips[k] + strips[k + 1]) / 2 for k in range(fingers)]
    first_gate = min(strips[0] + 0.19, centres[0] - 0.15)
    last_gate = max(strips[-1] - 0.19, centres[-1] + 0.15)
    box("GatPoly", first_gate, top_y + 0.18, last_gate, top_y + 0.54)
    for centre in centres:
        square("Cont", centre, top_y + 0.36, 0.08)
    gate_x = strips[-1] + 0.55
    box("Metal1", first_gate, top_y + 0.22, gate_x + 0.155, top_y + 0.5)
    via(gate_x, top_y + 0.36, "Metal1", "Metal3")
    taps[gate].append((gate_x, top_y + 0.36))

    # sources down to a bar below, drains up to a bar on metal2
    source_x = strips[0] - 0.6
    for strip in strips[0::2]:
        box("Metal1", strip - 0.08, y0 - 0.5, strip + 0.08, y0)
    box("Metal1", source_x - 0.155, y0 - 0.66, strips[0::2][-1] + 0.08, y0 - 0.36)
    via(source_x, y0 - 0.51, "Metal1", "Metal3")
    taps[source].append((source_x, y0 - 0.51))

    drain_y = top_y - 0.3
    for strip in strips[1::2]:
        via(strip, drain_y, "Metal1", "Metal2")
    box("Metal2", strips[1] - 0.155, drain_y - 0.155, strips[1::2][-1] + 0.155, drain_y + 0.155)
    via(strips[1], drain_y, "Metal2", "Metal3")
    taps[drain].append((strips[1], drain_y))
    return gate_x + 0.2


def draw_row(devices, x0, y0):
    x = x0
    for device in devices:
        x = draw_transistor(device, x + 0.6, y0) + GAP
    height = max(d[5] / d[7] for d in devices)
    return x, height


def tap_bar(x1, y1, x2, y2, implant):
    box("Activ", x1, y1, x2, y2)
    box("Metal1", x1, y1, x2, y2)
    if implant:
        box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    horizontal = x2 - x1 > y2 - y1
    length = (x2 - x1) if horizontal else (y2 - y1)
    for k in range(int((length - 0.6) / 0.36) + 1):
        along = 0.3 + k * 0.36 + 0.08
        if horizontal:
            square("Cont", x1 + along, (y1 + y2) / 2, 0.08)
        else:
            square("Cont", (x1 + x2) / 2, y1 + along, 0.08)


def guard_ring(implant, x1, y1, x2, y2, net):
    # horizontal bars full length, side bars between them
    tap_bar(x1, y1, x2, y1 + RING, implant)
    tap_bar(x1, y2 - RING, x2, y2, implant)
    tap_bar(x1, y1 + RING, x1 + RING, y2 - RING, implant)
    tap_bar(x2 - RING, y1 + RING, x2, y2 - RING, implant)
    via(x1 + RING / 2, y2 - RING / 2, "Metal1", "Metal3")
    taps[net].append((x1 + RING / 2, y2 - RING / 2))


# transistor rows
nmos_end, nmos_height = draw_row(NMOS_ROW, 2.0, 2.0)
n_taps = {net: list(points) for net, points in taps.items()}
for points in taps.values():
    points.clear()
guard_ring(True, 0, 0, nmos_end + 1.0, nmos_height + 4.0, "vss")
for net in n_taps:
    n_taps[net] += taps[net]
    taps[net].clear()

channel_a = nmos_height + 5.0
a_nets = sorted({net for net, points in n_taps.items() if points}, key=NETS.index)
pmos_y = channel_a + len(a_nets) * TRACK + 3.0
pmos_end, pmos_height = draw_row(PMOS_ROW, 2.0, pmos_y + 2.0)
guard_ring(False, 0, pmos_y, pmos_end + 1.0, pmos_y + pmos_height + 4.0, "vdd")
box("NWell", -0.3, pmos_y - 0.3, pmos_end + 1.3, pmos_y + pmos_height + 4.3)
p_taps = {net: list(points) for net, points in taps.items()}
for points in taps.values():
    points.clear()

channel_b = pmos_y + pmos_height + 5.0
b_nets = sorted({net for net, points in p_taps.items() if points}, key=NETS.index)
pair_y = channel_b + len(b_nets) * TRACK + 3.0
pair_end, pair_height = draw_row(PAIR_ROW, 2.0, pair_y + 2.0)
guard_ring(False, 0, pair_y, pair_end + 1.0, pair_y + pair_height + 4.0, "tail")
box("NWell", -0.3, pair_y - 0.3, pair_end + 1.3, pair_y + pair_height + 4.3)
i_taps = {net: list(points) for net, points in taps.items()}
for points in taps.values():
    points.clear()

# capacitors and the gate resistor, right of the input pair
channel_c = pair_y + pair_height + 5.0
c_nets = ["outp", "tail", "outn", "inp", "fold_p", "inn", "fold_n",
          "comp_p", "cmtop", "comp_n", "cmsense", "cmgate"]
cap_y = channel_c + len(c_nets) * TRACK + 6.0
link_base = max(nmos_end, pmos_end, pair_end) + 2.0
x = link_base + len(NETS) * TRACK + 4.0
for name, plus, minus, side in CAPS:
    place("cmim", {"w": fmt(side), "l": fmt(side)}, x, cap_y)
    box("Metal5", x - 0.6, cap_y - 2.6, x + 1.4, cap_y - 0.6)
    via(x + 0.4, cap_y - 1.6, "Metal3", "Metal5")
    taps[minus].append((x + 0.4, cap_y - 1.6))
    box("TopMetal1", x + side - 2.35, cap_y - 4.9, x + side - 0.35, cap_y + 1.0)
    box("Metal5", x + side - 2.5, cap_y - 4.9, x + side - 0.2, cap_y - 2.7)
    square("TopVia1", x + side - 1.35, cap_y - 3.8, 0.21)
    via(x + side - 1.35, cap_y - 4.5, "Metal3", "Metal5")
    taps[plus].append((x + side - 1.35, cap_y - 4.5))
    x += side + 4.0
name, plus, minus, width, length = RESISTOR
place("rppd", {"w": fmt(width), "l": fmt(length), "b": "0"}, x, cap_y)
via(x + 0.2, cap_y - 0.28, "Metal1", "Metal3")
taps[plus].append((x + 0.2, cap_y - 0.28))
via(x + 0.8, cap_y + length + 0.28, "Metal1", "Metal3")
taps[minus].append((x + 0.8, cap_y + length + 0.28))

# links between channels, right of the transistor rows
a_taps = {net: n_taps[net] for net in NETS}
b_taps = {net: p_taps[net] for net in NETS}
c_taps = {net: i_taps[net] + taps[net] for net in NETS}
rows = [(a_nets, channel_a, a_taps), (b_nets, channel_b, b_taps), (c_nets, channel_c, c_taps)]
links = {}
for index, net in enumerate(NETS):
    if sum(net in nets for nets, _, _ in rows) > 1:
        links[net] = link_base + index * TRACK + 0.35

# each bus runs only from its first to its last tap or link
buses = []
for nets, y0, tapped in rows:
    bus = {}
    for index, net in enumerate(nets):
        y = y0 + index * TRACK
        xs = [x for x, _ in tapped[net]] + ([links[net]] if net in links else [])
        box("Metal2", min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15)
        bus[net] = y
        for x, tap_y in tapped[net]:
            box("Metal3", x - 0.15, tap_y, x + 0.15, y)
            via(x, y, "Metal2", "Metal3")
    buses.append(bus)
for net, link_x in links.items():
    ends = [bus[net] for bus in buses if net in bus]
    box("Metal3", link_x - 0.15, min(ends), link_x + 0.15, max(ends))
    for y in ends:
        via(link_x, y, "Metal2", "Metal3")

# port labels on the lowest bus of each port
for net in PORTS:
    nets, y0, tapped = next(row for row in rows if net in row[0])
    x = min(x for x, _ in tapped[net]) if tapped[net] else links[net]
    y = y0 + nets.index(net) * TRACK
    top.shapes(layer["Metal2.text"]).insert(pya.DText(net, pya.DTrans(x, y)))

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/opamp1.gds")
bbox = top.dbbox()
print("opamp1 %.1f x %.1f um" % (bbox.width(), bbox.height()))
