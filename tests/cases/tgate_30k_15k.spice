.subckt lg_tgate A B GN GP VDD VSS
SN A B GN VSS tgate_n
SP A B VDD GP tgate_p
.model tgate_n sw vt=0.6 vh=0.1 ron=30k roff=1e12
.model tgate_p sw vt=0.6 vh=0.1 ron=15k roff=1e12
.ends lg_tgate
