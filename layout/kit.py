"""Drawing helpers shared by the leaf scripts: the kit's SG13_dev PCells and plain shapes, in um."""
import os
import sys

_KLAYOUT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [_KLAYOUT_PYTHON, os.path.join(_KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "EXTBlock": (111, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2), "Metal4.pin": (50, 2),
    "Metal5.pin": (67, 2), "TopMetal1.pin": (126, 2), "TopMetal2.pin": (134, 2),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25),
}


class Drawing:
    """One leaf: a layout in the kit's technology with its top cell."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def layer(self, name):
        layer, datatype = LAYERS[name]
        return self.layout.layer(layer, datatype)

    def device(self, pcell, **params):
        # every PCell parameter is a string; create_cell returns None when SG13_dev is not loaded
        cell = self.layout.create_cell(pcell, "SG13_dev", {key: str(value) for key, value in params.items()})
        if cell is None:
            raise RuntimeError(f"SG13_dev did not draw {pcell} {params}")
        return cell

    def place(self, cell, x, y, rotation=0, mirror=False):
        transform = db.DCplxTrans(1.0, rotation, mirror, x, y)
        return self.top.insert(db.DCellInstArray(cell.cell_index(), transform))

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(layer)).insert(box)
        return box

    def label(self, layer, text, x, y):
        self.top.shapes(self.layer(layer)).insert(db.DText(text, x, y))

    def pin(self, metal, text, x1, y1, x2, y2):
        # port: pin shape and label on the same metal, in the top cell
        self.rect(f"{metal}.pin", x1, y1, x2, y2)
        self.label(f"{metal}.pin", text, (x1 + x2) / 2, (y1 + y2) / 2)

    def bbox(self):
        return self.top.dbbox()

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)


def output_path(cell):
    """GDS path from the command line, or build/gds/CELL.gds."""
    return sys.argv[1] if len(sys.argv) > 1 else os.path.join("build/gds", f"{cell}.gds")
