import os
import pya

# device table: name, kind, drain, gate, source, w (um, total), l (um), fingers
# every row is its p half and the p half mirrored with each net exchanged for
# its partner, so the two halves load their nets alike; devices of shared nets
# are split in two halves, and a device split into units keeps its centroid on
# the axis
NMOS_LEFT = [
    ("XMB1a", "nmos", "ibias", "ibias", "vss", 1, 0.5, 1),
    ("XMB2a", "nmos", "pbias", "ibias", "vss", 0.5, 0.5, 1),
    ("XMB7a", "nmos", "cmref", "cmref", "vss", 0.32, 1, 1),
    ("XMB9a", "nmos", "nbias", "nbias", "vss", 1, 1, 1),
    ("XM25a", "nmos", "cmtop", "onb", "vss", 0.5, 0.13, 1),
    ("XM16", "nmos", "sink_p", "on", "vss", 20, 0.13, 4),
    ("XM14", "nmos", "outp", "cmgate", "sink_p", 30, 1, 6),
    ("XM20", "nmos", "comp_p", "on", "fold_p", 4, 0.13, 1),
    ("XM10", "nmos", "mid_p", "ncasc", "fold_p", 16, 0.3, 4),
    ("DN1", "nmos", "vss", "vss", "vss", 6, 1, 1),
    ("XM8a", "nmos", "fold_p", "nbias", "vss", 6, 1, 1),
    ("XM9a", "nmos", "fold_n", "nbias", "vss", 6, 1, 1),
    ("XM9b", "nmos", "fold_n", "nbias", "vss", 6, 1, 1),
    ("XM8b", "nmos", "fold_p", "nbias", "vss", 6, 1, 1),
    ("DN2", "nmos", "vss", "vss", "vss", 6, 1, 1),
    ("XM22a", "nmos", "mid_p", "onb", "mid_n", 0.5, 0.13, 1),
]
# too narrow to halve, so drawn whole at the two ends of the row: the
# cascode bias at the left end, the refresh switch at the right
NMOS_ENDS = [
    [("XMB10", "nmos", "cbot", "cbot", "vss", 15, 8, 3),
     ("XMB5", "nmos", "ncasc", "ncasc", "cbot", 1.6, 0.3, 1)],
    [("XM26", "nmos", "cmsense", "onb", "cmref", 0.5, 0.13, 1)],
]
PMOS_LEFT = [
    ("XMB3a", "pmos", "pbias", "pbias", "vdd", 1, 1, 1),
    ("XMB4a", "pmos", "ncasc", "pbias", "vdd", 0.5, 1, 1),
    ("XM24a", "pmos", "cmtop", "onb", "vdd", 0.5, 0.13, 1),
    ("XMB6a", "pmos", "cmref", "pbias", "vdd", 0.5, 1, 1),
    ("XM27a", "pmos", "cmsense", "on", "cmref", 2, 0.13, 1),
    ("XMB8a", "pmos", "nbias", "pbias", "vdd", 1, 1, 1),
    ("XM3a", "pmos", "tail", "pbias", "vdd", 19, 1, 5),
    ("XM18", "pmos", "outp", "on", "vdd", 4, 0.13, 1),
    ("XM12", "pmos", "outp", "mid_p", "vdd", 49, 0.5, 14),
    ("DP1", "pmos", "vdd", "vdd", "vdd", 1.75, 0.5, 1),
    ("XM4a", "pmos", "mid_p", "mid_p", "vdd", 1.75, 0.5, 1),
    ("XM6a", "pmos", "mid_p", "mid_n", "vdd", 1.6, 0.5, 1),
    ("XM7a", "pmos", "mid_n", "mid_p", "vdd", 1.6, 0.5, 1),
    ("XM5a", "pmos", "mid_n", "mid_n", "vdd", 1.75, 0.5, 1),
    ("XM5b", "pmos", "mid_n", "mid_n", "vdd", 1.75, 0.5, 1),
    ("XM7b", "pmos", "mid_n", "mid_p", "vdd", 1.6, 0.5, 1),
    ("XM6b", "pmos", "mid_p", "mid_n", "vdd", 1.6, 0.5, 1),
    ("XM4b", "pmos", "mid_p", "mid_p", "vdd", 1.75, 0.5, 1),
    ("DP2", "pmos", "vdd", "vdd", "vdd", 1.75, 0.5, 1),
    ("XM23a", "pmos", "mid_p", "on", "mid_n", 0.5, 0.13, 1),
]
PAIR_LEFT = [
    ("DI1", "pmos", "vdd", "vdd", "vdd", 8, 0.5, 1),
    ("XM1a", "pmos", "fold_p", "inp", "tail", 24, 0.5, 3),
    ("XM2a", "pmos", "fold_n", "inn", "tail", 24, 0.5, 3),
    ("XM2b", "pmos", "fold_n", "inn", "tail", 24, 0.5, 3),
    ("XM1b", "pmos", "fold_p", "inp", "tail", 24, 0.5, 3),
]
# capacitors: name, plus (top plate), minus, side (um)
CAPS_LEFT = [
    ("XC1", "comp_p", "outp", 31.6),
    ("XC3", "cmsense", "outp", 18.3),
]
CAP_MIDDLE = ("XC5", "cmsense", "cmtop", 18.3)
RESISTOR = ("XR1", "cmsense", "cmgate", 1, 2)
PARTNER = {"XM1": "XM2", "XM4": "XM5", "XM6": "XM7", "XM8": "XM9", "XM10": "XM11",
           "XM12": "XM13", "XM14": "XM15", "XM16": "XM17", "XM18": "XM19",
           "XM20": "XM21", "XC1": "XC2", "XC3": "XC4"}
PARTNER.update({b: a for a, b in list(PARTNER.items())})

PORTS = ["inp", "inn", "outp", "outn", "on", "onb", "ibias", "vdd", "vss"]
NETS = PORTS + ["pbias", "ncasc", "cbot", "cmref", "nbias", "tail", "fold_p", "fold_n",
                "mid_p", "mid_n", "comp_p", "comp_n", "sink_p", "sink_n",
                "cmgate", "cmsense", "cmtop"]

GAP = 1.2          # between devices in a row
TRACK = 1.2        # bus pitch in a channel
RING = 1.0         # guard ring width


def partner(net):
    if net is None:
        return net
    if net in ("inp", "outp"):
        return net[:-1] + "n"
    if net in ("inn", "outn"):
        return net[:-1] + "p"
    if net.endswith("_p"):
        return net[:-1] + "n"
    if net.endswith("_n"):
        return net[:-1] + "p"
    return net


def is_p(net):
    return net in ("inp", "outp") or net.endswith("_p")


def mirrored(device):
    stem = device[0].rstrip("ab")
    name = PARTNER.get(stem, stem) + device[0][len(stem):]
    return (name,) + tuple(partner(item) if isinstance(item, str) else item
                           for item in device[1:])


layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("opamp1")
target = top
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
    target.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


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
    target.insert(pya.DCellInstArray(cell, pya.DTrans(x, y)))
    return layout.cell(cell)


def fmt(value):
    return "%gu" % value


def draw_transistor(device):
    # drawn in its own cell from x = 0 to the returned width, channel bottom at y = 0
    global target
    name, kind, drain, gate, source, width, length, fingers = device
    target = layout.create_cell(name)
    x0, y0 = 0.75, 0.0
    finger = width / fingers
    place(kind, {"w": fmt(width), "l": fmt(length), "ng": str(fingers)}, x0, y0)
    pitch = length + 0.38
    strips = [x0 + 0.15 + k * pitch for k in range(fingers + 1)]
    top_y = y0 + finger
    taps = []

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
    taps.append((gate, gate_x, top_y + 0.36))

    # sources down to a bar below, drains up to a bar on metal2
    source_x = strips[0] - 0.6
    for strip in strips[0::2]:
        box("Metal1", strip - 0.08, y0 - 0.5, strip + 0.08, y0)
    box("Metal1", source_x - 0.155, y0 - 0.66, strips[0::2][-1] + 0.08, y0 - 0.36)
    via(source_x, y0 - 0.51, "Metal1", "Metal3")
    taps.append((source, source_x, y0 - 0.51))

    drain_y = top_y - 0.3
    for strip in strips[1::2]:
        via(strip, drain_y, "Metal1", "Metal2")
    box("Metal2", strips[1] - 0.155, drain_y - 0.155, strips[1::2][-1] + 0.155, drain_y + 0.155)
    via(strips[1], drain_y, "Metal2", "Metal3")
    taps.append((drain, strips[1], drain_y))
    cell, target = target, top
    return cell.cell_index(), name, gate_x + 0.3, taps


def draw_capacitor(cap):
    # bottom plate reached at the lower left corner, top plate at the lower right
    global target
    name, plus, minus, side = cap
    target = layout.create_cell(name)
    place("cmim", {"w": fmt(side), "l": fmt(side)}, 0.6, 0)
    x = 0.6
    box("Metal5", x - 0.6, -2.6, x + 1.4, -0.6)
    via(x + 0.4, -1.6, "Metal3", "Metal5")
    box("TopMetal1", x + side - 2.35, -4.9, x + side - 0.35, 1.0)
    box("Metal5", x + side - 2.5, -4.9, x + side - 0.2, -2.7)
    square("TopVia1", x + side - 1.35, -3.8, 0.21)
    via(x + side - 1.35, -4.5, "Metal3", "Metal5")
    cell, target = target, top
    return cell.cell_index(), name, side + 1.2, [(minus, x + 0.4, -1.6), (plus, x + side - 1.35, -4.5)]


def mirror_parts(left, middle, draw):
    return ([(draw(part), False) for part in left] + middle
            + [(draw(mirrored(part)), True) for part in reversed(left)])


def row_width(parts, gap):
    return sum(drawn[2] for drawn, _ in parts) + gap * (len(parts) - 1)


def put_row(parts, gap, y, middle):
    # instances from left to right with part number middle centred on the axis
    x = axis - sum(drawn[2] + gap for drawn, _ in parts[:middle]) - parts[middle][0][2] / 2
    taps = []
    for (index, name, width, local), flip in parts:
        if index is not None:
            if flip:
                trans = pya.DTrans(pya.DTrans.M90, pya.DVector(x + width, y))
            else:
                trans = pya.DTrans(x, y)
            top.insert(pya.DCellInstArray(index, trans))
        for net, tap_x, tap_y in local:
            taps.append((net, x + width - tap_x if flip else x + tap_x, y + tap_y))
        x += width + gap
    return taps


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


def guard_ring(implant, half, y1, y2, net):
    # horizontal bars full length, side bars between them, tapped at both top corners
    x1, x2 = axis - half, axis + half
    tap_bar(x1, y1, x2, y1 + RING, implant)
    tap_bar(x1, y2 - RING, x2, y2, implant)
    tap_bar(x1, y1 + RING, x1 + RING, y2 - RING, implant)
    tap_bar(x2 - RING, y1 + RING, x2, y2 - RING, implant)
    taps = []
    for x in (x1 + RING / 2, x2 - RING / 2):
        via(x, y2 - RING / 2, "Metal1", "Metal3")
        taps.append((net, x, y2 - RING / 2))
    return taps


def tracks(nets):
    # p and n buses of a pair one free track apart and vss on either side, so
    # both see the same neighbours and little of each other
    pairs = sorted({net for net in nets if is_p(net) or is_p(partner(net))},
                   key=lambda net: (net != "inp", NETS.index(net)))
    order = ["vss"]
    for net in pairs:
        if is_p(net):
            order += [net, None, partner(net), "vss"]
    return order + sorted(set(nets) - set(pairs) - {"vss"}, key=NETS.index)


# devices, drawn once at the origin of their own cells; the transistor rows
# leave a corridor on the axis for the links of the p and n nets
pairs_linked = ["fold_p", "mid_p", "comp_p", "outp"]
corridor = (2 * len(pairs_linked) + 1) * TRACK * 2 + 1.0
spacer = [((None, "corridor", corridor - 2 * GAP, []), False)]
nmos_parts = ([(draw_transistor(part), False) for part in NMOS_ENDS[0]]
              + mirror_parts(NMOS_LEFT, spacer, draw_transistor)
              + [(draw_transistor(part), False) for part in NMOS_ENDS[1]])
pmos_parts = mirror_parts(PMOS_LEFT, spacer, draw_transistor)
pair_parts = mirror_parts(PAIR_LEFT, spacer, draw_transistor)
cap_parts = mirror_parts(CAPS_LEFT, [(draw_capacitor(CAP_MIDDLE), False)], draw_capacitor)
middles = [len(NMOS_ENDS[0]) + len(NMOS_LEFT), len(PMOS_LEFT), len(PAIR_LEFT)]
halves = [max(sum(drawn[2] + GAP for drawn, _ in parts[:middle]), sum(drawn[2] + GAP for drawn, _ in parts[middle + 1:]))
          + parts[middle][0][2] / 2 + 2.0 - GAP for parts, middle in zip((nmos_parts, pmos_parts, pair_parts), middles)]
cap_half = row_width(cap_parts, 4.0) / 2
link_count = sum(partner(net) == net for net in NETS) + 2
axis = max(halves + [cap_half]) + link_count * TRACK + 3.0
link_edge = axis - max(halves + [cap_half]) - 2.0


def height(parts):
    return max(drawn[3][0][2] - 0.36 for drawn, _ in parts if drawn[3])


# transistor rows
nmos_height = height(nmos_parts)
n_taps = put_row(nmos_parts, GAP, 2.0, middles[0]) + guard_ring(True, halves[0], 0, nmos_height + 4.0, "vss")

channel_a = nmos_height + 5.0
a_nets = tracks({net for net, _, _ in n_taps})
pmos_y = channel_a + len(a_nets) * TRACK + 3.0
pmos_height = height(pmos_parts)
p_taps = put_row(pmos_parts, GAP, pmos_y + 2.0, middles[1])
p_taps += guard_ring(False, halves[1], pmos_y, pmos_y + pmos_height + 4.0, "vdd")
box("NWell", axis - halves[1] - 0.3, pmos_y - 0.3, axis + halves[1] + 0.3, pmos_y + pmos_height + 4.3)

channel_b = pmos_y + pmos_height + 5.0
b_nets = tracks({net for net, _, _ in p_taps})
pair_y = channel_b + len(b_nets) * TRACK + 3.0
pair_height = height(pair_parts)
i_taps = put_row(pair_parts, GAP, pair_y + 2.0, middles[2])
# the pair's well at vdd, as its bulk in the schematic
i_taps += guard_ring(False, halves[2], pair_y, pair_y + pair_height + 4.0, "vdd")
box("NWell", axis - halves[2] - 0.3, pair_y - 0.3, axis + halves[2] + 0.3, pair_y + pair_height + 4.3)

# capacitors above the input pair, the gate resistor on the axis below them
channel_c = pair_y + pair_height + 5.0
# the nets reached from above get the upper tracks, so no drop from a
# capacitor meets one from the input pair
lower = {net for net, _, _ in i_taps}
c_nets = tracks(lower) + tracks({"comp_p", "comp_n", "outp", "outn", "cmsense", "cmtop", "cmgate"})
cap_y = channel_c + len(c_nets) * TRACK + 7.0
i_taps += put_row(cap_parts, 4.0, cap_y, len(CAPS_LEFT))
name, plus, minus, width, length = RESISTOR
resistor_x, resistor_y = axis - 0.5, cap_y - 4.0 - length
place("rppd", {"w": fmt(width), "l": fmt(length), "b": "0"}, resistor_x, resistor_y)
via(resistor_x + 0.2, resistor_y - 0.28, "Metal1", "Metal3")
via(resistor_x + 0.8, resistor_y + length + 0.28, "Metal1", "Metal3")
i_taps += [(plus, resistor_x + 0.2, resistor_y - 0.28), (minus, resistor_x + 0.8, resistor_y + length + 0.28)]

# links between channels: p nets in the corridor left of the axis, n nets
# mirrored to its right, vss between them; shared nets on both outer sides
rows = [(a_nets, channel_a, n_taps), (b_nets, channel_b, p_taps), (c_nets, channel_c, i_taps)]
linked = [net for net in NETS if sum(net in nets for nets, _, _ in rows) > 1 or net == "vss"]
columns = ["vss"] + [net for net in linked if net != "vss" and partner(net) == net] + ["vss"]
links = []
for index, net in enumerate(columns):
    x = link_edge - index * TRACK
    links += [(net, x), (net, 2 * axis - x)]
links.append(("vss", axis))
for index, net in enumerate(pairs_linked):
    for step, column in ((2 * index + 1, net), (2 * index + 2, "vss")):
        x = axis - step * TRACK
        links += [(column, x), (partner(column), 2 * axis - x)]

# each bus runs from its first to its last tap or link; vss buses run full width
left_end = min(x for _, x in links)
for nets, y0, tapped in rows:
    for index, net in enumerate(nets):
        if net is None:
            continue
        y = y0 + index * TRACK
        xs = [x for tap_net, x, _ in tapped if tap_net == net] + [x for link_net, x in links if link_net == net]
        if net == "vss":
            xs += [left_end, 2 * axis - left_end]
        box("Metal2", min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15)
        if net == "vss" and index:
            continue
        for tap_net, x, tap_y in tapped:
            if tap_net == net:
                # a drop to either bus of a pair runs on to the farther one, so
                # both drops are equally long beside their neighbours
                ends = [y, y0 + nets.index(partner(net)) * TRACK]
                far = max(ends, key=lambda end: abs(end - tap_y))
                box("Metal3", x - 0.15, tap_y, x + 0.15, far)
                via(x, y, "Metal2", "Metal3")
for net, x in links:
    if net is None:
        continue
    ends = [y0 + index * TRACK for nets, y0, _ in rows for index, track in enumerate(nets) if track == net]
    if len(ends) < 2 and net != "vss":
        continue
    box("Metal3", x - 0.15, min(ends), x + 0.15, max(ends))
    for y in ends:
        via(x, y, "Metal2", "Metal3")

# port labels on the lowest bus of each port
for net in PORTS:
    nets, y0, tapped = next(row for row in rows if net in row[0])
    x = min([x for tap_net, x, _ in tapped if tap_net == net] or [x for link_net, x in links if link_net == net])
    y = y0 + nets.index(net) * TRACK
    top.shapes(layer["Metal2.text"]).insert(pya.DText(net, pya.DTrans(x, y)))

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/opamp1.gds")
bbox = top.dbbox()
print("opamp1 %.1f x %.1f um" % (bbox.width(), bbox.height()))
