.subckt mdac_comp_cap VINP VINN VCM VREFA VREFB VCML CLKS CLKB CLKL OUTP OUTN VDD VSS
.param wi=4u li=0.4u wln=2u lln=0.2u wlp=2u llp=0.2u wt=8u ws=80u wr=16u

* CLOCK COMPLEMENTS
XMSN CLKSB CLKS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMSP CLKSB CLKS VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMBN CLKBB CLKB VSS VSS sg13_lv_nmos w=24u l=0.13u ng=8
XMBP CLKBB CLKB VDD VDD sg13_lv_pmos w=48u l=0.13u ng=16

* TOP PLATE RESET
XMTPN TP CLKS VCML VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMTPP TP CLKSB VCML VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMTNN TN CLKS VCML VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMTNP TN CLKSB VCML VDD sg13_lv_pmos w=4u l=0.13u ng=1

* CAPACITORS
XCIP1 TP BIP cap_cmim w=9.08u l=9.08u
XCIP2 TP BIP cap_cmim w=9.08u l=9.08u
XCIP3 TP BIP cap_cmim w=9.08u l=9.08u
XCIP4 TP BIP cap_cmim w=9.08u l=9.08u
XCRP TP BRP cap_cmim w=9.08u l=9.08u
XCIN1 TN BIN cap_cmim w=9.08u l=9.08u
XCIN2 TN BIN cap_cmim w=9.08u l=9.08u
XCIN3 TN BIN cap_cmim w=9.08u l=9.08u
XCIN4 TN BIN cap_cmim w=9.08u l=9.08u
XCRN TN BRN cap_cmim w=9.08u l=9.08u

* BOTTOM PLATES WHILE TRACKING
XMIPN BIP CLKB VINP VSS sg13_lv_nmos w={wt} l=0.13u ng=2
XMIPP BIP CLKBB VINP VDD sg13_lv_pmos w={2*wt} l=0.13u ng=4
XMINN BIN CLKB VINN VSS sg13_lv_nmos w={wt} l=0.13u ng=2
XMINP BIN CLKBB VINN VDD sg13_lv_pmos w={2*wt} l=0.13u ng=4
XMCPN BRP CLKB VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMCPP BRP CLKBB VCM VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMCNN BRN CLKB VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMCNP BRN CLKBB VCM VDD sg13_lv_pmos w=4u l=0.13u ng=1

* BOTTOM PLATES AFTER SAMPLING
* The CIN short is a plain transmission gate, sized for about 1 kohm at mid-rail at slow_cold.
XMSHN BIP CLKBB BIN VSS sg13_lv_nmos w={ws} l=0.13u ng=16
XMSHP BIP CLKB BIN VDD sg13_lv_pmos w={2*ws} l=0.13u ng=32
XMRPN BRP CLKBB VREFA VSS sg13_lv_nmos w={wr} l=0.13u ng=2
XMRPP BRP CLKB VREFA VDD sg13_lv_pmos w={2*wr} l=0.13u ng=4
XMRNN BRN CLKBB VREFB VSS sg13_lv_nmos w={wr} l=0.13u ng=2
XMRNP BRN CLKB VREFB VDD sg13_lv_pmos w={2*wr} l=0.13u ng=4

* STRONGARM LATCH
XMTAIL TAIL CLKL VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM1 XP TP TAIL VSS sg13_lv_nmos w={wi} l={li} ng=2
XM2 XN TN TAIL VSS sg13_lv_nmos w={wi} l={li} ng=2
XM3 LP LN XP VSS sg13_lv_nmos w={wln} l={lln} ng=1
XM4 LN LP XN VSS sg13_lv_nmos w={wln} l={lln} ng=1
XM5 LP LN VDD VDD sg13_lv_pmos w={wlp} l={llp} ng=1
XM6 LN LP VDD VDD sg13_lv_pmos w={wlp} l={llp} ng=1
XMR1 LP CLKL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMR2 LN CLKL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMR3 XP CLKL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMR4 XN CLKL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* OUTPUT INVERTERS
XMOPN OUTP LN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMOPP OUTP LN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMONN OUTN LP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMONP OUTN LP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends
