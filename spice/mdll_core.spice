* thorn-edge core: every analog block wired as in the plan's block diagram, codes as inputs
.subckt mdll_core REF_IN CLK_OUT BAND0 BAND1 BAND2 BAND3 NSEL0 NSEL1 NSEL2
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 INJ_EN ACQ CP_EN PRESET_EN PRESET0 PRESET1 PRESET2
+ BYPASS LOS RSTB HOLD ENB
+ DIV MISS SIGN LDET VCTRL VDD VSS

* bias
xbias ENB IBN IBP VDD VSS bias

* reference in. REFD leaves through three copies of the ring's stages, wired as stages 1 to 3
* are, so that xrefdrive sees stage outputs one stage delay apart on its primary and feed-forward
* inputs, as stage 3 does with x2 and x1. REFD then has x3's swing, common mode and slope, and
* the two d2s copies see the same waveform.
xse2d REF_IN IBP REFP REFN REFS VDD VSS se2d
xrefpre1 REFP REFN REFP REFN RF1P RF1N VCTRLR BAND0 BAND1 BAND2 BAND3 VDD VSS vco_stage
xrefpre2 RF1P RF1N REFP REFN RF2P RF2N VCTRLR BAND0 BAND1 BAND2 BAND3 VDD VSS vco_stage
xrefdrive RF2P RF2N RF1P RF1N REFDP REFDN VCTRLR BAND0 BAND1 BAND2 BAND3 VDD VSS vco_stage

* The copies' supply devices kick their gate line at every REFD edge, so they hang on their own
* copy of VCTRL. 20 kohm and 4 pF (with about 1 pF of the copies' gates) give about 100 ns: the
* kick's charge settles locally and reaches the loop's filter diluted. The copies' delay carries
* about 1/(2N) of the loop's gain, so this pole near the loop's bandwidth costs no phase that
* matters. No DC flows, so VCTRLR sits at VCTRL.
xrv VCTRL VCTRLR VSS sky130_fd_pr__res_xhigh_po_0p35 L=2.8 mult=1 m=1
xcv VCTRLR VSS sky130_fd_pr__cap_mim_m3_1 W=45 L=45 MF=1 m=1

* ring and mux
xring REFDP REFDN SEL SELB VCTRL BAND0 BAND1 BAND2 BAND3 X1P X1N X3P X3N VDD VSS ring

* equal copies on both mux inputs, so the detector's zero is the mux's
xd2sref REFDP REFDN IBP REFC VDD VSS d2s
xd2sfb X3P X3N IBP CK3 VDD VSS d2s

* select window and divider on the ring's own nets: x1 opens the window, and the later rising edge
* of x3 and the reference closes it (REFP, one stage ahead of REFD, for the reference's timing)
xseldiv X1P X1N X3P X3N REFDP REFDN RF2P RF2N REFS NSEL0 NSEL1 NSEL2 INJ_EN ACQ LOS RSTB SEL SELB REFW FBW DIV MISS VDD VSS seldiv

* detector and pump
xpfd REFW FBW SEL UP UPB DN DNB SIGN LDET VDD VSS pfd
xcp UP UPB DN DNB IBP BAND0 BAND1 BAND2 BAND3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ CP_EN LOS PRESET_EN PRESET0 PRESET1 PRESET2 VCTRL VDD VSS cp

* output path from x1, downstream of the mux. x1's common mode jumps after the replaced edge, so
* the tap has a pMOS pair alone, whose delay hardly moves with it.
xd2sout X1P X1N IBP CKO VDD VSS d2s_tap
xdcc CKO IBP HOLD CKD VDD VSS dcc
xclkmux CKD REFS BYPASS LOS CKM VDD VSS clkmux
xoutbuf CKM CLK_OUT VDD VSS outbuf
.ends mdll_core
