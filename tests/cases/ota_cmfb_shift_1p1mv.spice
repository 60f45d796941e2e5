* stand-in for mdac_ota as ota_flat_70db, whose operating points put the output common mode 0.88 mV
* above the transient's
* The offset is the DC value of Vshift, which is 0 V in the transient. The DC loop takes it back
* through x1.cmfb at 0.8 V/V, so the node sits 1.1 mV above the transient's 0.375 V.
.subckt mdac_ota VINP VINN VOUTP VOUTN SENSEP SENSEN VCM VCMI IBIAS PH1 VDD VSS
Vreplica VCMI VSS 0.35
Vbias IBIAS VSS 0.5
Bgm VSS x i = 100 * i(Vbias) * v(VINP, VINN)
Rx x VSS 3.16227766meg
Cx x VSS 1p
Bod od VSS v = v(x, VSS)
Vshift shift VSS dc 0.88m pwl(0 0 1 0)
Bcm cm VSS v = 0.9 - 0.8 * v(cmfb, VSS) + 0.2 * ((v(VINP) + v(VINN)) / 2 - v(VCMI)) + v(shift, VSS)
Eoutp VOUTP cm od VSS 0.5
Eoutn cm VOUTN od VSS 0.5
Bcmfb cmfb VSS i = 10u * (v(VCM) - (v(SENSEP) + v(SENSEN)) / 2) * v(PH1, VSS) / v(VDD, VSS)
Ccmfb cmfb VSS 1p
.ends mdac_ota
