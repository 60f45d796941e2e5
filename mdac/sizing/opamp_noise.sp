Input-referred noise of mdac_ota in the amplify operating point, a template that mdac/sizing/noise_bandwidth.py fills in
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
* The grounded 1 F capacitors hold both inputs at AC, and Vnoise in series with VINP is the
* source the noise is referred to. One volt at VINP is one volt of differential input.
Einp loopp 0 vol='v(vcmi) + 0.5 * (v(outn) - v(outp))'
Lp loopp heldp 1G
Cinp heldp 0 1
Vnoise heldp inp dc 0 ac 1
Einn loopn 0 vol='v(vcmi) + 0.5 * (v(outp) - v(outn))'
Ln loopn inn 1G
Cinn inn 0 1

.control
* The control block's dollar signs are doubled, because string.Template fills this deck.
op
let gm1 = @n.x1.xm1p.nsg13_lv_pmos[gm]
let gm1_n = @n.x1.xm1n.nsg13_lv_pmos[gm]
let id1 = abs(@n.x1.xm1p.nsg13_lv_pmos[ids])
let output_cm_v = (v(outp) + v(outn)) / 2
let input_cm_v = (v(inp) + v(inn)) / 2
echo "gm1 = $$&gm1"
echo "gm1_n = $$&gm1_n"
echo "id1 = $$&id1"
echo "output_cm_v = $$&output_cm_v"
echo "input_cm_v = $$&input_cm_v"
${margins}
noise v(outp,outn) vnoise dec 20 1k 10g
setplot noise1
set wr_singlescale
wrdata inoise.txt inoise_spectrum
.endc
.end
