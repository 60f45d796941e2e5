* One port short, which ngspice must refuse
.subckt lg_caps TOP_P TOP_N CS_P CF_P CS_N CF_N
Ccs_p TOP_P CS_P 500f
.ends lg_caps
