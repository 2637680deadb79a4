"""TLP I-V of the clamp at each corner, from the waveforms that the tlp bench left in its run folders."""
import argparse
import pathlib
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jalon import tlp  # noqa: E402

HBM_PEAK_A = 2000 / 1500


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", type=pathlib.Path, help="run folders, spec/tlp/CORNER")
    parser.add_argument("--out", default="doc/img/tlp_iv.png")
    args = parser.parse_args()

    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()

    figure, axis = plt.subplots(figsize=(6, 4))
    for run in args.runs:
        corner = run.name
        try:
            points = tlp.extract(tlp.read_waveform(run / "tlp_wave.txt"))
            r_ohm, v0_v = tlp.slope_resistance(points)
        except tlp.TlpError as error:
            sys.exit(f"{run}: {error}")

        current = np.array([point.current_a for point in points])
        voltage = np.array([point.voltage_v for point in points])
        settled = np.array([point.settled for point in points])
        line = axis.plot(current[settled], voltage[settled], "o-", label=f"{corner}, r = {r_ohm:.3f} Ohm")[0]
        axis.plot(current[~settled], voltage[~settled], "o", markerfacecolor="none", color=line.get_color())

        # fitted line from 0.5 A to the HBM peak
        span = np.array([0.5, HBM_PEAK_A])
        axis.plot(span, v0_v + r_ohm * span, ":", color=line.get_color(), linewidth=1)

    axis.plot([HBM_PEAK_A], [3.3], "kx")
    axis.annotate("3.3 V at the 2 kV HBM peak", (HBM_PEAK_A, 3.3), textcoords="offset points",
                  xytext=(6, -4), fontsize=7)
    axis.plot([], [], "o", markerfacecolor="none", color="grey", label="not quasi-static")
    axis.set_xlabel("current, mean over 70 to 90 % of the top (A)")
    axis.set_ylabel("rail at the clamp (V)")
    axis.set_xlim(0, 2.1)
    axis.set_ylim(0, 3.5)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="lower right", fontsize=7)
    axis.set_title(f"TLP I-V, 100 ns pulses through 50 Ohm, extracted leaves\n"
                   f"make tlp_plot on commit {commit}", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / args.out, dpi=90)


if __name__ == "__main__":
    main()
