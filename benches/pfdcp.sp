* thorn-edge pfd and cp block testbench
* Corner: the ss and ff runs swap the three lines below
* (ss: ss, 125 C, 1.71 V; ff: ff, -40 C, 1.89 V).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.8

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/cells/pfd.spice
.include ../build/cells/cp.spice
.options method=trap

* supplies: the transient pump on vdd, the detector on vddp, the DC pump and the bias on vddd
vdd vdd 0 {vsup}
vddp vddp 0 {vsup}
vddd vddd 0 {vsup}
vss vss 0 0

* bias line: diode-connected unit fed with 10 uA
xib ib ib vddd vddd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iib ib 0 10u

* control bits through 1 kohm
.subckt drive out in
r1 in out 1k
.ends

*** DC pump: VCTRL held by vc, controls changed by alter
vup up_s 0 0
vupb upb_s 0 {vsup}
vdn dn_s 0 0
vdnb dnb_s 0 {vsup}
ven en_s 0 {vsup}
vlos los_s 0 0
vt0 t0_s 0 0
vt1 t1_s 0 0
vt2 t2_s 0 0
vt3 t3_s 0 0
vt4 t4_s 0 0
vt5 t5_s 0 0
xd1 dup up_s drive
xd2 dupb upb_s drive
xd3 ddn dn_s drive
xd4 ddnb dnb_s drive
xd5 den en_s drive
xd6 dlos los_s drive
xd7 dt0 t0_s drive
xd8 dt1 t1_s drive
xd9 dt2 t2_s drive
xd10 dt3 t3_s drive
xd11 dt4 t4_s drive
xd12 dt5 t5_s drive
xcpd dup dupb ddn ddnb ib vss vss vss vss dt0 dt1 dt2 dt3 dt4 dt5 den dlos vss vss vss vss vcd vddd vss cp
vc vcd 0 0.9

*** detector driving a second pump, VCTRL on its own MIM
* REFW, FBW and WIN come through kit inverters with 60 ps edges
vrefn refn 0 pwl(0.000n 1.8 1504.900n 1.8 1504.960n 0 1505.200n 0 1505.260n 1.8 1524.990n 1.8 1525.050n 0
+ 1525.290n 0 1525.350n 1.8 1545.000n 1.8 1545.060n 0 1545.300n 0 1545.360n 1.8 1565.010n 1.8
+ 1565.070n 0 1565.310n 0 1565.370n 1.8 1585.100n 1.8 1585.160n 0 1585.400n 0 1585.460n 1.8
+ 1604.980n 1.8 1605.040n 0 1605.280n 0 1605.340n 1.8 1625.020n 1.8 1625.080n 0 1625.320n 0
+ 1625.380n 1.8 1644.960n 1.8 1645.020n 0 1645.260n 0 1645.320n 1.8 1665.040n 1.8 1665.100n 0
+ 1665.340n 0 1665.400n 1.8 1684.500n 1.8 1684.560n 0 1684.800n 0 1684.860n 1.8 1725.000n 1.8
+ 1725.060n 0 1725.300n 0 1725.360n 1.8)
vfbn fbn 0 pwl(0.000n 1.8 1505.100n 1.8 1505.160n 0 1505.400n 0 1505.460n 1.8 1525.010n 1.8 1525.070n 0
+ 1525.310n 0 1525.370n 1.8 1545.000n 1.8 1545.060n 0 1545.300n 0 1545.360n 1.8 1564.990n 1.8
+ 1565.050n 0 1565.290n 0 1565.350n 1.8 1584.900n 1.8 1584.960n 0 1585.200n 0 1585.260n 1.8
+ 1605.020n 1.8 1605.080n 0 1605.320n 0 1605.380n 1.8 1624.980n 1.8 1625.040n 0 1625.280n 0
+ 1625.340n 1.8 1645.040n 1.8 1645.100n 0 1645.340n 0 1645.400n 1.8 1664.960n 1.8 1665.020n 0
+ 1665.260n 0 1665.320n 1.8 1685.500n 1.8 1685.560n 0 1685.800n 0 1685.860n 1.8 1705.000n 1.8
+ 1705.060n 0 1705.300n 0 1705.360n 1.8 1725.000n 1.8 1725.060n 0 1725.300n 0 1725.360n 1.8)
vwinn winn 0 pwl(0.000n 1.8 1503.000n 1.8 1503.060n 0 1508.000n 0 1508.060n 1.8 1523.000n 1.8 1523.060n 0
+ 1528.000n 0 1528.060n 1.8 1543.000n 1.8 1543.060n 0 1548.000n 0 1548.060n 1.8 1563.000n 1.8
+ 1563.060n 0 1568.000n 0 1568.060n 1.8 1583.000n 1.8 1583.060n 0 1588.000n 0 1588.060n 1.8
+ 1603.000n 1.8 1603.060n 0 1608.000n 0 1608.060n 1.8 1623.000n 1.8 1623.060n 0 1628.000n 0
+ 1628.060n 1.8 1643.000n 1.8 1643.060n 0 1648.000n 0 1648.060n 1.8 1663.000n 1.8 1663.060n 0
+ 1668.000n 0 1668.060n 1.8 1683.000n 1.8 1683.060n 0 1688.000n 0 1688.060n 1.8 1703.000n 1.8
+ 1703.060n 0 1708.000n 0 1708.060n 1.8 1723.000n 1.8 1723.060n 0 1728.000n 0 1728.060n 1.8)
xdr1 refn vss vss vddp vddp ref sky130_fd_sc_hd__inv_2
xdr2 fbn vss vss vddp vddp fb sky130_fd_sc_hd__inv_2
xdr3 winn vss vss vddp vddp win sky130_fd_sc_hd__inv_2
xpfd ref fb win up upb dn dnb sign ldet vddp vss pfd
* SIGN and LDET into logic inputs
xls sign vss vss vddp vddp sign_l sky130_fd_sc_hd__inv_1
xll ldet vss vss vddp vddp ldet_l sky130_fd_sc_hd__inv_1
* preset: code 7 (fastest), mid from 0.2 us, off from 1.4 us, code 7 again from 1.9 us
vpen pen_s 0 pwl(0 {vsup} 1.4u {vsup} 1.40006u 0 1.9u 0 1.90006u {vsup})
vpc pc_s 0 pwl(0 {vsup} 0.2u {vsup} 0.20006u 0 1.9u 0 1.90006u {vsup})
xd13 pen pen_s drive
xd14 pc pc_s drive
xcpt up upb dn dnb ib vss vss vss vss vss vss vss vss vss vss vdd vss pen pc pc pc vct vdd vss cp

.control
set num_threads=1
op
let vs = v(vddd)
set vsv = $&vs

* pump currents over compliance
dc vc 0.35 1.45 0.05
let i_idle = dc1.i(vc)
alter vup dc=$vsv
alter vupb dc=0
dc vc 0.35 1.45 0.05
let i_up = -dc2.i(vc)
alter vup dc=0
alter vupb dc=$vsv
alter vdn dc=$vsv
alter vdnb dc=0
dc vc 0.35 1.45 0.05
let i_dn = dc3.i(vc)
let i_up = dc2.i_up
let i_idle = dc1.i_idle
let mismatch_pct = 100*(i_dn - i_up)/(0.5*(i_dn + i_up))
echo "=== pump currents (uA) and DN-UP mismatch (%) versus VCTRL"
print v(v-sweep) i_up*1e6 i_dn*1e6 mismatch_pct i_idle
meas dc mismatch_max_pct max mismatch_pct
meas dc mismatch_min_pct min mismatch_pct
meas dc i_up_min min i_up
meas dc i_dn_min min i_dn

* pump off: UP on, then DN on, with CP_EN low and with LOS high
echo "=== pump off, current into VCTRL (A)"
alter ven dc=0
dc vc 0.35 1.45 0.55
let off_en_dn = dc4.i(vc)
alter vdn dc=0
alter vdnb dc=$vsv
alter vup dc=$vsv
alter vupb dc=0
dc vc 0.35 1.45 0.55
let off_en_up = dc5.i(vc)
alter ven dc=$vsv
alter vlos dc=$vsv
dc vc 0.35 1.45 0.55
let off_los_up = dc6.i(vc)
alter vup dc=0
alter vupb dc=$vsv
alter vdn dc=$vsv
alter vdnb dc=0
dc vc 0.35 1.45 0.55
let off_los_dn = dc7.i(vc)
print v(v-sweep) dc5.off_en_up dc4.off_en_dn dc6.off_los_up off_los_dn
alter vlos dc=0
alter vdn dc=0
alter vdnb dc=$vsv

* trim DAC with the pump idle, codes as TRIM5..TRIM0
echo "=== trim DAC current into VCTRL at 0.9 V (nA)"
alter ven dc=$vsv
alter vt5 dc=$vsv
alter vt4 dc=0
alter vt3 dc=0
alter vt2 dc=0
alter vt1 dc=0
alter vt0 dc=0
op
let dac_on_m32 = i(vc)*1e9
print dac_on_m32
alter vt5 dc=$vsv
alter vt4 dc=$vsv
alter vt3 dc=$vsv
alter vt2 dc=$vsv
alter vt1 dc=$vsv
alter vt0 dc=$vsv
op
let dac_on_m1 = i(vc)*1e9
print dac_on_m1
alter vt5 dc=0
alter vt4 dc=0
alter vt3 dc=0
alter vt2 dc=0
alter vt1 dc=0
alter vt0 dc=0
op
let dac_on_p0 = i(vc)*1e9
print dac_on_p0
alter vt5 dc=0
alter vt4 dc=0
alter vt3 dc=0
alter vt2 dc=0
alter vt1 dc=0
alter vt0 dc=$vsv
op
let dac_on_p1 = i(vc)*1e9
print dac_on_p1
alter vt5 dc=0
alter vt4 dc=$vsv
alter vt3 dc=$vsv
alter vt2 dc=$vsv
alter vt1 dc=$vsv
alter vt0 dc=$vsv
op
let dac_on_p31 = i(vc)*1e9
print dac_on_p31
alter ven dc=0
alter vt5 dc=$vsv
alter vt4 dc=0
alter vt3 dc=0
alter vt2 dc=0
alter vt1 dc=0
alter vt0 dc=0
op
let dac_off_m32 = i(vc)*1e9
print dac_off_m32
alter vt5 dc=$vsv
alter vt4 dc=$vsv
alter vt3 dc=$vsv
alter vt2 dc=$vsv
alter vt1 dc=$vsv
alter vt0 dc=$vsv
op
let dac_off_m1 = i(vc)*1e9
print dac_off_m1
alter vt5 dc=0
alter vt4 dc=0
alter vt3 dc=0
alter vt2 dc=0
alter vt1 dc=0
alter vt0 dc=0
op
let dac_off_p0 = i(vc)*1e9
print dac_off_p0
alter vt5 dc=0
alter vt4 dc=0
alter vt3 dc=0
alter vt2 dc=0
alter vt1 dc=0
alter vt0 dc=$vsv
op
let dac_off_p1 = i(vc)*1e9
print dac_off_p1
alter vt5 dc=0
alter vt4 dc=$vsv
alter vt3 dc=$vsv
alter vt2 dc=$vsv
alter vt1 dc=$vsv
alter vt0 dc=$vsv
op
let dac_off_p31 = i(vc)*1e9
print dac_off_p31
alter ven dc=$vsv
alter vt0 dc=0
alter vt1 dc=0
alter vt2 dc=0
alter vt3 dc=0
alter vt4 dc=0
alter vt5 dc=0
op
echo "=== static supply current of the DC pump at 0.9 V, idle (A)"
print i(vddd)

* preset settling, detector windows, pump steps
tran 20p 3u
echo "=== preset"
meas tran v_fast find v(vct) at=0.199u
meas tran v_mid find v(vct) at=1.399u
meas tran t_mid when v(vct)=0.99*v_mid rise=1 td=0.2u
let settle_mid_ns = (t_mid - 0.2u)*1e9
print settle_mid_ns
meas tran v_fast2 find v(vct) at=2.999u
meas tran t_fast when v(vct)=1.01*v_fast2 fall=1 td=1.9u
let settle_fast_ns = (t_fast - 1.9u)*1e9
print settle_fast_ns
echo "=== detector windows (widths in s, steps in mV)"
echo "--- window 0: REF leads by 200 ps"
meas tran up_width0 trig v(up) val=0.9 rise=1 td=1503n targ v(up) val=0.9 fall=1 td=1503n
meas tran dn_width0 trig v(dn) val=0.9 rise=1 td=1503n targ v(dn) val=0.9 fall=1 td=1503n
meas tran skew_up_upb0 trig v(up) val=0.9 rise=1 td=1503n targ v(upb) val=0.9 fall=1 td=1503n
meas tran sign0 find v(sign) at=1518n
meas tran ldet0 find v(ldet) at=1518n
meas tran vbefore0 find v(vct) at=1502n
meas tran vafter0 find v(vct) at=1519n
let vstep0 = (vafter0 - vbefore0)*1e3
print vstep0
echo "--- window 1: REF leads by 20 ps"
meas tran up_width1 trig v(up) val=0.9 rise=1 td=1523n targ v(up) val=0.9 fall=1 td=1523n
meas tran dn_width1 trig v(dn) val=0.9 rise=1 td=1523n targ v(dn) val=0.9 fall=1 td=1523n
meas tran skew_up_upb1 trig v(up) val=0.9 rise=1 td=1523n targ v(upb) val=0.9 fall=1 td=1523n
meas tran sign1 find v(sign) at=1538n
meas tran ldet1 find v(ldet) at=1538n
meas tran vbefore1 find v(vct) at=1522n
meas tran vafter1 find v(vct) at=1539n
let vstep1 = (vafter1 - vbefore1)*1e3
print vstep1
echo "--- window 2: REF leads by 0 ps"
meas tran up_width2 trig v(up) val=0.9 rise=1 td=1543n targ v(up) val=0.9 fall=1 td=1543n
meas tran dn_width2 trig v(dn) val=0.9 rise=1 td=1543n targ v(dn) val=0.9 fall=1 td=1543n
meas tran skew_up_upb2 trig v(up) val=0.9 rise=1 td=1543n targ v(upb) val=0.9 fall=1 td=1543n
meas tran sign2 find v(sign) at=1558n
meas tran ldet2 find v(ldet) at=1558n
meas tran vbefore2 find v(vct) at=1542n
meas tran vafter2 find v(vct) at=1559n
let vstep2 = (vafter2 - vbefore2)*1e3
print vstep2
echo "--- window 3: REF leads by -20 ps"
meas tran up_width3 trig v(up) val=0.9 rise=1 td=1563n targ v(up) val=0.9 fall=1 td=1563n
meas tran dn_width3 trig v(dn) val=0.9 rise=1 td=1563n targ v(dn) val=0.9 fall=1 td=1563n
meas tran skew_up_upb3 trig v(up) val=0.9 rise=1 td=1563n targ v(upb) val=0.9 fall=1 td=1563n
meas tran sign3 find v(sign) at=1578n
meas tran ldet3 find v(ldet) at=1578n
meas tran vbefore3 find v(vct) at=1562n
meas tran vafter3 find v(vct) at=1579n
let vstep3 = (vafter3 - vbefore3)*1e3
print vstep3
echo "--- window 4: REF leads by -200 ps"
meas tran up_width4 trig v(up) val=0.9 rise=1 td=1583n targ v(up) val=0.9 fall=1 td=1583n
meas tran dn_width4 trig v(dn) val=0.9 rise=1 td=1583n targ v(dn) val=0.9 fall=1 td=1583n
meas tran skew_up_upb4 trig v(up) val=0.9 rise=1 td=1583n targ v(upb) val=0.9 fall=1 td=1583n
meas tran sign4 find v(sign) at=1598n
meas tran ldet4 find v(ldet) at=1598n
meas tran vbefore4 find v(vct) at=1582n
meas tran vafter4 find v(vct) at=1599n
let vstep4 = (vafter4 - vbefore4)*1e3
print vstep4
echo "--- window 5: REF leads by 40 ps"
meas tran up_width5 trig v(up) val=0.9 rise=1 td=1603n targ v(up) val=0.9 fall=1 td=1603n
meas tran dn_width5 trig v(dn) val=0.9 rise=1 td=1603n targ v(dn) val=0.9 fall=1 td=1603n
meas tran skew_up_upb5 trig v(up) val=0.9 rise=1 td=1603n targ v(upb) val=0.9 fall=1 td=1603n
meas tran sign5 find v(sign) at=1618n
meas tran ldet5 find v(ldet) at=1618n
meas tran vbefore5 find v(vct) at=1602n
meas tran vafter5 find v(vct) at=1619n
let vstep5 = (vafter5 - vbefore5)*1e3
print vstep5
echo "--- window 6: REF leads by -40 ps"
meas tran up_width6 trig v(up) val=0.9 rise=1 td=1623n targ v(up) val=0.9 fall=1 td=1623n
meas tran dn_width6 trig v(dn) val=0.9 rise=1 td=1623n targ v(dn) val=0.9 fall=1 td=1623n
meas tran skew_up_upb6 trig v(up) val=0.9 rise=1 td=1623n targ v(upb) val=0.9 fall=1 td=1623n
meas tran sign6 find v(sign) at=1638n
meas tran ldet6 find v(ldet) at=1638n
meas tran vbefore6 find v(vct) at=1622n
meas tran vafter6 find v(vct) at=1639n
let vstep6 = (vafter6 - vbefore6)*1e3
print vstep6
echo "--- window 7: REF leads by 80 ps"
meas tran up_width7 trig v(up) val=0.9 rise=1 td=1643n targ v(up) val=0.9 fall=1 td=1643n
meas tran dn_width7 trig v(dn) val=0.9 rise=1 td=1643n targ v(dn) val=0.9 fall=1 td=1643n
meas tran skew_up_upb7 trig v(up) val=0.9 rise=1 td=1643n targ v(upb) val=0.9 fall=1 td=1643n
meas tran sign7 find v(sign) at=1658n
meas tran ldet7 find v(ldet) at=1658n
meas tran vbefore7 find v(vct) at=1642n
meas tran vafter7 find v(vct) at=1659n
let vstep7 = (vafter7 - vbefore7)*1e3
print vstep7
echo "--- window 8: REF leads by -80 ps"
meas tran up_width8 trig v(up) val=0.9 rise=1 td=1663n targ v(up) val=0.9 fall=1 td=1663n
meas tran dn_width8 trig v(dn) val=0.9 rise=1 td=1663n targ v(dn) val=0.9 fall=1 td=1663n
meas tran skew_up_upb8 trig v(up) val=0.9 rise=1 td=1663n targ v(upb) val=0.9 fall=1 td=1663n
meas tran sign8 find v(sign) at=1678n
meas tran ldet8 find v(ldet) at=1678n
meas tran vbefore8 find v(vct) at=1662n
meas tran vafter8 find v(vct) at=1679n
let vstep8 = (vafter8 - vbefore8)*1e3
print vstep8
echo "--- window 9: REF leads by 1000 ps"
meas tran up_width9 trig v(up) val=0.9 rise=1 td=1683n targ v(up) val=0.9 fall=1 td=1683n
meas tran dn_width9 trig v(dn) val=0.9 rise=1 td=1683n targ v(dn) val=0.9 fall=1 td=1683n
meas tran skew_up_upb9 trig v(up) val=0.9 rise=1 td=1683n targ v(upb) val=0.9 fall=1 td=1683n
meas tran sign9 find v(sign) at=1698n
meas tran ldet9 find v(ldet) at=1698n
meas tran vbefore9 find v(vct) at=1682n
meas tran vafter9 find v(vct) at=1699n
let vstep9 = (vafter9 - vbefore9)*1e3
print vstep9
echo "--- window 10: FB only, no REF edge"
meas tran dn_width10 trig v(dn) val=0.9 rise=1 td=1703n targ v(dn) val=0.9 fall=1 td=1703n
meas tran sign10 find v(sign) at=1718n
meas tran ldet10 find v(ldet) at=1718n
meas tran vbefore10 find v(vct) at=1702n
meas tran vafter10 find v(vct) at=1719n
let vstep10 = (vafter10 - vbefore10)*1e3
print vstep10
echo "--- window 11: REF leads by 0 ps"
meas tran up_width11 trig v(up) val=0.9 rise=1 td=1723n targ v(up) val=0.9 fall=1 td=1723n
meas tran dn_width11 trig v(dn) val=0.9 rise=1 td=1723n targ v(dn) val=0.9 fall=1 td=1723n
meas tran skew_up_upb11 trig v(up) val=0.9 rise=1 td=1723n targ v(upb) val=0.9 fall=1 td=1723n
meas tran sign11 find v(sign) at=1738n
meas tran ldet11 find v(ldet) at=1738n
meas tran vbefore11 find v(vct) at=1722n
meas tran vafter11 find v(vct) at=1739n
let vstep11 = (vafter11 - vbefore11)*1e3
print vstep11
echo "=== power (W), detector over the windows, pump idle between 1.40 and 1.49 us and over the windows"
meas tran i_pfd avg i(vddp) from=1.5u to=1.74u
meas tran i_cp_idle avg i(vdd) from=1.40u to=1.49u
meas tran i_cp_win avg i(vdd) from=1.5u to=1.74u
let p_pfd = -i_pfd*$vsv
let p_cp_idle = -i_cp_idle*$vsv
let p_cp_windows = -i_cp_win*$vsv
print p_pfd p_cp_idle p_cp_windows
.endc
.end
