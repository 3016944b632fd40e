v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=IB}
C {devices/opin.sym} -600 120 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} -600 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -600 200 0 0 {name=p6 lab=VSS}
T {floorplan: tail left, the pMOS pair and its nMOS mirror in one row, inverters right (about 10 x 6 um)} -600 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MPT L=1 W=4 nf=1 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 30 0 1 {name=l15 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 700 0 0 0 {name=l16 sig_type=std_logic lab=IBL}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 0 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {12 units, 120 uA: a fast pair moves its delay least with common mode} 660 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 0 0 0 {name=RB L=7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l84 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l85 sig_type=std_logic lab=IBL}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {50 k: TP kicks the tail gate at every edge, so the tail has its own filtered gate and keeps the shared bias line quiet} 1380 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MCB L=8 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0363 nrs=0.0363 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l88 sig_type=std_logic lab=IBL}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {gate cap to VDD, about 0.57 pF: with the tail's own gates about 50 ns} 1740 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 640 0 0 {name=MP1 L=0.35 W=2.4 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l39 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} -20 640 0 0 {name=l40 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 610 0 1 {name=l41 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 20 640 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {pMOS pair alone: no second pair that wakes up as x1 common mode rises; gate area as d2s (0.84 um2)} -60 700 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 640 0 0 {name=MP2 L=0.35 W=2.4 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 670 0 1 {name=l43 sig_type=std_logic lab=AO}
C {devices/lab_pin.sym} 340 640 0 0 {name=l44 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 380 610 0 1 {name=l45 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 380 640 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 640 0 0 {name=MNL1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 610 0 1 {name=l47 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 700 640 0 0 {name=l48 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 740 670 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 640 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {mirror sized for 60 uA a side} 660 700 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 640 0 0 {name=MNL2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 610 0 1 {name=l51 sig_type=std_logic lab=AO}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l52 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1100 670 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 640 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 1 {name=l55 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} -20 960 0 0 {name=l56 sig_type=std_logic lab=AO}
C {devices/lab_pin.sym} 20 930 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 960 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {small: loads the comparator node} -60 1020 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 960 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 930 0 1 {name=l59 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 340 960 0 0 {name=l60 sig_type=std_logic lab=AO}
C {devices/lab_pin.sym} 380 990 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 960 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 960 0 0 {name=MPO L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 990 0 1 {name=l63 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 700 960 0 0 {name=l64 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 740 930 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 960 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {sized for 20 fF} 660 1020 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 960 0 0 {name=MNO L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 930 0 1 {name=l67 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1060 960 0 0 {name=l68 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 1100 990 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 960 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 1280 0 0 {name=CWA m=1 value=0.6f}
C {devices/lab_pin.sym} 0 1250 0 0 {name=l71 sig_type=std_logic lab=AO}
C {devices/lab_pin.sym} 0 1310 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {est. wire load: 5 um met1 at 0.12 fF/um} -60 1340 0 0 0.18 0.18 {}
C {devices/capa.sym} 360 1280 0 0 {name=CWO m=1 value=1.2f}
C {devices/lab_pin.sym} 360 1250 0 0 {name=l73 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 360 1310 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {est. wire load: 10 um met1 at 0.12 fF/um} 300 1340 0 0 0.18 0.18 {}
C {devices/capa.sym} 720 1280 0 0 {name=CWP m=1 value=1f}
C {devices/lab_pin.sym} 720 1250 0 0 {name=l75 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 720 1310 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {est. wire load: 8 um met1 at 0.12 fF/um} 660 1340 0 0 0.18 0.18 {}
C {devices/capa.sym} 1080 1280 0 0 {name=CWN m=1 value=1f}
C {devices/lab_pin.sym} 1080 1250 0 0 {name=l77 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1080 1310 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {est. wire load: 8 um met1 at 0.12 fF/um} 1020 1340 0 0 0.18 0.18 {}
C {devices/capa.sym} 1440 1280 0 0 {name=CWT m=1 value=0.5f}
C {devices/lab_pin.sym} 1440 1250 0 0 {name=l79 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 1440 1310 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {est. wire load: 4 um met1 at 0.12 fF/um} 1380 1340 0 0 0.18 0.18 {}
