v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=CK}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=RST}
C {devices/opin.sym} -600 120 0 0 {name=p4 lab=Q}
C {devices/opin.sym} -600 160 0 0 {name=p5 lab=QB}
C {devices/iopin.sym} -600 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -600 240 0 0 {name=p7 lab=VSS}
T {seldiv_dff: rising-edge TSPC flip-flop, reset active high} -600 -300 0 0 0.25 0.25 {}
T {floorplan sketch: one row, input latch, precharge stage, output latch, Q inverter (about 7 x 3 um, abutting its neighbours in the counter row)} -600 -265 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 30 0 1 {name=l12 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 340 0 0 0 {name=l13 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l14 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 380 0 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l16 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 700 0 0 0 {name=l17 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 740 30 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 1 {name=l20 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} -20 320 0 0 {name=l21 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 20 290 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 320 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 320 0 0 {name=MP3R L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 350 0 1 {name=l24 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 340 320 0 0 {name=l25 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 380 290 0 1 {name=l26 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 380 320 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 320 0 0 {name=MN2 L=0.15 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 290 0 1 {name=l28 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 700 320 0 0 {name=l29 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 740 350 0 1 {name=l30 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 740 320 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {B falls fast enough that the output latch
sees at most a shallow dip while it evaluates} 660 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 320 0 0 {name=MN3 L=0.15 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 290 0 1 {name=l32 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l33 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1100 350 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 320 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 320 0 0 {name=MNR L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 290 0 1 {name=l36 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l37 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1460 350 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 320 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {reset holds B low with the precharge cut, so QB sits high
and no clock phase can toggle it on release} 1380 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MP4 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l40 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} -20 640 0 0 {name=l41 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 610 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 640 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {output latch sized to drive the SEL gate from QB in the window flop} -60 700 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 640 0 0 {name=MN4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 610 0 1 {name=l44 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 340 640 0 0 {name=l45 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 380 670 0 1 {name=l46 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 380 640 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 640 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 610 0 1 {name=l48 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 700 640 0 0 {name=l49 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 740 670 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 640 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MPQ L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 1 {name=l52 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -20 960 0 0 {name=l53 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 20 930 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 960 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {QB is the latch node itself, so a ripple stage costs two inversions
Q inverter trips low against the evaluate dip} -60 1020 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 960 0 0 {name=MNQ L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 930 0 1 {name=l56 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 340 960 0 0 {name=l57 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 380 990 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 960 0 1 {name=l59 sig_type=std_logic lab=VSS}
