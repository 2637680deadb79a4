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


def route_resistance(text, start, end):
    """Series resistance along the GATE tree from start to end, from the netlist's resistors."""
    edges = {}
    for a, b, r in re.findall(r"^XR\S+ (\S+) (\S+) Rparasitic R=([0-9.]+)", text, flags=re.M):
        edges.setdefault(a, []).append((b, float(r)))
        edges.setdefault(b, []).append((a, float(r)))
    stack, seen = [(start, 0.0)], {start}
    while stack:
        node, total = stack.pop()
        if node == end:
            return total
        for nxt, r in edges.get(node, []):
            if nxt not in seen and nxt not in ("VDD", "VSS"):
                seen.add(nxt)
                stack.append((nxt, total + r))
    raise AssertionError(f"no resistor path from {start} to {end}")


def test_gate_route_within_budget():
    """Second review, case 2: INV3's output to the farthest slice's tap stays within 2 Ohm at 27 C."""
    text = (ROOT / "cells/jalon_clamp.sp").read_text()
    match = re.search(r"GATE route, INV3 to the farthest tap: ([0-9.]+) Ohm \(budget ([0-9.]+) Ohm\)", text)
    assert match, "GATE route line missing from the generated netlist"
    stated, budget = float(match.group(1)), float(match.group(2))
    assert budget == 2.0
    trunk_and_branch = route_resistance(text, "GATE", "GB44")
    assert abs(trunk_and_branch - stated) < 0.01
    assert stated <= budget
