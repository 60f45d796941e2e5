* stand-in for mdac_ota: 70 dB with a second pole of 50, 100 and 200 MHz in states 1, 0 and -1
* With the bench's feedback factor of 0.4908 and a first pole at 20 kHz, the margins are 61.4, 73.5 and
* 81.3 degrees at 27.3, 29.8 and 30.7 MHz, worked out as in loop_two_pole. The common-mode loop of 40 dB
* with a first pole at 1 MHz has its second pole at 300, 75 and 150 MHz, for 73.0 degrees at 95.3 MHz,
* 46.9 degrees at 72.1 MHz and 60.7 degrees at 86.6 MHz.
* The second poles follow the DAC state through the bench's gate nodes, which are declared global so
* that the cell can read them. GNN is high in state 1 alone, GZP in state 0 alone and GNP in state -1
* alone, each at VDD except GZP at VDD + 0.6 V.
.global gnn gzp gnp
.subckt mdac_ota VINP VINN VOUTP VOUTN SENSEP SENSEN VCM VCMI IBIAS PH1 VDD VSS
Vreplica VCMI VSS 0.35
Vbias IBIAS VSS 0.5

* DIFFERENTIAL GAIN
Bgm VSS x i = 1m * v(VINP, VINN)
Rx x VSS 3.16227766meg
Cx x VSS {1 / (6.28318531 * 20k * 3.16227766meg)}
Bpole VSS od i = {6.28318531 * 1p} * v(x, od)
+ * (50meg * v(gnn) / v(VDD) + 100meg * v(gzp) / (v(VDD) + 0.6) + 200meg * v(gnp) / v(VDD))
Cpole od VSS 1p

* COMMON-MODE GAIN FROM THE SENSE PINS
Bcmgm VSS c1 i = 1m * (v(VCM) - (v(SENSEP) + v(SENSEN)) / 2)
Rc1 c1 VSS 100k
Cc1 c1 VSS {1 / (6.28318531 * 1meg * 100k)}
Bcmpole VSS c2 i = {6.28318531 * 1p} * v(c1, c2)
+ * (300meg * v(gnn) / v(VDD) + 75meg * v(gzp) / (v(VDD) + 0.6) + 150meg * v(gnp) / v(VDD))
Cc2 c2 VSS 1p
Csensep SENSEP VSS 10f
Csensen SENSEN VSS 10f

* OUTPUTS
Bcm cm VSS v = 56.6 - 80 * v(cmfb, VSS) + v(c2, VSS)
Eoutp drivep cm od VSS 0.5
Eoutn cm driven od VSS 0.5
Routp drivep VOUTP 1
Routn driven VOUTN 1

* CMFB, INTEGRATING WHILE PH1 IS HIGH
Bcmfb cmfb VSS i = 100u * (v(VCM) - (v(SENSEP) + v(SENSEN)) / 2) * v(PH1, VSS) / v(VDD, VSS)
Ccmfb cmfb VSS 1p
.ends mdac_ota
