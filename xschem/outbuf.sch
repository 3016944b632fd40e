v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -600 40 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -600 80 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -600 120 0 0 {name=p4 lab=VSS}
T {Floorplan: four inverters in a row, 30 x 12 um, output stage at the east edge next to the sampler route.} -600 -300 0 0 0.25 0.25 {}
T {Each stage about 3x the one before, pMOS 2.8x nMOS so rise and fall match into 200 fF.} -600 -265 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=1.7 nf=1 mult=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 nrd=0.1706 nrs=0.1706 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l5 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MN1 L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l9 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 340 0 0 0 {name=l10 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 380 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {small input so the mux's nand2_1 sees about 4 fF} 300 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MP2 L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 30 0 1 {name=l13 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MN2 L=0.15 W=1.8 nf=1 mult=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0.1611 nrs=0.1611 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l17 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l18 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MP3 L=0.15 W=14 nf=4 mult=1 ad=2.03 as=3.045 pd=15.16 ps=22.74 nrd=0.0207 nrs=0.0207 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l21 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l22 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN3 L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l25 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=MP4 L=0.15 W=34 nf=8 mult=1 ad=4.93 as=6.1625 pd=36.32 ps=45.4 nrd=0.0085 nrs=0.0085 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 30 0 1 {name=l29 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l30 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 2180 -30 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2520 0 0 0 {name=MN4 L=0.15 W=12 nf=4 mult=1 ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l33 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l34 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 2540 30 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {final: 10-90% about 80 ps into 200 fF at tt} 2460 60 0 0 0.18 0.18 {}
C {devices/capa.sym} 0 320 0 0 {name=CW1 m=1 value=1f}
C {devices/lab_pin.sym} 0 290 0 0 {name=l37 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 0 350 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {est. wire load: 8 um met1 at 0.12 fF/um} -60 380 0 0 0.18 0.18 {}
C {devices/capa.sym} 360 320 0 0 {name=CW2 m=1 value=2f}
C {devices/lab_pin.sym} 360 290 0 0 {name=l39 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 360 350 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {est. wire load: 12 um met1 at 0.12 fF/um} 300 380 0 0 0.18 0.18 {}
C {devices/capa.sym} 720 320 0 0 {name=CW3 m=1 value=3f}
C {devices/lab_pin.sym} 720 290 0 0 {name=l41 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 720 350 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {est. wire load: 20 um met1/met2 strap at 0.13 fF/um} 660 380 0 0 0.18 0.18 {}
