import os
import sys

import klayout.db as db

# layers (GDS layer, datatype)
ACTIV, POLY, CONT = (1, 0), (5, 0), (6, 0)
METAL = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIA = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
M1, M2, M3, M4, M5, TM1, TM2 = range(7)
# via size, array space and the larger of the two metal enclosures
VIA_RULE = [(0.19, 0.29, 0.06)] * 4 + [(0.42, 0.42, 0.42), (0.9, 1.06, 0.5)]


def open_kit(script):
    """Register the kit's PCell library SG13_dev, or stop with the reason."""
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "python")
    if not os.path.isdir(kit):
        sys.exit(f"{script}: no IHP SG13G2 KLayout library under {kit} (set PDK_ROOT)")
    sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev


class Drawing:
    """One top cell in um, drawn shape by shape and from the kit's PCells."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {}

    def shapes(self, layer):
        if layer not in self.index:
            self.index[layer] = self.layout.layer(*layer)
        return self.top.shapes(self.index[layer])

    def rect(self, layer, x1, y1, x2, y2):
        self.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via_array(self, level, x1, y1, x2, y2):
        size, space, margin = VIA_RULE[level]
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        nx = max(1, int((x2 - x1 - 2 * margin + space) / (size + space) + 1e-6))
        ny = max(1, int((y2 - y1 - 2 * margin + space) / (size + space) + 1e-6))
        x0 = (x1 + x2 - nx * size - (nx - 1) * space) / 2
        y0 = (y1 + y2 - ny * size - (ny - 1) * space) / 2
        for i in range(nx):
            for j in range(ny):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                self.rect(VIA[level], x, y, x + size, y + size)

    def stack(self, x1, y1, x2, y2, low, high):
        for level in range(low, high + 1):
            self.rect(METAL[level], x1, y1, x2, y2)
        for level in range(low, high):
            self.via_array(level, x1, y1, x2, y2)

    def place(self, name, params, x, y, rotation=0, mirror=False):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rotation, mirror, x, y)))

    def label(self, level, text, x, y, half=1.0):
        layer = METAL[level][0]
        self.rect((layer, 2), x - half, y - half, x + half, y + half)
        self.shapes((layer, 25)).insert(db.DText(text, db.DTrans(x, y)))

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)
        box = self.top.dbbox()
        print(f"{self.name}: {box.width():.1f} x {box.height():.1f} um, {path}")
