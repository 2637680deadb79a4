"""clamp_slice: one slice of the clamp array, 18 fingers of 25 um at L = 0.5 um (cells/clamp_slice.sp).

Run as  $PYTHON_EXE layout/clamp_slice.py build/gds/clamp_slice.gds

The slice is a tile of TILE_W x TILE_H um that the array repeats by abutment:

- the kit's nmosHV PCell, with a GatPoly bar and a row of poly contacts at each end of the fingers,
  a Metal1 bar over each and Via1 up to a 1 um Metal2 gate strap; both straps run right to a Metal2
  spine in the GATE channel, which Via2 and Via3 join to a 4 um Metal3 and Metal4 GATE branch
  drawn over the full tile height (the branches of one column abut);
- Metal1 source and drain stripes widened to 0.28 um, crossed by ten 2 um Metal2 straps, five
  source and five drain, alternating, each stacked on Metal3, Metal4 (stopping short of the GATE
  channel) and Metal5;
- two TopMetal1 strips over the full tile height: the drain one under the VDD TopMetal2 finger,
  the source one under the VSS finger, each fed by TopVia1 from the Metal5 straps of its own
  terminal only, and TopVia2 up to its TopMetal2 finger segment (the fingers of a column abut);
- a drawn substrate tie ring (Activ and pSD with one row of contacts and Metal1), joined to the
  leftmost source stripe on Metal1, so the bulk is VSS.

The geometry is plain Python (PLAN and COUNTS need no klayout), so scripts/gen_array.py imports the
drawn contact and via counts from here; only draw() needs the kit.
"""
import os
import sys

# ---------------------------------------------------------------- rules used (SG13G2 main rules)
CONT = 0.16          # Cnt.a
CONT_SPACE = 0.18    # Cnt.b
VIA = 0.19           # V1.a..V4.a
VIA_SPACE = 0.22     # V1.b..V4.b
VIA_SPACE_ARRAY = 0.29   # V1.b1..V4.b1: arrays over 3 x 3 keep 0.29 um in one direction (here y)
TV1 = 0.42           # TV1.a
TV1_SPACE = 0.42     # TV1.b
TV1_TM1_ENC = 0.42   # TV1.d
TV2 = 0.90           # TV2.a
TV2_SPACE = 1.06     # TV2.b
TV2_ENC = 0.50       # TV2.c, TV2.d

# ---------------------------------------------------------------- device
FINGERS = 18
FINGER_W = 25.0
GATE_L = 0.5
SD_PITCH = 0.88      # the PCell's source/drain stripe pitch at L = 0.5 um
POLY_X0 = 0.34       # first gate's left edge in the PCell's frame
ACTIV_W = 16.14      # the PCell's Activ width for 18 fingers
SD_WIDE = 0.28       # Metal1 source/drain stripes widened from the PCell's 0.16 um

# ---------------------------------------------------------------- tile
TILE_W = 22.0
TILE_H = 29.0
RING = 0.5           # tie ring Activ and Metal1 width
X_D = 1.1            # device Activ lower-left in the tile
Y_D = 1.8
STRAP = 2.0
STRAP_PITCH = 2.53
STRAP_Y0 = Y_D + 0.12
STRAPS = 10          # alternating source (even) and drain (odd), from the bottom
CHANNEL = (17.9, 21.9)          # GATE branch, Metal3 and Metal4, full tile height
SPINE = (18.2, 21.2)            # Metal2 gate spine inside the channel
VDD_FINGER = (1.0, 7.0)         # TopMetal1 drain strip and TopMetal2 VDD finger, full height
VSS_FINGER = (12.0, 18.0)       # TopMetal1 source strip and TopMetal2 VSS finger, full height
MX_X = (X_D - 0.2, CHANNEL[0] - 0.3)   # Metal2 to Metal4 straps, clear of the channel (M3.e 0.24)
M5_X = (X_D - 0.2, VSS_FINGER[1])      # Metal5 straps reach under the source strip


def _grid(value):
    return round(value * 200) / 200     # 5 nm grid


def _row(start, stop, size, space, centred=True):
    """Origins of as many squares of `size` at `space` as fit in [start, stop], centred."""
    n = int((stop - start - size) // (size + space) + 1e-9) + 1
    if n < 1:
        return []
    used = n * size + (n - 1) * space
    x0 = start + ((stop - start - used) / 2 if centred else 0.0)
    return [_grid(x0 + i * (size + space)) for i in range(n)]


def _squares(layer, xs, ys, size):
    return [(layer, x, y, x + size, y + size) for x in xs for y in ys]


def sd_stripe_x(k):
    """Left and right edge of source/drain stripe k (0 = leftmost source), widened."""
    centre = X_D + 0.15 + k * SD_PITCH
    return _grid(centre - SD_WIDE / 2), _grid(centre + SD_WIDE / 2)


def strap_y(i):
    y0 = _grid(STRAP_Y0 + i * STRAP_PITCH)
    return y0, _grid(y0 + STRAP)


def plan():
    """Every drawn rectangle of the top cell as (layer, x1, y1, x2, y2) in um, and the counts."""
    shapes = []
    counts = {}

    def add(items, key=None):
        shapes.extend(items)
        if key:
            counts[key] = counts.get(key, 0) + len(items)

    # --- substrate tie ring: Activ, pSD, one row of contacts, Metal1
    ring = [(0, 0, TILE_W, RING), (0, TILE_H - RING, TILE_W, TILE_H),
            (0, RING, RING, TILE_H - RING), (TILE_W - RING, RING, TILE_W, TILE_H - RING)]
    for x1, y1, x2, y2 in ring:
        add([("Activ", x1, y1, x2, y2), ("Metal1", x1, y1, x2, y2)])
        add([("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)])
    c0 = (RING - CONT) / 2
    along_x = _row(0.1, TILE_W - 0.1, CONT, 0.2)
    along_y = _row(RING + 0.1, TILE_H - RING - 0.1, CONT, 0.2)
    add(_squares("Cont", along_x, [c0, TILE_H - RING + c0], CONT), "tie_contacts")
    add(_squares("Cont", [c0, TILE_W - RING + c0], along_y, CONT), "tie_contacts")

    # --- ThickGateOx over the device and both poly bars (TGO.b: 0.27 um clear of the ring)
    add([("ThickGateOx", X_D - 0.27, Y_D - 1.0, X_D + ACTIV_W + 0.27, Y_D + FINGER_W + 1.0)])

    # --- Metal1 source/drain stripes, widened; the leftmost source joins the ring
    for k in range(FINGERS + 1):
        x1, x2 = sd_stripe_x(k)
        add([("Metal1", x1, Y_D, x2, Y_D + FINGER_W)])
    add([("Metal1", RING, Y_D, sd_stripe_x(0)[1], Y_D + FINGER_W)])

    # --- gate: poly bar, contacts, Metal1 bar, Via1, Metal2 strap, at each end
    poly_x = (X_D + POLY_X0, _grid(X_D + POLY_X0 + (FINGERS - 1) * SD_PITCH + GATE_L))
    poly_contacts = _row(poly_x[0] + 0.07, poly_x[1] - 0.07, CONT, CONT_SPACE)
    bar_m1_x = (poly_x[0] - 0.05, poly_x[1] + 0.05)
    gate_vias = _row(bar_m1_x[0] + 0.06, bar_m1_x[1] - 0.06, VIA, VIA_SPACE)
    for bottom in (True, False):
        if bottom:
            poly = (Y_D - 0.80, Y_D - 0.18)
            m1 = (Y_D - 0.75, Y_D - 0.25)
            m2 = (Y_D - 1.25, Y_D - 0.25)
        else:
            top = Y_D + FINGER_W
            poly = (top + 0.18, top + 0.80)
            m1 = (top + 0.25, top + 0.75)
            m2 = (top + 0.25, top + 1.25)
        mid = (m1[0] + m1[1]) / 2
        add([("GatPoly", poly_x[0], poly[0], poly_x[1], poly[1])])
        add(_squares("Cont", poly_contacts, [_grid(mid - CONT / 2)], CONT), "poly_contacts")
        add([("Metal1", bar_m1_x[0], m1[0], bar_m1_x[1], m1[1])])
        add(_squares("Via1", gate_vias, [_grid(mid - VIA / 2)], VIA), "gate_via1")
        add([("Metal2", X_D - 0.2, m2[0], SPINE[1], m2[1])])
    spine_y = (Y_D - 1.25, Y_D + FINGER_W + 1.25)
    add([("Metal2", SPINE[0], spine_y[0], SPINE[1], spine_y[1])])
    add([("Metal3", CHANNEL[0], 0, CHANNEL[1], TILE_H), ("Metal4", CHANNEL[0], 0, CHANNEL[1], TILE_H)])
    spine_xs = _row(SPINE[0] + 0.1, SPINE[1] - 0.1, VIA, VIA_SPACE)
    spine_ys = _row(spine_y[0] + 0.1, spine_y[1] - 0.1, VIA, VIA_SPACE_ARRAY)
    add(_squares("Via2", spine_xs, spine_ys, VIA), "gate_via2")
    branch_xs = _row(CHANNEL[0] + 0.1, CHANNEL[1] - 0.1, VIA, VIA_SPACE)
    branch_ys = _row(0.1, TILE_H - 0.1, VIA, VIA_SPACE_ARRAY)
    add(_squares("Via3", branch_xs, branch_ys, VIA), "gate_via3")

    # --- source and drain straps, Metal2 to Metal5, with their vias
    for i in range(STRAPS):
        y1, y2 = strap_y(i)
        kind = "source" if i % 2 == 0 else "drain"
        add([("Metal2", MX_X[0], y1, MX_X[1], y2), ("Metal3", MX_X[0], y1, MX_X[1], y2),
             ("Metal4", MX_X[0], y1, MX_X[1], y2), ("Metal5", M5_X[0], y1, M5_X[1], y2)])
        ys = _row(y1 + 0.1, y2 - 0.1, VIA, VIA_SPACE_ARRAY)
        stripes = range(0, FINGERS + 1, 2) if kind == "source" else range(1, FINGERS + 1, 2)
        for k in stripes:
            x1, x2 = sd_stripe_x(k)
            add(_squares("Via1", [_grid((x1 + x2 - VIA) / 2)], ys, VIA), f"{kind}_via1")
        xs = _row(MX_X[0] + 0.1, MX_X[1] - 0.1, VIA, VIA_SPACE)
        for level in ("Via2", "Via3", "Via4"):
            add(_squares(level, xs, ys, VIA), f"{kind}_{level.lower()}")
        strip = VDD_FINGER if kind == "drain" else VSS_FINGER
        tv_xs = _row(strip[0] + TV1_TM1_ENC, strip[1] - TV1_TM1_ENC, TV1, TV1_SPACE)
        tv_ys = _row(y1 + 0.1, y2 - 0.1, TV1, TV1_SPACE)
        add(_squares("TopVia1", tv_xs, tv_ys, TV1), f"{kind}_topvia1")

    # --- TopMetal1 strips, TopVia2 and the TopMetal2 finger segments, full tile height
    # TopVia2 rows keep 0.55 um from the tile's lower and upper edge (TV2.b across abutting tiles)
    tv2_ys = _row(0.55, TILE_H - 0.55, TV2, TV2_SPACE)
    for name, strip in (("drain", VDD_FINGER), ("source", VSS_FINGER)):
        add([("TopMetal1", strip[0], 0, strip[1], TILE_H), ("TopMetal2", strip[0], 0, strip[1], TILE_H)])
        tv2_xs = _row(strip[0] + TV2_ENC, strip[1] - TV2_ENC, TV2, TV2_SPACE)
        add(_squares("TopVia2", tv2_xs, tv2_ys, TV2), f"{name}_topvia2")

    counts["source_stripes"] = FINGERS // 2 + 1
    counts["drain_stripes"] = FINGERS // 2
    counts["sd_contacts_per_stripe"] = None    # filled from the PCell in draw(); see SD_CONTACTS
    counts["straps_per_terminal"] = STRAPS // 2
    return shapes, counts


# The PCell's contacts on each 25 um source/drain stripe (73; 1387 contacts over 19 stripes),
# counted from its drawing by draw() and checked there.
SD_CONTACTS = 73
PLAN, COUNTS = plan()
COUNTS["sd_contacts_per_stripe"] = SD_CONTACTS
AREA_UM2 = TILE_W * TILE_H

PINS = [("TopMetal2", "VDD", VDD_FINGER[0], 0.0, VDD_FINGER[1], TILE_H),
        ("TopMetal2", "VSS", VSS_FINGER[0], 0.0, VSS_FINGER[1], TILE_H),
        ("Metal3", "GATE", CHANNEL[0], 0.0, CHANNEL[1], TILE_H)]


def draw(path):
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    from kit import Drawing

    drawing = Drawing("clamp_slice")
    device = drawing.device("nmosHV", w=f"{FINGERS * FINGER_W:g}u", l=f"{GATE_L:g}u", ng=str(FINGERS))
    contacts = sum(1 for _ in device.shapes(drawing.layer("Cont")).each())
    if contacts != SD_CONTACTS * (FINGERS + 1):
        raise RuntimeError(f"nmosHV drew {contacts} contacts, the plan counts {SD_CONTACTS * (FINGERS + 1)}")
    drawing.place(device, X_D, Y_D)
    for layer, x1, y1, x2, y2 in PLAN:
        drawing.rect(layer, x1, y1, x2, y2)
    for metal, text, x1, y1, x2, y2 in PINS:
        drawing.pin(metal, text, x1, y1, x2, y2)
    drawing.write(path)
    return drawing


if __name__ == "__main__":
    here = os.path.dirname(os.path.abspath(__file__))
    sys.path.insert(0, here)
    from kit import output_path

    out = output_path("clamp_slice")
    done = draw(out)
    print(f"clamp_slice: {out}, {TILE_W:g} x {TILE_H:g} um = {AREA_UM2:g} um2, bbox {done.bbox()}")
