* cs_n hangs on the wrong top plate, so its copy sees no current into TOP_N
.subckt lg_caps TOP_P TOP_N CS_P CF_P CS_N CF_N VSS
Ccs_p TOP_P CS_P 500f
Ccf_p TOP_P CF_P 500f
Ccs_n TOP_P CS_N 500f
Ccf_n TOP_N CF_N 500f
.ends lg_caps
