* outpath_outbuf: outbuf edges, duty shift and power into 200 fF, driven by the clkmux
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/cells/clkmux.spice
.include ../build/cells/outbuf.spice
.param vsup=1.8 per=1.25n
.temp 27

* separate supplies so each cell's power reads on its own source
Vdd vdd 0 {vsup}
Vddm vddm 0 {vsup}
Vddb vddb 0 {vsup}
Vss vss 0 0

Vclka srca 0 pulse(0 {vsup} 0.2n 75p 75p {per/2-75p} {per})
Xsrca srca vss vss vdd vdd a sky130_fd_sc_hd__inv_1
Vclkb srcb 0 pulse(0 {vsup} 3n 75p 75p {10n-75p} 20n)
Xsrcb srcb vss vss vdd vdd b sky130_fd_sc_hd__inv_1

Xmux a b vss vss mout vddm vss clkmux
Xbuf mout clkout vddb vss outbuf
Cload clkout 0 200f

.options method=trap
.tran 10p 60n

.control
set num_threads=1
run
let vsup = v(vdd)[0]
let vlo = 0.1*vsup
let vhi = 0.9*vsup
let vmid = 0.5*vsup
meas tran t10 when v(clkout)=$&vlo rise=2 td=40n
meas tran t90 when v(clkout)=$&vhi rise=1 td=$&t10
meas tran u90 when v(clkout)=$&vhi fall=1 td=$&t90
meas tran u10 when v(clkout)=$&vlo fall=1 td=$&u90
let trise = t90 - t10
let tfall = u10 - u90
meas tran ra when v(mout)=$&vmid rise=2 td=40n
meas tran fa when v(mout)=$&vmid fall=1 td=$&ra
meas tran ra2 when v(mout)=$&vmid rise=10 td=$&ra
meas tran rb when v(clkout)=$&vmid rise=1 td=$&ra
meas tran fb when v(clkout)=$&vmid fall=1 td=$&rb
let pp = (ra2 - ra)/10
let din = 100*(fa - ra)/pp
let dout = 100*(fb - rb)/pp
let shift = dout - din
let tdel = rb - ra
meas tran ib avg i(vddb) from=40n to=60n
meas tran im avg i(vddm) from=40n to=60n
let pbuf = -ib*vsup*1e3
let pmux = -im*vsup*1e3
echo "trise=$&trise tfall=$&tfall duty_mux_out=$&din duty_clkout=$&dout shift=$&shift delay=$&tdel p_outbuf_mW=$&pbuf p_clkmux_mW=$&pmux"
.endc
.end
