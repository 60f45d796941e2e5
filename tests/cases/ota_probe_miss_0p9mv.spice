* stand-in for mdac_ota as ota_flat_70db, whose x1.cmfb can lower the output common mode by 1.1 mV at most
* In the operating points x1.cmfb acts only below 0.376375 V, the DC value of Vlimit. The DC loop
* meets the transient's output common mode at 0.375 V, and for a target 2 mV lower it drives the
* node far up and misses by 0.9 mV.
.subckt mdac_ota VINP VINN VOUTP VOUTN SENSEP SENSEN VCM VCMI IBIAS PH1 VDD VSS
Vreplica VCMI VSS 0.35
Vbias IBIAS VSS 0.5
Bgm VSS x i = 100 * i(Vbias) * v(VINP, VINN)
Rx x VSS 3.16227766meg
Cx x VSS 1p
Bod od VSS v = v(x, VSS)
Vlimit limit VSS dc 0.376375 pwl(0 10 1 10)
Bcm cm VSS v = 0.9 - 0.8 * min(v(cmfb, VSS), v(limit, VSS)) + 0.2 * ((v(VINP) + v(VINN)) / 2 - v(VCMI))
Eoutp VOUTP cm od VSS 0.5
Eoutn cm VOUTN od VSS 0.5
Bcmfb cmfb VSS i = 10u * (v(VCM) - (v(SENSEP) + v(SENSEN)) / 2) * v(PH1, VSS) / v(VDD, VSS)
Ccmfb cmfb VSS 1p
.ends mdac_ota
