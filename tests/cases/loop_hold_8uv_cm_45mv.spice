* stand-in for mdac_ota as loop_two_pole, whose CMFB node leaks so that the hold stops 8 uV short, and
* whose output common mode sits 45 mV above VCM
* The CMFB node is charged to 0.375 V while PH1 is high instead of integrating, so that the transient
* leaves it there within a microvolt. The leak puts 0.375 V + 10 mV/V^3 * (J - 9.5 V)^3 on the node,
* where J is the leak current times 1 Tohm. The hold must then reach 9.875 V through the bench's 1 Tohm,
* and the miss has a triple root there, on which the secant steps close in linearly. Run in Python with
* the bench's steps, they leave x1.cmfb 7.9 uV below 0.375 V at the 16th operating point.
* The leak is a current-controlled voltage, because a current that follows a cube root of the node
* voltage has an infinite slope at the root. The cube is written out, because with ^ and a negative
* base the operating points of ngspice ended in NaN.
* The common-mode gain of 100 reads the sense pins less 45.45 mV, and with x1.cmfb at 0.375 V this puts
* 100/101 of it, 45.0 mV, on the output common mode.
.subckt mdac_ota VINP VINN VOUTP VOUTN SENSEP SENSEN VCM VCMI IBIAS PH1 VDD VSS
Vreplica VCMI VSS 0.35
Vbias IBIAS VSS 0.5

* COMMON-MODE SHIFT
Vshift shift VSS 45.45m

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
Bcm cm VSS v = 0.3 + 0.8 * v(cmfb, VSS) + v(c2, VSS)
Eoutp drivep cm od VSS 0.5
Eoutn cm driven od VSS 0.5
Routp drivep VOUTP 1
Routn driven VOUTN 1

* CMFB, CHARGED TO 0.375 V WHILE PH1 IS HIGH
Bcmfb VSS cmfb i = 10m * (0.375 - v(cmfb, VSS)) * v(PH1, VSS) / v(VDD, VSS)
Ccmfb cmfb VSS 1p

* LEAK
Vleak cmfb leak 0
Bleak leak VSS v = 0.375 + 10m * (1T * i(Vleak) - 9.5) * (1T * i(Vleak) - 9.5) * (1T * i(Vleak) - 9.5)
.ends mdac_ota
