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
B 5 97.5 -2.5 102.5 2.5 {name=VOUTP dir=out}
L 4 100 0 80 0 {}
T {VOUTP} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VOUTN dir=out}
L 4 100 20 80 20 {}
T {VOUTN} 75 14 0 1 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=SENSEP dir=in}
L 4 -100 40 -80 40 {}
T {SENSEP} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=SENSEN dir=in}
L 4 -100 60 -80 60 {}
T {SENSEN} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VCM dir=in}
L 4 -100 80 -80 80 {}
T {VCM} -75 74 0 0 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=VCMI dir=out}
L 4 100 40 80 40 {}
T {VCMI} 75 34 0 1 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=IBIAS dir=in}
L 4 -100 100 -80 100 {}
T {IBIAS} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=PH1 dir=in}
L 4 -100 120 -80 120 {}
T {PH1} -75 114 0 0 0.2 0.2 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
L 4 0 -40 0 -20 {}
T {VDD} -5 -46 0 0 0.2 0.2 {}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
L 4 0 200 0 180 {}
T {VSS} -5 194 0 0 0.2 0.2 {}
