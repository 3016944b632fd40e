v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -200 80 -200 {}
L 4 -80 240 80 240 {}
L 4 -80 -200 -80 240 {}
L 4 80 -200 80 240 {}
T {@symname} 0 -220 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 245 0 0 0.2 0.2 {hcenter=true}
L 7 -100 -180 -80 -180 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=UP dir=in}
T {UP} -75 -186 0 0 0.2 0.2 {}
L 7 -100 -160 -80 -160 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=UPB dir=in}
T {UPB} -75 -166 0 0 0.2 0.2 {}
L 7 -100 -140 -80 -140 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=DN dir=in}
T {DN} -75 -146 0 0 0.2 0.2 {}
L 7 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=DNB dir=in}
T {DNB} -75 -126 0 0 0.2 0.2 {}
L 7 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=IB dir=in}
T {IB} -75 -106 0 0 0.2 0.2 {}
L 7 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=B0 dir=in}
T {B0} -75 -86 0 0 0.2 0.2 {}
L 7 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=B1 dir=in}
T {B1} -75 -66 0 0 0.2 0.2 {}
L 7 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=B2 dir=in}
T {B2} -75 -46 0 0 0.2 0.2 {}
L 7 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=B3 dir=in}
T {B3} -75 -26 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=TRIM0 dir=in}
T {TRIM0} -75 -6 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=TRIM1 dir=in}
T {TRIM1} -75 14 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=TRIM2 dir=in}
T {TRIM2} -75 34 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=TRIM3 dir=in}
T {TRIM3} -75 54 0 0 0.2 0.2 {}
L 7 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=TRIM4 dir=in}
T {TRIM4} -75 74 0 0 0.2 0.2 {}
L 7 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=TRIM5 dir=in}
T {TRIM5} -75 94 0 0 0.2 0.2 {}
L 7 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=CP_EN dir=in}
T {CP_EN} -75 114 0 0 0.2 0.2 {}
L 7 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=LOS dir=in}
T {LOS} -75 134 0 0 0.2 0.2 {}
L 7 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=PRESET_EN dir=in}
T {PRESET_EN} -75 154 0 0 0.2 0.2 {}
L 7 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=PRESET0 dir=in}
T {PRESET0} -75 174 0 0 0.2 0.2 {}
L 7 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=PRESET1 dir=in}
T {PRESET1} -75 194 0 0 0.2 0.2 {}
L 7 -100 220 -80 220 {}
B 5 -102.5 217.5 -97.5 222.5 {name=PRESET2 dir=in}
T {PRESET2} -75 214 0 0 0.2 0.2 {}
L 7 80 -180 100 -180 {}
B 5 97.5 -182.5 102.5 -177.5 {name=VCTRL dir=inout}
T {VCTRL} 75 -186 0 1 0.2 0.2 {}
L 7 80 -160 100 -160 {}
B 5 97.5 -162.5 102.5 -157.5 {name=VDD dir=inout}
T {VDD} 75 -166 0 1 0.2 0.2 {}
L 7 80 -140 100 -140 {}
B 5 97.5 -142.5 102.5 -137.5 {name=VSS dir=inout}
T {VSS} 75 -146 0 1 0.2 0.2 {}
