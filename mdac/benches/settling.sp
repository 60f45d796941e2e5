Settling of mdac_ota in the clocked amplify network, alternating full-scale residues

* Until mdac_sc exists, the stage's capacitors and switches and the next stage's input are drawn here
* as in the loop bench, with the kit's devices: Cs and Cf of four 9.08 um units as in mdac/sizing/devices.py,
* the next stage's 2C, its two comparators as INPUT_CAP of mdac/comparator.py each and the wiring
* allowance of the sizing. Bootstrapped switches take their gate from an ideal source at the node plus
* VDD while their phase is high and from VSS otherwise, which stands in for the bootstrap circuits of
* mdac_sc.
.param cmfb_start = {vdd - 0.5}
.param comparator_cap = 0.12p
.param wiring_cap = 0.13p
.param unit_side = 9.08u
.param warm_periods = 16

* SUPPLIES AND REFERENCES
* The references are ideal, as in the loop bench, where their 25 ohm stopped the CMFB transient on a
* PH1 edge at three of five corners.
Vdd vdd 0 {vdd}
Vcm vcm 0 0.6
Vrefp vrefp 0 0.85
Vrefn vrefn 0 0.35
Ibias vdd ibias 10u
Vwarm warm 0 {warm_periods}  ; read by the control block, must be even

* CLOCK PHASES, INPUT AND DECISION
* The control block writes every waveform below as a PWL, so that the stretched amplify phases hold
* no edges and the simulator can take long steps through them. Vgrid only places time points, every
* 0.5 ns through the measured amplify phases, because with longer steps the residue at the PH2E fall
* came out up to 70 uV off while the 500 ns value stayed within 2 uV.
Vph1 ph1 0 pwl(0 0 1 0)
Vph1e ph1e 0 pwl(0 0 1 0)
Vph2 ph2 0 pwl(0 0 1 0)
Vph2e ph2e 0 pwl(0 0 1 0)
Bph1b ph1b 0 v = v(vdd) - v(ph1)
Vdec dec 0 pwl(0 1 1 1)
Vinp insp 0 pwl(0 0.845 1 0.845)
Rinp insp inp 50
Vinn insn 0 pwl(0 0.355 1 0.355)
Rinn insn inn 50
Vgrid grid 0 pwl(0 0 1 0)
Rgrid grid 0 1

* OP AMP, CM SENSE JOINED TO THE OUTPUTS
X1 sp sn outp outn outp outn vcm vcmi ibias ph1 vdd 0 mdac_ota
* The outputs start at VCM, which lets the CMFB settle in about 16 periods at every corner.
.ic v(x1.cmfb) = {cmfb_start} v(outp) = 0.6 v(outn) = 0.6

* POSITIVE HALF, SUMMING NODE SN
XCFP1 sn fbp cap_cmim w={unit_side} l={unit_side}
XCFP2 sn fbp cap_cmim w={unit_side} l={unit_side}
XCFP3 sn fbp cap_cmim w={unit_side} l={unit_side}
XCFP4 sn fbp cap_cmim w={unit_side} l={unit_side}
XCSP1 sn dacp cap_cmim w={unit_side} l={unit_side}
XCSP2 sn dacp cap_cmim w={unit_side} l={unit_side}
XCSP3 sn dacp cap_cmim w={unit_side} l={unit_side}
XCSP4 sn dacp cap_cmim w={unit_side} l={unit_side}
XMFLIPP fbp gflipp outp 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=5
XMINFP fbp ginp inp 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=5
XMINSP dacp ginp inp 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=5
XMTOPP sn ph1e vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=10
XMREFPP dacp gpp vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=5
XMREFNP dacp gnp vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=3
XMZEROP dacp 0 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=5

* NEGATIVE HALF, SUMMING NODE SP
XCFN1 sp fbn cap_cmim w={unit_side} l={unit_side}
XCFN2 sp fbn cap_cmim w={unit_side} l={unit_side}
XCFN3 sp fbn cap_cmim w={unit_side} l={unit_side}
XCFN4 sp fbn cap_cmim w={unit_side} l={unit_side}
XCSN1 sp dacn cap_cmim w={unit_side} l={unit_side}
XCSN2 sp dacn cap_cmim w={unit_side} l={unit_side}
XCSN3 sp dacn cap_cmim w={unit_side} l={unit_side}
XCSN4 sp dacn cap_cmim w={unit_side} l={unit_side}
XMFLIPN fbn gflipn outn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=5
XMINFN fbn ginn inn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=5
XMINSN dacn ginn inn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=5
XMTOPN sp ph1e vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=10
XMREFPN dacn gpn vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=5
XMREFNN dacn gnn vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=3
XMZERON dacn 0 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=5

* OUTPUT RESET TO VCM IN PH1
* Each gate is 4.2 kohm per 2 um / 4 um pair at 0.6 V at slow_hot, so four pairs reset the outputs
* with about 1.5 ns against 24 ns of PH1.
XMRSTNP outp ph1 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=4
XMRSTPP outp ph1b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=8
XMRSTNN outn ph1 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=4
XMRSTPN outn ph1b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=8

* SWITCH GATES
* dec is 1 while the sub-DAC holds D = +1, when Cs of the positive half sits on VREFP and Cs of the
* negative half on VREFN, and 0 for D = -1.
Bginp ginp 0 v = v(ph1) / v(vdd) * (v(inp) + v(vdd))
Bginn ginn 0 v = v(ph1) / v(vdd) * (v(inn) + v(vdd))
Bgflipp gflipp 0 v = v(ph2) / v(vdd) * (v(outp) + v(vdd))
Bgflipn gflipn 0 v = v(ph2) / v(vdd) * (v(outn) + v(vdd))
Bgpp gpp 0 v = v(vdd) - v(ph2) * v(dec)
Bgnp gnp 0 v = v(ph2) * (1 - v(dec))
Bgpn gpn 0 v = v(vdd) - v(ph2) * (1 - v(dec))
Bgnn gnn 0 v = v(ph2) * v(dec)

* NEXT STAGE, SAMPLING IN OUR PH2
* The next stage's capacitors float through our PH1, as in its amplify phase, and connect again holding
* the previous residue. The top plates sit at our own VCMI, which the control block copies into Vcmin.
* An E source that followed VCMI made the loop bench's transient stop on its first steps.
Vcmin vcmin 0 0.6
XMNSP outp gnsp nbsp 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=5
XMNFP outp gnsp nbfp 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=5
Bgnsp gnsp 0 v = v(ph2) / v(vdd) * (v(outp) + v(vdd))
XCNSP1 ntp nbsp cap_cmim w={unit_side} l={unit_side}
XCNSP2 ntp nbsp cap_cmim w={unit_side} l={unit_side}
XCNSP3 ntp nbsp cap_cmim w={unit_side} l={unit_side}
XCNSP4 ntp nbsp cap_cmim w={unit_side} l={unit_side}
XCNFP1 ntp nbfp cap_cmim w={unit_side} l={unit_side}
XCNFP2 ntp nbfp cap_cmim w={unit_side} l={unit_side}
XCNFP3 ntp nbfp cap_cmim w={unit_side} l={unit_side}
XCNFP4 ntp nbfp cap_cmim w={unit_side} l={unit_side}
XMNTP ntp ph2e vcmin 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=10
XMNSN outn gnsn nbsn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=5
XMNFN outn gnsn nbfn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=5
Bgnsn gnsn 0 v = v(ph2) / v(vdd) * (v(outn) + v(vdd))
XCNSN1 ntn nbsn cap_cmim w={unit_side} l={unit_side}
XCNSN2 ntn nbsn cap_cmim w={unit_side} l={unit_side}
XCNSN3 ntn nbsn cap_cmim w={unit_side} l={unit_side}
XCNSN4 ntn nbsn cap_cmim w={unit_side} l={unit_side}
XCNFN1 ntn nbfn cap_cmim w={unit_side} l={unit_side}
XCNFN2 ntn nbfn cap_cmim w={unit_side} l={unit_side}
XCNFN3 ntn nbfn cap_cmim w={unit_side} l={unit_side}
XCNFN4 ntn nbfn cap_cmim w={unit_side} l={unit_side}
XMNTN ntn ph2e vcmin 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=10

* NEXT STAGE'S COMPARATORS AND WIRING
Ccompp outp 0 {2 * comparator_cap}
Ccompn outn 0 {2 * comparator_cap}
Cwirep outp 0 {wiring_cap}
Cwiren outn 0 {wiring_cap}

.control
* LIMITS AND RESULTS KEPT ACROSS ANALYSES
* The residue at the end of the 500 ns amplify must lie within 5 mV of 2 Vin - D Vref. The static
* gain error (about 0.15 mV at 80 dB and f = 0.35), charge injection and a systematic op amp offset of up
* to 1.5 mV at the input fit in that, while a wrong DAC level, a switch left open or an op amp out of its
* linear range moves the residue by tens of millivolts or more. The warm-up limit is the stage bench's
* 2 mV from one conversion to the next. The two periods that the return check compares must end their
* amplify within 20 uV, a fourteenth of the 0.29 mV that the row allows at the output. The settling band
* is the sizing's 0.03 % of Vref.
set numdgt = 10
setplot const
let lsb = 1.0 / 1024
let ideal_residue = 0.48
let residue_tolerance = 5m
let drift_limit = 2m
let return_limit = 20u
let settle_band = 150u
let drive_fraction = 0.9
let warm_count = 0
let vcmi_start = 0
let supply = 0
let start_plus = 0
let start_minus = 0
let stop = 0

* NEXT STAGE'S VCMI
op
let const.warm_count = floor(v(warm) + 0.5)
let const.vcmi_start = v(vcmi)
let const.supply = v(vdd)
alter vcmin dc = $&const.vcmi_start

* CLOCK SCHEDULE
* Even periods sample +0.49 V (D = +1) and odd ones -0.49 V (D = -1), so every residue starts from the
* opposite one. warm_periods normal periods come first. Period warm_periods (D = +1) and period
* warm_periods + 3 (D = -1) amplify for 500 ns and hold PH2E until 3.5 ns later, with two normal
* periods between them. The input and the decision change with PH1 rise, while every DAC switch is off.
let count = warm_count + 4
let hold = 480n
let ph1_points = vector(8 * count)
let ph1e_points = vector(8 * count)
let ph2_points = vector(8 * count)
let ph2e_points = vector(8 * count)
let dec_points = vector(4 * count)
let inp_points = vector(4 * count)
let inn_points = vector(4 * count)
let grid_points = vector(2000)
let g = 0
let s = 0
let k = 0
while k < count
  let sign = 1 - 2 * (k - 2 * floor(k / 2))
  let extra = 0
  let fine = 0
  if k = warm_count - 1
    let fine = 1
  end
  if k = warm_count
    let extra = hold
    let fine = 1
    let const.start_plus = s
  end
  if k = warm_count + 3
    let extra = hold
    let fine = 1
    let const.start_minus = s
  end
  let i = 8 * k
  let ph1_points[i] = s
  let ph1_points[i + 1] = 0
  let ph1_points[i + 2] = s + 0.1n
  let ph1_points[i + 3] = supply
  let ph1_points[i + 4] = s + 24n
  let ph1_points[i + 5] = supply
  let ph1_points[i + 6] = s + 24.1n
  let ph1_points[i + 7] = 0
  let ph1e_points[i] = s
  let ph1e_points[i + 1] = 0
  let ph1e_points[i + 2] = s + 0.1n
  let ph1e_points[i + 3] = supply
  let ph1e_points[i + 4] = s + 23.5n
  let ph1e_points[i + 5] = supply
  let ph1e_points[i + 6] = s + 23.6n
  let ph1e_points[i + 7] = 0
  let ph2_points[i] = s + 25n
  let ph2_points[i + 1] = 0
  let ph2_points[i + 2] = s + 25.1n
  let ph2_points[i + 3] = supply
  let ph2_points[i + 4] = s + 49n + extra
  let ph2_points[i + 5] = supply
  let ph2_points[i + 6] = s + 49.1n + extra
  let ph2_points[i + 7] = 0
  let ph2e_points[i] = s + 25n
  let ph2e_points[i + 1] = 0
  let ph2e_points[i + 2] = s + 25.1n
  let ph2e_points[i + 3] = supply
  let ph2e_points[i + 4] = s + 48.5n + extra
  let ph2e_points[i + 5] = supply
  let ph2e_points[i + 6] = s + 48.6n + extra
  let ph2e_points[i + 7] = 0
  let i = 4 * k
  let dec_points[i] = s
  let dec_points[i + 2] = s + 0.1n
  let dec_points[i + 3] = (1 + sign) / 2
  let dec_points[i + 1] = (1 - sign) / 2
  let inp_points[i] = s
  let inp_points[i + 1] = 0.6 - 0.245 * sign
  let inp_points[i + 2] = s + 0.1n
  let inp_points[i + 3] = 0.6 + 0.245 * sign
  let inn_points[i] = s
  let inn_points[i + 1] = 0.6 + 0.245 * sign
  let inn_points[i + 2] = s + 0.1n
  let inn_points[i + 3] = 0.6 - 0.245 * sign
  if fine = 1
    let t = s + 25.5n
    let last = s + 49n
    if extra > 0
      let last = s + 100n
    end
    while t < last
      let grid_points[g] = t
      let grid_points[g + 1] = 0
      let g = g + 2
      let t = t + 0.5n
    end
  end
  let s = s + 50n + extra
  let k = k + 1
end
let grid_points[g] = s
let grid_points[g + 1] = 0
let grid_points = grid_points[0, g + 1]
alter @vph1[pwl] = ph1_points
alter @vph1e[pwl] = ph1e_points
alter @vph2[pwl] = ph2_points
alter @vph2e[pwl] = ph2e_points
alter @vdec[pwl] = dec_points
alter @vinp[pwl] = inp_points
alter @vinn[pwl] = inn_points
alter @vgrid[pwl] = grid_points

* WARM-UP AND THE TWO STRETCHED AMPLIFIES
* Away from the measured phases the step may grow to 5 ns.
let const.stop = const.start_minus + 526n
tran 0.5n $&const.stop 0 5n
let period = 50n
let start_plus = const.start_plus
let start_minus = const.start_minus
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn)) / 2

* WARM-UP CHECK
* The output common mode at the end of amplify, compared between the last two periods of each sign,
* because unequal halves make it alternate from one period to the next.
let t = start_plus - 3 * period + 48.5n
meas tran cm_minus_before find vc at=$&t
let t = start_plus - 2 * period + 48.5n
meas tran cm_plus_before find vc at=$&t
let t = start_plus - period + 48.5n
meas tran cm_minus_last find vc at=$&t
meas tran vd_minus_last find vd at=$&t
let t = start_plus + 48.5n
meas tran cm_plus_last find vc at=$&t
let drift = max(abs(cm_plus_last - cm_plus_before), abs(cm_minus_last - cm_minus_before))
let output_cm_drift_mv = 1000 * drift
print output_cm_drift_mv
if drift > drift_limit
  echo "Error: the output common mode still moves by $&output_cm_drift_mv mV between periods of one sign after the warm-up"
end

* RETURN AFTER THE FIRST STRETCH
* Two normal periods separate the stretches. The second measured period must reach the end of its
* amplify as a period of the warm-up does, or its error would belong to another state.
let t = start_minus + 48.5n
meas tran vd_minus_return find vd at=$&t
meas tran cm_minus_return find vc at=$&t
let return_diff_uv = 1e6 * abs(vd_minus_return - vd_minus_last)
let return_cm_uv = 1e6 * abs(cm_minus_return - cm_minus_last)
print return_diff_uv
print return_cm_uv
if return_diff_uv > 1e6 * return_limit
  echo "Error: the second stretched period ends its amplify $&return_diff_uv uV away from the warm-up's"
end

* GATE DRIVE OF THE SWITCHES THAT ARE ON
* Bootstrapped switches are judged by gate-source voltage, the others by their gate's distance from
* the rail that turns them off. Each is read in the middle of its phase, and the PH2 switches at the end
* of the 500 ns amplify too.
let drive_input_p = v(ginp) - v(inp)
let drive_input_n = v(ginn) - v(inn)
let drive_reset_p = v(vdd) - v(ph1b)
let drive_flip_p = v(gflipp) - v(outp)
let drive_flip_n = v(gflipn) - v(outn)
let drive_next_p = v(gnsp) - v(outp)
let drive_next_n = v(gnsn) - v(outn)
let drive_vrefp_p = v(vdd) - v(gpp)
let drive_vrefp_n = v(vdd) - v(gpn)
let least_drive = const.supply
let t = start_plus + 12n
foreach switch drive_input_p drive_input_n ph1e ph1 drive_reset_p
  meas tran drive find $switch at=$&t
  let least_drive = min(least_drive, drive)
end
foreach at 36n 520n
  let t = start_plus + $at
  foreach switch drive_flip_p drive_flip_n drive_next_p drive_next_n ph2e drive_vrefp_p gnn
    meas tran drive find $switch at=$&t
    let least_drive = min(least_drive, drive)
  end
  let t = start_minus + $at
  foreach switch drive_vrefp_n gnp
    meas tran drive find $switch at=$&t
    let least_drive = min(least_drive, drive)
  end
end
let gate_drive_fraction = least_drive / const.supply
print gate_drive_fraction
if gate_drive_fraction < drive_fraction
  echo "Error: a switch that should be on has only $&least_drive V of gate drive"
end

* EACH SIGN
* The start level of a side is its extreme in the first 3 ns of amplify, after the next stage's
* capacitors have shared their charge. At PH2 rise the bootstrapped gates kick both outputs up by up to
* 0.1 V for a few tenths of a nanosecond, so the rising side's slope is taken between the last crossings
* of 20 % and 60 % of its step before it first reaches 90 %. The slew time ends where the rising side's
* slope falls to 1/e of that slope, which for a ramp that hands over to one time constant is the step
* over the slope. The settling time ends where the differential output enters the band around its
* 500 ns value for good.
let output_step_v = 0
let slope_v_per_us = 1e6
let slew_ns = 0
let settle_ns = 0
let error_lsb = 0
foreach sign 1 -1
  if $sign = 1
    set name = plus
    let start = start_plus
    let target = ideal_residue
    set rising = outp
    set falling = outn
  else
    set name = minus
    let start = start_minus
    let target = -ideal_residue
    set rising = outn
    set falling = outp
  end
  let t0 = start + 25n
  let t1 = start + 28n
  let t_end = start + 48.5n
  let t_final = start + 25n + 500n
  meas tran start_diff find vd at=$&t0
  let start_{$name}_v = start_diff
  print start_{$name}_v
  meas tran short find vd at=$&t_end
  meas tran final find vd at=$&t_final
  let error_v = abs(short - final)
  let error_sign_lsb = error_v / 2 / lsb
  let residue_{$name}_v = final
  print residue_{$name}_v
  let error_{$name}_lsb = error_sign_lsb
  print error_{$name}_lsb
  if abs(final - target) > residue_tolerance
    echo "Error: the $name residue ends the 500 ns amplify at $&final V"
  end
  let error_lsb = max(error_lsb, error_sign_lsb)

  * STEP AND SLOPE
  meas tran rise_start min v($rising) from=$&t0 to=$&t1
  meas tran fall_start max v($falling) from=$&t0 to=$&t1
  meas tran rise_final find v($rising) at=$&t_final
  meas tran fall_final find v($falling) at=$&t_final
  let rise_step = rise_final - rise_start
  let fall_step = fall_start - fall_final
  let step = max(rise_step, fall_step)
  let step_{$name}_v = step
  print step_{$name}_v
  let output_step_v = max(output_step_v, step)
  let low = rise_start + 0.2 * rise_step
  let high = rise_start + 0.6 * rise_step
  let top = rise_start + 0.9 * rise_step
  meas tran t_top when v($rising)=$&top rise=1 from=$&t0
  meas tran t_low when v($rising)=$&low cross=last from=$&t0 to=$&t_top
  meas tran t_high when v($rising)=$&high cross=last from=$&t0 to=$&t_top
  let slope = (high - low) / (t_high - t_low) / 1e6
  let slope_{$name}_v_per_us = slope
  print slope_{$name}_v_per_us
  let slope_v_per_us = min(slope_v_per_us, slope)

  * SLEW AND SETTLING TIMES
  let rate = deriv(v($rising))
  let rate_end = slope * 1e6 / exp(1)
  meas tran t_slew when rate=$&rate_end fall=1 from=$&t_low
  let slew = 1e9 * (t_slew - t0)
  let slew_{$name}_ns = slew
  print slew_{$name}_ns
  let slew_ns = max(slew_ns, slew)
  let distance = abs(vd - final)
  meas tran t_settle when distance=$&settle_band cross=last from=$&t0 to=$&t_final
  let settle = 1e9 * (t_settle - t0)
  let settle_{$name}_ns = settle
  print settle_{$name}_ns
  let settle_ns = max(settle_ns, settle)
end

* WORST OF THE TWO SIGNS
print error_lsb
print output_step_v
print slope_v_per_us
print slew_ns
print settle_ns
.endc
.end
