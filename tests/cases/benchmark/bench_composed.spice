* one part placed twice, one part with capacitors only
.subckt bench_part A B VSS
XMA A B VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=3
XMDUMMY0 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMP A B VSS VSS sg13_lv_pmos w=1u l=0.5u ng=2 m=1
.ends bench_part
.subckt bench_caps T B VSS
XC T B cap_cmim w=5u l=5u m=2
XCDUMMY0 VSS VSS cap_cmim w=5u l=5u m=1
.ends bench_caps
.subckt bench_composed A1 A2 B T VSS
XONE A1 B VSS bench_part
XTWO A2 B VSS bench_part
XCAPS T B VSS bench_caps
XMOWN A1 A2 VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
.ends bench_composed
