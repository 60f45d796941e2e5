.subckt lg_resistor A1 A2 B1 VSS
RA A1 A2 1000
RB B1 VSS 2000
.ends lg_resistor
