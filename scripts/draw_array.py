#!/usr/bin/env python3
"""PALCAP bitcell and array layout."""

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"

# Cell pitch in um, set by the capm plates. Magic grows a via2 cut by 0.04 um before
# it checks the 0.1 um spacing to capm, so a landing strip needs 0.405 um and the
# pitch is 4.01 um rather than 4.0.
WIDTH = 4.01
HEIGHT = 5.5
COLUMNS = 16
ROWS = 16

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "capm": (89, 44), "met4": (71, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layer(name)).insert(db.DBox(x1, y1, x2, y2))

    def polygon(self, name, points):
        self.cell.shapes(self.layer(name)).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))

    def square(self, name, x, y, size):
        self.box(name, x, y, x + size, y + size)

    def port(self, name, metal, x, y, box):
        self.cell.shapes(self.layout.layer(*PINS[metal])).insert(db.DBox(*box))
        for purpose in (PINS, LABELS):
            text = db.DText(name, db.DTrans(db.DVector(x, y)))
            self.cell.shapes(self.layout.layer(*purpose[metal])).insert(text)

    def label(self, name, metal, x, y):
        self.cell.shapes(self.layout.layer(*LABELS[metal])).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def mirror(x):
    return WIDTH - x


CENTER = WIDTH / 2


def draw_transistors(draw):
    # draw gate lines, 0.4 um over the pull-downs and 0.45 um over the pull-ups
    draw.box("poly", 0.47, 0.27, 0.87, 3.30)
    draw.box("poly", 0.47, 3.30, 0.92, 4.05)
    draw.box("poly", mirror(0.87), 0.27, mirror(0.47), 3.30)
    draw.box("poly", mirror(0.92), 3.30, mirror(0.47), 4.05)

    # draw pull-downs, w=0.84 l=0.4
    draw.box("diff", 0.18, 0.40, 1.16, 1.24)
    draw.box("diff", mirror(1.16), 0.40, mirror(0.18), 1.24)

    # draw pull-ups, w=0.42 l=0.45
    draw.box("diff", 0.18, 3.50, 1.21, 3.92)
    draw.box("diff", mirror(1.21), 3.50, mirror(0.18), 3.92)

    # draw access devices, w=0.42 l=0.4, on one wordline poly
    draw.box("diff", 1.22, 1.91, 1.64, 2.89)
    draw.box("diff", mirror(1.64), 1.91, mirror(1.22), 2.89)
    draw.box("poly", 1.09, 2.20, mirror(1.09), 2.60)

    # tie the wells inside the cell
    draw.box("tap", CENTER - 0.25, 0.18, CENTER + 0.25, 0.52)
    draw.box("tap", CENTER - 0.25, 4.94, CENTER + 0.25, 5.28)

    # add well and implants
    draw.box("nwell", 0.0, 3.25, WIDTH, HEIGHT)
    left, right = CENTER - 0.375, CENTER + 0.375
    draw.polygon("nsdm", [(0, 0), (left, 0), (left, 0.645), (right, 0.645), (right, 0),
                          (WIDTH, 0), (WIDTH, 3.25), (0, 3.25)])
    draw.box("psdm", left, 0.0, right, 0.645)
    draw.polygon("psdm", [(0, 3.25), (WIDTH, 3.25), (WIDTH, HEIGHT), (right, HEIGHT),
                          (right, 4.815), (left, 4.815), (left, HEIGHT), (0, HEIGHT)])
    draw.box("nsdm", left, 4.815, right, HEIGHT)

    # contact the diffusions
    for y in (0.50, 0.97):
        for x in (0.24, 0.925):
            draw.square("licon", x, y, 0.17)
            draw.square("licon", mirror(x + 0.17), y, 0.17)
    for x in (0.24, 0.975):
        draw.square("licon", x, 3.625, 0.17)
        draw.square("licon", mirror(x + 0.17), 3.625, 0.17)
    for y in (1.975, 2.655):
        draw.square("licon", 1.345, y, 0.17)
        draw.square("licon", mirror(1.515), y, 0.17)
    draw.square("licon", CENTER - 0.085, 0.30, 0.17)
    draw.square("licon", CENTER - 0.085, 5.03, 0.17)

    # contact the gates (qb left, q right) and the wordline poly
    for x, y in ((0.585, 3.095), (mirror(0.755), 1.43), (CENTER - 0.085, 2.375)):
        draw.square("licon", x, y, 0.17)
        draw.box("npc", x - 0.1, y - 0.1, x + 0.27, y + 0.27)

    # join q: left drains, right gate, access device
    draw.box("li", 0.24, 0.42, 0.41, 4.59)
    draw.box("li", 0.24, 1.43, mirror(0.585), 1.60)
    draw.box("li", mirror(0.755), 1.35, mirror(0.585), 1.68)
    draw.box("li", 0.24, 2.655, 1.595, 2.825)

    # join qb the same way on the right
    draw.box("li", mirror(0.41), 0.42, mirror(0.24), 3.875)
    draw.box("li", 0.585, 3.095, mirror(0.24), 3.265)
    draw.box("li", 0.585, 3.015, 0.755, 3.345)
    draw.box("li", mirror(1.595), 2.655, mirror(0.24), 2.825)

    # tie sources and taps to the rails
    draw.box("li", 0.925, 0.0, 1.095, 1.22)
    draw.box("li", mirror(1.095), 0.0, mirror(0.925), 1.22)
    draw.box("li", 0.975, 3.545, 1.145, HEIGHT)
    draw.box("li", mirror(1.145), 3.545, mirror(0.975), HEIGHT)
    draw.box("li", CENTER - 0.165, 0.0, CENTER + 0.165, 0.47)
    draw.box("li", CENTER - 0.165, 5.03, CENTER + 0.165, HEIGHT)
    for x in (0.925, mirror(1.095), CENTER - 0.085):
        draw.square("mcon", x, 0.095, 0.17)
    for x in (0.975, mirror(1.145), CENTER - 0.085):
        draw.square("mcon", x, 5.235, 0.17)

    # stack bitline contacts up to metal2
    for x in (1.345, mirror(1.515)):
        draw.box("li", x - 0.08, 1.975, x + 0.27, 2.145)
        draw.square("mcon", x, 1.975, 0.17)
        draw.square("via", x + 0.01, 1.985, 0.15)
        draw.box("met1", x - 0.075, 1.915, x + 0.245, 2.205)

    # strap the wordline poly to metal1
    draw.box("li", CENTER - 0.175, 2.375, CENTER + 0.175, 2.545)
    draw.square("mcon", CENTER - 0.085, 2.375, 0.17)


def draw_wiring(draw):
    # draw rails, wordline and bitlines
    draw.box("met1", 0.0, 0.0, WIDTH, 0.30)
    draw.box("met1", 0.0, HEIGHT - 0.30, WIDTH, HEIGHT)
    draw.box("met1", 0.0, 2.345, WIDTH, 2.645)
    draw.box("met2", 1.27, 0.0, 1.59, HEIGHT)
    draw.box("met2", mirror(1.59), 0.0, mirror(1.27), HEIGHT)

    # lift q to the upper plate's landing
    draw.square("mcon", 0.24, 4.42, 0.17)
    draw.square("via", 0.25, 4.43, 0.15)
    draw.box("met1", 0.165, 4.345, 0.485, 4.675)
    draw.box("met2", 0.165, 4.315, 0.955, 4.685)
    draw.square("via2", 0.67, 4.40, 0.2)

    # lift qb to the lower plate's landing
    draw.square("mcon", mirror(0.41), 0.72, 0.17)
    draw.square("via", mirror(0.40), 0.73, 0.15)
    draw.box("met1", mirror(0.485), 0.645, mirror(0.165), 0.965)
    draw.box("met2", 3.06, 0.615, mirror(0.165), 0.985)
    draw.square("via2", 3.145, 0.70, 0.2)

    # draw bottom plates, qb below and q above, each with a landing strip beside its capm
    draw.box("met3", 0.605, 0.6, 3.41, 2.15)
    draw.box("met3", 0.605, 3.35, 3.41, 4.9)


def draw_capacitors(draw):
    # draw top plates
    draw.box("capm", 0.745, 0.74, 3.005, 2.01)
    draw.box("capm", 1.01, 3.49, 3.27, 4.76)

    # strap the lower (qb) plate's top to q down the left side
    draw.square("via3", 0.885, 1.67, 0.2)
    draw.square("via3", 0.67, 3.44, 0.2)
    draw.polygon("met4", [(0.605, 1.605), (1.15, 1.605), (1.15, 1.935), (0.935, 1.935),
                          (0.935, 3.705), (0.605, 3.705)])

    # strap the upper (q) plate's top to qb down the right side
    draw.square("via3", 2.93, 3.63, 0.2)
    draw.square("via3", 3.145, 1.86, 0.2)
    draw.polygon("met4", [(3.08, 1.795), (3.41, 1.795), (3.41, 3.895), (2.865, 3.895),
                          (2.865, 3.565), (3.08, 3.565)])


def draw_cell(layout, name, plates):
    cell = layout.create_cell(name)
    draw = Drawing(layout, cell)
    draw_transistors(draw)
    draw_wiring(draw)
    if plates:
        draw_capacitors(draw)

    # label ports and storage nodes
    draw.port("BL", "met2", 1.43, 0.15, (1.27, 0.0, 1.59, 0.3))
    draw.port("BLB", "met2", mirror(1.43), 0.15, (mirror(1.59), 0.0, mirror(1.27), 0.3))
    draw.port("WL", "met1", 0.15, 2.495, (0.0, 2.345, 0.3, 2.645))
    draw.port("VDD", "met1", 0.15, HEIGHT - 0.15, (0.0, HEIGHT - 0.3, 0.3, HEIGHT))
    draw.port("VSS", "met1", 0.15, 0.15, (0.0, 0.0, 0.3, 0.3))
    draw.label("q", "li", 0.325, 2.0)
    draw.label("qb", "li", mirror(0.325), 2.0)
    return cell


def draw_array(layout, cell):
    top = layout.create_cell("palcap_array")
    draw = Drawing(layout, top)

    # place rows, odd ones mirrored so that neighbours share a rail and the well
    for row in range(ROWS):
        if row % 2 == 0:
            trans = db.DTrans(db.DVector(0, row * HEIGHT))
        else:
            trans = db.DTrans(db.DTrans.M0, db.DVector(0, (row + 1) * HEIGHT))
        for column in range(COLUMNS):
            place = db.DTrans(db.DVector(column * WIDTH, 0)) * trans
            top.insert(db.DCellInstArray(cell.cell_index(), place))

    # join VDD rails on metal2 at the left edge and VSS rails at the right
    right = COLUMNS * WIDTH
    top_edge = ROWS * HEIGHT
    draw.box("met2", -0.66, 0.0, -0.34, top_edge)
    draw.box("met2", right + 0.34, 0.0, right + 0.66, top_edge)
    for row in range(1, ROWS, 2):
        y = row * HEIGHT
        draw.box("met1", -0.70, y - 0.30, 0.0, y + 0.30)
        draw.square("via", -0.575, y - 0.075, 0.15)
    for row in range(0, ROWS + 1, 2):
        y = min(max(row * HEIGHT, 0.15), top_edge - 0.15)
        low = max(row * HEIGHT - 0.30, 0.0)
        high = min(row * HEIGHT + 0.30, top_edge)
        draw.box("met1", right, low, right + 0.70, high)
        draw.square("via", right + 0.425, y - 0.075, 0.15)

    # label ports
    for column in range(COLUMNS):
        x = column * WIDTH
        draw.port(f"BL{column}", "met2", x + 1.43, 0.15, (x + 1.27, 0.0, x + 1.59, 0.3))
        draw.port(f"BLB{column}", "met2", x + mirror(1.43), 0.15, (x + mirror(1.59), 0.0, x + mirror(1.27), 0.3))
    for row in range(ROWS):
        y = row * HEIGHT + 2.495 if row % 2 == 0 else (row + 1) * HEIGHT - 2.495
        draw.port(f"WL{row}", "met1", 0.15, y, (0.0, y - 0.15, 0.3, y + 0.15))
    draw.port("VDD", "met2", -0.5, 1.0, (-0.66, 0.0, -0.34, 2.0))
    draw.port("VSS", "met2", right + 0.5, 1.0, (right + 0.34, 0.0, right + 0.66, 2.0))
    return top


def write(layout, cell, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)
    print(f"draw_array: wrote {path.relative_to(ROOT)}")


def main():
    OUT.mkdir(parents=True, exist_ok=True)

    # draw the plain cell
    plain = db.Layout()
    plain.dbu = 0.001
    write(plain, draw_cell(plain, "palcap_cell_plain", plates=False), OUT / "palcap_cell_plain.gds")

    # draw the cell with plates and its array
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_cell(layout, "palcap_cell", plates=True)
    write(layout, cell, OUT / "palcap_cell.gds")
    write(layout, draw_array(layout, cell), OUT / "palcap_array.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
