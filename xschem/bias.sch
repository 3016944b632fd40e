v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=ENB}
C {devices/opin.sym} -600 40 0 0 {name=p2 lab=IBN}
C {devices/opin.sym} -600 80 0 0 {name=p3 lab=IBP}
C {devices/iopin.sym} -600 120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -600 160 0 0 {name=p5 lab=VSS}
T {floorplan: pMOS mirror row on top, nMOS row with the K-side interleaved below, resistor to the right, start-up and shutdown in a strip on the left (about 20 x 14 um)} -600 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l6 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {unit pMOS: the IBP line copies this branch} -60 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MP2 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 30 0 1 {name=l10 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 340 0 0 0 {name=l11 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 0 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MN1 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l14 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 700 0 0 0 {name=l15 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 740 30 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {unit nMOS diode: the IBN line} 660 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MN2 L=1 W=2 nf=1 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l18 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l19 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l20 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {K=4} 1020 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 0 0 0 {name=R1 L=8.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l23 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {sets the current, about 10 uA at tt} 1380 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MSE L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 1 {name=l25 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} -20 320 0 0 {name=l26 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 290 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 320 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {cuts the pull-up in shutdown} -60 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 320 0 0 {name=MSP L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 350 0 1 {name=l29 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 340 320 0 0 {name=l30 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 380 290 0 1 {name=l31 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 380 320 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {weak pull-up, gate on IBN so it nearly shuts off once the core runs} 300 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 320 0 0 {name=MSN L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 290 0 1 {name=l33 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 700 320 0 0 {name=l34 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 740 350 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 320 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {holds ST low once IBN is up} 660 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 320 0 0 {name=MS L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 290 0 1 {name=l37 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l38 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1100 350 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 320 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {start-up: pulls IBP down while the core is off} 1020 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MIP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l41 sig_type=std_logic lab=ENBB}
C {devices/lab_pin.sym} -20 640 0 0 {name=l42 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 610 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 640 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 640 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 610 0 1 {name=l45 sig_type=std_logic lab=ENBB}
C {devices/lab_pin.sym} 340 640 0 0 {name=l46 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 380 670 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 640 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 640 0 0 {name=MEP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 670 0 1 {name=l49 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 700 640 0 0 {name=l50 sig_type=std_logic lab=ENBB}
C {devices/lab_pin.sym} 740 610 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 640 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 640 0 0 {name=MEN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 610 0 1 {name=l53 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l54 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1100 670 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 640 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 640 0 0 {name=MES L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 610 0 1 {name=l57 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1420 640 0 0 {name=l58 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1460 670 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 640 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {keeps the start-up off in shutdown} 1380 700 0 0 0.18 0.18 {}
C {devices/capa.sym} 0 960 0 0 {name=CWP m=1 value=2.4f}
C {devices/lab_pin.sym} 0 930 0 0 {name=l61 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 0 990 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {est. wire load: 20 um met1 at 0.12 fF/um (inside the cell)} -60 1020 0 0 0.18 0.18 {}
C {devices/capa.sym} 360 960 0 0 {name=CWN m=1 value=1.8f}
C {devices/lab_pin.sym} 360 930 0 0 {name=l63 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 360 990 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {est. wire load: 15 um met1 at 0.12 fF/um} 300 1020 0 0 0.18 0.18 {}
C {devices/capa.sym} 720 960 0 0 {name=CWR m=1 value=0.6f}
C {devices/lab_pin.sym} 720 930 0 0 {name=l65 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 720 990 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {est. wire load: 5 um met1 at 0.12 fF/um} 660 1020 0 0 0.18 0.18 {}
