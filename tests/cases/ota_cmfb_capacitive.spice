* stand-in for mdac_ota as ota_flat_70db, whose CMFB node sits on sense capacitors as in the cell, with unequal halves
* x1.cmfb takes 0.3 pF from SENSEP, 0.1 pF from SENSEN and 0.4 pF to VSS, and lowers VOUTP by 1.2 V/V and
* VOUTN by 0.4 V/V. With nothing else on the node, a differential output od puts od / 12 on it, which
* takes od / 15 back from the differential output, so the bench reads 70 dB + 20 log(14/15) = 69.40 dB.
.subckt mdac_ota VINP VINN VOUTP VOUTN SENSEP SENSEN VCM VCMI IBIAS PH1 VDD VSS
Vreplica VCMI VSS 0.35
Vbias IBIAS VSS 0.5
Bgm VSS x i = 100 * i(Vbias) * v(VINP, VINN)
Rx x VSS 3.16227766meg
Cx x VSS 1p
Bod od VSS v = v(x, VSS)
Bcmp cmp VSS v = 0.6 - 1.2 * (v(cmfb, VSS) - 0.375) + 0.2 * ((v(VINP) + v(VINN)) / 2 - v(VCMI))
Bcmn cmn VSS v = 0.6 - 0.4 * (v(cmfb, VSS) - 0.375) + 0.2 * ((v(VINP) + v(VINN)) / 2 - v(VCMI))
Eoutp VOUTP cmp od VSS 0.5
Eoutn cmn VOUTN od VSS 0.5
Bcmfb cmfb VSS i = 10u * (v(VCM) - (v(SENSEP) + v(SENSEN)) / 2) * v(PH1, VSS) / v(VDD, VSS)
Csensep SENSEP cmfb 0.3p
Csensen SENSEN cmfb 0.1p
Ccmfb cmfb VSS 0.4p
.ends mdac_ota
