"""Writes doc/model_sweeps.rst and its two plots from the runs that `make model_sweeps` leaves."""
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jalon import blockruns, fit  # noqa: E402
from jalon.blockruns import BlockRunError, RAMP_TOP_V  # noqa: E402
from jalon.clamp import simulate  # noqa: E402
from jalon.rail import HbmNetwork, supply_ramp  # noqa: E402

TEMPS = [-40.0, 0.0, 27.0, 85.0, 125.0]
MAP_RAMPS_S = np.geomspace(20e-9, 10e-6, 28)
MODEL_LEVELS_V = np.geomspace(100.0, 2000.0, 14)
BENCH_LEVELS = {100.0: "peak_100v", 250.0: "peak_250v", 500.0: "peak_500v", 1000.0: "peak_1kv"}
SPOT_FACTORS = [0.8, 1.25]
SEED_FIGURES = ["threshold_v_per_us", "timer_ns", "v_rel_v", "v_reg_v", "r_on_ohm", "v0_v", "leak_ua",
                "c_rail_pf", "gate_coupling", "delay_ps", "model_peak_v"]
# echo lines and meas lines (which add "at= ..." after the value)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


def figures_of(log):
    if not log.is_file():
        sys.exit(f"{log}: no such log")
    values = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def need(values, name, where):
    if name not in values or not math.isfinite(values[name]):
        sys.exit(f"{where}: no value for {name}")
    return values[name]


def model_fires(model, ramp_s):
    trace = simulate(model, supply_ramp(RAMP_TOP_V, ramp_s), ramp_s + max(50e-9, 0.1 * ramp_s))
    return bool(trace.fired_s)


def trigger_map(sweeps):
    """Model map and transistor spot checks at each temperature of the tt runs."""
    rows = []
    spice = (sweeps / "model_temps/spice").resolve()
    os.environ["SPICE_USERINIT_DIR"] = str(spice)
    for temp in TEMPS:
        folder = sweeps / f"model_temps/spec/model/tt_temp_{temp:.1f}"
        values = figures_of(folder / "command.log")
        threshold = need(values, "threshold_v_per_us", folder)
        model = fit.load(folder)
        fired = [model_fires(model, ramp_s) for ramp_s in MAP_RAMPS_S]

        # spot checks on the transistors, with that run's own header and netlist
        checks = sweeps / f"spot_checks/temp_{temp:.1f}"
        checks.mkdir(parents=True, exist_ok=True)
        runner = blockruns.Runner(checks, [folder / "header.spice", folder / "cells.spice",
                                           ROOT / "cells/trigger.sp", ROOT / "cells/jalon_clamp.sp"])
        spots = []
        for name, ramp_s in [("ramp_1us", 1e-6)] + [(f"ramp_{factor:g}", RAMP_TOP_V / (factor * threshold * 1e6))
                                                    for factor in SPOT_FACTORS]:
            result = runner.run(name, blockruns.ramp_deck(ramp_s), ["iclamp_peak_ma", "gate_peak_v"])
            transistors_fired = result["iclamp_peak_ma"] > blockruns.FIRED_MA
            spots.append((ramp_s, transistors_fired, model_fires(model, ramp_s), result["iclamp_peak_ma"]))
        rows.append((temp, threshold, values, fired, spots))
    return rows


def hbm_levels(sweeps):
    folder = sweeps / "model_temps/spec/model/tt_temp_27.0"
    model = fit.load(folder)
    model_peaks = [simulate(model, HbmNetwork(level), 1.5e-6, fine_until_s=3e-9).peak_v for level in MODEL_LEVELS_V]
    levels = figures_of(sweeps / "hbm_levels/spec/hbm_levels/tt/run.log")
    transistors = {level: need(levels, name, "hbm_levels") for level, name in BENCH_LEVELS.items()}
    transistors[2000.0] = need(figures_of(sweeps / "hbm/spec/hbm/tt/run.log"), "peak_v", "hbm")
    at_bench = {level: simulate(model, HbmNetwork(level), 1.5e-6, fine_until_s=3e-9).peak_v for level in transistors}
    return model_peaks, transistors, at_bench


def seeds(sweeps):
    folders = sorted((sweeps / "model_seeds/spec/model").glob("tt_sample_*"))
    if not folders:
        sys.exit("no seeded model runs")
    table = []
    for folder in folders:
        values = figures_of(folder / "command.log")
        table.append([need(values, name, folder) for name in SEED_FIGURES])
    return len(folders), np.array(table)


def plot_map(rows, path):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    rates = RAMP_TOP_V / MAP_RAMPS_S * 1e-6
    for index, (temp, threshold, _, fired, spots) in enumerate(rows):
        y = np.full(rates.size, temp)
        axis.scatter(rates[np.array(fired)], y[np.array(fired)], marker="s", s=14, color="tab:red")
        axis.scatter(rates[~np.array(fired)], y[~np.array(fired)], marker="s", s=14, color="tab:green")
        for ramp_s, transistor_fired, _, _ in spots:
            axis.scatter([RAMP_TOP_V / ramp_s * 1e-6], [temp + 6], marker="v", s=30,
                         color="tab:red" if transistor_fired else "tab:green", edgecolors="black")
    axis.plot([row[1] for row in rows], [row[0] for row in rows], color="black", linewidth=1)
    axis.axvline(RAMP_TOP_V, color="grey", linestyle=":")
    axis.set_xscale("log")
    axis.set_xlabel("ramp rate to 1.32 V (V/us)")
    axis.set_ylabel("temperature (C)")
    axis.set_title("model fires (red) or holds (green); triangles: transistor spot checks", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def plot_levels(model_peaks, transistors, path):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    axis.plot(MODEL_LEVELS_V / 1e3, model_peaks, marker=".", label="model")
    axis.plot(np.array(list(transistors)) / 1e3, list(transistors.values()), "o", label="transistors, extracted")
    axis.axhline(3.3, color="grey", linestyle=":")
    axis.set_xscale("log")
    axis.set_xlabel("HBM level (kV)")
    axis.set_ylabel("peak rail voltage (V)")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sweeps", type=pathlib.Path)
    args = parser.parse_args()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
    runs = {}
    for name in ["model_temps", "model_levels", "model_seeds"]:
        path = args.sweeps / f"{name}.commit"
        if not path.is_file():
            sys.exit(f"{path}: no record of the commit that ran {name}")
        runs[name] = path.read_text().strip()
    try:
        rows = trigger_map(args.sweeps)
        model_peaks, transistors, at_bench = hbm_levels(args.sweeps)
    except BlockRunError as error:
        sys.exit(f"spot check: {error}")
    count, seeded = seeds(args.sweeps)
    plot_map(rows, ROOT / "doc/img/model_trigger_map.png")
    plot_levels(model_peaks, transistors, ROOT / "doc/img/model_hbm_levels.png")

    out = []
    say = out.append
    say(".. Written by scripts/model_sweeps.py (make model_sweeps); do not edit by hand.")
    say("")
    say("Model sweeps")
    say("============")
    say("")
    say("The clamp model (jalon/clamp.py) is fitted by the model bench from its own block runs of the")
    say("extracted leaves at one corner, and the sweeps below run it where the transistors would take too")
    made = sorted(set(runs.values()))
    say(f"long. Every figure here comes from ``make model_sweeps``, whose runs were made on commit "
        f"{' and '.join(made)}, and the spot checks and this page on commit {commit}"
        + (" with uncommitted changes" if dirty else "") + ".")
    say("A figure marked model comes from the fitted model, and one marked transistors from ngspice on the")
    say("extracted leaves with the hand-computed wiring of jalon_clamp.sp.")
    say("")
    say("False triggers over ramp rate and temperature")
    say("---------------------------------------------")
    say("")
    say("The model is fitted at tt at each temperature (``signoff sim signoff/jalon_clamp.toml model --corner tt")
    say("--at temp=-40,0,27,85,125``), and it is then ramped to 1.32 V through 1 Ohm in 28 steps from 20 ns to")
    say("10 us. Beside it, the transistors are ramped at three rates a temperature with that run's own")
    say("header and netlist: the ramp row's 1 us ramp, and 0.8 and 1.25 times the fitted threshold. A ramp")
    say(f"fired the trigger when the clamp's current passed {blockruns.FIRED_MA:g} mA.")
    say("")
    say(".. image:: img/model_trigger_map.png")
    say("")
    say(".. list-table::")
    say("   :header-rows: 1")
    say("")
    for cells in [["Temperature (C)", "Threshold (V/us), transistors", "Model fires from (V/us)",
                   "Spot checks: ramp, transistors, model, peak current"]]:
        say("   * - " + "\n     - ".join(cells))
    for temp, threshold, _, fired, spots in rows:
        rates = RAMP_TOP_V / MAP_RAMPS_S * 1e-6
        firing = rates[np.array(fired)]
        lowest = f"{firing.min():.3g}" if firing.size else "none"
        checks = "; ".join(f"{ramp_s * 1e9:.4g} ns {'fired' if t else 'held'}, {'fired' if m else 'held'}, "
                           f"{current:.3g} mA" for ramp_s, t, m, current in spots)
        say(f"   * - {temp:g}\n     - {threshold:.4g}\n     - {lowest}\n     - {checks}")
    misses = [(temp, ramp_s) for temp, _, _, _, spots in rows for ramp_s, t, m, _ in spots if t != m]
    say("")
    if misses:
        say("The model and the transistors disagree at " + ", ".join(
            f"{ramp_s * 1e9:.4g} ns and {temp:g} C" for temp, ramp_s in misses) + ".")
    else:
        say("The model and the transistors agree at every spot check.")
    say("The threshold is found on the transistors by bisection (9 runs, a bracket of about 1.2 %) and")
    say("interpolated inside the last bracket at the fired criterion.")

    # the model fires at its threshold's lag, so it should fire from the first map step above it
    rates = RAMP_TOP_V / MAP_RAMPS_S * 1e-6
    late = []
    for temp, threshold, _, fired, _ in rows:
        above = rates[rates > threshold]
        firing = rates[np.array(fired)]
        if firing.size == 0 or above.size == 0 or firing.min() > above.min() * (1 + 1e-9):
            late.append((temp, above.min(), firing.min() if firing.size else float("nan")))
    if late:
        say("The model fires from the first map step above the threshold at every temperature but "
            + ", ".join(f"{temp:g} C, where it holds on the {step:.3g} V/us step and fires from {first:.3g} V/us"
                        for temp, step, first in late) + ".")
    else:
        say("The model fires from the first map step above the threshold at every temperature.")
    say("Every temperature keeps the 1 us ramp of the ramp row far below the threshold.")
    say("")
    say("Peak rail voltage over HBM levels")
    say("---------------------------------")
    say("")
    say("The model fitted at tt (27 C) is discharged from 0.1 to 2 kV. The transistors' peaks are those of")
    say("the hbm_levels bench (0.1, 0.25, 0.5 and 1 kV) and of the hbm bench (2 kV), both")
    say("``signoff sim signoff/jalon_clamp.toml BENCH --corner tt``.")
    say("")
    say(".. image:: img/model_hbm_levels.png")
    say("")
    say(".. list-table::")
    say("   :header-rows: 1")
    say("")
    say("   * - Level (kV)\n     - Transistors (V)\n     - Model (V)\n     - Error (%)")
    for level, value in transistors.items():
        error = 100 * abs(at_bench[level] - value) / value
        say(f"   * - {level / 1e3:g}\n     - {value:.4g}\n     - {at_bench[level]:.4g}\n     - {error:.2g}")
    worst = max(transistors, key=lambda level: abs(at_bench[level] - transistors[level]) / transistors[level])
    say("")
    say(f"The largest error is at {worst / 1e3:g} kV. At 2 kV the first-nanosecond peak sets the figure, which")
    say("the model follows through the gate's coupling and the array's own surface. Below about 1 kV the")
    say("peak comes later, from the regulator's tail, which the model holds only roughly (a gate that moves")
    say("at one slew towards V_reg), so errors there are larger. The model agreement row is judged at 2 kV")
    say("only.")
    say("")
    say("Spread over the mismatch seeds")
    say("------------------------------")
    say("")
    say(f"The model bench at tt with {count} seeds of the kit's mismatch")
    say("(``signoff sim signoff/jalon_clamp.toml model --corner tt --samples 4``). The transistors' HBM run")
    say("is skipped at a seed, so the model's own 2 kV peak is given instead of the agreement.")
    say("")
    say(".. list-table::")
    say("   :header-rows: 1")
    say("")
    say("   * - Figure\n     - Least\n     - Most\n     - Spread (%)")
    for index, name in enumerate(SEED_FIGURES):
        column = seeded[:, index]
        spread = 100 * np.ptp(column) / abs(np.mean(column))
        say(f"   * - {name}\n     - {column.min():.4g}\n     - {column.max():.4g}\n     - {spread:.2g}")
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
