Top-plate switch at the op amp's VCMI, a template that mdac/sizing/switches.py fills in
.include ${netlist}
.lib cornerMOSlv.lib ${mos}
.lib cornerRES.lib ${res}
.lib cornerCAP.lib ${cap}
.temp ${temperature}
.param vdd=${supply}

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm 0 0.6
Ibias vdd ibias 10u
Vph1 ph1 0 0

* OP AMP, ONLY FOR VCMI
* VCMI comes from the bias replica alone. The inputs sit on it and the CMFB node is held as in
* mdac/sizing/headroom.sp, so the operating point converges without a clock.
X1 vcmi vcmi outp outn outp outn vcm vcmi ibias ph1 vdd 0 mdac_ota
Ecmfb cmfbset 0 vol='v(x1.vref) + (v(outp) + v(outn)) / 2 - v(vcm)'
Rcmfb cmfbset x1.cmfb 1

* SWITCH
* Both terminals follow VCMI through ideal buffers, so the switch never loads the replica. Vdrain and
* Vsource split a 1 mV step across the channel for the second on-resistance figure.
Edrain drainset 0 vcmi 0 1
Vdrain drainset drain dc 0 ac 1
Esource sourceset 0 vcmi 0 1
Vsource sourceset source dc 0
Vgate gate 0 {vdd}
Xswitch drain gate source 0 sg13_lv_nmos w=${finger} l=0.13u ng=1 m=${fingers}

.control
* The control block's dollar signs are doubled, because string.Template fills this deck.

* ON, BOTH TERMINALS AT VCMI
op
let vcmi_v = v(vcmi)
let ron_ohm = 1 / @n.xswitch.nsg13_lv_nmos[gds]
let vgs_on_v = @n.xswitch.nsg13_lv_nmos[vgs]
let vth_on_v = @n.xswitch.nsg13_lv_nmos[vth]
echo "vcmi_v = $$&vcmi_v"
echo "ron_ohm = $$&ron_ohm"
echo "vgs_on_v = $$&vgs_on_v"
echo "vth_on_v = $$&vth_on_v"

* ON, 1 MV ACROSS THE CHANNEL
alter vdrain dc = 0.5m
alter vsource dc = -0.5m
op
let ron_step_ohm = 1m / abs(i(vdrain))
echo "ron_step_ohm = $$&ron_step_ohm"
alter vdrain dc = 0
alter vsource dc = 0

* OFF, AS IN AMPLIFY
alter vgate dc = 0
op
let junction_f = @n.xswitch.nsg13_lv_nmos[cjd]
let overlap_f = @n.xswitch.nsg13_lv_nmos[cgdol]
let vcmi_off_v = v(vcmi)
echo "junction_f = $$&junction_f"
echo "overlap_f = $$&overlap_f"
echo "vcmi_off_v = $$&vcmi_off_v"
ac lin 1 1meg 1meg
let ac_cap_f = abs(imag(i(vdrain))) / (2 * pi * 1meg)
echo "ac_cap_f = $$&ac_cap_f"
.endc
.end
