* Rout hangs from a copy of IN, so it carries current only when OUT leaves the input voltage
.subckt lg_mirror_n IN OUT VSS
Vsense IN in_sense 0
Rdiode in_sense VSS 25k
Fout OUT VSS Vsense 2.02
Ecopy copy VSS IN VSS 1
Rout OUT copy 150k
.ends lg_mirror_n

.subckt lg_mirror_p IN OUT VB VDD
Vsense VDD in_sense 0
Rdiode in_sense IN 25k
Fout VDD OUT Vsense 0.985
Ecopy copy VDD IN VDD 1
Rout copy OUT 1.5meg
.ends lg_mirror_p
