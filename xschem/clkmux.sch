v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -600 -360 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -600 -320 0 0 {name=p3 lab=SEL}
C {devices/ipin.sym} -600 -280 0 0 {name=p4 lab=LOS}
C {devices/opin.sym} -600 -240 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -600 -200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -600 -160 0 0 {name=p7 lab=VSS}
T {Floorplan: one row of hd cells, 25 um long, A side west, B side east, output nand in the middle.} -600 -520 0 0 0.25 0.25 {}
T {Each side: a rising-edge flop then a latch open while its clock is low, so an enable only moves in its own clock's low phase.} -600 -490 0 0 0.25 0.25 {}
T {LOS clears the B flop and latch at once, so a stopped reference never has to deliver an edge.} -600 -460 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} -200 0 0 0 {name=XULOS VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -240 0 0 0 {name=l8 sig_type=std_logic lab=LOS}
C {devices/lab_pin.sym} -160 0 0 0 {name=l9 sig_type=std_logic lab=LOSB}
C {sky130_stdcells/nand2_1.sym} 0 0 0 0 {name=XUSELN VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 -20 0 0 {name=l10 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} -60 20 0 0 {name=l11 sig_type=std_logic lab=LOSB}
C {devices/lab_pin.sym} 60 0 0 0 {name=l12 sig_type=std_logic lab=SELN}
T {SELN high picks A, LOS forces A} 40 35 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 200 0 0 0 {name=XUSELP VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 0 0 0 {name=l13 sig_type=std_logic lab=SELN}
C {devices/lab_pin.sym} 240 0 0 0 {name=l14 sig_type=std_logic lab=SELP}
C {sky130_stdcells/nor2_1.sym} -200 200 0 0 {name=XUDA VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -260 180 0 0 {name=l15 sig_type=std_logic lab=SELP}
C {devices/lab_pin.sym} -260 220 0 0 {name=l16 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -140 200 0 0 {name=l17 sig_type=std_logic lab=DA}
C {sky130_stdcells/nor2_1.sym} -200 400 0 0 {name=XUDB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -260 380 0 0 {name=l18 sig_type=std_logic lab=SELN}
C {devices/lab_pin.sym} -260 420 0 0 {name=l19 sig_type=std_logic lab=ENA}
C {devices/lab_pin.sym} -140 400 0 0 {name=l20 sig_type=std_logic lab=DB}
C {sky130_stdcells/dfrtp_1.sym} 100 200 0 0 {name=XUFA VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 10 180 0 0 {name=l21 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 10 200 0 0 {name=l22 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 10 220 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 190 180 0 0 {name=l24 sig_type=std_logic lab=QA}
C {sky130_stdcells/dlrtn_1.sym} 400 200 0 0 {name=XULA VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 310 180 0 0 {name=l25 sig_type=std_logic lab=QA}
C {devices/lab_pin.sym} 310 200 0 0 {name=l26 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 310 220 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 490 180 0 0 {name=l28 sig_type=std_logic lab=ENA}
C {sky130_stdcells/dfrtp_1.sym} 100 400 0 0 {name=XUFB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 10 380 0 0 {name=l29 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 10 400 0 0 {name=l30 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 10 420 0 0 {name=l31 sig_type=std_logic lab=LOSB}
C {devices/lab_pin.sym} 190 380 0 0 {name=l32 sig_type=std_logic lab=QB}
C {sky130_stdcells/dlrtn_1.sym} 400 400 0 0 {name=XULB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 310 380 0 0 {name=l33 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 310 400 0 0 {name=l34 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 310 420 0 0 {name=l35 sig_type=std_logic lab=LOSB}
C {devices/lab_pin.sym} 490 380 0 0 {name=l36 sig_type=std_logic lab=ENB}
C {sky130_stdcells/nand2_1.sym} 700 200 0 0 {name=XUGA VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 640 180 0 0 {name=l37 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 640 220 0 0 {name=l38 sig_type=std_logic lab=ENA}
C {devices/lab_pin.sym} 760 200 0 0 {name=l39 sig_type=std_logic lab=NA}
C {sky130_stdcells/nand2_1.sym} 700 400 0 0 {name=XUGB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 640 380 0 0 {name=l40 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 640 420 0 0 {name=l41 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 760 400 0 0 {name=l42 sig_type=std_logic lab=NB}
C {sky130_stdcells/nand2_1.sym} 950 300 0 0 {name=XUOUT VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 890 280 0 0 {name=l43 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 890 320 0 0 {name=l44 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1010 300 0 0 {name=l45 sig_type=std_logic lab=OUT}
C {devices/capa.sym} 0 650 0 0 {name=CWA m=1 value=3f}
C {devices/lab_pin.sym} 0 620 0 0 {name=l46 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 0 680 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {est. wire load: 25 um met1 at 0.12 fF/um} 40 685 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 650 0 0 {name=CWB m=1 value=3f}
C {devices/lab_pin.sym} 200 620 0 0 {name=l48 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 200 680 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {est. wire load: 25 um met1 at 0.12 fF/um} 240 685 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 650 0 0 {name=CWO m=1 value=1.5f}
C {devices/lab_pin.sym} 400 620 0 0 {name=l50 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 400 680 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {est. wire load: 12 um met1 at 0.12 fF/um} 440 685 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 650 0 0 {name=CWE m=1 value=2f}
C {devices/lab_pin.sym} 600 620 0 0 {name=l52 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 600 680 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {est. wire load: 15 um met1 at 0.12 fF/um, crosses the row} 640 685 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 650 0 0 {name=CWF m=1 value=2f}
C {devices/lab_pin.sym} 800 620 0 0 {name=l54 sig_type=std_logic lab=ENA}
C {devices/lab_pin.sym} 800 680 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {est. wire load: 15 um met1 at 0.12 fF/um, crosses the row} 840 685 0 0 0.2 0.2 {}
