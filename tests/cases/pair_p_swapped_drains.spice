* D1 and D2 exchanged, drain currents leaving the cell as in a PMOS pair
.subckt lg_pair_p G1 G2 D1 D2 S
Voffset G1 g1x 2m
Gdrain1 S D2 S g1x 100u
Gdrain2 S D1 S G2 100u
.ends lg_pair_p
