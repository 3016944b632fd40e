v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 80 0 0 {name=p3 lab=IB}
C {opin.sym} -400 120 0 0 {name=p4 lab=OUT}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
T {floorplan: bias and tails left, the nMOS and pMOS pairs with their mirrors in one row in the middle, inverters right (about 12 x 8 um)} -400 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPB L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l7 sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l10 sig_type=std_logic lab=VDD}
T {unit from IB, sets the nMOS tail line} 40 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNB L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l11 sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 200 0 0 {name=l12 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 230 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPT L=1 W=4 nf=1 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l15 sig_type=std_logic lab=TP}
C {lab_pin.sym} 180 0 0 0 {name=l16 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l18 sig_type=std_logic lab=VDD}
T {3 units, 30 uA} 240 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNT L=1 W=2 nf=1 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l19 sig_type=std_logic lab=TN}
C {lab_pin.sym} 180 200 0 0 {name=l20 sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 230 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {3 units, 30 uA} 240 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l23 sig_type=std_logic lab=DN}
C {lab_pin.sym} 380 400 0 0 {name=l24 sig_type=std_logic lab=INP}
C {lab_pin.sym} 420 430 0 0 {name=l25 sig_type=std_logic lab=TN}
C {lab_pin.sym} 420 400 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {lvt pairs: one of the two conducts anywhere in 0.5 to 1.3 V common mode} 440 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l27 sig_type=std_logic lab=AO}
C {lab_pin.sym} 580 400 0 0 {name=l28 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 430 0 0 {name=l29 sig_type=std_logic lab=TN}
C {lab_pin.sym} 620 400 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MPL1 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l31 sig_type=std_logic lab=DN}
C {lab_pin.sym} 380 0 0 0 {name=l32 sig_type=std_logic lab=DN}
C {lab_pin.sym} 420 -30 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MPL2 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l35 sig_type=std_logic lab=AO}
C {lab_pin.sym} 580 0 0 0 {name=l36 sig_type=std_logic lab=DN}
C {lab_pin.sym} 620 -30 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MP1 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l39 sig_type=std_logic lab=DP}
C {lab_pin.sym} 780 0 0 0 {name=l40 sig_type=std_logic lab=INP}
C {lab_pin.sym} 820 -30 0 0 {name=l41 sig_type=std_logic lab=TP}
C {lab_pin.sym} 820 0 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MP2 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l43 sig_type=std_logic lab=AO}
C {lab_pin.sym} 980 0 0 0 {name=l44 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1020 -30 0 0 {name=l45 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1020 0 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MNL1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l47 sig_type=std_logic lab=DP}
C {lab_pin.sym} 780 400 0 0 {name=l48 sig_type=std_logic lab=DP}
C {lab_pin.sym} 820 430 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MNL2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l51 sig_type=std_logic lab=AO}
C {lab_pin.sym} 980 400 0 0 {name=l52 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1020 430 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l55 sig_type=std_logic lab=AB}
C {lab_pin.sym} 1180 0 0 0 {name=l56 sig_type=std_logic lab=AO}
C {lab_pin.sym} 1220 -30 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l58 sig_type=std_logic lab=VDD}
T {small: loads the comparator node} 1240 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l59 sig_type=std_logic lab=AB}
C {lab_pin.sym} 1180 200 0 0 {name=l60 sig_type=std_logic lab=AO}
C {lab_pin.sym} 1220 230 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPO L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l63 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1380 0 0 0 {name=l64 sig_type=std_logic lab=AB}
C {lab_pin.sym} 1420 -30 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l66 sig_type=std_logic lab=VDD}
T {sized for 20 fF} 1440 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MNO L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l67 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1380 200 0 0 {name=l68 sig_type=std_logic lab=AB}
C {lab_pin.sym} 1420 230 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 500 0 0 {name=CWA m=1 value=0.6f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 470 0 0 {name=l71 sig_type=std_logic lab=AO}
C {lab_pin.sym} 1200 530 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {est. wire load: 5 um met1 at 0.12 fF/um} 1220 490 0 0 0.2 0.2 {}
C {capa.sym} 1400 500 0 0 {name=CWO m=1 value=1.2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1400 470 0 0 {name=l73 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1400 530 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {est. wire load: 10 um met1 at 0.12 fF/um} 1420 490 0 0 0.2 0.2 {}
C {capa.sym} 400 700 0 0 {name=CWP m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 670 0 0 {name=l75 sig_type=std_logic lab=INP}
C {lab_pin.sym} 400 730 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {est. wire load: 8 um met1 at 0.12 fF/um} 420 690 0 0 0.2 0.2 {}
C {capa.sym} 600 700 0 0 {name=CWN m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 670 0 0 {name=l77 sig_type=std_logic lab=INN}
C {lab_pin.sym} 600 730 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {est. wire load: 8 um met1 at 0.12 fF/um} 620 690 0 0 0.2 0.2 {}
C {capa.sym} 800 700 0 0 {name=CWT m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 670 0 0 {name=l79 sig_type=std_logic lab=TP}
C {lab_pin.sym} 800 730 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {est. wire load: 4 um met1 at 0.12 fF/um} 820 690 0 0 0.2 0.2 {}
C {capa.sym} 0 500 0 0 {name=CWB m=1 value=1.2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 470 0 0 {name=l81 sig_type=std_logic lab=IB}
C {lab_pin.sym} 0 530 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {est. wire load: 10 um met1 at 0.12 fF/um} 20 490 0 0 0.2 0.2 {}
