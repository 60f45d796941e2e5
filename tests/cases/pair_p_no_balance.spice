* The drain currents leave the cell at D1 and D2, as in a PMOS pair
.subckt lg_pair_p G1 G2 D1 D2 S
Voffset G1 g1x 100m
Gdrain1 S D1 S g1x 100u
Gdrain2 S D2 S G2 100u
.ends lg_pair_p
