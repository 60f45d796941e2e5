v {xschem version=3.4.4 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 180 -80 180 -80 -20 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} -40 -60 0 0 0.3 0.3 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VINP dir=in}
L 4 -100 0 -80 0 {}
T {VINP} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VINN dir=in}
L 4 -100 20 -80 20 {}
T {VINN} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VCM dir=in}
L 4 -100 40 -80 40 {}
T {VCM} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VREFA dir=in}
L 4 -100 60 -80 60 {}
T {VREFA} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VREFB dir=in}
L 4 -100 80 -80 80 {}
T {VREFB} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VCML dir=in}
L 4 -100 100 -80 100 {}
T {VCML} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=CLK dir=in}
L 4 -100 120 -80 120 {}
T {CLK} -75 114 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUTP dir=out}
L 4 100 0 80 0 {}
T {OUTP} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=out}
L 4 100 20 80 20 {}
T {OUTN} 75 14 0 1 0.2 0.2 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
L 4 0 -40 0 -20 {}
T {VDD} -5 -46 0 0 0.2 0.2 {}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
L 4 0 200 0 180 {}
T {VSS} -5 194 0 0 0.2 0.2 {}
