"""scripts/layout_rules.py on small layouts written from tests/cases/*.txt, and on the array's bus.

Each case in tests/cases/*.txt is a section "== name", "expect RULE VALUE" lines (or "expect clean";
VALUE "none" for an N+ area with no substrate tie at all), and rectangles "LAYER x1 y1 x2 y2" in um.
The test writes each case to a GDS in a temporary folder (scripts/gdsio.py), runs the rule script
once over all of them with a Python that has the klayout module, and compares what it printed.
"""
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import gdsio  # noqa: E402

TOLERANCE = 0.0015   # um: the measured value against the case's, well under any rounding slip


def klayout_python():
    for candidate in (os.environ.get("KLAYOUT_PYTHON"), os.environ.get("PYTHON_EXE"), "/opt/eda/bin/python3"):
        if candidate and shutil.which(candidate):
            probe = subprocess.run([candidate, "-c", "import klayout.db"], capture_output=True)
            if probe.returncode == 0:
                return candidate
    pytest.fail("no Python with the klayout module: set KLAYOUT_PYTHON or PYTHON_EXE")


def read_cases():
    cases = {}
    for path in sorted(CASES.glob("*.txt")):
        name = None
        for raw in path.read_text().splitlines():
            line = raw.split("#", 1)[0].strip()
            if not line:
                continue
            if line.startswith("=="):
                name = line[2:].strip()
                assert name not in cases, f"case {name} twice"
                cases[name] = {"expect": [], "rects": [], "file": path.name}
            elif line.startswith("expect"):
                words = line.split()
                if words[1] != "clean":
                    cases[name]["expect"].append((words[1], words[2]))
            else:
                layer, *numbers = line.split()
                cases[name]["rects"].append((layer, *map(float, numbers)))
    return cases


CASE_TABLE = read_cases()
LINE = re.compile(r"^(?P<path>\S+\.gds): (?P<rule>\S+) at \((?P<x>[-0-9.]+), (?P<y>[-0-9.]+)\): "
                  r"(?:measured (?P<value>[0-9.]+) um|(?P<none>no substrate tie in the cell)), limit")


def run_rules(*paths):
    return subprocess.run([klayout_python(), str(ROOT / "scripts" / "layout_rules.py"), *map(str, paths)],
                          capture_output=True, text=True, cwd=ROOT)


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules")
    paths = {}
    for name, case in CASE_TABLE.items():
        paths[name] = folder / f"{name}.gds"
        gdsio.write_rects(paths[name], case["rects"], cell=name)
    result = run_rules(*paths.values())
    found = {name: [] for name in CASE_TABLE}
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        if match:
            name = pathlib.Path(match["path"]).stem
            found[name].append((match["rule"], "none" if match["none"] else float(match["value"])))
    assert result.returncode == 1, result.stdout + result.stderr
    return found, result.stdout


def test_cases_cover_every_rule():
    rules = {rule for case in CASE_TABLE.values() for rule, _ in case["expect"]}
    assert {"LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M4.e", "M5.e", "M5.f", "TM2.bR"} <= rules
    clean = [name for name, case in CASE_TABLE.items() if not case["expect"]]
    assert "passing_layout" in clean and len(clean) >= 10


@pytest.mark.parametrize("name", sorted(CASE_TABLE))
def test_case(results, name):
    found, stdout = results
    expected = CASE_TABLE[name]["expect"]
    got = found[name]
    assert sorted(rule for rule, _ in got) == sorted(rule for rule, _ in expected), \
        f"{name}: expected {expected}, the script printed {got}\n{stdout}"
    for rule, value in expected:
        values = [v for r, v in got if r == rule]
        if value == "none":
            assert values == ["none"] * len(values)
        else:
            assert all(v != "none" and abs(v - float(value)) <= TOLERANCE for v in values), \
                f"{name}: {rule} measured {values}, expected {value}"


def test_passing_layout_exits_zero(tmp_path):
    path = tmp_path / "passing.gds"
    gdsio.write_rects(path, CASE_TABLE["passing_layout"]["rects"])
    result = run_rules(path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "clean" in result.stdout


def test_one_violation_exits_nonzero(tmp_path):
    path = tmp_path / "one.gds"
    gdsio.write_rects(path, CASE_TABLE["m1e_space_021"]["rects"])
    result = run_rules(path)
    assert result.returncode == 1
    assert "M1.e at (0.605, 5.000): measured 0.210 um, limit 0.22 um" in result.stdout


def test_missing_gds_fails(tmp_path):
    result = run_rules(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such GDS file" in result.stdout


def test_garbled_gds_fails():
    result = run_rules(CASES / "garbled.gds")
    assert result.returncode == 2
    assert "unreadable GDS" in result.stdout


def test_empty_gds_fails(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    no_shapes = tmp_path / "no_shapes.gds"
    gdsio.write_rects(no_shapes, [])
    for path in (empty, no_shapes):
        result = run_rules(path)
        assert result.returncode == 2, result.stdout


def test_a_bad_file_among_good_ones_still_fails(tmp_path):
    good = tmp_path / "good.gds"
    gdsio.write_rects(good, CASE_TABLE["passing_layout"]["rects"])
    result = run_rules(good, tmp_path / "absent.gds")
    assert result.returncode == 2


def test_array_bus_has_no_violation(tmp_path):
    """Review finding D10: the bus that scripts/gen_array.py plans passes TM2.bR and the metal rules."""
    bus = tmp_path / "array_bus.gds"
    subprocess.run([sys.executable, "scripts/gen_array.py", "--bus-gds", str(bus)], cwd=ROOT, check=True)
    result = run_rules(bus)
    assert result.returncode == 0, result.stdout
    assert "clean" in result.stdout


def test_revision_one_bus_is_caught(tmp_path):
    """The same check on revision 1's 9 um fingers with 2 um gaps over the 116 um column finds TM2.bR."""
    rects = [("TopMetal2", x, 0, x + 9, 116) for x in (0, 11, 22, 33)]
    path = tmp_path / "revision1.gds"
    gdsio.write_rects(path, rects)
    result = run_rules(path)
    assert result.returncode == 1
    assert result.stdout.count("TM2.bR") == 3
