* outpath_hold: dcc settles, then HOLD keeps its correction for 10 us
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/cells/dcc.spice
.param vsup=1.8 per=1.25n duty=0.4 thold=1.5u tstop=11.6u vcinit=0.6
.temp 27

Vdd vdd 0 {vsup}
Vddc vddc 0 {vsup}
Vss vss 0 0
XMB ib ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ib ib 0 10u

Vclk src 0 pulse(0 {vsup} 0 75p 75p {per*(1-duty)-75p} {per})
Xsrc src vss vss vdd vdd in sky130_fd_sc_hd__inv_1
Vhold hold 0 pwl(0 0 {thold} 0 {thold+100p} {vsup})

Xdcc in ib hold dccout vddc vss dcc
* stand-in for the clkmux A input: flop clock, latch gate, nand2 input and wire
Cmux dccout 0 9f

.ic v(xdcc.vc)={vcinit} v(xdcc.avg)={vsup/2}
.options method=trap
.save v(in) v(dccout) v(xdcc.vc) v(hold) i(vddc) v(vdd)
.tran 20p {tstop}

.control
set num_threads=1
run
let vmid = 0.5*v(vdd)[0]
foreach t 0.5u 1u 1.4u 3u 6u 9u 11.4u
  meas tran r1 when v(dccout)=$&vmid rise=1 td=$t
  meas tran r9 when v(dccout)=$&vmid rise=9 td=$t
  meas tran f1 when v(dccout)=$&vmid fall=1 td=$t
  meas tran f9 when v(dccout)=$&vmid fall=9 td=$t
  meas tran vcv find v(xdcc.vc) at=$t
  let pp = (r9 - r1)/8
  let hi = ((f1+f9)/2 - (r1+r9)/2)
  let dd = 100*(hi/pp - floor(hi/pp))
  echo "t=$t duty_dcc=$&dd vc=$&vcv"
end
meas tran pdcc avg i(vddc) from=1u to=1.4u
let pmw = -pdcc*v(vdd)[0]*1e3
echo "power_dcc_mW=$&pmw"
.endc
.end
