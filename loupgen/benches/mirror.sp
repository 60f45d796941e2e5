Mirror ratio of the reference mirrors

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref_n vdd in_n 20u
Iref_p in_p 0 20u
Ibias_p vb_p 0 20u
* Cascode bias for lg_mirror_p: one input finger at the same current gives Vgs = Vth + 2 Vov
XMB vb_p vb_p vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1

* NMOS 1:2, output held at the input voltage
X1 in_n out_n 0 lg_mirror_n
Ehold_n hold_n 0 in_n 0 1
Vout_n hold_n out_n 0

* PMOS 1:1 cascoded, output held at the input voltage
X2 in_p out_p vb_p vdd lg_mirror_p
Ehold_p hold_p 0 in_p 0 1
Vout_p out_p hold_p 0

.control
op
let error_n = 100 * (i(vout_n) / (2 * 20u) - 1)
let error_p = 100 * (i(vout_p) / 20u - 1)
echo "in_n_v = $&v(in_n)"
echo "in_p_v = $&v(in_p)"
let magnitude_n = abs(error_n)
let magnitude_p = abs(error_p)
echo "ratio_error_pct = $&magnitude_n"
echo "ratio_error_pct = $&magnitude_p"

* OUTPUTS 0.3 V FROM THEIR INPUTS
* Both sources read -0.3 V because they face opposite ways.
* out_n ends 0.3 V above in_n and out_p 0.3 V below in_p.
alter vout_n dc = -0.3
alter vout_p dc = -0.3
op
let offset_error_n = abs(100 * (i(vout_n) / (2 * 20u) - 1))
let offset_error_p = abs(100 * (i(vout_p) / 20u - 1))
echo "ratio_error_offset_pct = $&offset_error_n"
echo "ratio_error_offset_pct = $&offset_error_p"
.endc
.end
