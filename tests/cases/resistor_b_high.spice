.subckt lg_resistor A1 A2 B1 B2 VSS
RA A1 A2 1000
RB B1 B2 2010
.ends lg_resistor
