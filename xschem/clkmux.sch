v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=SEL}
C {devices/ipin.sym} -600 120 0 0 {name=p4 lab=LOS}
C {devices/opin.sym} -600 160 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -600 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -600 240 0 0 {name=p7 lab=VSS}
T {Floorplan: one row of hd cells, 34 um long, A side west, B side east, output nand in the middle.} -600 -300 0 0 0.25 0.25 {}
T {Each side: rising-edge flops then a latch open while its clock is low, so an enable only moves in its own clock's low phase.} -600 -265 0 0 0.25 0.25 {}
T {The A side has two flops. Its request comes from the reference side, and the MDLL clock is locked to the reference, so the request can meet an A edge at every handover. The first flop then resolves late, and a latch right after it would move the enable past the next rising edge at 900 MHz, so the second flop leaves the first a whole A period to resolve.} -600 -200 0 0 0.25 0.25 {}
T {LOS clears the B flop and latch at once, so a stopped reference never has to deliver an edge.} -600 -230 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=XULOS VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 0 0 0 {name=l8 sig_type=std_logic lab=LOS}
C {devices/lab_pin.sym} 40 0 0 1 {name=l9 sig_type=std_logic lab=LOSB}
C {sky130_stdcells/nand2_1.sym} 480 0 0 0 {name=XUSELN VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 420 -20 0 0 {name=l10 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 420 20 0 0 {name=l11 sig_type=std_logic lab=LOSB}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=SELN}
T {SELN high picks A, LOS forces A} 420 60 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_1.sym} 960 0 0 0 {name=XUSELP VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 920 0 0 0 {name=l13 sig_type=std_logic lab=SELN}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l14 sig_type=std_logic lab=SELP}
C {sky130_stdcells/nor2_1.sym} 1440 0 0 0 {name=XUDA VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1380 -20 0 0 {name=l15 sig_type=std_logic lab=SELP}
C {devices/lab_pin.sym} 1380 20 0 0 {name=l16 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1500 0 0 1 {name=l17 sig_type=std_logic lab=DA}
C {sky130_stdcells/nor2_1.sym} 1920 0 0 0 {name=XUDB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1860 -20 0 0 {name=l18 sig_type=std_logic lab=SELN}
C {devices/lab_pin.sym} 1860 20 0 0 {name=l19 sig_type=std_logic lab=ENA}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l20 sig_type=std_logic lab=DB}
C {sky130_stdcells/dfxtp_1.sym} 0 320 0 0 {name=XUFA VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 310 0 0 {name=l21 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -90 330 0 0 {name=l22 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 90 310 0 1 {name=l24 sig_type=std_logic lab=QA}
C {sky130_stdcells/dfxtp_1.sym} 0 480 0 0 {name=XUFA2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 470 0 0 {name=l24a sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -90 490 0 0 {name=l24b sig_type=std_logic lab=QA}
C {devices/lab_pin.sym} 90 470 0 1 {name=l24d sig_type=std_logic lab=QA2}
T {A latch: a clocked inverter open while A is low, a keeper clocked the other way, and an inverter to ENA. The kit's dlrtn_1 passed QA2 645 ps after A fell at ss on its extracted netlist, past A's next rise at 900 MHz, so the latch is built from its own devices, three gate delays from A's fall to ENA. The A flops are dfxtp_1: their reset was tied off, and without it Q comes sooner.} 300 1080 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 300 1160 0 0 {name=XUAB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 1160 0 0 {name=l25 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 340 1160 0 1 {name=l26 sig_type=std_logic lab=AB}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=MLP1 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1330 0 1 {name=lMLP1d sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 280 1300 0 0 {name=lMLP1g sig_type=std_logic lab=QA2}
C {devices/lab_pin.sym} 320 1270 0 1 {name=lMLP1s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 1300 0 1 {name=lMLP1b sig_type=std_logic lab=VDD}
T {stack pair, twice a kit inv_1 pull-up} 360 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1400 0 0 {name=MLP2 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1430 0 1 {name=lMLP2d sig_type=std_logic lab=LX}
C {devices/lab_pin.sym} 280 1400 0 0 {name=lMLP2g sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 320 1370 0 1 {name=lMLP2s sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 320 1400 0 1 {name=lMLP2b sig_type=std_logic lab=VDD}
T {opens at once as A falls} 360 1390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MLN2 L=0.15 W=1.3 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 1 {name=lMLN2d sig_type=std_logic lab=LX}
C {devices/lab_pin.sym} 280 1500 0 0 {name=lMLN2g sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 320 1530 0 1 {name=lMLN2s sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 320 1500 0 1 {name=lMLN2b sig_type=std_logic lab=VSS}
T {opens one inverter after A falls} 360 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1600 0 0 {name=MLN1 L=0.15 W=1.3 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 1 {name=lMLN1d sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 280 1600 0 0 {name=lMLN1g sig_type=std_logic lab=QA2}
C {devices/lab_pin.sym} 320 1630 0 1 {name=lMLN1s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1600 0 1 {name=lMLN1b sig_type=std_logic lab=VSS}
T {stack pair, twice a kit inv_1 pull-down} 360 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1300 0 0 {name=MKP1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1330 0 1 {name=lMKP1d sig_type=std_logic lab=KP}
C {devices/lab_pin.sym} 780 1300 0 0 {name=lMKP1g sig_type=std_logic lab=ENA}
C {devices/lab_pin.sym} 820 1270 0 1 {name=lMKP1s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 1300 0 1 {name=lMKP1b sig_type=std_logic lab=VDD}
T {keeper, minimum width: it only holds LX} 860 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=MKP2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1430 0 1 {name=lMKP2d sig_type=std_logic lab=LX}
C {devices/lab_pin.sym} 780 1400 0 0 {name=lMKP2g sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 820 1370 0 1 {name=lMKP2s sig_type=std_logic lab=KP}
C {devices/lab_pin.sym} 820 1400 0 1 {name=lMKP2b sig_type=std_logic lab=VDD}
T {keeper on while A is high} 860 1390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MKN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 1 {name=lMKN2d sig_type=std_logic lab=LX}
C {devices/lab_pin.sym} 780 1500 0 0 {name=lMKN2g sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 820 1530 0 1 {name=lMKN2s sig_type=std_logic lab=KN}
C {devices/lab_pin.sym} 820 1500 0 1 {name=lMKN2b sig_type=std_logic lab=VSS}
T {keeper on while A is high} 860 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=MKN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 1 {name=lMKN1d sig_type=std_logic lab=KN}
C {devices/lab_pin.sym} 780 1600 0 0 {name=lMKN1g sig_type=std_logic lab=ENA}
C {devices/lab_pin.sym} 820 1630 0 1 {name=lMKN1s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1600 0 1 {name=lMKN1b sig_type=std_logic lab=VSS}
T {keeper, minimum width} 860 1590 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_2.sym} 1300 1450 0 0 {name=XUENA VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1260 1450 0 0 {name=l27 sig_type=std_logic lab=LX}
C {devices/lab_pin.sym} 1340 1450 0 1 {name=l28 sig_type=std_logic lab=ENA}
C {sky130_stdcells/dfrtp_1.sym} 960 320 0 0 {name=XUFB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 870 300 0 0 {name=l29 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 870 320 0 0 {name=l30 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 870 340 0 0 {name=l31 sig_type=std_logic lab=LOSB}
C {devices/lab_pin.sym} 1050 300 0 1 {name=l32 sig_type=std_logic lab=QB}
C {sky130_stdcells/dlrtn_1.sym} 1440 320 0 0 {name=XULB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1350 300 0 0 {name=l33 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1350 320 0 0 {name=l34 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1350 340 0 0 {name=l35 sig_type=std_logic lab=LOSB}
C {devices/lab_pin.sym} 1530 300 0 1 {name=l36 sig_type=std_logic lab=ENB}
C {sky130_stdcells/nand2_1.sym} 0 640 0 0 {name=XUGA VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 620 0 0 {name=l37 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -60 660 0 0 {name=l38 sig_type=std_logic lab=ENA}
C {devices/lab_pin.sym} 60 640 0 1 {name=l39 sig_type=std_logic lab=NA}
C {sky130_stdcells/nand2_1.sym} 480 640 0 0 {name=XUGB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 420 620 0 0 {name=l40 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 420 660 0 0 {name=l41 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 540 640 0 1 {name=l42 sig_type=std_logic lab=NB}
C {sky130_stdcells/nand2_1.sym} 960 640 0 0 {name=XUOUT VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 900 620 0 0 {name=l43 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 900 660 0 0 {name=l44 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1020 640 0 1 {name=l45 sig_type=std_logic lab=OUT}
C {devices/capa.sym} 0 960 0 0 {name=CWA m=1 value=4f}
C {devices/lab_pin.sym} 0 930 0 0 {name=l46 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 0 990 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {est. wire load: 34 um met1 at 0.12 fF/um} -60 1020 0 0 0.18 0.18 {}
C {devices/capa.sym} 480 960 0 0 {name=CWB m=1 value=3f}
C {devices/lab_pin.sym} 480 930 0 0 {name=l48 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 480 990 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {est. wire load: 25 um met1 at 0.12 fF/um} 420 1020 0 0 0.18 0.18 {}
C {devices/capa.sym} 960 960 0 0 {name=CWO m=1 value=1.5f}
C {devices/lab_pin.sym} 960 930 0 0 {name=l50 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 960 990 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {est. wire load: 12 um met1 at 0.12 fF/um} 900 1020 0 0 0.18 0.18 {}
C {devices/capa.sym} 1440 960 0 0 {name=CWE m=1 value=2f}
C {devices/lab_pin.sym} 1440 930 0 0 {name=l52 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1440 990 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {est. wire load: 15 um met1 at 0.12 fF/um, crosses the row} 1380 1020 0 0 0.18 0.18 {}
C {devices/capa.sym} 1920 960 0 0 {name=CWF m=1 value=2f}
C {devices/lab_pin.sym} 1920 930 0 0 {name=l54 sig_type=std_logic lab=ENA}
C {devices/lab_pin.sym} 1920 990 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {est. wire load: 15 um met1 at 0.12 fF/um, crosses the row} 1860 1020 0 0 0.18 0.18 {}
