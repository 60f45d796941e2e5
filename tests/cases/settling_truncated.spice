* stand-in for mdac_ota cut off before its .ends
.subckt mdac_ota VINP VINN VOUTP VOUTN SENSEP SENSEN VCM VCMI IBIAS PH1 VDD VSS
Vreplica VCMI VSS 0.35
Vbias IBIAS VSS 0.5

* DIFFERENTIAL INTEGRATOR, RESET WHILE PH1 IS HIGH
Bgm VSS x i = max(-1, min(1, 1m * (v(VINP, VINN))))
Rx x VSS 1meg
Cx x VSS 2.3p
Bsh x VSS i = 10m * v(x, VSS) * v(PH1, VSS) / v(VDD, VSS)
