First stage of mdac_ota for .noise, a template that mdac/sizing/runs.py fills in
.lib cornerMOSlv.lib ${corner}
.temp ${temperature}
.param vdd=${supply} vcmi=0.35 vocm=0.5 pairsd=0.25 loadds=0.3

* SUPPLY AND INPUTS
Vdd vdd 0 {vdd}
Itail vdd tail ${tail_current}
Vinp inp 0 dc {vcmi} ac 1
Vinn inn 0 dc {vcmi}

* IDEAL BIAS LOOPS
* The cascode gates are servoed on the common mode of their own nodes, so the pair and the loads
* keep their drain-source targets at every corner. Each loop senses an average, so it adds no
* differential noise.
Bpc pc 0 v = 0.2 - 20*((v(dp)+v(dn))/2 - (v(tail) - pairsd))
Bnc nc 0 v = 0.7 - 20*((v(sp)+v(sn))/2 - loadds)
Bcm gl 0 v = 0.45 + 20*((v(outp)+v(outn))/2 - vocm)

* INPUT PAIR IN ITS OWN WELL
XM1 dp inp tail tail sg13_lv_pmos w=${pair_w} l=${pair_l} ng=1 m=${pair_fingers}
XM2 dn inn tail tail sg13_lv_pmos w=${pair_w} l=${pair_l} ng=1 m=${pair_fingers}

* PMOS CASCODES
XM3 outn pc dp vdd sg13_lv_pmos w=${pmos_cascode_w} l=${pmos_cascode_l} ng=1 m=${pmos_cascode_fingers}
XM4 outp pc dn vdd sg13_lv_pmos w=${pmos_cascode_w} l=${pmos_cascode_l} ng=1 m=${pmos_cascode_fingers}

* NMOS CASCODED LOADS
XM5 outn nc sp 0 sg13_lv_nmos w=${nmos_cascode_w} l=${nmos_cascode_l} ng=1 m=${nmos_cascode_fingers}
XM6 outp nc sn 0 sg13_lv_nmos w=${nmos_cascode_w} l=${nmos_cascode_l} ng=1 m=${nmos_cascode_fingers}
XM7 sp gl 0 0 sg13_lv_nmos w=${nmos_load_w} l=${nmos_load_l} ng=1 m=${nmos_load_fingers}
XM8 sn gl 0 0 sg13_lv_nmos w=${nmos_load_w} l=${nmos_load_l} ng=1 m=${nmos_load_fingers}

.control
op
let gm1 = @n.xm1.nsg13_lv_pmos[gm]
let id1 = @n.xm1.nsg13_lv_pmos[ids]
let margin_pair = abs(@n.xm1.nsg13_lv_pmos[vds]) - @n.xm1.nsg13_lv_pmos[vdss]
let margin_pmos_cascode = abs(@n.xm3.nsg13_lv_pmos[vds]) - @n.xm3.nsg13_lv_pmos[vdss]
let margin_nmos_cascode = @n.xm5.nsg13_lv_nmos[vds] - @n.xm5.nsg13_lv_nmos[vdss]
let margin_nmos_load = @n.xm7.nsg13_lv_nmos[vds] - @n.xm7.nsg13_lv_nmos[vdss]
let tail_v = v(tail)
let pmos_cascode_gate = v(pc)
let nmos_cascode_gate = v(nc)
let load_gate = v(gl)
print gm1 id1 margin_pair margin_pmos_cascode margin_nmos_cascode margin_nmos_load
print tail_v pmos_cascode_gate nmos_cascode_gate load_gate
noise v(outp,outn) vinp dec 20 1k 10g
setplot noise1
set wr_singlescale
wrdata inoise.txt inoise_spectrum
.endc
.end
