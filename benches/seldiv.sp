* seldiv block testbench: held-ring stand-in with x1 and x3 taps, d2s delays, aligned start, time-outs, lost and stuck reference
* Run with ngspice -b benches/seldiv.sp after make netlist. Other cases change the .param line and the .lib corner:
* nsel=0 and 6 for N = 12 and 18; nsel=6 tr=12.1n vsup=1.89 dd=225p at ff -40 C for the ring at 1.5 GHz;
* vsup=1.71 dd=390p at ss 125 C.

.param vsup=1.8 nsel=4 tr=20n eoff=100p held=1 dd=300p
.param nn={12+nsel} tp={(tr-eoff)/nn} tx13={0.24*tp} tmx1={tp/2-28p-0.24*tp}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/cells/seldiv.spice
.options method=trap
.tran 20p {45*tr} 0 20p
.csparam tr={tr}
.csparam tp={tp}
.csparam vh={vsup/2}
.csparam vsup={vsup}

* ideal delay, unity gain, no load on its input
.subckt delay in out td=100p
bi i 0 v = v(in)
rin i a 50
tl a 0 b 0 z0=50 td={td}
rb b 0 50
bo out 0 v = 2 * v(b)
.ends

vdd vdd 0 {vsup}
vdut vddut 0 {vsup}

* reference, with stops: low over two windows, high over three
vrp rp 0 pulse(0 {vsup} {tr} 50p 50p {tr/2-50p} {tr})
vgate gate 0 pwl(0 1 {8.7*tr} 1 {8.7*tr+1p} 0 {10.7*tr} 0 {10.7*tr+1p} 1
+ {20.7*tr} 1 {20.7*tr+1p} 0 {21.7*tr} 0 {21.7*tr+1p} 1
+ {26.7*tr} 1 {26.7*tr+1p} 0 {30.7*tr} 0 {30.7*tr+1p} 1)
vhi hi 0 pwl(0 0 {38.2*tr} 0 {38.2*tr+1p} {vsup} {41.7*tr} {vsup} {41.7*tr+1p} 0)
bref refi 0 v = max(v(rp) * v(gate), v(hi))
brefn refn 0 v = {vsup} - v(refi)

* ring stand-in. The mux passes x3, or the reference while SEL is high; m to x1 inverts, x1 to x3
* keeps the sense, and the two RC outputs (14 ps each) are taken off the line delays.
bmux mi 0 v = v(x3) + (v(refi) - v(x3)) * {held} * 0.5 * (1 + tanh(30 * (v(sel) - v(selb)) / {vsup}))
xdm1 mi mx1 delay td={tmx1}
bx1 x1i 0 v = {vsup/2} - {vsup/2} * tanh(30 * (v(mx1) - {vsup/2} + v(kick)))
rx1 x1i x1 1k
cx1 x1 0 20f
xd13 x1 mx3 delay td={tx13}
bx3 x3i 0 v = {vsup/2} + {vsup/2} * tanh(30 * (v(mx3) - {vsup/2}))
rx3 x3i x3 1k
cx3 x3 0 20f
vkick kick 0 pwl(0 0 10p 0.5 200p 0.5 210p 0)

* d2s copies: a delay and a kit inverter each, as the real ones end
bx3n x3n 0 v = {vsup} - v(x3)
bx1n x1n 0 v = {vsup} - v(x1)
xdl3 x3n x3d delay td={dd-30p}
xdl1 x1n x1d delay td={dd-30p}
xdlr refn refd delay td={dd-30p}
xdck x3d 0 0 vdd vdd ck3 sky130_fd_sc_hd__inv_2
xdc1 x1d 0 0 vdd vdd ck1 sky130_fd_sc_hd__inv_2
xdrc refd 0 0 vdd vdd refc sky130_fd_sc_hd__inv_2
xdrs refn 0 0 vdd vdd refs sky130_fd_sc_hd__inv_2
* the output path's duty corrector on CK1
cck1 ck1 0 10f

* controls through kit buffers
vrst rstbi 0 pwl(0 0 {0.25*tr} 0 {0.25*tr+100p} {vsup})
vinj inji 0 pwl(0 0 {2.3*tr} 0 {2.3*tr+100p} {vsup} {26.3*tr} {vsup} {26.3*tr+100p} 0
+ {27.3*tr} 0 {27.3*tr+100p} {vsup})
vacq acqi 0 pwl(0 {vsup} {14.3*tr} {vsup} {14.3*tr+100p} 0)
vlos losi 0 pwl(0 0 {35*tr-200p} 0 {35*tr-100p} {vsup} {36.3*tr} {vsup} {36.3*tr+100p} 0)
vn0 n0i 0 {vsup*(nsel-2*floor(nsel/2))}
vn1 n1i 0 {vsup*(floor(nsel/2)-2*floor(nsel/4))}
vn2 n2i 0 {vsup*floor(nsel/4)}
xbrst rstbi 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_1
xbinj inji 0 0 vdd vdd inj_en sky130_fd_sc_hd__buf_1
xbacq acqi 0 0 vdd vdd acq sky130_fd_sc_hd__buf_1
xblos losi 0 0 vdd vdd los sky130_fd_sc_hd__buf_1
xbn0 n0i 0 0 vdd vdd nsel0 sky130_fd_sc_hd__buf_1
xbn1 n1i 0 0 vdd vdd nsel1 sky130_fd_sc_hd__buf_1
xbn2 n2i 0 0 vdd vdd nsel2 sky130_fd_sc_hd__buf_1

* block under test, loaded by its neighbours' input capacitance
xdut ck3 ck1 refc refs nsel0 nsel1 nsel2 inj_en acq los rstb sel selb refw fbw div miss vddut 0 seldiv
csel sel 0 10f
cselb selb 0 10f
crefw refw 0 5f
cfbw fbw 0 5f
cdiv div 0 5f
cmiss miss 0 5f

.control
set num_threads=1
run
let x_td = 0.5*tr
meas tran tck1 when v(ck3)=$&vh rise=1 td=$&x_td
let x_td = 0.5*tr
meas tran tck17 when v(ck3)=$&vh rise=17 td=$&x_td
let x_td = 0.5*tr
meas tran tdiv1 when v(div)=$&vh rise=1 td=$&x_td
let x_td = 0.5*tr
meas tran tdiv2 when v(div)=$&vh rise=2 td=$&x_td

* aligned start
meas tran tinj when v(inj_en)=$&vh rise=1
let x_td = 2.3*tr
meas tran tsa when v(sel)=$&vh rise=1 td=$&x_td
let x_td = tsa
meas tran tra when v(refc)=$&vh rise=1 td=$&x_td
let x_td = tsa
meas tran tsaf when v(sel)=$&vh fall=1 td=$&x_td
let x_from = 2.3*tr
let x_to = 3.2*tr
meas tran wa_refw max v(refw) from=$&x_from to=$&x_to
let x_from = 2.3*tr
let x_to = 3.2*tr
meas tran wa_fbw max v(fbw) from=$&x_from to=$&x_to

* normal windows in ACQ: SEL edge against x3 at the mux, CK1, d, gated paths
let x_td = 5.6*tr
meas tran ts6 when v(sel)=$&vh rise=1 td=$&x_td
let x_td = 6.6*tr
meas tran ts7 when v(sel)=$&vh rise=1 td=$&x_td
let x_td = ts6-0.5*tp
meas tran tx3f6 when v(x3)=$&vh fall=1 td=$&x_td
let x_td = tx3f6
meas tran tx3r6 when v(x3)=$&vh rise=1 td=$&x_td
let x_td = ts6-0.5*tp
meas tran tcf6 when v(ck1)=$&vh fall=1 td=$&x_td
let x_td = ts6
meas tran tc6 when v(ck3)=$&vh rise=1 td=$&x_td
let x_td = ts6
meas tran tr6 when v(refc)=$&vh rise=1 td=$&x_td
let x_td = ts6
meas tran tsf6 when v(sel)=$&vh fall=1 td=$&x_td
let x_td = ts6
meas tran tfbw6 when v(fbw)=$&vh rise=1 td=$&x_td
let x_td = ts6
meas tran trefw6 when v(refw)=$&vh rise=1 td=$&x_td
let x_td = ts6
meas tran tfbwf6 when v(fbw)=$&vh fall=1 td=$&x_td
let x_td = ts6
meas tran trefwf6 when v(refw)=$&vh fall=1 td=$&x_td

* ACQ time-out with REF stopped low, MISS, and its return
let x_td = 8.6*tr
meas tran ts9 when v(sel)=$&vh rise=1 td=$&x_td
let x_td = ts9
meas tran tc9 when v(ck3)=$&vh rise=1 td=$&x_td
let x_td = ts9
meas tran tsf9 when v(sel)=$&vh fall=1 td=$&x_td
let x_td = 8.6*tr
meas tran tmiss9 when v(miss)=$&vh rise=1 td=$&x_td
let x_td = tsf9
meas tran ts_after when v(sel)=$&vh rise=1 td=$&x_td
let x_td = tmiss9
meas tran tmissf when v(miss)=$&vh fall=1 td=$&x_td
let x_from = ts_after
let x_to = ts_after+0.5*tr
meas tran wm_refw max v(refw) from=$&x_from to=$&x_to

* LOCK: a window that REF ends, and one that times out
let x_td = 17.6*tr
meas tran tsl when v(sel)=$&vh rise=1 td=$&x_td
let x_td = tsl
meas tran tcl when v(ck3)=$&vh rise=1 td=$&x_td
let x_td = tsl
meas tran trl when v(refc)=$&vh rise=1 td=$&x_td
let x_td = tsl
meas tran tsfl when v(sel)=$&vh fall=1 td=$&x_td
let x_td = 20.6*tr
meas tran ts21 when v(sel)=$&vh rise=1 td=$&x_td
let x_td = ts21
meas tran tc21 when v(ck3)=$&vh rise=1 td=$&x_td
let x_td = ts21
meas tran tsf21 when v(sel)=$&vh fall=1 td=$&x_td
let x_td = 20.6*tr
meas tran tmiss21 when v(miss)=$&vh rise=1 td=$&x_td
let x_td = tmiss21
meas tran tmissf21 when v(miss)=$&vh fall=1 td=$&x_td

* aligned window that times out
let x_td = 27*tr
meas tran tinj2 when v(inj_en)=$&vh rise=1 td=$&x_td
let x_td = 27*tr
meas tran ts27 when v(sel)=$&vh rise=1 td=$&x_td
let x_td = ts27
meas tran tc27 when v(ck3)=$&vh rise=1 td=$&x_td
let x_td = ts27
meas tran tsf27 when v(sel)=$&vh fall=1 td=$&x_td
let x_td = 27*tr
meas tran tmiss27 when v(miss)=$&vh rise=1 td=$&x_td
let x_td = tmiss27
meas tran tmissf27 when v(miss)=$&vh fall=1 td=$&x_td

* LOS inside a window
meas tran tlos when v(los)=$&vh rise=1
let x_td = tlos-1n
meas tran tslos when v(sel)=$&vh fall=1 td=$&x_td

* REF stuck high
let x_td = 38*tr
meas tran tmiss39 when v(miss)=$&vh rise=1 td=$&x_td
let x_td = tmiss39
meas tran tmissf39 when v(miss)=$&vh fall=1 td=$&x_td
let x_from = 38.6*tr
let x_to = 41.6*tr
meas tran nsel_stuck max v(sel) from=$&x_from to=$&x_to

* power over locked windows
let x_from = 15*tr
let x_to = 20*tr
meas tran idd avg i(vdut) from=$&x_from to=$&x_to

echo "RESULT free-run DIV period / ring period (N):"
print (tdiv2-tdiv1)/((tck17-tck1)/16)
echo "RESULT aligned: INJ_EN to SEL (ns), REFC to SEL fall (ps), REFW and FBW peaks (V):"
print (tsa-tinj)/1n (tsaf-tra)/1p wa_refw wa_fbw
echo "RESULT normal: CK1 fall to SEL rise, SEL rise after x3 fall, SEL rise before x3 rise, at the mux (ps):"
print (ts6-tcf6)/1p (ts6-tx3f6)/1p (tx3r6-ts6)/1p
echo "RESULT normal: SEL rise interval / ring period, d from REFC and from CK3, REFC-CK3 (ps):"
print (ts7-ts6)/tp (tsf6-tr6)/1p (tsf6-tc6)/1p (tr6-tc6)/1p
echo "RESULT gated paths: CK3 to FBW, REFC to REFW, difference (ps), and fall times:"
print (tfbw6-tc6)/1p (trefw6-tr6)/1p ((tfbw6-tc6)-(trefw6-tr6))/1p (tfbwf6-tsf6)/1p (trefwf6-tsf6)/1p
echo "RESULT t_acq: CK3 rise to SEL fall (ns), MISS set after SEL fall (ps), next SEL (aligned) at, MISS clear at (in tr), REFW peak:"
print (tsf9-tc9)/1n (tmiss9-tsf9)/1p ts_after/tr tmissf/tr wm_refw
echo "RESULT t_lock: locked window REFC-CK3 and SEL fall-CK3 (ps); timed-out CK3 to SEL fall (ps); MISS set/clear (tr):"
print (trl-tcl)/1p (tsfl-tcl)/1p (tsf21-tc21)/1p tmiss21/tr tmissf21/tr
echo "RESULT aligned time-out: INJ_EN to SEL (ns), CK3 rise to SEL fall (ns), SEL width (ns), MISS set/clear (tr):"
print (ts27-tinj2)/1n (tsf27-tc27)/1n (tsf27-ts27)/1n tmiss27/tr tmissf27/tr
echo "RESULT LOS to SEL fall (ps); REF stuck high: MISS set/clear (tr), SEL max:"
print (tslos-tlos)/1p tmiss39/tr tmissf39/tr nsel_stuck
echo "RESULT power (uW):"
print -idd*vsup/1u
set wr_singlescale
set wr_vecnames
wrdata seldiv_waves.txt v(x1) v(x3) v(refi) v(ck1) v(ck3) v(refc) v(refs) v(sel) v(selb) v(refw) v(fbw) v(div) v(miss) v(inj_en) v(acq) v(los) v(xdut.rx)
.endc
.end
