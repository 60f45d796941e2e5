Trip points, decision time and input capacitance of the upper and lower mdac_comp

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm 0 0.6
Vrefp vrefp 0 0.85
Vrefn vrefn 0 0.35

* INPUTS
* Each comparator has its own differential input about the common mode vic, through 50 ohm a side.
* The 0 V sources at the pins carry the AC drive of the input capacitance, one at a time.
Vic ic 0 0.6
Vdu du 0 0.125
Vdl dl 0 -0.125
Epu inpus ic du 0 0.5
Enu innus ic du 0 -0.5
Epl inpls ic dl 0 0.5
Enl innls ic dl 0 -0.5
Rpu inpus inpur 50
Rnu innus innur 50
Rpl inpls inplr 50
Rnl innls innlr 50
Vacpu inpur inpu 0
Vacnu innur innu 0
Vacpl inplr inpl 0
Vacnl innlr innl 0

* CLOCK
* CLK is PH1E. It falls at 0.2 ns (50 % at 0.225 ns), and PH2 rises 1.5 ns later, at 1.725 ns.
* The operating point takes its first level, VDD, so the AC analysis sees the tracking state.
Vclk clk 0 pulse({vdd} 0 0.2n 50p 50p 10n 20n)

* MISMATCH DETECTOR
* Four equal devices at equal bias draw exactly the same current unless the mismatch models are loaded.
* They stand before the comparators, so their random draws do not depend on the cell.
Vdetect detect 0 0.35
Vma vdd ma 0
Vmb vdd mb 0
Vmc vdd mc 0
Vmd vdd md 0
XMa ma detect 0 0 sg13_lv_nmos w=0.15u l=0.13u
XMb mb detect 0 0 sg13_lv_nmos w=0.15u l=0.13u
XMc mc detect 0 0 sg13_lv_nmos w=0.15u l=0.13u
XMd md detect 0 0 sg13_lv_nmos w=0.15u l=0.13u

* COMPARATORS
* The top plates reset to VCM, which the stage has anyway, so VCML is tied to it.
XU inpu innu vcm vrefp vrefn vcm clk outpu outnu vdd 0 mdac_comp
XL inpl innl vcm vrefn vrefp vcm clk outpl outnl vdd 0 mdac_comp

* VALID LEVELS
* Positive once the expected output is above 90 % of VDD and the other below 10 %.
Bhu hu 0 V = min(v(outpu) - 0.9 * v(vdd), 0.1 * v(vdd) - v(outnu))
Blu lu 0 V = min(v(outnu) - 0.9 * v(vdd), 0.1 * v(vdd) - v(outpu))
Bhl hl 0 V = min(v(outpl) - 0.9 * v(vdd), 0.1 * v(vdd) - v(outnl))
Bll ll 0 V = min(v(outnl) - 0.9 * v(vdd), 0.1 * v(vdd) - v(outpl))

.control
let nominal = 0.125
let span = 0.08
let steps = 9
let resolution = 2 * span / 2^steps
let deadline = 1.725n
let tend = 3.7n
let sample = 0
let detector = vector(4)
let worst_error = 0
let worst_decision = 0
let least_slack = 100
let worst_settle = 0
let caps = 0 * vector(4)
let largest_cap = 0

* MODE
* A mismatch sample needs only the offsets at 0.60 V, so it runs that bisection alone.
op
let detector[0] = i(vma)
let detector[1] = i(vmb)
let detector[2] = i(vmc)
let detector[3] = i(vmd)
let spread = 100 * (vecmax(detector) - vecmin(detector)) / mean(detector)
if spread > 1
  let sample = 1
  set cms = ( 0.60 )
  echo "mode: mismatch sample, detector currents $&spread % apart"
else
  set cms = ( 0.55 0.60 0.65 )
  echo "mode: corner run, detector currents $&spread % apart"
end
destroy $curplot

* INPUT CAPACITANCE
* Each pin is driven alone, and its capacitance is read from its own voltage and current.
* A pin below 1 fF or below half the largest is open or does not track, and stops the bench.
if sample = 0
  let count = 0
  foreach pin pu nu pl nl
    alter vac$pin acmag = 1
    ac lin 1 10meg 10meg
    let caps[count] = 1e12 * imag(i(vac$pin) / v(in$pin)) / (2 * pi * real(frequency))
    let cap = caps[count]
    echo "input in$pin capacitance = $&cap pF"
    alter vac$pin acmag = 0
    destroy $curplot
    let count = count + 1
  end
  let largest_cap = vecmax(caps)
  let least_cap = vecmin(caps)
  if (least_cap < 1m) | (least_cap < largest_cap / 2)
    echo "input capacitance from $&least_cap to $&largest_cap pF: an input is open or does not track"
    quit 1
  end
end

foreach c $cms
  alter vic dc = $c
  let cm = $c

* BISECTION
* Vectors made with let belong to the plot of the last run, so each new run measures the supply again.
* A step is decided by the sign of the outputs 0.57 ns after PH2 rise. Where they are still within VDD/1000
* of each other, the step is run again to 2 ns after PH2 rise, so that the tiny overdrives of the last steps
* have time to resolve; still closer than VDD/1000 there, the step is undecided and no trip point is printed.
  let lou = nominal - span
  let hiu = nominal + span
  let lol = -nominal - span
  let hil = -nominal + span
  let step = 0
  let undecided = 0
  while step < steps
    let midu = (lou + hiu) / 2
    let midl = (lol + hil) / 2
    alter vdu dc = $&midu
    alter vdl dc = $&midl
    tran 20p 2.3n
    meas tran supply find v(vdd) at=2.29n
    meas tran pu find v(outpu) at=2.29n
    meas tran nu find v(outnu) at=2.29n
    meas tran pl find v(outpl) at=2.29n
    meas tran nl find v(outnl) at=2.29n
    let late = (abs(pu - nu) lt supply / 1000) + (abs(pl - nl) lt supply / 1000)
    if late > 0
      destroy $curplot
      tran 20p 3.7n
      meas tran supply find v(vdd) at=3.69n
      meas tran pu find v(outpu) at=3.69n
      meas tran nu find v(outnu) at=3.69n
      meas tran pl find v(outpl) at=3.69n
      meas tran nl find v(outnl) at=3.69n
    end
    if abs(pu - nu) < supply / 1000
      let undecided = undecided + 1
    end
    if abs(pl - nl) < supply / 1000
      let undecided = undecided + 1
    end
    if pu > nu
      let hiu = midu
    else
      let lou = midu
    end
    if pl > nl
      let hil = midl
    else
      let lol = midl
    end
    let step = step + 1
    destroy $curplot
  end
  if undecided > 0
    echo "cm $c: $&undecided bisection steps left undecided"
    quit 1
  end
  let tripu = (lou + hiu) / 2
  let tripl = (lol + hil) / 2
  let tripu_mv = 1000 * tripu
  let tripl_mv = 1000 * tripl
  echo "cm $c trip_upper_mv = $&tripu_mv trip_lower_mv = $&tripl_mv"

* WINDOW EDGES
* A trip point within one final step of an edge may lie outside the window, so it is not measured.
  let outside = 0
  if (tripu - (nominal - span) < resolution) | ((nominal + span) - tripu < resolution)
    echo "cm $c: upper trip point at the edge of the bisection window"
    let outside = 1
  end
  if (tripl - (-nominal - span) < resolution) | ((-nominal + span) - tripl < resolution)
    echo "cm $c: lower trip point at the edge of the bisection window"
    let outside = 1
  end
  if outside > 0
    quit 1
  end

  let erru = 1000 * abs(tripu - nominal)
  let errl = 1000 * abs(tripl + nominal)
  if erru > worst_error
    let worst_error = erru
  end
  if errl > worst_error
    let worst_error = errl
  end
  if abs(cm - 0.6) < 1m
    let offset_upper = 1000 * (tripu - nominal)
    let offset_lower = 1000 * (tripl + nominal)
  end

* DECISION AT 1 MV OVERDRIVE
* Below the trip point OUTN must become valid, above it OUTP. A run not valid 0.57 ns after PH2 rise is
* run again to 3.7 ns, and one whose outputs never reach valid levels keeps 3.7 ns as its time.
  if sample = 0
    let side = -1
    while side < 2
      let du = tripu + side * 1m
      let dl = tripl + side * 1m
      alter vdu dc = $&du
      alter vdl dc = $&dl
      tran 20p 2.3n
      meas tran supply find v(vdd) at=2.29n
      let half = supply / 2
      let validu = 2.3n
      let validl = 2.3n
      if side > 0
        meas tran validu when v(hu)=0 rise=1
        meas tran validl when v(hl)=0 rise=1
      else
        meas tran validu when v(lu)=0 rise=1
        meas tran validl when v(ll)=0 rise=1
      end
      let late = (validu gt 2.29n) + (validl gt 2.29n)
      if late > 0
        destroy $curplot
        tran 20p 3.7n
        meas tran supply find v(vdd) at=3.69n
        let half = supply / 2
        let validu = tend
        let validl = tend
        if side > 0
          meas tran validu when v(hu)=0 rise=1
          meas tran validl when v(hl)=0 rise=1
        else
          meas tran validu when v(lu)=0 rise=1
          meas tran validl when v(ll)=0 rise=1
        end
      end
      meas tran latchu when v(xu.clkl)=$&half rise=1
      meas tran latchl when v(xl.clkl)=$&half rise=1
      let decideu = 1e9 * (validu - latchu)
      let decidel = 1e9 * (validl - latchl)
      let slacku = 1e9 * (deadline - validu)
      let slackl = 1e9 * (deadline - validl)
      echo "cm $c overdrive $&side decide_upper_ns = $&decideu decide_lower_ns = $&decidel slack_upper_ns = $&slacku slack_lower_ns = $&slackl"
      if decideu > worst_decision
        let worst_decision = decideu
      end
      if decidel > worst_decision
        let worst_decision = decidel
      end
      if slacku < least_slack
        let least_slack = slacku
      end
      if slackl < least_slack
        let least_slack = slackl
      end

* SETTLING AT THE LATCH EDGE
* The bottom-plate residues at the latch edge, referred to the input: the CIN plates' difference and a
* quarter of the CREF plates' error against VREFA - VREFB (+0.5 V upper, -0.5 V lower).
      meas tran bipu find v(xu.bip) at=$&latchu
      meas tran binu find v(xu.bin) at=$&latchu
      meas tran brpu find v(xu.brp) at=$&latchu
      meas tran brnu find v(xu.brn) at=$&latchu
      meas tran bipl find v(xl.bip) at=$&latchl
      meas tran binl find v(xl.bin) at=$&latchl
      meas tran brpl find v(xl.brp) at=$&latchl
      meas tran brnl find v(xl.brn) at=$&latchl
      let settleu = 1000 * abs((bipu - binu) + (brpu - brnu - 0.5) / 4)
      let settlel = 1000 * abs((bipl - binl) + (brpl - brnl + 0.5) / 4)
      if settleu > worst_settle
        let worst_settle = settleu
      end
      if settlel > worst_settle
        let worst_settle = settlel
      end
      destroy $curplot
      let side = side + 2
    end
  end
end

if sample = 0
  echo "threshold_error_mv = $&worst_error"
end
echo "offset_upper_mv = $&offset_upper"
echo "offset_lower_mv = $&offset_lower"
if sample = 0
  echo "decision_ns = $&worst_decision"
  echo "decision_slack_ns = $&least_slack"
  echo "settle_error_mv = $&worst_settle"
  echo "input_cap_pf = $&largest_cap"
end
.endc
.end
