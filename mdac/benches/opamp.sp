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

* CMFB HOLD
Vhold hold 0 {cmfb_start}
Rhold hold x1.cmfb 1T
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
let hold = 0
let last_hold = 0
let miss = 1
let last_miss = 0
let next = 0
let steps = 0
let half = 0
let other_half = 0
let swing_gain_db = 1000
let swing_weakest_v = 0

* CMFB SETTLING, 80 CLOCK PERIODS
* The run ends 1 ns before the 81st PH1 rise, so the last value belongs to the amplify state.
tran 0.5n 3999n
let outcm = (v(outp) + v(outn)) / 2
meas tran cmfb_end find v(x1.cmfb) at=3999n
meas tran outcm_end find outcm at=3999n
meas tran outcm_period_before find outcm at=3949n
let const.target = cmfb_end
let output_cm_drift_mv = 1000 * abs(outcm_end - outcm_period_before)
echo "output_cm_drift_mv = $&output_cm_drift_mv"
if output_cm_drift_mv > 1
  echo "Error: the output common mode still moves by $&output_cm_drift_mv mV a period after 80 periods"
end

* HOLD AT THE SETTLED VALUE
* An off switch of the kit leaks far more than 1 Tohm passes, so Vhold at the target would leave
* the node near the level that leakage sets. Vhold is corrected by secant steps instead, until the
* node sits at the target within 10 uV.
let const.hold = const.target
while const.steps < 16
  alter vhold dc = $&const.hold
  op
  let const.miss = const.target - v(x1.cmfb)
  echo "hold step $&const.steps: $&const.hold V leaves $&const.miss V"
  if abs(const.miss) < 10u
    break
  end
  if const.steps = 0
    let const.next = const.hold + 0.1
  else
    let const.next = const.hold - const.miss * (const.hold - const.last_hold) / (const.miss - const.last_miss)
  end
  let const.last_hold = const.hold
  let const.last_miss = const.miss
  let const.hold = const.next
  let const.steps = const.steps + 1
end

* AMPLIFY OPERATING POINT
let cmfb_v = v(x1.cmfb)
let cmfb_hold_v = const.hold
let input_cm_v = (v(inp) + v(inn)) / 2
let vcmi_v = v(vcmi)
let output_cm_v = (v(outp) + v(outn)) / 2
let supply_ua = -1e6 * i(vdd)
let loop_input_cm_v = output_cm_v - v(vcm) + vcmi_v + v(levelp) - v(shiftp)
let input_cm_error_mv = 1000 * abs(loop_input_cm_v - input_cm_v)
echo "cmfb_v = $&cmfb_v"
echo "cmfb_hold_v = $&cmfb_hold_v"
echo "input_cm_v = $&input_cm_v"
echo "vcmi_v = $&vcmi_v"
echo "output_cm_v = $&output_cm_v"
* The supply includes the 10 uA that IBIAS takes from VDD.
echo "supply_ua = $&supply_ua"
echo "input_cm_error_mv = $&input_cm_error_mv"
if abs(const.miss) >= 10u
  echo "Error: the hold did not bring x1.cmfb to $&const.target V in 16 steps"
end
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
