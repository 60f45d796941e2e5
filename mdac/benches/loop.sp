Loop gain of mdac_ota in the amplify configuration, differential and common mode, in each DAC state

* Until mdac_sc exists, the stage's capacitors and switches and the next stage's input are drawn here
* with the kit's devices: Cs and Cf of four 9.08 um units as in mdac/sizing/devices.py, the next stage's 2C in
* its sampling state, its two comparators as INPUT_CAP of mdac/comparator.py each and the wiring
* allowance of the sizing. Bootstrapped switches take their gate from an ideal source at the node plus
* VDD, which stands in for the bootstrap circuits of mdac_sc.
.param cm_shift = 0
.param output_level = 0
.param cmfb_start = {vdd - 0.5}
.param comparator_cap = 0.12p
.param wiring_cap = 0.13p
.param unit_side = 9.08u

* SUPPLIES AND REFERENCES
* The references are ideal. Through their 25 ohm the CMFB transient stopped on a PH1 edge at three of
* five corners (timestep too small at the reference node), and in series with Cs the 25 ohm moves the
* loop only near 12 GHz.
Vdd vdd 0 {vdd}
Vcm vcm 0 0.6
Vrefp vrefp 0 0.85
Vrefn vrefn 0 0.35
Vin vin 0 0.6
Ibias vdd ibias 10u
Vph1 ph1 0 dc 0 pulse(0 {vdd} 0 0.1n 0.1n 23.9n 50n)

* OP AMP
X1 sp sn oap oan senp senn vcm vcmi ibias ph1 vdd 0 mdac_ota

* DIFFERENTIAL PROBE, OP AMP OUTPUTS TO THE NETWORK
Vdmp oap outp dc 0 ac 0
Vdmn oan outn dc 0 ac 0
Idmp 0 outp dc 0 ac 0
Idmn 0 outn dc 0 ac 0

* COMMON-MODE PROBE, OUTPUTS TO THE SENSE PINS
Vcmp outp senp dc 0 ac 0
Vcmn outn senn dc 0 ac 0
Icmp 0 senp dc 0 ac 0
Icmn 0 senn dc 0 ac 0

* CMFB DC LOOP
* Bcmloop copies x1.cmfb in the transient, so that Rcmloop and Lcmloop carry no current and the CMFB
* settles by itself. In the operating points Lcmloop is a short, and Bcmloop either sets x1.cmfb where
* the output common mode meets Vcmtarget or holds it at Vcmref. Rcmloop keeps the copy from shorting
* the node to itself at DC. At 1 GH the inductor would resonate with the node's 1 pF near 5 Hz, so it is
* 1e13 H, which moves the resonance to 0.05 Hz. Vcmcopy is 1 in the transient alone. Newton's method
* starts every node at 0 V, and a copy in its first step left x1.cmfb without a DC path (singular matrix).
Vcmcopy cmcopy 0 0
Vcmgain cmgain 0 0
Vcmref cmref 0 {cmfb_start}
Vcmtarget cmtarget 0 0.6
Bcmloop cmdrive 0 v = (1 - v(cmcopy)) * (v(cmref) + v(cmgain) * ((v(outp) + v(outn)) / 2 - v(cmtarget)))
+ + v(cmcopy) * v(x1.cmfb)
Rcmloop cmdrive cmseries 1k
Lcmloop cmseries x1.cmfb 1e13
.ic v(x1.cmfb) = {cmfb_start}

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
XMINFP fbp 0 vin 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=5
XMINSP dacp 0 vin 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=5
XMTOPP sn 0 vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=10
XMREFPP dacp gpp vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=5
XMREFNP dacp gnp vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=3
XMZEROP dacp gzp vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=5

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
XMINFN fbn 0 vin 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=5
XMINSN dacn 0 vin 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=5
XMTOPN sp 0 vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=10
XMREFPN dacn gpn vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=5
XMREFNN dacn gnn vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=3
XMZERON dacn gzn vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=5

* SWITCH GATES
* The DAC gates start in the zero state, and the control block sets each state in turn.
Vgpp gpp 0 {vdd}
Vgnp gnp 0 0
Vgzp gzp 0 {0.6 + vdd}
Vgpn gpn 0 {vdd}
Vgnn gnn 0 0
Vgzn gzn 0 {0.6 + vdd}
Egflipp gflipp outp vdd 0 1
Egflipn gflipn outn vdd 0 1

* NEXT STAGE IN ITS SAMPLING STATE
* The next stage's top plates sit at our own VCMI, which the control block copies into Vcmin. An
* E source that followed VCMI made the transient stop on its first steps.
Vcmin vcmin 0 0.6
XMNSP outp gnsp nbsp 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=5
XMNFP outp gnsp nbfp 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=5
Egnsp gnsp outp vdd 0 1
XCNSP1 ntp nbsp cap_cmim w={unit_side} l={unit_side}
XCNSP2 ntp nbsp cap_cmim w={unit_side} l={unit_side}
XCNSP3 ntp nbsp cap_cmim w={unit_side} l={unit_side}
XCNSP4 ntp nbsp cap_cmim w={unit_side} l={unit_side}
XCNFP1 ntp nbfp cap_cmim w={unit_side} l={unit_side}
XCNFP2 ntp nbfp cap_cmim w={unit_side} l={unit_side}
XCNFP3 ntp nbfp cap_cmim w={unit_side} l={unit_side}
XCNFP4 ntp nbfp cap_cmim w={unit_side} l={unit_side}
XMNTP ntp vdd vcmin 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=10
XMNSN outn gnsn nbsn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=5
XMNFN outn gnsn nbfn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=5
Egnsn gnsn outn vdd 0 1
XCNSN1 ntn nbsn cap_cmim w={unit_side} l={unit_side}
XCNSN2 ntn nbsn cap_cmim w={unit_side} l={unit_side}
XCNSN3 ntn nbsn cap_cmim w={unit_side} l={unit_side}
XCNSN4 ntn nbsn cap_cmim w={unit_side} l={unit_side}
XCNFN1 ntn nbfn cap_cmim w={unit_side} l={unit_side}
XCNFN2 ntn nbfn cap_cmim w={unit_side} l={unit_side}
XCNFN3 ntn nbfn cap_cmim w={unit_side} l={unit_side}
XCNFN4 ntn nbfn cap_cmim w={unit_side} l={unit_side}
XMNTN ntn vdd vcmin 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=10

* NEXT STAGE'S COMPARATORS AND WIRING
Ccompp outp 0 {2 * comparator_cap}
Ccompn outn 0 {2 * comparator_cap}
Cwirep outp 0 {wiring_cap}
Cwiren outn 0 {wiring_cap}

* DC PATH, EACH SUMMING NODE FROM THE OPPOSITE OUTPUT
* The capacitors leave the summing nodes without a DC path, so Bdcp and Bdcn close the DC loop around
* the op amp at VCMI + cm_shift. The path reads the outputs behind the differential probe, so that its
* loop passes through the probe too. Its inductors stay at 1 nH, damped by 1 kohm, in the CMFB
* transient and are raised to 1 GH for the small-signal runs, where they are open at every frequency
* the probes read. At 1 GH in the transient, ngspice stopped on its first steps at most corners. The
* path replaces the output common mode by VCMI, because with the CMFB node held the op amp's
* common-mode gain is above one and a plain level shift would latch the loop at a rail.
Vlevel level 0 {output_level}
Bdcp dcp 0 v = v(vcmi) + cm_shift + (v(outn) - v(outp) + output_level) / 2
Rdcp dcp dcrp 1k
Ldcp dcrp sp 1n
Bdcn dcn 0 v = v(vcmi) + cm_shift + (v(outp) - v(outn) - output_level) / 2
Rdcn dcn dcrn 1k
Ldcn dcrn sn 1n

.control
* RESULTS KEPT ACROSS ANALYSES
setplot const
let target = 0
let cmfb_end = 0
let cmfb_found = 0
let probe = 0
let pm_deg = 1000
let cm_pm_deg = 1000
let ugf_mhz = 0
let cm_ugf_mhz = 0
let peaking_db = 0
let load_pf = 0
let feedback_factor = 0
let worst_state = 0
let state_pm = 0
let state_ugf = 0
let tv = 0
let ti = 0
let supply = 0
let vcmi_start = 0
let zero_gate = 0
let crossings = 0
let k = 0
let fraction = 0

* NEXT STAGE'S VCMI
op
let const.vcmi_start = v(vcmi)
alter vcmin dc = $&const.vcmi_start

* CMFB SETTLING, 60 CLOCK PERIODS, ZERO STATE
* The run ends 1 ns before the 61st PH1 rise, so the last value belongs to the amplify state.
alter vcmcopy dc = 1
tran 0.5n 2999n
let outcm = (v(outp) + v(outn)) / 2
meas tran cmfb_end find v(x1.cmfb) at=2999n
meas tran outcm_end find outcm at=2999n
meas tran outcm_period_before find outcm at=2949n
alter ldcp = 1G
alter ldcn = 1G
let output_cm_drift_mv = 1000 * abs(outcm_end - outcm_period_before)
echo "output_cm_drift_mv = $&output_cm_drift_mv"
if output_cm_drift_mv > 1
  echo "Error: the output common mode still moves by $&output_cm_drift_mv mV a period after 60 periods"
end

* OPERATING POINT ON THE DC LOOP
* From a cold start, operating points with the loop closed failed to converge on the extracted op amp,
* and the pseudo-transient that ngspice falls back to, which the inductor keeps far from DC, gave false
* points. A DC sweep therefore raises the loop gain from 0, where x1.cmfb is held at the transient's
* value, to 1000, each point starting from the one before. Every operating point checks that x1.cmfb
* sits at the drive.
let const.target = outcm_end
let const.cmfb_end = cmfb_end
echo "output_cm_end_v = $&const.target"
echo "cmfb_end_v = $&const.cmfb_end"
alter vcmtarget dc = const.target
alter vcmref dc = const.cmfb_end
alter vcmcopy dc = 0
dc vcmgain 0 1000 100
let last = length(v(x1.cmfb)) - 1
let const.cmfb_found = v(x1.cmfb)[last]
let cmfb_v = const.cmfb_found
let cm_loop_miss_mv = 1000 * abs((v(outp)[last] + v(outn)[last]) / 2 - const.target)
let cmfb_shift_mv = 1000 * abs(cmfb_v - const.cmfb_end)
let drive_gap_mv = 1000 * abs(v(cmdrive)[last] - cmfb_v)
let loop_gain = v(cmgain)[last]
echo "cmfb_v = $&cmfb_v"
echo "cm_loop_miss_mv = $&cm_loop_miss_mv"
echo "cmfb_shift_mv = $&cmfb_shift_mv"
if loop_gain < 999
  echo "Error: the DC loop's sweep stopped at a gain of $&loop_gain"
end
if drive_gap_mv > 1
  echo "Error: x1.cmfb sits $&drive_gap_mv mV from the DC loop's drive, so the operating point is no DC solution or the node draws over 1 uA"
end
if cm_loop_miss_mv > 1
  echo "Error: the DC loop leaves the output common mode $&cm_loop_miss_mv mV from the transient's"
end
if cmfb_shift_mv > 1
  echo "Error: the DC loop puts x1.cmfb $&cmfb_shift_mv mV from the transient's value"
end

* SENSE OF THE CMFB NODE
* A target 2 mV lower must be met by raising x1.cmfb, the gate of the PMOS loads.
let const.probe = const.target - 2m
alter vcmtarget dc = const.probe
dc vcmgain 0 1000 100
let last = length(v(x1.cmfb)) - 1
let probe_miss_mv = 1000 * abs((v(outp)[last] + v(outn)[last]) / 2 - const.probe)
let cmfb_step_mv = 1000 * (v(x1.cmfb)[last] - const.cmfb_found)
let drive_gap_mv = 1000 * abs(v(cmdrive)[last] - v(x1.cmfb)[last])
let loop_gain = v(cmgain)[last]
echo "probe_miss_mv = $&probe_miss_mv"
echo "cmfb_step_mv = $&cmfb_step_mv"
if loop_gain < 999
  echo "Error: the DC loop's sweep stopped at a gain of $&loop_gain"
end
if drive_gap_mv > 1
  echo "Error: x1.cmfb sits $&drive_gap_mv mV from the DC loop's drive, so the operating point is no DC solution or the node draws over 1 uA"
end
if probe_miss_mv > 1
  echo "Error: the DC loop leaves the output common mode $&probe_miss_mv mV from a target 2 mV lower"
end
if cmfb_step_mv <= 0
  echo "Error: x1.cmfb does not rise as the output common mode is lowered, so the DC loop is positive feedback"
end

* HELD OPERATING POINT
alter vcmgain dc = 0
alter vcmref dc = const.cmfb_found
op
let drive_gap_mv = 1000 * abs(v(cmdrive) - v(x1.cmfb))
if drive_gap_mv > 1
  echo "Error: x1.cmfb sits $&drive_gap_mv mV from the DC loop's drive, so the operating point is no DC solution or the node draws over 1 uA"
end
let held_output_cm_v = (v(outp) + v(outn)) / 2
let held_cm_shift_mv = 1000 * abs(held_output_cm_v - const.target)
echo "held_cm_shift_mv = $&held_cm_shift_mv"
if held_cm_shift_mv > 2
  echo "Error: the held operating point moves the output common mode by $&held_cm_shift_mv mV from the transient"
end

* DAC STATES
* In state 1 Cs of the positive half sits on VREFP and Cs of the negative half on VREFN, in state -1
* the reverse.
let const.supply = v(vdd)
let const.zero_gate = 0.6 + const.supply
foreach state 1 0 -1
  alter vgpp dc = 0.0
  alter vgnp dc = 0.0
  alter vgzp dc = 0.0
  alter vgpn dc = $&const.supply
  alter vgnn dc = 0.0
  alter vgzn dc = 0.0
  if $state = 1
    alter vgpp dc = 0.0
    alter vgnn dc = $&const.supply
  end
  if $state = 0
    alter vgpp dc = $&const.supply
    alter vgzp dc = $&const.zero_gate
    alter vgzn dc = $&const.zero_gate
  end
  if $state = -1
    alter vgpp dc = $&const.supply
    alter vgnp dc = $&const.supply
    alter vgpn dc = 0.0
  end

  * OPERATING POINT
  op
  let drive_gap_mv = 1000 * abs(v(cmdrive) - v(x1.cmfb))
  if drive_gap_mv > 1
    echo "Error: x1.cmfb sits $&drive_gap_mv mV from the DC loop's drive, so the operating point is no DC solution or the node draws over 1 uA"
  end
  let output_cm_v = (v(oap) + v(oan)) / 2
  let output_diff_v = v(oap) - v(oan)
  let input_cm_v = (v(sp) + v(sn)) / 2
  let vcmi_v = v(vcmi)
  let flip_vgs_v = v(gflipp) - v(outp)
  let next_input_vgs_v = v(gnsp) - v(outp)
  let next_top_vgs_v = v(vdd) - v(vcmin)
  echo "output_cm_v = $&output_cm_v"
  echo "output_diff_v = $&output_diff_v"
  echo "input_cm_v = $&input_cm_v"
  echo "vcmi_v = $&vcmi_v"
  echo "flip_vgs_v = $&flip_vgs_v"
  echo "next_input_vgs_v = $&next_input_vgs_v"
  echo "next_top_vgs_v = $&next_top_vgs_v"
  if abs(output_cm_v - 0.6) > 0.05
    echo "Error: the output common mode sits at $&output_cm_v V in the $state state"
  end
  if abs(output_diff_v - v(level)) > 0.01
    echo "Error: the differential output sits at $&output_diff_v V in the $state state"
  end
  if flip_vgs_v < 0.9 * v(vdd)
    echo "Error: the flip switch has only $&flip_vgs_v V of gate drive"
  end
  if next_input_vgs_v < 0.9 * v(vdd)
    echo "Error: the next stage's input switch has only $&next_input_vgs_v V of gate drive"
  end

  * DIFFERENTIAL VOLTAGE INJECTION
  alter vdmp acmag = 0.5
  alter vdmn acmag = 0.5
  alter vdmn acphase = 180
  ac dec 100 100 10g
  let const.tv = -(v(oap) - v(oan)) / (v(outp) - v(outn))
  alter vdmp acmag = 0
  alter vdmn acmag = 0

  * DIFFERENTIAL CURRENT INJECTION
  * The load per side is the network's driving-point capacitance at 10 MHz, and the feedback factor
  * is the summing nodes' share of the output there, both from the same run.
  alter idmp acmag = 0.5
  alter idmn acmag = 0.5
  alter idmn acphase = 180
  ac dec 100 100 10g
  let amp_current = i(vdmp) - i(vdmn)
  let const.ti = -amp_current / (amp_current + 1)
  let net_admittance = (amp_current + 1) / (v(outp) - v(outn))
  let load_f = imag(net_admittance) / (2 * pi * real(frequency))
  meas ac state_load find load_f at=10meg
  let feedback = real((v(sn) - v(sp)) / (v(outp) - v(outn)))
  meas ac state_feedback find feedback at=10meg
  alter idmp acmag = 0
  alter idmn acmag = 0

  * LOOP GAIN, MIDDLEBROOK'S FORM OF THE TWO INJECTIONS
  let loop = (const.tv * const.ti - 1) / (const.tv + const.ti + 2)
  wrdata loop_gain_state{$state}.txt loop
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  let closed = loop / (1 + loop)
  let closed_db = db(closed)
  let state_peaking = vecmax(closed_db)
  * Leakage of the off switches makes the loop gain fall again below a few kilohertz, so its sense
  * is judged where it is largest.
  let peak_db = vecmax(loop_db)
  let const.k = 0
  while loop_db[const.k] < peak_db
    let const.k = const.k + 1
  end
  let peak_real = real(loop[const.k])
  if peak_db < 20
    echo "Error: the loop gain never exceeds 20 dB in the $state state"
  end
  if peak_real <= 0
    echo "Error: the loop gain is positive feedback where it is largest in the $state state"
  end

  * CROSSOVER AND MARGIN
  * Every fall of the loop gain through 0 dB is a crossover, and the margin is the least of them.
  let const.crossings = 0
  let const.state_pm = 1000
  let const.k = 1
  let points = length(loop_db)
  while const.k < points
    let above = loop_db[const.k - 1]
    let below = loop_db[const.k]
    if above >= 0
      if below < 0
        let const.fraction = above / (above - below)
        let crossing_deg = loop_deg[const.k - 1] + const.fraction * (loop_deg[const.k] - loop_deg[const.k - 1])
        let crossing_pm = 180 + crossing_deg
        if crossing_pm < const.state_pm
          let const.state_pm = crossing_pm
          let const.state_ugf = 1e-6 * real(frequency[const.k - 1]) * real(frequency[const.k] / frequency[const.k - 1]) ^ const.fraction
        end
        let const.crossings = const.crossings + 1
      end
    end
    let const.k = const.k + 1
  end
  if const.crossings = 0
    echo "Error: the differential loop gain never falls through 0 dB in the $state state"
  end
  let pm_state_deg = const.state_pm
  let ugf_state_mhz = real(const.state_ugf)
  let load_state_pf = 1e12 * state_load
  echo "pm_state_deg = $&pm_state_deg"
  echo "ugf_state_mhz = $&ugf_state_mhz"
  echo "peaking_state_db = $&state_peaking"
  echo "load_state_pf = $&load_state_pf"
  echo "feedback_state = $&state_feedback"
  if pm_state_deg < const.pm_deg
    let const.pm_deg = pm_state_deg
    let const.ugf_mhz = ugf_state_mhz
    let const.worst_state = $state
    let const.peaking_db = state_peaking
    let const.load_pf = load_state_pf
    let const.feedback_factor = state_feedback
  end

  * COMMON-MODE VOLTAGE INJECTION
  alter vcmp acmag = 0.5
  alter vcmn acmag = 0.5
  alter vcmn acphase = 0
  ac dec 100 100 10g
  let const.tv = -(v(outp) + v(outn)) / (v(senp) + v(senn))
  alter vcmp acmag = 0
  alter vcmn acmag = 0

  * COMMON-MODE CURRENT INJECTION
  alter icmp acmag = 0.5
  alter icmn acmag = 0.5
  alter icmn acphase = 0
  ac dec 100 100 10g
  let amp_current = i(vcmp) + i(vcmn)
  let const.ti = -amp_current / (amp_current + 1)
  alter icmp acmag = 0
  alter icmn acmag = 0

  let loop = (const.tv * const.ti - 1) / (const.tv + const.ti + 2)
  wrdata cm_loop_gain_state{$state}.txt loop
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  let peak_db = vecmax(loop_db)
  let const.k = 0
  while loop_db[const.k] < peak_db
    let const.k = const.k + 1
  end
  let peak_real = real(loop[const.k])
  if peak_real <= 0
    echo "Error: the common-mode loop gain is positive feedback where it is largest in the $state state"
  end
  let const.crossings = 0
  let const.state_pm = 1000
  let const.k = 1
  let points = length(loop_db)
  while const.k < points
    let above = loop_db[const.k - 1]
    let below = loop_db[const.k]
    if above >= 0
      if below < 0
        let const.fraction = above / (above - below)
        let crossing_deg = loop_deg[const.k - 1] + const.fraction * (loop_deg[const.k] - loop_deg[const.k - 1])
        let crossing_pm = 180 + crossing_deg
        if crossing_pm < const.state_pm
          let const.state_pm = crossing_pm
          let const.state_ugf = 1e-6 * real(frequency[const.k - 1]) * real(frequency[const.k] / frequency[const.k - 1]) ^ const.fraction
        end
        let const.crossings = const.crossings + 1
      end
    end
    let const.k = const.k + 1
  end
  if const.crossings = 0
    echo "Error: the common-mode loop gain never falls through 0 dB in the $state state"
  end
  let cm_pm_state_deg = const.state_pm
  let cm_ugf_state_mhz = real(const.state_ugf)
  echo "cm_pm_state_deg = $&cm_pm_state_deg"
  echo "cm_ugf_state_mhz = $&cm_ugf_state_mhz"
  if cm_pm_state_deg < const.cm_pm_deg
    let const.cm_pm_deg = cm_pm_state_deg
    let const.cm_ugf_mhz = cm_ugf_state_mhz
  end
end

* SMALLEST MARGINS OVER THE STATES
echo "pm_deg = $&const.pm_deg"
echo "ugf_mhz = $&const.ugf_mhz"
echo "worst_state = $&const.worst_state"
echo "peaking_db = $&const.peaking_db"
echo "load_pf = $&const.load_pf"
echo "feedback_factor = $&const.feedback_factor"
echo "cm_pm_deg = $&const.cm_pm_deg"
echo "cm_ugf_mhz = $&const.cm_ugf_mhz"
.endc
.end
