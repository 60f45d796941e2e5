.subckt mdac_comp VINP VINN REFA REFB CLK OUT OUTB VDD VSS
.param wi=0.3u li=1u wl=4u ll=0.5u wp=4u lp=0.5u wt=2u
XM1 X VINP T VSS sg13_lv_nmos w={wi} l={li} ng=1 m=4
XM3 X REFA T VSS sg13_lv_nmos w={wi} l={li} ng=1 m=2
XM2 Y VINN T VSS sg13_lv_nmos w={wi} l={li} ng=1 m=4
XM4 Y REFB T VSS sg13_lv_nmos w={wi} l={li} ng=1 m=2
XM0 T CLKB VSS VSS sg13_lv_nmos w={wt} l=0.13u ng=1 m=2
XM7 LN LP X VSS sg13_lv_nmos w={wl} l={ll} ng=1 m=2
XM8 LP LN Y VSS sg13_lv_nmos w={wl} l={ll} ng=1 m=2
XM5 LN LP VDD VDD sg13_lv_pmos w={wp} l={lp} ng=1 m=2
XM6 LP LN VDD VDD sg13_lv_pmos w={wp} l={lp} ng=1 m=2
XMR1 LN CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMR2 LP CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMCN CLKB CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMCP CLKB CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMI1N OUT LN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMI1P OUT LN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMI2N OUTB LP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMI2P OUTB LP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
