"""Drawing helpers shared by the leaf scripts: the kit's SG13_dev PCells and plain shapes, in um."""
import os
import sys

_KLAYOUT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [_KLAYOUT_PYTHON, os.path.join(_KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]

import fcntl  # noqa: E402

import klayout.db as db  # noqa: E402

# The kit's PCell loader writes and deletes a fixed file under /tmp, so two drawing processes at
# once (the planted faults build in parallel) can crash each other. The lock is held until exit.
_PCELL_LOCK = open("/tmp/jalon_clamp_sg13g2_pycells.lock", "w")
fcntl.flock(_PCELL_LOCK, fcntl.LOCK_EX)

import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "EXTBlock": (111, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2), "Metal4.pin": (50, 2),
    "Metal5.pin": (67, 2), "TopMetal1.pin": (126, 2), "TopMetal2.pin": (134, 2),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25), "Metal4.text": (50, 25),
}

VIA = 0.19           # V1.a..V4.a
VIA_PITCH = 0.48     # 0.29 um apart, legal in arrays of any size (V1.b1..V4.b1)
WIRE = 0.4           # Metal2 to Metal4 landings, risers and tracks
POLY_CONT = 0.16
POLY_CONT_PITCH = 0.34


def grid(value):
    return round(value * 200) / 200     # 5 nm grid


def fit(start, stop, size, pitch):
    """Origins of as many squares of `size` at `pitch` as fit in [start, stop], centred."""
    count = int((stop - start - size) // pitch + 1e-9) + 1
    if count < 1:
        return []
    x0 = start + (stop - start - (count - 1) * pitch - size) / 2
    return [grid(x0 + i * pitch) for i in range(count)]


class Mos:
    """A placed MOS PCell with its gates joined and its source and drain brought to Metal2.

    Activ's lower left sits at (x, y). A poly bar with contacts runs below the fingers, under a Metal1
    bar and a Metal2 gate landing. A multi-finger device gets Metal2 straps across its fingers,
    source and drain alternating from the top; a single finger gets a Metal2 pad above each stripe.
    """

    def __init__(self, drawing, pcell, w, l, ng, x, y, straps=2):
        self.finger = w / ng
        self.pitch = l + 0.38
        self.x, self.y, self.l, self.ng = x, y, l, ng
        self.width = ng * self.pitch + 0.3
        self.top = y + self.finger
        drawing.place(drawing.device(pcell, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng)), x, y)

        first, last = x + 0.34, x + 0.34 + (ng - 1) * self.pitch + l
        if last - first < 0.5:
            middle = (first + last) / 2
            first, last = middle - 0.25, middle + 0.25
        drawing.rect("GatPoly", first, y - 0.80, last, y - 0.18)
        for cx in fit(first + 0.07, last - 0.07, POLY_CONT, POLY_CONT_PITCH):
            drawing.rect("Cont", cx, y - 0.57, cx + POLY_CONT, y - 0.41)
        self.gate = (first - 0.05, y - 0.75, last + 0.05, y - 0.25)
        drawing.rect("Metal1", *self.gate)
        drawing.rect("Metal2", *self.gate)
        drawing.vias(1, *self.gate)

        self.source, self.drain = [], []
        if ng == 1:
            for k, terminals in ((0, self.source), (1, self.drain)):
                cx = self.stripe(k)
                drawing.rect("Metal1", cx - 0.14, y, cx + 0.14, self.top + 0.8)
                pad = (cx - WIRE / 2, self.top + 0.4, cx + WIRE / 2, self.top + 0.8)
                drawing.rect("Metal1", *pad)
                drawing.rect("Metal2", *pad)
                drawing.vias(1, *pad)
                terminals.append(pad)
            return
        for k in range(ng + 1):
            cx = self.stripe(k)
            drawing.rect("Metal1", cx - 0.14, y, cx + 0.14, self.top)
        slot = self.finger / straps
        for i in range(straps):
            centre = self.top - (i + 0.5) * slot
            half = min(0.5, slot / 2 - 0.2)
            strap = (x - 0.1, centre - half, x + self.width + 0.1, centre + half)
            drawing.rect("Metal2", *strap)
            terminals, first_stripe = (self.source, 0) if i % 2 == 0 else (self.drain, 1)
            terminals.append(strap)
            for k in range(first_stripe, ng + 1, 2):
                cx = self.stripe(k)
                drawing.vias(1, cx - 0.1, strap[1], cx + 0.1, strap[3], margin=0.005)

    def stripe(self, k):
        """Centre of source/drain stripe k, 0 the leftmost source."""
        return self.x + 0.15 + k * self.pitch

    def extent(self):
        return (self.x, self.y - 0.8, self.x + self.width, self.top + (0.8 if self.ng == 1 else 0.0))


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

    def vias(self, level, x1, y1, x2, y2, margin=0.05):
        """Fill a box with Via{level} squares, `margin` inside it."""
        for vx in fit(x1 + margin, x2 - margin, VIA, VIA_PITCH):
            for vy in fit(y1 + margin, y2 - margin, VIA, VIA_PITCH):
                self.rect(f"Via{level}", vx, vy, vx + VIA, vy + VIA)

    def vias_top(self, box):
        """TopVia1 over a box, enclosed 0.42 um by TopMetal1 (TV1.d)."""
        for vx in fit(box[0] + 0.42, box[2] - 0.42, 0.42, 0.84):
            for vy in fit(box[1] + 0.42, box[3] - 0.42, 0.42, 0.84):
                self.rect("TopVia1", vx, vy, vx + 0.42, vy + 0.42)

    def stack(self, low, high, x1, y1, x2, y2):
        """Metal{low} to Metal{high} over one box, with the vias between."""
        for level in range(low, high + 1):
            self.rect(f"Metal{level}", x1, y1, x2, y2)
        for level in range(low, high):
            self.vias(level, x1, y1, x2, y2)

    def riser(self, landing, x, track_y, width=WIRE, track_width=WIRE):
        """Metal3 from a Metal2 landing up or down to a Metal4 track, at x.

        The landing is stretched sideways on Metal2 when x lies beyond its ends.
        """
        x1, x2 = x - width / 2, x + width / 2
        if x1 < landing[0] or x2 > landing[2]:
            self.rect("Metal2", min(x1, landing[0]), landing[1], max(x2, landing[2]), landing[3])
        land_y = (landing[1] + landing[3]) / 2
        low = min(land_y, track_y) - track_width / 2
        high = max(land_y, track_y) + track_width / 2
        self.rect("Metal3", x1, low, x2, high)
        self.vias(2, x1, max(landing[1], low), x2, min(landing[3], high))
        self.vias(3, x1, track_y - track_width / 2, x2, track_y + track_width / 2)

    def track(self, xs, y, width=WIRE):
        """Metal4 track at y over the risers at xs."""
        box = (min(xs) - 0.5, y - width / 2, max(xs) + 0.5, y + width / 2)
        self.rect("Metal4", *box)
        return box

    def tap(self, pcell, x1, y1, x2, y2):
        """Substrate (ptap1) or well (ntap1) tie over a box, brought up to a Metal2 landing."""
        self.place(self.device(pcell, w=f"{x2 - x1:g}u", l=f"{y2 - y1:g}u"), x1, y1)
        self.rect("Metal2", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
        self.vias(1, x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
        return (x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)

    def route(self, tracks, risers, widths=None):
        """Risers from every landing to its net's track, then the tracks.

        tracks maps a net to its track's y; risers is a list of (net, landing, x).
        """
        widths = widths or {}
        boxes = {}
        for net, y in tracks.items():
            xs = [x for name, _, x in risers if name == net]
            width = widths.get(net, WIRE)
            for name, landing, x in risers:
                if name == net:
                    self.riser(landing, x, y, track_width=width)
            boxes[net] = self.track(xs, y, width)
        return boxes

    def bbox(self):
        return self.top.dbbox()

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)

    def ports(self, boxes, pins, labels):
        """Metal4 pins on the port tracks and text labels on the inner nets that benches probe."""
        for net in pins:
            self.pin("Metal4", net, *boxes[net])
        for net in labels:
            box = boxes[net]
            self.label("Metal4.text", net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def output_path(cell):
    """GDS path from the command line, or build/gds/CELL.gds."""
    return sys.argv[1] if len(sys.argv) > 1 else os.path.join("build/gds", f"{cell}.gds")


def draw_and_report(cell, draw):
    """Draws a leaf to its GDS path and prints its size."""
    out = output_path(cell)
    box = draw(out).bbox()
    print(f"{cell}: {out}, {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um2")


def interleave(counts):
    """Leg index of each position when legs of the given unit counts are spread evenly."""
    order = sorted((((j + 0.5) / count, leg) for leg, count in enumerate(counts) for j in range(count)))
    return [leg for _, leg in order]


def unit_counts(lengths, shortest=2.0, longest=40.0, tolerance=0.004):
    """The fewest equal segments, each between shortest and longest um, that make every length
    within tolerance; returns (unit length, counts)."""
    for total in range(len(lengths), 400):
        for first in range(1, total):
            unit = lengths[0] / first
            counts = [max(1, round(length / unit)) for length in lengths]
            if sum(counts) != total or not shortest <= unit <= longest:
                continue
            if all(abs(count * unit - length) <= tolerance * length for count, length in zip(counts, lengths)):
                return grid(unit), counts
    raise ValueError(f"no common unit for {lengths}")


class ResistorArray:
    """Legs of equal unit resistors in series, interleaved in one row of vertical segments.

    Segment heads are joined on Metal2, each leg on its own level above and below the row, and the
    two ends of every leg are Metal2 landings (ends[leg] = (first, last)).
    """

    LEVEL = 0.9

    def __init__(self, drawing, pcell, width, unit, counts, x, y, pitch=1.5):
        self.cell = drawing.device(pcell, w=f"{width:g}u", l=f"{unit:g}u", b="0")
        self.order = interleave(counts)
        self.x, self.y, self.unit, self.pitch = x, y, unit, pitch
        self.ends = {}
        positions = {leg: [i for i, owner in enumerate(self.order) if owner == leg] for leg in range(len(counts))}
        for i in range(len(self.order)):
            drawing.place(self.cell, x + i * pitch, y)
        for leg, slots in positions.items():
            landings = []
            for j, slot in enumerate(slots):
                for top in (False, True):
                    pad = self.level_pad(drawing, slot, leg, top)
                    # segment j enters at the bottom when j is even; heads meet on alternate ends
                    entering = (j % 2 == 0) != top
                    partner = j - 1 if entering else j + 1
                    if 0 <= partner < len(slots):
                        if partner > j:
                            other = self.head_x(slots[partner])
                            drawing.rect("Metal2", pad[0], pad[1], other + 0.2, pad[3])
                    else:
                        landings.append(pad)
            self.ends[leg] = (landings[0], landings[-1])

    def head_x(self, slot):
        return self.x + slot * self.pitch + 0.25

    def level_pad(self, drawing, slot, leg, top):
        cx = self.head_x(slot)
        if top:
            head = self.y + self.unit + 0.41
            centre = head + 0.5 + leg * self.LEVEL
            drawing.rect("Metal1", cx - 0.23, self.y + self.unit, cx + 0.23, centre + 0.2)
        else:
            head = self.y - 0.41
            centre = head - 0.5 - leg * self.LEVEL
            drawing.rect("Metal1", cx - 0.23, centre - 0.2, cx + 0.23, self.y)
        pad = (cx - 0.2, centre - 0.2, cx + 0.2, centre + 0.2)
        drawing.rect("Metal2", *pad)
        drawing.vias(1, *pad)
        return pad

    def extent(self):
        levels = 0.5 + 0.2 + len(self.ends) * self.LEVEL
        return (self.x - 0.2, self.y - 0.41 - levels, self.x + len(self.order) * self.pitch,
                self.y + self.unit + 0.41 + levels)


class ResistorRows:
    """Bent resistor units (odd b) laid as horizontal rows, both heads of each at the left end.

    units lists (leg, pcell, width, l, b) from the bottom row up; the units of one leg are joined in
    series in that order by a Metal2 column of the leg, left of the heads. Each leg's two ends are
    brought out on Metal1 to a column of their own (end_x), as Metal2 landings: ends[leg] = (first, last).
    With right set, the rows are mirrored: heads and columns lie right of x and the stripes run left.
    """

    STRIPE_PITCH = 0.68      # w + ps at w = 0.5 um
    GAP = 0.62

    def __init__(self, drawing, units, x, y, end_x, right=False):
        self.x, self.right = x, right
        self.rows = []
        row_y = y
        for leg, pcell, width, length, bends in units:
            cell = drawing.device(pcell, w=f"{width:g}u", l=f"{length:g}u", b=str(bends))
            span = bends * self.STRIPE_PITCH
            drawing.place(cell, x, row_y + span + 0.7, rotation=270, mirror=right)
            self.rows.append((leg, row_y, span))
            row_y += span + 0.9 + self.GAP
        self.top = row_y - self.GAP
        self.ends = {}
        end_columns = iter(end_x)
        for n, leg in enumerate(sorted({row[0] for row in self.rows})):
            column = x + 1.2 + 0.8 * n if right else x - 1.2 - 0.8 * n
            rows = [i for i, row in enumerate(self.rows) if row[0] == leg]
            first = self.stub(drawing, rows[0], False, next(end_columns))
            last = self.stub(drawing, rows[-1], True, next(end_columns))
            self.ends[leg] = (first, last)
            for lower, upper in zip(rows, rows[1:]):
                out_pad = self.stub(drawing, lower, True, column)
                in_pad = self.stub(drawing, upper, False, column)
                drawing.rect("Metal2", column - 0.2, out_pad[1], column + 0.2, in_pad[3])

    def stub(self, drawing, row, upper, column):
        """Metal1 from one head of a row to a column, and a Metal2 pad there."""
        _, row_y, span = self.rows[row]
        centre = row_y + 0.45 + (span if upper else 0.0)
        if self.right:
            drawing.rect("Metal1", self.x + 0.15, centre - 0.15, column + 0.2, centre + 0.15)
        else:
            drawing.rect("Metal1", column - 0.2, centre - 0.15, self.x - 0.15, centre + 0.15)
        pad = (column - 0.2, centre - 0.2, column + 0.2, centre + 0.2)
        drawing.rect("Metal1", *pad)
        drawing.rect("Metal2", *pad)
        drawing.vias(1, *pad)
        return pad


def mim(drawing, size, x, y, top_x, bottom_x, exit_y):
    """cap_cmim with each plate brought out of its upper or lower edge to a Metal2 landing at exit_y.

    The top plate leaves on TopMetal1 at top_x and drops through TopVia1; the bottom plate leaves
    on Metal5 at bottom_x. Returns the (top, bottom) landings.
    """
    drawing.place(drawing.device("cmim", w=f"{size:g}u", l=f"{size:g}u"), x, y)
    up = exit_y > y
    inside = y + size - 2.0 if up else y + 2.0
    drawing.rect("TopMetal1", top_x - 0.82, inside, top_x + 0.82, exit_y + (0.82 if up else -0.82))
    drawing.rect("Metal5", top_x - 0.31, exit_y - 0.31, top_x + 0.31, exit_y + 0.31)
    drawing.rect("TopVia1", top_x - 0.21, exit_y - 0.21, top_x + 0.21, exit_y + 0.21)
    drawing.rect("Metal5", bottom_x - 0.3, inside, bottom_x + 0.3, exit_y + (0.2 if up else -0.2))
    landings = []
    for column in (top_x, bottom_x):
        pad = (column - 0.2, exit_y - 0.2, column + 0.2, exit_y + 0.2)
        drawing.stack(2, 5, *pad)
        landings.append(pad)
    return landings
