"""Rail, GATE and short-circuit current of the HBM bench at one corner, from the schematic."""
import argparse
import pathlib
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/jalon_clamp.toml"


def run_bench(corner):
    subprocess.run(["signoff", "sim", CONFIG, "hbm", "--corner", corner], cwd=ROOT, check=True)
    run_dir = ROOT / "build/signoff/jalon_clamp.sim.hbm/spec/hbm" / corner
    deck = (run_dir / "run.sp").read_text()
    if ".endc" not in deck:
        sys.exit("hbm deck has no control block")

    # same deck, with the waveforms written out
    probes = "wrdata wave.txt v(vdd) v(xdut.gate) i(vsh)"
    (run_dir / "plot.sp").write_text(deck.replace(".endc", probes + "\n.endc", 1))
    spiceinit = ROOT / "build/signoff/jalon_clamp.sim.hbm/spice/.spiceinit"
    (run_dir / ".spiceinit").write_text(spiceinit.read_text())
    result = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=run_dir, capture_output=True, text=True)
    if result.returncode != 0 or not (run_dir / "wave.txt").exists():
        sys.exit("ngspice failed on the hbm plot deck:\n" + result.stdout[-2000:])
    data = np.loadtxt(run_dir / "wave.txt")
    if data.ndim != 2 or data.shape[1] < 6:
        sys.exit("hbm waveform file is short or garbled")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc/img/hbm_tt.png")
    args = parser.parse_args()

    time, rail, gate, short = run_bench(args.corner)
    time_ns = time * 1e9

    figure, (first, whole) = plt.subplots(1, 2, figsize=(9, 3.4))
    for axis, stop in ((first, 5.0), (whole, 1500.0)):
        window = time_ns <= stop
        axis.plot(time_ns[window], rail[window], label="rail (VDD)")
        axis.plot(time_ns[window], gate[window], label="GATE")
        axis.axhline(3.3, color="grey", linestyle=":", linewidth=1)
        axis.set_xlabel("time (ns)")
        axis.set_ylabel("V")
        current = axis.twinx()
        current.plot(time_ns[window], short[window], color="tab:red", linewidth=0.8, label="network into a short")
        current.set_ylabel("A")
    first.set_title("first 5 ns")
    whole.set_title("whole run")
    first.legend(loc="lower right", fontsize=7)
    figure.suptitle(f"2 kV HBM, schematic, corner {args.corner} (make plots)", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / args.out, dpi=90)


if __name__ == "__main__":
    main()
