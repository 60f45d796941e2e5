* VSS port left out
.subckt lg_mirror_n IN OUT
Vsense IN in_sense 0
Rdiode in_sense 0 25k
Fout OUT 0 Vsense 2
.ends lg_mirror_n

.subckt lg_mirror_p IN OUT VB VDD
Vsense VDD in_sense 0
Rdiode in_sense IN 25k
Fout VDD OUT Vsense 1
.ends lg_mirror_p
