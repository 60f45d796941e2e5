* D1 and D2 exchanged
.subckt lg_pair_n G1 G2 D1 D2 S VSS
Voffset G1 g1x 2m
Gdrain1 D2 S g1x S 100u
Gdrain2 D1 S G2 S 100u
.ends lg_pair_n
