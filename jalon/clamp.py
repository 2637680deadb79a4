"""Behavioural clamp on its rail, fitted from block runs and integrated with scipy.

The array conducts by its gate, which the rail couples up through C_F and which the driver pulls to the
rail once the trigger has fired. The trigger fires when the RC node lags the rail as far as a ramp to
1.32 V at the threshold rate leaves it, and M_FB holds the node down while the rail is above V_rel and
V_reg. The fire also arms the regulator, which then moves the gate to hold the rail at V_reg until the
rail is below V_reg with the gate down. Disarmed, the gate is held down whatever the rail.
"""
from dataclasses import dataclass, asdict
import math

import numpy as np
from scipy.integrate import solve_ivp

RAMP_TOP_V = 1.32
CORE_LOAD_F = 20e-12

# latch hold-down of the RC node, and the width of the V_rel edge
HOLD_DOWN_S = 0.5e-9
RELEASE_EDGE_V = 5e-3

# The flag's gate-low detector is taken as a fixed level well under the array's threshold; the
# gate falls at the regulator's slew there, so the level moves only the moment of disarming.
GATE_LOW_V = 0.3


class ArraySurface:
    """Array current over gate and drain voltage, from a DC sweep of the array alone.

    It is interpolated bilinearly in the square root of the current, which is close to linear in
    the gate voltage above threshold.
    """

    def __init__(self, gate_v, drain_v, current_a):
        self.gate_v = np.asarray(gate_v, dtype=float)
        self.drain_v = np.asarray(drain_v, dtype=float)
        current = np.asarray(current_a, dtype=float)
        if current.shape != (self.drain_v.size, self.gate_v.size):
            raise ValueError(f"surface is {current.shape}, grid is {self.drain_v.size} x {self.gate_v.size}")
        for axis in (self.gate_v, self.drain_v):
            steps = np.diff(axis)
            if axis.size < 2 or np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
                raise ValueError("surface axes must rise in equal steps")
        if not np.all(np.isfinite(current)):
            raise ValueError("surface has non-finite currents")
        self.root = np.sqrt(np.clip(current, 0.0, None))
        self.gate_step = self.gate_v[1] - self.gate_v[0]
        self.drain_step = self.drain_v[1] - self.drain_v[0]

    def __call__(self, gate, drain):
        # below the lowest drain point the channel is taken as linear in the drain voltage
        scale = 1.0
        if drain < self.drain_v[0]:
            scale = max(drain, 0.0) / self.drain_v[0]
            drain = self.drain_v[0]
        # Above the grid the root is extrapolated along its last step; below it the lowest
        # gate point stands.
        u = max((gate - self.gate_v[0]) / self.gate_step, 0.0)
        w = (drain - self.drain_v[0]) / self.drain_step
        i = min(int(u), self.gate_v.size - 2)
        j = min(int(w), self.drain_v.size - 2)
        fu = u - i
        fw = w - j
        r = self.root
        root = ((1 - fw) * ((1 - fu) * r[j, i] + fu * r[j, i + 1])
                + fw * ((1 - fu) * r[j + 1, i] + fu * r[j + 1, i + 1]))
        return scale * max(root, 0.0) ** 2


def trigger_lag_v(threshold_v_per_s, timer_s, top_v=RAMP_TOP_V):
    """Rail minus RC node at the end of a ramp to top_v at the threshold rate.

    A first-order timer on a ramp of rate S lags by S*tau*(1 - exp(-T/tau)) at the ramp's end
    T = top/S, which rises with S, so a trigger that fires at this lag fires on every faster ramp.
    """
    product = threshold_v_per_s * timer_s
    return -product * math.expm1(-top_v / product)


@dataclass
class ClampModel:
    threshold_v_per_us: float
    timer_ns: float
    delay_ps: float
    drive_ps: float
    gate_coupling: float
    c_clamp_pf: float
    v_rel_v: float
    gate_fall_v_per_us: float
    v_reg_v: float
    reg_slope_mv: float
    leak_ua: float
    vdd_v: float
    surface: ArraySurface = None
    core_load_pf: float = CORE_LOAD_F * 1e12

    def parameters(self):
        values = asdict(self)
        values.pop("surface")
        return values

    @property
    def c_rail_f(self):
        return (self.core_load_pf + self.c_clamp_pf) * 1e-12

    @property
    def release_v(self):
        """The latch lets go below M_FB's own level, or below V_reg, where the reset holds M_FB off."""
        return max(self.v_rel_v, self.v_reg_v)

    @property
    def fire_lag_v(self):
        return trigger_lag_v(self.threshold_v_per_us * 1e6, self.timer_ns * 1e-9)

    def clamp_a(self, rail_v, gate_v):
        channel = self.surface(min(gate_v, rail_v), rail_v)
        return channel + self.leak_ua * 1e-6 * rail_v / self.vdd_v


@dataclass
class Trace:
    time_s: np.ndarray
    rail_v: np.ndarray
    gate_v: np.ndarray
    rc_v: np.ndarray
    latched: np.ndarray
    armed: np.ndarray
    fired_s: list

    @property
    def peak_v(self):
        return float(np.max(self.rail_v))


def simulate(model, source, stop_s, max_step_s=np.inf, fine_until_s=0.0):
    """Integrate rail, gate and RC node from an unpowered rail, switching at fire, release and disarm.

    Latched, the driver pulls the gate to the rail from one delay after the fire on. Released and
    armed, the regulator moves the gate at up to its slew, by the sign of the rail's error from V_reg.
    Disarmed, as before any event, the gate is pulled down at the same slew.
    """
    c_rail = model.c_rail_f
    fire_lag = model.fire_lag_v
    trip = 1.0 - fire_lag / RAMP_TOP_V
    timer = model.timer_ns * 1e-9
    delay = model.delay_ps * 1e-12
    drive = model.drive_ps * 1e-12
    slew = model.gate_fall_v_per_us * 1e6
    band = model.reg_slope_mv * 1e-3
    coupling = model.gate_coupling
    release = model.release_v

    def derivative(time, y, latched, driven, armed):
        rail, gate, rc = y[0], y[1], y[2]
        d_source, current_in = source.derivative(time, y[3:], rail)
        d_rail = (current_in - model.clamp_a(rail, gate)) / c_rail
        d_gate = coupling * d_rail
        if latched:
            if driven:
                d_gate += (rail - gate) / drive
            edge = max(min((rail - release) / RELEASE_EDGE_V, 50.0), -50.0)
            held = 1.0 / (1.0 + math.exp(-edge))
            d_rc = (1 - held) * (rail - rc) / timer - held * rc / HOLD_DOWN_S
        else:
            if armed:
                d_gate += slew * math.tanh((rail - model.v_reg_v) / band)
            else:
                d_gate -= slew
            d_rc = (rail - rc) / timer
        # the gate stays between the rails
        if gate <= 0 and d_gate < 0:
            d_gate = 0.0
        elif gate >= rail and d_gate > d_rail:
            d_gate = d_rail
        return [d_rail, d_gate, d_rc, *d_source]

    def fire(time, y, latched, driven, armed):
        return y[0] - y[2] - fire_lag
    fire.terminal = True
    fire.direction = 1

    def let_go(time, y, latched, driven, armed):
        return y[2] - trip * y[0]
    let_go.terminal = True
    let_go.direction = 1

    # negative only with the rail below V_reg and the gate down
    def disarm(time, y, latched, driven, armed):
        return max(y[0] - model.v_reg_v, y[1] - GATE_LOW_V)
    disarm.terminal = True
    disarm.direction = -1

    y = np.array([0.0, 0.0, 0.0, *source.initial()])
    atol = [1e-6] * y.size
    time = 0.0
    latched = False
    armed = False
    drive_from = np.inf
    pieces = []
    fired = []
    while time < stop_s:
        if armed and not latched and disarm(time, y, latched, False, armed) < 0:
            armed = False
        end = min(stop_s, drive_from) if latched and time < drive_from else stop_s
        step = max_step_s
        if time < fine_until_s:
            end = min(end, fine_until_s)
            step = min(step, 5e-12)
        driven = latched and time >= drive_from
        if latched:
            events = [let_go]
        elif armed:
            events = [fire, disarm]
        else:
            events = [fire]
        result = solve_ivp(derivative, (time, end), y, method="LSODA", args=(latched, driven, armed),
                           events=events, rtol=1e-6, atol=atol, max_step=step)
        if result.status < 0:
            raise RuntimeError(f"rail integration failed at {time:.4g} s: {result.message}")
        pieces.append((result.t, result.y, np.full(result.t.size, latched), np.full(result.t.size, armed)))
        time = float(result.t[-1])
        y = result.y[:, -1].copy()
        if result.status == 1:
            event = next(events[k] for k in range(len(events)) if result.t_events[k].size)
            if event is fire:
                latched = armed = True
                fired.append(time)
                drive_from = time + delay
            elif event is let_go:
                latched = False
            else:
                armed = False
            time = float(np.nextafter(time, np.inf))

    times = np.concatenate([piece[0] for piece in pieces])
    states = np.concatenate([piece[1] for piece in pieces], axis=1)
    latched_flags = np.concatenate([piece[2] for piece in pieces])
    armed_flags = np.concatenate([piece[3] for piece in pieces])
    return Trace(times, states[0], states[1], states[2], latched_flags, armed_flags, fired)
