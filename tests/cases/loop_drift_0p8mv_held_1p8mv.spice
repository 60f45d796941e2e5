* stand-in for mdac_ota as loop_two_pole, with an output common mode that rises 0.8 mV a period
* and a held operating point 1.8 mV above the transient
* The CMFB reference of the sense path ramps by 16 mV/us and reaches 0 V at 2999 ns. Both the
* integrator and the common-mode gain read the sense pins less that ramp, so in the periodic steady
* state the output common mode follows it exactly, 0.8 mV in the 50 ns period. The transient also leaves
* the output common mode behind the ramp by the ramp's 16 mV/us times the common-mode loop's
* (1 / 2 pi 1 MHz + 1 / 2 pi 300 MHz) / 101 = 1.58 ns, 0.025 mV, which the DC loop meets.
* The reference steps by a further 1.818 mV once the bench holds x1.cmfb, that is while Vcmcopy and
* Vcmgain are 0, and with x1.cmfb held the common-mode gain of 100 moves the output common mode by 100/101
* of that, 1.800 mV. cmcopy and cmgain are declared global so that the cell can read them.
.global cmcopy cmgain
.subckt mdac_ota VINP VINN VOUTP VOUTN SENSEP SENSEN VCM VCMI IBIAS PH1 VDD VSS
Vreplica VCMI VSS 0.35
Vbias IBIAS VSS 0.5

* COMMON-MODE SHIFT
Vramp ramp VSS dc 0 pwl(0 -47.984m 2999n 0)
Bshift shift VSS v = v(ramp, VSS) + (v(cmgain) < 1 ? 1.818m * (1 - v(cmcopy)) : 0)

* DIFFERENTIAL GAIN
Bgm VSS x i = 1m * v(VINP, VINN)
Rx x VSS 3.16227766meg
Cx x VSS {1 / (6.28318531 * 20k * 3.16227766meg)}
Bpole VSS od i = {6.28318531 * 100meg * 1p} * v(x, od)
Cpole od VSS 1p

* COMMON-MODE GAIN FROM THE SENSE PINS
Bcmgm VSS c1 i = 1m * (v(VCM) - ((v(SENSEP) + v(SENSEN)) / 2 - v(shift, VSS)))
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
Bcmfb cmfb VSS i = 100u * (v(VCM) - ((v(SENSEP) + v(SENSEN)) / 2 - v(shift, VSS))) * v(PH1, VSS) / v(VDD, VSS)
Ccmfb cmfb VSS 1p
.ends mdac_ota
