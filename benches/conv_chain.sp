* bias, se2d and d2s together: the real bias line instead of the ideal 10 uA
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/cells/se2d.spice
.include ../build/cells/d2s.spice
.include ../build/cells/bias.spice
.temp 27
.param vsup=1.8

* supplies and bias
vdd vdd 0 {vsup}
vse vdd vdds 0
xbias 0 ibn ib vdd 0 bias
* the other 27 unit gates on the line
xlp 0 ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=27 m=27

* reference through a kit inverter
vref refsrc 0 pulse(0 {vsup} 2n 100p 100p 9.9n 20n)
xdrv refsrc 0 0 vdd vdd in sky130_fd_sc_hd__inv_2

* cell under test
xdut in ib outp outn refs vdds 0 se2d

* loads: mux input pair on each side, d2s_ref, select generator on REFS
cmuxp outp 0 5f
cmuxn outn 0 5f
xd2s outp outn ib dout vdd 0 d2s
cdout dout 0 20f
crefs refs 0 10f

.options method=trap
.control
set num_threads=1
tran 5p 62n 0 5p
foreach k 2 3
  meas tran tinr when v(in)=0.9 rise=$k
  meas tran tinf when v(in)=0.9 fall=$k
  meas tran tpr when v(outp)=0.9 rise=1 td=$&tinr
  meas tran tnf when v(outn)=0.9 fall=1 td=$&tinr
  meas tran tpf when v(outp)=0.9 fall=1 td=$&tinf
  meas tran tnr when v(outn)=0.9 rise=1 td=$&tinf
  meas tran trr when v(refs)=0.9 rise=1 td=$&tinr
  meas tran tdr when v(dout)=0.9 rise=1 td=$&tinr
  meas tran tdf when v(dout)=0.9 fall=1 td=$&tinf
  meas tran t20 when v(outp)=0.36 rise=1 td=$&tinr
  meas tran t80 when v(outp)=1.44 rise=1 td=$&tinr
  let dpr = 1e12*(tpr-tinr)
  let dnf = 1e12*(tnf-tinr)
  let skr = 1e12*(tpr-tnf)
  let dpf = 1e12*(tpf-tinf)
  let dnr = 1e12*(tnr-tinf)
  let skf = 1e12*(tpf-tnr)
  let drefs = 1e12*(trr-tinr)
  let dd2sr = 1e12*(tdr-tinr)
  let dd2sf = 1e12*(tdf-tinf)
  let tr = 1e12*(t80-t20)
  echo "RESULT edge=$k in_rise: outp_ps=$&dpr outn_ps=$&dnf skew_ps=$&skr | in_fall: outp_ps=$&dpf outn_ps=$&dnr skew_ps=$&skf"
  echo "RESULT edge=$k refs_ps=$&drefs d2s_rise_ps=$&dd2sr d2s_fall_ps=$&dd2sf outp_rise_20_80_ps=$&tr"
end
meas tran iavg avg i(vse) from=22n to=62n
meas tran vpmin min v(outp) from=22n to=62n
meas tran vpmax max v(outp) from=22n to=62n
let pw = 1e6*iavg*1.8
echo "RESULT se2d power_uW=$&pw outp_min=$&vpmin outp_max=$&vpmax"
.endc
.end
