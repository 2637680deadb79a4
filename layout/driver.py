"""driver: XRTRIG, INV2, INV3, the regulating path and C_F (cells/driver.sp)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing, Mos, ResistorArray, output_path  # noqa: E402

# device sizes, um (w, l, fingers)
MP3 = (400.0, 0.45, 20)
MN3 = (200.0, 0.45, 20)
MP4 = (2000.0, 0.45, 100)
MP4_PARTS = 2
MN4 = (2.0, 0.45, 1)
MP5 = (2.0, 0.45, 1)
MN5 = (20.0, 0.45, 2)
MR = (10.0, 0.45, 2)
RTRIG_W = 0.5
RTRIG_L = 24.0
RTRIG_PARTS = 2
CF = 55.0

# floor plan, um
NMOS_Y = 2.6
PMOS_Y = 28.0
CAP_X = 118.0
RISER_PITCH = 1.5
BAND = [("VSS", 2.0), ("TRIG", 0.4), ("DRVW", 0.4), ("DRV", 0.4), ("GATE", 2.0), ("VDD", 2.0)]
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


def draw(path):
    drawing = Drawing("driver")

    # NMOS row: INV2, the regulating inverter, INV3's pull-down and the TRIG load
    mn3 = Mos(drawing, "nmosHV", *MN3, 2.0, NMOS_Y)
    mn5 = Mos(drawing, "nmosHV", *MN5, 21.0, NMOS_Y)
    mn4 = Mos(drawing, "nmosHV", *MN4, 25.0, NMOS_Y)
    drawing.rect("ThickGateOx", 1.4, NMOS_Y - 1.0, 27.0, NMOS_Y + MN3[0] / MN3[2] + 0.6)
    rtrig = ResistorArray(drawing, "rppd", RTRIG_W, RTRIG_L / RTRIG_PARTS, [RTRIG_PARTS], 32.5, NMOS_Y + 0.4)
    ptap = drawing.tap("ptap1", 0.0, 0.0, 36.0, 1.0)

    # PMOS row in one well, tied above and below
    mp3 = Mos(drawing, "pmosHV", *MP3, 2.0, PMOS_Y)
    w4, l4, ng4 = MP4
    mp4 = [Mos(drawing, "pmosHV", w4 / MP4_PARTS, l4, ng4 // MP4_PARTS, 21.0 + i * 43.0, PMOS_Y)
           for i in range(MP4_PARTS)]
    mp5 = Mos(drawing, "pmosHV", *MP5, 108.0, PMOS_Y)
    mr = Mos(drawing, "pmosHV", *MR, 111.0, PMOS_Y)
    pmos = [mp3, *mp4, mp5, mr]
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

    tracks, widths = band()
    risers = comb(mn3, ("TRIG", "VSS", "DRV"), 2.8) + comb(mp3, ("TRIG", "VDD", "DRV"), 2.8)
    for part in mp4:
        risers += comb(part, ("DRV", "VDD", "GATE"), part.x + 0.8)
    risers += [
        ("VSS", ptap, 19.5), ("VDD", ntap_low, 20.0), ("VDD", ntap_high, 20.0),
        ("TRIG", mn5.gate, 21.1), ("VSS", mn5.source[0], 21.9), ("DRVW", mn5.drain[0], 22.7),
        ("DRV", mn4.gate, 24.2), ("VSS", mn4.source[0], mn4.stripe(0)), ("GATE", mn4.drain[0], 29.3),
        ("TRIG", rtrig.ends[0][0], rtrig.head_x(0)), ("VSS", rtrig.ends[0][1], rtrig.head_x(1)),
        ("TRIG", mp5.gate, 107.3), ("VDD", mp5.source[0], mp5.stripe(0)), ("DRVW", mp5.drain[0], mp5.stripe(1)),
        ("DRVW", mr.gate, 110.3), ("VDD", mr.source[0], 111.3), ("GATE", mr.drain[0], 112.6),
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
    for net in ("DRV", "DRVW"):
        box = boxes[net]
        drawing.label("Metal4.text", net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    drawing.write(path)
    return drawing


if __name__ == "__main__":
    out = output_path("driver")
    done = draw(out)
    box = done.bbox()
    print(f"driver: {out}, {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um2")
