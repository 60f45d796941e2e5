* cs_p is 1 fF over and cf_n 1 fF under the middle groups
.subckt lg_caps TOP_P TOP_N CS_P CF_P CS_N CF_N VSS
Ccs_p TOP_P CS_P 501f
Ccf_p TOP_P CF_P 500f
Ccs_n TOP_N CS_N 500f
Ccf_n TOP_N CF_N 499f
Cdummy VSS 0 10f
.ends lg_caps
