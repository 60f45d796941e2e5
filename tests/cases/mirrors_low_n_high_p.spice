* Rdiode stands in for the diode so that IN sits at 0.5 V for the operating point
.subckt lg_mirror_n IN OUT VSS
Vsense IN in_sense 0
Rdiode in_sense VSS 25k
Fout OUT VSS Vsense 1.97
.ends lg_mirror_n

.subckt lg_mirror_p IN OUT VB VDD
Vsense VDD in_sense 0
Rdiode in_sense IN 25k
Fout VDD OUT Vsense 1.02
.ends lg_mirror_p
