import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def generated():
    result = subprocess.run([sys.executable, "scripts/gen_array.py"], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    return result.stdout


def test_committed_array_netlist_is_the_generated_one():
    committed = (ROOT / "cells/jalon_clamp.sp").read_text()
    assert committed.rstrip("\n") == generated().rstrip("\n")


def test_array_wiring_within_budget_at_125c():
    match = re.search(r"= ([0-9.]+) mOhm at 27 C, ([0-9.]+) mOhm at 125 C", generated())
    assert match, "wiring summary line missing from the generated netlist"
    nominal, hot = float(match.group(1)), float(match.group(2))
    assert hot > nominal > 0
    assert hot <= 150.0


def test_slices_are_repeated_instances():
    text = (ROOT / "cells/jalon_clamp.sp").read_text()
    slices = re.findall(r"^X\d+ \S+ \S+ \S+ clamp_slice$", text, flags=re.M)
    assert 6000 <= 450 * len(slices) <= 8000
    assert not re.search(r"clamp_slice.*\bm\s*=", text)
