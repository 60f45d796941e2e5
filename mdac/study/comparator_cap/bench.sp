Trip point and decision time of the capacitor-ratio comparator
.lib cornerMOSlv.lib MODELS
.lib cornerCAP.lib CAPLIB
.include comparator.spice
.param vdd=VDD
.temp TEMP
.option seed=SEED

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vcm cms 0 0.6
Vrp refps 0 0.85
Vrn refns 0 0.35
Rcm cms cm 25
Rrp refps refp 25
Rrn refns refn 25
Vcml cml 0 VCML
Vic ic 0 0.6

* INPUTS
Vdu du 0 0.125
Vdl dl 0 -0.125
Epu inpus ic du 0 0.5
Enu innus ic du 0 -0.5
Epl inpls ic dl 0 0.5
Enl innls ic dl 0 -0.5
Rpu inpus inpu 50
Rnu innus innu 50
Rpl inpls inpl 50
Rnl innls innl 50

* CLOCKS
Vclks clks 0 pulse({vdd} 0 2n 30p 30p 10n 20n)
Vclkb clkb 0 pulse({vdd} 0 2.1n 30p 30p 10n 20n)
Vclkl clkl 0 pulse(0 {vdd} LATCH 30p 30p 10n 20n)

* COMPARATORS
XU inpu innu cm refp refn cml clks clkb clkl outpu outnu vdd 0 mdac_comp_cap
XL inpl innl cm refn refp cml clks clkb clkl outpl outnl vdd 0 mdac_comp_cap
Bvu validu 0 V = min(max(v(outpu),v(outnu)) - {0.9*vdd}, {0.1*vdd} - min(v(outpu),v(outnu)))
Bvl validl 0 V = min(max(v(outpl),v(outnl)) - {0.9*vdd}, {0.1*vdd} - min(v(outpl),v(outnl)))

.control
set cms = ( COMMON_MODES )
let tlatch = LATCH + 15p

* DIVIDER AT ZERO INPUT
alter vic dc = 0.6
alter vdu dc = 0
alter vdl dc = 0
alter @vclkl[pulse] = [ 0 VDD 10n 30p 30p 10n 20n ]
tran 5p 4n
meas tran tpu find v(xu.tp) at=LATCH
meas tran tnu find v(xu.tn) at=LATCH
meas tran tpf find v(xu.tp) at=4n
meas tran tnf find v(xu.tn) at=4n
meas tran tpl find v(xl.tp) at=4n
meas tran tnl find v(xl.tn) at=4n
let edge = 1000 * (tpu - tnu)
let stepu = 1000 * (tpf - tnf)
let stepl = 1000 * (tpl - tnl)
echo "divider step_upper_mv = $&stepu step_lower_mv = $&stepl step_at_latch_mv = $&edge"
alter @vclkl[pulse] = [ 0 VDD LATCH 30p 30p 10n 20n ]
destroy $curplot

foreach c $cms
  alter vic dc = $c

* BISECTION
  let lou = -100m
  let hiu = 350m
  let lol = -350m
  let hil = 100m
  let step = 0
  while step < STEPS
    let midu = (lou + hiu) / 2
    let midl = (lol + hil) / 2
    alter vdu dc = $&midu
    alter vdl dc = $&midl
    tran 5p 6n
    meas tran pu find v(outpu) at=5.9n
    meas tran nu find v(outnu) at=5.9n
    meas tran pl find v(outpl) at=5.9n
    meas tran nl find v(outnl) at=5.9n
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
  let tripu = 1000 * (lou + hiu) / 2
  let tripl = 1000 * (lol + hil) / 2
  echo "cm $c trip_upper_mv = $&tripu trip_lower_mv = $&tripl"

* DECISION TIME AT 1 MV OVERDRIVE
  if DECIDE
    let side = -1
    while side < 2
      let du = (lou + hiu) / 2 + side * 1m
      let dl = (lol + hil) / 2 + side * 1m
      alter vdu dc = $&du
      alter vdl dc = $&dl
      tran 5p 6n
      let tu = -1
      let tl = -1
      meas tran tu when v(validu)=0 rise=1
      meas tran tl when v(validl)=0 rise=1
      meas tran bpu find v(xu.bip) at=$&tlatch
      meas tran bnu find v(xu.bin) at=$&tlatch
      meas tran pu find v(outpu) at=5.9n
      meas tran pl find v(outpl) at=5.9n
      let tu = 1e9 * (tu - tlatch)
      let tl = 1e9 * (tl - tlatch)
      let su = 1000 * (bpu - bnu)
      echo "cm $c overdrive $&side decide_upper_ns = $&tu decide_lower_ns = $&tl out_upper = $&pu out_lower = $&pl settle_upper_mv = $&su"
      destroy $curplot
      let side = side + 2
    end
  end
end
.endc
.end
