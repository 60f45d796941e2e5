* lg_mirror_p left out
.subckt lg_mirror_n IN OUT VSS
Vsense IN in_sense 0
Rdiode in_sense VSS 25k
Fout OUT VSS Vsense 2
.ends lg_mirror_n
