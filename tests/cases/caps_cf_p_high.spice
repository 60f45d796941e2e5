* cf_p is 0.5 fF over the others, so the groups are 0.1 % apart
.subckt lg_caps TOP_P TOP_N CS_P CF_P CS_N CF_N VSS
Ccs_p TOP_P CS_P 500f
Ccf_p TOP_P CF_P 500.5f
Ccs_n TOP_N CS_N 500f
Ccf_n TOP_N CF_N 500f
Cdummy VSS 0 10f
.ends lg_caps
