* stand-in for mdac_ota: 70 dB with poles at 20 kHz and 100 MHz and a notch to 0.1 at 10 MHz
* The notch is 1 - 0.9 B(s), where B(s) is the band-pass of the parallel RLC on node band, with unit
* gain at 10 MHz and a damping of 0.5. With the bench's feedback factor of 0.4908 the loop gain is
* -10 dB at 10 MHz, and bisection on |T| = 1 finds it falling through 0 dB at 8.72 MHz with 30.5 degrees
* and again at 27.6 MHz with 94.8 degrees.
.subckt mdac_ota VINP VINN VOUTP VOUTN SENSEP SENSEN VCM VCMI IBIAS PH1 VDD VSS
Vreplica VCMI VSS 0.35
Vbias IBIAS VSS 0.5

* DIFFERENTIAL GAIN
Bgm VSS x i = 1m * v(VINP, VINN)
Rx x VSS 3.16227766meg
Cx x VSS {1 / (6.28318531 * 20k * 3.16227766meg)}
Bpole VSS x2 i = {6.28318531 * 100meg * 1p} * v(x, x2)
Cpole x2 VSS 1p

* NOTCH
Bband VSS band i = {2 * 0.5 * 6.28318531 * 10meg * 1p} * v(x2, VSS)
Rband band VSS {1 / (2 * 0.5 * 6.28318531 * 10meg * 1p)}
Lband band VSS {1 / (6.28318531 * 10meg * 6.28318531 * 10meg * 1p)}
Cband band VSS 1p
Bnotch od VSS v = v(x2, VSS) - 0.9 * v(band, VSS)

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
