* stand-in for mdac_comp: CIN bottom plates of the lower comparator 3 mV apart at the latch edge, upper comparator settled, trip 3 mV outside nominal on both, clkl 0.5 ns after CLK falls, valid outputs 0.3 ns after clkl, 100 fF on each input
.subckt mdac_comp VINP VINN VCM VREFA VREFB VCML CLK OUTP OUTN VDD VSS
* since and latched count nanoseconds as volts from the 50 % points of falling CLK and rising clkl.
Bsince VSS since I = 1m * v(VDD, CLK) / v(VDD, VSS) - (v(CLK, VSS) > 0.99 * v(VDD, VSS) ? v(since, VSS) : 0)
Csince since VSS 1p
Bclkl clkl VSS V = v(VDD, VSS) * min(max((v(since, VSS) - 0.475) / 0.05, 0), 1)
Blatched VSS latched I = 1m * v(clkl, VSS) / v(VDD, VSS) - (v(clkl, VSS) < 0.01 * v(VDD, VSS) ? v(latched, VSS) : 0)
Clatched latched VSS 1p
Bready ready VSS V = v(VDD, VSS) * min(max((v(latched, VSS) - 0.255) / 0.05, 0), 1)
Bdiff diff VSS V = v(VINP, VINN) - 0.25 * v(VREFA, VREFB) - (v(VREFA) > v(VREFB) ? 3m : -3m)
Boutp OUTP VSS V = v(diff, VSS) > 0 ? v(ready, VSS) : 0
Boutn OUTN VSS V = v(diff, VSS) > 0 ? 0 : v(ready, VSS)
Bbip bip VSS V = v(VCM, VSS) + (v(VREFA) > v(VREFB) ? 0 : 3m)
Bbin bin VSS V = v(VCM, VSS)
Bbrp brp VSS V = v(VREFA, VSS)
Bbrn brn VSS V = v(VREFB, VSS)
Cinp VINP VSS 100f
Cinn VINN VSS 100f
.ends mdac_comp
