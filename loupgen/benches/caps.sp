Group capacitance of the reference capacitor array

* Each copy drives one group's bottom plate with 1 V of AC and holds every other port at AC ground.
* The current into the top plate then gives the group's capacitance, wiring included.
* Plates sit at mid-supply, as in the stage, and the dummies at ground.

* PORTS: TOP_P TOP_N CS_P CF_P CS_N CF_N VSS
Vmid mid 0 {vdd / 2}

Xcs_p t1 mid b1 mid mid mid 0 lg_caps
Vt1 t1 0 {vdd / 2}
Vb1 b1 0 dc {vdd / 2} ac 1

Xcf_p t2 mid mid b2 mid mid 0 lg_caps
Vt2 t2 0 {vdd / 2}
Vb2 b2 0 dc {vdd / 2} ac 1

Xcs_n mid t3 mid mid b3 mid 0 lg_caps
Vt3 t3 0 {vdd / 2}
Vb3 b3 0 dc {vdd / 2} ac 1

Xcf_n mid t4 mid mid mid b4 0 lg_caps
Vt4 t4 0 {vdd / 2}
Vb4 b4 0 dc {vdd / 2} ac 1

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let cs_p = abs(imag(i(vt1))) / omega * 1e15
let cf_p = abs(imag(i(vt2))) / omega * 1e15
let cs_n = abs(imag(i(vt3))) / omega * 1e15
let cf_n = abs(imag(i(vt4))) / omega * 1e15
echo "cs_p_ff = $&cs_p"
echo "cf_p_ff = $&cf_p"
echo "cs_n_ff = $&cs_n"
echo "cf_n_ff = $&cf_n"
let largest = max(max(cs_p, cf_p), max(cs_n, cf_n))
let least = min(min(cs_p, cf_p), min(cs_n, cf_n))
let average = (cs_p + cf_p + cs_n + cf_n) / 4
let error = 100 * (largest - least) / average
let unit = average / 4
echo "unit_ff = $&unit"
echo "group_error_pct = $&error"
.endc
.end
