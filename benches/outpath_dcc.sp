* outpath_dcc: duty correction through dcc, clkmux and outbuf into 200 fF
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/cells/dcc.spice
.include ../build/cells/clkmux.spice
.include ../build/cells/outbuf.spice
.param vsup=1.8 per=1.25n duty=0.4 thold=10u tstop=1.2u vcinit=0.6
.temp 27

* supplies and bias
Vdd vdd 0 {vsup}
Vss vss 0 0
XMB ib ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ib ib 0 10u

* clock source, inverted by the kit inverter
Vclk src 0 pulse(0 {vsup} 0 75p 75p {per*(1-duty)-75p} {per})
Xsrc src vss vss vdd vdd in sky130_fd_sc_hd__inv_1
Vref refsrc 0 pulse(0 {vsup} 3n 75p 75p {10n-75p} 20n)
Xref refsrc vss vss vdd vdd ref sky130_fd_sc_hd__inv_1

* HOLD asserted at thold
Vhold hold 0 pwl(0 0 {thold} 0 {thold+100p} {vsup})

Xdcc in ib hold dccout vdd vss dcc
Xmux dccout ref vss vss mout vdd vss clkmux
Xbuf mout clkout vdd vss outbuf
Cload clkout 0 200f

.ic v(xdcc.vc)={vcinit} v(xdcc.avg)={vsup/2}
.options method=trap
.save v(in) v(dccout) v(clkout) v(xdcc.vc) v(xdcc.avg) v(xdcc.ref) i(vdd) v(vdd)
.tran 20p {tstop}

.control
set num_threads=1
run
let vmid = 0.5*v(vdd)[0]
* duty at a list of times: mean over 8 periods from each time
foreach t 0.1u 0.2u 0.3u 0.4u 0.6u 0.8u 1u 1.1u
  meas tran r1 when v(dccout)=$&vmid rise=1 td=$t
  meas tran r9 when v(dccout)=$&vmid rise=9 td=$t
  meas tran f1 when v(dccout)=$&vmid fall=1 td=$t
  meas tran f9 when v(dccout)=$&vmid fall=9 td=$t
  meas tran q1 when v(clkout)=$&vmid rise=1 td=$t
  meas tran q9 when v(clkout)=$&vmid rise=9 td=$t
  meas tran g1 when v(clkout)=$&vmid fall=1 td=$t
  meas tran g9 when v(clkout)=$&vmid fall=9 td=$t
  meas tran vcv find v(xdcc.vc) at=$t
  let pp = (r9 - r1)/8
  let hi = ((f1+f9)/2 - (r1+r9)/2)
  let dd = 100*(hi/pp - floor(hi/pp))
  let hq = ((g1+g9)/2 - (q1+q9)/2)
  let dq = 100*(hq/pp - floor(hq/pp))
  echo "t=$t duty_dcc=$&dd duty_clkout=$&dq vc=$&vcv"
end
meas tran ptot avg i(vdd) from=0.8u to=1.1u
let pmw = -ptot*v(vdd)[0]*1e3
echo "power_path_mW=$&pmw"
.endc
.end
