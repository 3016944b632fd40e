v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
T {@symname} 0 -90 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 75 0 0 0.2 0.2 {hcenter=true}
L 7 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=AP dir=in}
T {AP} -75 -56 0 0 0.2 0.2 {}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=AN dir=in}
T {AN} -75 -36 0 0 0.2 0.2 {}
L 7 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=BP dir=in}
T {BP} -75 -16 0 0 0.2 0.2 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=BN dir=in}
T {BN} -75 4 0 0 0.2 0.2 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=SEL dir=in}
T {SEL} -75 24 0 0 0.2 0.2 {}
L 7 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=SELB dir=in}
T {SELB} -75 44 0 0 0.2 0.2 {}
L 7 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=OUTP dir=out}
T {OUTP} 75 -56 0 1 0.2 0.2 {}
L 7 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=OUTN dir=out}
T {OUTN} 75 -36 0 1 0.2 0.2 {}
L 7 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=VDD dir=inout}
T {VDD} 75 -16 0 1 0.2 0.2 {}
L 7 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=VSS dir=inout}
T {VSS} 75 4 0 1 0.2 0.2 {}
