"""driver: XRTRIG, INV2, INV3, the tail regulator with its compensated divider, and C_F (cells/driver.sp)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing, Mos, ResistorArray, ResistorRows, draw_and_report, interleave, mim  # noqa: E402

# device sizes, um (w, l, fingers)
MP3 = (400.0, 0.45, 20)
MN3 = (200.0, 0.45, 20)
MP4 = (2000.0, 0.45, 100)
MP4_PARTS = 2
MN4 = (1.0, 2.0, 1)
MS = (1.0, 4.0, 1)
MR = (8.0, 0.5, 1)
MRN = (6.0, 1.0, 1)
RS_W = 0.5
RS_UNIT = 100.0      # each of six stripes, b = 5
RS_BENDS = 5
RS1_UNITS = 4
RS2_UNITS = 6
RL_W = 0.5
RL_L = 58.75         # each of sixteen stripes, b = 15
RL_BENDS = 15
CS1 = 44.5
CS2 = 35.0
RTRIG_W = 0.5
RTRIG_L = 24.0
RTRIG_PARTS = 2
CF = 55.0

# floor plan, um
NMOS_Y = 2.6
PMOS_Y = 29.6
RISER_PITCH = 1.5
BAND = [("SENSE", 0.4), ("REGN", 0.4), ("VSS", 2.0), ("TRIG", 0.4), ("DRV", 0.4), ("GATE", 2.0), ("VDD", 2.0)]
BAND_Y0 = 14.0
BAND_GAP = 0.8

# The divider's rows lie below the MOS rows with their heads at the right, and RL sits in the
# free end of the NMOS row. Risers coming up from below cross the band halfway between the
# PMOS risers coming down (MP4's comb at 1.5 um), so each of their x values is on that grid.
FIELD_X = 101.3
FIELD_TOP = -1.5
FIELD_ENDS = [104.55, 106.05, 110.4, 111.2]
RL_X = 100.9
RL_Y = 1.6
RL_ENDS = [101.55, 103.05]
CS1_AT = (0.6, -47.0)
CS1_EXITS = (24.05, 31.55, -0.9)     # top plate, bottom plate, landing y
CS2_AT = (1.0, 17.0)
SENSE_ISLAND_X = 27.0
CF_AT = (58.5, -3.0)


def band():
    tracks, widths, y = {}, {}, BAND_Y0
    for net, width in BAND:
        tracks[net], widths[net] = y + width / 2, width
        y += width + BAND_GAP
    return tracks, widths


def comb(mos, nets, x0):
    """Risers along a multi-finger device, cycling gate, source and drain nets."""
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


def draw(path):
    drawing = Drawing("driver")

    # NMOS row: INV2, the gain stage, INV3's pull-down, the TRIG load and the regulator's pull-down
    mn3 = Mos(drawing, "nmosHV", *MN3, 2.0, NMOS_Y)
    ms = Mos(drawing, "nmosHV", *MS, 21.0, NMOS_Y)
    mn4 = Mos(drawing, "nmosHV", *MN4, 27.5, NMOS_Y)
    drawing.rect("ThickGateOx", 1.4, NMOS_Y - 1.0, 30.8, NMOS_Y + MN3[0] / MN3[2] + 0.6)
    mrn = Mos(drawing, "nmosHV", *MRN, 37.5, NMOS_Y)
    drawing.rect("ThickGateOx", mrn.x - 0.6, NMOS_Y - 1.0, mrn.x + mrn.width + 0.6, NMOS_Y + MN3[0] / MN3[2] + 0.6)
    rtrig = ResistorArray(drawing, "rppd", RTRIG_W, RTRIG_L / RTRIG_PARTS, [RTRIG_PARTS], 32.5, NMOS_Y + 0.4)
    ptap = drawing.tap("ptap1", 0.0, 0.0, 36.0, 1.0)

    # PMOS row in one well, tied above and below
    mp3 = Mos(drawing, "pmosHV", *MP3, 2.0, PMOS_Y)
    w4, l4, ng4 = MP4
    mp4 = [Mos(drawing, "pmosHV", w4 / MP4_PARTS, l4, ng4 // MP4_PARTS, 21.0 + i * 43.0, PMOS_Y)
           for i in range(MP4_PARTS)]
    mr = Mos(drawing, "pmosHV", *MR, 108.0, PMOS_Y)
    pmos = [mp3, *mp4, mr]
    pmos_top = max(mos.top for mos in pmos)
    for mos in pmos:
        drawing.rect("pSD", mos.x - 0.18, mos.y - 1.0, mos.x + mos.width + 0.18, mos.top + 0.4)
    drawing.rect("ThickGateOx", 1.4, PMOS_Y - 1.0, mr.x + mr.width + 0.62, pmos_top + 0.62)
    ntap_low = drawing.tap("ntap1", 1.0, PMOS_Y - 2.6, 114.0, PMOS_Y - 1.6)
    ntap_high = drawing.tap("ntap1", 1.0, pmos_top + 1.2, 114.0, pmos_top + 2.2)
    drawing.rect("NWell", 0.5, PMOS_Y - 3.1, 114.5, pmos_top + 2.7)

    # divider rows from one rhigh unit, interleaved, and RL beside the NMOS
    units = [(leg, "rhigh", RS_W, RS_UNIT, RS_BENDS) for leg in interleave([RS1_UNITS, RS2_UNITS])]
    field = ResistorRows(drawing, units, FIELD_X, FIELD_TOP - rows_height(units), FIELD_ENDS, right=True)
    (rs1_vdd, rs1_sense), (rs2_sense, rs2_vss) = field.ends[0], field.ends[1]
    load = ResistorRows(drawing, [(0, "rppd", RL_W, RL_L, RL_BENDS)], RL_X, RL_Y, RL_ENDS, right=True)
    rl_vdd, rl_regn = load.ends[0]

    # capacitors stacked over the divider and the MOS rows
    top_x, bottom_x, exit_y = CS1_EXITS
    cs1_vdd, cs1_sense = mim(drawing, CS1, *CS1_AT, top_x, bottom_x, exit_y)
    drawing.place(drawing.device("cmim", w=f"{CS2:g}u", l=f"{CS2:g}u"), *CS2_AT)
    drawing.place(drawing.device("cmim", w=f"{CF:g}u", l=f"{CF:g}u"), *CF_AT)

    tracks, widths = band()
    risers = comb(mn3, ("TRIG", "VSS", "DRV"), 2.8) + comb(mp3, ("TRIG", "VDD", "DRV"), 2.8)
    for part in mp4:
        risers += comb(part, ("DRV", "VDD", "GATE"), part.x + 0.8)
    risers += [
        ("VSS", ptap, 19.5), ("VDD", ntap_low, 20.0), ("VDD", ntap_high, 20.0),
        ("VSS", ms.source[0], ms.stripe(0)), ("SENSE", ms.gate, 22.3), ("REGN", ms.drain[0], ms.stripe(1)),
        ("VSS", mn4.source[0], mn4.stripe(0)), ("DRV", mn4.gate, 28.8), ("GATE", mn4.drain[0], mn4.stripe(1)),
        ("TRIG", rtrig.ends[0][0], rtrig.head_x(0)), ("VSS", rtrig.ends[0][1], rtrig.head_x(1)),
        ("VSS", mrn.source[0], mrn.stripe(0)), ("REGN", mrn.gate, 38.34), ("GATE", mrn.drain[0], mrn.stripe(1)),
        ("REGN", mr.gate, 107.0), ("VDD", mr.source[0], mr.stripe(0)), ("GATE", mr.drain[0], mr.stripe(1)),
        ("VDD", rs1_vdd, rs1_vdd[0] + 0.2), ("SENSE", rs1_sense, rs1_sense[0] + 0.2),
        ("SENSE", rs2_sense, rs2_sense[0] + 0.2), ("VSS", rs2_vss, rs2_vss[0] + 0.2),
        ("VDD", rl_vdd, rl_vdd[0] + 0.2), ("REGN", rl_regn, rl_regn[0] + 0.2),
        ("VDD", cs1_vdd, top_x), ("SENSE", cs1_sense, bottom_x),
    ]
    boxes = drawing.route(tracks, risers, widths)

    # C_F: GATE up to the bottom plate where its track runs under it, VDD onto the top plate
    # through a Metal5 island left of the plate
    cf_x, cf_y = CF_AT
    gate, vdd = boxes["GATE"], boxes["VDD"]
    drawing.vias(4, max(gate[0], cf_x), gate[1], min(gate[2], cf_x + CF), gate[3])
    island = (cf_x - 4.0, vdd[1], cf_x - 1.5, vdd[3])
    drawing.rect("Metal5", *island)
    drawing.vias(4, *island)
    drawing.rect("TopMetal1", island[0], island[1], cf_x + 2.0, island[3])
    drawing.vias_top(island)

    # CS2: VSS up to the bottom plate, SENSE onto the top plate through an island below it
    cs2_x, cs2_y = CS2_AT
    vss, sense = boxes["VSS"], boxes["SENSE"]
    drawing.vias(4, max(vss[0], cs2_x), vss[1], min(vss[2], cs2_x + CS2), vss[3])
    island = (SENSE_ISLAND_X, sense[1] - 0.1, SENSE_ISLAND_X + 0.62, sense[1] + 0.52)
    drawing.rect("Metal5", *island)
    drawing.vias(4, island[0], sense[1], island[2], sense[3])
    centre = (island[0] + 0.31, island[1] + 0.31)
    drawing.rect("TopVia1", centre[0] - 0.21, centre[1] - 0.21, centre[0] + 0.21, centre[1] + 0.21)
    drawing.rect("TopMetal1", centre[0] - 0.82, centre[1] - 0.63, centre[0] + 0.82, cs2_y + 2.0)

    drawing.ports(boxes, ("VDD", "VSS", "TRIG", "GATE"), ("DRV", "SENSE", "REGN"))
    drawing.write(path)
    return drawing


if __name__ == "__main__":
    draw_and_report("driver", draw)
