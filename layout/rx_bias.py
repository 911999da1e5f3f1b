import draw
from draw import LAYERS, bar, box, label, li, mcon, met1, poly_contact, snap, square, strip, tap_rail, track
from draw import via1, via2

EDGE = 18.1
PLATE = 34.0
RESISTOR_WIDTH = 2.0
RESISTOR_LENGTH = 2.0
HEAD_GAP = 0.2
ROW_START = -17.35

cell = draw.begin("rx_bias", EDGE)


def pitch_positions(start, stop, pitch, half):
    count = int((stop - start - 2 * half) / pitch + 1e-6) + 1
    first = snap((start + stop - (count - 1) * pitch) / 2)
    return [first + pitch * index for index in range(count)]


# rows, bottom to top
# nmos strips are aligned at their tops and pmos strips at their bottoms, so that the gate bars beside the
# ct rail reach every finger
bottom_tap = 0.0
nmos_top = 5.0
nmos_bar = nmos_top + 0.14
rail = 5.95
well_edge = 6.0
pmos_bar = 6.45
pmos_bottom = pmos_bar + 0.455
pmos_top = pmos_bottom + 5.5
top_tap = pmos_top + 0.45
tail_y = nmos_top - 0.75
head_y = pmos_bottom + 1.55
resistor_y = 1.5

# taps, wells and implants
tap_rail(bottom_tap, "p")
tap_rail(top_tap, "n")
box("nsdm", -EDGE + 0.075, bottom_tap + 0.535, EDGE - 0.075, well_edge)
box("psdm", -EDGE + 0.075, well_edge, EDGE - 0.075, top_tap - 0.125)
box("nwell", -EDGE, well_edge, EDGE, top_tap + 0.59)

# nmos: xmn, xmnd, xmln, then xmt and xmnref on one strip around their vss column
widths = {"xmn": 4.0, "xmnd": 0.7, "xmln": 3.0, "xmt": 2.5, "xmp": 4.0, "xmpd": 0.7, "xmlp": 5.5, "xmh": 2.0}
nmos, gates, left = {}, [], ROW_START
for name, lengths in (("xmn", [0.3] * 4), ("xmnd", [0.3] * 4), ("xmln", [0.3] * 4), ("xmt", [0.6, 0.5])):
    nmos[name], fingers = strip(left, nmos_top - widths[name], widths[name], lengths)
    gates += fingers
    left = nmos[name][-1] + 0.825
box("lvtn", nmos["xmt"][0] - 0.425, nmos_top - widths["xmt"] - 0.3, nmos["xmt"][-1] + 0.425, nmos_top + 0.3)
bar(gates, nmos_bar, nmos_top)
for name in ("xmn", "xmnd", "xmln"):
    for x in nmos[name][1::2]:
        poly_contact(x, nmos_bar + 0.135)
        li(x, nmos_top - 0.3, rail)
for name in ("xmn", "xmnd"):
    for x in nmos[name][::2]:
        li(x, bottom_tap + 0.2, nmos_top - widths[name] + 0.3)
li(nmos["xmt"][1], bottom_tap + 0.2, nmos_top - widths["xmt"] + 0.3)
track(tail_y, nmos["xmln"][::2] + nmos["xmt"][:1])

# pmos: xmp, xmpd, xmlp, then xmh and xmpm on one strip around their vdd column
# each pmos has its own lvtn box, 0.6 um from the next one, so that any of them can be drawn as a standard
# device without breaking the lvtn spacing of its neighbours
pmos, gates, left = {}, {}, ROW_START
for name, lengths in (("xmp", [0.35] * 4), ("xmpd", [0.35] * 4), ("xmlp", [0.35] * 4), ("xmh", [0.35] * 2)):
    pmos[name], gates[name] = strip(left, pmos_bottom, widths[name], lengths)
    left = pmos[name][-1] + 1.325
for name in ("xmp", "xmpd", "xmlp", "xmh"):
    top = pmos_bottom + widths[name] + 0.3
    box("lvtn", pmos[name][0] - 0.425, pmos_bottom - 0.3, pmos[name][-1] + 0.425, top)
bar(gates["xmp"] + gates["xmpd"] + gates["xmlp"], pmos_bar, pmos_bottom)
bar(gates["xmh"], pmos_bar, pmos_bottom, reach=pmos["xmh"][2])
for name in ("xmp", "xmpd", "xmlp"):
    for x in pmos[name][1::2]:
        poly_contact(x, pmos_bar + 0.135)
        li(x, rail, pmos_bottom + 0.3)
poly_contact(pmos["xmh"][2], pmos_bar + 0.135)
li(pmos["xmh"][2], pmos_bar + 0.135, pmos_bottom + 0.3)
for name in ("xmp", "xmpd"):
    for x in pmos[name][::2]:
        li(x, pmos_bottom + widths[name] - 0.3, top_tap + 0.2)
li(pmos["xmh"][1], pmos_bottom + widths["xmh"] - 0.3, top_tap + 0.2)
track(head_y, pmos["xmlp"][::2] + pmos["xmh"][:1])

# pbias, over the ct rail in met2
drain, mirror = nmos["xmt"][2], pmos["xmh"][2]
low, high = nmos_top - 0.4, pmos_bottom + 1.0
for x, y in ((drain, low), (mirror, high)):
    mcon(x, y)
    via1(x, y)
box("met2", drain - 0.07, low, drain + 0.07, high + 0.07)
box("met2", drain - 0.07, high - 0.07, mirror, high + 0.07)

# ct rail
stack_x = 17.75
box("li", ROW_START, rail - 0.1, pmos["xmh"][-1], rail + 0.1)
for x in pitch_positions(ROW_START, pmos["xmh"][-1], 0.72, 0.085):
    square("mcon", x, rail, 0.085)
met1(ROW_START, rail - 0.17, stack_x - 0.39, rail + 0.17)

# damping resistors, in_a and in_b heads outside and one ct head between the two bodies
# Magic extracts the marked body alone, so the body keeps the schematic's length and the heads are in neither
# netlist. Each head takes three columns of five contacts, about 16 ohm at tt against 29 ohm for one column.
head_columns = 3
head_span = 0.17 * head_columns + 0.17 * (head_columns - 1)
outer_head = 0.08 + head_span + HEAD_GAP
inner_head = 2 * HEAD_GAP + head_span
resistor_x = nmos["xmt"][-1] + 0.125 + 1.0
body_a = resistor_x + outer_head
body_b = body_a + RESISTOR_LENGTH + inner_head
resistor_end = body_b + RESISTOR_LENGTH + outer_head
resistor_top = resistor_y + RESISTOR_WIDTH
middle = resistor_y + RESISTOR_WIDTH / 2
box("poly", resistor_x, resistor_y, resistor_end, resistor_top)
for start in (body_a, body_b):
    box("polyres", start, resistor_y - 0.1, start + RESISTOR_LENGTH, resistor_top + 0.1)


def head(first):
    xs = [first + 0.085 + 0.34 * index for index in range(head_columns)]
    ys = pitch_positions(resistor_y + 0.08, resistor_top - 0.08, 0.34, 0.085)
    for x in xs:
        for y in ys:
            square("licon", x, y, 0.085)
    box("npc", xs[0] - 0.185, ys[0] - 0.185, xs[-1] + 0.185, ys[-1] + 0.185)
    box("li", xs[0] - 0.165, ys[0] - 0.165, xs[-1] + 0.165, ys[-1] + 0.165)
    centre = (xs[0] + xs[-1]) / 2
    for x in (centre - 0.36, centre, centre + 0.36):
        for y in pitch_positions(ys[0] - 0.085, ys[-1] + 0.085, 0.36, 0.085):
            square("mcon", x, y, 0.085)
    met1(centre - 0.505, middle - 0.685, centre + 0.505, middle + 0.685)
    return centre


ct_head = head(body_a + RESISTOR_LENGTH + HEAD_GAP)
met1(ct_head - 0.505, middle, ct_head + 0.505, rail)
for name, start in (("in_a", resistor_x + 0.08), ("in_b", body_b + RESISTOR_LENGTH + HEAD_GAP)):
    centre = head(start)
    for y in (middle - 0.3, middle + 0.3):
        via1(centre, y)
    box("met2", centre - 0.3, middle - 0.6, centre + 0.3, middle + 0.6)
    label(name, "met2", centre, middle)

# bypass cap, ct on the top plate
plate = (-EDGE + 0.2, bottom_tap + 0.75, -EDGE + 0.2 + PLATE, bottom_tap + 0.75 + PLATE)
box("capm", *plate)
box("met3", plate[0] - 0.14, bottom_tap, plate[2] + 0.14, plate[3] + 0.14)
box("met4", *plate)
for column in range(int(PLATE)):
    for row in range(int(PLATE)):
        square("via3", plate[0] + 0.5 + column, plate[1] + 0.5 + row, 0.1)

# bottom plate to vss, under the plate's lower edge
for x in (-14.0, -7.0, 0.0, 7.0, 14.0):
    via1(x, bottom_tap + 0.205)
    box("met2", x - 0.16, bottom_tap + 0.075, x + 0.735, bottom_tap + 0.335)
    via2(x + 0.55, bottom_tap + 0.205)

# top plate to the ct rail
# the met3 landing stays 1.4 um off the cap, since Magic asks 1.34 um of unrelated met3
box("met4", plate[2] - 0.1, rail + 0.45, stack_x + 0.25, rail + 1.05)
square("via3", stack_x, rail + 0.75, 0.1)
box("met3", stack_x - 0.25, rail - 0.2, stack_x + 0.25, rail + 1.05)
via2(stack_x, rail)
box("met2", stack_x - 0.71, rail - 0.14, stack_x + 0.185, rail + 0.14)
via1(stack_x - 0.55, rail)

# ports
label("vss", "met1", 0.0, bottom_tap + 0.205)
label("vdd", "met1", 0.0, top_tap + 0.205)
label("ct", "met1", ROW_START + 0.5, rail)


def plot(path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    from matplotlib.patches import Patch, Polygon

    filled = {
        "nwell": "#d8d0a0", "diff": "#2e9e3e", "tap": "#7fc97f", "poly": "#d62728", "li": "#8c6bb1",
        "met1": "#1f77b4", "met2": "#ff7f0e",
    }
    # the plates cover the whole cell, so they are drawn as outlines over the devices
    outlined = {"met3": "#17becf", "capm": "#e377c2", "met4": "#7f7f7f"}
    numbers = {LAYERS[name]: name for name in (*filled, *outlined, "polyres")}
    figure, axes = pyplot.subplots(figsize=(6, 5.2), dpi=100)
    for polygon in cell.polygons:
        name = numbers.get((polygon.layer, polygon.datatype))
        if name in filled:
            axes.add_patch(Polygon(polygon.points, closed=True, facecolor=filled[name], edgecolor="none",
                                   alpha=0.45))
        elif name in outlined:
            axes.add_patch(Polygon(polygon.points, closed=True, facecolor="none", edgecolor=outlined[name],
                                   linewidth=1.2))
        elif name == "polyres":
            axes.add_patch(Polygon(polygon.points, closed=True, facecolor="none", edgecolor="black",
                                   linestyle="--", linewidth=0.8))
    handles = [Patch(facecolor=colour, alpha=0.45, label=name) for name, colour in filled.items()]
    handles += [Patch(facecolor="none", edgecolor=colour, label=name) for name, colour in outlined.items()]
    handles.append(Patch(facecolor="none", edgecolor="black", linestyle="--", label="poly resistor"))
    draw.plot_frame(figure, axes, handles, path)


draw.finish(plot)
