* thorn-edge core: every analog block wired as in the plan's block diagram, codes as inputs
.subckt mdll_core REF_IN CLK_OUT BAND0 BAND1 BAND2 BAND3 NSEL0 NSEL1 NSEL2
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 INJ_EN ACQ CP_EN PRESET_EN PRESET0 PRESET1 PRESET2
+ BYPASS LOS RSTB HOLD ENB
+ DIV MISS SIGN LDET VCTRL VDD VSS

* bias
xbias ENB IBN IBP VDD VSS bias

* reference in. REFD leaves through a copy of the ring's stage, so that the reference edge reaches
* the mux and its d2s with the ring's own swing, common mode and slope.
xse2d REF_IN IBP REFP REFN REFS VDD VSS se2d
xrefdrive REFP REFN REFP REFN REFDP REFDN VCTRL BAND0 BAND1 BAND2 BAND3 VDD VSS vco_stage

* ring and mux
xring REFDP REFDN SEL SELB VCTRL BAND0 BAND1 BAND2 BAND3 X1P X1N X3P X3N VDD VSS ring

* equal copies on both mux inputs, so the detector's zero is the mux's
xd2sref REFDP REFDN IBP REFC VDD VSS d2s
xd2sfb X3P X3N IBP CK3 VDD VSS d2s

* select window and divider; x1's copy opens the window in time, x3's copy closes it
xseldiv CK3 CKO REFC REFS NSEL0 NSEL1 NSEL2 INJ_EN ACQ LOS RSTB SEL SELB REFW FBW DIV MISS VDD VSS seldiv

* detector and pump
xpfd REFW FBW SEL UP UPB DN DNB SIGN LDET VDD VSS pfd
xcp UP UPB DN DNB IBP BAND0 BAND1 BAND2 BAND3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ CP_EN LOS PRESET_EN PRESET0 PRESET1 PRESET2 VCTRL VDD VSS cp

* output path from x1, downstream of the mux
xd2sout X1P X1N IBP CKO VDD VSS d2s
xdcc CKO IBP HOLD CKD VDD VSS dcc
xclkmux CKD REFS BYPASS LOS CKM VDD VSS clkmux
xoutbuf CKM CLK_OUT VDD VSS outbuf
.ends mdll_core
