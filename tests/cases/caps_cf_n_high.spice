* cs_p is 1 fF under and cf_n 1 fF over the middle groups, the opposite order to caps_cs_p_high
.subckt lg_caps TOP_P TOP_N CS_P CF_P CS_N CF_N VSS
Ccs_p TOP_P CS_P 499f
Ccf_p TOP_P CF_P 500f
Ccs_n TOP_N CS_N 500f
Ccf_n TOP_N CF_N 501f
Cdummy VSS 0 10f
.ends lg_caps
