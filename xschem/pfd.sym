v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 80 -90 80 90 {}
T {@symname} 0 -110 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 95 0 0 0.2 0.2 {hcenter=true}
L 7 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=REF dir=in}
T {REF} -75 -76 0 0 0.2 0.2 {}
L 7 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=FB dir=in}
T {FB} -75 -56 0 0 0.2 0.2 {}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=WIN dir=in}
T {WIN} -75 -36 0 0 0.2 0.2 {}
L 7 80 -70 100 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=UP dir=out}
T {UP} 75 -76 0 1 0.2 0.2 {}
L 7 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=UPB dir=out}
T {UPB} 75 -56 0 1 0.2 0.2 {}
L 7 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=DN dir=out}
T {DN} 75 -36 0 1 0.2 0.2 {}
L 7 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=DNB dir=out}
T {DNB} 75 -16 0 1 0.2 0.2 {}
L 7 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=SIGN dir=out}
T {SIGN} 75 4 0 1 0.2 0.2 {}
L 7 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=LDET dir=out}
T {LDET} 75 24 0 1 0.2 0.2 {}
L 7 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=VDD dir=inout}
T {VDD} 75 44 0 1 0.2 0.2 {}
L 7 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=VSS dir=inout}
T {VSS} 75 64 0 1 0.2 0.2 {}
