* d2s testbench: ring-like differential sine in, rail-to-rail clock out
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/cells/d2s.spice
.temp 27
.param vsup=1.8 cm=0.9 amp=0.3 freq=800e6

* supply and bias
vdd vdd 0 {vsup}
ibias ib 0 10u
xpb ib ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1

* differential source through 1 kohm each
vsp sp 0 dc {cm} ac 1 sin({cm} {amp} {freq} 0 0 0)
vsn sn 0 sin({cm} {amp} {freq} 0 0 180)
rsp sp inp 1k
rsn sn inn 1k
ediff diff 0 inp inn 1

* cell under test, 20 fF of gates and wire after it
vmeas vdd vddc 0
xdut inp inn ib out vddc 0 d2s
cload out 0 20f

.options method=trap
.control
set num_threads=1
set wr_singlescale
foreach f 800e6 1.5e9
  foreach c 0.5 0.7 0.9 1.1 1.3
    alterparam amp=0.3
    alterparam cm=$c
    alterparam freq=$f
    reset
    let per = 1/$f
    let tstop = 12*per
    let tstep = per/80
    tran $&tstep $&tstop 0 $&tstep
    meas tran tin1 when v(diff)=0 rise=8
    meas tran tin2 when v(diff)=0 fall=1 td=$&tin1
    meas tran tor when v(out)=0.9 rise=1 td=$&tin1
    meas tran tof when v(out)=0.9 fall=1 td=$&tin2
    meas tran tor2 when v(out)=0.9 rise=1 td=$&tof
    let tdr = 1e12*(tor-tin1)
    let tdf = 1e12*(tof-tin2)
    let duty = 100*(tof-tor)/(tor2-tor)
    meas tran iavg avg i(vmeas) from=$&per to=$&tstop
    let pw = 1e6*iavg*1.8
    echo "RESULT f=$f cm=$c rise_ps=$&tdr fall_ps=$&tdf duty=$&duty pwr_uW=$&pw"
  end
end

* full swing, as from se2d
alterparam cm=0.9
alterparam amp=0.9
alterparam freq=800e6
reset
tran 15.625p 15n 0 15.625p
meas tran tin1 when v(diff)=0 rise=8
meas tran tin2 when v(diff)=0 fall=1 td=$&tin1
meas tran tor when v(out)=0.9 rise=1 td=$&tin1
meas tran tof when v(out)=0.9 fall=1 td=$&tin2
let tdr = 1e12*(tor-tin1)
let tdf = 1e12*(tof-tin2)
echo "RESULT full swing f=800e6 rise_ps=$&tdr fall_ps=$&tdf"

* input capacitance of INP at each common mode
alterparam amp=0
foreach c 0.5 0.9 1.3
  alterparam cm=$c
  reset
  ac lin 1 800e6 800e6
  let cin = 1e15*imag((v(sp)-v(inp))/1000/v(inp))/(2*pi*800e6)
  echo "RESULT cin cm=$c cin_fF=$&cin"
end
.endc
.end
