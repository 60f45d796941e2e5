* cell name misspelled
.subckt lg_pair G1 G2 D1 D2 S
Gdrain1 S D1 S G1 100u
Gdrain2 S D2 S G2 100u
.ends lg_pair
