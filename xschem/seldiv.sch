v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p21 lab=X1P}
C {devices/ipin.sym} -600 40 0 0 {name=p22 lab=X1N}
C {devices/ipin.sym} -600 80 0 0 {name=p1 lab=X3P}
C {devices/ipin.sym} -600 120 0 0 {name=p2 lab=X3N}
C {devices/ipin.sym} -600 160 0 0 {name=p3 lab=RDP}
C {devices/ipin.sym} -600 200 0 0 {name=p20 lab=RDN}
C {devices/ipin.sym} -600 240 0 0 {name=p23 lab=RPP}
C {devices/ipin.sym} -600 280 0 0 {name=p24 lab=RPN}
C {devices/ipin.sym} -600 320 0 0 {name=p4 lab=REFS}
C {devices/ipin.sym} -600 360 0 0 {name=p5 lab=NSEL0}
C {devices/ipin.sym} -600 400 0 0 {name=p6 lab=NSEL1}
C {devices/ipin.sym} -600 440 0 0 {name=p7 lab=NSEL2}
C {devices/ipin.sym} -600 480 0 0 {name=p8 lab=INJ_EN}
C {devices/ipin.sym} -600 520 0 0 {name=p9 lab=ACQ}
C {devices/ipin.sym} -600 560 0 0 {name=p10 lab=LOS}
C {devices/ipin.sym} -600 600 0 0 {name=p11 lab=RSTB}
C {devices/opin.sym} -600 640 0 0 {name=p12 lab=SEL}
C {devices/opin.sym} -600 680 0 0 {name=p13 lab=SELB}
C {devices/opin.sym} -600 720 0 0 {name=p14 lab=REFW}
C {devices/opin.sym} -600 760 0 0 {name=p15 lab=FBW}
C {devices/opin.sym} -600 800 0 0 {name=p16 lab=DIV}
C {devices/opin.sym} -600 840 0 0 {name=p17 lab=MISS}
C {devices/iopin.sym} -600 880 0 0 {name=p18 lab=VDD}
C {devices/iopin.sym} -600 920 0 0 {name=p19 lab=VSS}
T {seldiv: select window, divide by N = 12 + NSEL, time-outs and MISS} -600 -300 0 0 0.25 0.25 {}
T {floorplan sketch: two std-cell rows about 70 um long, the TSPC counter with its compare below, window flops, gates and output drivers above, the MIM ramp capacitor (10 x 10 um) at the right end (about 80 x 12 um)} -600 -265 0 0 0.25 0.25 {}
T {input buffers and the senses on the mux inputs} -60 -90 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_2.sym} 420 0 0 0 {name=XCKC VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 380 0 0 0 {name=l22 sig_type=std_logic lab=S1H}
C {devices/lab_pin.sym} 460 0 0 1 {name=l23 sig_type=std_logic lab=CKC}
C {sky130_stdcells/inv_1.sym} 840 0 0 0 {name=XC3B VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 800 0 0 0 {name=l24 sig_type=std_logic lab=X3P}
C {devices/lab_pin.sym} 880 0 0 1 {name=l25 sig_type=std_logic lab=S3L}
C {sky130_stdcells/inv_1.sym} 1260 0 0 0 {name=XRFB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l26 sig_type=std_logic lab=RDP}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l27 sig_type=std_logic lab=SRL}
T {One inv_1 on each of X3P, X3N, RDP and RDN (about 2.5 fF of gate each), so both mux inputs carry the same load. The ring swings rail to rail, so a plain inverter is a fast sense} 1200 60 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_1.sym} 2520 0 0 0 {name=XS3H VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l400 sig_type=std_logic lab=X3N}
C {devices/lab_pin.sym} 2560 0 0 1 {name=l401 sig_type=std_logic lab=S3H}
T {S3H: x3 high at the mux} 2460 60 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_1.sym} 2940 0 0 0 {name=XSRH VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2900 0 0 0 {name=l402 sig_type=std_logic lab=RDN}
C {devices/lab_pin.sym} 2980 0 0 1 {name=l403 sig_type=std_logic lab=SRH}
T {SRH: REFD high at the mux} 2880 60 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_1.sym} 3360 0 0 0 {name=XS1H VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3320 0 0 0 {name=l404 sig_type=std_logic lab=X1N}
C {devices/lab_pin.sym} 3400 0 0 1 {name=l405 sig_type=std_logic lab=S1H}
T {S1H: x1 high, the counter's clock. The counter and the window open run on x1, about two stage delays ahead of x3 at the mux} 3300 60 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_1.sym} 3780 0 0 0 {name=XS1L VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3740 0 0 0 {name=l406 sig_type=std_logic lab=X1P}
C {devices/lab_pin.sym} 3820 0 0 1 {name=l407 sig_type=std_logic lab=S1L}
T {dummy, keeps X1P and X1N equally loaded} 3720 60 0 0 0.18 0.18 {}
C {seldiv_dff.sym} 1680 2400 0 0 {name=XSDM}
C {devices/lab_pin.sym} 1580 2370 0 0 {name=l418 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 2390 0 0 {name=l419 sig_type=std_logic lab=X1P}
C {devices/lab_pin.sym} 1580 2410 0 0 {name=l420 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 2370 0 1 {name=l421 sig_type=std_logic lab=SDQ}
C {devices/lab_pin.sym} 1780 2390 0 1 {name=l422 sig_type=std_logic lab=SDQB}
C {devices/lab_pin.sym} 1780 2410 0 1 {name=l423 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 2430 0 1 {name=l424 sig_type=std_logic lab=VSS}
T {XSDM: held in reset, the clock load of XS on X1P} 1620 2460 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_1.sym} 4200 0 0 0 {name=XSPH VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4160 0 0 0 {name=l414 sig_type=std_logic lab=RPN}
C {devices/lab_pin.sym} 4240 0 0 1 {name=l415 sig_type=std_logic lab=SPH}
C {sky130_stdcells/inv_1.sym} 4620 0 0 0 {name=XSPL VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4580 0 0 0 {name=l416 sig_type=std_logic lab=RPP}
C {devices/lab_pin.sym} 4660 0 0 1 {name=l417 sig_type=std_logic lab=SPL}
T {SPH: REFP high, one stage ahead of REFD. SPL is a dummy that keeps REFP and REFN equally loaded} 4140 60 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_1.sym} 5040 0 0 0 {name=XSP1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 5000 0 0 0 {name=l449 sig_type=std_logic lab=SPH}
C {devices/lab_pin.sym} 5080 0 0 1 {name=l450 sig_type=std_logic lab=SPB}
C {sky130_stdcells/inv_1.sym} 5460 0 0 0 {name=XSP2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 5420 0 0 0 {name=l451 sig_type=std_logic lab=SPB}
C {devices/lab_pin.sym} 5500 0 0 1 {name=l452 sig_type=std_logic lab=SPD}
T {SPD: SPH two gates late, so that the end after a late reference still leaves the detector's flops time to set} 4980 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MC3P L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l28 sig_type=std_logic lab=CK3D}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l29 sig_type=std_logic lab=S3L}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {long-L inverter, the t_lock margin over d} 1620 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MC3N L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l32 sig_type=std_logic lab=CK3D}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l33 sig_type=std_logic lab=S3L}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MRFP L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l36 sig_type=std_logic lab=RFD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l37 sig_type=std_logic lab=SRL}
C {devices/lab_pin.sym} 20 270 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 300 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {dummy, matches the CK3D inverter on SRL} -60 360 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 300 0 0 {name=MRFN L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 270 0 1 {name=l40 sig_type=std_logic lab=RFD}
C {devices/lab_pin.sym} 400 300 0 0 {name=l41 sig_type=std_logic lab=SRL}
C {devices/lab_pin.sym} 440 330 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 300 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_stdcells/inv_1.sym} 840 300 0 0 {name=XIRS VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 800 300 0 0 {name=l44 sig_type=std_logic lab=REFS}
C {devices/lab_pin.sym} 880 300 0 1 {name=l45 sig_type=std_logic lab=REFSB}
C {sky130_stdcells/inv_1.sym} 1260 300 0 0 {name=XLOS VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l46 sig_type=std_logic lab=LOS}
C {devices/lab_pin.sym} 1300 300 0 1 {name=l47 sig_type=std_logic lab=LOSB}
C {sky130_stdcells/inv_1.sym} 1680 300 0 0 {name=XRSN VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1640 300 0 0 {name=l48 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l49 sig_type=std_logic lab=RSTN}
C {sky130_stdcells/nand3_1.sym} 2100 300 0 0 {name=XDIS VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2040 260 0 0 {name=l50 sig_type=std_logic lab=INJ_EN}
C {devices/lab_pin.sym} 2040 300 0 0 {name=l51 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 2040 340 0 0 {name=l52 sig_type=std_logic lab=LOSB}
C {devices/lab_pin.sym} 2160 300 0 1 {name=l53 sig_type=std_logic lab=DIS}
C {sky130_stdcells/and2_1.sym} 0 600 0 0 {name=XENI VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 580 0 0 {name=l54 sig_type=std_logic lab=INJ_EN}
C {devices/lab_pin.sym} -60 620 0 0 {name=l55 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 60 600 0 1 {name=l56 sig_type=std_logic lab=ENI}
C {sky130_stdcells/inv_1.sym} 420 600 0 0 {name=XENB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 380 600 0 0 {name=l57 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 460 600 0 1 {name=l58 sig_type=std_logic lab=ENIB}
C {devices/capa.sym} 840 600 0 0 {name=CW1 m=1 value=4f}
C {devices/lab_pin.sym} 840 570 0 0 {name=l59 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 840 630 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {est. wire load: 35 um met1 clock spine at 0.12 fF/um} 780 660 0 0 0.18 0.18 {}
T {terminal count, N - 2 = 10 + NSEL} -60 810 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 0 900 0 0 {name=XT1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 900 0 0 {name=l63 sig_type=std_logic lab=NSEL1}
C {devices/lab_pin.sym} 40 900 0 1 {name=l64 sig_type=std_logic lab=T1}
C {sky130_stdcells/xor2_1.sym} 420 900 0 0 {name=XT2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 880 0 0 {name=l65 sig_type=std_logic lab=NSEL2}
C {devices/lab_pin.sym} 360 920 0 0 {name=l66 sig_type=std_logic lab=NSEL1}
C {devices/lab_pin.sym} 480 900 0 1 {name=l67 sig_type=std_logic lab=T2}
C {sky130_stdcells/nand2_1.sym} 840 900 0 0 {name=XT3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 780 880 0 0 {name=l68 sig_type=std_logic lab=NSEL2}
C {devices/lab_pin.sym} 780 920 0 0 {name=l69 sig_type=std_logic lab=NSEL1}
C {devices/lab_pin.sym} 900 900 0 1 {name=l70 sig_type=std_logic lab=T3}
C {sky130_stdcells/and2_1.sym} 1260 900 0 0 {name=XT4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1200 880 0 0 {name=l71 sig_type=std_logic lab=NSEL2}
C {devices/lab_pin.sym} 1200 920 0 0 {name=l72 sig_type=std_logic lab=NSEL1}
C {devices/lab_pin.sym} 1320 900 0 1 {name=l73 sig_type=std_logic lab=T4}
C {sky130_stdcells/xnor2_1.sym} 1680 900 0 0 {name=XE0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1620 880 0 0 {name=l74 sig_type=std_logic lab=K0}
C {devices/lab_pin.sym} 1620 920 0 0 {name=l75 sig_type=std_logic lab=NSEL0}
C {devices/lab_pin.sym} 1740 900 0 1 {name=l76 sig_type=std_logic lab=E0}
C {sky130_stdcells/xnor2_1.sym} 2100 900 0 0 {name=XE1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2040 880 0 0 {name=l77 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 2040 920 0 0 {name=l78 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 2160 900 0 1 {name=l79 sig_type=std_logic lab=E1}
C {sky130_stdcells/xnor2_1.sym} 0 1200 0 0 {name=XE2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 1180 0 0 {name=l80 sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} -60 1220 0 0 {name=l81 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 60 1200 0 1 {name=l82 sig_type=std_logic lab=E2}
C {sky130_stdcells/xnor2_1.sym} 420 1200 0 0 {name=XE3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 1180 0 0 {name=l83 sig_type=std_logic lab=K3}
C {devices/lab_pin.sym} 360 1220 0 0 {name=l84 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 480 1200 0 1 {name=l85 sig_type=std_logic lab=E3}
C {sky130_stdcells/xnor2_1.sym} 840 1200 0 0 {name=XE4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 780 1180 0 0 {name=l86 sig_type=std_logic lab=K4}
C {devices/lab_pin.sym} 780 1220 0 0 {name=l87 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 900 1200 0 1 {name=l88 sig_type=std_logic lab=E4}
C {sky130_stdcells/nand3_1.sym} 1260 1200 0 0 {name=XM1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1200 1160 0 0 {name=l89 sig_type=std_logic lab=E0}
C {devices/lab_pin.sym} 1200 1200 0 0 {name=l90 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 1200 1240 0 0 {name=l91 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=l92 sig_type=std_logic lab=M1B}
C {sky130_stdcells/nand2_1.sym} 1680 1200 0 0 {name=XM2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1620 1180 0 0 {name=l93 sig_type=std_logic lab=E3}
C {devices/lab_pin.sym} 1620 1220 0 0 {name=l94 sig_type=std_logic lab=E4}
C {devices/lab_pin.sym} 1740 1200 0 1 {name=l95 sig_type=std_logic lab=M2B}
C {sky130_stdcells/nor2_1.sym} 2100 1200 0 0 {name=XM3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2040 1180 0 0 {name=l96 sig_type=std_logic lab=M1B}
C {devices/lab_pin.sym} 2040 1220 0 0 {name=l97 sig_type=std_logic lab=M2B}
C {devices/lab_pin.sym} 2160 1200 0 1 {name=l98 sig_type=std_logic lab=MATCH}
C {devices/capa.sym} 0 1500 0 0 {name=CW3 m=1 value=2f}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l99 sig_type=std_logic lab=MATCH}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {est. wire load: 15 um met1 at 0.12 fF/um} -60 1560 0 0 0.18 0.18 {}
T {TSPC ripple counter, each stage clocked by the latch node of the one before} -60 1710 0 0 0.25 0.25 {}
C {seldiv_dff.sym} 0 1800 0 0 {name=XC0}
C {devices/lab_pin.sym} -100 1770 0 0 {name=l101 sig_type=std_logic lab=K0B}
C {devices/lab_pin.sym} -100 1790 0 0 {name=l102 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} -100 1810 0 0 {name=l103 sig_type=std_logic lab=CLR}
C {devices/lab_pin.sym} 100 1770 0 1 {name=l104 sig_type=std_logic lab=K0}
C {devices/lab_pin.sym} 100 1790 0 1 {name=l105 sig_type=std_logic lab=K0B}
C {devices/lab_pin.sym} 100 1810 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 1830 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {seldiv_dff.sym} 420 1800 0 0 {name=XC1}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l108 sig_type=std_logic lab=K1B}
C {devices/lab_pin.sym} 320 1790 0 0 {name=l109 sig_type=std_logic lab=K0B}
C {devices/lab_pin.sym} 320 1810 0 0 {name=l110 sig_type=std_logic lab=CLR}
C {devices/lab_pin.sym} 520 1770 0 1 {name=l111 sig_type=std_logic lab=K1}
C {devices/lab_pin.sym} 520 1790 0 1 {name=l112 sig_type=std_logic lab=K1B}
C {devices/lab_pin.sym} 520 1810 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 1830 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {seldiv_dff.sym} 840 1800 0 0 {name=XC2}
C {devices/lab_pin.sym} 740 1770 0 0 {name=l115 sig_type=std_logic lab=K2B}
C {devices/lab_pin.sym} 740 1790 0 0 {name=l116 sig_type=std_logic lab=K1B}
C {devices/lab_pin.sym} 740 1810 0 0 {name=l117 sig_type=std_logic lab=CLR}
C {devices/lab_pin.sym} 940 1770 0 1 {name=l118 sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} 940 1790 0 1 {name=l119 sig_type=std_logic lab=K2B}
C {devices/lab_pin.sym} 940 1810 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 1830 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {seldiv_dff.sym} 1260 1800 0 0 {name=XC3}
C {devices/lab_pin.sym} 1160 1770 0 0 {name=l122 sig_type=std_logic lab=K3B}
C {devices/lab_pin.sym} 1160 1790 0 0 {name=l123 sig_type=std_logic lab=K2B}
C {devices/lab_pin.sym} 1160 1810 0 0 {name=l124 sig_type=std_logic lab=CLR}
C {devices/lab_pin.sym} 1360 1770 0 1 {name=l125 sig_type=std_logic lab=K3}
C {devices/lab_pin.sym} 1360 1790 0 1 {name=l126 sig_type=std_logic lab=K3B}
C {devices/lab_pin.sym} 1360 1810 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 1830 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {seldiv_dff.sym} 1680 1800 0 0 {name=XC4}
C {devices/lab_pin.sym} 1580 1770 0 0 {name=l129 sig_type=std_logic lab=K4B}
C {devices/lab_pin.sym} 1580 1790 0 0 {name=l130 sig_type=std_logic lab=K3B}
C {devices/lab_pin.sym} 1580 1810 0 0 {name=l131 sig_type=std_logic lab=CLR}
C {devices/lab_pin.sym} 1780 1770 0 1 {name=l132 sig_type=std_logic lab=K4}
C {devices/lab_pin.sym} 1780 1790 0 1 {name=l133 sig_type=std_logic lab=K4B}
C {devices/lab_pin.sym} 1780 1810 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 1830 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {seldiv_dff.sym} 2100 1800 0 0 {name=XP}
C {devices/lab_pin.sym} 2000 1770 0 0 {name=l136 sig_type=std_logic lab=MATCH}
C {devices/lab_pin.sym} 2000 1790 0 0 {name=l137 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 2000 1810 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2200 1770 0 1 {name=l139 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2200 1790 0 1 {name=l140 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2200 1810 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2200 1830 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {P: high from the ring's edge N-1 to edge N} 2040 1860 0 0 0.18 0.18 {}
C {sky130_stdcells/nand2_1.sym} 0 2100 0 0 {name=XAE VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 2080 0 0 {name=l143 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} -60 2120 0 0 {name=l144 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 60 2100 0 1 {name=l145 sig_type=std_logic lab=AEN}
C {sky130_stdcells/nand3_1.sym} 420 2100 0 0 {name=XCLR VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 2060 0 0 {name=l146 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 360 2100 0 0 {name=l147 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 360 2140 0 0 {name=l148 sig_type=std_logic lab=AEN}
C {devices/lab_pin.sym} 480 2100 0 1 {name=l149 sig_type=std_logic lab=CLR}
T {P clears the count from edge N-1 and lets go just after edge N.
A pending aligned start holds it clear, so the count starts at the aligned window} 360 2160 0 0 0.18 0.18 {}
C {devices/capa.sym} 840 2100 0 0 {name=CW4 m=1 value=5f}
C {devices/lab_pin.sym} 840 2070 0 0 {name=l150 sig_type=std_logic lab=CLR}
C {devices/lab_pin.sym} 840 2130 0 0 {name=l151 sig_type=std_logic lab=VSS}
T {est. wire load: 40 um met1 along the counter row at 0.12 fF/um} 780 2160 0 0 0.18 0.18 {}
C {sky130_stdcells/buf_2.sym} 1260 2100 0 0 {name=XDIV VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=l152 sig_type=std_logic lab=K3}
C {devices/lab_pin.sym} 1300 2100 0 1 {name=l153 sig_type=std_logic lab=DIV}
T {window open on a falling edge of x1, only while REFS is low} -60 2310 0 0 0.25 0.25 {}
C {sky130_stdcells/nor2_1.sym} 0 2400 0 0 {name=XG VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 2380 0 0 {name=l154 sig_type=std_logic lab=MISSQ}
C {devices/lab_pin.sym} -60 2420 0 0 {name=l155 sig_type=std_logic lab=REFS}
C {devices/lab_pin.sym} 60 2400 0 1 {name=l156 sig_type=std_logic lab=G}
C {sky130_stdcells/a21o_1.sym} 420 2400 0 0 {name=XY VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 340 2360 0 0 {name=l157 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 340 2400 0 0 {name=l158 sig_type=std_logic lab=REFSB}
C {devices/lab_pin.sym} 340 2440 0 0 {name=l159 sig_type=std_logic lab=SQD}
C {devices/lab_pin.sym} 500 2400 0 1 {name=l160 sig_type=std_logic lab=YH}
C {sky130_stdcells/a21o_1.sym} 840 2400 0 0 {name=XDS VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 760 2360 0 0 {name=l161 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 760 2400 0 0 {name=l162 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 760 2440 0 0 {name=l163 sig_type=std_logic lab=YH}
C {devices/lab_pin.sym} 920 2400 0 1 {name=l164 sig_type=std_logic lab=DS}
T {P enters at the last gate, the slow terms are set up ahead} 780 2460 0 0 0.18 0.18 {}
C {seldiv_dff.sym} 1260 2400 0 0 {name=XS}
C {devices/lab_pin.sym} 1160 2370 0 0 {name=l165 sig_type=std_logic lab=DS}
C {devices/lab_pin.sym} 1160 2390 0 0 {name=l166 sig_type=std_logic lab=X1N}
C {devices/lab_pin.sym} 1160 2410 0 0 {name=l167 sig_type=std_logic lab=RSTS}
C {devices/lab_pin.sym} 1360 2370 0 1 {name=l168 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 1360 2390 0 1 {name=l169 sig_type=std_logic lab=SQB}
C {devices/lab_pin.sym} 1360 2410 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 2430 0 1 {name=l171 sig_type=std_logic lab=VSS}
T {SQ holds itself through a window, so only the reset ends it} 1200 2460 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_1.sym} 1680 2400 0 0 {name=XSN VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1640 2400 0 0 {name=l172 sig_type=std_logic lab=SQ}
C {devices/lab_pin.sym} 1720 2400 0 1 {name=l173 sig_type=std_logic lab=SQN}
C {sky130_stdcells/inv_1.sym} 2100 2400 0 0 {name=XSD VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2060 2400 0 0 {name=l174 sig_type=std_logic lab=SQN}
C {devices/lab_pin.sym} 2140 2400 0 1 {name=l175 sig_type=std_logic lab=SQD}
T {SQ drives the SEL gate and one inverter} 2040 2460 0 0 0.18 0.18 {}
C {sky130_stdcells/and4_1.sym} 0 2700 0 0 {name=XBD VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 2640 0 0 {name=l176 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} -60 2680 0 0 {name=l177 sig_type=std_logic lab=MISSB}
C {devices/lab_pin.sym} -60 2720 0 0 {name=l178 sig_type=std_logic lab=ARMB}
C {devices/lab_pin.sym} -60 2760 0 0 {name=l179 sig_type=std_logic lab=REFS}
C {devices/lab_pin.sym} 60 2700 0 1 {name=l180 sig_type=std_logic lab=BD}
C {seldiv_dff.sym} 420 2700 0 0 {name=XB}
C {devices/lab_pin.sym} 320 2670 0 0 {name=l181 sig_type=std_logic lab=BD}
C {devices/lab_pin.sym} 320 2690 0 0 {name=l182 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 320 2710 0 0 {name=l183 sig_type=std_logic lab=RSTN}
C {devices/lab_pin.sym} 520 2670 0 1 {name=l184 sig_type=std_logic lab=BLK}
C {devices/lab_pin.sym} 520 2690 0 1 {name=l185 sig_type=std_logic lab=BLKB}
C {devices/lab_pin.sym} 520 2710 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 2730 0 1 {name=l187 sig_type=std_logic lab=VSS}
T {a window that cannot open because REFS is high counts as missed} 360 2760 0 0 0.18 0.18 {}
T {aligned start} -60 2910 0 0 0.25 0.25 {}
C {sky130_stdcells/or2_1.sym} 0 3000 0 0 {name=XAD VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 2980 0 0 {name=l188 sig_type=std_logic lab=MISSQ}
C {devices/lab_pin.sym} -60 3020 0 0 {name=l189 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 60 3000 0 1 {name=l190 sig_type=std_logic lab=AD}
C {sky130_stdcells/nand2_1.sym} 420 3000 0 0 {name=XAR VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 2980 0 0 {name=l191 sig_type=std_logic lab=SQD}
C {devices/lab_pin.sym} 360 3020 0 0 {name=l192 sig_type=std_logic lab=AW}
C {devices/lab_pin.sym} 480 3000 0 1 {name=l193 sig_type=std_logic lab=ARMR}
C {sky130_stdcells/dfbbp_1.sym} 840 3000 0 0 {name=XA VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 750 2970 0 0 {name=l194 sig_type=std_logic lab=REFSB}
C {devices/lab_pin.sym} 750 2990 0 0 {name=l195 sig_type=std_logic lab=AD}
C {devices/lab_pin.sym} 750 3010 0 0 {name=l196 sig_type=std_logic lab=ARMR}
C {devices/lab_pin.sym} 750 3030 0 0 {name=l197 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 930 2970 0 1 {name=l198 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 930 2990 0 1 {name=l199 sig_type=std_logic lab=ARMB}
T {armed while disabled, and on the first REFS fall after a miss} 780 3060 0 0 0.18 0.18 {}
C {sky130_stdcells/dlxtp_1.sym} 1260 3000 0 0 {name=XAW VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1170 2990 0 0 {name=l200 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 1170 3010 0 0 {name=l201 sig_type=std_logic lab=SQN}
C {devices/lab_pin.sym} 1350 2990 0 1 {name=l202 sig_type=std_logic lab=AW}
T {AW: this window is the aligned one, pump held off} 1200 3060 0 0 0.18 0.18 {}
C {sky130_stdcells/nor2_1.sym} 1680 3000 0 0 {name=XLM VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1620 2980 0 0 {name=l203 sig_type=std_logic lab=ACQ}
C {devices/lab_pin.sym} 1620 3020 0 0 {name=l204 sig_type=std_logic lab=AW}
C {devices/lab_pin.sym} 1740 3000 0 1 {name=l205 sig_type=std_logic lab=LOCKM}
T {window close} -60 3210 0 0 0.25 0.25 {}
C {sky130_stdcells/o21a_1.sym} 0 3300 0 0 {name=XHL VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -80 3260 0 0 {name=l206 sig_type=std_logic lab=S3L}
C {devices/lab_pin.sym} -80 3300 0 0 {name=l207 sig_type=std_logic lab=HL}
C {devices/lab_pin.sym} -80 3340 0 0 {name=l208 sig_type=std_logic lab=SQD}
C {devices/lab_pin.sym} 80 3300 0 1 {name=l209 sig_type=std_logic lab=HL}
T {HL: x3 has been low in this window} -60 3360 0 0 0.18 0.18 {}
C {sky130_stdcells/o21a_1.sym} 420 3300 0 0 {name=XRL VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 340 3260 0 0 {name=l210 sig_type=std_logic lab=SRL}
C {devices/lab_pin.sym} 340 3300 0 0 {name=l211 sig_type=std_logic lab=RL}
C {devices/lab_pin.sym} 340 3340 0 0 {name=l212 sig_type=std_logic lab=SQD}
C {devices/lab_pin.sym} 500 3300 0 1 {name=l213 sig_type=std_logic lab=RL}
T {RL: REFD has been low in this window} 360 3360 0 0 0.18 0.18 {}
C {sky130_stdcells/nand2_2.sym} 840 3300 0 0 {name=XH3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 780 3280 0 0 {name=l214 sig_type=std_logic lab=S3H}
C {devices/lab_pin.sym} 780 3320 0 0 {name=l215 sig_type=std_logic lab=HL}
C {devices/lab_pin.sym} 900 3300 0 1 {name=l216 sig_type=std_logic lab=H3}
T {H3 low: the ring's edge is in} 780 3360 0 0 0.18 0.18 {}
C {sky130_stdcells/nand2_2.sym} 1260 3300 0 0 {name=XRN VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1200 3280 0 0 {name=l217 sig_type=std_logic lab=SRH}
C {devices/lab_pin.sym} 1200 3320 0 0 {name=l218 sig_type=std_logic lab=RL}
C {devices/lab_pin.sym} 1320 3300 0 1 {name=l219 sig_type=std_logic lab=RN}
T {RN low: the reference edge is in} 1200 3360 0 0 0.18 0.18 {}
C {sky130_stdcells/nand3_1.sym} 1680 3300 0 0 {name=XEL VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1620 3260 0 0 {name=l220 sig_type=std_logic lab=CK3D}
C {devices/lab_pin.sym} 1620 3300 0 0 {name=l221 sig_type=std_logic lab=HL}
C {devices/lab_pin.sym} 1620 3340 0 0 {name=l222 sig_type=std_logic lab=LOCKM}
C {devices/lab_pin.sym} 1740 3300 0 1 {name=l223 sig_type=std_logic lab=X2}
T {t_lock: x3 two inverters late, outside ACQ and the aligned window} 1620 3360 0 0 0.18 0.18 {}
C {sky130_stdcells/o211ai_1.sym} 2100 3300 0 0 {name=XEX VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2020 3240 0 0 {name=l224 sig_type=std_logic lab=H3}
C {devices/lab_pin.sym} 2020 3280 0 0 {name=l225 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 2020 3320 0 0 {name=l226 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 2020 3360 0 0 {name=l227 sig_type=std_logic lab=RXB}
C {devices/lab_pin.sym} 2180 3300 0 1 {name=l228 sig_type=std_logic lab=ENDX}
T {ENDX: the window has ended by both edges, t_lock or the ramp} 2040 3360 0 0 0.18 0.18 {}
C {sky130_stdcells/nand4_2.sym} 2520 3300 0 0 {name=XBO VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2460 3240 0 0 {name=l409 sig_type=std_logic lab=X3P}
C {devices/lab_pin.sym} 2460 3280 0 0 {name=l410 sig_type=std_logic lab=SPD}
C {devices/lab_pin.sym} 2460 3320 0 0 {name=l411 sig_type=std_logic lab=HL}
C {devices/lab_pin.sym} 2460 3360 0 0 {name=l412 sig_type=std_logic lab=RL}
C {devices/lab_pin.sym} 2580 3300 0 1 {name=l413 sig_type=std_logic lab=BOTHB}
C {sky130_stdcells/nand4_2.sym} 2940 3300 0 0 {name=XBD0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2880 3240 0 0 {name=l431 sig_type=std_logic lab=X3N}
C {devices/lab_pin.sym} 2880 3280 0 0 {name=l432 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2880 3320 0 0 {name=l433 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2880 3360 0 0 {name=l434 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3000 3300 0 1 {name=l435 sig_type=std_logic lab=BD0}
C {sky130_stdcells/nand4_2.sym} 3360 3300 0 0 {name=XBD1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3300 3240 0 0 {name=l437 sig_type=std_logic lab=RDP}
C {devices/lab_pin.sym} 3300 3280 0 0 {name=l438 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3300 3320 0 0 {name=l439 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3300 3360 0 0 {name=l440 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 3300 0 1 {name=l441 sig_type=std_logic lab=BD1}
C {sky130_stdcells/nand4_2.sym} 3780 3300 0 0 {name=XBD2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3720 3240 0 0 {name=l443 sig_type=std_logic lab=RDN}
C {devices/lab_pin.sym} 3720 3280 0 0 {name=l444 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3720 3320 0 0 {name=l445 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3720 3360 0 0 {name=l446 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3840 3300 0 1 {name=l447 sig_type=std_logic lab=BD2}
T {XBD0 to XBD2: the same gate load as XBO's on X3N, RDP and RDN, so all four mux input nets carry one inv_1 and one nand4_2 input} 2880 3400 0 0 0.18 0.18 {}
T {BOTHB low: both edges are in. X3P drives it directly, which saves a sense inverter when x3 is the later edge. The reference is taken one stage early, at refdrive's input, so the end comes about a stage delay sooner after REFD} 2460 3400 0 0 0.18 0.18 {}
C {sky130_stdcells/nand4_2.sym} 0 3600 0 0 {name=XEN VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 3540 0 0 {name=l229 sig_type=std_logic lab=SQF}
C {devices/lab_pin.sym} -60 3580 0 0 {name=l230 sig_type=std_logic lab=BOTHB}
C {devices/lab_pin.sym} -60 3620 0 0 {name=l231 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} -60 3660 0 0 {name=l232 sig_type=std_logic lab=NTD}
C {devices/lab_pin.sym} 60 3600 0 1 {name=l233 sig_type=std_logic lab=SELN}
T {SELN: the window flop, ended by both edges, t_lock, the ramp or DIS. Every end is a single pMOS pulling up the SEL inverters} -60 3660 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 3600 0 0 {name=MEP L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 3630 0 1 {name=l427 sig_type=std_logic lab=SELN}
C {devices/lab_pin.sym} 2500 3600 0 0 {name=l428 sig_type=std_logic lab=BOTHB}
C {devices/lab_pin.sym} 2540 3570 0 1 {name=l429 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2540 3600 0 1 {name=l430 sig_type=std_logic lab=VDD}
T {MEP: a standard-Vt pull-up beside the cell's high-Vt one, for the end by both edges (the slow corner sets it)} 2460 3660 0 0 0.18 0.18 {}
C {sky130_stdcells/or2_1.sym} 420 3600 0 0 {name=XRS VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 3580 0 0 {name=l234 sig_type=std_logic lab=ENDX}
C {devices/lab_pin.sym} 360 3620 0 0 {name=l235 sig_type=std_logic lab=DIS}
C {devices/lab_pin.sym} 480 3600 0 1 {name=l236 sig_type=std_logic lab=RSTS}
C {sky130_stdcells/or2_1.sym} 840 3600 0 0 {name=XMC VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 780 3580 0 0 {name=l237 sig_type=std_logic lab=ENDX}
C {devices/lab_pin.sym} 780 3620 0 0 {name=l238 sig_type=std_logic lab=BLK}
C {devices/lab_pin.sym} 900 3600 0 1 {name=l239 sig_type=std_logic lab=MCK}
C {seldiv_dff.sym} 1260 3600 0 0 {name=XMF}
C {devices/lab_pin.sym} 1160 3570 0 0 {name=l240 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 1160 3590 0 0 {name=l241 sig_type=std_logic lab=MCK}
C {devices/lab_pin.sym} 1160 3610 0 0 {name=l242 sig_type=std_logic lab=ENIB}
C {devices/lab_pin.sym} 1360 3570 0 1 {name=l243 sig_type=std_logic lab=MISSQ}
C {devices/lab_pin.sym} 1360 3590 0 1 {name=l244 sig_type=std_logic lab=MISSB}
C {devices/lab_pin.sym} 1360 3610 0 1 {name=l245 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 3630 0 1 {name=l246 sig_type=std_logic lab=VSS}
T {MISS takes 'no reference edge' as the window ends} 1200 3660 0 0 0.18 0.18 {}
C {sky130_stdcells/buf_2.sym} 1680 3600 0 0 {name=XMO VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1640 3600 0 0 {name=l247 sig_type=std_logic lab=MISSQ}
C {devices/lab_pin.sym} 1720 3600 0 1 {name=l248 sig_type=std_logic lab=MISS}
T {ramp time-out, ACQ and aligned windows} -60 3810 0 0 0.25 0.25 {}
C {sky130_stdcells/or2_1.sym} 0 3900 0 0 {name=XRU VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 3880 0 0 {name=l249 sig_type=std_logic lab=H3}
C {devices/lab_pin.sym} -60 3920 0 0 {name=l250 sig_type=std_logic lab=LOCKM}
C {devices/lab_pin.sym} 60 3900 0 1 {name=l251 sig_type=std_logic lab=RUNB}
T {runs from the ring's edge in ACQ and aligned windows} -60 3960 0 0 0.18 0.18 {}
C {sky130_stdcells/or2_1.sym} 420 3900 0 0 {name=XRG VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 3880 0 0 {name=l252 sig_type=std_logic lab=RUNB}
C {devices/lab_pin.sym} 360 3920 0 0 {name=l253 sig_type=std_logic lab=AW}
C {devices/lab_pin.sym} 480 3900 0 1 {name=l254 sig_type=std_logic lab=RUNAB}
C {sky130_fd_pr/pfet_01v8.sym} 840 3900 0 0 {name=MRA L=1.1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3930 0 1 {name=l255 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 820 3900 0 0 {name=l256 sig_type=std_logic lab=RUNB}
C {devices/lab_pin.sym} 860 3870 0 1 {name=l257 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 3900 0 1 {name=l258 sig_type=std_logic lab=VDD}
T {source alone: the aligned window's T_ref/2 + 2 ns} 780 3960 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 3900 0 0 {name=MRB L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 3930 0 1 {name=l259 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 1240 3900 0 0 {name=l260 sig_type=std_logic lab=RUNAB}
C {devices/lab_pin.sym} 1280 3870 0 1 {name=l261 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 3900 0 1 {name=l262 sig_type=std_logic lab=VDD}
T {added in ACQ for t_acq} 1200 3960 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3900 0 0 {name=MRD L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 3870 0 1 {name=l263 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 1660 3900 0 0 {name=l264 sig_type=std_logic lab=RUNB}
C {devices/lab_pin.sym} 1700 3930 0 1 {name=l265 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 3900 0 1 {name=l266 sig_type=std_logic lab=VSS}
T {empties the ramp between windows} 1620 3960 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 3900 0 0 {name=CR model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 3870 0 0 {name=l267 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 2100 3930 0 0 {name=l268 sig_type=std_logic lab=VSS}
T {MIM, 0.2 pF. Current sources and no resistor, so a deck's .ic cannot pull RX off} 2040 3960 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_1.sym} 0 4200 0 0 {name=XRX1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 4200 0 0 {name=l269 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 40 4200 0 1 {name=l270 sig_type=std_logic lab=RXB}
C {sky130_stdcells/inv_1.sym} 420 4200 0 0 {name=XRX2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 380 4200 0 0 {name=l271 sig_type=std_logic lab=RXB}
C {devices/lab_pin.sym} 460 4200 0 1 {name=l272 sig_type=std_logic lab=ENDT}
C {sky130_stdcells/nor2_1.sym} 840 4200 0 0 {name=XNT VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 780 4180 0 0 {name=l273 sig_type=std_logic lab=ENDT}
C {devices/lab_pin.sym} 780 4220 0 0 {name=l274 sig_type=std_logic lab=DIS}
C {devices/lab_pin.sym} 900 4200 0 1 {name=l275 sig_type=std_logic lab=NTD}
T {outputs} -60 4410 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_8.sym} 0 4500 0 0 {name=XSO VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 4500 0 0 {name=l276 sig_type=std_logic lab=SELN}
C {devices/lab_pin.sym} 40 4500 0 1 {name=l278 sig_type=std_logic lab=SEL}
T {one complex gate and an inverter each way; SELB follows SEL by one inv_2} -60 4560 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_2.sym} 2520 4200 0 0 {name=XSQ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2480 4200 0 0 {name=l425 sig_type=std_logic lab=SQB}
C {devices/lab_pin.sym} 2560 4200 0 1 {name=l426 sig_type=std_logic lab=SQF}
T {SQF: the window flop for SELN, on the input next to the output} 2460 4260 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_2.sym} 420 4500 0 0 {name=XSO2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 380 4500 0 0 {name=l279 sig_type=std_logic lab=SELN}
C {devices/lab_pin.sym} 460 4500 0 1 {name=l281 sig_type=std_logic lab=SELX}
C {sky130_stdcells/inv_4.sym} 840 4500 0 0 {name=XSO3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 800 4500 0 0 {name=l282 sig_type=std_logic lab=SELX}
C {devices/lab_pin.sym} 880 4500 0 1 {name=l283 sig_type=std_logic lab=SELB}
C {sky130_stdcells/or2_1.sym} 1260 4500 0 0 {name=XWG VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1200 4480 0 0 {name=l284 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 1200 4520 0 0 {name=l285 sig_type=std_logic lab=AW}
C {devices/lab_pin.sym} 1320 4500 0 1 {name=l286 sig_type=std_logic lab=WGB}
T {pump gate, high outside the window and in the aligned one} 1200 4560 0 0 0.18 0.18 {}
C {sky130_stdcells/nor2_1.sym} 1680 4500 0 0 {name=XRW VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1620 4480 0 0 {name=l287 sig_type=std_logic lab=SRL}
C {devices/lab_pin.sym} 1620 4520 0 0 {name=l288 sig_type=std_logic lab=WGB}
C {devices/lab_pin.sym} 1740 4500 0 1 {name=l289 sig_type=std_logic lab=REFW}
T {REFW and FBW: one gate type, one load, taken from the senses so that both edges reach the detector well before SEL falls} 1620 4560 0 0 0.18 0.18 {}
C {sky130_stdcells/nor2_1.sym} 2100 4500 0 0 {name=XFW VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2040 4480 0 0 {name=l290 sig_type=std_logic lab=S3L}
C {devices/lab_pin.sym} 2040 4520 0 0 {name=l291 sig_type=std_logic lab=WGB}
C {devices/lab_pin.sym} 2160 4500 0 1 {name=l292 sig_type=std_logic lab=FBW}
C {devices/capa.sym} 0 4800 0 0 {name=CW5 m=1 value=3f}
C {devices/lab_pin.sym} 0 4770 0 0 {name=l293 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 0 4830 0 0 {name=l294 sig_type=std_logic lab=VSS}
T {est. wire load: 25 um met1 to the block edge at 0.12 fF/um} -60 4860 0 0 0.18 0.18 {}
C {devices/capa.sym} 420 4800 0 0 {name=CW6 m=1 value=3f}
C {devices/lab_pin.sym} 420 4770 0 0 {name=l295 sig_type=std_logic lab=SELB}
C {devices/lab_pin.sym} 420 4830 0 0 {name=l296 sig_type=std_logic lab=VSS}
T {est. wire load: 25 um met1 to the block edge at 0.12 fF/um} 360 4860 0 0 0.18 0.18 {}
C {devices/capa.sym} 840 4800 0 0 {name=CW7 m=1 value=2f}
C {devices/lab_pin.sym} 840 4770 0 0 {name=l297 sig_type=std_logic lab=REFW}
C {devices/lab_pin.sym} 840 4830 0 0 {name=l298 sig_type=std_logic lab=VSS}
T {est. wire load: 15 um met1 to the block edge at 0.12 fF/um} 780 4860 0 0 0.18 0.18 {}
C {devices/capa.sym} 1260 4800 0 0 {name=CW8 m=1 value=2f}
C {devices/lab_pin.sym} 1260 4770 0 0 {name=l299 sig_type=std_logic lab=FBW}
C {devices/lab_pin.sym} 1260 4830 0 0 {name=l300 sig_type=std_logic lab=VSS}
T {est. wire load: 15 um met1 to the block edge at 0.12 fF/um} 1200 4860 0 0 0.18 0.18 {}
C {devices/capa.sym} 1680 4800 0 0 {name=CW9 m=1 value=2f}
C {devices/lab_pin.sym} 1680 4770 0 0 {name=l301 sig_type=std_logic lab=WGB}
C {devices/lab_pin.sym} 1680 4830 0 0 {name=l302 sig_type=std_logic lab=VSS}
T {est. wire load: 15 um met1 at 0.12 fF/um} 1620 4860 0 0 0.18 0.18 {}
