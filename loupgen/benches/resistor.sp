Ratio of the reference resistor pair

* Both resistors carry 10 uA from port 1 to port 2, so every segment of A and B carries the same current
* and sits at the same field; the ratio then shows the wiring and the placement alone.
* Port 2 of both sits at mid-supply, as the op amp's resistors do, and the ring at ground.

* PORTS: A1 A2 B1 B2 VSS
Vmid mid 0 {vdd / 2}
Ia mid a1 10u
Ib mid b1 10u
X1 a1 mid b1 mid 0 lg_resistor

.control
op
let ra = (v(a1) - v(mid)) / 10u
let rb = (v(b1) - v(mid)) / 10u
let segment = ra / 2
echo "ra_ohm = $&ra"
echo "rb_ohm = $&rb"
echo "segment_ohm = $&segment"
let error = abs(100 * (rb / (2 * ra) - 1))
echo "ratio_error_pct = $&error"
.endc
.end
