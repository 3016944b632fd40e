v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
T {@symname} 0 -120 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 105 0 0 0.2 0.2 {hcenter=true}
L 7 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=INP dir=in}
T {INP} -75 -86 0 0 0.2 0.2 {}
L 7 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=INN dir=in}
T {INN} -75 -66 0 0 0.2 0.2 {}
L 7 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=FFP dir=in}
T {FFP} -75 -46 0 0 0.2 0.2 {}
L 7 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=FFN dir=in}
T {FFN} -75 -26 0 0 0.2 0.2 {}
L 7 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=OUTP dir=out}
T {OUTP} 75 -86 0 1 0.2 0.2 {}
L 7 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=OUTN dir=out}
T {OUTN} 75 -66 0 1 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VCTRL dir=in}
T {VCTRL} -75 -6 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=B0 dir=in}
T {B0} -75 14 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=B1 dir=in}
T {B1} -75 34 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=B2 dir=in}
T {B2} -75 54 0 0 0.2 0.2 {}
L 7 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=B3 dir=in}
T {B3} -75 74 0 0 0.2 0.2 {}
L 7 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=VDD dir=inout}
T {VDD} 75 -46 0 1 0.2 0.2 {}
L 7 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VSS dir=inout}
T {VSS} 75 -26 0 1 0.2 0.2 {}
