"""TLP I-V points from a stepped-pulse transient of the clamp."""
import argparse
import pathlib
import sys
from typing import NamedTuple

import numpy as np


class TlpError(Exception):
    pass


class Waveform(NamedTuple):
    time: np.ndarray
    voltage: np.ndarray
    current: np.ndarray


class TlpPoint(NamedTuple):
    current_a: float
    voltage_v: float
    ripple_v: float
    ripple_a: float
    settled: bool
    start_s: float


# pulse finding and settling
GAP_FRACTION = 0.01
WIDTH_TOLERANCE = 0.1
SETTLE_FRACTION = 0.05


def read_waveform(path):
    """Read the four columns (time v time i) that ngspice's wrdata writes."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TlpError(f"{path}: no such waveform file")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise TlpError(f"{path}:{number}: {len(fields)} columns, expected 4 (time v time i)")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TlpError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
    if not rows:
        raise TlpError(f"{path}: empty waveform file")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TlpError(f"{path}: non-finite value")
    time = data[:, 0]
    if not np.array_equal(time, data[:, 2]):
        raise TlpError(f"{path}: the voltage and current time columns differ")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise TlpError(f"{path}: time is not strictly increasing")
    return Waveform(time, data[:, 1], data[:, 3])


def crossing(time, values, level, start, stop, rising):
    """Time where values cross level between samples start and stop, linearly interpolated."""
    segment = values[start:stop + 1]
    above = segment >= level
    steps = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    if steps.size == 0:
        return None
    k = start + (steps[0] if rising else steps[-1])
    fraction = (level - values[k]) / (values[k + 1] - values[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def window_samples(wave, begin, end):
    """Time, voltage and current over [begin, end], with both ends interpolated."""
    inside = (wave.time > begin) & (wave.time < end)
    time = np.concatenate(([begin], wave.time[inside], [end]))
    voltage = np.interp(time, wave.time, wave.voltage)
    current = np.interp(time, wave.time, wave.current)
    return time, voltage, current


def time_average(time, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)) / (time[-1] - time[0]))


def pulse_spans(wave):
    """Sample index ranges where the current stands above the gap level."""
    peak = np.max(wave.current)
    if peak <= 0:
        raise TlpError("no current pulse in the record")
    high = wave.current > GAP_FRACTION * peak
    if high[0]:
        raise TlpError(f"record starts inside a pulse at {wave.time[0]:.4g} s")
    if high[-1]:
        raise TlpError(f"pulse has no falling edge before the record ends at {wave.time[-1]:.4g} s")
    edges = np.diff(high.astype(int))
    starts = np.nonzero(edges == 1)[0]
    stops = np.nonzero(edges == -1)[0] + 1
    if starts.size == 0:
        raise TlpError("no current pulse in the record")
    return list(zip(starts, stops))


def measure_pulse(wave, start, stop, width, edge, window):
    time, current = wave.time, wave.current

    # level from the middle half of the span, edges at half that level
    middle_begin = time[start] + 0.25 * (time[stop] - time[start])
    middle_end = time[stop] - 0.25 * (time[stop] - time[start])
    middle_time, _, middle_current = window_samples(wave, middle_begin, middle_end)
    level = time_average(middle_time, middle_current)
    rise = crossing(time, current, 0.5 * level, start, stop, rising=True)
    fall = crossing(time, current, 0.5 * level, start, stop, rising=False)
    if rise is None or fall is None:
        raise TlpError(f"pulse at {time[start]:.4g} s has no clear edges")

    # The flat top runs from half an edge after the rising half-level crossing to half an edge
    # before the falling one (exactly the corners of a trapezoid), and the window is the given
    # fractions of that top, counted from its start.
    top_begin = rise + 0.5 * edge
    top_end = fall - 0.5 * edge
    top = top_end - top_begin
    if abs(top - width) > WIDTH_TOLERANCE * width:
        raise TlpError(f"pulse at {rise:.4g} s has a {top * 1e9:.1f} ns top, not {width * 1e9:.1f} ns")
    begin = top_begin + window[0] * top
    end = top_begin + window[1] * top

    samples_time, voltage, current_window = window_samples(wave, begin, end)
    current_a = time_average(samples_time, current_window)
    voltage_v = time_average(samples_time, voltage)
    ripple_v = float(np.ptp(voltage))
    ripple_a = float(np.ptp(current_window))

    # quasi-static: both swings within 5 % of the point's own mean
    settled = ripple_v <= SETTLE_FRACTION * abs(voltage_v) and ripple_a <= SETTLE_FRACTION * abs(current_a)
    return TlpPoint(current_a, voltage_v, ripple_v, ripple_a, bool(settled), float(rise - 0.5 * edge))


def extract(wave, width=100e-9, edge=10e-9, window=(0.7, 0.9)):
    """One I-V point for each pulse in the record, sorted by current."""
    if not 0 <= window[0] < window[1] <= 1:
        raise TlpError(f"window {window} is not inside the pulse top")
    points = [measure_pulse(wave, start, stop, width, edge, window) for start, stop in pulse_spans(wave)]
    return sorted(points, key=lambda point: point.current_a)


def slope_resistance(points, low=0.5, high=1.5):
    """Least-squares line V = v0 + r I through the settled points with low <= I <= high."""
    chosen = [point for point in points if point.settled and low <= point.current_a <= high]
    currents = np.array([point.current_a for point in chosen])
    if len(chosen) < 2 or np.ptp(currents) == 0:
        raise TlpError(f"{len(chosen)} settled points of distinct current in {low} to {high} A, need two")
    voltages = np.array([point.voltage_v for point in chosen])
    r_ohm, v0_v = np.polyfit(currents, voltages, 1)
    return float(r_ohm), float(v0_v)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jalon.tlp")
    parser.add_argument("waveform", help="wrdata file with v(vdd) and i(vsense)")
    parser.add_argument("--pulses", type=int, help="number of pulses the record must hold")
    parser.add_argument("--low", type=float, default=0.5)
    parser.add_argument("--high", type=float, default=1.5)
    parser.add_argument("--hbm-peak", type=float, default=2000 / 1500,
                        help="HBM peak current (A) where the fitted line's rail is printed as v_hbm_v")
    args = parser.parse_args(argv)

    try:
        points = extract(read_waveform(args.waveform))
        if args.pulses is not None and len(points) != args.pulses:
            raise TlpError(f"{len(points)} pulses in the record, expected {args.pulses}")
        for number, point in enumerate(points, start=1):
            print(f"tlp_i_{number} = {point.current_a:.6g}")
            print(f"tlp_v_{number} = {point.voltage_v:.6g}")
            print(f"tlp_ripple_v_{number} = {point.ripple_v:.6g}")
            print(f"tlp_settled_{number} = {int(point.settled)}")
        print(f"unsettled_points = {sum(not point.settled for point in points)}")
        r_ohm, v0_v = slope_resistance(points, args.low, args.high)
    except TlpError as error:
        print(f"tlp: {error}", file=sys.stderr)
        return 1
    print(f"r_on_ohm = {r_ohm:.6g}")
    print(f"v0_v = {v0_v:.6g}")
    print(f"v_hbm_v = {v0_v + r_ohm * args.hbm_peak:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
