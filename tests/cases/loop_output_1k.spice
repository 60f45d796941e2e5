* stand-in for mdac_ota: 70 dB with poles at 20 kHz and 200 MHz, 1 kohm outputs, 1 pF on each sense pin
* The sense pins hang on the network side of the differential probe, so the bench's load is 2.66 pF a
* side, and with the 1 kohm this adds a pole at 59.9 MHz to both loops. With the bench's feedback factor
* of 0.4908, bisection on |T| = 1 gives 57.2 degrees at 27.9 MHz. The common-mode loop of 40 dB with
* poles at 1 MHz and 1 GHz gives 39.0 degrees at 66.7 MHz.
.subckt mdac_ota VINP VINN VOUTP VOUTN SENSEP SENSEN VCM VCMI IBIAS PH1 VDD VSS
Vreplica VCMI VSS 0.35
Vbias IBIAS VSS 0.5

* DIFFERENTIAL GAIN
Bgm VSS x i = 1m * v(VINP, VINN)
Rx x VSS 3.16227766meg
Cx x VSS {1 / (6.28318531 * 20k * 3.16227766meg)}
Bpole VSS od i = {6.28318531 * 200meg * 1p} * v(x, od)
Cpole od VSS 1p

* COMMON-MODE GAIN FROM THE SENSE PINS
Bcmgm VSS c1 i = 1m * (v(VCM) - (v(SENSEP) + v(SENSEN)) / 2)
Rc1 c1 VSS 100k
Cc1 c1 VSS {1 / (6.28318531 * 1meg * 100k)}
Bcmpole VSS c2 i = {6.28318531 * 1g * 1p} * v(c1, c2)
Cc2 c2 VSS 1p
Csensep SENSEP VSS 1p
Csensen SENSEN VSS 1p

* OUTPUTS
Bcm cm VSS v = 56.6 - 80 * v(cmfb, VSS) + v(c2, VSS)
Eoutp drivep cm od VSS 0.5
Eoutn cm driven od VSS 0.5
Routp drivep VOUTP 1k
Routn driven VOUTN 1k

* CMFB, INTEGRATING WHILE PH1 IS HIGH
Bcmfb cmfb VSS i = 100u * (v(VCM) - (v(SENSEP) + v(SENSEN)) / 2) * v(PH1, VSS) / v(VDD, VSS)
Ccmfb cmfb VSS 1p
.ends mdac_ota
