Small-signal operating point of mdac_ota for the loop model, a template that mdac/sizing/loop_model.py fills in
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
Cinp inp 0 1
Cinn inn 0 1

* RZ SENSE
* Rz and the device across it carry no DC current in the op amp, so 1 uA is driven through each pair to
* read their resistance at the corner. The outputs absorb it and move by well under a millivolt.
Izp 0 x1.zp dc 1u
Izn 0 x1.zn dc 1u

.control
* The control block's dollar signs are doubled, because string.Template fills this deck.
op
let output_cm_v = (v(outp) + v(outn)) / 2
let output_diff_v = v(outp) - v(outn)
echo "output_cm_v = $$&output_cm_v"
echo "output_diff_v = $$&output_diff_v"

* PASSIVES
let cc_f = @c.x1.xccp.c1[capacitance]
let sense_f = @c.x1.xcsp.c1[capacitance]
let refresh_f = @c.x1.xcrp.c1[capacitance]
let rz_ohm = (v(x1.zp) - v(outp)) / 1u
echo "cc_f = $$&cc_f"
echo "sense_f = $$&sense_f"
echo "refresh_f = $$&refresh_f"
echo "rz_ohm = $$&rz_ohm"

* TRANSISTORS
* One let and one echo a device quantity, written by loop_model.py from its device list, because
* ngspice does not substitute a loop variable inside an @ vector.
${probes}
.endc
.end
