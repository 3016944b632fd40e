* Behavioural select generator: seldiv.v through d_cosim (compiled to seldiv.vvp in the run folder)
.subckt seldiv X1P X1N X3P X3N RDP RDN RPP RPN REFS NSEL0 NSEL1 NSEL2 INJ_EN ACQ LOS RSTB SEL SELB REFW FBW DIV MISS VDD VSS
aadc [X3P X1P RDP REFS NSEL0 NSEL1 NSEL2 INJ_EN ACQ LOS RSTB]
+ [dck3 dck1 drefc drefs dn0 dn1 dn2 dinj dacq dlos drstb] seldiv_in
acore [dck3 dck1 drefc drefs dn0 dn1 dn2 dinj dacq dlos drstb] [dsel dselb drefw dfbw ddiv dmiss]
+ null seldiv_core
adac [dsel dselb drefw dfbw ddiv dmiss] [SEL SELB REFW FBW DIV MISS] seldiv_out
.model seldiv_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model seldiv_core d_cosim simulation="ivlng" sim_args=["seldiv.vvp"] delay=1e-12
.model seldiv_out dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
.ends seldiv
