.subckt lg_tgate A B GN GP VDD VSS
Rn GN VSS 1Meg
Rp GP VDD 1Meg
.ends lg_tgate
