"""Fits of the clamp model's parameters to its block runs."""
import json
import math
import pathlib

import numpy as np
from scipy.optimize import brentq, least_squares

from jalon import tlp
from jalon.blockruns import BlockRunError
from jalon.clamp import ArraySurface, ClampModel, simulate
from jalon.rail import tlp_pulse

KNEE_A = 10e-3
TURN_ON_WINDOW_S = 4e-9


def surface_from(data, gate_v, drain_v):
    """The array surface from the DC run's wrdata columns (gate, current), drain outermost."""
    if data.shape[0] != gate_v.size * drain_v.size:
        raise BlockRunError(f"surface has {data.shape[0]} points, expected {gate_v.size * drain_v.size}")
    gates = data[:, 0].reshape(drain_v.size, gate_v.size)
    if np.max(np.abs(gates - gate_v[None, :])) > 1e-6:
        raise BlockRunError("surface gate column does not follow the sweep")
    return ArraySurface(gate_v, drain_v, data[:, 1].reshape(drain_v.size, gate_v.size))


def knee_v(surface, current_a=KNEE_A):
    """Rail voltage where the array, gate tied to the rail, conducts current_a."""
    low, high = surface.gate_v[0], surface.gate_v[-1]
    if surface(high, high) < current_a:
        raise BlockRunError(f"the array never reaches {current_a * 1e3:g} mA")
    return brentq(lambda v: surface(v, v) - current_a, low + 1e-3, high)


def tlp_points(wave_path, gate_path, pulses):
    """The rail's waveform, and the rail and gate TLP points of the same pulses, sorted by current."""
    try:
        wave = tlp.read_waveform(wave_path)
        rail = tlp.extract(wave)
        gate = tlp.extract(tlp.read_waveform(gate_path))
    except tlp.TlpError as error:
        raise BlockRunError(f"TLP: {error}") from None
    if len(rail) != pulses or len(gate) != pulses:
        raise BlockRunError(f"TLP: {len(rail)} pulses in the record, expected {pulses}")
    return wave, rail, gate


def surface_error_pct(surface, rail_points, gate_points):
    """Largest error of the surface's current at each TLP point's own gate and rail."""
    errors = [abs(surface(g.voltage_v, r.voltage_v) - r.current_a) / r.current_a
              for r, g in zip(rail_points, gate_points)]
    return 100 * max(errors)


def fit_turn_on(model, wave, level_v, start_s):
    """Driver delay and time constant that best follow the rail over the first pulse's turn-on.

    The pulse starts on the unpowered rail, so the model is run from the pulse's own start.
    """
    offsets = np.linspace(0, TURN_ON_WINDOW_S, 201)[1:]
    target = np.interp(start_s + offsets, wave.time, wave.voltage)
    source = tlp_pulse(level_v, 0.0)

    def residual(x):
        model.delay_ps, model.drive_ps = float(x[0]), float(x[1])
        trace = simulate(model, source, offsets[-1], fine_until_s=offsets[-1])
        return np.interp(offsets, trace.time_s, trace.rail_v) - target

    result = least_squares(residual, x0=[400.0, 100.0], bounds=([0.0, 10.0], [3000.0, 3000.0]),
                           x_scale=[100.0, 100.0], diff_step=1e-3)
    if not result.success:
        raise BlockRunError(f"turn-on fit failed: {result.message}")
    model.delay_ps, model.drive_ps = float(result.x[0]), float(result.x[1])
    return float(np.sqrt(np.mean(result.fun ** 2)))


def save(model, folder):
    folder = pathlib.Path(folder)
    (folder / "model.json").write_text(json.dumps(model.parameters(), indent=1) + "\n")
    surface = model.surface
    np.savez(folder / "surface.npz", gate_v=surface.gate_v, drain_v=surface.drain_v, root=surface.root)


def load(folder):
    folder = pathlib.Path(folder)
    parameters = json.loads((folder / "model.json").read_text())
    arrays = np.load(folder / "surface.npz")
    surface = ArraySurface(arrays["gate_v"], arrays["drain_v"], arrays["root"] ** 2)
    return ClampModel(surface=surface, **parameters)
