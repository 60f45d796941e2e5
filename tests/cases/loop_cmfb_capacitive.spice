* stand-in for mdac_ota as loop_two_pole, whose common-mode loop runs through sense capacitors onto the
* CMFB node as in the cell
* x1.cmfb takes 0.2 pF from each sense pin and 0.4 pF to VSS, so it carries half the sense pins' common
* mode, and the output common mode falls by 200 V/V of it with poles at 1 MHz and 300 MHz. The loop from
* the sense pins is then loop_two_pole's, 40 dB with 73.0 degrees at 95.3 MHz, if nothing else loads the
* node. The output common mode is clipped to the rails, because the transient starts with x1.cmfb
* 0.325 V above where it settles.
.subckt mdac_ota VINP VINN VOUTP VOUTN SENSEP SENSEN VCM VCMI IBIAS PH1 VDD VSS
Vreplica VCMI VSS 0.35
Vbias IBIAS VSS 0.5

* DIFFERENTIAL GAIN
Bgm VSS x i = 1m * v(VINP, VINN)
Rx x VSS 3.16227766meg
Cx x VSS {1 / (6.28318531 * 20k * 3.16227766meg)}
Bpole VSS od i = {6.28318531 * 100meg * 1p} * v(x, od)
Cpole od VSS 1p

* COMMON-MODE GAIN FROM THE CMFB NODE
Csensep SENSEP cmfb 0.2p
Csensen SENSEN cmfb 0.2p
Ccmfb cmfb VSS 0.4p
Bcmgm VSS c1 i = 1m * (0.375 - v(cmfb, VSS))
Rc1 c1 VSS 200k
Cc1 c1 VSS {1 / (6.28318531 * 1meg * 200k)}
Bcmpole VSS c2 i = {6.28318531 * 300meg * 1p} * v(c1, c2)
Cc2 c2 VSS 1p

* OUTPUTS
Bcm cm VSS v = max(0, min(1.2, 0.6 + v(c2, VSS)))
Eoutp drivep cm od VSS 0.5
Eoutn cm driven od VSS 0.5
Routp drivep VOUTP 1
Routn driven VOUTN 1

* CMFB, INTEGRATING WHILE PH1 IS HIGH
Bcmfb cmfb VSS i = 10u * (v(VCM) - (v(SENSEP) + v(SENSEN)) / 2) * v(PH1, VSS) / v(VDD, VSS)
.ends mdac_ota
