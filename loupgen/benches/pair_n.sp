Input offset of lg_pair_n

* SUPPLY AND INPUT
Vdd vdd 0 {vdd}
Vcm cm 0 0.7
Vid id 0 0
Eplus g1 cm id 0 0.5
Eminus g2 cm id 0 -0.5

* PAIR, TAIL SUNK, DRAINS HELD
X1 g1 g2 d1 d2 s 0 lg_pair_n
Itail s 0 40u
Vd1 vdd d1 0.4
Vd2 vdd d2 0.4

.control
dc vid -30m 30m 0.02m
let balance = i(vd1) - i(vd2)
meas dc offset find v(id) when balance=0 rise=1
let offset_mv = 1000 * offset
echo "offset_mv = $&offset_mv"
.endc
.end
