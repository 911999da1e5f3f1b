import draw
from draw import LAYERS, bar, box, gate_to_vertical, label, li, mcon, met1, met2, poly_contact, square, strip
from draw import tap_rail, track, via1, via2

EDGE = 5.2
NODE = 1.95
INPUT = 2.55
BIAS = -4.58
PBIAS = 4.58

cell = draw.begin("rx_comparator", EDGE)


# rows, bottom to top
# a gate bar is 0.27 um tall and clears the fingers of the other gate by 0.34 um (0.13 endcap, 0.21 space)
# each matched row is abba, and the device at the row ends swaps between the n and p halves, so neither
# nl nor nr takes all the end columns
bottom_tap = 0.0
starve_n_bar = bottom_tap + 0.61
starve_n_y = starve_n_bar + 0.41
latch_n_bar = starve_n_y + 2.84
latch_n_y = latch_n_bar + 0.61
diode_n_bar = latch_n_y + 3.34
diode_n_y = diode_n_bar + 0.61
diode_n_top_bar = diode_n_y + 0.84
input_n_bar = diode_n_top_bar + 0.48
input_n_y = input_n_bar + 0.61
input_n_top_bar = input_n_y + 4.34
# the buffers' nmos strips start 1 um above the input nmos, and the first stage's strip is the taller one
BUFFER_N_START = 1.0
STAGE_N_WIDTH = 4.0
buffer_n_top_bar = input_n_y + BUFFER_N_START + STAGE_N_WIDTH + 0.34
pwell_tap = buffer_n_top_bar + 0.47
well_edge = pwell_tap + 0.54
nwell_tap = well_edge + 0.18
input_p_bar = nwell_tap + 0.61
input_p_y = input_p_bar + 0.61
input_p_top_bar = input_p_y + 4.34
diode_p_bar = input_p_top_bar + 0.48
diode_p_y = diode_p_bar + 0.455
diode_p_top_bar = diode_p_y + 1.04
latch_p_y = diode_p_top_bar + 0.61
latch_p_top_bar = latch_p_y + 5.84
starve_p_y = latch_p_top_bar + 0.61
starve_p_bar = starve_p_y + 2.185
top_tap = starve_p_bar + 0.47

# taps, wells and implants
# the lvtn edge runs midway between the buffer's standard and lvt pmos gates
tap_rail(bottom_tap, "p")
tap_rail(pwell_tap, "p")
tap_rail(nwell_tap, "n")
tap_rail(top_tap, "n")
box("nsdm", -EDGE + 0.075, bottom_tap + 0.535, EDGE - 0.075, pwell_tap - 0.125)
box("psdm", -EDGE + 0.075, nwell_tap + 0.535, EDGE - 0.075, top_tap - 0.125)
box("nwell", -EDGE, well_edge, EDGE, top_tap + 0.59)
box("lvtn", -3.775, input_p_y - 0.3, 3.775, starve_p_y + 2.3)
met1(-EDGE, bottom_tap + 0.05, -EDGE + 0.3, pwell_tap + 0.36)
met1(EDGE - 0.3, bottom_tap + 0.05, EDGE, pwell_tap + 0.36)
met1(-EDGE, nwell_tap + 0.05, -EDGE + 0.3, top_tap + 0.36)
met1(EDGE - 0.3, nwell_tap + 0.05, EDGE, top_tap + 0.36)

# starving sources and bias nmos
# xmt and xmnref share their vss column, and the latch's two source columns meet in a met1 strap above
columns, gates = strip(-0.705, starve_n_y, 2.5, [0.6, 0.5])
box("lvtn", columns[0] - 0.425, starve_n_y - 0.3, columns[2] + 0.425, starve_n_y + 2.8)
replica_columns, replica_gates = strip(-2.0, starve_n_y, 1.0, [0.15])
bar(replica_gates + gates, starve_n_bar, starve_n_y)
poly_contact(replica_columns[1], starve_n_bar + 0.135)
li(replica_columns[1], starve_n_bar + 0.135, starve_n_y + 0.3)
li(replica_columns[0], bottom_tap + 0.2, starve_n_y + 0.3)
li(columns[1], bottom_tap + 0.2, starve_n_y + 0.3)
track(starve_n_y + 0.5, replica_columns[1:], BIAS)
track(starve_n_y + 0.5, columns[2:], PBIAS)

# latch nmos, xmna outer
columns, gates = strip(-1.285, latch_n_y, 3.0, [0.3] * 4)
latch_inner = gates[1:3]
bar(gates[::3], latch_n_bar, latch_n_y)
poly_contact(columns[2], latch_n_bar + 0.135)
li(columns[2], latch_n_bar + 0.135, latch_n_y + 0.3)
li(columns[1], starve_n_y + 2.3, latch_n_y + 0.3)
track(latch_n_y + 1.5, columns[1::2])
for x in columns[::2]:
    li(x, latch_n_y + 2.7, diode_n_y + 0.2)

# diode nmos, xmndl outer
# drain columns land on a gate bar of their own net through a poly contact, which ties the diodes and the
# latch gates without metal
columns, gates = strip(-1.285, diode_n_y, 0.7, [0.3] * 4)
bar(gates[::3], diode_n_bar, diode_n_y)
bar(latch_inner, diode_n_bar, latch_n_y + 3.0)
bar(gates[1:3], diode_n_top_bar, diode_n_y + 0.7)
for x in columns[::4]:
    poly_contact(x, diode_n_bar + 0.135)
poly_contact(columns[2], diode_n_top_bar + 0.135)
for x in columns:
    li(x, diode_n_y + 0.5, input_n_y + 0.2)

# input nmos, xmnl outer
columns, gates = strip(-1.285, input_n_y, 4.0, [0.3] * 4)
bar(gates[::3], input_n_bar, input_n_y, reach=-1.535)
bar(gates[1:3], input_n_top_bar, input_n_y + 4.0, reach=1.535)
for x in columns[1::2]:
    li(x, input_n_y + 3.8, pwell_tap + 0.2)
track(input_n_y + 1.13, columns[::4], -NODE)
track(input_n_y + 1.58, columns[2:3], NODE)
for x, y, end in ((-1.535, input_n_bar + 0.135, -INPUT), (1.535, input_n_top_bar + 0.135, INPUT)):
    gate_to_vertical(x, y, end)

# input pmos, xmpr outer
columns, gates = strip(-1.385, input_p_y, 4.0, [0.35] * 4)
bar(gates[1:3], input_p_bar, input_p_y, reach=-1.635)
bar(gates[::3], input_p_top_bar, input_p_y + 4.0, reach=1.635)
for x in columns[1::2]:
    li(x, nwell_tap + 0.2, input_p_y + 0.2)
track(input_p_y + 3.025, columns[::4], NODE)
track(input_p_y + 2.575, columns[2:3], -NODE)
for x, y, end in ((-1.635, input_p_bar + 0.135, -INPUT), (1.635, input_p_top_bar + 0.135, INPUT)):
    gate_to_vertical(x, y, end)

# diode pmos, xmpdr outer
columns, gates = strip(-1.385, diode_p_y, 0.7, [0.35] * 4)
bar(gates[1:3], diode_p_bar, diode_p_y)
bar(gates[::3], diode_p_top_bar, diode_p_y + 0.7)
poly_contact(columns[2], diode_p_bar + 0.135)
for x in columns[::4]:
    poly_contact(x, diode_p_top_bar + 0.135)
for x in columns:
    li(x, input_p_y + 3.8, diode_p_y + 0.2)
for x in columns[::2]:
    li(x, diode_p_y + 0.5, latch_p_y + 0.2)

# latch pmos, xmlb outer
columns, gates = strip(-1.385, latch_p_y, 5.5, [0.35] * 4)
bar(gates[1:3], diode_p_top_bar, latch_p_y)
bar(gates[::3], latch_p_top_bar, latch_p_y + 5.5)
poly_contact(columns[2], latch_p_top_bar + 0.135)
li(columns[2], latch_p_y + 5.3, latch_p_top_bar + 0.135)
li(columns[1], latch_p_y + 5.3, starve_p_y + 0.2)
track(latch_p_y + 2.75, columns[1::2])

# head, mirror and bias pmos
# xmh and xmpd share their vdd column, and xmh drains into the head column that runs up from the latch
columns, gates = strip(-0.755, starve_p_y, 2.0, [0.35] * 2)
replica_columns, replica_gates = strip(-2.4, starve_p_y, 2.0, [0.35])
bar(gates, starve_p_bar, starve_p_y + 2.0, reach=columns[2])
bar(replica_gates, starve_p_bar, starve_p_y + 2.0, reach=replica_columns[1])
for x in (columns[2], replica_columns[1]):
    poly_contact(x, starve_p_bar + 0.135)
    li(x, starve_p_y + 1.8, starve_p_bar + 0.135)
for x in (columns[1], replica_columns[0]):
    li(x, starve_p_y + 1.8, top_tap + 0.2)
track(starve_p_y + 1.0, columns[2:], PBIAS)
track(starve_p_y + 1.0, replica_columns[1:], BIAS)


# buffers
def buffer(sign, middle, out):
    def place(x0, y0, width, lengths, spaces):
        span = sum(lengths) + sum(spaces) + 0.53
        if sign > 0:
            columns, gates = strip(-x0 - span, y0, width, lengths[::-1], spaces[::-1])
            return columns[::-1], gates[::-1]
        return strip(x0, y0, width, lengths, spaces)

    # output nmos, 3 um, and the first stage's nmos, 4 um, on strips of their own; the first stage's
    # drain column sits under the input's met2, so it reaches its met2 at the pmos drain's column by met1
    columns, gates = place(-4.21, input_n_y + BUFFER_N_START, 3.0, [0.15], [])
    stage_columns, stage_gates = place(-3.26, input_n_y + BUFFER_N_START, STAGE_N_WIDTH, [0.3], [])
    stage_top = input_n_y + BUFFER_N_START + STAGE_N_WIDTH
    drain_out, stage_drain = columns[0], stage_columns[1]
    bar(gates, buffer_n_top_bar, input_n_y + 4.0, reach=stage_columns[1])
    poly_contact(stage_columns[1], buffer_n_top_bar + 0.135)
    li(stage_columns[1], stage_top - 0.2, buffer_n_top_bar + 0.135)
    bar(stage_gates, input_n_y + 0.545, input_n_y + 1.0, reach=sign * 2.25)
    gate_to_vertical(sign * 2.25, input_n_y + 0.68, sign * NODE)
    li(columns[1], input_n_y + 3.8, pwell_tap + 0.2)
    li(stage_columns[0], stage_top - 0.2, pwell_tap + 0.2)
    mcon(drain_out, input_n_y + 2.0)
    via1(drain_out, input_n_y + 2.55)
    met1(drain_out - 0.145, input_n_y + 2.0, drain_out + 0.145, input_n_y + 2.55)

    columns, gates = place(-4.83, input_p_y, 3.0, [0.15, 0.15, 0.35], [0.28, 0.42])
    drain_middle = columns[3]
    mcon(stage_drain, input_n_y + 2.0)
    met1(min(stage_drain, drain_middle) - 0.145, input_n_y + 1.885,
         max(stage_drain, drain_middle) + 0.145, input_n_y + 2.115)
    via1(drain_middle, input_n_y + 2.55)
    met1(drain_middle - 0.145, input_n_y + 2.0, drain_middle + 0.145, input_n_y + 2.55)
    bar(gates[:2], input_p_bar, input_p_y, reach=columns[3])
    poly_contact(columns[3], input_p_bar + 0.135)
    li(columns[3], input_p_bar + 0.135, input_p_y + 0.2)
    bar(gates[2:], input_p_y + 3.34, input_p_y + 3.0, reach=sign * 2.7)
    gate_to_vertical(sign * 2.7, input_p_y + 3.475, sign * NODE)
    for x in columns[::2]:
        li(x, nwell_tap + 0.2, input_p_y + 0.2)
    track(input_p_y + 0.55, columns[1:2], drain_out)
    mcon(drain_middle, input_p_y + 0.55)
    via1(drain_middle, input_p_y + 1.1)
    met1(drain_middle - 0.145, input_p_y + 0.55, drain_middle + 0.145, input_p_y + 1.1)
    met2(drain_out, input_n_y + 2.55, drain_out, input_p_y + 0.55)
    met2(drain_middle, input_n_y + 2.55, drain_middle, input_p_y + 1.1)
    label(out, "met2", drain_out, pwell_tap + 0.6)
    label(middle, "met2", drain_middle, pwell_tap + 0.6)


buffer(-1, "nlb", "outb")
buffer(1, "nrb", "out")

# node, input and bias verticals
met2(-NODE, input_n_y + 0.68, -NODE, input_p_y + 3.475)
met2(NODE, input_n_y + 0.68, NODE, input_p_y + 3.475)
met2(-INPUT, input_n_bar + 0.135, -INPUT, input_p_bar + 0.135)
met2(INPUT, input_n_top_bar + 0.135, INPUT, input_p_top_bar + 0.135)
met2(BIAS, starve_n_y + 0.5, BIAS, starve_p_y + 1.0)
met2(PBIAS, starve_n_y + 0.5, PBIAS, starve_p_y + 1.0)

# bias cap
plate = (-4.0, bottom_tap, 4.0, bottom_tap + 8.0)
box("capm", *plate)
box("met3", plate[0] - 0.14, plate[1] - 0.14, plate[2] + 0.14, plate[3] + 0.14)
box("met4", *plate)
for column in range(8):
    for row in range(8):
        square("via3", plate[0] + 0.5 + column, plate[1] + 0.5 + row, 0.1)

# bottom plate to vss
box("met3", plate[2], bottom_tap, EDGE, bottom_tap + 0.41)
via2(4.3, bottom_tap + 0.205)
box("met2", 4.115, bottom_tap + 0.075, 5.01, bottom_tap + 0.335)
via1(4.85, bottom_tap + 0.205)

# top plate to bias
# the met3 landing stays 1.34 um off the cap, which Magic asks of unrelated met3
box("met4", BIAS - 0.2, plate[3] - 0.4, plate[0] + 0.1, plate[3])
box("met4", BIAS - 0.2, plate[3] - 0.4, BIAS + 0.2, plate[3] + 2.45)
square("via3", BIAS, plate[3] + 2.2, 0.1)
box("met3", BIAS - 0.25, plate[3] + 1.5, BIAS + 0.25, plate[3] + 2.45)
via2(BIAS, plate[3] + 1.7)

# ports and probes
label("vss", "met1", 0.0, bottom_tap + 0.205)
label("vdd", "met1", 0.0, top_tap + 0.205)
label("in_a", "met2", -INPUT, pwell_tap + 0.6)
label("in_b", "met2", INPUT, pwell_tap + 0.6)
label("nl", "met2", -NODE, pwell_tap + 0.6)
label("nr", "met2", NODE, pwell_tap + 0.6)


def plot(path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    from matplotlib.patches import Patch, Polygon

    colours = {
        "nwell": "#d8d0a0", "diff": "#2e9e3e", "tap": "#7fc97f", "poly": "#d62728", "li": "#8c6bb1",
        "met1": "#1f77b4", "met2": "#ff7f0e", "met3": "#17becf", "capm": "#e377c2", "met4": "#7f7f7f",
    }
    numbers = {LAYERS[name]: name for name in colours}
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = pyplot.subplots(figsize=(5, 1 + 3.4 * (y1 - y0) / (x1 - x0)), dpi=100)
    for name in colours:
        for polygon in cell.polygons:
            if numbers.get((polygon.layer, polygon.datatype)) == name:
                axes.add_patch(Polygon(polygon.points, closed=True, facecolor=colours[name],
                                       edgecolor="none", alpha=0.45))
    handles = [Patch(facecolor=colours[name], alpha=0.45, label=name) for name in colours]
    draw.plot_frame(figure, axes, handles, path)


draw.finish(plot)
