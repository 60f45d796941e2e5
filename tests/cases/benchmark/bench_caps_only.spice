.subckt bench_caps_only T B VSS
XC T B cap_cmim w=5u l=5u m=4
XCDUMMY0 VSS VSS cap_cmim w=5u l=5u m=1
.ends bench_caps_only
