* stand-in for mdac_ota: as settling_worst_plus with the signs exchanged, offsets of 1.9 mV before
* D = +1 and 2.6 mV before D = -1. D = -1 is the worse sign in error (0.134 LSB, inside the limit), in
* the step and in the slope.
.subckt mdac_ota VINP VINN VOUTP VOUTN SENSEP SENSEN VCM VCMI IBIAS PH1 VDD VSS
Vreplica VCMI VSS 0.35
Vbias IBIAS VSS 0.5

* DIFFERENTIAL INTEGRATOR, RESET WHILE PH1 IS HIGH
Bgm VSS x i = max(-0.3m, min(0.45m, 20m * (v(VINP, VINN) + v(os, VSS))))
Rx x VSS 1meg
Cx x VSS 4p
Bsh x VSS i = 10m * v(x, VSS) * v(PH1, VSS) / v(VDD, VSS)

* INPUT OFFSET, SET IN PH1 BY THE SIGN OF THE PREVIOUS RESIDUE AND DECAYING WITH 8 NS
Bmem VSS m i = 10m * (tanh(100 * v(VOUTP, VOUTN)) - v(m, VSS)) * (1 - v(PH1, VSS) / v(VDD, VSS))
Cmem m VSS 1p
Rmem m VSS 1T
Bos VSS os i = 10m * (1.9m + (2.6m - 1.9m) * (1 + v(m, VSS)) / 2 - v(os, VSS)) * v(PH1, VSS) / v(VDD, VSS)
Ros os VSS 8k
Cos os VSS 1p

* OUTPUTS
Bcm cm VSS v = 0.3 + 0.8 * v(cmfb, VSS)
Eoutp drivep cm x VSS 0.45
Eoutn cm driven x VSS 0.55
Routp drivep VOUTP 1
Routn driven VOUTN 1

* CMFB, INTEGRATING WHILE PH1 IS HIGH
Bcmfb VSS cmfb i = 10m * (v(VCM) - (v(SENSEP) + v(SENSEN)) / 2) * v(PH1, VSS) / v(VDD, VSS)
Ccmfb cmfb VSS 1p
Rcmfb cmfb VSS 1T
.ends mdac_ota
