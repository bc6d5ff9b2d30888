# Shared drawing helpers

from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "NWell": (31, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# Cut size, space, space in arrays over 3 by 3, and the enclosure that the metals need (nm)
CUT = {
    "Cont": (160, 180, 200, 70),
    "Via1": (190, 220, 290, 50), "Via2": (190, 220, 290, 50),
    "Via3": (190, 220, 290, 50), "Via4": (190, 220, 290, 50),
    "TopVia1": (420, 420, 420, 420), "TopVia2": (900, 1060, 1060, 500),
}


def um(nm):
    return f"{nm / 1000:g}u"


class Sheet:
    """One top cell in a fresh sg13g2 layout, in nm."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def draw(self, layer, box):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(box)
        return box

    def label(self, layer, text, box):
        self.top.shapes(self.layout.layer(LAYERS[layer][0], 25)).insert(db.Text(text, db.Trans(box.center())))

    def fill(self, cut, area, margin=None):
        """Fill area with cuts, centred, each at least margin (x, y) inside it; return how many."""
        size, space, wide, enclosure = CUT[cut]
        margin_x, margin_y = margin if margin is not None else (enclosure, enclosure)
        width, height = area.width() - 2 * margin_x, area.height() - 2 * margin_y

        def count(length, gap):
            return (length + gap) // (size + gap)

        gap = wide if count(width, space) > 3 and count(height, space) > 3 else space
        columns, rows = count(width, gap), count(height, gap)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {cut} in {area}")
        x0 = area.left + margin_x + (width - columns * size - (columns - 1) * gap) // 10 * 5
        y0 = area.bottom + margin_y + (height - rows * size - (rows - 1) * gap) // 10 * 5
        for i in range(columns):
            for j in range(rows):
                x, y = x0 + i * (size + gap), y0 + j * (size + gap)
                self.draw(cut, db.Box(x, y, x + size, y + size))
        return columns * rows

    def stack(self, area, low, high):
        """Metal on every layer from low to high over area, with the cuts between them."""
        first, last = METALS.index(low), METALS.index(high)
        for n in range(first, last + 1):
            self.draw(METALS[n], area)
            if n < last:
                self.fill(CUTS[n], area)

    def pcell(self, name, x, y, **params):
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        if cell is None:
            raise RuntimeError(f"SG13_dev has no PCell {name}")
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
        return cell

    def shapes_of(self, cell, layer, x, y):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))
        boxes = [shape.bbox().moved(db.Vector(x, y)) for shape in region.each_merged()]
        return sorted(boxes, key=lambda box: (box.bottom, box.left))

    def write(self):
        """Write build/gds/NAME.gds without timestamps, so that a rebuild gives the same hash."""
        gds = Path(f"build/gds/{self.name}.gds")
        gds.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        self.layout.write(str(gds), options)
        box = self.top.dbbox()
        print(f"{self.name}: wrote {gds}, {box.width():.2f} x {box.height():.2f} um")


class Capacitor:
    """A cap_cmim PCell with the lower left corner of its MIM at x, y."""

    def __init__(self, sheet, x, y, side):
        self.sheet = sheet
        cell = sheet.pcell("cmim", x, y, w=um(side), l=um(side))
        self.bottom = db.Box(x, y, x + side, y + side).enlarged(600, 600)
        self.plate = sheet.shapes_of(cell, "TopMetal1", x, y)[0]

    def feed(self, area):
        """Put TopVia2 on the top plate, and a TopMetal2 pad over them."""
        area = area & self.plate
        self.sheet.fill("TopVia2", area)
        return self.sheet.draw("TopMetal2", area)


class Resistor:
    """A straight rppd or rhigh PCell with the lower left corner of its body at x, y."""

    def __init__(self, sheet, kind, x, y, width, length):
        self.sheet = sheet
        cell = sheet.pcell(kind, x, y, w=um(width), l=um(length), b=0)
        self.low, self.high = sheet.shapes_of(cell, "Metal1", x, y)

    def lead(self, end, reach):
        """Extend the Metal1 of one end outwards by reach."""
        head = self.low if end == "low" else self.high
        if end == "low":
            return self.sheet.draw("Metal1", db.Box(head.left, head.bottom - reach, head.right, head.top))
        return self.sheet.draw("Metal1", db.Box(head.left, head.bottom, head.right, head.top + reach))


def tie(sheet, x, y, width, height, kind="ptap1"):
    """A substrate tie, or with kind "ntap1" an n-well tie, and its Metal1."""
    cell = sheet.pcell(kind, x, y, w=um(width), l=um(height))
    return sheet.shapes_of(cell, "Metal1", x, y)[0]
