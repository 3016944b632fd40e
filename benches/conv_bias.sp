* bias testbench: start-up from a 1 us supply ramp, unit mirror currents, shutdown and restart
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/cells/bias.spice
.temp 27
.param vsup=1.8

* supply ramp, then ENB high from 6 to 8 us
vdd vdd 0 pwl(0 0 1u {vsup})
vcell vdd vddc 0
venb enb 0 pwl(0 0 6u 0 6.1u {vsup} 8u {vsup} 8.1u 0)
xdut enb ibn ibp vddc 0 bias

* unit mirrors read the lines: drains held at mid-supply
vdp dp 0 0.9
vdn vdd dn 0.9
xup dp ibp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xun dn ibn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1

* gate load: 29 more units on IBP and 9 on IBN, as in the other cells
xlp 0 ibp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=29 m=29
xln vdd ibn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=9 m=9

.options method=trap
.control
set num_threads=1
save all @m.xdut.xms.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmsp.msky130_fd_pr__pfet_01v8[id]
tran 2n 10u 0 2n
meas tran ip find i(vdp) at=5.5u
meas tran in find i(vdn) at=5.5u
meas tran icell find i(vcell) at=5.5u
meas tran vst find v(xdut.st) at=5.5u
meas tran vibp find v(ibp) at=5.5u
meas tran vibn find v(ibn) at=5.5u
meas tran tstart when i(vdp)=5u rise=1
meas tran ioff find i(vcell) at=7.5u
meas tran vibpoff find v(ibp) at=7.5u
meas tran vibnoff find v(ibn) at=7.5u
meas tran ims find @m.xdut.xms.msky130_fd_pr__nfet_01v8[id] at=5.5u
meas tran imsmax max @m.xdut.xms.msky130_fd_pr__nfet_01v8[id] from=0 to=5.5u
meas tran imsp find @m.xdut.xmsp.msky130_fd_pr__pfet_01v8[id] at=5.5u
meas tran ip2 find i(vdp) at=9.9u
let ipu = 1e6*ip
let inu = -1e6*in
meas tran vs find v(vdd) at=5.5u
let pw = 1e6*icell*vs
let ioffn = 1e9*ioff
let ip2u = 1e6*ip2
let ts = 1e9*tstart
echo "RESULT on: unit_p_uA=$&ipu unit_n_uA=$&inu cell_power_uW=$&pw st_V=$&vst ibp_V=$&vibp ibn_V=$&vibn start_ns=$&ts"
let imsn = 1e12*ims
let imsmaxu = 1e6*imsmax
let imspn = -1e9*imsp
echo "RESULT start-up device: peak_uA=$&imsmaxu after_pA=$&imsn sense_pullup_nA=$&imspn"
echo "RESULT off: cell_nA=$&ioffn ibp_V=$&vibpoff ibn_V=$&vibnoff  restart: unit_p_uA=$&ip2u"
.endc
.end
