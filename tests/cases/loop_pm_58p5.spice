* stand-in for mdac_ota: 70 dB with poles at 20 kHz and 43.1 MHz, common-mode loop with 46.5 degrees
* With the bench's feedback factor of 0.4908 the loop gain crosses 0 dB at 26.5 MHz, where the poles
* take 90.0 and 31.5 degrees, so the margin is 58.5 degrees. The common-mode loop of 40 dB with poles at
* 1 MHz and 73.3 MHz crosses at 71.6 MHz with 46.5 degrees.
* The outputs have 1 ohm, as in loop_two_pole.
.subckt mdac_ota VINP VINN VOUTP VOUTN SENSEP SENSEN VCM VCMI IBIAS PH1 VDD VSS
Vreplica VCMI VSS 0.35
Vbias IBIAS VSS 0.5

* DIFFERENTIAL GAIN
Bgm VSS x i = 1m * v(VINP, VINN)
Rx x VSS 3.16227766meg
Cx x VSS {1 / (6.28318531 * 20k * 3.16227766meg)}
Bpole VSS od i = {6.28318531 * 43.1meg * 1p} * v(x, od)
Cpole od VSS 1p

* COMMON-MODE GAIN FROM THE SENSE PINS
Bcmgm VSS c1 i = 1m * (v(VCM) - (v(SENSEP) + v(SENSEN)) / 2)
Rc1 c1 VSS 100k
Cc1 c1 VSS {1 / (6.28318531 * 1meg * 100k)}
Bcmpole VSS c2 i = {6.28318531 * 73.3meg * 1p} * v(c1, c2)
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
