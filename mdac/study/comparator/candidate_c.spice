.subckt mdac_comp VINP VINN REFA REFB CLK OUT OUTB VDD VSS
.param wi=0.5u li=2u wc=2u lc=0.13u wl=2u ll=0.13u wp=2u lp=0.13u wr=1u
* FIRST STAGE, TRIODE INPUTS UNDER CLOCKED CASCODES
XMP1 DIN EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMP2 DIP EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMC1 DIN EN X VSS sg13_lv_nmos w={wc} l={lc} ng=1 m=2
XMC2 DIP EN Y VSS sg13_lv_nmos w={wc} l={lc} ng=1 m=2
XM1 X VINP VSS VSS sg13_lv_nmos w={wi} l={li} ng=1 m=4
XM3 X REFA VSS VSS sg13_lv_nmos w={wi} l={li} ng=1 m=2
XM2 Y VINN VSS VSS sg13_lv_nmos w={wi} l={li} ng=1 m=4
XM4 Y REFB VSS VSS sg13_lv_nmos w={wi} l={li} ng=1 m=2
* LATCH, HELD LOW BY THE FIRST STAGE
XMR1 LN DIN VSS VSS sg13_lv_nmos w={wr} l=0.13u ng=1 m=1
XMR2 LP DIP VSS VSS sg13_lv_nmos w={wr} l=0.13u ng=1 m=1
XM7 LN LP VSS VSS sg13_lv_nmos w={wl} l={ll} ng=1 m=2
XM8 LP LN VSS VSS sg13_lv_nmos w={wl} l={ll} ng=1 m=2
XM5 LN LP H VDD sg13_lv_pmos w={wp} l={lp} ng=1 m=2
XM6 LP LN H VDD sg13_lv_pmos w={wp} l={lp} ng=1 m=2
XMH H CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=2
* CLOCK AND OUTPUTS
XMEN EN CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMEP EN CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMI1N OUT LP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMI1P OUT LP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMI2N OUTB LN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMI2P OUTB LN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
