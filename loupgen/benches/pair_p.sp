Input offset of lg_pair_p

* SUPPLY AND INPUT
Vdd vdd 0 {vdd}
Vcm cm 0 0.45
Vid id 0 0
Eplus g1 cm id 0 0.5
Eminus g2 cm id 0 -0.5

* PAIR IN ITS OWN WELL, TAIL SOURCED, DRAINS HELD
X1 g1 g2 d1 d2 s lg_pair_p
Itail vdd s 40u
Vd1 d1 0 0.3
Vd2 d2 0 0.3

.control
dc vid -30m 30m 0.02m
let balance = i(vd1) - i(vd2)
meas dc offset find v(id) when balance=0 fall=1
let offset_mv = 1000 * offset
echo "offset_mv = $&offset_mv"
.endc
.end
