"""Block runs of the clamp in ngspice for the model's fit: decks, runs and their figures."""
import math
import pathlib
import re
import subprocess

import numpy as np

RAMP_TOP_V = 1.32

# A ramp fired the trigger when the clamp's current passed 50 mA. A ramp that does not fire couples a
# few mA through C_F (17 mA at most at strong_hot), and a fired clamp draws about 0.2 A through the
# 1 Ohm source. HOLD alone is no sure sign: hot, the clamp can fire with HOLD just under half the rail.
FIRED_MA = 50.0
TLP_CURRENTS_A = [2.0, 0.25, 0.5, 0.75, 1.0, 1.2, 1.4]
TLP_START_S = 50e-9
TLP_PERIOD_S = 250e-9
TLP_EDGE_S = 10e-9
TLP_TOP_S = 100e-9
TLP_R_OHM = 50.0

# array surface grid, gate and drain
SURFACE_GATE = (0.0, 3.3, 0.05)
SURFACE_DRAIN = (0.1, 3.3, 0.2)

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BlockRunError(Exception):
    pass


def parse_figures(text, names):
    """The 'name = number' lines of a run's output; every name must be there exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BlockRunError(f"{match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise BlockRunError(f"{match.group(1)} = {match.group(2)}: not a number") from None
            if not math.isfinite(value):
                raise BlockRunError(f"{match.group(1)} = {match.group(2)}: not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockRunError(f"no value for {', '.join(missing)}")
    return found


def read_columns(path, columns, rows=None):
    """A wrdata file with `columns` columns (and `rows` rows when given), every value finite."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BlockRunError(f"{path.name}: not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BlockRunError(f"{path.name}: {error}") from None
    if data.size == 0 or data.shape[1] != columns:
        raise BlockRunError(f"{path.name}: {data.shape[1] if data.size else 0} columns, expected {columns}")
    if rows is not None and data.shape[0] != rows:
        raise BlockRunError(f"{path.name}: {data.shape[0]} rows, expected {rows}")
    if not np.all(np.isfinite(data)):
        raise BlockRunError(f"{path.name}: non-finite value")
    return data


def grid(start, stop, step):
    return np.round(start + step * np.arange(int(round((stop - start) / step)) + 1), 9)


class Runner:
    """Writes decks into the run folder and runs them one at a time."""

    def __init__(self, folder, includes):
        self.folder = pathlib.Path(folder)
        self.includes = [pathlib.Path(path).resolve() for path in includes]
        for path in self.includes:
            if not path.is_file():
                raise BlockRunError(f"{path}: no such file")

    def header(self, title):
        lines = [title] + [f".include {path}" for path in self.includes]
        return "\n".join(lines) + "\n"

    def run(self, name, body, names):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(self.header(f"model block run: {name}") + body)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BlockRunError(f"{name}: ngspice exited with {result.returncode}, see {log.name}")
        try:
            return parse_figures(result.stdout, names)
        except BlockRunError as error:
            raise BlockRunError(f"{name}: {error}, see {log.name}") from None


RAIL = """
* rail: 20 pF core load, clamp fed through the current sense
Cload rail 0 20p
Vsense rail vdd 0
Xdut vdd 0 jalon_clamp
"""

END_CHECK = """let reached_end = time[length(time) - 1] ge {stop} - 1p
"""


def tlp_levels():
    """Pulse levels for the target currents: 50 Ohm times the current plus 2 V for the clamp."""
    return [TLP_R_OHM * current + 2.0 for current in TLP_CURRENTS_A]


def tlp_times():
    return [TLP_START_S + k * TLP_PERIOD_S for k in range(len(TLP_CURRENTS_A))]


def tlp_deck():
    points = ["0 0"]
    for start, level in zip(tlp_times(), tlp_levels()):
        points.append(f"{start:.6g} 0 {start + TLP_EDGE_S:.6g} {level:.6g} "
                      f"{start + TLP_EDGE_S + TLP_TOP_S:.6g} {level:.6g} {start + 2 * TLP_EDGE_S + TLP_TOP_S:.6g} 0")
    stop = TLP_START_S + len(TLP_CURRENTS_A) * TLP_PERIOD_S
    source = "\n+ ".join(points)
    return f"""
* TLP line, 50 Ohm: the 2 A pulse first, from the unpowered rail, then the others rising
Vtlp src 0 pwl({source})
Rtlp src rail {TLP_R_OHM:g}
{RAIL}
* 10 ps steps over the first pulse's first 4 ns, where the clamp turns on
Vpace pace 0 pulse(0 1 {TLP_START_S:.6g} 5p 5p 0 10p 400)
Rpace pace 0 1k

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) i(vsense) v(xdut.gate)
tran 0.5n {stop:.6g} 0 1n
{END_CHECK.format(stop=f"{stop:.6g}")}
if reached_end
  wrdata tlp_wave.txt v(vdd) i(vsense)
  wrdata tlp_gate.txt v(xdut.gate) i(vsense)
  echo "tlp_reached = 1"
else
  echo "tlp_reached = failed"
end
.endc
.end
"""


def surface_deck():
    gate, drain = SURFACE_GATE, SURFACE_DRAIN
    return f"""
* the array alone, gate and drain from stiff sources
Vdrain vdd 0 1
Vgate g 0 0
Xarray vdd g 0 jalon_array

.options method=gear reltol=1e-4
.control
set num_threads=1
dc Vgate {gate[0]:g} {gate[1]:g} {gate[2]:g} Vdrain {drain[0]:g} {drain[1]:g} {drain[2]:g}
let drain_a = -i(vdrain)
wrdata surface.txt drain_a
let surface_points = length(drain_a)
echo "surface_points = $&surface_points"
.endc
.end
"""


def ramp_deck(ramp_s):
    stop = ramp_s + max(50e-9, 0.1 * ramp_s)
    step = min(max(ramp_s / 500, 0.2e-9), 20e-9)
    return f"""
* supply ramped to {RAMP_TOP_V:g} V in {ramp_s * 1e9:.4g} ns through 1 Ohm
Vsup sup 0 pwl(0 0 {ramp_s:.6g} {RAMP_TOP_V:g})
Rsup sup rail 1
{RAIL}
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) i(vsense) v(xdut.gate)
tran {step / 2:.4g} {stop:.6g} 0 {step:.4g}
{END_CHECK.format(stop=f"{stop:.6g}")}
meas tran ipeak max i(vsense)
meas tran gate_peak max v(xdut.gate)
if reached_end and length(ipeak) = 1 and length(gate_peak) = 1
  let iclamp_peak_ma = ipeak*1e3
  echo "iclamp_peak_ma = $&iclamp_peak_ma"
  echo "gate_peak_v = $&gate_peak"
else
  echo "iclamp_peak_ma = failed"
end
.endc
.end
"""


# hold sweep: fast edge to 2.2 V, held 1 us, then down to 1.2 V at 30 mV/us
HOLD_TOP_V = 2.2
HOLD_LOW_V = 1.2
HOLD_RATE_V_PER_S = 30e3


def hold_deck():
    down_end = 1e-6 + (HOLD_TOP_V - HOLD_LOW_V) / HOLD_RATE_V_PER_S
    return f"""
* supply: fast edge to {HOLD_TOP_V:g} V, held, then down to {HOLD_LOW_V:g} V at 30 mV/us, through 0.1 Ohm
Vsup sup 0 pwl(0 0 1n {HOLD_TOP_V:g} 1u {HOLD_TOP_V:g} {down_end:.6g} {HOLD_LOW_V:g})
Rsup sup rail 0.1
{RAIL}
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) i(vsense) v(xdut.xtrig.xstage.hold) v(xdut.gate)
tran 1n {down_end:.6g} 0 50n
{END_CHECK.format(stop=f"{down_end:.6g}")}
let isense = i(vsense)

* latch set by the edge, and let go on the way down where HOLD falls through half the rail
* Each crossing is looked for only where a max or min shows it exists.
let hold_margin = v(xdut.xtrig.xstage.hold) - 0.5*v(vdd)
meas tran set_margin max hold_margin from=0.5u to=1u
meas tran rel_margin min hold_margin from=1u to={down_end:.6g}
set v_rel = failed
set gate_fall = failed
let rel_found = 0
if reached_end and set_margin gt 0 and rel_margin lt 0
  meas tran rel_cross find v(vdd) when hold_margin=0 fall=1 td=1u
  meas tran rel_time when hold_margin=0 fall=1 td=1u
  set v_rel = "$&rel_cross"
  let rel_found = 1
  let after = rel_time + 500n
  meas tran gate_rel find v(xdut.gate) at=rel_time
  meas tran gate_after find v(xdut.gate) at=$&after
  let fall = (gate_rel - gate_after)/0.5
  set gate_fall = "$&fall"
end

* latched I-V on the way down
set i_2v = failed
set i_1v8 = failed
meas tran rail_min_down min v(vdd) from=1u to={down_end:.6g}
if reached_end and rail_min_down lt 1.8
  meas tran i2 find isense when v(vdd)=2.0 fall=1 td=1u
  meas tran i18 find isense when v(vdd)=1.8 fall=1 td=1u
  set i_2v = "$&i2"
  set i_1v8 = "$&i18"
end

* regulator after the release, where the clamp's current falls through 10 mA and 1 mA
* The flag clears at the bottom of the sweep, so the regulator acts only on the way down.
set v_reg = failed
set v_reg10 = failed
if rel_found
  set rel_td = "$&rel_time"
  meas tran isense_rel_max max isense from=$rel_td to={down_end:.6g}
  meas tran isense_rel_min min isense from=$rel_td to={down_end:.6g}
  if isense_rel_max gt 10m and isense_rel_min lt 1m
    meas tran reg1 find v(vdd) when isense=1m fall=last td=$rel_td
    meas tran reg10 find v(vdd) when isense=10m fall=last td=$rel_td
    set v_reg = "$&reg1"
    set v_reg10 = "$&reg10"
  end
end

echo "v_rel = $v_rel"
echo "gate_fall_v_per_us = $gate_fall"
echo "i_2v = $i_2v"
echo "i_1v8 = $i_1v8"
echo "v_reg = $v_reg"
echo "v_reg10 = $v_reg10"
.endc
.end
"""


# leakage: a 2 us power-up to the corner's supply, which does not fire the trigger, then 4 us
LEAK_RAMP_S = 2e-6
LEAK_STOP_S = 6e-6


def leak_deck(vdd_v):
    return f"""
* supply: {vdd_v:g} V in 2 us through 0.1 Ohm
Vsup sup 0 pwl(0 0 {LEAK_RAMP_S:.6g} {vdd_v:g})
Rsup sup rail 0.1
{RAIL}
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) i(vsense) v(xdut.gate)
tran 1n {LEAK_STOP_S:.6g} 0 10n
{END_CHECK.format(stop=f"{LEAK_STOP_S:.6g}")}
let ipin = i(vsense)
meas tran i_late avg ipin from=5.8u to=6u
meas tran i_early avg ipin from=4.8u to=5u
meas tran gate_peak max v(xdut.gate)
if reached_end and length(i_late) = 1 and length(i_early) = 1 and length(gate_peak) = 1
  let leak_ua = i_late*1e6
  let drift_ua = (i_early - i_late)*1e6
  echo "leak_ua = $&leak_ua"
  echo "leak_drift_ua = $&drift_ua"
  echo "leak_gate_peak_v = $&gate_peak"
else
  echo "leak_ua = failed"
end
.endc
.end
"""


AC_HZ = 200e6


def ac_deck():
    return f"""
* unpowered rail from a stiff source, for its capacitance and the gate's coupling
Vrail vdd 0 dc 0 ac 1
Xdut vdd 0 jalon_clamp

.options method=gear reltol=1e-4
.control
set num_threads=1
ac lin 1 {AC_HZ:g} {AC_HZ:g}
let c_clamp_pf = -imag(i(vrail))/(2*pi*frequency)*1e12
let gate_coupling = real(v(xdut.gate))
echo "c_clamp_pf = $&c_clamp_pf"
echo "gate_coupling = $&gate_coupling"
.endc
.end
"""


def timer_deck():
    return f"""
* the timer alone, a 1.2 V step through 50 Ohm
Vstep sup 0 pwl(0 0 1n 0 1.1n 1.2)
Rstep sup tvdd 50
Xtimer tvdd rc 0 rc_timer

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 0.1n 400n 0 0.1n
{END_CHECK.format(stop="400n")}
let rc_margin = v(rc) - 0.632*v(tvdd)
meas tran t_rc when rc_margin=0 rise=1 td=1.1n
let timer_ns = (t_rc - 1.05n)*1e9
if reached_end and length(timer_ns) = 1
  echo "timer_ns = $&timer_ns"
else
  echo "timer_ns = failed"
end
.endc
.end
"""


def hbm_deck(level_v, stop_s=1.5e-6):
    return f"""
* HBM network: 100 pF charged by a {level_v:g} V step, 1.5 kOhm, 7.5 uH
Vhbm hv 0 pwl(0 0 100p {level_v:g})
Chbm hv n1 100p
Rhbm n1 n2 1.5k
Lhbm n2 rail 7.5u
{RAIL}
* 10 ps steps over the first 2 ns
Vpace pace 0 pulse(0 1 0 5p 5p 0 10p 200)
Rpace pace 0 1k

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) i(vsense)
tran 10p {stop_s:.6g} 0 2n
{END_CHECK.format(stop=f"{stop_s:.6g}")}
meas tran peak max v(vdd)
if reached_end and length(peak) = 1
  echo "hbm_peak_v = $&peak"
else
  echo "hbm_peak_v = failed"
end
.endc
.end
"""
