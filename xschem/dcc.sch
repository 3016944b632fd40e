v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -700 -400 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -700 -360 0 0 {name=p2 lab=IB}
C {devices/ipin.sym} -700 -320 0 0 {name=p3 lab=HOLD}
C {devices/opin.sym} -700 -280 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} -700 -240 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -700 -200 0 0 {name=p6 lab=VSS}
T {Floorplan: skew stage and output inverters 12 x 10 um at the west edge, OTA and resistors 40 x 20 um in the middle,} -700 -560 0 0 0.25 0.25 {}
T {the 31 x 31 um integrator MIM and the two 10 x 10 um filter MIMs to the east.} -700 -535 0 0 0.25 0.25 {}
T {Loop: OUT averaged by RA/CA, compared with VDD/2 (RT/RB), integrated on CI as VC, VC sets the skew stage's pull-down.} -700 -500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1 L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l7 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l8 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l10 sig_type=std_logic lab=VDD}
T {weak fixed pull-up sets the slow rise of X} 40 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l11 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l12 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 130 0 0 {name=l13 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 20 100 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN2 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l15 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} -20 300 0 0 {name=l16 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 20 330 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {VC moves the fall of X, so the duty at OUT} 40 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 300 0 0 {name=MN3 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 270 0 0 {name=l19 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 230 300 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 270 330 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 270 300 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {floor current so an edge always passes at low VC} 290 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 100 0 0 {name=CX model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 70 0 0 {name=l23 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 250 130 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {slows X so the delay range covers 40 to 60% at 600 MHz} 290 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=MP4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l25 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l26 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l29 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 480 100 0 0 {name=l30 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 520 130 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 100 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 -100 0 0 {name=MP5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -70 0 0 {name=l33 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 730 -100 0 0 {name=l34 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 770 -130 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 770 -100 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 750 100 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 70 0 0 {name=l37 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 730 100 0 0 {name=l38 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 770 130 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 770 100 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MP6 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l41 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l42 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MN6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l45 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 980 100 0 0 {name=l46 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 600 0 0 {name=RA L=13.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l49 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 0 630 0 0 {name=l50 sig_type=std_logic lab=AVG}
C {devices/lab_pin.sym} -20 600 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {100 k, with CA a 20 ns average} 40 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 600 0 0 {name=CA model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 570 0 0 {name=l52 sig_type=std_logic lab=AVG}
C {devices/lab_pin.sym} 150 630 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 350 600 0 0 {name=RT L=13.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 350 570 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 350 630 0 0 {name=l55 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 330 600 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 600 0 0 {name=RB L=13.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 570 0 0 {name=l57 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 500 630 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 600 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {same resistor as RT and RA, so REF is VDD/2} 540 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 600 0 0 {name=CR model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 650 570 0 0 {name=l60 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 650 630 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MT1 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l62 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l63 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l65 sig_type=std_logic lab=VDD}
T {unit: 10 uA} 1040 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MT2 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -270 0 0 {name=l66 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l67 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1320 -330 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l69 sig_type=std_logic lab=VDD}
T {unit: 10 uA} 1340 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1150 -150 0 0 {name=RD L=108 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1150 -180 0 0 {name=l70 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 1150 -120 0 0 {name=l71 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1130 -150 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {800 k across split tails: Gm about 2.5 uS, linear over the whole ripple} 1190 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MI1 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l73 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 980 0 0 0 {name=l74 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l75 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {lvt keeps the tails out of triode at ff and -40 C} 1040 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MI2 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l77 sig_type=std_logic lab=OTAO}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l78 sig_type=std_logic lab=AVG}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l79 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=ML1 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l81 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 980 250 0 0 {name=l82 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 250 0 0 {name=ML2 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l85 sig_type=std_logic lab=OTAO}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l86 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1320 280 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {HOLD opens the OTA from CI, so VC keeps its charge. L=0.5 switches for leakage.} 1500 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MS1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l89 sig_type=std_logic lab=OTAO}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l90 sig_type=std_logic lab=HOLDB}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l91 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -250 0 0 {name=MS2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -220 0 0 {name=l93 sig_type=std_logic lab=OTAO}
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l94 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1620 -280 0 0 {name=l95 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1620 -250 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1850 -250 0 0 {name=MH1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 -220 0 0 {name=l97 sig_type=std_logic lab=HOLDB}
C {devices/lab_pin.sym} 1830 -250 0 0 {name=l98 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1870 -280 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1870 -250 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1850 0 0 0 {name=MH2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 -30 0 0 {name=l101 sig_type=std_logic lab=HOLDB}
C {devices/lab_pin.sym} 1830 0 0 0 {name=l102 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1870 30 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1870 0 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 300 0 0 {name=CI model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l105 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {about 2 pF} 1740 335 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 900 0 0 {name=CWX m=1 value=1f}
C {devices/lab_pin.sym} 0 870 0 0 {name=l107 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 0 930 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {est. wire load: 8 um met1 at 0.12 fF/um} 40 935 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 900 0 0 {name=CWO m=1 value=3f}
C {devices/lab_pin.sym} 200 870 0 0 {name=l109 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 200 930 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {est. wire load: 25 um met1 to RA and the mux at 0.12 fF/um} 240 935 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 900 0 0 {name=CWV m=1 value=4f}
C {devices/lab_pin.sym} 400 870 0 0 {name=l111 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 400 930 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {est. wire load: 30 um met1 from CI to MN2 at 0.12 fF/um} 440 935 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 900 0 0 {name=CWA m=1 value=3f}
C {devices/lab_pin.sym} 600 870 0 0 {name=l113 sig_type=std_logic lab=AVG}
C {devices/lab_pin.sym} 600 930 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {est. wire load: 25 um met1 from CA to MI2 at 0.12 fF/um} 640 935 0 0 0.2 0.2 {}
