import math
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from jalon import tlp

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/tlp"

# thermal voltage at ngspice's default 27 C
THERMAL_V = 1.380649e-23 * 300.15 / 1.602176634e-19


def simulate(deck, tmp_path):
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    wave = tmp_path / "tlp_wave.txt"
    assert result.returncode == 0 and wave.is_file(), result.stdout[-2000:] + result.stderr[-2000:]
    return tlp.read_waveform(wave)


def test_resistor_gives_its_own_slope(tmp_path):
    points = tlp.extract(simulate("resistor.sp", tmp_path))
    assert len(points) == 5
    assert all(point.settled for point in points)

    # Each top rises 10 % over 100 ns, so the window's mean is the level at 80 % of the top,
    # across the 50 Ohm source and 2 Ohm.
    for point, level in zip(points, [15, 30, 45, 60, 75]):
        assert point.current_a == pytest.approx(1.08 * level / 52, rel=1e-3)
        assert point.voltage_v == pytest.approx(2 * point.current_a, rel=1e-6)

    r_ohm, v0_v = tlp.slope_resistance(points)
    assert r_ohm == pytest.approx(2.0, rel=1e-4)
    assert abs(v0_v) < 1e-4


def test_pulse_starts_are_the_start_of_each_rising_edge(tmp_path):
    points = tlp.extract(simulate("resistor.sp", tmp_path))
    starts = sorted(point.start_s for point in points)
    assert starts == pytest.approx([100e-9, 400e-9, 700e-9, 1000e-9, 1300e-9], abs=0.5e-9)


def test_resistor_and_diode_line_off_the_origin(tmp_path):
    points = tlp.extract(simulate("diode.sp", tmp_path))
    assert len(points) == 4

    # 1 Ohm in series with is = 1e-14 A, n = 1: V = I + Vt ln(1 + I / is), 1.834 V at 1 A
    def by_hand(current):
        return current + THERMAL_V * math.log1p(current / 1e-14)

    for point in points:
        assert point.voltage_v == pytest.approx(by_hand(point.current_a), abs=1e-3)

    fitted = [point.current_a for point in points if 0.5 <= point.current_a <= 1.5]
    assert len(fitted) == 2
    r_expected, v0_expected = np.polyfit(fitted, [by_hand(current) for current in fitted], 1)
    r_ohm, v0_v = tlp.slope_resistance(points)
    assert r_ohm == pytest.approx(r_expected, abs=2e-3)
    assert v0_v == pytest.approx(v0_expected, abs=2e-3)
    assert 0.78 < v0_v < 0.83


def test_rising_and_falling_order_give_the_same_curve(tmp_path):
    (tmp_path / "rising").mkdir()
    (tmp_path / "falling").mkdir()
    rising = tlp.extract(simulate("diode.sp", tmp_path / "rising"))
    falling = tlp.extract(simulate("diode_falling.sp", tmp_path / "falling"))

    assert [point.start_s for point in rising] == sorted(point.start_s for point in rising)
    assert [point.start_s for point in falling] == sorted((point.start_s for point in falling), reverse=True)
    for up, down in zip(rising, falling):
        assert up.current_a == pytest.approx(down.current_a, rel=1e-5)
        assert up.voltage_v == pytest.approx(down.voltage_v, rel=1e-5)
    assert tlp.slope_resistance(rising) == pytest.approx(tlp.slope_resistance(falling), rel=1e-5)


def test_ringing_point_is_not_settled(tmp_path):
    points = tlp.extract(simulate("ripple.sp", tmp_path))
    assert [point.settled for point in points] == [True, False, True]

    # 0.3 V of ring in series with 2 Ohm, seen across the 50 Ohm source at the rail
    assert points[1].ripple_v == pytest.approx(2 * 0.3 * 50 / 52, rel=0.02)
    assert points[0].ripple_v < 1e-6 and points[2].ripple_v < 1e-6

    # the ringing point (0.96 A) is left out, so one point remains from 0.9 to 1.5 A
    with pytest.raises(tlp.TlpError):
        tlp.slope_resistance(points, low=0.9, high=1.5)


@pytest.mark.parametrize("name", ["truncated.txt", "truncated_start.txt"])
def test_truncated_record_fails(name):
    wave = tlp.read_waveform(CASES / name)
    with pytest.raises(tlp.TlpError):
        tlp.extract(wave)


def test_record_without_a_pulse_fails():
    with pytest.raises(tlp.TlpError):
        tlp.extract(tlp.read_waveform(CASES / "no_pulse.txt"))


def test_pulse_far_from_the_given_width_fails(tmp_path):
    wave = simulate("resistor.sp", tmp_path)
    with pytest.raises(tlp.TlpError):
        tlp.extract(wave, width=50e-9)


@pytest.mark.parametrize("name", ["text.txt", "columns.txt", "time_back.txt",
                                  "time_columns.txt", "empty.txt"])
def test_garbled_file_fails(name):
    with pytest.raises(tlp.TlpError):
        tlp.read_waveform(CASES / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(tlp.TlpError):
        tlp.read_waveform(tmp_path / "tlp_wave.txt")


def test_too_few_points_for_a_slope():
    point = tlp.TlpPoint(1.0, 2.0, 0.0, 0.0, True, 0.0)
    with pytest.raises(tlp.TlpError):
        tlp.slope_resistance([point])
    with pytest.raises(tlp.TlpError):
        tlp.slope_resistance([point, point])


def run_command(*args):
    return subprocess.run([sys.executable, "-m", "jalon.tlp", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_command_prints_the_figures(tmp_path):
    simulate("resistor.sp", tmp_path)
    result = run_command(tmp_path / "tlp_wave.txt", "--pulses", 5)
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M))
    assert float(figures["r_on_ohm"]) == pytest.approx(2.0, rel=1e-4)
    assert float(figures["unsettled_points"]) == 0
    assert float(figures["tlp_settled_3"]) == 1
    assert float(figures["v_hbm_v"]) == pytest.approx(2.0 * 2000 / 1500, rel=1e-4)
    assert float(figures["tlp_i_1"]) == pytest.approx(1.08 * 15 / 52, rel=1e-3)
    assert float(figures["tlp_v_5"]) == pytest.approx(2 * 1.08 * 75 / 52, rel=1e-3)


def test_command_fails_on_a_bad_record(tmp_path):
    simulate("resistor.sp", tmp_path)
    assert run_command(tmp_path / "tlp_wave.txt", "--pulses", 10).returncode != 0
    assert run_command(CASES / "truncated.txt").returncode != 0
    assert run_command(tmp_path / "missing.txt").returncode != 0
