"""A minimal GDSII writer for rectangles, in plain Python (no klayout or gdstk needed).

Used by scripts/gen_array.py --bus-gds and by the tests, which turn text descriptions of
rectangles into GDS files for scripts/layout_rules.py.
"""
import struct

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}


def _record(kind, dtype, payload=b""):
    return struct.pack(">HBB", 4 + len(payload), kind, dtype) + payload


def _real8(value):
    """GDSII 8-byte excess-64 real."""
    if value == 0:
        return b"\x00" * 8
    sign = 0x80 if value < 0 else 0
    value = abs(value)
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    mantissa = int(round(value * (1 << 56)))
    if mantissa >= 1 << 56:
        mantissa >>= 4
        exponent += 1
    return bytes([sign | exponent]) + mantissa.to_bytes(7, "big")


def _string(text):
    data = text.encode("ascii")
    return data + (b"\x00" if len(data) % 2 else b"")


def write_rects(path, rects, cell="TOP", dbu_um=0.001):
    """rects: (layer name or (layer, datatype), x1, y1, x2, y2) in um."""
    out = [_record(0x00, 0x02, struct.pack(">h", 600)),
           _record(0x01, 0x02, struct.pack(">12h", *([2000, 1, 1, 0, 0, 0] * 2))),
           _record(0x02, 0x06, _string("LIB")),
           _record(0x03, 0x05, _real8(dbu_um) + _real8(dbu_um * 1e-6)),
           _record(0x05, 0x02, struct.pack(">12h", *([2000, 1, 1, 0, 0, 0] * 2))),
           _record(0x06, 0x06, _string(cell))]
    for layer, x1, y1, x2, y2 in rects:
        number, datatype = LAYERS[layer] if isinstance(layer, str) else layer
        xa, xb = sorted((round(x1 / dbu_um), round(x2 / dbu_um)))
        ya, yb = sorted((round(y1 / dbu_um), round(y2 / dbu_um)))
        points = [xa, ya, xb, ya, xb, yb, xa, yb, xa, ya]
        out += [_record(0x08, 0x00), _record(0x0D, 0x02, struct.pack(">h", number)),
                _record(0x0E, 0x02, struct.pack(">h", datatype)),
                _record(0x10, 0x03, struct.pack(">10i", *points)), _record(0x11, 0x00)]
    out += [_record(0x07, 0x00), _record(0x04, 0x00)]
    with open(path, "wb") as handle:
        handle.write(b"".join(out))
