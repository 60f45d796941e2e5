Output conductance of one lg_mirror_n finger

* DIODE AT 10 UA, THE CURRENT OF EVERY MIRROR FINGER
Vdd vdd 0 {vdd}
Iref vdd gate 10u
XMIN gate gate 0 0 sg13_lv_nmos w=2u l=1u ng=1

* OUTPUT FINGERS, DRAINS AT THE GATE VOLTAGE AND 5 MV EITHER SIDE
Ehold hold 0 gate 0 1
XMOUT drain gate 0 0 sg13_lv_nmos w=2u l=1u ng=1
Vheld hold drain 0
XMUP drain_up gate 0 0 sg13_lv_nmos w=2u l=1u ng=1
Vup hold drain_up -5m
XMDOWN drain_down gate 0 0 sg13_lv_nmos w=2u l=1u ng=1
Vdown hold drain_down 5m

.control
op
let gds_per_id = (i(vup) - i(vdown)) / 10m / i(vheld)
let estimate = 100 * 0.3 * gds_per_id
echo "gate_v = $&v(gate)"
echo "gds_per_id = $&gds_per_id"
echo "output_error_estimate_pct = $&estimate"
.endc
.end
