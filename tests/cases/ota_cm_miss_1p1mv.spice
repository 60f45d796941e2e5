* stand-in for mdac_ota as ota_flat_70db, whose operating points put the output common mode 1.9 mV
* above the transient's, while x1.cmfb can move it by 0.8 mV at most
* The offset is the DC value of Vshift and the limit that of Vlimit, and the transient sees neither.
* In the operating points x1.cmfb acts only below 0.376 V, so the DC loop drives it far up and leaves
* the output common mode 1.1 mV high.
.subckt mdac_ota VINP VINN VOUTP VOUTN SENSEP SENSEN VCM VCMI IBIAS PH1 VDD VSS
Vreplica VCMI VSS 0.35
Vbias IBIAS VSS 0.5
Bgm VSS x i = 100 * i(Vbias) * v(VINP, VINN)
Rx x VSS 3.16227766meg
Cx x VSS 1p
Bod od VSS v = v(x, VSS)
Vshift shift VSS dc 1.9m pwl(0 0 1 0)
Vlimit limit VSS dc 0.376 pwl(0 10 1 10)
Bcm cm VSS v = 0.9 - 0.8 * min(v(cmfb, VSS), v(limit, VSS)) + 0.2 * ((v(VINP) + v(VINN)) / 2 - v(VCMI)) + v(shift, VSS)
Eoutp VOUTP cm od VSS 0.5
Eoutn cm VOUTN od VSS 0.5
Bcmfb cmfb VSS i = 10u * (v(VCM) - (v(SENSEP) + v(SENSEN)) / 2) * v(PH1, VSS) / v(VDD, VSS)
Ccmfb cmfb VSS 1p
.ends mdac_ota
