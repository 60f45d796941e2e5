Gain and saturation of mdac_ota over the output swing, a template that mdac/sizing/runs.py fills in
.include ${netlist}
.lib cornerMOSlv.lib ${mos}
.lib cornerRES.lib ${res}
.lib cornerCAP.lib ${cap}
.temp ${temperature}
.param vdd=${supply} cm_shift=${shift}

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm 0 0.6
Ibias vdd ibias 10u
Vph1 ph1 0 0

* OP AMP, CM SENSE JOINED TO THE OUTPUTS
X1 inp inn outp outn outp outn vcm vcmi ibias ph1 vdd 0 mdac_ota

* CMFB NODE
* Ecmfb holds x1.cmfb at the settled equation of the switched-capacitor CMFB, so a DC run needs no
* clock. The signed-off opamp bench settles the real CMFB in a transient.
Ecmfb cmfbset 0 vol='v(x1.vref) + (v(outp) + v(outn)) / 2 - v(vcm)'
Rcmfb cmfbset x1.cmfb 1

* DC LOOP, EACH INPUT FROM THE OPPOSITE OUTPUT
Einp loopp 0 vol='v(vcmi) + cm_shift + 0.5 * (v(outn) - v(outp))'
Vswingp pinp loopp 0
Lp pinp inp 1G
Einn loopn 0 vol='v(vcmi) + cm_shift + 0.5 * (v(outp) - v(outn))'
Vswingn pinn loopn 0
Ln pinn inn 1G

* AC DRIVE
* The inputs are held by grounded capacitors and never by a capacitor on a source node, which made
* ngspice about a hundred times slower.
Cinp inp 0 1
Cinn inn 0 1
Iac 0 inp dc 0 ac 1

.control
* The control block's dollar signs are doubled, because string.Template fills this deck.
setplot const
let half = 0
let other_half = 0
let swing_gain_db = 1000
let swing_weakest_v = 0

* GAIN OVER THE OUTPUT SWING
foreach level -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5
  let const.half = $$level / 2
  let const.other_half = -const.half
  alter vswingp dc = $$&const.half
  alter vswingn dc = $$&const.other_half
  op
  if $$level = 0
    let output_cm_v = (v(outp) + v(outn)) / 2
    let input_cm_v = (v(inp) + v(inn)) / 2
    let supply_ua = -1e6 * i(vdd)
    let margin_xmt_mv = 1000 * (abs(@n.x1.xmt.nsg13_lv_pmos[vds]) - abs(@n.x1.xmt.nsg13_lv_pmos[vdss]))
    let margin_xm1p_mv = 1000 * (abs(@n.x1.xm1p.nsg13_lv_pmos[vds]) - abs(@n.x1.xm1p.nsg13_lv_pmos[vdss]))
    let margin_xmcp_mv = 1000 * (abs(@n.x1.xmcp.nsg13_lv_pmos[vds]) - abs(@n.x1.xmcp.nsg13_lv_pmos[vdss]))
    let margin_xmncp_mv = 1000 * (@n.x1.xmncp.nsg13_lv_nmos[vds] - @n.x1.xmncp.nsg13_lv_nmos[vdss])
    let margin_xmlpa_mv = 1000 * (@n.x1.xmlpa.nsg13_lv_nmos[vds] - @n.x1.xmlpa.nsg13_lv_nmos[vdss])
    let margin_xm2p_mv = 1000 * (@n.x1.xm2p.nsg13_lv_nmos[vds] - @n.x1.xm2p.nsg13_lv_nmos[vdss])
    let margin_xm2lp_mv = 1000 * (abs(@n.x1.xm2lp.nsg13_lv_pmos[vds]) - abs(@n.x1.xm2lp.nsg13_lv_pmos[vdss]))
    echo "output_cm_v = $$&output_cm_v"
    echo "input_cm_v = $$&input_cm_v"
    echo "supply_ua = $$&supply_ua"
    echo "margin_xmt_mv = $$&margin_xmt_mv"
    echo "margin_xm1p_mv = $$&margin_xm1p_mv"
    echo "margin_xmcp_mv = $$&margin_xmcp_mv"
    echo "margin_xmncp_mv = $$&margin_xmncp_mv"
    echo "margin_xmlpa_mv = $$&margin_xmlpa_mv"
    echo "margin_xm2p_mv = $$&margin_xm2p_mv"
    echo "margin_xm2lp_mv = $$&margin_xm2lp_mv"
  end
  ac lin 1 10 10
  let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
  if real(gain) <= 0
    echo "Error: the gain changes sign at $$level V differential output"
  end
  let point_db = db(gain)
  if $$level = 0
    echo "dc_gain_db = $$&point_db"
  end
  if point_db < const.swing_gain_db
    let const.swing_gain_db = point_db
    let const.swing_weakest_v = $$level
  end
end
echo "swing_gain_db = $$&const.swing_gain_db"
echo "swing_weakest_v = $$&const.swing_weakest_v"
.endc
.end
