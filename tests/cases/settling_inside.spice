* stand-in for mdac_ota: fast loop, output common mode rising by 1.8 mV every 100 ns, a constant
* input offset of 2.24 mV (4.6 mV at the output) and an input offset that grows by 15 V/s while PH1 is
* low (about 18 uV at the output between the two periods that the return check compares).
.subckt mdac_ota VINP VINN VOUTP VOUTN SENSEP SENSEN VCM VCMI IBIAS PH1 VDD VSS
Vreplica VCMI VSS 0.35
Vbias IBIAS VSS 0.5

* DIFFERENTIAL INTEGRATOR, RESET WHILE PH1 IS HIGH
Bgm VSS x i = max(-0.45m, min(0.45m, 20m * (v(VINP, VINN) + 2.24m + v(o2, VSS))))
Rx x VSS 1meg
Cx x VSS 4p
Bsh x VSS i = 10m * v(x, VSS) * v(PH1, VSS) / v(VDD, VSS)

* INPUT OFFSET THAT GROWS BY 15 V/S WHILE PH1 IS LOW
Bmem VSS o2 i = 15 * 1p * (1 - v(PH1, VSS) / v(VDD, VSS)) * u(time - 1n)
Co2 o2 VSS 1p
Ro2 o2 VSS 1e15

* OUTPUTS
Bcm cm VSS v = 0.6 + 18e3 * time
Eoutp drivep cm x VSS 0.5
Eoutn cm driven x VSS 0.5
Routp drivep VOUTP 1
Routn driven VOUTN 1

* CMFB NODE, HELD BY THE FIXED COMMON MODE ABOVE
Ccmfb cmfb VSS 1p
Rcmfb cmfb VSS 1T
.ends mdac_ota
