Trip points of two candidate comparators by bisection
.lib cornerMOSlv.lib MODELS
.include candidate.spice
.param vdd=VDD
.temp TEMP
.option seed=SEED
Vdd vdd 0 {vdd}
Vcm cm 0 0.6
Vrp refp 0 0.85
Vrc refc 0 0.6
Vdu du 0 0.125
Vdl dl 0 -0.125
Epu inpu cm du 0 0.5
Enu innu cm du 0 -0.5
Epl inpl cm dl 0 0.5
Enl innl cm dl 0 -0.5
XU inpu innu refc refp clk outu outbu vdd 0 mdac_comp
XL inpl innl refp refc clk outl outbl vdd 0 mdac_comp
Vclk clk 0 pulse({vdd} 0 1n 50p 50p 10n 20n)
.control
set cms = ( COMMON_MODES )
foreach c $cms
  alter vcm dc = $c
  let lou = -250m
  let hiu = 500m
  let lol = -500m
  let hil = 250m
  let step = 0
  while step < 14
    let midu = (lou + hiu) / 2
    let midl = (lol + hil) / 2
    alter vdu dc = $&midu
    alter vdl dc = $&midl
    tran 10p 4n
    meas tran au find v(outbu) at=3.5n
    meas tran bu find v(outu) at=3.5n
    meas tran al find v(outbl) at=3.5n
    meas tran bl find v(outl) at=3.5n
    if au < bu
      let hiu = midu
    else
      let lou = midu
    end
    if al < bl
      let hil = midl
    else
      let lol = midl
    end
    let step = step + 1
  end
  let tripu = 1000 * (lou + hiu) / 2
  let tripl = 1000 * (lol + hil) / 2
  echo "cm $c trip_upper_mv = $&tripu trip_lower_mv = $&tripl"
end
.endc
.end
