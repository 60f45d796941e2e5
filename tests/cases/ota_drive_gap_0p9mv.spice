* stand-in for mdac_ota as ota_flat_70db, whose CMFB node draws 0.9 uA in the operating points
* The current is the DC value of Ileak, which is 0 A in the transient. The DC loop supplies it through
* the bench's 1 kohm, which puts 0.9 mV between its drive and x1.cmfb.
.subckt mdac_ota VINP VINN VOUTP VOUTN SENSEP SENSEN VCM VCMI IBIAS PH1 VDD VSS
Vreplica VCMI VSS 0.35
Vbias IBIAS VSS 0.5
Bgm VSS x i = 100 * i(Vbias) * v(VINP, VINN)
Rx x VSS 3.16227766meg
Cx x VSS 1p
Bod od VSS v = v(x, VSS)
Bcm cm VSS v = 0.9 - 0.8 * v(cmfb, VSS) + 0.2 * ((v(VINP) + v(VINN)) / 2 - v(VCMI))
Eoutp VOUTP cm od VSS 0.5
Eoutn cm VOUTN od VSS 0.5
Bcmfb cmfb VSS i = 10u * (v(VCM) - (v(SENSEP) + v(SENSEN)) / 2) * v(PH1, VSS) / v(VDD, VSS)
Ccmfb cmfb VSS 1p
Ileak cmfb VSS dc 0.9u pwl(0 0 1 0)
.ends mdac_ota
