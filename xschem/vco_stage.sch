v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=FFP}
C {devices/ipin.sym} -600 120 0 0 {name=p4 lab=FFN}
C {devices/opin.sym} -600 160 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -600 200 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -600 240 0 0 {name=p7 lab=VCTRL}
C {devices/ipin.sym} -600 280 0 0 {name=p8 lab=B0}
C {devices/ipin.sym} -600 320 0 0 {name=p9 lab=B1}
C {devices/ipin.sym} -600 360 0 0 {name=p10 lab=B2}
C {devices/ipin.sym} -600 400 0 0 {name=p11 lab=B3}
C {devices/iopin.sym} -600 440 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} -600 480 0 0 {name=p13 lab=VSS}
T {vco_stage: feed-forward differential delay cell with composite load, starved from VDD by VCTRL and band legs} -600 -300 0 0 0.25 0.25 {}
T {floorplan sketch: 22 x 30 um, input pairs at the bottom, FF pair, latch and composite load above, tail and band legs in a row on top, outputs leave on met2 to the right} -600 -265 0 0 0.25 0.25 {}
T {primary pair, L=0.3 for flicker} -60 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.3 W=11 nf=1 mult=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 nrd=0.0264 nrs=0.0264 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l14 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l15 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M2 L=0.3 W=11 nf=1 mult=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 nrd=0.0264 nrs=0.0264 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l18 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 340 0 0 0 {name=l19 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 380 30 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 0 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M3 L=0.2 W=16.5 nf=1 mult=1 ad=4.785 as=4.785 pd=33.58 ps=33.58 nrd=0.0176 nrs=0.0176 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 30 0 1 {name=l22 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 700 0 0 0 {name=l23 sig_type=std_logic lab=FFP}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l24 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l25 sig_type=std_logic lab=VDD}
T {feed-forward pair, gates from two stages back,
turns the pull-up on early. L=0.2 on every pMOS of the
switching core: at L=0.3 band 15 reached 963 MHz at ss
even with 2.5 times the leg current} 660 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=M6 L=0.2 W=16.5 nf=1 mult=1 ad=4.785 as=4.785 pd=33.58 ps=33.58 nrd=0.0176 nrs=0.0176 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l26 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l27 sig_type=std_logic lab=FFN}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l28 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l29 sig_type=std_logic lab=VDD}
T {latch at 1.2 times the FF pair: at 7/8 the two halves of band 0 took 36 ns to pull together
(a 4.7% slower period in the end), and at 1/3 or 2/3 the ring had a second, faster mode (see the design notes)} -60 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=M9 L=0.2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 1 {name=l30 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -20 320 0 0 {name=l31 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 20 290 0 1 {name=l32 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 20 320 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 320 0 0 {name=M10 L=0.2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 350 0 1 {name=l34 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 340 320 0 0 {name=l35 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 380 290 0 1 {name=l36 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 380 320 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=M11 L=0.2 W=2.75 nf=1 mult=1 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 nrd=0.1055 nrs=0.1055 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l38 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -20 640 0 0 {name=l39 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 20 610 0 1 {name=l40 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 20 640 0 1 {name=l41 sig_type=std_logic lab=VDD}
T {composite load, one per side: pMOS M11 whose gate is reached from the output through nMOS M7,
so Z = 1/gm11 + s Cgs11/(gm11 gm7). M7 is long (L=4) to put the zero gm7/Cgs11 near 0.3 GHz, below the lowest band.
It is a load of its own beside the FF pair: an nMOS from the FF gate to the output ties
two stage outputs together and stopped the ring.
This is Fig. 2 of Low-Power High-Tuning Range CMOS Ring Oscillator VCOs (section II-A) with M11 in the place of M3.} -60 700 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 640 0 0 {name=M7 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 610 0 1 {name=l42 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 340 640 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 670 0 1 {name=l44 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 380 640 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 640 0 0 {name=M12 L=0.2 W=2.75 nf=1 mult=1 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 nrd=0.1055 nrs=0.1055 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 670 0 1 {name=l46 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 700 640 0 0 {name=l47 sig_type=std_logic lab=YP}
C {devices/lab_pin.sym} 740 610 0 1 {name=l48 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 740 640 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 640 0 0 {name=M8 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 610 0 1 {name=l50 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 670 0 1 {name=l52 sig_type=std_logic lab=YP}
C {devices/lab_pin.sym} 1100 640 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {L=1 on every tail device: its flicker goes straight into frequency} -60 1190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=MF L=1 W=4.95 nf=1 mult=1 ad=1.4355 as=1.4355 pd=10.48 ps=10.48 nrd=0.0586 nrs=0.0586 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l54 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 1280 0 0 {name=MV L=1 W=5.55 nf=1 mult=1 ad=1.6095 as=1.6095 pd=11.68 ps=11.68 nrd=0.0523 nrs=0.0523 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 1310 0 1 {name=l58 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 340 1280 0 0 {name=l59 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} 380 1250 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 1280 0 1 {name=l61 sig_type=std_logic lab=VDD}
T {MV lvt so that it still conducts near VCTRL = 1.45 V} 300 1340 0 0 0.18 0.18 {}
T {band legs: B high switches in 2^k units of fixed plus VCTRL current
main tail is about 1.5 units (fixed part 1.4, VCTRL part 0.9), set by band 0 at ff (560 MHz or less at 0.9 V),
the unit by band 15 at ss (1000 MHz or more at 0.9 V), so band 0 to 1 is the largest step} -60 1510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MBN0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l62 sig_type=std_logic lab=BB0}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l63 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 1600 0 0 {name=MBP0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1630 0 1 {name=l66 sig_type=std_logic lab=BB0}
C {devices/lab_pin.sym} 340 1600 0 0 {name=l67 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 380 1570 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 1600 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 1600 0 0 {name=MS0 L=0.15 W=6.2 nf=1 mult=1 ad=1.798 as=1.798 pd=12.98 ps=12.98 nrd=0.0468 nrs=0.0468 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1630 0 1 {name=l70 sig_type=std_logic lab=LK0}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l71 sig_type=std_logic lab=BB0}
C {devices/lab_pin.sym} 740 1570 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 1600 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1600 0 0 {name=MF0 L=1 W=3.47 nf=1 mult=1 ad=1.0063 as=1.0063 pd=7.52 ps=7.52 nrd=0.0836 nrs=0.0836 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1630 0 1 {name=l74 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 1060 1600 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 1570 0 1 {name=l76 sig_type=std_logic lab=LK0}
C {devices/lab_pin.sym} 1100 1600 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1600 0 0 {name=MV0 L=1 W=5.94 nf=1 mult=1 ad=1.7226 as=1.7226 pd=12.46 ps=12.46 nrd=0.0488 nrs=0.0488 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 1630 0 1 {name=l78 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l79 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} 1460 1570 0 1 {name=l80 sig_type=std_logic lab=LK0}
C {devices/lab_pin.sym} 1460 1600 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MBN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l82 sig_type=std_logic lab=BB1}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l83 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 1920 0 0 {name=MBP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1950 0 1 {name=l86 sig_type=std_logic lab=BB1}
C {devices/lab_pin.sym} 340 1920 0 0 {name=l87 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 380 1890 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 1920 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 1920 0 0 {name=MS1 L=0.15 W=6.2 nf=1 mult=2 ad=1.798 as=1.798 pd=12.98 ps=12.98 nrd=0.0468 nrs=0.0468 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1950 0 1 {name=l90 sig_type=std_logic lab=LK1}
C {devices/lab_pin.sym} 700 1920 0 0 {name=l91 sig_type=std_logic lab=BB1}
C {devices/lab_pin.sym} 740 1890 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 1920 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1920 0 0 {name=MF1 L=1 W=3.47 nf=1 mult=2 ad=1.0063 as=1.0063 pd=7.52 ps=7.52 nrd=0.0836 nrs=0.0836 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1950 0 1 {name=l94 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 1060 1920 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 1890 0 1 {name=l96 sig_type=std_logic lab=LK1}
C {devices/lab_pin.sym} 1100 1920 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1920 0 0 {name=MV1 L=1 W=5.94 nf=1 mult=2 ad=1.7226 as=1.7226 pd=12.46 ps=12.46 nrd=0.0488 nrs=0.0488 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 1950 0 1 {name=l98 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 1420 1920 0 0 {name=l99 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} 1460 1890 0 1 {name=l100 sig_type=std_logic lab=LK1}
C {devices/lab_pin.sym} 1460 1920 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2240 0 0 {name=MBN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l102 sig_type=std_logic lab=BB2}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l103 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2240 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 2240 0 0 {name=MBP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2270 0 1 {name=l106 sig_type=std_logic lab=BB2}
C {devices/lab_pin.sym} 340 2240 0 0 {name=l107 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 380 2210 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 2240 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 2240 0 0 {name=MS2 L=0.15 W=6.2 nf=1 mult=4 ad=1.798 as=1.798 pd=12.98 ps=12.98 nrd=0.0468 nrs=0.0468 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2270 0 1 {name=l110 sig_type=std_logic lab=LK2}
C {devices/lab_pin.sym} 700 2240 0 0 {name=l111 sig_type=std_logic lab=BB2}
C {devices/lab_pin.sym} 740 2210 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 2240 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2240 0 0 {name=MF2 L=1 W=3.47 nf=1 mult=4 ad=1.0063 as=1.0063 pd=7.52 ps=7.52 nrd=0.0836 nrs=0.0836 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 2270 0 1 {name=l114 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 1060 2240 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 2210 0 1 {name=l116 sig_type=std_logic lab=LK2}
C {devices/lab_pin.sym} 1100 2240 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 2240 0 0 {name=MV2 L=1 W=5.94 nf=1 mult=4 ad=1.7226 as=1.7226 pd=12.46 ps=12.46 nrd=0.0488 nrs=0.0488 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 2270 0 1 {name=l118 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 1420 2240 0 0 {name=l119 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} 1460 2210 0 1 {name=l120 sig_type=std_logic lab=LK2}
C {devices/lab_pin.sym} 1460 2240 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2560 0 0 {name=MBN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l122 sig_type=std_logic lab=BB3}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l123 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2560 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 2560 0 0 {name=MBP3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2590 0 1 {name=l126 sig_type=std_logic lab=BB3}
C {devices/lab_pin.sym} 340 2560 0 0 {name=l127 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 380 2530 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 2560 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 2560 0 0 {name=MS3 L=0.15 W=6.2 nf=1 mult=8 ad=1.798 as=1.798 pd=12.98 ps=12.98 nrd=0.0468 nrs=0.0468 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2590 0 1 {name=l130 sig_type=std_logic lab=LK3}
C {devices/lab_pin.sym} 700 2560 0 0 {name=l131 sig_type=std_logic lab=BB3}
C {devices/lab_pin.sym} 740 2530 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 2560 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2560 0 0 {name=MF3 L=1 W=3.47 nf=1 mult=8 ad=1.0063 as=1.0063 pd=7.52 ps=7.52 nrd=0.0836 nrs=0.0836 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 2590 0 1 {name=l134 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 1060 2560 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 2530 0 1 {name=l136 sig_type=std_logic lab=LK3}
C {devices/lab_pin.sym} 1100 2560 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 2560 0 0 {name=MV3 L=1 W=5.94 nf=1 mult=8 ad=1.7226 as=1.7226 pd=12.46 ps=12.46 nrd=0.0488 nrs=0.0488 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 2590 0 1 {name=l138 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 1420 2560 0 0 {name=l139 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} 1460 2530 0 1 {name=l140 sig_type=std_logic lab=LK3}
C {devices/lab_pin.sym} 1460 2560 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {devices/capa.sym} 0 2880 0 0 {name=CWP m=1 value=10f}
C {devices/lab_pin.sym} 0 2850 0 0 {name=l142 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 0 2910 0 0 {name=l143 sig_type=std_logic lab=VSS}
T {est. wire load: 75 um met1/met2 at 0.13 fF/um
(next stage, the stage after and a d2s tap)} -60 2940 0 0 0.18 0.18 {}
C {devices/capa.sym} 360 2880 0 0 {name=CWN m=1 value=10f}
C {devices/lab_pin.sym} 360 2850 0 0 {name=l144 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 360 2910 0 0 {name=l145 sig_type=std_logic lab=VSS}
T {est. wire load: 75 um met1/met2 at 0.13 fF/um
(next stage, the stage after and a d2s tap)} 300 2940 0 0 0.18 0.18 {}
C {devices/capa.sym} 720 2880 0 0 {name=CWS m=1 value=5f}
C {devices/lab_pin.sym} 720 2850 0 0 {name=l146 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 720 2910 0 0 {name=l147 sig_type=std_logic lab=VDD}
T {est. wire load: 40 um met1 at 0.12 fF/um on the tail node} 660 2940 0 0 0.18 0.18 {}
