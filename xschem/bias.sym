v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 -70 50 70 50 {}
L 4 -70 -50 -70 50 {}
L 4 70 -50 70 50 {}
L 7 -90 -30 -70 -30 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=ENB dir=in}
T {ENB} -65 -36 0 0 0.2 0.2 {}
L 7 90 -30 70 -30 {}
B 5 87.5 -32.5 92.5 -27.5 {name=IBN dir=out}
T {IBN} 65 -36 0 1 0.2 0.2 {}
L 7 90 -10 70 -10 {}
B 5 87.5 -12.5 92.5 -7.5 {name=IBP dir=out}
T {IBP} 65 -16 0 1 0.2 0.2 {}
L 7 90 10 70 10 {}
B 5 87.5 7.5 92.5 12.5 {name=VDD dir=inout}
T {VDD} 65 4 0 1 0.2 0.2 {}
L 7 90 30 70 30 {}
B 5 87.5 27.5 92.5 32.5 {name=VSS dir=inout}
T {VSS} 65 24 0 1 0.2 0.2 {}
T {@symname} 0 -80 0 0 0.3 0.3 {hcenter=true}
T {@name} 50 -66 0 0 0.2 0.2 {}
