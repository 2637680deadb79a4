"""Model bench: the clamp's block runs at one corner, the model fitted to them, and 2 kV HBM on both."""
import math
import os
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jalon import blockruns, fit  # noqa: E402
from jalon.blockruns import BlockRunError, RAMP_TOP_V  # noqa: E402
from jalon.clamp import ClampModel, simulate  # noqa: E402
from jalon.rail import HbmNetwork  # noqa: E402

RAMP_FIRED_S = 20e-9
RAMP_HELD_S = 10e-6
BISECTIONS = 9
HBM_LEVEL_V = 2000.0
HBM_STOP_S = 1.5e-6


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockRunError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names} | {"SIGNOFF_SEED": os.environ.get("SIGNOFF_SEED", "")}


def threshold_search(runner):
    """Ramp rate to 1.32 V that fires the trigger, by bisection in log time over 20 ns to 10 us.

    The rate is then interpolated inside the last bracket, in log current against log ramp time at
    the fired criterion, so that a small shift (a mismatch seed) moves the figure by less than a step.
    """
    count = 0
    peaks = {}

    def fires(ramp_s):
        nonlocal count
        count += 1
        figures = runner.run(f"ramp_{count}", blockruns.ramp_deck(ramp_s), ["iclamp_peak_ma", "gate_peak_v"])
        peaks[ramp_s] = figures["iclamp_peak_ma"]
        return figures["iclamp_peak_ma"] > blockruns.FIRED_MA

    fired_s, held_s = RAMP_FIRED_S, RAMP_HELD_S
    fired_seen = held_seen = False
    for _ in range(BISECTIONS):
        middle = math.sqrt(fired_s * held_s)
        if fires(middle):
            fired_s, fired_seen = middle, True
        else:
            held_s, held_seen = middle, True

    # an end of the range that no probe reached is run itself
    if not fired_seen and not fires(fired_s):
        raise BlockRunError(f"the {fired_s * 1e9:g} ns ramp does not fire the trigger")
    if not held_seen and fires(held_s):
        raise BlockRunError(f"the {held_s * 1e6:g} us ramp fires the trigger")

    # the held ramp can draw no current at all, so its log is floored
    fired_log = math.log(peaks[fired_s])
    held_log = math.log(max(peaks[held_s], 1e-6))
    share = (fired_log - math.log(blockruns.FIRED_MA)) / (fired_log - held_log)
    ramp_s = math.exp(math.log(fired_s) + share * (math.log(held_s) - math.log(fired_s)))
    return RAMP_TOP_V / ramp_s, fired_s, held_s


def main():
    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    vdd_v = float(env["SIGNOFF_VDD"])
    sample = bool(env["SIGNOFF_SEED"])
    includes = [env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], ROOT / "cells/trigger.sp",
                ROOT / "cells/jalon_clamp.sp"]
    runner = blockruns.Runner(folder, includes)
    figures = {}

    # rail capacitance, gate coupling and timer
    small = runner.run("ac", blockruns.ac_deck(), ["c_clamp_pf", "gate_coupling"])
    small |= runner.run("timer", blockruns.timer_deck(), ["timer_ns"])

    # array surface
    gate_v = blockruns.grid(*blockruns.SURFACE_GATE)
    drain_v = blockruns.grid(*blockruns.SURFACE_DRAIN)
    runner.run("surface", blockruns.surface_deck(), ["surface_points"])
    surface = fit.surface_from(blockruns.read_columns(folder / "surface.txt", 2), gate_v, drain_v)

    # TLP
    runner.run("tlp", blockruns.tlp_deck(), ["tlp_reached"])
    pulses = len(blockruns.TLP_CURRENTS_A)
    wave, rail_points, gate_points = fit.tlp_points(folder / "tlp_wave.txt", folder / "tlp_gate.txt", pulses)
    try:
        r_on_ohm, v0_v = fit.tlp.slope_resistance(rail_points)
    except fit.tlp.TlpError as error:
        raise BlockRunError(f"TLP: {error}") from None
    for number, point in enumerate(rail_points, start=1):
        figures[f"tlp_i_{number}"] = point.current_a
        figures[f"tlp_v_{number}"] = point.voltage_v
    figures["tlp_unsettled"] = sum(not point.settled for point in rail_points)
    figures["r_on_ohm"] = r_on_ohm
    figures["v0_v"] = v0_v
    figures["knee_v"] = fit.knee_v(surface)
    figures["tlp_surface_err_pct"] = fit.surface_error_pct(surface, rail_points, gate_points)

    # hold sweep
    hold = runner.run("hold", blockruns.hold_deck(),
                      ["v_rel", "gate_fall_v_per_us", "i_2v", "i_1v8", "v_reg", "v_reg10"])
    if hold["v_reg10"] <= hold["v_reg"] or hold["gate_fall_v_per_us"] <= 0:
        raise BlockRunError(f"hold sweep: regulator or gate fall out of order ({hold})")
    figures["hold_i_2v_a"] = hold["i_2v"]
    figures["hold_i_1v8_a"] = hold["i_1v8"]

    # leakage
    leak = runner.run("leak", blockruns.leak_deck(vdd_v), ["leak_ua", "leak_drift_ua", "leak_gate_peak_v"])
    figures["leak_drift_ua"] = leak["leak_drift_ua"]

    # trigger threshold
    threshold_v_per_s, fired_s, held_s = threshold_search(runner)
    figures["ramp_fired_ns"] = fired_s * 1e9
    figures["ramp_held_ns"] = held_s * 1e9

    model = ClampModel(threshold_v_per_us=threshold_v_per_s * 1e-6, timer_ns=small["timer_ns"],
                       delay_ps=0.0, drive_ps=100.0, gate_coupling=small["gate_coupling"],
                       c_clamp_pf=small["c_clamp_pf"], v_rel_v=hold["v_rel"],
                       gate_fall_v_per_us=hold["gate_fall_v_per_us"], v_reg_v=hold["v_reg"],
                       reg_slope_mv=1e3 * (hold["v_reg10"] - hold["v_reg"]) / math.log(10),
                       leak_ua=leak["leak_ua"], vdd_v=vdd_v, surface=surface)

    # turn-on from the first TLP pulse, which starts on the unpowered rail
    rms_v = fit.fit_turn_on(model, wave, blockruns.tlp_levels()[0], blockruns.tlp_times()[0])
    figures["turn_on_rms_mv"] = rms_v * 1e3
    fit.save(model, folder)

    # 2 kV HBM on the model, and on the transistors at the typical corner's nominal run
    trace = simulate(model, HbmNetwork(HBM_LEVEL_V), HBM_STOP_S, fine_until_s=3e-9)
    figures["model_peak_v"] = trace.peak_v
    if not sample:
        hbm = runner.run("hbm", blockruns.hbm_deck(HBM_LEVEL_V, HBM_STOP_S), ["hbm_peak_v"])
        figures["transistor_peak_v"] = hbm["hbm_peak_v"]
        figures["peak_err_pct"] = 100 * abs(trace.peak_v - hbm["hbm_peak_v"]) / hbm["hbm_peak_v"]

    parameters = model.parameters()
    parameters["c_rail_pf"] = model.c_rail_f * 1e12
    parameters["fire_lag_v"] = model.fire_lag_v
    for name in ["threshold_v_per_us", "timer_ns", "fire_lag_v", "delay_ps", "drive_ps",
                 "gate_coupling", "c_clamp_pf", "c_rail_pf", "v_rel_v", "gate_fall_v_per_us", "v_reg_v",
                 "reg_slope_mv", "leak_ua"]:
        print(f"{name} = {parameters[name]:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlockRunError, RuntimeError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
