v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ENB}
C {opin.sym} -400 40 0 0 {name=p2 lab=IBN}
C {opin.sym} -400 80 0 0 {name=p3 lab=IBP}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
T {floorplan: pMOS mirror row on top, nMOS row with the K-side interleaved below, resistor to the right, start-up and shutdown in a strip on the left (about 20 x 14 um)} -400 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l6 sig_type=std_logic lab=IBN}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 20 -30 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l9 sig_type=std_logic lab=VDD}
T {unit pMOS: the IBP line copies this branch} 40 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP2 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l10 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 180 0 0 0 {name=l11 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 220 -30 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN1 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l14 sig_type=std_logic lab=IBN}
C {lab_pin.sym} -20 300 0 0 {name=l15 sig_type=std_logic lab=IBN}
C {lab_pin.sym} 20 330 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {unit nMOS diode: the IBN line} 40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MN2 L=1 W=2 nf=1 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l18 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 180 300 0 0 {name=l19 sig_type=std_logic lab=IBN}
C {lab_pin.sym} 220 330 0 0 {name=l20 sig_type=std_logic lab=RS}
C {lab_pin.sym} 220 300 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {K=4} 240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 400 0 0 {name=R1 L=8.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 370 0 0 {name=l22 sig_type=std_logic lab=RS}
C {lab_pin.sym} 400 430 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 400 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {sets the current, about 10 uA at tt} 420 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 300 0 0 {name=MSE L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 330 0 0 {name=l25 sig_type=std_logic lab=SU}
C {lab_pin.sym} -220 300 0 0 {name=l26 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -180 270 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 300 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {cuts the pull-up in shutdown} -160 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 500 0 0 {name=MSP L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 530 0 0 {name=l29 sig_type=std_logic lab=ST}
C {lab_pin.sym} -220 500 0 0 {name=l30 sig_type=std_logic lab=IBN}
C {lab_pin.sym} -180 470 0 0 {name=l31 sig_type=std_logic lab=SU}
C {lab_pin.sym} -180 500 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {weak pull-up, gate on IBN so it nearly shuts off once the core runs} -160 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 700 0 0 {name=MSN L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 670 0 0 {name=l33 sig_type=std_logic lab=ST}
C {lab_pin.sym} -220 700 0 0 {name=l34 sig_type=std_logic lab=IBN}
C {lab_pin.sym} -180 730 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 700 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {holds ST low once IBN is up} -160 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MS L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l37 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 180 700 0 0 {name=l38 sig_type=std_logic lab=ST}
C {lab_pin.sym} 220 730 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 700 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {start-up: pulls IBP down while the core is off} 240 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 500 0 0 {name=MIP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 530 0 0 {name=l41 sig_type=std_logic lab=ENBB}
C {lab_pin.sym} -420 500 0 0 {name=l42 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -380 470 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 500 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 700 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 670 0 0 {name=l45 sig_type=std_logic lab=ENBB}
C {lab_pin.sym} -420 700 0 0 {name=l46 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -380 730 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 700 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MEP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l49 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 380 0 0 0 {name=l50 sig_type=std_logic lab=ENBB}
C {lab_pin.sym} 420 -30 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MEN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l53 sig_type=std_logic lab=IBN}
C {lab_pin.sym} 580 300 0 0 {name=l54 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 620 330 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MES L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l57 sig_type=std_logic lab=ST}
C {lab_pin.sym} -20 700 0 0 {name=l58 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 730 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 700 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {keeps the start-up off in shutdown} 40 710 0 0 0.2 0.2 {}
C {capa.sym} 600 700 0 0 {name=CWP m=1 value=2.4f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 670 0 0 {name=l61 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 600 730 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {est. wire load: 20 um met1 at 0.12 fF/um (inside the cell)} 620 690 0 0 0.2 0.2 {}
C {capa.sym} 800 700 0 0 {name=CWN m=1 value=1.8f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 670 0 0 {name=l63 sig_type=std_logic lab=IBN}
C {lab_pin.sym} 800 730 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {est. wire load: 15 um met1 at 0.12 fF/um} 820 690 0 0 0.2 0.2 {}
C {capa.sym} 400 700 0 0 {name=CWR m=1 value=0.6f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 670 0 0 {name=l65 sig_type=std_logic lab=RS}
C {lab_pin.sym} 400 730 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {est. wire load: 5 um met1 at 0.12 fF/um} 420 690 0 0 0.2 0.2 {}
