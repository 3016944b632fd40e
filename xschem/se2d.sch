v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=IB}
C {devices/opin.sym} -600 80 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -600 120 0 0 {name=p4 lab=OUTN}
C {devices/opin.sym} -600 160 0 0 {name=p5 lab=REFS}
C {devices/iopin.sym} -600 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -600 240 0 0 {name=p7 lab=VSS}
T {floorplan: input inverter left, the two paths as mirrored rows with the latch between them, drivers right at the mux edge (about 10 x 6 um)} -600 -300 0 0 0.25 0.25 {}
T {IB is not used: the cell is all CMOS and draws no static current} -600 -265 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MNA L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l12 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 340 0 0 0 {name=l13 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 380 30 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MPR L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 30 0 1 {name=l16 sig_type=std_logic lab=REFS}
C {devices/lab_pin.sym} 700 0 0 0 {name=l17 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 0 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MNR L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l20 sig_type=std_logic lab=REFS}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l21 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNG L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l24 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 320 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 350 0 1 {name=l26 sig_type=std_logic lab=PM}
C {devices/lab_pin.sym} 20 320 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {always-on pass gate, matched to the delay of MPN/MNN} -60 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 320 0 0 {name=MPG L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 350 0 1 {name=l28 sig_type=std_logic lab=PM}
C {devices/lab_pin.sym} 340 320 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 290 0 1 {name=l30 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 380 320 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 320 0 0 {name=MPN L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 350 0 1 {name=l32 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 700 320 0 0 {name=l33 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 740 290 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 320 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 320 0 0 {name=MNN L=0.15 W=0.75 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.3867 nrs=0.3867 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 290 0 1 {name=l36 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l37 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1100 350 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 320 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MPK1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l40 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} -20 640 0 0 {name=l41 sig_type=std_logic lab=PM}
C {devices/lab_pin.sym} 20 610 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 640 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {weak cross-coupled pair: pulls the two edges together} -60 700 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 640 0 0 {name=MNK1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 610 0 1 {name=l44 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 340 640 0 0 {name=l45 sig_type=std_logic lab=PM}
C {devices/lab_pin.sym} 380 670 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 640 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 640 0 0 {name=MPK2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 670 0 1 {name=l48 sig_type=std_logic lab=PM}
C {devices/lab_pin.sym} 700 640 0 0 {name=l49 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 740 610 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 640 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 640 0 0 {name=MNK2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 610 0 1 {name=l52 sig_type=std_logic lab=PM}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l53 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 1100 670 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 640 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MPP L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 1 {name=l56 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -20 960 0 0 {name=l57 sig_type=std_logic lab=PM}
C {devices/lab_pin.sym} 20 930 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 960 0 1 {name=l59 sig_type=std_logic lab=VDD}
T {sized for the mux pair, one d2s and wire (about 20 fF)} -60 1020 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 960 0 0 {name=MNP L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 930 0 1 {name=l60 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 340 960 0 0 {name=l61 sig_type=std_logic lab=PM}
C {devices/lab_pin.sym} 380 990 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 960 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 960 0 0 {name=MPQ L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 990 0 1 {name=l64 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 700 960 0 0 {name=l65 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 740 930 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 960 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 960 0 0 {name=MNQ L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 930 0 1 {name=l68 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1060 960 0 0 {name=l69 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 1100 990 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 960 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 1280 0 0 {name=CWP m=1 value=1.8f}
C {devices/lab_pin.sym} 0 1250 0 0 {name=l72 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 0 1310 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {est. wire load: 15 um met1 at 0.12 fF/um} -60 1340 0 0 0.18 0.18 {}
C {devices/capa.sym} 360 1280 0 0 {name=CWN m=1 value=1.8f}
C {devices/lab_pin.sym} 360 1250 0 0 {name=l74 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 360 1310 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {est. wire load: 15 um met1 at 0.12 fF/um} 300 1340 0 0 0.18 0.18 {}
C {devices/capa.sym} 720 1280 0 0 {name=CWA m=1 value=0.6f}
C {devices/lab_pin.sym} 720 1250 0 0 {name=l76 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 720 1310 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {est. wire load: 5 um met1 at 0.12 fF/um} 660 1340 0 0 0.18 0.18 {}
C {devices/capa.sym} 1080 1280 0 0 {name=CWR m=1 value=1.2f}
C {devices/lab_pin.sym} 1080 1250 0 0 {name=l78 sig_type=std_logic lab=REFS}
C {devices/lab_pin.sym} 1080 1310 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {est. wire load: 10 um met1 at 0.12 fF/um} 1020 1340 0 0 0.18 0.18 {}
