"""trigger_stage: INV1, INV_FB with its HOLD load, the HOLD divider, M_FB with its enable, the RC pull-up (cells/trigger_stage.sp)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing, Mos, ResistorArray, draw_and_report, unit_counts  # noqa: E402

# device sizes, um (w, l, fingers)
MP1 = (48.0, 0.45, 8)
MN1 = (4.0, 0.45, 1)
MP2 = (4.0, 0.45, 1)
MN2 = (1.0, 0.45, 1)
MFB = (4.2, 1.5, 1)
MLE = (4.0, 0.5, 1)
MPU = (1.0, 0.5, 1)
RH_W = 0.5
RH_L = 192.0
RH_UNIT = 16.0
RF_W = 0.5
RF1_L = 138.0
RF2_L = 242.0
RF_UNIT_MAX = 20.0

# floor plan, um
NMOS_Y = 2.6
PMOS_Y = 16.6
TRACK_Y0 = 8.0
TRACK_PITCH = 1.0
ARRAY_X = 19.0


def draw(path):
    drawing = Drawing("trigger_stage")

    # NMOS row over its substrate tie
    mn1 = Mos(drawing, "nmosHV", *MN1, 2.0, NMOS_Y)
    mn2 = Mos(drawing, "nmosHV", *MN2, 5.0, NMOS_Y)
    mfb = Mos(drawing, "nmosHV", *MFB, 10.0, NMOS_Y)
    mle = Mos(drawing, "nmosHV", *MLE, 13.2, NMOS_Y)
    nmos_right = mle.extent()[2]
    drawing.rect("ThickGateOx", 1.4, NMOS_Y - 1.0, nmos_right + 0.5, NMOS_Y + MN1[0] + 0.6)
    ptap = drawing.tap("ptap1", 0.0, 0.0, nmos_right + 2.0, 1.0)

    # PMOS row, INV1, INV_FB and the pull-up pair side by side in one orientation, in one well
    mp1 = Mos(drawing, "pmosHV", *MP1, 2.0, PMOS_Y)
    mp2 = Mos(drawing, "pmosHV", *MP2, 12.0, PMOS_Y)
    mpu1 = Mos(drawing, "pmosHV", *MPU, 13.6, PMOS_Y)
    mpu2 = Mos(drawing, "pmosHV", *MPU, 15.1, PMOS_Y)
    pmos_top = max(mos.top for mos in (mp1, mp2, mpu1, mpu2))
    right = mpu2.extent()[2]
    # INV_FB and the pull-up pair share one pSD, because their gaps are narrower than pSD.b
    drawing.rect("pSD", mp1.x - 0.18, PMOS_Y - 1.0, mp1.x + mp1.width + 0.18, mp1.top + 0.4)
    drawing.rect("pSD", mp2.x - 0.18, PMOS_Y - 1.0, mpu2.x + mpu2.width + 0.18, mp2.top + 0.4)
    drawing.rect("ThickGateOx", 1.4, PMOS_Y - 1.0, right + 0.6, pmos_top + 0.62)
    ntap = drawing.tap("ntap1", 1.0, pmos_top + 1.2, right + 1.0, pmos_top + 2.2)
    drawing.rect("NWell", 0.5, PMOS_Y - 1.6, right + 1.5, pmos_top + 2.7)

    # FBS, PU, and the pull-up's VDD up to the well tie, on Metal2
    fbs = (mfb.drain[0][0], mle.source[0][1], mle.source[0][2], mfb.drain[0][3])
    drawing.rect("Metal2", *fbs)
    pu = (mpu1.drain[0][0], mpu1.drain[0][1], mpu2.source[0][2], mpu2.source[0][3])
    drawing.rect("Metal2", *pu)
    drawing.rect("Metal2", mpu1.source[0][0], mpu1.source[0][1], mpu1.source[0][2], ntap[3])

    # HOLD load, then the HOLD divider, the two legs from one rhigh unit, interleaved
    hold_load = ResistorArray(drawing, "rppd", RH_W, RH_UNIT, [round(RH_L / RH_UNIT)], ARRAY_X, NMOS_Y + 1.5)
    rh_hold, rh_vss = hold_load.ends[0]
    unit, counts = unit_counts([RF1_L, RF2_L], longest=RF_UNIT_MAX)
    divider_x = hold_load.extent()[2] + 1.5
    divider = ResistorArray(drawing, "rhigh", RF_W, unit, counts, divider_x, NMOS_Y + 1.5)
    (rf1_hold, rf1_fbg), (rf2_fbg, rf2_vss) = divider.ends[0], divider.ends[1]

    nets = ["RSTN", "VSS", "TRIG", "RC", "HOLD", "FBG", "VDD", "ARMB"]
    tracks = {net: TRACK_Y0 + i * TRACK_PITCH for i, net in enumerate(nets)}
    risers = [
        ("VSS", ptap, 8.4), ("VSS", mn1.source[0], mn1.stripe(0)), ("VSS", mn2.source[0], mn2.stripe(0)),
        ("VSS", rf2_vss, (rf2_vss[0] + rf2_vss[2]) / 2),
        ("TRIG", mn1.drain[0], mn1.stripe(1)), ("TRIG", mp1.drain[0], 5.0),
        ("RC", mn1.gate, 1.0), ("RC", mn2.gate, 6.8), ("RC", mp1.gate, 3.0), ("RC", mp2.gate, 11.2),
        ("RC", mfb.source[0], mfb.stripe(0)),
        ("HOLD", mn2.drain[0], mn2.stripe(1)), ("HOLD", mp2.drain[0], mp2.stripe(1)),
        ("HOLD", rf1_hold, (rf1_hold[0] + rf1_hold[2]) / 2), ("HOLD", rh_hold, hold_load.head_x(0)),
        ("VSS", rh_vss, (rh_vss[0] + rh_vss[2]) / 2),
        ("FBG", mfb.gate, mfb.x - 0.9), ("FBG", rf1_fbg, (rf1_fbg[0] + rf1_fbg[2]) / 2),
        ("FBG", rf2_fbg, (rf2_fbg[0] + rf2_fbg[2]) / 2),
        ("VSS", mle.drain[0], mle.stripe(1)), ("RSTN", mle.gate, mpu2.x), ("RSTN", mpu2.gate, mpu2.x),
        ("ARMB", mpu1.gate, (mpu1.gate[0] + mpu1.gate[2]) / 2), ("RC", mpu2.drain[0], mpu2.stripe(1)),
        ("VDD", mp1.source[0], 7.5), ("VDD", mp2.source[0], mp2.stripe(0)), ("VDD", ntap, 9.9),
    ]
    boxes = drawing.route(tracks, risers)

    drawing.ports(boxes, ("VDD", "VSS", "RC", "TRIG", "RSTN", "ARMB"), ("HOLD", "FBG"))
    drawing.write(path)
    return drawing


if __name__ == "__main__":
    draw_and_report("trigger_stage", draw)
