v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=AP}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=AN}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=BP}
C {devices/ipin.sym} -600 120 0 0 {name=p4 lab=BN}
C {devices/ipin.sym} -600 160 0 0 {name=p5 lab=SEL}
C {devices/ipin.sym} -600 200 0 0 {name=p6 lab=SELB}
C {devices/opin.sym} -600 240 0 0 {name=p7 lab=OUTP}
C {devices/opin.sym} -600 280 0 0 {name=p8 lab=OUTN}
C {devices/iopin.sym} -600 320 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -600 360 0 0 {name=p10 lab=VSS}
T {rmux: AOI22 select and an inverter on each side} -600 -300 0 0 0.25 0.25 {}
T {floorplan sketch: 10 x 12 um beside stage 3, the two AOI halves mirrored, inverters at the output edge} -600 -265 0 0 0.25 0.25 {}
T {two gate levels keep the mux non-inverting in common mode; with one level
the ring latched with both halves low (see the design notes)
SEL high and B low holds OUTP low and OUTN high, so the ring stops} -60 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNA1N L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l11 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l12 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l13 sig_type=std_logic lab=NAN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MNA2N L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l15 sig_type=std_logic lab=NAN}
C {devices/lab_pin.sym} 340 0 0 0 {name=l16 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 380 30 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MNB1N L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l19 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 700 0 0 0 {name=l20 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 740 30 0 1 {name=l21 sig_type=std_logic lab=NBN}
C {devices/lab_pin.sym} 740 0 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MNB2N L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l23 sig_type=std_logic lab=NBN}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l24 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MINN L=0.15 W=7 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l27 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l28 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {inverter sized for stage 1's primary pair plus stage 2's FF pair (about 60 fF with wire),
so that the mux delay comes near a stage's} 1380 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MPA1N L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 1 {name=l31 sig_type=std_logic lab=UN}
C {devices/lab_pin.sym} -20 320 0 0 {name=l32 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 20 290 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 320 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 320 0 0 {name=MPA2N L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 350 0 1 {name=l35 sig_type=std_logic lab=UN}
C {devices/lab_pin.sym} 340 320 0 0 {name=l36 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 380 290 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 320 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 320 0 0 {name=MPB1N L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 350 0 1 {name=l39 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 700 320 0 0 {name=l40 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 740 290 0 1 {name=l41 sig_type=std_logic lab=UN}
C {devices/lab_pin.sym} 740 320 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 320 0 0 {name=MPB2N L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 350 0 1 {name=l43 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l44 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 1100 290 0 1 {name=l45 sig_type=std_logic lab=UN}
C {devices/lab_pin.sym} 1100 320 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 320 0 0 {name=MIPN L=0.15 W=14 nf=1 mult=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0.0207 nrs=0.0207 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 350 0 1 {name=l47 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l48 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 1460 290 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 320 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MNA1P L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l51 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} -20 640 0 0 {name=l52 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 20 670 0 1 {name=l53 sig_type=std_logic lab=NAP}
C {devices/lab_pin.sym} 20 640 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 640 0 0 {name=MNA2P L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 610 0 1 {name=l55 sig_type=std_logic lab=NAP}
C {devices/lab_pin.sym} 340 640 0 0 {name=l56 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 380 670 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 640 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 640 0 0 {name=MNB1P L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 610 0 1 {name=l59 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 700 640 0 0 {name=l60 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 740 670 0 1 {name=l61 sig_type=std_logic lab=NBP}
C {devices/lab_pin.sym} 740 640 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 640 0 0 {name=MNB2P L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 610 0 1 {name=l63 sig_type=std_logic lab=NBP}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l64 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 1100 670 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 640 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 640 0 0 {name=MINP L=0.15 W=7 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 610 0 1 {name=l67 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1420 640 0 0 {name=l68 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1460 670 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 640 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MPA1P L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 1 {name=l71 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} -20 960 0 0 {name=l72 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 20 930 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 960 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 960 0 0 {name=MPA2P L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 990 0 1 {name=l75 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 340 960 0 0 {name=l76 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 380 930 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 960 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 960 0 0 {name=MPB1P L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 990 0 1 {name=l79 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 700 960 0 0 {name=l80 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 740 930 0 1 {name=l81 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 740 960 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 960 0 0 {name=MPB2P L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 990 0 1 {name=l83 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 1060 960 0 0 {name=l84 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 1100 930 0 1 {name=l85 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 1100 960 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 960 0 0 {name=MIPP L=0.15 W=14 nf=1 mult=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0.0207 nrs=0.0207 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 990 0 1 {name=l87 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1420 960 0 0 {name=l88 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1460 930 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 960 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {devices/capa.sym} 0 1280 0 0 {name=CWQP m=1 value=2f}
C {devices/lab_pin.sym} 0 1250 0 0 {name=l91 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 0 1310 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {est. wire load: 15 um met1 at 0.12 fF/um (crossed to the far inverter)} -60 1340 0 0 0.18 0.18 {}
C {devices/capa.sym} 360 1280 0 0 {name=CWQN m=1 value=2f}
C {devices/lab_pin.sym} 360 1250 0 0 {name=l93 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 360 1310 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {est. wire load: 15 um met1 at 0.12 fF/um (crossed to the far inverter)} 300 1340 0 0 0.18 0.18 {}
C {devices/capa.sym} 720 1280 0 0 {name=CWP m=1 value=8f}
C {devices/lab_pin.sym} 720 1250 0 0 {name=l95 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 720 1310 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {est. wire load: 60 um met2 at 0.13 fF/um
(stage 1 inputs, stage 2 FF inputs)} 660 1340 0 0 0.18 0.18 {}
C {devices/capa.sym} 1080 1280 0 0 {name=CWN m=1 value=8f}
C {devices/lab_pin.sym} 1080 1250 0 0 {name=l97 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1080 1310 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {est. wire load: 60 um met2 at 0.13 fF/um
(stage 1 inputs, stage 2 FF inputs)} 1020 1340 0 0 0.18 0.18 {}
