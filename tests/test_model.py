import math

import numpy as np
import pytest

from jalon import blockruns
from jalon.blockruns import BlockRunError
from jalon.clamp import ArraySurface, ClampModel, simulate, trigger_lag_v
from jalon.rail import HBM_C_F, HBM_L_H, HBM_R_OHM, HbmNetwork, PwlSource, into_short, rise_s, supply_ramp


def resistor_surface(r_ohm):
    gate = np.linspace(0.0, 4.0, 41)
    drain = np.linspace(0.1, 4.1, 41)
    return ArraySurface(gate, drain, np.tile(drain[:, None] / r_ohm, (1, gate.size)))


def square_law_surface(scale_a=2.0, threshold_v=0.5):
    gate = np.linspace(0.0, 4.0, 81)
    drain = np.linspace(0.1, 4.1, 41)
    current = scale_a * np.clip(gate - threshold_v, 0.0, None) ** 2
    return ArraySurface(gate, drain, np.tile(current[None, :], (drain.size, 1)))


def plain_model(surface, **changes):
    values = dict(threshold_v_per_us=40.0, timer_ns=40.0, delay_ps=500.0, drive_ps=100.0, gate_coupling=0.5,
                  c_clamp_pf=1.0, v_rel_v=1.7, gate_fall_v_per_us=1.0, v_reg_v=1.7, reg_slope_mv=3.0,
                  leak_ua=0.0, vdd_v=1.2, surface=surface, core_load_pf=0.0)
    values.update(changes)
    return ClampModel(**values)


def series_rlc_peak_a(level_v, r_ohm, l_h=HBM_L_H, c_f=HBM_C_F):
    """Peak current of a charged capacitor into series R and L, overdamped."""
    alpha = r_ohm / (2 * l_h)
    root = math.sqrt(alpha ** 2 - 1 / (l_h * c_f))
    s1, s2 = -alpha + root, -alpha - root
    peak_s = math.log(s2 / s1) / (s1 - s2)
    return level_v / (l_h * (s1 - s2)) * (math.exp(s1 * peak_s) - math.exp(s2 * peak_s))


def test_hbm_into_short():
    # the tool notes' known answer for the 2 kV network driven from a step
    times, current = into_short(HbmNetwork(2000.0), 200e-9)
    assert current.max() == pytest.approx(1.22, abs=0.01)
    assert rise_s(times, current) == pytest.approx(8.6e-9, abs=0.1e-9)
    assert current.max() == pytest.approx(series_rlc_peak_a(2000.0, HBM_R_OHM), rel=2e-3)


@pytest.mark.parametrize("r_ohm", [1.0, 2.0])
def test_resistor_clamp_peak(r_ohm):
    # A resistor clamp on a 1 pF rail takes the network's own current, so the rail peaks at R
    # times the series RLC's peak with R added.
    model = plain_model(resistor_surface(r_ohm))
    trace = simulate(model, HbmNetwork(2000.0, edge_s=1e-15), 300e-9)
    assert trace.peak_v == pytest.approx(r_ohm * series_rlc_peak_a(2000.0, HBM_R_OHM + r_ohm), rel=3e-3)


def test_trigger_fires_only_above_its_threshold():
    # no channel current, so the rail follows the ramp through 1 Ohm
    model = plain_model(resistor_surface(1e12), c_clamp_pf=28.0)
    threshold = model.threshold_v_per_us * 1e6
    fast = simulate(model, supply_ramp(1.32, 1.32 / (1.1 * threshold)), 1.32 / threshold + 200e-9)
    slow = simulate(model, supply_ramp(1.32, 1.32 / (0.9 * threshold)), 1.32 / threshold + 200e-9)
    assert fast.fired_s and not slow.fired_s


# A 0.4 A pulse through 50 Ohm fires the trigger; the held supply after it lies above V_reg.
PULSE_TIMES_S = [0.0, 10e-9, 110e-9, 120e-9]
PULSE_VOLTS = [0.0, 20.0, 20.0]


def test_supply_above_v_reg_without_event_draws_nothing():
    # a slow rise to 1.9 V, far below the threshold rate, and V_reg at 1.7 V
    model = plain_model(square_law_surface(), v_rel_v=1.5, c_clamp_pf=10.0)
    trace = simulate(model, supply_ramp(1.9, 2e-6, r_ohm=50.0), 10e-6)
    assert not trace.fired_s
    assert not trace.armed.any()
    assert trace.gate_v.max() < 1e-3
    assert trace.rail_v[-1] == pytest.approx(1.9, abs=1e-3)


def test_regulates_at_v_reg_after_an_event():
    model = plain_model(square_law_surface(), v_rel_v=1.5, c_clamp_pf=10.0)
    source = PwlSource(PULSE_TIMES_S + [1e-3], PULSE_VOLTS + [1.9, 1.9], 50.0)
    trace = simulate(model, source, 5e-6)
    assert len(trace.fired_s) == 1
    assert trace.armed[-1] and not trace.latched[-1]
    assert trace.rail_v[-1] == pytest.approx(model.v_reg_v, abs=0.02)


def test_disarms_below_v_reg_and_stays_off():
    # the pulse, the supply at 0 V for 3 us, then a slow rise to 1.9 V
    model = plain_model(square_law_surface(), v_rel_v=1.5, c_clamp_pf=10.0)
    source = PwlSource(PULSE_TIMES_S + [3e-6, 5e-6, 1e-3], PULSE_VOLTS + [0.0, 0.0, 1.9, 1.9], 50.0)
    trace = simulate(model, source, 12e-6)
    assert len(trace.fired_s) == 1
    assert not trace.armed[trace.time_s > 3e-6].any()
    assert trace.gate_v[trace.time_s > 5e-6].max() < 1e-3
    assert trace.rail_v[-1] == pytest.approx(1.9, abs=1e-3)


def test_release_at_the_higher_of_v_rel_and_v_reg():
    surface = resistor_surface(1.0)
    assert plain_model(surface, v_rel_v=1.5, v_reg_v=1.7).release_v == 1.7
    assert plain_model(surface, v_rel_v=1.8, v_reg_v=1.7).release_v == 1.8


def test_trigger_lag():
    # a timer much longer than the ramp leaves the RC node at the bottom, one much shorter lags by S*tau
    assert trigger_lag_v(1e9, 1.0) == pytest.approx(1.32, rel=1e-6)
    assert trigger_lag_v(1e6, 40e-9) == pytest.approx(0.04, rel=1e-6)
    assert trigger_lag_v(40e6, 40e-9) < trigger_lag_v(44e6, 40e-9)


def test_figures_parsed():
    text = "noise\nv_rel = 1.678\nleak_ua = 2.5e-1\n"
    assert blockruns.parse_figures(text, ["v_rel", "leak_ua"]) == {"v_rel": 1.678, "leak_ua": 0.25}


@pytest.mark.parametrize("text", ["v_rel = 1.6\n", "v_rel = 1.6\nleak_ua = failed\n",
                                  "v_rel = 1.6\nleak_ua = nan\n", "v_rel = 1.6\nv_rel = 1.7\nleak_ua = 1\n",
                                  "v_rel = \nleak_ua = 1\n"])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(BlockRunError):
        blockruns.parse_figures(text, ["v_rel", "leak_ua"])


@pytest.mark.parametrize("content", ["", "1 2\n3\n", "1 2\n3 x\n", "1 2 3\n"])
def test_garbled_columns_fail(tmp_path, content):
    path = tmp_path / "surface.txt"
    path.write_text(content)
    with pytest.raises(BlockRunError):
        blockruns.read_columns(path, 2)


def test_missing_columns_fail(tmp_path):
    with pytest.raises(BlockRunError):
        blockruns.read_columns(tmp_path / "surface.txt", 2)


def test_run_without_its_figure_fails(tmp_path):
    runner = blockruns.Runner(tmp_path, [])
    body = "V1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"other = 1\"\n.endc\n.end\n"
    with pytest.raises(BlockRunError):
        runner.run("plain", body, ["current_a"])
    body = body.replace("other", "current_a")
    assert runner.run("plain", body, ["current_a"]) == {"current_a": 1.0}
