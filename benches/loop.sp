Loop gain of the tail regulation, opened at GATE between the trigger core and the array
.include cells/trigger.sp
.include cells/jalon_clamp.sp

.param itail=20m vac=1 iac=0 istep=0 cload=20p

* rail: tail current and core load
* The step source is used only when the operating point does not hold and a transient stands in.
Itail 0 vdd dc {itail}
Istep 0 vdd dc 0 pwl(0 0 2.5u 0 2.52u {istep})
Cload vdd 0 {cload}

* trigger core and its feeds, as in jalon_clamp
Xtrig vddt gate_t vsst trigger
XRFEEDVDD vdd vddt Rparasitic R=0.2227 TC1=3618e-6
XRFEEDVSS vsst 0 Rparasitic R=0.2227 TC1=3618e-6

* array, its drain current sensed
Vsense vdd vdd_a 0
Xarray vdd_a gate_a 0 jalon_array

* probe at GATE
* Vprobe in series and Iprobe into the trigger's side. Both are zero at DC, so the loop stays
* closed for the operating point, and the two AC runs give the loop gain with both loadings.
Vprobe gate_a gate_t dc 0 ac {vac}
Iprobe 0 gate_t dc 0 ac {iac}

* armed regulator
* The arming flag is a latch that the operating point could settle either way, so the
* solution is steered into the armed, released state with GATE part way up, and the result
* is checked below. With ARM and ARMB alone the 5 and 20 mA points came out disarmed at tt,
* with the rail at 16.7 V, and with GATE at 0.8 V so did 0.5 and 1 A at weak_cold. The rail's
* guess is tried at 1.7, 1.9 and 1.5 V in turn, because at weak_cold only a guess near its
* V_reg of about 1.9 V lands on the armed state.
.param vguess=1.7
.nodeset v(xtrig.xdriver.arm)={vguess} v(xtrig.armb)=0 v(vdd)={vguess} v(vddt)={vguess}
+ v(xtrig.rc)={vguess} v(xtrig.trig)=0 v(gate_t)=1.2 v(gate_a)=1.2

.options method=gear reltol=1e-4
.control
* tail currents, their names, and the results, one entry a level
compose currents values 5m 20m 0.5 1
compose guesses values 1.7 1.9 1.5
let pm_values = vector(4)
let fc_values = vector(4)
let pm_found = vector(4)*0
let by_step = vector(4)*0
let op_disarmed = vector(4)*0
let idx = 0
let itail_a = 0
let istep_a = 0
let op_ok = 0

foreach level 5ma 20ma 500ma 1a
  let itail_a = currents[idx]
  set itail_now = "$&itail_a"
  alterparam itail = $itail_now

  * operating point
  alterparam vac=1
  alterparam iac=0
  alterparam istep=0
  let op_ok = 0
  let guess_idx = 0
  let armed = 0
  while (guess_idx lt 3) and (armed = 0)
    let vguess_now = guesses[guess_idx]
    set vguess_set = "$&vguess_now"
    alterparam vguess = $vguess_set
    reset
    op
    if length(v(vdd)) = 1
      if (v(xtrig.xdriver.arm) ge 0.8*v(vdd)) and (v(xtrig.armb) le 0.2*v(vdd))
        let armed = 1
      end
    end
    let guess_idx = guess_idx + 1
  end
  if length(v(vdd)) = 1
    let rail = v(vdd)
    let rc = v(xtrig.rc)
    let trig = v(xtrig.trig)
    let gate = v(gate_t)
    let iarray_ma = i(vsense)*1e3
    let arm = v(xtrig.xdriver.arm)
    let armb = v(xtrig.armb)
    echo "rail_{$level}_v = $&rail"
    echo "rc_{$level}_v = $&rc"
    echo "trig_{$level}_v = $&trig"
    echo "gate_{$level}_v = $&gate"
    echo "iarray_{$level}_ma = $&iarray_ma"
    echo "arm_{$level}_v = $&arm"
    echo "armb_{$level}_v = $&armb"
    let op_ok = 1

    * flag set, or the level fails without the transient stand-in
    if armed = 0
      let op_disarmed[idx] = 1
      echo "loop $level: the operating point came out disarmed (ARM $&arm V, ARMB $&armb V)"
      let op_ok = 0
    end

    * operating state: array carries the current, GATE up, rail inside the window
    if iarray_ma lt 900*itail_a
      echo "loop $level: the array carries $&iarray_ma mA, not the tail current"
      let op_ok = 0
    end
    let gate_full = gate gt rail - 0.05
    if gate lt 0.2
      echo "loop $level: GATE at $&gate V is not up"
      let op_ok = 0
    end
    if (rail lt 0.8) or (rail gt 3.3)
      echo "loop $level: rail at $&rail V is not a regulating level"
      let op_ok = 0
    end

    * latch: released, latched, or inside the loop (revision 1 regulates through RC)
    if (rc gt rail - 0.1) and (trig lt 0.1)
      echo "loop $level: latch released"
    else
      if (rc lt 0.2*rail) and (trig gt 0.8*rail)
        * Where the array needs its full gate to carry the tail current (1 A at the hot
        * corners) the rail stays above V_rel and the latch holds. GATE then follows the rail
        * through INV3's PMOS, the array works as a diode, and that loop is measured instead.
        if gate_full
          echo "loop $level: latched with GATE at the rail, the array's gate follows the rail through INV3"
        else
          echo "loop $level: latched (RC $&rc V, TRIG $&trig V) with GATE part way up"
          let op_ok = 0
        end
      else
        echo "loop $level: latch not released, the loop runs through RC (RC $&rc V, TRIG $&trig V)"
      end
    end
  else
    echo "loop $level: operating point failed"
  end

  * The operating point must hold as a state. A fallback transient operating point, or an
  * equilibrium that falls away at once, moves the rail within a few nanoseconds.
  if op_ok = 1
    tran 10p 5n
    let drift_rail_mv = vecmax(abs(v(vdd) - v(vdd)[0]))*1e3
    let drift_gate_mv = vecmax(abs(v(gate_t) - v(gate_t)[0]))*1e3
    echo "loop $level: drift over 5 ns, rail $&drift_rail_mv mV, GATE $&drift_gate_mv mV"
    if (drift_rail_mv gt 2) or (drift_gate_mv gt 2)
      echo "loop $level: the operating point does not hold"
      let op_ok = 0
    end
  end

  * A failed operating point falls back to a 10 us pseudo-transient, whose end is no
  * equilibrium: at tt its divider tap sat 1.6 % low and the rail then moved 7 mV in 5 us.
  if op_ok = 1
    tran 10n 5u
    let settle_rail_mv = vecmax(abs(v(vdd) - v(vdd)[0]))*1e3
    let settle_end = length(time) - 1
    let settle_arm = v(xtrig.xdriver.arm)[settle_end]
    let settle_vdd = v(vdd)[settle_end]
    echo "loop $level: drift over 5 us, rail $&settle_rail_mv mV"
    if settle_rail_mv gt 1
      echo "loop $level: the operating point is no equilibrium"
      let op_ok = 0
    end
    if settle_arm lt 0.8*settle_vdd
      echo "loop $level: the flag falls within 5 us"
      let op_ok = 0
    end
  end

  if op_ok = 1
    * voltage injection
    ac dec 50 10 100g
    let tv = -v(gate_t)/v(gate_a)
    set ac_v = $curplot

    * current injection
    alterparam vac=0
    alterparam iac=1
    reset
    ac dec 50 10 100g
    let ifwd = -i(vprobe)
    let ti = -(ifwd - 1)/ifwd
    let tloop = ({$ac_v}.tv*ti - 1)/({$ac_v}.tv + ti + 2)
    let tmag = mag(tloop)
    let tph = cph(tloop)*180/pi
    let tph = tph - 360*floor((tph[0] + 180)/360)
    let tdc = tmag[0]
    let tdc_db = db(tdc)
    let tph0 = tph[0]
    echo "loop $level: loop gain at 10 Hz $&tdc_db dB, phase $&tph0 deg"

    * every unity crossing, the least margin of them
    let npts = length(tmag)
    let pm_least = 1000
    let fc_least = 0
    let k = 1
    while k < npts
      let m0 = tmag[k-1]
      let m1 = tmag[k]
      if ((m0 ge 1) and (m1 lt 1)) or ((m0 lt 1) and (m1 ge 1))
        let w = ln(m0)/(ln(m0) - ln(m1))
        let phc = tph[k-1] + w*(tph[k] - tph[k-1])
        let fc = exp(ln(real(frequency[k-1])) + w*(ln(real(frequency[k])) - ln(real(frequency[k-1]))))
        let pmc = 180 - abs(phc)
        if pmc lt pm_least
          let pm_least = pmc
          let fc_least = fc
        end
      end
      let k = k + 1
    end

    if abs(tph0) gt 90
      echo "loop $level: positive feedback at 10 Hz"
    else
      if tdc lt 1
        echo "loop $level: loop gain under unity at 10 Hz, so the rail is not regulated"
      else
        if pm_least lt 1000
          let pm_values[idx] = pm_least
          let fc_values[idx] = fc_least/1e6
          let pm_found[idx] = 1
        else
          echo "loop $level: no unity crossing below 100 GHz"
        end
      end
    end
  end
  if (op_ok = 0) and (op_disarmed[idx] = 0)
    * transient stand-in: from an unpowered rail, 2.5 us to settle in the tail, then a 5 % step
    * of the current. The rail may climb from V_rel to V_reg as slowly as a few volts a microsecond.
    let by_step[idx] = 1
    let istep_a = 0.05*itail_a
    set istep_now = "$&istep_a"
    alterparam vac=0
    alterparam iac=0
    alterparam istep = $istep_now
    reset
    tran 0.1n 2.8u uic
    let ia = i(vsense)
    meas tran ia_before avg ia from=2.4u to=2.5u
    meas tran ia_after avg ia from=2.7u to=2.8u
    meas tran ia_peak max ia from=2.5u to=2.7u
    meas tran rail_before_pp pp v(vdd) from=2.3u to=2.5u
    meas tran rail_before avg v(vdd) from=2.4u to=2.5u
    meas tran gate_before avg v(gate_t) from=2.4u to=2.5u
    meas tran trig_before avg v(xtrig.trig) from=2.4u to=2.5u
    let reached_end = time[length(time) - 1] ge 2.8u - 1p
    let measured = length(ia_before) + length(ia_after) + length(ia_peak) + length(rail_before_pp) + length(rail_before) + length(gate_before) + length(trig_before)
    if reached_end and (measured = 7)
      let rise = ia_after - ia_before
      let rail_pp_mv = rail_before_pp*1e3
      echo "loop $level: before the step, rail $&rail_before V with $&rail_pp_mv mV of swing, GATE $&gate_before V, TRIG $&trig_before V"
      let regulating = (gate_before gt 0.2) and (gate_before lt rail_before - 0.05)
      if regulating = 0
        echo "loop $level: GATE is not part way up, so the rail is not regulated"
      end
      if (rise gt 0.5*istep_a) and (rail_before_pp lt 10m) and regulating
        let overshoot = (ia_peak - ia_after)/rise
        if overshoot gt 1e-3
          let lno = ln(overshoot)
          let zeta = -lno/sqrt(pi*pi + lno*lno)
        else
          let zeta = 1
        end
        let pm_values[idx] = atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))*180/pi
        let pm_found[idx] = 1
        let overshoot_pct = overshoot*100
        echo "loop $level: step overshoot $&overshoot_pct %"
      else
        if regulating
          echo "loop $level: the rail does not settle before the step, or the array does not take the step"
        end
      end
    else
      echo "loop $level: step transient failed"
    end
    unlet ia_before ia_after ia_peak rail_before_pp rail_before gate_before trig_before
  end
  let idx = idx + 1
end

* figures, each printed only if its own level produced it
let idx = 0
foreach level 5ma 20ma 500ma 1a
  if by_step[idx] = 1
    echo "loop $level: method step overshoot"
  else
    echo "loop $level: method AC loop gain"
  end
  if pm_found[idx] = 1
    let pm = pm_values[idx]
    echo "pm_{$level}_deg = $&pm"
    if by_step[idx] = 0
      let fc = fc_values[idx]
      echo "fc_{$level}_mhz = $&fc"
    else
      echo "fc_{$level}_mhz = failed"
    end
  else
    echo "pm_{$level}_deg = failed"
    echo "fc_{$level}_mhz = failed"
  end
  let idx = idx + 1
end

* least of the four, failed if any failed
if vecmin(pm_found) = 1
  let pm_deg = vecmin(pm_values)
  echo "pm_deg = $&pm_deg"
else
  echo "pm_deg = failed"
end
.endc
.end
