* stand-in for mdac_ota: outputs held at VCM whatever the inputs do
.subckt mdac_ota VINP VINN VOUTP VOUTN SENSEP SENSEN VCM VCMI IBIAS PH1 VDD VSS
Vreplica VCMI VSS 0.35
Vbias IBIAS VSS 0.5
Routp VCM VOUTP 1
Routn VCM VOUTN 1

* CMFB NODE, HELD BY THE FIXED COMMON MODE ABOVE
Ccmfb cmfb VSS 1p
Rcmfb cmfb VSS 1T
.ends mdac_ota
