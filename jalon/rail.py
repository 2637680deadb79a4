"""Sources that drive the clamp's rail: the HBM network, TLP pulses and supply ramps."""
import numpy as np
from scipy.integrate import solve_ivp

# HBM network of the benches
HBM_C_F = 100e-12
HBM_R_OHM = 1.5e3
HBM_L_H = 7.5e-6


class HbmNetwork:
    """100 pF, 1.5 kOhm and 7.5 uH from a step to the level, as the benches drive it.

    The step rises in 100 ps on the far side of the capacitor. States are the capacitor's own
    voltage and the inductor's current.
    """

    def __init__(self, level_v, edge_s=100e-12, c_f=HBM_C_F, r_ohm=HBM_R_OHM, l_h=HBM_L_H):
        self.level_v = level_v
        self.edge_s = edge_s
        self.c_f = c_f
        self.r_ohm = r_ohm
        self.l_h = l_h

    def initial(self):
        return [0.0, 0.0]

    def step_v(self, time):
        return self.level_v * min(time / self.edge_s, 1.0)

    def derivative(self, time, states, rail_v):
        cap_v, inductor_a = states
        d_cap = inductor_a / self.c_f
        d_inductor = (self.step_v(time) - cap_v - self.r_ohm * inductor_a - rail_v) / self.l_h
        return [d_cap, d_inductor], inductor_a


class PwlSource:
    """A piecewise-linear voltage behind a series resistor (TLP line, supply)."""

    def __init__(self, times_s, volts, r_ohm):
        self.times_s = np.asarray(times_s, dtype=float)
        self.volts = np.asarray(volts, dtype=float)
        self.r_ohm = r_ohm
        if self.times_s.size < 2 or np.any(np.diff(self.times_s) < 0):
            raise ValueError("source times must rise")

    def initial(self):
        return []

    def voltage(self, time):
        return float(np.interp(time, self.times_s, self.volts))

    def derivative(self, time, states, rail_v):
        return [], (self.voltage(time) - rail_v) / self.r_ohm

    def breakpoints(self):
        return self.times_s


def tlp_pulse(level_v, start_s, edge_s=10e-9, top_s=100e-9, r_ohm=50.0):
    """One trapezoidal TLP pulse, 10 ns edges and a 100 ns top through 50 Ohm."""
    times = [start_s, start_s + edge_s, start_s + edge_s + top_s, start_s + 2 * edge_s + top_s]
    return PwlSource(times, [0.0, level_v, level_v, 0.0], r_ohm)


def supply_ramp(top_v, ramp_s, r_ohm=1.0):
    """Supply ramped from 0 to top_v in ramp_s through r_ohm, then held."""
    return PwlSource([0.0, ramp_s, ramp_s * 1e3], [0.0, top_v, top_v], r_ohm)


def into_short(network, stop_s, step_s=10e-12):
    """The network's current into a 0 Ohm rail, on a fixed time grid."""
    def derivative(time, states):
        return network.derivative(time, states, 0.0)[0]

    times = np.arange(0.0, stop_s, step_s)
    result = solve_ivp(derivative, (0.0, stop_s), network.initial(), t_eval=times, rtol=1e-9,
                       atol=[1e-9, 1e-12], max_step=step_s * 10)
    if not result.success:
        raise RuntimeError(f"network integration failed: {result.message}")
    return result.t, result.y[1]


def rise_s(times, values, low=0.1, high=0.9):
    """10 to 90 % rise of a pulse, each level of its own peak, on the rising side."""
    peak = int(np.argmax(values))
    rising_t, rising_v = times[:peak + 1], values[:peak + 1]
    top = values[peak]
    return float(np.interp(high * top, rising_v, rising_t) - np.interp(low * top, rising_v, rising_t))
