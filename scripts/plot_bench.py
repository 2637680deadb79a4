"""Main curves of the hbm and stability benches at one corner, from the schematic."""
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


def plot_hbm(corner, out):
    time, (rail, gate, short) = run_bench("hbm", corner, ["v(vdd)", "v(xdut.gate)", "i(vsh)"])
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
        current.plot(time_ns[window], short[window], color="tab:red", linewidth=0.8)
        current.set_ylabel("network into a short (A)", color="tab:red")
    first.set_title("first 5 ns")
    whole.set_title("whole run")
    first.legend(loc="lower right", fontsize=7)
    figure.suptitle(f"2 kV HBM, schematic, corner {corner} (make plots)", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / out, dpi=90)


def plot_stability(corner, out):
    time, (rail, gate, current) = run_bench("stability", corner,
                                            ["v(vdd)", "v(xdut.gate)", "i(vsense)"])
    time_ns = time * 1e9

    figure, (whole, tail) = plt.subplots(1, 2, figsize=(9, 3.4))
    for axis, start, stop in ((whole, 0.0, 2400.0), (tail, 2300.0, 2400.0)):
        window = (time_ns >= start) & (time_ns <= stop)
        axis.plot(time_ns[window], rail[window], label="rail (VDD)")
        axis.plot(time_ns[window], gate[window], label="GATE")
        axis.set_xlabel("time (ns)")
        axis.set_ylabel("V")
        clamp = axis.twinx()
        clamp.plot(time_ns[window], current[window], color="tab:red", linewidth=0.8)
        clamp.set_ylabel("clamp current (A)", color="tab:red")
    whole.set_title("staircase, 1 A down to 20 mA")
    tail.set_title("last 100 ns, 20 mA step")
    whole.legend(loc="upper right", fontsize=7)
    figure.suptitle(f"falling current staircase, schematic, corner {corner} (make plots)", fontsize=9)
    figure.tight_layout()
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
