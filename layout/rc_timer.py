"""rc_timer: R_T as a bent rppd under C_T, both heads below the cap (cells/rc_timer.sp)."""
import os
import sys

# ---------------------------------------------------------------- rules used (SG13G2 main rules)
VIA = 0.19           # V1.a..V4.a
VIA_SPACE = 0.22     # V1.b..V4.b, arrays of 3 x 3 at most
VIA_ENC = 0.1        # over V1.c1 and Vn.c1 on every side
TV1 = 0.42           # TV1.a
TV1_SPACE = 0.42     # TV1.b
TV1_M5_ENC = 0.1     # TV1.c
TV1_TM1_ENC = 0.42   # TV1.d

# ---------------------------------------------------------------- devices
R_W = 0.5
R_L = 24.0           # each of four stripes, b = 3
R_BENDS = 3
CAP = 23.0

# ---------------------------------------------------------------- placement, um
R_ORIGIN = (3.0, 4.0)        # stripes from y 4 to about 29 under the MIM, heads below them
CAP_ORIGIN = (1.0, 5.0)      # MIM from (1, 5) to (24, 28); its Metal5 plate reaches 0.6 um further
VDD_HEAD = (3.02, 3.53, 3.48, 3.87)
RC_HEAD = (5.06, 3.53, 5.52, 3.87)
# The RC stack stays below the cap with its Metal5 1.1 um clear of the bottom plate, and
# TopMetal1 runs from the stack up into the top plate.
RC_PAD = (4.5, 0.3, 7.5, 3.3)
TM1_RUN = (4.5, 0.3, 7.5, 7.0)
TIE = (12.0, 1.0, 3.0, 1.0)          # ptap1: x, y, w, l
VSS_PAD = (12.0, 0.0, 15.0, 3.0)     # via stack from the tie up to Metal5, then into the plate


def _grid(value):
    return round(value * 200) / 200     # 5 nm grid


def _row(start, stop, size, space, most=3):
    """Origins of up to `most` squares of `size` at `space`, centred in [start, stop]."""
    n = min(most, int((stop - start - size) // (size + space) + 1e-9) + 1)
    used = n * size + (n - 1) * space
    x0 = start + (stop - start - used) / 2
    return [_grid(x0 + i * (size + space)) for i in range(n)]


def _stack(drawing, pad, top):
    """Metal1 to `top` (Metal5 or TopMetal1) on one pad, with its via arrays."""
    x1, y1, x2, y2 = pad
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    for metal in metals:
        drawing.rect(metal, x1, y1, x2, y2)
    xs = _row(x1 + VIA_ENC, x2 - VIA_ENC, VIA, VIA_SPACE)
    ys = _row(y1 + VIA_ENC, y2 - VIA_ENC, VIA, VIA_SPACE)
    for cut in ("Via1", "Via2", "Via3", "Via4"):
        for x in xs:
            for y in ys:
                drawing.rect(cut, x, y, x + VIA, y + VIA)
    if top == "TopMetal1":
        drawing.rect("TopMetal1", x1, y1, x2, y2)
        enclosure = max(TV1_M5_ENC, TV1_TM1_ENC)
        xs = _row(x1 + enclosure, x2 - enclosure, TV1, TV1_SPACE, most=2)
        ys = _row(y1 + enclosure, y2 - enclosure, TV1, TV1_SPACE, most=2)
        for x in xs:
            for y in ys:
                drawing.rect("TopVia1", x, y, x + TV1, y + TV1)


def draw(path):
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    from kit import Drawing

    drawing = Drawing("rc_timer")

    # devices
    resistor = drawing.device("rppd", w=f"{R_W:g}u", l=f"{R_L:g}u", b=str(R_BENDS))
    drawing.place(resistor, *R_ORIGIN)
    tie_x, tie_y, tie_w, tie_l = TIE
    tie = drawing.device("ptap1", w=f"{tie_w:g}u", l=f"{tie_l:g}u")
    drawing.place(tie, tie_x, tie_y)
    cap = drawing.device("cmim", w=f"{CAP:g}u", l=f"{CAP:g}u")
    drawing.place(cap, *CAP_ORIGIN)

    # RC: resistor head down to its stack, TopMetal1 up into the top plate
    drawing.rect("Metal1", RC_HEAD[0], RC_PAD[3] - 0.5, RC_HEAD[2], RC_HEAD[3])
    _stack(drawing, RC_PAD, "TopMetal1")
    drawing.rect("TopMetal1", *TM1_RUN)

    # VSS: tie up to the bottom plate
    _stack(drawing, VSS_PAD, "Metal5")
    drawing.rect("Metal5", VSS_PAD[0], VSS_PAD[1], VSS_PAD[2], CAP_ORIGIN[1])

    # labels
    drawing.label("Metal1.text", "VDD", (VDD_HEAD[0] + VDD_HEAD[2]) / 2, (VDD_HEAD[1] + VDD_HEAD[3]) / 2)
    drawing.label("Metal1.text", "RC", (RC_PAD[0] + RC_PAD[2]) / 2, (RC_PAD[1] + RC_PAD[3]) / 2)
    drawing.label("Metal1.text", "VSS", tie_x + tie_w / 2, tie_y + tie_l / 2)

    drawing.write(path)
    return drawing


if __name__ == "__main__":
    here = os.path.dirname(os.path.abspath(__file__))
    sys.path.insert(0, here)
    from kit import output_path

    out = output_path("rc_timer")
    done = draw(out)
    box = done.bbox()
    print(f"rc_timer: {out}, {box.width():g} x {box.height():g} um = {box.width() * box.height():.0f} um2, bbox {box}")
