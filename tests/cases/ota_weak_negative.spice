* stand-in for mdac_ota: 80 dB at zero output, 6.02 dB less at -0.5 V differential, output CM 0.6 V + 0.025 * output
.subckt mdac_ota VINP VINN VOUTP VOUTN SENSEP SENSEN VCM VCMI IBIAS PH1 VDD VSS
Vreplica VCMI VSS 0.42
Vbias IBIAS VSS 0.5
Bgm VSS x i = 100 * i(Vbias) * v(VINP, VINN)
Rx x VSS 10meg
Cx x VSS 1p
Bod od VSS v = v(x, VSS) + 0.375 * v(x, VSS) * v(x, VSS)
Bcm cm VSS v = 0.9 - 0.8 * v(cmfb, VSS) + 0.2 * ((v(VINP) + v(VINN)) / 2 - v(VCMI)) + 0.02 * v(od, VSS)
Eoutp VOUTP cm od VSS 0.5
Eoutn cm VOUTN od VSS 0.5
Bcmfb cmfb VSS i = 10u * (v(VCM) - (v(SENSEP) + v(SENSEN)) / 2) * v(PH1, VSS) / v(VDD, VSS)
Ccmfb cmfb VSS 1p
.ends mdac_ota
