#!/usr/bin/env python3
"""Types cells/jalon_clamp.sp: the trigger, the clamp slices and their wiring resistance."""

# Sheet and via resistance and TC1 are the process specification's (sections 2.13 and 2.14).
# It gives no TC1 for contacts and vias, so they take the TC1 of the metal above them.
# Gate poly takes the TC1 of the kit's salicided poly resistor (rsil).

SHEET = {"M1": 0.110, "Mx": 0.088, "TM1": 0.018, "TM2": 0.011, "poly": 7.0}
TC1 = {"M1": 3400e-6, "Mx": 3500e-6, "TM1": 3700e-6, "TM2": 3800e-6, "poly": 3100e-6}
CONTACT_SD = 17.0
CONTACT_POLY = 15.0
VIA = 9.0
TOPVIA1 = 2.2
TOPVIA2 = 1.1
HOT = 125.0
NOMINAL = 27.0

# floor plan: 4 columns by 4 rows of slices, pins along the lower edge
COLUMNS = 4
ROWS = 4
COLUMN_PITCH = 22.0
ROW_PITCH = 29.0
FINGERS = 18
FINGER_WIDTH = 25.0
GATE_LENGTH = 0.5
SLICE_SPAN = 16.5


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


def slice_terminal(name, stripes, crossings, top_islands):
    """Drain or source of one slice, from its diffusion stripes up to the top metal."""
    path = Path()
    path.add(f"contacts, {stripes} {name} stripes x 70", CONTACT_SD / (stripes * 70), TC1["M1"])
    # M1 stripe 0.6 um wide between straps 5 um apart, fed from both ends
    segment = 5.0 / 0.6 * SHEET["M1"] / 12
    path.add("Metal1 stripes, 5 um segments fed from both ends", segment / 5 / stripes, TC1["M1"])
    path.add(f"Via1, 5 a crossing x {crossings} crossings", VIA / (5 * crossings), TC1["Mx"])
    path.add("Via2 to Via4, 200 a strap x 5 straps, 3 levels", 3 * VIA / 1000, TC1["Mx"])
    # four stacked 2 um straps carry the current about 6 um sideways to the TopMetal1 islands
    strap = 6.0 / 2.0 * SHEET["Mx"] / 4 / 2
    path.add("Metal2 to Metal5 straps, sideways", strap / 5, TC1["Mx"])
    path.add("TopVia1, 8 a strap x 5 straps", TOPVIA1 / 40, TC1["TM1"])
    if top_islands:
        path.add(f"TopVia2, 12 an island x {top_islands} islands", TOPVIA2 / (12 * top_islands), TC1["TM2"])
    return path


def slice_drain():
    return slice_terminal("drain", FINGERS // 2, 45, top_islands=2)


def slice_source():
    # sources stop on the TopMetal1 stripes of the VSS bus
    return slice_terminal("source", FINGERS // 2 + 1, 50, top_islands=0)


def slice_gate():
    path = Path()
    path.add("Via2 at the branch, 18 a strap x 2 straps", VIA / 36, TC1["Mx"])
    # Metal2 strap along each end of the fingers, 1 um wide, fed from one end
    strap = SLICE_SPAN / 1.0 * SHEET["Mx"] / 3
    path.add("Metal2 gate straps, two, fed from one end", strap / 2, TC1["Mx"])
    path.add("Via1 at the poly heads, 4 a finger", VIA / 4 / FINGERS, TC1["Mx"])
    path.add("poly contacts, 4 a finger", CONTACT_POLY / 4 / FINGERS, TC1["M1"])
    finger = FINGER_WIDTH / GATE_LENGTH * SHEET["poly"] / 12
    path.add("gate poly, 50 squares a finger contacted at both ends", finger / FINGERS, TC1["poly"])
    return path


def hot(ohms, tc1):
    return ohms * (1 + tc1 * (HOT - NOMINAL))


# buses: TopMetal2 fingers for both rails, TopMetal1 stripes beside them on VSS
vdd_row = ROW_PITCH / (COLUMNS * 9.0) * SHEET["TM2"]
vss_tm2 = ROW_PITCH / (COLUMNS * 9.0) * SHEET["TM2"]
vss_tm1 = ROW_PITCH / (COLUMNS * 2 * 2.5) * SHEET["TM1"]
vss_row = parallel(vss_tm2, vss_tm1)
vss_tc1 = (vss_row / vss_tm2) * TC1["TM2"] + (vss_row / vss_tm1) * TC1["TM1"]

# GATE: Metal3 and Metal4 stacked, a 10 um trunk along the lower edge and a 4 um branch a column
stacked = SHEET["Mx"] / 2
trunk = COLUMN_PITCH / 10.0 * stacked
branch = ROW_PITCH / 4.0 * stacked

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
far_vss = row_share(ROWS) * vss_row + source.ohms / slices
far = far_vdd + far_vss
far_hot = (row_share(ROWS) * (hot(vdd_row, TC1["TM2"]) + hot(vss_row, vss_tc1))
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
    f"* Floor plan: {COLUMNS} columns by {ROWS} rows of slices at {COLUMN_PITCH:.0f} x {ROW_PITCH:.0f} um, "
    "pins along the lower edge.",
    "* Each slice is 18 fingers of 25 um. Metal2 to Metal5 straps cross the fingers, 5 for drain",
    "* and 5 for source, each 2 um wide. Drains rise through two TopMetal1 islands to a 9 um",
    "* TopMetal2 finger a column, sources to two TopMetal1 stripes and a 9 um TopMetal2 finger.",
    "*",
    f"* slice drain to TopMetal2, {drain.ohms * 1e3:.1f} mOhm, TC1 {drain.tc1 * 1e6:.0f} ppm/K",
    breakdown(drain),
    f"* slice source to TopMetal1 and TopMetal2, {source.ohms * 1e3:.1f} mOhm, "
    f"TC1 {source.tc1 * 1e6:.0f} ppm/K",
    breakdown(source),
    f"* VDD bus a row: 29 um of 4 x 9 um TopMetal2, {vdd_row * 1e3:.2f} mOhm",
    f"* VSS bus a row: the same TopMetal2 beside 4 x 2 x 2.5 um TopMetal1, {vss_row * 1e3:.2f} mOhm",
    "*",
    "* Array wiring at equal slice currents, drop to the farthest slice over the total current:",
    f"*   VDD {far_vdd * 1e3:.1f} + VSS {far_vss * 1e3:.1f} = {far * 1e3:.1f} mOhm at 27 C, "
    f"{far_hot * 1e3:.1f} mOhm at 125 C (budget 150 mOhm at 125 C)",
    "*",
    f"* GATE: Metal3 and Metal4 stacked, 10 um trunk ({trunk * 1e3:.0f} mOhm a column) and a 4 um "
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
    "* GATE wire load: trunk and branches, about 2700 um2 of Metal3 at 68 aF/um2 plus fringe",
    "XCGATE GATE VSS cparasitic c=0.22p",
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
    lines.append(f"XRVDD{row} {previous_vdd} VDDR{row} Rparasitic R={scale * vdd_row:.5f} TC1={tc(TC1['TM2'])}")
    lines.append(f"XRVSS{row} VSSR{row} {previous_vss} Rparasitic R={scale * vss_row:.5f} TC1={tc(vss_tc1)}")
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
print("\n".join(lines))
