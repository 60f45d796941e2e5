Branch currents of mdac_ota from VDD in the amplify state, a template that mdac/sizing/supply.py fills in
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

* OP AMP, CM SENSE JOINED TO THE OUTPUTS
X1 inp inn outp outn outp outn vcm vcmi ibias ph1 vdd 0 mdac_ota

* CMFB NODE
* Ecmfb holds x1.cmfb at the settled equation of the switched-capacitor CMFB, as in headroom.sp.
Ecmfb cmfbset 0 vol='v(x1.vref) + (v(outp) + v(outn)) / 2 - v(vcm)'
Rcmfb cmfbset x1.cmfb 1

* DC LOOP, EACH INPUT FROM THE OPPOSITE OUTPUT
Einp loopp 0 vol='v(vcmi) + 0.5 * (v(outn) - v(outp))'
Lp loopp inp 1G
Einn loopn 0 vol='v(vcmi) + 0.5 * (v(outp) - v(outn))'
Ln loopn inn 1G

.control
* The control block's dollar signs are doubled, because string.Template fills this deck.
op
let supply_ua = -1e6 * i(vdd)
let tail_ua = 1e6 * abs(@n.x1.xmt.nsg13_lv_pmos[ids])
let second_stage_p_ua = 1e6 * abs(@n.x1.xm2lp.nsg13_lv_pmos[ids])
let second_stage_n_ua = 1e6 * abs(@n.x1.xm2ln.nsg13_lv_pmos[ids])
let booster_p_ua = 1e6 * abs(@n.x1.xmbip.nsg13_lv_pmos[ids])
let booster_n_ua = 1e6 * abs(@n.x1.xmbin.nsg13_lv_pmos[ids])
let cmfb_reference_ua = 1e6 * abs(@n.x1.xmrl.nsg13_lv_pmos[ids])
let vcmi_replica_ua = 1e6 * abs(@n.x1.xmb4.nsg13_lv_pmos[ids])
let cascode_replica_ua = 1e6 * abs(@n.x1.xmb6.nsg13_lv_pmos[ids])
let bias_diode_ua = 1e6 * abs(@n.x1.xmb2.nsg13_lv_pmos[ids])
let ibias_ua = 1e6 * @ibias[current]
let output_cm_v = (v(outp) + v(outn)) / 2
echo "supply_ua = $$&supply_ua"
echo "tail_ua = $$&tail_ua"
echo "second_stage_p_ua = $$&second_stage_p_ua"
echo "second_stage_n_ua = $$&second_stage_n_ua"
echo "booster_p_ua = $$&booster_p_ua"
echo "booster_n_ua = $$&booster_n_ua"
echo "cmfb_reference_ua = $$&cmfb_reference_ua"
echo "vcmi_replica_ua = $$&vcmi_replica_ua"
echo "cascode_replica_ua = $$&cascode_replica_ua"
echo "bias_diode_ua = $$&bias_diode_ua"
echo "ibias_ua = $$&ibias_ua"
echo "output_cm_v = $$&output_cm_v"
.endc
.end
