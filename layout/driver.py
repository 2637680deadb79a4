"""driver: XRTRIG, INV2, INV3, the tail regulator with its compensated divider, and C_F (cells/driver.sp)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing, Mos, ResistorArray, ResistorRows, interleave, mim, output_path  # noqa: E402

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
RS_UNIT = 300.0      # each of two stripes, b = 1
RS1_UNITS = 4
RS2_UNITS = 6
RL_W = 0.5
RL_L = 235.0         # each of four stripes, b = 3
CS1 = 44.5
CS2 = 35.0
RTRIG_W = 0.5
RTRIG_L = 24.0
RTRIG_PARTS = 2
CF = 55.0

# floor plan, um
NMOS_Y = 2.6
PMOS_Y = 29.6
CAP_X = 118.0
CAPS_Y = 28.5
RISER_PITCH = 1.5
BAND = [("SENSE", 0.4), ("REGN", 0.4), ("VSS", 2.0), ("TRIG", 0.4), ("DRV", 0.4), ("GATE", 2.0), ("VDD", 2.0)]
BAND_Y0 = 14.0
BAND_GAP = 0.8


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

    # C_F, top plate on VDD
    cap = drawing.device("cmim", w=f"{CF:g}u", l=f"{CF:g}u")
    drawing.place(cap, CAP_X, 0.0)

    # rail sense below the driver: the two legs from one rhigh unit, interleaved, with the load
    # resistor on top; the compensation capacitors above the legs' left end, brought out downwards
    units = [(leg, "rhigh", RS_W, RS_UNIT, 1) for leg in interleave([RS1_UNITS, RS2_UNITS])]
    units.append((2, "rppd", RL_W, RL_L, 3))
    rows_x = -10.5 - CS1 - 3.0 - CS2
    columns = [rows_x - 2.8 - 0.8 * k for k in range(6)]
    rows = ResistorRows(drawing, units, rows_x, -3.2 - rows_height(units), columns)
    (rs1_vdd, rs1_sense), (rs2_sense, rs2_vss), (rl_vdd, rl_regn) = rows.ends[0], rows.ends[1], rows.ends[2]
    cs1_x = -10.5 - CS1
    cs2_x = cs1_x - 3.0 - CS2
    cs1_vdd, cs1_sense = mim(drawing, CS1, cs1_x, CAPS_Y, cs1_x + 3.0, cs1_x + 6.0, CAPS_Y - 1.6)
    cs2_sense, cs2_vss = mim(drawing, CS2, cs2_x, CAPS_Y, cs2_x + 3.0, cs2_x + 6.0, CAPS_Y - 1.6)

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
        ("VDD", rs1_vdd, columns[0]), ("SENSE", rs1_sense, columns[1]),
        ("SENSE", rs2_sense, columns[2]), ("VSS", rs2_vss, columns[3]),
        ("VDD", rl_vdd, columns[4]), ("REGN", rl_regn, columns[5]),
        ("VDD", cs1_vdd, cs1_x + 3.0), ("SENSE", cs1_sense, cs1_x + 6.0),
        ("SENSE", cs2_sense, cs2_x + 3.0), ("VSS", cs2_vss, cs2_x + 6.0),
    ]
    boxes = drawing.route(tracks, risers, widths)

    # GATE onto the bottom plate, Metal4 to Metal5 clear of the MIM
    gate = boxes["GATE"]
    drawing.rect("Metal4", gate[2] - 1.0, gate[1], CAP_X - 0.7, gate[3])
    drawing.rect("Metal5", CAP_X - 3.0, gate[1], CAP_X, gate[3])
    drawing.vias(4, CAP_X - 3.0, gate[1], CAP_X - 0.7, gate[3])

    # VDD onto the top plate through a Metal5 island and TopMetal1
    vdd = boxes["VDD"]
    island = (CAP_X - 4.0, vdd[1], CAP_X - 1.5, vdd[1] + 2.6)
    drawing.rect("Metal4", vdd[2] - 1.0, vdd[1], CAP_X - 1.7, vdd[3])
    drawing.rect("Metal5", *island)
    drawing.vias(4, island[0], vdd[1], CAP_X - 1.7, vdd[3])
    drawing.rect("TopMetal1", island[0], island[1], CAP_X + 2.0, island[3])
    drawing.vias_top(island)

    for net in ("VDD", "VSS", "TRIG", "GATE"):
        drawing.pin("Metal4", net, *boxes[net])
    for net in ("DRV", "SENSE", "REGN"):
        box = boxes[net]
        drawing.label("Metal4.text", net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    drawing.write(path)
    return drawing


if __name__ == "__main__":
    out = output_path("driver")
    done = draw(out)
    box = done.bbox()
    print(f"driver: {out}, {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um2")
