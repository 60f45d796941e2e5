Open-loop gain of mdac_ota in the amplify state

.param cm_shift = 0
.param cmfb_start = {vdd - 0.5}

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm 0 0.6
Ibias vdd ibias 10u
Vph1 ph1 0 dc 0 pulse(0 {vdd} 0 0.1n 0.1n 23.9n 50n)

* OP AMP, CM SENSE JOINED TO THE OUTPUTS
X1 inp inn outp outn outp outn vcm vcmi ibias ph1 vdd 0 mdac_ota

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

* DC LOOP, EACH INPUT FROM THE OPPOSITE OUTPUT
* Bpin replaces the output common mode by VCM, so the inputs sit at VCMI + cm_shift in every analysis.
* Once the CMFB node is held, nothing regulates the output common mode, and the op amp's common-mode
* gain through its tail's output resistance is well above one, so a level shift alone would latch the
* loop at a rail. The check below asks instead where the level shift alone would put the inputs.
Vmode mode 0 1
Eshiftp shiftp outn vcm vcmi -1
Vcmshiftp levelp shiftp {cm_shift}
Vswingp swingp levelp 0
Bpinp pinp swingp v = v(mode) * (v(vcm) - (v(outp) + v(outn)) / 2)
Lp pinp inp 1G
Eshiftn shiftn outp vcm vcmi -1
Vcmshiftn leveln shiftn {cm_shift}
Vswingn swingn leveln 0
Bpinn pinn swingn v = v(mode) * (v(vcm) - (v(outp) + v(outn)) / 2)
Ln pinn inn 1G

* AC DRIVE
* Both inputs sit on grounded capacitors and the AC is a current into VINP. A capacitor hung on a
* voltage source made the transient of the kit's op amp take about a hundred times longer.
Cinp inp 0 1
Cinn inn 0 1
Iac 0 inp dc 0 ac 1

.control
* RESULTS KEPT ACROSS ANALYSES
setplot const
let target = 0
let cmfb_end = 0
let cmfb_found = 0
let probe = 0
let half = 0
let other_half = 0
let swing_gain_db = 1000
let swing_weakest_v = 0

* CMFB SETTLING, 80 CLOCK PERIODS
* The run ends 1 ns before the 81st PH1 rise, so the last value belongs to the amplify state.
alter vcmcopy dc = 1
tran 0.5n 3999n
let outcm = (v(outp) + v(outn)) / 2
meas tran cmfb_end find v(x1.cmfb) at=3999n
meas tran outcm_end find outcm at=3999n
meas tran outcm_period_before find outcm at=3949n
let output_cm_drift_mv = 1000 * abs(outcm_end - outcm_period_before)
echo "output_cm_drift_mv = $&output_cm_drift_mv"
if output_cm_drift_mv > 1
  echo "Error: the output common mode still moves by $&output_cm_drift_mv mV a period after 80 periods"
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

* AMPLIFY OPERATING POINT, CMFB HELD
alter vcmgain dc = 0
alter vcmref dc = const.cmfb_found
op
let drive_gap_mv = 1000 * abs(v(cmdrive) - v(x1.cmfb))
if drive_gap_mv > 1
  echo "Error: x1.cmfb sits $&drive_gap_mv mV from the DC loop's drive, so the operating point is no DC solution or the node draws over 1 uA"
end
let input_cm_v = (v(inp) + v(inn)) / 2
let vcmi_v = v(vcmi)
let output_cm_v = (v(outp) + v(outn)) / 2
let supply_ua = -1e6 * i(vdd)
let loop_input_cm_v = output_cm_v - v(vcm) + vcmi_v + v(levelp) - v(shiftp)
let input_cm_error_mv = 1000 * abs(loop_input_cm_v - input_cm_v)
echo "input_cm_v = $&input_cm_v"
echo "vcmi_v = $&vcmi_v"
echo "output_cm_v = $&output_cm_v"
* The supply includes the 10 uA that IBIAS takes from VDD.
echo "supply_ua = $&supply_ua"
echo "input_cm_error_mv = $&input_cm_error_mv"
if input_cm_error_mv > 10
  echo "Error: the level shift would put the input common mode $&input_cm_error_mv mV from VCMI + cm_shift"
end

* GAIN AT ZERO DIFFERENTIAL OUTPUT
ac lin 1 10 10
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
if real(gain) <= 0
  echo "Error: VOUTP falls when VINP rises, so the DC loop is positive feedback"
end
let dc_gain_db = db(gain)
echo "dc_gain_db = $&dc_gain_db"

* GAIN OVER THE OUTPUT SWING
* Each level is the differential output that the loop sets, half of it in each leg.
foreach level -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5
  let const.half = $level / 2
  let const.other_half = -const.half
  alter vswingp dc = $&const.half
  alter vswingn dc = $&const.other_half
  op
  let drive_gap_mv = 1000 * abs(v(cmdrive) - v(x1.cmfb))
  if drive_gap_mv > 1
    echo "Error: x1.cmfb sits $&drive_gap_mv mV from the DC loop's drive, so the operating point is no DC solution or the node draws over 1 uA"
  end
  let output_cm = (v(outp) + v(outn)) / 2
  if const.half < -0.2
    echo "output_cm_neg_v = $&output_cm"
  end
  if const.half > 0.2
    echo "output_cm_pos_v = $&output_cm"
  end
  ac lin 1 10 10
  let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
  if real(gain) <= 0
    echo "Error: the gain changes sign at $level V differential output"
  end
  let point_db = db(gain)
  if point_db < const.swing_gain_db
    let const.swing_gain_db = point_db
    let const.swing_weakest_v = $level
  end
end
echo "swing_gain_db = $&const.swing_gain_db"
echo "swing_weakest_v = $&const.swing_weakest_v"
.endc
.end
