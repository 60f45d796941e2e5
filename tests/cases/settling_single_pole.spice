* stand-in for mdac_ota: one pole, gm 1 mS into 1 Mohm and 2.3 pF, 60 dB
* With the network's feedback factor f the closed loop settles with a time constant of
* 2.3 pF / (1 mS f + 1 uS), 4.72 ns at f = 0.486, so about 5 time constants fit in the amplify window.
.subckt mdac_ota VINP VINN VOUTP VOUTN SENSEP SENSEN VCM VCMI IBIAS PH1 VDD VSS
Vreplica VCMI VSS 0.35
Vbias IBIAS VSS 0.5

* DIFFERENTIAL INTEGRATOR, RESET WHILE PH1 IS HIGH
Bgm VSS x i = max(-1, min(1, 1m * (v(VINP, VINN))))
Rx x VSS 1meg
Cx x VSS 2.3p
Bsh x VSS i = 10m * v(x, VSS) * v(PH1, VSS) / v(VDD, VSS)

* OUTPUTS
Bcm cm VSS v = 0.3 + 0.8 * v(cmfb, VSS)
Eoutp drivep cm x VSS 0.5
Eoutn cm driven x VSS 0.5
Routp drivep VOUTP 1
Routn driven VOUTN 1

* CMFB, INTEGRATING WHILE PH1 IS HIGH
Bcmfb VSS cmfb i = 10m * (v(VCM) - (v(SENSEP) + v(SENSEN)) / 2) * v(PH1, VSS) / v(VDD, VSS)
Ccmfb cmfb VSS 1p
Rcmfb cmfb VSS 1T
.ends mdac_ota
