import argparse
import pathlib

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "polyres": (66, 13),
}
TEXT = {"met1": (68, 5), "met2": (69, 5)}
GRID = 0.005

# the cell being drawn and its half width, set by begin
cell = None
EDGE = None


def begin(name, edge):
    global cell, EDGE
    cell = gdstk.Cell(name)
    EDGE = edge
    return cell


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(layer, x0, y0, x1, y1):
    (x0, x1), (y0, y1) = sorted((x0, x1)), sorted((y0, y1))
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype))


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


def label(text, layer, x, y):
    number, texttype = TEXT[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))


def li(x, y0, y1):
    box("li", x - 0.085, y0, x + 0.085, y1)


def mcon(x, y):
    square("mcon", x, y, 0.085)
    box("met1", x - 0.145, y - 0.115, x + 0.145, y + 0.115)


def via1(x, y):
    square("via", x, y, 0.075)
    box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(x, y):
    square("via2", x, y, 0.1)
    box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    box("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def poly_contact(x, y):
    square("licon", x, y, 0.085)
    box("poly", x - 0.165, y - 0.135, x + 0.165, y + 0.135)
    square("npc", x, y, 0.185)
    box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)


def gate_to_vertical(x, y, end):
    poly_contact(x, y)
    mcon(x, y)
    met1(x, y - 0.115, end, y + 0.115)
    via1(end, y)


def met1(x0, y0, x1, y1):
    box("met1", x0, y0, x1, y1)


def met2(x0, y0, x1, y1):
    box("met2", x0 - 0.07, y0, x1 + 0.07, y1)


def strip(x0, y0, width, lengths, spaces=None, end=0.265):
    spaces = spaces or [0.28] * (len(lengths) - 1)
    gates, x = [], x0 + end
    for index, length in enumerate(lengths):
        gates.append((x, x + length))
        x += length + (spaces[index] if index < len(spaces) else end)
    columns = [x0 + 0.125] + [(left[1] + right[0]) / 2 for left, right in zip(gates, gates[1:])] + [x - 0.125]
    box("diff", x0, y0, x, y0 + width)
    for left, right in gates:
        box("poly", left, y0 - 0.13, right, y0 + width + 0.13)
    count = int((width - 0.29) / 0.34 + 1e-6) + 1
    start = y0 + (width - 0.34 * count + 0.17) / 2
    for column in columns:
        for index in range(count):
            square("licon", column, start + 0.34 * index + 0.085, 0.085)
        li(column, start - 0.08, start + 0.34 * count - 0.09)
    return columns, gates


def bar(gates, y, edge, reach=None):
    xs = [x for gate in gates for x in gate] + ([reach] if reach is not None else [])
    box("poly", min(xs), y, max(xs), y + 0.27)
    for left, right in gates:
        box("poly", left, y + 0.135, right, edge)


def track(y, columns, end=None):
    reach = columns + ([end] if end is not None else [])
    for x in columns:
        mcon(x, y)
    met1(min(reach) - 0.145, y - 0.115, max(reach) + 0.145, y + 0.115)
    if end is not None:
        via1(end, y)


def tap_rail(y, kind):
    box("tap", -EDGE + 0.2, y, EDGE - 0.2, y + 0.41)
    box("psdm" if kind == "p" else "nsdm", -EDGE + 0.075, y - 0.125, EDGE - 0.075, y + 0.535)
    count = int((2 * EDGE - 0.4 - 0.41) / 0.34) + 1
    for index in range(count):
        square("licon", (index - (count - 1) / 2) * 0.34, y + 0.205, 0.085)
    reach = (count - 1) * 0.17 + 0.085
    box("li", -reach, y + 0.04, reach, y + 0.37)
    count = int((2 * reach - 0.17) / 0.36) + 1
    for index in range(count):
        square("mcon", (index - (count - 1) / 2) * 0.36, y + 0.205, 0.085)
    met1(-EDGE, y + 0.05, EDGE, y + 0.36)


def plot_frame(figure, axes, handles, path):
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(cell.name)
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.02, 1), fontsize=7)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def finish(plot):
    """Writes build/layout/CELL.gds, and the plot where --png names a file."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--png", type=pathlib.Path)
    arguments = parser.parse_args()
    output = pathlib.Path(f"build/layout/{cell.name}.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(cell)
    library.write_gds(output)
    if arguments.png:
        plot(arguments.png)
