.subckt lg_switch A B G VSS
SN A B G VSS tgate_n
.model tgate_n sw vt=0.6 vh=0.1 ron=10k roff=1e12
.ends lg_switch
