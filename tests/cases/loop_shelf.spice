* stand-in for mdac_ota: 70 dB with poles at 500 Hz and 50 MHz and a shelf from 2.5 to 50 MHz
* The shelf is two lead-lag sections, each with a zero at 2.5 MHz and a pole at 50 MHz, so that each
* rises by 26 dB from unit gain at DC. With the bench's feedback factor of 0.4908, bisection on
* |T| = 1 finds the loop gain falling through 0 dB at 0.869 MHz with 125.4 degrees, down to -4.2 dB,
* up to 7.6 dB and falling again at 108 MHz with 72.1 degrees.
.subckt mdac_ota VINP VINN VOUTP VOUTN SENSEP SENSEN VCM VCMI IBIAS PH1 VDD VSS
Vreplica VCMI VSS 0.35
Vbias IBIAS VSS 0.5

* DIFFERENTIAL GAIN
Bgm VSS x i = 1m * v(VINP, VINN)
Rx x VSS 3.16227766meg
Cx x VSS {1 / (6.28318531 * 500 * 3.16227766meg)}
Bpole VSS x2 i = {6.28318531 * 50meg * 1p} * v(x, x2)
Cpole x2 VSS 1p

* SHELF, TWO LEAD-LAG SECTIONS
Eshelf1 s1 VSS x2 VSS 20
Rshelf1 s1 y1 {1 / (6.28318531 * 2.5meg * 1p)}
Cshelf1 s1 y1 1p
Rshunt1 y1 VSS {1 / (19 * 6.28318531 * 2.5meg * 1p)}
Eshelf2 s2 VSS y1 VSS 20
Rshelf2 s2 od {1 / (6.28318531 * 2.5meg * 1p)}
Cshelf2 s2 od 1p
Rshunt2 od VSS {1 / (19 * 6.28318531 * 2.5meg * 1p)}

* COMMON-MODE GAIN FROM THE SENSE PINS
Bcmgm VSS c1 i = 1m * (v(VCM) - (v(SENSEP) + v(SENSEN)) / 2)
Rc1 c1 VSS 100k
Cc1 c1 VSS {1 / (6.28318531 * 1meg * 100k)}
Bcmpole VSS c2 i = {6.28318531 * 300meg * 1p} * v(c1, c2)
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
