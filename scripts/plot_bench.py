"""Main curves of the hbm and stability benches at one corner, on the netlists that signoff sim uses."""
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


def run_bench(bench, corner, probes):
    # a missed row makes `signoff sim` exit 1, so its deck is checked instead of its status
    sim_dir = ROOT / f"build/signoff/jalon_clamp.sim.{bench}"
    run_dir = sim_dir / "spec" / bench / corner
    (run_dir / "run.sp").unlink(missing_ok=True)
    subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner], cwd=ROOT)
    if not (run_dir / "run.sp").is_file():
        sys.exit(f"signoff sim left no {bench} deck at {corner}")
    deck = (run_dir / "run.sp").read_text()
    if ".endc" not in deck:
        sys.exit(f"{bench} deck has no control block")

    # same deck, with the waveforms written out
    (run_dir / "plot.sp").write_text(deck.replace(".endc", f"wrdata wave.txt {' '.join(probes)}\n.endc", 1))
    (run_dir / ".spiceinit").write_text((sim_dir / "spice/.spiceinit").read_text())
    (run_dir / "wave.txt").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=run_dir, capture_output=True, text=True)
    if result.returncode != 0 or not (run_dir / "wave.txt").exists():
        sys.exit(f"ngspice failed on the {bench} plot deck:\n" + result.stdout[-2000:])
    data = np.loadtxt(run_dir / "wave.txt")
    if data.ndim != 2 or data.shape[1] != 2 * len(probes):
        sys.exit(f"{bench} waveform file is short or garbled")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(len(probes))]


def draw(bench, corner, probes, windows, right_label, title, limit=None):
    """Rail and GATE on the left axis and one current on the right, in two windows of the run."""
    time, (rail, gate, current) = run_bench(bench, corner, probes)
    time_ns = time * 1e9

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    for axis, (start, stop, name) in zip(axes, windows):
        window = (time_ns >= start) & (time_ns <= stop)
        axis.plot(time_ns[window], rail[window], label="rail (VDD)")
        axis.plot(time_ns[window], gate[window], label="GATE")
        if limit is not None:
            axis.axhline(limit, color="grey", linestyle=":", linewidth=1)
        axis.set_xlabel("time (ns)")
        axis.set_ylabel("V")
        axis.set_title(name)
        right = axis.twinx()
        right.plot(time_ns[window], current[window], color="tab:red", linewidth=0.8)
        right.set_ylabel(right_label, color="tab:red")
    axes[0].legend(loc="lower right", fontsize=7)
    figure.suptitle(f"{title}, extracted leaves, corner {corner} (make plots)", fontsize=9)
    figure.tight_layout()
    return figure


def plot_hbm(corner, out):
    figure = draw("hbm", corner, ["v(vdd)", "v(xdut.gate)", "i(vsh)"],
                  [(0.0, 5.0, "first 5 ns"), (0.0, 1500.0, "whole run")],
                  "network into a short (A)", "2 kV HBM", limit=3.3)
    figure.savefig(ROOT / out, dpi=90)


def plot_stability(corner, out):
    figure = draw("stability", corner, ["v(vdd)", "v(xdut.gate)", "i(vsense)"],
                  [(0.0, 2400.0, "staircase, 1 A down to 20 mA"), (400.0, 1200.0, "0.5 A and 0.2 A steps")],
                  "clamp current (A)", "falling current staircase")
    figure.savefig(ROOT / out, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["hbm", "stability"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out")
    args = parser.parse_args()

    out = args.out or f"doc/img/{args.bench}_{args.corner}.png"
    if args.bench == "hbm":
        plot_hbm(args.corner, out)
    else:
        plot_stability(args.corner, out)


if __name__ == "__main__":
    main()
