#!/usr/bin/env python3
"""Types cells/jalon_clamp.sp: the trigger, the clamp slices and their wiring resistance."""

# Sheet and via resistance and TC1 are the process specification's (sections 2.13 and 2.14).
# It gives no TC1 for contacts and vias, so they take the TC1 of the metal above them.
# Gate poly takes the TC1 of the kit's salicided poly resistor (rsil).
#
# python3 scripts/gen_array.py > cells/jalon_clamp.sp          the array netlist
# python3 scripts/gen_array.py --bus-gds build/gds/array_bus.gds the bus rectangles, for scripts/layout_rules.py
import argparse
import importlib.util
import pathlib
import sys

SHEET = {"M1": 0.110, "Mx": 0.088, "TM1": 0.018, "TM2": 0.011, "poly": 7.0}
TC1 = {"M1": 3400e-6, "Mx": 3500e-6, "TM1": 3700e-6, "TM2": 3800e-6, "poly": 3100e-6}
CONTACT_SD = 17.0
CONTACT_POLY = 15.0
VIA = 9.0
TOPVIA1 = 2.2
TOPVIA2 = 1.1
HOT = 125.0
NOMINAL = 27.0

ROOT = pathlib.Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("clamp_slice_plan", ROOT / "layout" / "clamp_slice.py")
SLICE = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(SLICE)

# floor plan: 4 columns by 4 rows of slice tiles that abut, pins along the lower edge.
# The slice's geometry and its contact and via counts are imported from the drawing script,
# layout/clamp_slice.py (its plan is plain Python; the counts are those of the drawn shapes).
COLUMNS = 4
ROWS = 4
COLUMN_PITCH = SLICE.TILE_W
ROW_PITCH = SLICE.TILE_H
FINGERS = SLICE.FINGERS
FINGER_WIDTH = SLICE.FINGER_W
GATE_LENGTH = SLICE.GATE_L
COUNT = SLICE.COUNTS
FINGER_TM2 = SLICE.VDD_FINGER[1] - SLICE.VDD_FINGER[0]     # TopMetal2 finger and TopMetal1 strip width
TM2_GAP = 5.0           # TM2.bR: 5 um beside lines wider than 5 um over a run above 50 um
HEADER = 10.0           # VDD and VSS TopMetal2 headers along the lower edge
FINGER_END_GAP = 2.0    # VSS fingers end this far above the VDD header (TM2.b)
TRUNK_WIDTH = 10.0      # GATE trunk, Metal3 and Metal4, under the VDD header
BRANCH_WIDTH = SLICE.CHANNEL[1] - SLICE.CHANNEL[0]


def parallel(*values):
    return 1.0 / sum(1.0 / v for v in values)


class Path:
    """Series resistances of one path, each with its TC1."""

    def __init__(self):
        self.parts = []

    def add(self, label, ohms, tc1):
        self.parts.append((label, ohms, tc1))

    @property
    def ohms(self):
        return sum(ohms for _, ohms, _ in self.parts)

    @property
    def tc1(self):
        return sum(ohms * tc1 for _, ohms, tc1 in self.parts) / self.ohms


def sideways(strip):
    """Strap stack resistance from the fingers beyond a TopMetal1 strip's vias to the strip.

    The strap current is spread evenly over the fingers' span; the part beyond the strip's outer
    TopVia1 runs along the strap to it. A line of length b loaded evenly along a span of length L
    dissipates as r b^3 / (3 L^2) would at the strap's whole current.
    """
    span = (SLICE.X_D, SLICE.X_D + SLICE.ACTIV_W)
    reach = (strip[0] + SLICE.TV1_TM1_ENC, strip[1] - SLICE.TV1_TM1_ENC)
    beyond = max(0.0, span[1] - reach[1]) ** 3 + max(0.0, reach[0] - span[0]) ** 3
    # Metal2 to Metal5 stacked, each STRAP um wide
    r_um = SHEET["Mx"] / SLICE.STRAP / 4
    return r_um * beyond / (3 * SLICE.ACTIV_W ** 2)


def slice_terminal(name):
    """Drain or source of one slice, from its diffusion stripes up to its TopMetal2 finger."""
    stripes = COUNT[f"{name}_stripes"]
    contacts = stripes * COUNT["sd_contacts_per_stripe"]
    straps = COUNT["straps_per_terminal"]
    strip = SLICE.VDD_FINGER if name == "drain" else SLICE.VSS_FINGER
    path = Path()
    path.add(f"contacts, {stripes} {name} stripes x {COUNT['sd_contacts_per_stripe']}",
             CONTACT_SD / contacts, TC1["M1"])
    # Metal1 stripes between two straps of the same terminal, fed from both ends, evenly loaded
    gap = 2 * SLICE.STRAP_PITCH
    segment = gap / SLICE.SD_WIDE * SHEET["M1"] / 12
    path.add(f"Metal1 stripes, {gap:.2f} um segments fed from both ends", segment / straps / stripes, TC1["M1"])
    path.add(f"Via1, {COUNT[name + '_via1']}", VIA / COUNT[f"{name}_via1"], TC1["Mx"])
    vias = [COUNT[f"{name}_via{level}"] for level in (2, 3, 4)]
    path.add(f"Via2 to Via4, {vias[0]} a level", sum(VIA / n for n in vias), TC1["Mx"])
    path.add(f"Metal2 to Metal5 straps, {straps}, sideways to the strip", sideways(strip) / straps, TC1["Mx"])
    path.add(f"TopVia1, {COUNT[name + '_topvia1']}", TOPVIA1 / COUNT[f"{name}_topvia1"], TC1["TM1"])
    path.add(f"TopVia2, {COUNT[name + '_topvia2']}", TOPVIA2 / COUNT[f"{name}_topvia2"], TC1["TM2"])
    return path


def slice_drain():
    return slice_terminal("drain")


def slice_source():
    return slice_terminal("source")


def slice_gate():
    path = Path()
    path.add(f"Via2 at the branch, {COUNT['gate_via2']}", VIA / COUNT["gate_via2"], TC1["Mx"])
    # the Metal2 spine takes Via2 along its length and feeds the two gate straps at its ends
    spine_w = SLICE.SPINE[1] - SLICE.SPINE[0]
    half = (SLICE.FINGER_W + 2.5) / 2
    path.add("Metal2 spine, fed along its length, out at both ends", half / spine_w * SHEET["Mx"] / 3 / 2,
             TC1["Mx"])
    # each 1 um Metal2 gate strap is fed from the spine and loaded evenly by Via1 over the poly bar
    lead = SLICE.SPINE[0] - (SLICE.X_D + SLICE.ACTIV_W)
    strap = (lead + SLICE.ACTIV_W / 3) / 1.0 * SHEET["Mx"]
    path.add("Metal2 gate straps, two, fed from the spine", strap / 2, TC1["Mx"])
    path.add(f"Via1 at the poly bars, {COUNT['gate_via1']}", VIA / COUNT["gate_via1"], TC1["Mx"])
    path.add(f"poly contacts, {COUNT['poly_contacts']}", CONTACT_POLY / COUNT["poly_contacts"], TC1["M1"])
    finger = FINGER_WIDTH / GATE_LENGTH * SHEET["poly"] / 12
    path.add("gate poly, 50 squares a finger contacted at both ends", finger / FINGERS, TC1["poly"])
    return path


def hot(ohms, tc1):
    return ohms * (1 + tc1 * (HOT - NOMINAL))


# buses: a TopMetal2 finger over a TopMetal1 strip, both FINGER_TM2 wide, a rail a column.
# VDD fingers join a TopMetal2 header along the lower edge; VSS fingers end above it and their
# TopMetal1 strips pass under it to the VSS header below.
bus_tm2 = ROW_PITCH / (COLUMNS * FINGER_TM2) * SHEET["TM2"]
bus_tm1 = ROW_PITCH / (COLUMNS * FINGER_TM2) * SHEET["TM1"]
vdd_row = parallel(bus_tm2, bus_tm1)
vdd_tc1 = (vdd_row / bus_tm2) * TC1["TM2"] + (vdd_row / bus_tm1) * TC1["TM1"]
vss_row, vss_tc1 = vdd_row, vdd_tc1
# Under the headers the VSS strips join one TopMetal1 plate across the array, from the VSS fingers'
# ends (FINGER_END_GAP of 6 um necks) down to the VSS header, whose TopVia2 it meets.
PLATE_WIDTH = (COLUMNS - 1) * COLUMN_PITCH + SLICE.VSS_FINGER[1] - SLICE.VDD_FINGER[0]
crossing = HEADER + TM2_GAP + HEADER / 2
vss_cross = (FINGER_END_GAP / (COLUMNS * FINGER_TM2) + crossing / PLATE_WIDTH) * SHEET["TM1"]

# GATE: Metal3 and Metal4 stacked, a trunk along the lower edge and a branch a column
stacked = SHEET["Mx"] / 2
trunk = COLUMN_PITCH / TRUNK_WIDTH * stacked
branch = ROW_PITCH / BRANCH_WIDTH * stacked

# GATE wiring outside the slice tiles, and its capacitance a um2 (the first cut's 0.22 pF over
# about 2700 um2 of trunk and branches)
GATE_WIRE_C = 0.22e-12 / 2700
gate_wire_area = (((COLUMNS - 1) * COLUMN_PITCH + SLICE.CHANNEL[1]) * TRUNK_WIDTH
                  + COLUMNS * BRANCH_WIDTH * (FINGER_END_GAP + HEADER - TRUNK_WIDTH))

# trigger feeds: TopMetal2 from the pin edge down to INV3's source straps
feed = Path()
feed.add("TopMetal2, 20 um square", SHEET["TM2"], TC1["TM2"])
feed.add("TopVia2 x 24", TOPVIA2 / 24, TC1["TM2"])
feed.add("TopVia1 x 48", TOPVIA1 / 48, TC1["TM1"])
feed.add("Via1 to Via4, 300 a level", 4 * VIA / 300, TC1["Mx"])

drain, source, gate = slice_drain(), slice_source(), slice_gate()
slices = COLUMNS * ROWS


def row_share(row):
    """Bus segments from the pin edge to a row, in units of one row segment, at equal slice currents."""
    share = 0.5
    for segment in range(1, row):
        share += (ROWS - segment) / ROWS
    return share


far_vdd = row_share(ROWS) * vdd_row + drain.ohms / slices
far_vss = vss_cross + row_share(ROWS) * vss_row + source.ohms / slices
far = far_vdd + far_vss
far_hot = (hot(vss_cross, TC1["TM1"]) + row_share(ROWS) * (hot(vdd_row, vdd_tc1) + hot(vss_row, vss_tc1))
           + (hot(drain.ohms, drain.tc1) + hot(source.ohms, source.tc1)) / slices)

# GATE route from INV3's drain to the farthest slice's tap, and its Elmore delay
slice_gate_c = 15e-12 / slices
gate_route = COLUMNS * trunk + (0.5 + ROWS - 1) * branch
elmore = 0.0
for column in range(1, COLUMNS + 1):
    elmore += trunk * (COLUMNS - column + 1) * ROWS * slice_gate_c
elmore += 0.5 * branch * ROWS * slice_gate_c
for row in range(2, ROWS + 1):
    elmore += branch * (ROWS - row + 1) * slice_gate_c
elmore += gate.ohms * slice_gate_c


def breakdown(path):
    return "\n".join(f"*   {label:52s} {ohms * 1e3:7.2f} mOhm" for label, ohms, _ in path.parts)


def tc(value):
    return f"{value * 1e6:.0f}e-6"


lines = [
    "* generated by scripts/gen_array.py",
    "* jalon-clamp top level: trigger, 16 clamp slices of 450 um and their wiring",
    "*",
    "* Wiring resistance, computed by hand from the planned floor plan. Sheet and via values and",
    "* TC1 are from the process specification, sections 2.13 and 2.14. Contacts and vias take the",
    "* TC1 of the metal above them, and gate poly the kit's rsil TC1 (3100 ppm/K).",
    "*",
    f"* Floor plan: {COLUMNS} columns by {ROWS} rows of slice tiles at {COLUMN_PITCH:.0f} x {ROW_PITCH:.0f} um "
    "(layout/clamp_slice.py), pins along the lower edge.",
    "* Each slice is 18 fingers of 25 um. Ten 2 um straps on Metal2 to Metal5 cross the fingers, 5 for",
    f"* drain and 5 for source. A {FINGER_TM2:.0f} um TopMetal1 strip a terminal takes its straps through",
    f"* TopVia1, and TopVia2 joins it to a {FINGER_TM2:.0f} um TopMetal2 finger over it, one a rail a column,",
    f"* {TM2_GAP:.0f} um apart (TM2.bR). Contact and via counts are those drawn in layout/clamp_slice.py.",
    "* VDD fingers join a TopMetal2 header along the lower edge; VSS fingers end above it and their",
    "* TopMetal1 strips pass under it to the VSS header below.",
    "*",
    f"* slice drain to its TopMetal2 finger, {drain.ohms * 1e3:.1f} mOhm, TC1 {drain.tc1 * 1e6:.0f} ppm/K",
    breakdown(drain),
    f"* slice source to its TopMetal2 finger, {source.ohms * 1e3:.1f} mOhm, TC1 {source.tc1 * 1e6:.0f} ppm/K",
    breakdown(source),
    f"* VDD bus a row: {ROW_PITCH:.0f} um of {COLUMNS} x {FINGER_TM2:.0f} um TopMetal2 over as much TopMetal1, "
    f"{vdd_row * 1e3:.2f} mOhm",
    f"* VSS bus a row: the same, {vss_row * 1e3:.2f} mOhm; VSS TopMetal1 under the VDD header, {FINGER_END_GAP:.0f} um",
    f"* of necks and a {PLATE_WIDTH:.0f} um plate {crossing:.0f} um to the VSS header's middle, {vss_cross * 1e3:.2f} mOhm",
    "*",
    "* Array wiring at equal slice currents, drop to the farthest slice over the total current:",
    f"*   VDD {far_vdd * 1e3:.1f} + VSS {far_vss * 1e3:.1f} = {far * 1e3:.1f} mOhm at 27 C, "
    f"{far_hot * 1e3:.1f} mOhm at 125 C (budget 150 mOhm at 125 C)",
    "*",
    f"* GATE: Metal3 and Metal4 stacked, {TRUNK_WIDTH:.0f} um trunk ({trunk * 1e3:.0f} mOhm a column) and a "
    f"{BRANCH_WIDTH:.0f} um "
    f"branch a column ({branch * 1e3:.0f} mOhm a row)",
    f"* slice tap, {gate.ohms:.2f} Ohm",
    breakdown(gate),
    f"* GATE route, INV3 to the farthest tap: {gate_route:.2f} Ohm (budget 2 Ohm); Elmore delay to the",
    f"* farthest gate with 15 pF of array gate: {elmore * 1e12:.0f} ps (budget 30 ps, a tenth of the turn-on budget)",
    "*",
    f"* trigger feed, each of VDD and VSS, {feed.ohms * 1e3:.0f} mOhm",
    breakdown(feed),
    "",
    ".subckt jalon_clamp VDD VSS",
    "",
    "* trigger and its feeds",
    "Xtrig VDDT GATE VSST trigger",
    f"XRFEEDVDD VDD VDDT Rparasitic R={feed.ohms:.4f} TC1={tc(feed.tc1)}",
    f"XRFEEDVSS VSST VSS Rparasitic R={feed.ohms:.4f} TC1={tc(feed.tc1)}",
    "Xarray VDD GATE VSS jalon_array",
    "",
    ".ends jalon_clamp",
    "",
    "* array with its buses and GATE route; the loop bench breaks GATE between trigger and array",
    ".subckt jalon_array VDD GATE VSS",
    "",
    f"* GATE wire load outside the slices: the trunk and the branches' ends below row 1, {gate_wire_area:.0f} um2",
    f"* of Metal3 and Metal4 at 68 aF/um2 plus fringe ({GATE_WIRE_C * 1e18:.1f} aF/um2 in all); each slice's",
    "* 4 x 29 um share of its column's branch is in the slice's extracted netlist",
    f"XCGATE GATE VSS cparasitic c={gate_wire_area * GATE_WIRE_C * 1e12:.3f}p",
    "",
    "* GATE trunk",
]
previous = "GATE"
for column in range(1, COLUMNS + 1):
    lines.append(f"XRGT{column} {previous} GT{column} Rparasitic R={trunk:.4f} TC1={tc(TC1['Mx'])}")
    previous = f"GT{column}"

lines += ["", "* VDD and VSS buses, a node a row"]
previous_vdd, previous_vss = "VDD", "VSS"
for row in range(1, ROWS + 1):
    scale = 0.5 if row == 1 else 1.0
    vss_r, vss_t = scale * vss_row, vss_tc1
    if row == 1:
        vss_t = (vss_r * vss_tc1 + vss_cross * TC1["TM1"]) / (vss_r + vss_cross)
        vss_r += vss_cross
    lines.append(f"XRVDD{row} {previous_vdd} VDDR{row} Rparasitic R={scale * vdd_row:.5f} TC1={tc(vdd_tc1)}")
    lines.append(f"XRVSS{row} VSSR{row} {previous_vss} Rparasitic R={vss_r:.5f} TC1={tc(vss_t)}")
    previous_vdd, previous_vss = f"VDDR{row}", f"VSSR{row}"

for column in range(1, COLUMNS + 1):
    lines += ["", f"* column {column}"]
    previous = f"GT{column}"
    for row in range(1, ROWS + 1):
        scale = 0.5 if row == 1 else 1.0
        lines.append(f"XRGB{column}{row} {previous} GB{column}{row} Rparasitic "
                     f"R={scale * branch:.4f} TC1={tc(TC1['Mx'])}")
        previous = f"GB{column}{row}"
    for row in range(1, ROWS + 1):
        name = f"{column}{row}"
        lines.append(f"XRD{name} VDDR{row} D{name} Rparasitic R={drain.ohms:.4f} TC1={tc(drain.tc1)}")
        lines.append(f"XRS{name} S{name} VSSR{row} Rparasitic R={source.ohms:.4f} TC1={tc(source.tc1)}")
        lines.append(f"XRG{name} GB{name} G{name} Rparasitic R={gate.ohms:.3f} TC1={tc(gate.tc1)}")
        lines.append(f"X{name} D{name} G{name} S{name} clamp_slice")

lines += ["", ".ends jalon_array"]


def bus_rects():
    """The array's bus rectangles in um, origin at the lower-left of the lower-left slice tile."""
    rects = []
    top = ROWS * ROW_PITCH
    vdd_header = (-FINGER_END_GAP - HEADER, -FINGER_END_GAP)
    vss_header = (vdd_header[0] - TM2_GAP - HEADER, vdd_header[0] - TM2_GAP)
    for column in range(COLUMNS):
        x0 = column * COLUMN_PITCH
        vdd = (x0 + SLICE.VDD_FINGER[0], x0 + SLICE.VDD_FINGER[1])
        vss = (x0 + SLICE.VSS_FINGER[0], x0 + SLICE.VSS_FINGER[1])
        rects += [("TopMetal2", vdd[0], vdd_header[1], vdd[1], top), ("TopMetal1", vdd[0], 0, vdd[1], top),
                  ("TopMetal2", vss[0], 0, vss[1], top),
                  ("TopMetal1", vss[0], vdd_header[1], vss[1], top),
                  ("Metal3", x0 + SLICE.CHANNEL[0], vdd_header[0], x0 + SLICE.CHANNEL[1], top),
                  ("Metal4", x0 + SLICE.CHANNEL[0], vdd_header[0], x0 + SLICE.CHANNEL[1], top)]
    first, last = SLICE.VDD_FINGER[0], (COLUMNS - 1) * COLUMN_PITCH + SLICE.VDD_FINGER[1]
    rects.append(("TopMetal2", first, vdd_header[0], last, vdd_header[1]))
    first, last = SLICE.VSS_FINGER[0], (COLUMNS - 1) * COLUMN_PITCH + SLICE.VSS_FINGER[1]
    rects.append(("TopMetal2", first, vss_header[0], last, vss_header[1]))
    rects.append(("TopMetal1", SLICE.VDD_FINGER[0], vss_header[0], SLICE.VDD_FINGER[0] + PLATE_WIDTH, vdd_header[1]))
    # GATE trunk under the VDD header, to the last column's branch
    trunk_y = (vdd_header[0], vdd_header[0] + TRUNK_WIDTH)
    trunk_x = (0.0, (COLUMNS - 1) * COLUMN_PITCH + SLICE.CHANNEL[1])
    rects += [("Metal3", trunk_x[0], trunk_y[0], trunk_x[1], trunk_y[1]),
              ("Metal4", trunk_x[0], trunk_y[0], trunk_x[1], trunk_y[1])]
    return rects


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bus-gds", help="write the array's bus rectangles to this GDS and stop")
    args = parser.parse_args(argv)
    if args.bus_gds:
        sys.path.insert(0, str(ROOT / "scripts"))
        import gdsio
        pathlib.Path(args.bus_gds).parent.mkdir(parents=True, exist_ok=True)
        gdsio.write_rects(args.bus_gds, bus_rects(), cell="jalon_array_bus")
        print(f"bus rectangles: {args.bus_gds}", file=sys.stderr)
        return 0
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
