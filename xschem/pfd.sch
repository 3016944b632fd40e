v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=REF}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=FB}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=WIN}
C {devices/opin.sym} -600 120 0 0 {name=p4 lab=UP}
C {devices/opin.sym} -600 160 0 0 {name=p5 lab=UPB}
C {devices/opin.sym} -600 200 0 0 {name=p6 lab=DN}
C {devices/opin.sym} -600 240 0 0 {name=p7 lab=DNB}
C {devices/opin.sym} -600 280 0 0 {name=p8 lab=SIGN}
C {devices/opin.sym} -600 320 0 0 {name=p9 lab=LDET}
C {devices/iopin.sym} -600 360 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -600 400 0 0 {name=p11 lab=VSS}
T {Floorplan: one row of sky130_fd_sc_hd cells, 60 x 6 um: input flops at the west end, reset path in the middle, output drivers at the east end facing the pump.} -600 -300 0 0 0.25 0.25 {}
C {sky130_stdcells/dfrbp_1.sym} 0 0 0 0 {name=XFU VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 -20 0 0 {name=l12 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} -90 0 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -90 20 0 0 {name=l14 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 90 -20 0 1 {name=l15 sig_type=std_logic lab=QU}
C {devices/lab_pin.sym} 90 0 0 1 {name=l16 sig_type=std_logic lab=QUB}
T {dfrbp for Q and Q_N from one latch} -60 60 0 0 0.18 0.18 {}
C {sky130_stdcells/dfrbp_1.sym} 420 0 0 0 {name=XFD VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 330 -20 0 0 {name=l17 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 330 0 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 330 20 0 0 {name=l19 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 510 -20 0 1 {name=l20 sig_type=std_logic lab=QD}
C {devices/lab_pin.sym} 510 0 0 1 {name=l21 sig_type=std_logic lab=QDB}
C {sky130_stdcells/nand2_1.sym} 0 300 0 0 {name=XRN VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 280 0 0 {name=l22 sig_type=std_logic lab=QU}
C {devices/lab_pin.sym} -60 320 0 0 {name=l23 sig_type=std_logic lab=QD}
C {devices/lab_pin.sym} 60 300 0 1 {name=l24 sig_type=std_logic lab=RN0}
C {sky130_stdcells/inv_1.sym} 420 300 0 0 {name=XRD1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 380 300 0 0 {name=l25 sig_type=std_logic lab=RN0}
C {devices/lab_pin.sym} 460 300 0 1 {name=l26 sig_type=std_logic lab=RN1}
T {reset delay, both pump halves fully on} 360 360 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_1.sym} 840 300 0 0 {name=XRD2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 800 300 0 0 {name=l27 sig_type=std_logic lab=RN1}
C {devices/lab_pin.sym} 880 300 0 1 {name=l28 sig_type=std_logic lab=RN2}
C {sky130_stdcells/and2_1.sym} 1260 300 0 0 {name=XRA VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1200 280 0 0 {name=l29 sig_type=std_logic lab=RN2}
C {devices/lab_pin.sym} 1200 320 0 0 {name=l30 sig_type=std_logic lab=WINX}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l31 sig_type=std_logic lab=RSTB}
T {window end clears both flops} 1200 360 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_2.sym} 0 600 0 0 {name=XOU VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 600 0 0 {name=l32 sig_type=std_logic lab=QUB}
C {devices/lab_pin.sym} 40 600 0 1 {name=l33 sig_type=std_logic lab=UP}
C {sky130_stdcells/inv_2.sym} 420 600 0 0 {name=XOUB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 380 600 0 0 {name=l34 sig_type=std_logic lab=QU}
C {devices/lab_pin.sym} 460 600 0 1 {name=l35 sig_type=std_logic lab=UPB}
C {sky130_stdcells/inv_2.sym} 840 600 0 0 {name=XOD VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 800 600 0 0 {name=l36 sig_type=std_logic lab=QDB}
C {devices/lab_pin.sym} 880 600 0 1 {name=l37 sig_type=std_logic lab=DN}
C {sky130_stdcells/inv_2.sym} 1260 600 0 0 {name=XODB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l38 sig_type=std_logic lab=QD}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l39 sig_type=std_logic lab=DNB}
C {sky130_stdcells/inv_1.sym} 1680 600 0 0 {name=XIU VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1640 600 0 0 {name=l40 sig_type=std_logic lab=QUB}
C {devices/lab_pin.sym} 1720 600 0 1 {name=l41 sig_type=std_logic lab=UPI}
T {internal copies keep SIGN and LDET loads off UP and DN} 1620 660 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_1.sym} 2100 600 0 0 {name=XIUB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2060 600 0 0 {name=l42 sig_type=std_logic lab=QU}
C {devices/lab_pin.sym} 2140 600 0 1 {name=l43 sig_type=std_logic lab=UPIB}
C {sky130_stdcells/inv_1.sym} 0 900 0 0 {name=XID VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 900 0 0 {name=l44 sig_type=std_logic lab=QDB}
C {devices/lab_pin.sym} 40 900 0 1 {name=l45 sig_type=std_logic lab=DNI}
C {sky130_stdcells/inv_1.sym} 420 900 0 0 {name=XIDB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 380 900 0 0 {name=l46 sig_type=std_logic lab=QD}
C {devices/lab_pin.sym} 460 900 0 1 {name=l47 sig_type=std_logic lab=DNIB}
C {sky130_stdcells/nand2_1.sym} 0 1200 0 0 {name=XAU VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 1180 0 0 {name=l48 sig_type=std_logic lab=UPI}
C {devices/lab_pin.sym} -60 1220 0 0 {name=l49 sig_type=std_logic lab=ARD}
C {devices/lab_pin.sym} 60 1200 0 1 {name=l50 sig_type=std_logic lab=ARU}
T {cross-coupled pair decides which edge came first, no setup offset} -60 1260 0 0 0.18 0.18 {}
C {sky130_stdcells/nand2_1.sym} 420 1200 0 0 {name=XAD VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 1180 0 0 {name=l51 sig_type=std_logic lab=DNI}
C {devices/lab_pin.sym} 360 1220 0 0 {name=l52 sig_type=std_logic lab=ARU}
C {devices/lab_pin.sym} 480 1200 0 1 {name=l53 sig_type=std_logic lab=ARD}
C {sky130_stdcells/inv_1.sym} 840 1200 0 0 {name=XAWU VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 800 1200 0 0 {name=l54 sig_type=std_logic lab=ARU}
C {devices/lab_pin.sym} 880 1200 0 1 {name=l55 sig_type=std_logic lab=UWON}
C {sky130_stdcells/inv_1.sym} 1260 1200 0 0 {name=XAWD VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l56 sig_type=std_logic lab=ARD}
C {devices/lab_pin.sym} 1300 1200 0 1 {name=l57 sig_type=std_logic lab=DWON}
C {sky130_stdcells/inv_1.sym} 1680 1200 0 0 {name=XSDU VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1640 1200 0 0 {name=l58 sig_type=std_logic lab=UPI}
C {devices/lab_pin.sym} 1720 1200 0 1 {name=l59 sig_type=std_logic lab=SCKU}
T {load match for the SIGN clock tap} 1620 1260 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_1.sym} 2100 1200 0 0 {name=XSD1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2060 1200 0 0 {name=l60 sig_type=std_logic lab=DNI}
C {devices/lab_pin.sym} 2140 1200 0 1 {name=l61 sig_type=std_logic lab=SCK1}
T {clock waits for the arbiter to resolve and for the flop setup} 2040 1260 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_1.sym} 0 1500 0 0 {name=XSD2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 1500 0 0 {name=l62 sig_type=std_logic lab=SCK1}
C {devices/lab_pin.sym} 40 1500 0 1 {name=l63 sig_type=std_logic lab=SCK2}
C {sky130_stdcells/inv_1.sym} 420 1500 0 0 {name=XSD3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l64 sig_type=std_logic lab=SCK2}
C {devices/lab_pin.sym} 460 1500 0 1 {name=l65 sig_type=std_logic lab=SCK3}
C {sky130_stdcells/inv_1.sym} 840 1500 0 0 {name=XSD4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 800 1500 0 0 {name=l66 sig_type=std_logic lab=SCK3}
C {devices/lab_pin.sym} 880 1500 0 1 {name=l67 sig_type=std_logic lab=SCK4}
C {sky130_stdcells/inv_1.sym} 1260 1500 0 0 {name=XSD5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l68 sig_type=std_logic lab=SCK4}
C {devices/lab_pin.sym} 1300 1500 0 1 {name=l69 sig_type=std_logic lab=SCK5}
C {sky130_stdcells/inv_1.sym} 1680 1500 0 0 {name=XSD6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1640 1500 0 0 {name=l70 sig_type=std_logic lab=SCK5}
C {devices/lab_pin.sym} 1720 1500 0 1 {name=l71 sig_type=std_logic lab=SCK6}
C {sky130_stdcells/inv_1.sym} 1260 3600 0 0 {name=XSD7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1220 3600 0 0 {name=ls7a sig_type=std_logic lab=SCK6}
C {devices/lab_pin.sym} 1300 3600 0 1 {name=ls7b sig_type=std_logic lab=SCK7}
C {sky130_stdcells/inv_1.sym} 1680 3600 0 0 {name=XSD8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1640 3600 0 0 {name=ls8a sig_type=std_logic lab=SCK7}
C {devices/lab_pin.sym} 1720 3600 0 1 {name=ls8b sig_type=std_logic lab=SCK8}
C {sky130_stdcells/inv_1.sym} 2100 3600 0 0 {name=XSD9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2060 3600 0 0 {name=ls9a sig_type=std_logic lab=SCK8}
C {devices/lab_pin.sym} 2140 3600 0 1 {name=ls9b sig_type=std_logic lab=SCK9}
C {sky130_stdcells/inv_1.sym} 2520 3600 0 0 {name=XSD10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2480 3600 0 0 {name=ls10a sig_type=std_logic lab=SCK9}
C {devices/lab_pin.sym} 2560 3600 0 1 {name=ls10b sig_type=std_logic lab=SCK}
T {ten stages: the arbiter must resolve an error of a few ps before SIGN samples it} 1200 3640 0 0 0.18 0.18 {}
C {sky130_stdcells/dfxtp_1.sym} 2100 1500 0 0 {name=XFS VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2010 1490 0 0 {name=l72 sig_type=std_logic lab=SCK}
C {devices/lab_pin.sym} 2010 1510 0 0 {name=l73 sig_type=std_logic lab=UWON}
C {devices/lab_pin.sym} 2190 1490 0 1 {name=l74 sig_type=std_logic lab=SIGN}
T {retimes the arbiter on DN} 2040 1560 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_1.sym} 0 1800 0 0 {name=XLU1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 1800 0 0 {name=l75 sig_type=std_logic lab=UPI}
C {devices/lab_pin.sym} 40 1800 0 1 {name=l76 sig_type=std_logic lab=LU1}
T {four stages give about 65 ps with the flop setup} -60 1860 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_1.sym} 420 1800 0 0 {name=XLD1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l77 sig_type=std_logic lab=DNI}
C {devices/lab_pin.sym} 460 1800 0 1 {name=l78 sig_type=std_logic lab=LD1}
C {sky130_stdcells/inv_1.sym} 840 1800 0 0 {name=XLU2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 800 1800 0 0 {name=l79 sig_type=std_logic lab=LU1}
C {devices/lab_pin.sym} 880 1800 0 1 {name=l80 sig_type=std_logic lab=LU2}
C {sky130_stdcells/inv_1.sym} 1260 1800 0 0 {name=XLD2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l81 sig_type=std_logic lab=LD1}
C {devices/lab_pin.sym} 1300 1800 0 1 {name=l82 sig_type=std_logic lab=LD2}
C {sky130_stdcells/inv_1.sym} 1680 1800 0 0 {name=XLU3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1640 1800 0 0 {name=l83 sig_type=std_logic lab=LU2}
C {devices/lab_pin.sym} 1720 1800 0 1 {name=l84 sig_type=std_logic lab=LU3}
C {sky130_stdcells/inv_1.sym} 2100 1800 0 0 {name=XLD3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2060 1800 0 0 {name=l85 sig_type=std_logic lab=LD2}
C {devices/lab_pin.sym} 2140 1800 0 1 {name=l86 sig_type=std_logic lab=LD3}
C {sky130_stdcells/inv_1.sym} 0 2100 0 0 {name=XLU4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 2100 0 0 {name=l87 sig_type=std_logic lab=LU3}
C {devices/lab_pin.sym} 40 2100 0 1 {name=l88 sig_type=std_logic lab=LU4}
C {sky130_stdcells/inv_1.sym} 420 2100 0 0 {name=XLD4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l89 sig_type=std_logic lab=LD3}
C {devices/lab_pin.sym} 460 2100 0 1 {name=l90 sig_type=std_logic lab=LD4}
C {sky130_stdcells/dfxtp_1.sym} 0 2400 0 0 {name=XFL1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 2390 0 0 {name=l91 sig_type=std_logic lab=LU4}
C {devices/lab_pin.sym} -90 2410 0 0 {name=l92 sig_type=std_logic lab=DNI}
C {devices/lab_pin.sym} 90 2390 0 1 {name=l93 sig_type=std_logic lab=NEARU}
C {sky130_stdcells/dfxtp_1.sym} 420 2400 0 0 {name=XFL2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 330 2390 0 0 {name=l94 sig_type=std_logic lab=LD4}
C {devices/lab_pin.sym} 330 2410 0 0 {name=l95 sig_type=std_logic lab=UPI}
C {devices/lab_pin.sym} 510 2390 0 1 {name=l96 sig_type=std_logic lab=NEARD}
C {sky130_stdcells/nand2_1.sym} 840 2400 0 0 {name=XLN VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 780 2380 0 0 {name=l97 sig_type=std_logic lab=NEARU}
C {devices/lab_pin.sym} 780 2420 0 0 {name=l98 sig_type=std_logic lab=NEARD}
C {devices/lab_pin.sym} 900 2400 0 1 {name=l99 sig_type=std_logic lab=LDET}
T {LDET = 1 when either edge was late} 780 2460 0 0 0.18 0.18 {}
C {devices/capa.sym} 0 2700 0 0 {name=CW1 m=1 value=6f}
C {devices/lab_pin.sym} 0 2670 0 0 {name=l100 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 0 2730 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {est. wire load: 50 um met2 to the pump at 0.12 fF/um} -60 2760 0 0 0.18 0.18 {}
C {devices/capa.sym} 420 2700 0 0 {name=CW2 m=1 value=6f}
C {devices/lab_pin.sym} 420 2670 0 0 {name=l102 sig_type=std_logic lab=UPB}
C {devices/lab_pin.sym} 420 2730 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {est. wire load: 50 um met2 to the pump} 360 2760 0 0 0.18 0.18 {}
C {devices/capa.sym} 840 2700 0 0 {name=CW3 m=1 value=6f}
C {devices/lab_pin.sym} 840 2670 0 0 {name=l104 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 840 2730 0 0 {name=l105 sig_type=std_logic lab=VSS}
T {est. wire load: 50 um met2 to the pump} 780 2760 0 0 0.18 0.18 {}
C {devices/capa.sym} 1260 2700 0 0 {name=CW4 m=1 value=6f}
C {devices/lab_pin.sym} 1260 2670 0 0 {name=l106 sig_type=std_logic lab=DNB}
C {devices/lab_pin.sym} 1260 2730 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {est. wire load: 50 um met2 to the pump} 1200 2760 0 0 0.18 0.18 {}
C {devices/capa.sym} 1680 2700 0 0 {name=CW5 m=1 value=3f}
C {devices/lab_pin.sym} 1680 2670 0 0 {name=l108 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1680 2730 0 0 {name=l109 sig_type=std_logic lab=VSS}
T {est. wire load: 25 um met1 along the row} 1620 2760 0 0 0.18 0.18 {}
C {devices/capa.sym} 2100 2700 0 0 {name=CW6 m=1 value=2f}
C {devices/lab_pin.sym} 2100 2670 0 0 {name=l110 sig_type=std_logic lab=QU}
C {devices/lab_pin.sym} 2100 2730 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {est. wire load: 15 um met1} 2040 2760 0 0 0.18 0.18 {}
C {devices/capa.sym} 0 3000 0 0 {name=CW7 m=1 value=2f}
C {devices/lab_pin.sym} 0 2970 0 0 {name=l112 sig_type=std_logic lab=QD}
C {devices/lab_pin.sym} 0 3030 0 0 {name=l113 sig_type=std_logic lab=VSS}
T {est. wire load: 15 um met1} -60 3060 0 0 0.18 0.18 {}
C {devices/capa.sym} 420 3000 0 0 {name=CW8 m=1 value=3f}
C {devices/lab_pin.sym} 420 2970 0 0 {name=l114 sig_type=std_logic lab=UPI}
C {devices/lab_pin.sym} 420 3030 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {est. wire load: 25 um met1 to arbiter and flops} 360 3060 0 0 0.18 0.18 {}
C {devices/capa.sym} 840 3000 0 0 {name=CW9 m=1 value=3f}
C {devices/lab_pin.sym} 840 2970 0 0 {name=l116 sig_type=std_logic lab=DNI}
C {devices/lab_pin.sym} 840 3030 0 0 {name=l117 sig_type=std_logic lab=VSS}
T {est. wire load: 25 um met1 to arbiter and flops} 780 3060 0 0 0.18 0.18 {}
T {window end, delayed for the senses} -60 3910 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 0 4000 0 0 {name=XWD1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 4000 0 0 {name=l9312 sig_type=std_logic lab=WIN}
C {devices/lab_pin.sym} 40 4000 0 1 {name=l9313 sig_type=std_logic lab=WD1}
C {sky130_stdcells/inv_1.sym} 420 4000 0 0 {name=XWD2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 380 4000 0 0 {name=l9314 sig_type=std_logic lab=WD1}
C {devices/lab_pin.sym} 460 4000 0 1 {name=l9315 sig_type=std_logic lab=WD2}
C {sky130_stdcells/inv_1.sym} 840 4000 0 0 {name=XWD3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 800 4000 0 0 {name=l9316 sig_type=std_logic lab=WD2}
C {devices/lab_pin.sym} 880 4000 0 1 {name=l9317 sig_type=std_logic lab=WD3}
C {sky130_stdcells/inv_1.sym} 1260 4000 0 0 {name=XWD4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1220 4000 0 0 {name=l9318 sig_type=std_logic lab=WD3}
C {devices/lab_pin.sym} 1300 4000 0 1 {name=l9319 sig_type=std_logic lab=WD4}
C {sky130_stdcells/inv_1.sym} 1680 4000 0 0 {name=XWD5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1640 4000 0 0 {name=l9320 sig_type=std_logic lab=WD4}
C {devices/lab_pin.sym} 1720 4000 0 1 {name=l9321 sig_type=std_logic lab=WD5}
C {sky130_stdcells/inv_1.sym} 2100 4000 0 0 {name=XWD6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2060 4000 0 0 {name=l9322 sig_type=std_logic lab=WD5}
C {devices/lab_pin.sym} 2140 4000 0 1 {name=l9323 sig_type=std_logic lab=WD6}
C {sky130_stdcells/or4_1.sym} 2520 4000 0 0 {name=XWX VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2460 3940 0 0 {name=l9324 sig_type=std_logic lab=WIN}
C {devices/lab_pin.sym} 2460 3980 0 0 {name=l9325 sig_type=std_logic lab=WD8}
C {devices/lab_pin.sym} 2460 4020 0 0 {name=l9331 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 2460 4060 0 0 {name=l9332 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 2580 4000 0 1 {name=l9326 sig_type=std_logic lab=WINX}
T {WINX, the window in which the flops may set: an or4 of WIN, WIN eight inverters late (WD8), and REF and FB themselves. REF and FB are REFW and FBW from seldiv's mux replicas, 300 to 530 ps after the mux inputs; while either is high the window stays open, so the later edge sets its flop and SIGN samples the arbiter before the window's end clears them, however soon seldiv closes the window by both edges. WD8 holds the window for a late edge; past the replicas' own delay a window without a reference pumps longer than its time-out} -60 4120 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_1.sym} 2100 4300 0 0 {name=XWD7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2060 4300 0 0 {name=l9327 sig_type=std_logic lab=WD6}
C {devices/lab_pin.sym} 2140 4300 0 1 {name=l9328 sig_type=std_logic lab=WD7}
C {sky130_stdcells/inv_1.sym} 2520 4300 0 0 {name=XWD8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2480 4300 0 0 {name=l9329 sig_type=std_logic lab=WD7}
C {devices/lab_pin.sym} 2560 4300 0 1 {name=l9330 sig_type=std_logic lab=WD8}
