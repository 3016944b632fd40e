v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=IB}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=HOLD}
C {devices/opin.sym} -600 120 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} -600 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -600 200 0 0 {name=p6 lab=VSS}
T {Floorplan: ramp stages and output inverters 14 x 10 um at the west edge, OTA and resistors 60 x 25 um in the middle,} -600 -300 0 0 0.25 0.25 {}
T {the 31 x 31 um integrator MIM and the two 10 x 10 um filter MIMs to the east.} -600 -265 0 0 0.25 0.25 {}
T {Loop: OUT averaged by RA/CA, compared with VDD/2 (RT/RB), integrated on CI as VC, VC sets the charge current of X, so the delay of OUT's falling edge.} -600 -230 0 0 0.25 0.25 {}
T {X and Y are each pulled to VSS within about 30 ps on every cycle and then ramp up from there, so no edge depends on the length of the pulse before it.} -600 -195 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MA1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {fast reset of X, overrides the sources} -60 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MA2 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 30 0 1 {name=l11 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 340 0 0 0 {name=l12 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 0 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {lower VC, faster ramp, earlier fall of OUT} 300 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MA3 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 30 0 1 {name=l15 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 700 0 0 0 {name=l16 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 0 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {unit: 10 uA floor so X always rises} 660 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 1 {name=l19 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} -20 320 0 0 {name=l20 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 320 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 320 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 290 0 1 {name=l23 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 340 320 0 0 {name=l24 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 380 350 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 320 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 320 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 350 0 1 {name=l27 sig_type=std_logic lab=XD}
C {devices/lab_pin.sym} 700 320 0 0 {name=l28 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 740 290 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 320 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 320 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 290 0 1 {name=l31 sig_type=std_logic lab=XD}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l32 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1100 350 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 320 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {full-swing gate for MB1: a ramp on MB1 left the reset of Y slow after a long pulse} 1020 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MB1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l35 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -20 640 0 0 {name=l36 sig_type=std_logic lab=XD}
C {devices/lab_pin.sym} 20 670 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 640 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {fast reset of Y} -60 700 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 640 0 0 {name=MB2 L=1 W=4 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 670 0 1 {name=l39 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 340 640 0 0 {name=l40 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 380 610 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 640 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {two units: 20 uA, centres the range of MA2} 300 700 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MP5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 1 {name=l43 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} -20 960 0 0 {name=l44 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 930 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 960 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 960 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 930 0 1 {name=l47 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 340 960 0 0 {name=l48 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 380 990 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 960 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 960 0 0 {name=MP6 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 990 0 1 {name=l51 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 700 960 0 0 {name=l52 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 740 930 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 960 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 960 0 0 {name=MN6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 930 0 1 {name=l55 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1060 960 0 0 {name=l56 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1100 990 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 960 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1280 0 0 {name=RA L=13.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1310 0 0 {name=l59 sig_type=std_logic lab=AVG}
C {devices/lab_pin.sym} 0 1250 0 0 {name=l60 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {100 k, with CA a 20 ns average} -60 1340 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1280 0 0 {name=CA model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 1250 0 0 {name=l62 sig_type=std_logic lab=AVG}
C {devices/lab_pin.sym} 360 1310 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 720 1280 0 0 {name=RT L=54 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1310 0 0 {name=l64 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 720 1250 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 1280 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1080 1280 0 0 {name=RB L=54 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 1310 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 1250 0 0 {name=l68 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 1060 1280 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {equal to RT, so REF is VDD/2; both 1.41 um wide for matching, because REF sets the duty directly} 1020 1340 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1280 0 0 {name=CR model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 1250 0 0 {name=l70 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 1440 1310 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MT1 L=2.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l72 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l73 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l75 sig_type=std_logic lab=VDD}
T {4 uA, long for matching: a tail error shows up at the input as dI/2Gm} -60 1660 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1600 0 0 {name=MT2 L=2.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1630 0 1 {name=l76 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 340 1600 0 0 {name=l77 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 380 1570 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 1600 0 1 {name=l79 sig_type=std_logic lab=VDD}
T {4 uA, as MT1} 300 1660 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 1600 0 0 {name=RD L=3.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1630 0 0 {name=l80 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 720 1570 0 0 {name=l81 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {20 k across split tails: Gm about 40 uS, loop crossover a few MHz, under the RA/CA pole} 660 1660 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 1600 0 0 {name=MI1 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 1630 0 1 {name=l83 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1060 1600 0 0 {name=l84 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 1100 1570 0 1 {name=l85 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 1100 1600 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {lvt keeps the tails out of triode at ff and -40 C} 1020 1660 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1600 0 0 {name=MI2 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 1630 0 1 {name=l87 sig_type=std_logic lab=OTAO}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l88 sig_type=std_logic lab=AVG}
C {devices/lab_pin.sym} 1460 1570 0 1 {name=l89 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1460 1600 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=ML1 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1570 0 1 {name=l91 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l92 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1820 1630 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 1600 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1600 0 0 {name=ML2 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1570 0 1 {name=l95 sig_type=std_logic lab=OTAO}
C {devices/lab_pin.sym} 2140 1600 0 0 {name=l96 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 2180 1630 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 1600 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {L=8 mirror at 4 uA: its mismatch reaches the input scaled by its gm over Gm} 1740 1660 0 0 0.18 0.18 {}
T {HOLD opens the OTA from CI, so VC keeps its charge. L=0.5 switches for leakage.} -60 1830 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MS1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l99 sig_type=std_logic lab=OTAO}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l100 sig_type=std_logic lab=HOLDB}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l101 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 1920 0 0 {name=MS2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1950 0 1 {name=l103 sig_type=std_logic lab=OTAO}
C {devices/lab_pin.sym} 340 1920 0 0 {name=l104 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 380 1890 0 1 {name=l105 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 380 1920 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 1920 0 0 {name=MH1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1950 0 1 {name=l107 sig_type=std_logic lab=HOLDB}
C {devices/lab_pin.sym} 700 1920 0 0 {name=l108 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 740 1890 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 1920 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1920 0 0 {name=MH2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1890 0 1 {name=l111 sig_type=std_logic lab=HOLDB}
C {devices/lab_pin.sym} 1060 1920 0 0 {name=l112 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1100 1950 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 1920 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1920 0 0 {name=CI model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 1890 0 0 {name=l115 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1440 1950 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {about 2 pF} 1380 1980 0 0 0.18 0.18 {}
C {devices/capa.sym} 0 2240 0 0 {name=CWX m=1 value=1f}
C {devices/lab_pin.sym} 0 2210 0 0 {name=l117 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 0 2270 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {est. wire load: 8 um met1 at 0.12 fF/um} -60 2300 0 0 0.18 0.18 {}
C {devices/capa.sym} 360 2240 0 0 {name=CWY m=1 value=1f}
C {devices/lab_pin.sym} 360 2210 0 0 {name=l119 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 360 2270 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {est. wire load: 8 um met1 at 0.12 fF/um} 300 2300 0 0 0.18 0.18 {}
C {devices/capa.sym} 720 2240 0 0 {name=CWO m=1 value=3f}
C {devices/lab_pin.sym} 720 2210 0 0 {name=l121 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 720 2270 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {est. wire load: 25 um met1 to RA and the mux at 0.12 fF/um} 660 2300 0 0 0.18 0.18 {}
C {devices/capa.sym} 1080 2240 0 0 {name=CWV m=1 value=4f}
C {devices/lab_pin.sym} 1080 2210 0 0 {name=l123 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1080 2270 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {est. wire load: 30 um met1 from CI to MA2 at 0.12 fF/um} 1020 2300 0 0 0.18 0.18 {}
C {devices/capa.sym} 1440 2240 0 0 {name=CWA m=1 value=3f}
C {devices/lab_pin.sym} 1440 2210 0 0 {name=l125 sig_type=std_logic lab=AVG}
C {devices/lab_pin.sym} 1440 2270 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {est. wire load: 25 um met1 from CA to MI2 at 0.12 fF/um} 1380 2300 0 0 0.18 0.18 {}
