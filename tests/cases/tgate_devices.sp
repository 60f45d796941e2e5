Kit devices of lg_tgate alone at mid-rail

Vdd vdd 0 {vdd}

* NMOS: 2 fingers of 2 um / 0.13 um, gate at VDD
Va_n a_n 0 {vdd / 2 + 5m}
Vb_n b_n 0 {vdd / 2 - 5m}
XN b_n vdd a_n 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=2

* PMOS: 4 fingers of 2 um / 0.13 um, gate at VSS
Va_p a_p 0 {vdd / 2 + 5m}
Vb_p b_p 0 {vdd / 2 - 5m}
XP b_p 0 a_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=4

.control
op
let nmos_kohm = 10m / -i(va_n) / 1k
let pmos_kohm = 10m / -i(va_p) / 1k
let parallel_kohm = nmos_kohm * pmos_kohm / (nmos_kohm + pmos_kohm)
echo "nmos_kohm = $&nmos_kohm"
echo "pmos_kohm = $&pmos_kohm"
echo "parallel_kohm = $&parallel_kohm"
.endc
.end
