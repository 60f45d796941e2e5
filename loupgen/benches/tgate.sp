Transmission gate on-resistance at mid-rail

* SUPPLY
Vdd vdd 0 {vdd}

* GATE ON: GN at VDD, GP at VSS, A and B 5 mV either side of VDD/2
Va a 0 {vdd / 2 + 5m}
Vb b 0 {vdd / 2 - 5m}
X1 a b vdd 0 vdd 0 lg_tgate

* GATE OFF: a second copy with its gates the other way round
Va_off a_off 0 {vdd / 2 + 5m}
Vb_off b_off 0 {vdd / 2 - 5m}
X2 a_off b_off 0 vdd vdd 0 lg_tgate

.control
op
let into_a = -i(va)
let out_of_b = i(vb)
let off = abs(i(va_off))

* The figure is printed only for a cell that carries the current from A to B and nowhere else, and that
* conducts at least 100 times less with its gates the other way round; an open or a wrongly wired cell
* would otherwise give a finite resistance.
let balanced = abs(into_a - out_of_b) lt 0.01 * abs(into_a)
let switched = off lt 0.01 * into_a
if balanced and switched
  let ron_kohm = 10m / into_a / 1k
  echo "ron_kohm = $&ron_kohm"
else
  echo "tgate: no on-resistance, A carries $&into_a A, B $&out_of_b A, and the gate off $&off A"
end
.endc
.end
