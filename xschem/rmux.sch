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
T {rmux: a tri-state inverter for each input on each side, then an inverter} -600 -300 0 0 0.25 0.25 {}
T {floorplan sketch: 12 x 14 um beside stage 3, the two sides mirrored, tri-state stacks in columns, inverters at the output edge} -600 -265 0 0 0.25 0.25 {}
T {The enable devices sit between the data devices and Q, so the deselected input only moves its own
stack nodes, never Q: the ring's period moves by under 0.1% with it (ring bench).
The inverter keeps the mux non-inverting in common mode; with one level the ring latched.
SEL high with B low holds OUTP low and OUTN high, so the ring stops} -60 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA1N L=0.15 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=XAN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPA2N L=0.15 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=XAN}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNA2N L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 sig_type=std_logic lab=YAN}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNA1N L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l13 sig_type=std_logic lab=YAN}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 20 630 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=MPB1N L=0.15 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 230 0 0 0 {name=l18 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 270 30 0 1 {name=l19 sig_type=std_logic lab=XBN}
C {devices/lab_pin.sym} 270 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 200 0 0 {name=MPB2N L=0.15 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 170 0 1 {name=l21 sig_type=std_logic lab=XBN}
C {devices/lab_pin.sym} 230 200 0 0 {name=l22 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 270 230 0 1 {name=l23 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 270 200 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 250 400 0 0 {name=MNB2N L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 370 0 1 {name=l25 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 230 400 0 0 {name=l26 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 270 430 0 1 {name=l27 sig_type=std_logic lab=YBN}
C {devices/lab_pin.sym} 270 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 600 0 0 {name=MNB1N L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 570 0 1 {name=l29 sig_type=std_logic lab=YBN}
C {devices/lab_pin.sym} 230 600 0 0 {name=l30 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 270 630 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 270 600 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 550 200 0 0 {name=MIPN L=0.15 W=14 nf=1 mult=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0.0207 nrs=0.0207 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 170 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 530 200 0 0 {name=l34 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 570 230 0 1 {name=l35 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 570 200 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 550 400 0 0 {name=MINN L=0.15 W=7 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 370 0 1 {name=l37 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 530 400 0 0 {name=l38 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 570 430 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 400 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPA1P L=0.15 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l42 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 920 30 0 1 {name=l43 sig_type=std_logic lab=XAP}
C {devices/lab_pin.sym} 920 0 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MPA2P L=0.15 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=l45 sig_type=std_logic lab=XAP}
C {devices/lab_pin.sym} 880 200 0 0 {name=l46 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 920 230 0 1 {name=l47 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 920 200 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MNA2P L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l49 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 880 400 0 0 {name=l50 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 920 430 0 1 {name=l51 sig_type=std_logic lab=YAP}
C {devices/lab_pin.sym} 920 400 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MNA1P L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l53 sig_type=std_logic lab=YAP}
C {devices/lab_pin.sym} 880 600 0 0 {name=l54 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 920 630 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 600 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1150 0 0 0 {name=MPB1P L=0.15 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 -30 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1130 0 0 0 {name=l58 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 1170 30 0 1 {name=l59 sig_type=std_logic lab=XBP}
C {devices/lab_pin.sym} 1170 0 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1150 200 0 0 {name=MPB2P L=0.15 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 170 0 1 {name=l61 sig_type=std_logic lab=XBP}
C {devices/lab_pin.sym} 1130 200 0 0 {name=l62 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 1170 230 0 1 {name=l63 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 1170 200 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1150 400 0 0 {name=MNB2P L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 370 0 1 {name=l65 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 1130 400 0 0 {name=l66 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 1170 430 0 1 {name=l67 sig_type=std_logic lab=YBP}
C {devices/lab_pin.sym} 1170 400 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1150 600 0 0 {name=MNB1P L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 570 0 1 {name=l69 sig_type=std_logic lab=YBP}
C {devices/lab_pin.sym} 1130 600 0 0 {name=l70 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 1170 630 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1170 600 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1450 200 0 0 {name=MIPP L=0.15 W=14 nf=1 mult=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0.0207 nrs=0.0207 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 170 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1430 200 0 0 {name=l74 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 1470 230 0 1 {name=l75 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1470 200 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1450 400 0 0 {name=MINP L=0.15 W=7 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 370 0 1 {name=l77 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1430 400 0 0 {name=l78 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 1470 430 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1470 400 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {data devices outside, enable devices next to Q; the stacks are twice the width of a single gate's} -60 680 0 0 0.18 0.18 {}
T {inverter sized for stage 1's primary pair plus stage 2's FF pair (about 75 fF with wire);
the mux takes about 1.6 stage delays, and wider devices only load x3 more} 490 480 0 0 0.18 0.18 {}
C {devices/capa.sym} 0 1000 0 0 {name=CWQP m=1 value=2f}
C {devices/lab_pin.sym} 0 970 0 0 {name=l81 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {est. wire load: 15 um met1 at 0.12 fF/um (crossed to the far inverter)} -60 1060 0 0 0.18 0.18 {}
C {devices/capa.sym} 360 1000 0 0 {name=CWQN m=1 value=2f}
C {devices/lab_pin.sym} 360 970 0 0 {name=l83 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 360 1030 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {est. wire load: 15 um met1 at 0.12 fF/um (crossed to the far inverter)} 300 1060 0 0 0.18 0.18 {}
C {devices/capa.sym} 720 1000 0 0 {name=CWP m=1 value=8f}
C {devices/lab_pin.sym} 720 970 0 0 {name=l85 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {est. wire load: 60 um met2 at 0.13 fF/um
(stage 1 inputs, stage 2 FF inputs)} 660 1060 0 0 0.18 0.18 {}
C {devices/capa.sym} 1080 1000 0 0 {name=CWN m=1 value=8f}
C {devices/lab_pin.sym} 1080 970 0 0 {name=l87 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1080 1030 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {est. wire load: 60 um met2 at 0.13 fF/um
(stage 1 inputs, stage 2 FF inputs)} 1020 1060 0 0 0.18 0.18 {}
T {keeper: cross-coupled inverters on QN and QP, so that the two halves switch together.
A reference edge whose P and N halves are timed unlike x3's then leaves no skew in the ring:
without it the ring ran 3.6% slower for tens of ns after a locked window at ff.
Small beside the stacks, which still set the delay; it costs the ring 2 to 5% of speed} 1800 -200 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1850 200 0 0 {name=MKPP L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 170 0 1 {name=lMKPPs sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1830 200 0 0 {name=lMKPPg sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1870 230 0 1 {name=lMKPPd sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 1870 200 0 1 {name=lMKPPb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1850 400 0 0 {name=MKNP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 370 0 1 {name=lMKNPd sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 1830 400 0 0 {name=lMKNPg sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1870 430 0 1 {name=lMKNPs sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1870 400 0 1 {name=lMKNPb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2150 200 0 0 {name=MKPN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2170 170 0 1 {name=lMKPNs sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2130 200 0 0 {name=lMKPNg sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 2170 230 0 1 {name=lMKPNd sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 2170 200 0 1 {name=lMKPNb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2150 400 0 0 {name=MKNN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2170 370 0 1 {name=lMKNNd sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 2130 400 0 0 {name=lMKNNg sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 2170 430 0 1 {name=lMKNNs sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2170 400 0 1 {name=lMKNNb sig_type=std_logic lab=VSS}
