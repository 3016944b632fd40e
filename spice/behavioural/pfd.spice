* Behavioural phase detector in XSPICE gates, since one ngspice run hosts one Icarus simulation.
* LDET is not modelled (held low).
.subckt pfd REF FB WIN UP UPB DN DNB SIGN LDET VDD VSS
aadc [REF FB WIN] [dref dfb dwin] pfd_in
ahigh dhigh pfd_high
alow dlow pfd_low
aup dhigh dref null dreset dup dupb pfd_ff
adn dhigh dfb null dreset ddn ddnb pfd_ff
aboth [dup ddn] dboth pfd_and
aclosed dwin dclosed pfd_inv
areset [dboth dclosed] dreset pfd_or
asign dup ddn null null dsign null pfd_ff
adac [dup dupb ddn ddnb dsign dlow] [UP UPB DN DNB SIGN LDET] pfd_out
.model pfd_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model pfd_high d_pullup
.model pfd_low d_pulldown
.model pfd_ff d_dff clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=1e-12 fall_delay=1e-12
.model pfd_and d_and rise_delay=80e-12 fall_delay=1e-12
.model pfd_or d_or rise_delay=1e-12 fall_delay=1e-12
.model pfd_inv d_inverter rise_delay=1e-12 fall_delay=1e-12
.model pfd_out dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p
.ends pfd
