* VSS port left out
.subckt lg_pair_n G1 G2 D1 D2 S
Gdrain1 D1 S G1 S 100u
Gdrain2 D2 S G2 S 100u
.ends lg_pair_n
