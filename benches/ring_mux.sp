* ring and mux with real SEL and REF edges: hold, release on REF, return to x3
* After `make netlist`: ngspice -b benches/ring_mux.sp (writes ring_mux.txt in the working directory)

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../build/cells/vco_stage.spice
.include ../build/cells/rmux.spice
.include ../build/cells/d2s.spice
.include ../spice/ring.spice

.param vdd=1.8 bit3=0 bit2=1 bit1=1 bit0=1
.param tsel=10n thold=1.2n tsel_off=0.41n

vsup VDD 0 {vdd}
vctrl VCTRL 0 0.9
vb0 B0 0 {vdd*bit0}
vb1 B1 0 {vdd*bit1}
vb2 B2 0 {vdd*bit2}
vb3 B3 0 {vdd*bit3}

* SEL rises just after a falling x3 edge with REF low, REF rises thold later, and SEL falls about
* T/4 after REF's edge (both mux inputs high by then)
vsel SELS 0 PWL(0 0 {tsel} 0 {tsel+50p} {vdd} {tsel+thold+tsel_off} {vdd} {tsel+thold+tsel_off+50p} 0)
vselb SELBS 0 PWL(0 {vdd} {tsel} {vdd} {tsel+50p} 0 {tsel+thold+tsel_off} 0 {tsel+thold+tsel_off+50p} {vdd})
rsel SELS SEL 1k
rselb SELBS SELB 1k

* complementary CMOS reference edges (the se2d outputs) through their source impedance
vref REFTS 0 PWL(0 0 {tsel+thold} 0 {tsel+thold+80p} {vdd})
vrefb REFBS 0 PWL(0 {vdd} {tsel+thold} {vdd} {tsel+thold+80p} 0)
rref REFTS REFT 500
rrefb REFBS REFB 500

* reference driver: a vco_stage with both of its pairs on the CMOS edges, the loop's VCTRL and band
xrefd REFT REFB REFT REFB REFDP REFDN VCTRL B0 B1 B2 B3 VDD 0 vco_stage

xring REFDP REFDN SEL SELB VCTRL B0 B1 B2 B3 X1P X1N X3P X3N VDD 0 ring

* d2s taps as in the loop: x1, x3 and the reference driver
vload VDDL 0 {vdd}
iib IB 0 10u
xpib IB IB VDDL VDDL sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2s1 X1P X1N IB D1 VDDL 0 d2s
xd2s3 X3P X3N IB D3 VDDL 0 d2s
xd2sr REFDP REFDN IB DR VDDL 0 d2s
cd1 D1 0 5f
cd3 D3 0 5f
cdr DR 0 5f

.ic v(X1P)={vdd} v(X1N)=0
.options method=trap

.control
set num_threads=1

* free run: stage and mux delays, and the x3 edge to time SEL on
alterparam tsel=40n
reset
tran 10p 12n 0 10p
let x1d = v(X1P) - v(X1N)
let x2d = v(xring.X2P) - v(xring.X2N)
let x3d = v(X3P) - v(X3N)
let md = v(xring.MP) - v(xring.MN)
meas tran tper trig x1d val=0 rise=6 targ x1d val=0 rise=7
meas tran d_mux_r trig x3d val=0 rise=6 targ md val=0 rise=6
meas tran d_mux_f trig x3d val=0 fall=6 targ md val=0 fall=6
meas tran d_st2_r trig x1d val=0 rise=6 targ x2d val=0 rise=6
meas tran d_st2_f trig x1d val=0 fall=6 targ x2d val=0 fall=6
meas tran d_st3_r trig x2d val=0 rise=6 targ x3d val=0 rise=6
meas tran d_st3_f trig x2d val=0 fall=6 targ x3d val=0 fall=6
let d_mux = (d_mux_r + d_mux_f) / 2
let d_stage = (d_st2_r + d_st2_f + d_st3_r + d_st3_f) / 4
meas tran tx3 when x3d=0 fall=1 from=8n
let t_on = tx3 + 20e-12
let t_off = tper / 4 + 100e-12
set period = "$&tper"
set mux_delay = "$&d_mux"
set stage_delay = "$&d_stage"
set t_on = "$&t_on"
alterparam tsel = $&t_on
alterparam tsel_off = $&t_off
reset

* SEL and REF
tran 10p 22n 0 10p
let md = v(xring.MP) - v(xring.MN)
let x1d = v(X1P) - v(X1N)
let refd = v(REFDP) - v(REFDN)
let tper = $period
let t_hold = $t_on + 200e-12
let t_ref = $t_on + 1.2e-9
let t_from = $t_on - 2.5e-9
meas tran m_hold_max max md from=$&t_hold to=$&t_ref
meas tran d_release trig v(REFT) val=0.9 rise=1 targ md val=0 rise=1 td=$&t_ref
meas tran d_refdrv trig v(REFT) val=0.9 rise=1 targ refd val=0 rise=1
let d_mux_b = d_release - d_refdrv

* shortest high or low time of m and x1, from two periods before SEL to six after REF
let w_min_m = 1
let w_min_x1 = 1
let k = 1
while k < 18
  let k1 = k + 1
  meas tran ta when md=0 cross=$&k from=$&t_from
  meas tran tb when md=0 cross=$&k1 from=$&t_from
  let w = tb - ta
  if w < w_min_m
    let w_min_m = w
  end
  meas tran tc when x1d=0 cross=$&k from=$&t_from
  meas tran td when x1d=0 cross=$&k1 from=$&t_from
  let w = td - tc
  if w < w_min_x1
    let w_min_x1 = w
  end
  let k = k + 1
end
let min_pulse_pct_m = 100 * w_min_m / tper
let min_pulse_pct_x1 = 100 * w_min_x1 / tper
echo "period $period mux_delay $mux_delay stage_delay $stage_delay"
print m_hold_max d_release d_refdrv d_mux_b min_pulse_pct_m min_pulse_pct_x1
set wr_singlescale
set wr_vecnames
wrdata ring_mux.txt v(SEL) v(REFT) v(REFDP) v(REFDN) v(xring.MP) v(xring.MN) v(X1P) v(X1N) v(X3P) v(X3N)
.endc
.end
