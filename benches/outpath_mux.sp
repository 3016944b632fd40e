* outpath_mux: clkmux switching and reference loss, through outbuf into 200 fF
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/cells/clkmux.spice
.include ../build/cells/outbuf.spice
.param vsup=1.8 pera=1.111n tstopb=778n levb=0 tstop=1000n
.temp 27

Vdd vdd 0 {vsup}
Vss vss 0 0

* A: the MDLL side at 900 MHz, B: the 50 MHz reference, which stops at tstopb
Vclka srca 0 pulse(0 {vsup} 0.2n 60p 60p {pera/2-60p} {pera})
Xsrca srca vss vss vdd vdd a sky130_fd_sc_hd__inv_1
Vclkb rawb 0 pulse(0 {vsup} 3n 75p 75p {10n-75p} 20n)
Bstop srcb 0 V = time < {tstopb} ? v(rawb) : {levb}
Xsrcb srcb vss vss vdd vdd b sky130_fd_sc_hd__inv_1

* SEL switches at phases spread over both clocks, then bypass and reference loss
Vsel sel 0 pwl(0 0 100.37n 0 100.42n {vsup} 205.83n {vsup} 205.88n 0 311.1n 0 311.15n {vsup}
+ 414.7n {vsup} 414.75n 0 519.2n 0 519.25n {vsup} 608.9n {vsup} 608.95n 0 700.5n 0 700.55n {vsup})
Vlos los 0 pwl(0 0 810n 0 810.1n {vsup})

Xmux a b sel los mout vdd vss clkmux
Xbuf mout clkout vdd vss outbuf
Cload clkout 0 200f

.options method=trap
.save v(a) v(b) v(sel) v(los) v(mout) v(clkout) i(vdd) v(vdd)
.tran 20p {tstop}

.control
set num_threads=1
run
let vmid = 0.5*v(vdd)[0]

* walk every pulse of CLK_OUT after the first 60 ns
let tnow = 60e-9
let minhi = 1
let minlo = 1
let thi = 0
let tlo = 0
let npulse = 0
meas tran r when v(clkout)=$&vmid rise=1 td=60n
let tnow = r
while tnow < 990e-9
  meas tran f when v(clkout)=$&vmid fall=1 td=$&tnow
  if f le tnow
    break
  end
  let hi = f - tnow
  if hi lt minhi
    let minhi = hi
    let thi = tnow
  end
  meas tran r when v(clkout)=$&vmid rise=1 td=$&f
  if r le f
    break
  end
  let lo = r - f
  if lo lt minlo
    let minlo = lo
    let tlo = f
  end
  let tnow = r
  let npulse = npulse + 1
end
let pct_hi = 100*minhi/1.111e-9
let pct_lo = 100*minlo/1.111e-9
echo "pulses=$&npulse shortest_high=$&pct_hi % at $&thi shortest_low=$&pct_lo % at $&tlo (of the 900 MHz period)"

* which input reaches CLK_OUT after each event
foreach t 90n 180n 290n 380n 490n 580n 690n 780n 900n
  meas tran e1 when v(clkout)=$&vmid rise=1 td=$t
  meas tran e2 when v(clkout)=$&vmid rise=2 td=$t
  let pout = e2 - e1
  echo "t=$t period_out=$&pout"
end
.endc
.end
