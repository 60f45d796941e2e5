.subckt mdac_comp VINP VINN REFA REFB CLK OUT OUTB VDD VSS
.param wi=1u li=0.5u wl=1u ll=0.3u wp=1u lp=0.13u
XM1 X VINP VSS VSS sg13_lv_nmos w={wi} l={li} ng=1 m=4
XM3 X REFA VSS VSS sg13_lv_nmos w={wi} l={li} ng=1 m=2
XM2 Y VINN VSS VSS sg13_lv_nmos w={wi} l={li} ng=1 m=4
XM4 Y REFB VSS VSS sg13_lv_nmos w={wi} l={li} ng=1 m=2
XM7 LN LP X VSS sg13_lv_nmos w={wl} l={ll} ng=1 m=4
XM8 LP LN Y VSS sg13_lv_nmos w={wl} l={ll} ng=1 m=4
XM5 LN LP H VDD sg13_lv_pmos w={wp} l={lp} ng=1 m=4
XM6 LP LN H VDD sg13_lv_pmos w={wp} l={lp} ng=1 m=4
XMH H CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=2
XMR1 LN CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMR2 LP CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMI1N OUT LN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMI1P OUT LN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMI2N OUTB LP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMI2P OUTB LP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
