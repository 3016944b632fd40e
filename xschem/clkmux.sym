v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
T {@symname} 0 -70 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 55 0 0 0.2 0.2 {hcenter=true}
L 7 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=A dir=in}
T {A} -55 -36 0 0 0.2 0.2 {}
L 7 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=B dir=in}
T {B} -55 -16 0 0 0.2 0.2 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=SEL dir=in}
T {SEL} -55 4 0 0 0.2 0.2 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=LOS dir=in}
T {LOS} -55 24 0 0 0.2 0.2 {}
L 7 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=OUT dir=out}
T {OUT} 55 -36 0 1 0.2 0.2 {}
L 7 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=VDD dir=inout}
T {VDD} 55 -16 0 1 0.2 0.2 {}
L 7 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=VSS dir=inout}
T {VSS} 55 4 0 1 0.2 0.2 {}
