v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 220 80 220 {}
L 4 -80 -120 -80 220 {}
L 4 80 -120 80 220 {}
T {@symname} 0 -140 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 225 0 0 0.2 0.2 {hcenter=true}
L 7 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=X1P dir=in}
T {X1P} -75 -106 0 0 0.2 0.2 {}
L 7 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=X1N dir=in}
T {X1N} -75 -86 0 0 0.2 0.2 {}
L 7 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=X3P dir=in}
T {X3P} -75 -66 0 0 0.2 0.2 {}
L 7 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=X3N dir=in}
T {X3N} -75 -46 0 0 0.2 0.2 {}
L 7 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=RDP dir=in}
T {RDP} -75 -26 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=RDN dir=in}
T {RDN} -75 -6 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=RPP dir=in}
T {RPP} -75 14 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=RPN dir=in}
T {RPN} -75 34 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=REFS dir=in}
T {REFS} -75 54 0 0 0.2 0.2 {}
L 7 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=NSEL0 dir=in}
T {NSEL0} -75 74 0 0 0.2 0.2 {}
L 7 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=NSEL1 dir=in}
T {NSEL1} -75 94 0 0 0.2 0.2 {}
L 7 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=NSEL2 dir=in}
T {NSEL2} -75 114 0 0 0.2 0.2 {}
L 7 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=INJ_EN dir=in}
T {INJ_EN} -75 134 0 0 0.2 0.2 {}
L 7 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=ACQ dir=in}
T {ACQ} -75 154 0 0 0.2 0.2 {}
L 7 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=LOS dir=in}
T {LOS} -75 174 0 0 0.2 0.2 {}
L 7 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=RSTB dir=in}
T {RSTB} -75 194 0 0 0.2 0.2 {}
L 7 80 -100 100 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=SEL dir=out}
T {SEL} 75 -106 0 1 0.2 0.2 {}
L 7 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=SELB dir=out}
T {SELB} 75 -86 0 1 0.2 0.2 {}
L 7 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=REFW dir=out}
T {REFW} 75 -66 0 1 0.2 0.2 {}
L 7 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=FBW dir=out}
T {FBW} 75 -46 0 1 0.2 0.2 {}
L 7 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=DIV dir=out}
T {DIV} 75 -26 0 1 0.2 0.2 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=MISS dir=out}
T {MISS} 75 -6 0 1 0.2 0.2 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VDD dir=inout}
T {VDD} 75 14 0 1 0.2 0.2 {}
L 7 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
T {VSS} 75 34 0 1 0.2 0.2 {}
