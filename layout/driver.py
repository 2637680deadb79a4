"""driver: INV2, INV3, the tail regulator with its divider, the arming flag, the reset buffer and C_F."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import WIRE, Drawing, Mos, ResistorArray, ResistorRows, draw_and_report, interleave, mim  # noqa: E402

# device sizes, um (w, l, fingers)
MP3 = (400.0, 0.45, 20)
MN3 = (200.0, 0.45, 20)
MP4 = (2000.0, 0.45, 100)
MP4_PARTS = 2
MS = (3.9, 4.0, 1)
MEN = (2.0, 0.5, 1)
MENT = (2.0, 0.5, 1)
MR = (2.0, 1.0, 1)
MRN = (4.0, 0.5, 1)
MOFF = (20.0, 0.5, 2)
MPR1 = (0.5, 2.0, 1)
MNR1 = (8.0, 0.5, 1)
MPA = (1.0, 0.5, 1)
MNA = (1.0, 0.5, 1)
MPB = (0.5, 4.0, 1)
MNB = (1.0, 0.5, 1)
MSET = (2.0, 0.5, 1)
MSETP = (1.0, 0.5, 1)
MC1 = (1.0, 0.5, 1)
MC2 = (1.0, 0.5, 1)
MPG = (0.5, 8.0, 1)
MNG = (4.0, 0.5, 1)
RS_W = 0.5
RS_UNIT = 100.0      # each of six stripes, b = 5
RS_BENDS = 5
RS1_UNITS = 4
RS2_UNITS = 6
RL_W = 0.5
RL1_L = 39.0         # each of four stripes, b = 3
RL2_L = 30.0
RL_BENDS = 3
CS1 = 44.5
CS2 = 35.0
RTRIG_W = 0.5
RTRIG_L = 24.0
RTRIG_PARTS = 3
CF = 55.0
CARMB = 8.0

# floor plan, um
NMOS_Y = 2.6
PMOS_Y = 17.0
RISER_PITCH = 1.5
RISER_SPACE = 0.25
BAND_Y0 = 1.6
BAND_GAP = 0.5
# The band runs over the NMOS row, so the PMOS row sits just above the NMOS fingers. Rows are
# listed from the bottom up, and nets that share a row must not overlap along x.
BAND = [
    (("SENSE",), 0.4), (("VSS",), 2.0), (("REGN",), 0.4), (("ARM",), 0.4), (("ARMB",), 0.4),
    (("RSTN",), 0.4), (("GLOW",), 0.4), (("TRIG",), 0.4), (("FOOT", "CLR", "REGP"), 0.4),
    (("DRV",), 0.4), (("GATE",), 2.0), (("VDD",), 2.0),
]

# small NMOS in the row between INV2 and the load resistors, small PMOS in tiers at the right end
# of the PMOS row
SMALL_NMOS = {
    "MENT": 33.0, "MEN": 35.0, "MS": 37.0, "MSET": 43.0, "MNG": 45.5,
    "MNA": 48.0, "MNB": 50.5, "MC2": 53.0, "MC1": 55.5, "MNR1": 58.5,
}
PMOS_TIER_Y = tuple(PMOS_Y + offset for offset in (0.8, 5.0, 7.6, 10.2))
SMALL_PMOS = {
    "MPA": (0, 106.6), "MR": (0, 112.2), "MSETP": (0, 115.0),
    "MPG": (1, 108.3), "MPB": (2, 110.0), "MPR1": (3, 108.3),
}
SMALL_X1 = 60.2      # right end of the small NMOS block
RIGHT = 118.6        # right edge of the PMOS well

MOFF_X = 20.0
RTRIG_X = 25.0
MRN_X = 30.0

# The divider's rows lie below the MOS rows with their heads at the right, and RL1 over RL2 sit in
# the free end of the NMOS row. Risers coming up from below cross the band halfway between the
# PMOS risers coming down (MP4's comb at 1.5 um), so each of their x values is on that grid.
FIELD_X = 101.3
FIELD_TOP = -1.5
FIELD_ENDS = [104.55, 106.05, 110.4, 111.2]
RL_X = 100.9
RL_Y = 1.6
RL_ENDS = [101.55, 103.05, 103.05, 105.3]
CS1_AT = (0.6, -47.0)
CS1_EXITS = (24.05, 31.55, -0.9)     # top plate, bottom plate, landing y
SENSE_ISLAND_X = 27.0
CF_X = 58.5
CARMB_X = 38.0
# x that a track must reach besides its risers: an island above it
TRACK_REACH = {"SENSE": [SENSE_ISLAND_X + 0.31]}

# gate, source and drain of each small device
NETS = {
    "MS": ("SENSE", "FOOT", "REGN"), "MEN": ("ARM", "VSS", "FOOT"), "MENT": ("TRIG", "VSS", "FOOT"),
    "MRN": ("REGN", "VSS", "GATE"), "MNR1": ("REGN", "VSS", "RSTN"),
    "MNA": ("ARM", "VSS", "ARMB"), "MNB": ("ARMB", "VSS", "ARM"), "MSET": ("TRIG", "VSS", "ARMB"),
    "MSETP": ("DRV", "VDD", "ARM"), "MC1": ("REGN", "CLR", "ARM"), "MC2": ("GLOW", "VSS", "CLR"),
    "MNG": ("GATE", "VSS", "GLOW"),
    "MR": ("REGP", "VDD", "GATE"), "MPR1": ("REGN", "VDD", "RSTN"),
    "MPA": ("ARM", "VDD", "ARMB"), "MPB": ("ARMB", "VDD", "ARM"), "MPG": ("GATE", "VDD", "GLOW"),
}
SOURCES_UP = ("MPG", "MPB", "MPR1")     # to the upper well tie rather than down to the band


def band():
    tracks, widths, y = {}, {}, BAND_Y0
    for nets, width in BAND:
        for net in nets:
            tracks[net], widths[net] = y + width / 2, width
        y += width + BAND_GAP
    return tracks, widths


def comb(mos, nets, x0):
    """Riser places along a multi-finger device, cycling gate, source and drain nets."""
    gate, source, drain = nets
    risers = []
    x = x0
    k = 0
    while x < mos.x + mos.width - 0.2:
        net = nets[k % 3]
        landings = {gate: [mos.gate], source: mos.source, drain: mos.drain}[net]
        risers += [(net, landing, x) for landing in landings]
        x += RISER_PITCH
        k += 1
    return risers


def rows_height(units):
    return sum(bends * ResistorRows.STRIPE_PITCH + 0.9 + ResistorRows.GAP for *_, bends in units) - ResistorRows.GAP


class Risers:
    """Metal3 risers of a leaf, each placed where it keeps clear of every other net's Metal3.

    fixed() takes a riser at a given x; place() searches outward from a preferred x. A landing is
    stretched on Metal2 to the riser, so that stretch is kept clear of other nets' Metal2 too.
    """

    def __init__(self, tracks, widths):
        self.tracks, self.widths = tracks, widths
        self.metal3, self.metal2 = [], []
        self.placed = []

    def landing(self, net, box):
        self.metal2.append((net, box))

    def span(self, net, landing, x, tie=None):
        """Metal3 of a riser: from its landing's far edge to its track's, or its tie's, far edge."""
        if tie is None:
            target = (self.tracks[net] - self.widths[net] / 2, self.tracks[net] + self.widths[net] / 2)
        else:
            target = (tie[1], tie[3])
        return (x - WIRE / 2, min(landing[1], target[0]), x + WIRE / 2, max(landing[3], target[1]))

    @staticmethod
    def near(a, b, space):
        return a[0] < b[2] + space and b[0] < a[2] + space and a[1] < b[3] + space and b[1] < a[3] + space

    def clear(self, net, landing, x, tie=None, stretch=True):
        box = self.span(net, landing, x, tie)
        for other, rect in self.metal3:
            # risers of one net either coincide or keep apart, so their via arrays line up
            if self.near(box, rect, RISER_SPACE) and (other != net or abs(rect[0] - box[0]) > 0.001):
                return False
        if not stretch:
            return True
        stretch = (min(x - WIRE / 2, landing[0]), landing[1], max(x + WIRE / 2, landing[2]), landing[3])
        return not any(other != net and self.near(stretch, rect, RISER_SPACE) for other, rect in self.metal2)

    def fixed(self, net, landing, x, tie=None):
        if not self.clear(net, landing, x, tie, stretch=False):
            raise RuntimeError(f"the {net} riser at x = {x} runs into another")
        self.metal3.append((net, self.span(net, landing, x, tie)))
        self.placed.append((net, landing, x, tie))

    def place(self, net, landing, prefer, reach=6.0, tie=None):
        """A riser to the net's track, or with tie set straight to that tap's Metal2 landing."""
        steps = [round((prefer + sign * step * 0.05) * 200) / 200
                 for step in range(int(reach / 0.05) + 1) for sign in (1, -1)]
        shared = sorted({rect[0] + WIRE / 2 for other, rect in self.metal3 if other == net},
                        key=lambda x: abs(x - prefer))
        for x in [x for x in shared if abs(x - prefer) <= reach] + steps:
            if self.clear(net, landing, x, tie):
                self.fixed(net, landing, x, tie)
                return x
        box = self.span(net, landing, prefer, tie)
        near = sorted({(round(rect[0], 2), round(rect[1], 2), round(rect[3], 2), other)
                       for other, rect in self.metal3
                       if abs(rect[0] - prefer) < reach and other != net and rect[1] < box[3] and box[1] < rect[3]})
        near += [("Metal2", other, rect) for other, rect in self.metal2
                 if other != net and self.near(landing, rect, 1.0)]
        raise RuntimeError(f"no room for a {net} riser near x = {prefer}: {near}")


def draw(path):
    drawing = Drawing("driver")
    sizes = globals()

    # NMOS row: INV2, the GATE pull-down, the TRIG load and the regulator's pull-down
    mn3 = Mos(drawing, "nmosHV", *MN3, 2.0, NMOS_Y)
    moff = Mos(drawing, "nmosHV", *MOFF, MOFF_X, NMOS_Y)
    drawing.rect("ThickGateOx", 1.4, NMOS_Y - 1.0, moff.x + moff.width + 0.6, NMOS_Y + MN3[0] / MN3[2] + 0.6)
    rtrig = ResistorArray(drawing, "rppd", RTRIG_W, RTRIG_L / RTRIG_PARTS, [RTRIG_PARTS], RTRIG_X, NMOS_Y + 0.4)
    mrn = Mos(drawing, "nmosHV", *MRN, MRN_X, NMOS_Y)

    # small NMOS
    small = {"MRN": mrn}
    for name, x in SMALL_NMOS.items():
        small[name] = Mos(drawing, "nmosHV", *sizes[name], x, NMOS_Y)
    drawing.rect("ThickGateOx", mrn.x - 0.6, NMOS_Y - 1.0, SMALL_X1, NMOS_Y + MN3[0] / MN3[2] + 0.6)
    ptap = drawing.tap("ptap1", 0.0, 0.0, SMALL_X1, 1.0)

    # PMOS row in one well, tied above and below, small PMOS in tiers at its right end
    mp3 = Mos(drawing, "pmosHV", *MP3, 2.0, PMOS_Y)
    w4, l4, ng4 = MP4
    mp4 = [Mos(drawing, "pmosHV", w4 / MP4_PARTS, l4, ng4 // MP4_PARTS, 21.0 + i * 43.0, PMOS_Y)
           for i in range(MP4_PARTS)]
    for name, (tier, x) in SMALL_PMOS.items():
        small[name] = Mos(drawing, "pmosHV", *sizes[name], x, PMOS_TIER_Y[tier])
    pmos = [mp3, *mp4] + [small[name] for name in SMALL_PMOS]
    pmos_top = max(mos.top for mos in pmos)
    for mos in pmos:
        drawing.rect("pSD", mos.x - 0.18, mos.y - 1.0, mos.x + mos.width + 0.18, mos.top + 0.4)
    drawing.rect("ThickGateOx", 1.4, PMOS_Y - 1.0, RIGHT - 0.5, pmos_top + 0.62)
    ntap_low = drawing.tap("ntap1", 1.0, PMOS_Y - 2.6, RIGHT - 0.5, PMOS_Y - 1.6)
    ntap_high = drawing.tap("ntap1", 1.0, pmos_top + 1.2, RIGHT - 0.5, pmos_top + 2.2)
    drawing.rect("NWell", 0.5, PMOS_Y - 3.1, RIGHT, pmos_top + 2.7)

    # divider rows from one rhigh unit, interleaved, and RL1 over RL2 beside the NMOS
    units = [(leg, "rhigh", RS_W, RS_UNIT, RS_BENDS) for leg in interleave([RS1_UNITS, RS2_UNITS])]
    field = ResistorRows(drawing, units, FIELD_X, FIELD_TOP - rows_height(units), FIELD_ENDS, right=True)
    (rs1_vdd, rs1_sense), (rs2_sense, rs2_vss) = field.ends[0], field.ends[1]
    loads = [(0, "rppd", RL_W, RL1_L, RL_BENDS), (1, "rppd", RL_W, RL2_L, RL_BENDS)]
    load = ResistorRows(drawing, loads, RL_X, RL_Y, RL_ENDS, right=True)
    (rl1_vdd, rl1_regp), (rl2_regp, rl2_regn) = load.ends[0], load.ends[1]

    # capacitors stacked over the divider and the MOS rows
    top_x, bottom_x, exit_y = CS1_EXITS
    cs1_vdd, cs1_sense = mim(drawing, CS1, *CS1_AT, top_x, bottom_x, exit_y)

    tracks, widths = band()
    risers = Risers(tracks, widths)
    big = [(mn3, ("TRIG", "VSS", "DRV")), (moff, ("ARMB", "VSS", "GATE")), (mp3, ("TRIG", "VDD", "DRV"))]
    big += [(part, ("DRV", "VDD", "GATE")) for part in mp4]
    for mos, (gate, source, drain) in big + [(mos, NETS[name]) for name, mos in small.items()]:
        risers.landing(gate, mos.gate)
        for net, boxes in ((source, mos.source), (drain, mos.drain)):
            for box in boxes:
                risers.landing(net, box)
    for net, box in (("VSS", ptap), ("VDD", ntap_low), ("VDD", ntap_high)):
        risers.landing(net, box)

    # fixed risers first: the combs, the taps and the ends coming up from below
    fixed = comb(mn3, ("TRIG", "VSS", "DRV"), 2.8) + comb(mp3, ("TRIG", "VDD", "DRV"), 2.8)
    for part in mp4:
        fixed += comb(part, ("DRV", "VDD", "GATE"), part.x + 0.8)
    fixed += [
        ("VSS", ptap, 19.5), ("VDD", ntap_low, 20.0), ("VDD", ntap_high, 20.0),
        ("TRIG", rtrig.ends[0][0], rtrig.head_x(0)), ("VSS", rtrig.ends[0][1], rtrig.head_x(RTRIG_PARTS - 1)),
        ("VDD", rs1_vdd, rs1_vdd[0] + 0.2), ("SENSE", rs1_sense, rs1_sense[0] + 0.2),
        ("SENSE", rs2_sense, rs2_sense[0] + 0.2), ("VSS", rs2_vss, rs2_vss[0] + 0.2),
        ("VDD", rl1_vdd, rl1_vdd[0] + 0.2), ("REGP", rl1_regp, rl1_regp[0] + 0.2),
        ("REGP", rl2_regp, rl2_regp[0] + 0.2), ("REGN", rl2_regn, rl2_regn[0] + 0.2),
        ("VDD", cs1_vdd, top_x), ("SENSE", cs1_sense, bottom_x),
    ]
    for net, landing, x in fixed:
        risers.fixed(net, landing, x)

    # the pull-down's straps, then the small devices, each terminal from its own landing
    moff_centre = moff.x + moff.width / 2
    risers.place("ARMB", moff.gate, moff_centre)
    risers.place("VSS", moff.source[0], moff_centre)
    risers.place("GATE", moff.drain[0], moff_centre)
    for name, mos in small.items():
        gate, source, drain = NETS[name]
        centre = mos.x + mos.width / 2
        if name in SOURCES_UP:
            risers.place(source, mos.source[0], mos.stripe(0), tie=ntap_high)
        else:
            risers.place(source, mos.source[0], mos.stripe(0))
        risers.place(drain, mos.drain[0], mos.stripe(1))
        risers.place(gate, mos.gate, centre)

    for net, landing, x, tie in risers.placed:
        if x - WIRE / 2 < landing[0] or x + WIRE / 2 > landing[2]:
            drawing.rect("Metal2", min(x - WIRE / 2, landing[0]), landing[1],
                         max(x + WIRE / 2, landing[2]), landing[3])
        box = risers.span(net, landing, x, tie)
        drawing.rect("Metal3", *box)
        drawing.vias(2, box[0], landing[1], box[2], landing[3])
        if tie is None:
            drawing.vias(3, box[0], tracks[net] - widths[net] / 2, box[2], tracks[net] + widths[net] / 2)
        else:
            drawing.vias(2, box[0], tie[1], box[2], tie[3])
    boxes = {}
    for net, y in tracks.items():
        xs = [x for name, _, x, tie in risers.placed if name == net and tie is None] + TRACK_REACH.get(net, [])
        boxes[net] = drawing.track(xs, y, widths[net])
    for nets, _ in BAND:
        spans = sorted((boxes[net][0], boxes[net][2], net) for net in nets)
        for (_, end, net), (start, _, other) in zip(spans, spans[1:]):
            if start < end + 0.3:
                raise RuntimeError(f"tracks {net} and {other} overlap in one band row")

    # C_F: GATE up to the bottom plate where its track runs under it, VDD onto the top plate
    # through a Metal5 island left of the plate
    cf_x, cf_y = CF_X, pmos_top + 2.1 - CF
    drawing.place(drawing.device("cmim", w=f"{CF:g}u", l=f"{CF:g}u"), cf_x, cf_y)
    gate, vdd = boxes["GATE"], boxes["VDD"]
    drawing.vias(4, max(gate[0], cf_x), gate[1], min(gate[2], cf_x + CF), gate[3])
    island = (cf_x - 4.0, vdd[1], cf_x - 1.5, vdd[3])
    drawing.rect("Metal5", *island)
    drawing.vias(4, *island)
    drawing.rect("TopMetal1", island[0], island[1], cf_x + 2.0, island[3])
    drawing.vias_top(island)

    # C_ARMB: ARMB up to the bottom plate, the top plate joined to C_F's VDD island on TopMetal1.
    # The plate is widened up to the VDD strip, because a gap between them would be a TopMetal1 notch.
    armb = boxes["ARMB"]
    carmb_y = armb[1] - 0.7
    drawing.place(drawing.device("cmim", w=f"{CARMB:g}u", l=f"{CARMB:g}u"), CARMB_X, carmb_y)
    drawing.vias(4, max(armb[0], CARMB_X + 0.5), armb[1], min(armb[2], CARMB_X + CARMB - 0.5), armb[3])
    drawing.rect("TopMetal1", CARMB_X + 0.22, carmb_y + 2.0, CARMB_X + CARMB - 0.22, island[3])
    drawing.rect("TopMetal1", CARMB_X + 1.0, island[1], island[0] + 1.0, island[3])

    # CS2: VSS up to the bottom plate, SENSE onto the top plate through an island below it
    vss, sense = boxes["VSS"], boxes["SENSE"]
    cs2_x, cs2_y = 1.0, vss[1] + 0.6
    drawing.place(drawing.device("cmim", w=f"{CS2:g}u", l=f"{CS2:g}u"), cs2_x, cs2_y)
    drawing.vias(4, max(vss[0], cs2_x), vss[1], min(vss[2], cs2_x + CS2), vss[3])
    island = (SENSE_ISLAND_X, sense[1] - 0.1, SENSE_ISLAND_X + 0.62, sense[1] + 0.52)
    drawing.rect("Metal5", *island)
    drawing.vias(4, island[0], sense[1], island[2], sense[3])
    centre = (island[0] + 0.31, island[1] + 0.31)
    drawing.rect("TopVia1", centre[0] - 0.21, centre[1] - 0.21, centre[0] + 0.21, centre[1] + 0.21)
    drawing.rect("TopMetal1", centre[0] - 0.82, centre[1] - 0.63, centre[0] + 0.82, cs2_y + 2.0)

    drawing.ports(boxes, ("VDD", "VSS", "TRIG", "GATE", "RSTN", "ARMB"),
                  ("DRV", "SENSE", "REGN", "REGP", "ARM", "GLOW"))
    drawing.write(path)
    return drawing


if __name__ == "__main__":
    draw_and_report("driver", draw)
