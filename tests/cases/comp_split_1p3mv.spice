* stand-in for mdac_comp: outputs split by 1.3 mV about VDD/2 0.3 ns after clkl, the sign set by the input against (VREFA - VREFB) / 4, 100 fF on each input
.subckt mdac_comp VINP VINN VCM VREFA VREFB VCML CLK OUTP OUTN VDD VSS
* since and latched count nanoseconds as volts from the 50 % points of falling CLK and rising clkl.
Bsince VSS since I = 1m * v(VDD, CLK) / v(VDD, VSS) - (v(CLK, VSS) > 0.99 * v(VDD, VSS) ? v(since, VSS) : 0)
Csince since VSS 1p
Bclkl clkl VSS V = v(VDD, VSS) * min(max((v(since, VSS) - 0.475) / 0.05, 0), 1)
Blatched VSS latched I = 1m * v(clkl, VSS) / v(VDD, VSS) - (v(clkl, VSS) < 0.01 * v(VDD, VSS) ? v(latched, VSS) : 0)
Clatched latched VSS 1p
Bready ready VSS V = v(VDD, VSS) * min(max((v(latched, VSS) - 0.255) / 0.05, 0), 1)
Bsign sign VSS V = (v(VINP, VINN) - (v(VREFA, VSS) - v(VREFB, VSS)) / 4 > 0) ? 1 : -1
Boutp OUTP VSS V = v(ready, VSS) / 2 + v(ready, VSS) / v(VDD, VSS) * v(sign, VSS) * 1.3m / 2
Boutn OUTN VSS V = v(ready, VSS) / 2 - v(ready, VSS) / v(VDD, VSS) * v(sign, VSS) * 1.3m / 2
Bbip bip VSS V = v(VCM, VSS)
Bbin bin VSS V = v(VCM, VSS)
Bbrp brp VSS V = v(VREFA, VSS)
Bbrn brn VSS V = v(VREFB, VSS)
Cinp VINP VSS 100f
Cinn VINN VSS 100f
.ends mdac_comp
