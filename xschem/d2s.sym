v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 -70 40 70 40 {}
L 4 -70 -40 -70 40 {}
L 4 70 -40 70 40 {}
L 7 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=INP dir=in}
T {INP} -65 -26 0 0 0.2 0.2 {}
L 7 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=INN dir=in}
T {INN} -65 -6 0 0 0.2 0.2 {}
L 7 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=IB dir=in}
T {IB} -65 14 0 0 0.2 0.2 {}
L 7 90 -20 70 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=OUT dir=out}
T {OUT} 65 -26 0 1 0.2 0.2 {}
L 7 90 0 70 0 {}
B 5 87.5 -2.5 92.5 2.5 {name=VDD dir=inout}
T {VDD} 65 -6 0 1 0.2 0.2 {}
L 7 90 20 70 20 {}
B 5 87.5 17.5 92.5 22.5 {name=VSS dir=inout}
T {VSS} 65 14 0 1 0.2 0.2 {}
T {@symname} 0 -70 0 0 0.3 0.3 {hcenter=true}
T {@name} 50 -56 0 0 0.2 0.2 {}
