#!/usr/bin/env python3
"""Our own layout rules on GDS files, measured with KLayout's database module.

Run with a Python that has the klayout module ($PYTHON_EXE, /opt/eda/bin/python3):

    $PYTHON_EXE scripts/layout_rules.py build/gds/*.gds

Rules (SG13G2 values):
  LU.b   every part of an N+ area outside a well (Activ not pSD, not NWell) lies within 20 um of a
         substrate tie (Activ and pSD, not NWell); measured as the Euclidean distance
  M1.e   Metal1 0.22 um beside a line wider than 0.3 um over a parallel run above 1 um
  Mx.e   Metal2 to Metal5 0.24 um beside a line wider than 0.39 um over a run above 1 um
  Mx.f   Metal1 to Metal5 0.6 um beside a line wider than 10 um over a run above 10 um
  TM2.bR TopMetal2 5 um beside a line wider than 5 um over a run above 50 um

"Wider than" and "above" are strict; a space equal to the limit passes. Spacing is checked between
separate shapes of a layer after merging (a notch inside one shape is the kit deck's business).
Each violation is printed with its place (um, in the top cell) and its measured value; the exit
status is 1 on any violation and 2 on a missing, empty or unreadable GDS.
"""
import argparse
import math
import os
import sys

import klayout.db as db

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0),
          "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

LU_DISTANCE = 20.0
# (rule, layer, space, wider than, run above), in um
SPACING = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for _n in range(2, 6):
    SPACING += [(f"M{_n}.e", f"Metal{_n}", 0.24, 0.39, 1.0), (f"M{_n}.f", f"Metal{_n}", 0.6, 10.0, 10.0)]
SPACING.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))
CIRCLE_POINTS = 512   # inscribed polygon: under 1 nm short of a 20 um circle


class GdsError(Exception):
    pass


def load(path):
    """The layout and its one top cell; GdsError when missing, unreadable or empty."""
    if not os.path.isfile(path):
        raise GdsError(f"{path}: no such GDS file")
    if os.path.getsize(path) == 0:
        raise GdsError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:  # klayout raises RuntimeError with the reader's message
        raise GdsError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if not tops:
        raise GdsError(f"{path}: no cell")
    if len(tops) > 1:
        raise GdsError(f"{path}: {len(tops)} top cells ({', '.join(c.name for c in tops)}), expected one")
    top = tops[0]
    if top.bbox().empty():
        raise GdsError(f"{path}: top cell {top.name} holds no shape")
    return layout, top


def region(layout, top, name):
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def _um(layout, value):
    return value * layout.dbu


def _point_text(layout, point):
    return f"({_um(layout, point.x):.3f}, {_um(layout, point.y):.3f})"


def _segment_distance(px, py, ax, ay, bx, by):
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length))
    return math.hypot(px - (ax + t * dx), py - (ay + t * dy))


def check_latchup(layout, top):
    """LU.b: the parts of N+ outside a well farther than 20 um from every substrate tie."""
    activ, psd, nwell = (region(layout, top, name) for name in ("Activ", "pSD", "NWell"))
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return []
    radius = LU_DISTANCE / layout.dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    reach = db.Region()
    for tie in ties.each():
        reach.insert(db.Region(tie).minkowski_sum(circle))
    reach.merge()
    far = nplus - reach
    tie_edges = [(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in ties.edges().each()]
    found = []
    for piece in far.each():
        # the measured value: the farthest vertex of the uncovered piece from the nearest tie edge
        best, where = -1.0, None
        for point in piece.each_point_hull():
            if tie_edges:
                d = min(_segment_distance(point.x, point.y, *edge) for edge in tie_edges)
            else:
                d = math.inf
            if d > best:
                best, where = d, point
        measured = "no substrate tie in the cell" if best == math.inf else f"measured {_um(layout, best):.3f} um"
        found.append(("LU.b", _point_text(layout, where),
                      f"{measured}, limit {LU_DISTANCE:g} um: N+ from the nearest substrate tie, "
                      f"{_um(layout, 1) ** 2 * piece.area():.3f} um2 of N+ out of reach"))
    return found


def check_spacing(layout, top, rule, layer, space, wider, run):
    """Space below `space` between a part of a line wider than `wider` and another shape, over a run above `run`."""
    metal = region(layout, top, layer)
    if metal.is_empty():
        return []
    dbu = layout.dbu
    half = int(round(wider / dbu)) // 2
    # parts strictly wider than `wider`: they survive shrinking by half the width (integer dbu)
    shrink = half + (1 if int(round(wider / dbu)) % 2 else 0)
    space_dbu = int(round(space / dbu))
    min_run = int(round(run / dbu)) + 1          # a run above the limit
    shapes = list(metal.each())
    found = []
    seen = set()
    for index, shape in enumerate(shapes):
        own = db.Region(shape)
        wide = own.sized(-shrink).sized(shrink) & own
        if wide.is_empty():
            continue
        others = db.Region()
        box = shape.bbox().enlarged(space_dbu, space_dbu)
        for other_index, other in enumerate(shapes):
            if other_index != index and other.bbox().overlaps(box):
                others.insert(other)
        if others.is_empty():
            continue
        pairs = wide.separation_check(others, space_dbu, False, db.Metrics.Projection, None, min_run)
        for pair in pairs.each():
            first, second = pair.first, pair.second
            # run: the parallel projection of the two edges onto each other
            lo = max(min(first.p1.x, first.p2.x), min(second.p1.x, second.p2.x))
            hi = min(max(first.p1.x, first.p2.x), max(second.p1.x, second.p2.x))
            if first.dy() != 0:
                lo = max(min(first.p1.y, first.p2.y), min(second.p1.y, second.p2.y))
                hi = min(max(first.p1.y, first.p2.y), max(second.p1.y, second.p2.y))
            overlap = hi - lo
            if overlap < min_run:
                continue
            distance = pair.distance()
            centre = pair.bbox().center()
            key = (rule, pair.bbox().left, pair.bbox().bottom, pair.bbox().right, pair.bbox().top)
            if key in seen:
                continue
            seen.add(key)
            found.append((rule, _point_text(layout, centre),
                          f"measured {_um(layout, distance):.3f} um, limit {space:g} um: {layer} space beside "
                          f"a line wider than {wider:g} um over a run of {_um(layout, overlap):.3f} um"))
    return found


def check_file(path):
    layout, top = load(path)
    found = check_latchup(layout, top)
    for rule in SPACING:
        found += check_spacing(layout, top, *rule)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and the wide-line spacing rules on GDS files")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    status = 0
    for path in args.gds:
        try:
            found = check_file(path)
        except GdsError as error:
            print(f"ERROR {error}")
            status = 2
            continue
        for rule, place, text in found:
            print(f"{path}: {rule} at {place}: {text}")
        if found:
            status = status or 1
            print(f"{path}: {len(found)} violations")
        else:
            print(f"{path}: clean (LU.b, M1-M5 .e/.f, TM2.bR)")
    return status


if __name__ == "__main__":
    sys.exit(main())
