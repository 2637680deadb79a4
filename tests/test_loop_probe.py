import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_double_injection_gives_the_loaded_loop_gain(tmp_path):
    deck = ROOT / "tests/cases/loop_probe.sp"
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M))
    assert {"gain_db", "err_db", "err_deg"} <= figures.keys(), result.stdout + result.stderr

    # 34 dB: the divider of Rout and Rin halves the stage's 100, so the loading is seen
    assert abs(float(figures["gain_db"]) - 33.98) < 0.01
    assert float(figures["err_db"]) < 1e-3
    assert float(figures["err_deg"]) < 1e-3
