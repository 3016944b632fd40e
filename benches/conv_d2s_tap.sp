* d2s_tap testbench: delay against the input's common mode, beside d2s
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/cells/d2s.spice
.include ../build/cells/d2s_tap.spice
.temp 27
.param vsup=1.8 cm=0.7 amp=0.3 freq=800e6

* supply and bias
vdd vdd 0 {vsup}
ibias ib 0 10u
xpb ib ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1

* the same differential sine into both cells
vsp inp 0 dc {cm} ac 1 sin({cm} {amp} {freq} 0 0 0)
vsn inn 0 sin({cm} {amp} {freq} 0 0 180)
ediff diff 0 inp inn 1

* cells under test, 20 fF after each
vtap vdd vddt 0
xtap inp inn ib out vddt 0 d2s_tap
cload out 0 20f
xref inp inn ib outr vdd 0 d2s
cloadr outr 0 20f

.options method=trap
.control
set num_threads=1
* x1 swings about 0.56 to 0.78 V in the running ring
foreach c 0.5 0.6 0.7 0.8 0.9
  alterparam cm=$c
  reset
  tran 5p 12.5n 0 5p
  meas tran tin1 when v(diff)=0 rise=8
  meas tran tin2 when v(diff)=0 fall=8
  meas tran tor when v(out)=0.9 rise=1 td=$&tin1
  meas tran tof when v(out)=0.9 fall=1 td=$&tin2
  meas tran torr when v(outr)=0.9 rise=1 td=$&tin1
  meas tran tofr when v(outr)=0.9 fall=1 td=$&tin2
  meas tran iavg avg i(vtap) from=2.5n to=12.5n
  let tdr = 1e12*(tor-tin1)
  let tdf = 1e12*(tof-tin2)
  let tdrr = 1e12*(torr-tin1)
  let tdfr = 1e12*(tofr-tin2)
  let pw = 1e6*iavg*1.8
  echo "RESULT cm=$c tap_rise_ps=$&tdr tap_fall_ps=$&tdf d2s_rise_ps=$&tdrr d2s_fall_ps=$&tdfr tap_pwr_uW=$&pw"
end
.endc
.end
