Loop gain of mdac_ota broken at its input gates, zero DAC state

* The circuit is that of mdac/benches/loop.sp, except that the summing nodes SP and SN are split from
* the op amp's input pins INP and INN once the CMFB has settled. The pins then take an antiphase test
* voltage and keep the bench's DC path, and the summing nodes are terminated by a second mdac_ota.
.param cm_shift = 0
.param output_level = 0
.param cmfb_start = {vdd - 0.5}
.param comparator_cap = 0.12p
.param wiring_cap = 0.13p
.param unit_side = 9.08u
.param termination_load = 2.02p

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm 0 0.6
Vrefp vrefp 0 0.85
Vrefn vrefn 0 0.35
Vin vin 0 0.6
Ibias vdd ibias 10u
Vph1 ph1 0 dc 0 pulse(0 {vdd} 0 0.1n 0.1n 23.9n 50n)

* OP AMP
X1 inp inn oap oan senp senn vcm vcmi ibias ph1 vdd 0 mdac_ota

* PROBE POSITIONS, NO INJECTION
Vdmp oap outp dc 0
Vdmn oan outn dc 0
Vcmp outp senp dc 0
Vcmn outn senn dc 0

* CMFB HOLD
Vhold hold 0 {cmfb_start}
Rhold hold x1.cmfb 1T
.ic v(x1.cmfb) = {cmfb_start}

* LOOP BREAK
* The break stays closed through the CMFB transient, so that the hold target is the bench's own, and
* is opened after it. The test capacitors are raised from 1 fF to 1 F at the same time, because at
* 1 F they would hold the summing nodes during the transient.
Rbreakp sp inp 1m
Rbreakn sn inn 1m
Vtestp testp 0 dc 0 ac 0
Vtestn testn 0 dc 0 ac 0
Ctestp testp inp 1f
Ctestn testn inn 1f

* SUMMING NODE INJECTION
Isump 0 sp dc 0 ac 0
Isumn 0 sn dc 0 ac 0

* TERMINATION
* X2 is biased like X1, and its gates give the summing nodes the input pair's capacitance, about a
* quarter of the whole node. Its outputs carry a lumped termination_load, the network's capacitance at
* 10 MHz that the bench prints as load_pf, in place of the network and the next stage. This is where
* the termination is wrong. The pair's gate-drain capacitance sees the cascode node, whose swing
* follows the first-stage output and so the output load, and the Miller part of X2's input admittance
* follows that load. The deck prints the admittance difference at the crossover over the summing
* node's own admittance as termination_error_pct, to first order the relative error in the loop gain. For
* four compensations, with crossovers from 73 to 113 MHz, the input capacitances differed by under
* 0.2 fF of about 370 fF and termination_error_pct stayed under 0.02 %. With X2's outputs unloaded it
* was under 0.1 %, and the margin moved by up to 0.06 degrees.
Ibias2 vdd ibias2 10u
X2 termp termn termop termon termop termon vcm vcmi2 ibias2 ph1 vdd 0 mdac_ota
Rhold2 hold x2.cmfb 1T
.ic v(x2.cmfb) = {cmfb_start}
Vtermp sp termsp dc 0
Vtermn sn termsn dc 0
Rtermp termsp termp 1e15
Rtermn termsn termn 1e15
Cloadp termop 0 {termination_load}
Cloadn termon 0 {termination_load}

* TERMINATION'S DC LOOP
* X2 runs the CMFB transient in its own loop, with the inductors at 1 nH like the bench's. Held at
* 1 GH from the start, they tripled the transient's Newton iterations. In the small-signal runs they
* are raised to 1e15 H, because this loop closes through X2's open-loop gain. At 1 GH its inductors
* resonated with the summing nodes between 500 Hz and 1 kHz, where they lifted the loop gain by 11 to
* 17 dB and turned its phase.
Bdc2p dc2p 0 v = v(vcmi2) + cm_shift + (v(termon) - v(termop) + output_level) / 2
Rdc2p dc2p dcr2p 1k
Ldc2p dcr2p termp 1n
Bdc2n dc2n 0 v = v(vcmi2) + cm_shift + (v(termop) - v(termon) - output_level) / 2
Rdc2n dc2n dcr2n 1k
Ldc2n dcr2n termn 1n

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

* DC PATH, EACH OP AMP INPUT FROM THE OPPOSITE OUTPUT
* This is the bench's DC path, moved from the summing nodes to the op amp's own pins.
Bdcp dcp 0 v = v(vcmi) + cm_shift + (v(outn) - v(outp) + output_level) / 2
Rdcp dcp dcrp 1k
Ldcp dcrp inp 1n
Bdcn dcn 0 v = v(vcmi) + cm_shift + (v(outp) - v(outn) - output_level) / 2
Rdcn dcn dcrn 1k
Ldcn dcrn inn 1n

.control
* ngspice loads the devices on two threads unless num_threads is set, whatever OMP_NUM_THREADS says.
set num_threads=1

* RESULTS KEPT ACROSS ANALYSES
setplot const
let target = 0
let hold = 0
let last_hold = 0
let miss = 1
let last_miss = 0
let next = 0
let steps = 0
let vcmi_start = 0
let pm = 1000
let ugf = 0
let crossings = 0
let k = 0
let fraction = 0
let admittance_error = 0

* NEXT STAGE'S VCMI
op
let const.vcmi_start = v(vcmi)
alter vcmin dc = $&const.vcmi_start

* CMFB SETTLING, 60 CLOCK PERIODS, LOOP CLOSED
tran 0.5n 2999n
let outcm = (v(outp) + v(outn)) / 2
meas tran cmfb_end find v(x1.cmfb) at=2999n
meas tran outcm_end find outcm at=2999n
meas tran outcm_period_before find outcm at=2949n
let const.target = cmfb_end
let output_cm_drift_mv = 1000 * abs(outcm_end - outcm_period_before)
echo "output_cm_drift_mv = $&output_cm_drift_mv"
if output_cm_drift_mv > 1
  echo "Error: the output common mode still moves by $&output_cm_drift_mv mV a period after 60 periods"
end

* LOOP OPENED
alter ldcp = 1G
alter ldcn = 1G
alter ldc2p = 1e15
alter ldc2n = 1e15
alter rbreakp = 1e15
alter rbreakn = 1e15
alter rtermp = 1m
alter rtermn = 1m
alter ctestp = 1
alter ctestn = 1

* HOLD AT THE SETTLED VALUE
let const.hold = const.target
while const.steps < 16
  alter vhold dc = $&const.hold
  op
  let const.miss = const.target - v(x1.cmfb)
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
if abs(const.miss) >= 10u
  echo "Error: the hold did not bring x1.cmfb to $&const.target V in 16 steps"
end

* OPERATING POINT
op
let cmfb_v = v(x1.cmfb)
let termination_cmfb_v = v(x2.cmfb)
let output_cm_v = (v(oap) + v(oan)) / 2
let termination_output_cm_v = (v(termop) + v(termon)) / 2
let input_cm_v = (v(inp) + v(inn)) / 2
let summing_cm_v = (v(sp) + v(sn)) / 2
echo "cmfb_v = $&cmfb_v"
echo "termination_cmfb_v = $&termination_cmfb_v"
echo "output_cm_v = $&output_cm_v"
echo "termination_output_cm_v = $&termination_output_cm_v"
echo "input_cm_v = $&input_cm_v"
echo "summing_cm_v = $&summing_cm_v"
if abs(termination_output_cm_v - output_cm_v) > 1m
  echo "Error: the termination's outputs sit at $&termination_output_cm_v V, the op amp's at $&output_cm_v V"
end
if abs(summing_cm_v - input_cm_v) > 1m
  echo "Error: the summing nodes sit at $&summing_cm_v V, the op amp's inputs at $&input_cm_v V"
end

* TEST VOLTAGE AT THE GATES
alter vtestp acmag = 0.5
alter vtestn acmag = 0.5
alter vtestn acphase = 180
ac dec 20 100 10g
* VOUTP rises with VINP, and Cf of the positive half returns VOUTP to SN, the op amp's VINN, so with
* the minus sign negative feedback is a positive real loop gain.
let loop = -(v(sp) - v(sn)) / (v(inp) - v(inn))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
* Leakage of the off switches makes the loop gain fall again below a few kilohertz, so its sense is
* judged where it is largest.
let peak_db = vecmax(loop_db)
let const.k = 0
while loop_db[const.k] < peak_db
  let const.k = const.k + 1
end
let peak_real = real(loop[const.k])
if peak_db < 20
  echo "Error: the loop gain never exceeds 20 dB"
end
if peak_real <= 0
  echo "Error: the loop gain is positive feedback where it is largest"
end

* CROSSOVER AND MARGIN
* Every fall of the loop gain through 0 dB is a crossover, and the margin is the least of them.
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
      if crossing_pm < const.pm
        let const.pm = crossing_pm
        let const.ugf = real(frequency[const.k - 1]) * real(frequency[const.k] / frequency[const.k - 1]) ^ const.fraction
      end
      let const.crossings = const.crossings + 1
    end
  end
  let const.k = const.k + 1
end
if const.crossings = 0
  echo "Error: the loop gain never falls through 0 dB"
end
let pm_deg = const.pm
let ugf_mhz = 1e-6 * const.ugf
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"

* INPUT ADMITTANCE OF BOTH OP AMPS AT THE CROSSOVER
let gate_admittance = (i(vtestn) - i(vtestp)) / (v(inp) - v(inn))
let termination_admittance = (i(vtermp) - i(vtermn)) / (v(termp) - v(termn))
let gate_cap = imag(gate_admittance) / (2 * pi * real(frequency))
let termination_cap = imag(termination_admittance) / (2 * pi * real(frequency))
let gate_g = real(gate_admittance)
let termination_g = real(termination_admittance)
let admittance_error = abs(gate_admittance - termination_admittance)
meas ac gate_cap_ugf find gate_cap at=$&const.ugf
meas ac termination_cap_ugf find termination_cap at=$&const.ugf
meas ac gate_g_ugf find gate_g at=$&const.ugf
meas ac termination_g_ugf find termination_g at=$&const.ugf
meas ac admittance_error_ugf find admittance_error at=$&const.ugf
let gate_cap_ff = 1e15 * gate_cap_ugf
let termination_cap_ff = 1e15 * termination_cap_ugf
let gate_us = 1e6 * gate_g_ugf
let termination_us = 1e6 * termination_g_ugf
let const.admittance_error = admittance_error_ugf
echo "gate_cap_ff = $&gate_cap_ff"
echo "termination_cap_ff = $&termination_cap_ff"
echo "gate_us = $&gate_us"
echo "termination_us = $&termination_us"
alter vtestp acmag = 0
alter vtestn acmag = 0

* SUMMING NODES' OWN ADMITTANCE
* With the gates held, a current into the summing nodes sees the whole admittance there, and the
* termination's error in the loop gain is its admittance error over this.
alter isump acmag = 0.5
alter isumn acmag = 0.5
alter isumn acphase = 180
ac lin 1 $&const.ugf $&const.ugf
let summing_admittance = 1 / (v(sp) - v(sn))
let summing_cap_ff = 1e15 * imag(summing_admittance) / (2 * pi * const.ugf)
let summing_us = 1e6 * abs(summing_admittance)
let termination_error_pct = 100 * const.admittance_error / abs(summing_admittance)
echo "summing_cap_ff = $&summing_cap_ff"
echo "summing_us = $&summing_us"
echo "termination_error_pct = $&termination_error_pct"
alter isump acmag = 0
alter isumn acmag = 0
.endc
.end
