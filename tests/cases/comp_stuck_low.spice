* stand-in for mdac_comp: clkl rises 0.5 ns after CLK falls, but both outputs stay at VSS, 100 fF on each input
.subckt mdac_comp VINP VINN VCM VREFA VREFB VCML CLK OUTP OUTN VDD VSS
* since counts nanoseconds as volts from the 50 % point of falling CLK.
Bsince VSS since I = 1m * v(VDD, CLK) / v(VDD, VSS) - (v(CLK, VSS) > 0.99 * v(VDD, VSS) ? v(since, VSS) : 0)
Csince since VSS 1p
Bclkl clkl VSS V = v(VDD, VSS) * min(max((v(since, VSS) - 0.475) / 0.05, 0), 1)
Boutp OUTP VSS V = 0
Boutn OUTN VSS V = 0
Bbip bip VSS V = v(VCM, VSS)
Bbin bin VSS V = v(VCM, VSS)
Bbrp brp VSS V = v(VREFA, VSS)
Bbrn brn VSS V = v(VREFB, VSS)
Cinp VINP VSS 100f
Cinn VINN VSS 100f
.ends mdac_comp
