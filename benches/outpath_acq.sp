* outpath_acq: dcc held through acquisition, one stretched pulse every 16 periods
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/cells/dcc.spice
.include ../build/cells/clkmux.spice
.include ../build/cells/outbuf.spice
.param vsup=1.8 per=1.25n duty=0.43 tr=60p t0=100p vcinit=0.57
.param stretch=2.2n side=1
.param high={duty*per} low={per-duty*per}
.param hs={side > 0.5 ? stretch : high} ls={side > 0.5 ? low : stretch}
.param tstop=110n
.temp 27

* supplies and bias
Vdd vdd 0 {vsup}
Vss vss 0 0
XMB ib ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ib ib 0 10u

* held ring: the special period stretches its high (side=1) or low (side=0) phase,
* and the kit inverter turns src into IN with real edges
Vsrc src 0 pwl(
+ 0 {vsup}
+ {t0} {vsup} {t0+tr} 0 {t0+hs} 0 {t0+hs+tr} {vsup}
+ {t0+hs+ls} {vsup} {t0+hs+ls+tr} 0 {t0+hs+ls+high} 0 {t0+hs+ls+high+tr} {vsup}
+ {t0+hs+ls+1*per} {vsup} {t0+hs+ls+1*per+tr} 0 {t0+hs+ls+1*per+high} 0 {t0+hs+ls+1*per+high+tr} {vsup}
+ {t0+hs+ls+2*per} {vsup} {t0+hs+ls+2*per+tr} 0 {t0+hs+ls+2*per+high} 0 {t0+hs+ls+2*per+high+tr} {vsup}
+ {t0+hs+ls+3*per} {vsup} {t0+hs+ls+3*per+tr} 0 {t0+hs+ls+3*per+high} 0 {t0+hs+ls+3*per+high+tr} {vsup}
+ {t0+hs+ls+4*per} {vsup} {t0+hs+ls+4*per+tr} 0 {t0+hs+ls+4*per+high} 0 {t0+hs+ls+4*per+high+tr} {vsup}
+ {t0+hs+ls+5*per} {vsup} {t0+hs+ls+5*per+tr} 0 {t0+hs+ls+5*per+high} 0 {t0+hs+ls+5*per+high+tr} {vsup}
+ {t0+hs+ls+6*per} {vsup} {t0+hs+ls+6*per+tr} 0 {t0+hs+ls+6*per+high} 0 {t0+hs+ls+6*per+high+tr} {vsup}
+ {t0+hs+ls+7*per} {vsup} {t0+hs+ls+7*per+tr} 0 {t0+hs+ls+7*per+high} 0 {t0+hs+ls+7*per+high+tr} {vsup}
+ {t0+hs+ls+8*per} {vsup} {t0+hs+ls+8*per+tr} 0 {t0+hs+ls+8*per+high} 0 {t0+hs+ls+8*per+high+tr} {vsup}
+ {t0+hs+ls+9*per} {vsup} {t0+hs+ls+9*per+tr} 0 {t0+hs+ls+9*per+high} 0 {t0+hs+ls+9*per+high+tr} {vsup}
+ {t0+hs+ls+10*per} {vsup} {t0+hs+ls+10*per+tr} 0 {t0+hs+ls+10*per+high} 0 {t0+hs+ls+10*per+high+tr} {vsup}
+ {t0+hs+ls+11*per} {vsup} {t0+hs+ls+11*per+tr} 0 {t0+hs+ls+11*per+high} 0 {t0+hs+ls+11*per+high+tr} {vsup}
+ {t0+hs+ls+12*per} {vsup} {t0+hs+ls+12*per+tr} 0 {t0+hs+ls+12*per+high} 0 {t0+hs+ls+12*per+high+tr} {vsup}
+ {t0+hs+ls+13*per} {vsup} {t0+hs+ls+13*per+tr} 0 {t0+hs+ls+13*per+high} 0 {t0+hs+ls+13*per+high+tr} {vsup}
+ {t0+hs+ls+14*per} {vsup} {t0+hs+ls+14*per+tr} 0 {t0+hs+ls+14*per+high} 0 {t0+hs+ls+14*per+high+tr} {vsup}
+ {hs+ls+15*per} {vsup}
+ ) r=0
Xsrc src vss vss vdd vdd in sky130_fd_sc_hd__inv_1
Vhold hold 0 {vsup}

Xdcc in ib hold dccout vdd vss dcc
Xmux dccout vss vss vss mout vdd vss clkmux
Xbuf mout clkout vdd vss outbuf
Cload clkout 0 200f

.ic v(xdcc.vc)={vcinit} v(xdcc.avg)={vsup/2}
.options method=trap
.save v(in) v(dccout) v(clkout) v(xdcc.vc) v(vdd)
.tran 5p {tstop} 0 20p

.control
set num_threads=1
let vmid = 0.9

* cases: high pulse to 2.2 ns, low pulse to 2.2 ns, high pulse to 10 ns
foreach case 1 2 3
  if $case = 1
    alterparam side=1
    alterparam stretch=2.2n
    set nedge = 55
  end
  if $case = 2
    alterparam side=0
    alterparam stretch=2.2n
    set nedge = 55
  end
  if $case = 3
    alterparam side=1
    alterparam stretch=10n
    set nedge = 45
  end
  reset
  run
  let vmid = 0.5*v(vdd)[0]

  * pair each rise with its fall after 15 ns and keep the shortest high and low
  foreach node dccout clkout
    meas tran r0 when v($node)=$&vmid rise=1 td=15n
    meas tran f0 when v($node)=$&vmid fall=1 td=15n
    let hmin = 1
    let lmin = 1
    let thmin = 0
    let tlmin = 0
    let k = 1
    while k < $nedge
      let kn = k + 1
      meas tran ra when v($node)=$&vmid rise=$&k td=15n
      meas tran rb when v($node)=$&vmid rise=$&kn td=15n
      meas tran fa when v($node)=$&vmid fall=$&k td=15n
      meas tran fb when v($node)=$&vmid fall=$&kn td=15n
      if r0 < f0
        let hw = fa - ra
        let lw = rb - fa
      else
        let lw = ra - fa
        let hw = fb - ra
      end
      if hw < hmin
        let hmin = hw
        let thmin = ra
      end
      if lw < lmin
        let lmin = lw
        let tlmin = ra
      end
      let k = k + 1
    end
    let hshare = 100*hmin/1.25n
    let lshare = 100*lmin/1.25n
    let tend = 1e9*fb
    let th = 1e9*thmin
    let tl = 1e9*tlmin
    echo "case=$case node=$node shortest_high_pct=$&hshare (near $&th ns) shortest_low_pct=$&lshare (near $&tl ns) checked_to=$&tend ns"
  end
  meas tran vcend find v(xdcc.vc) at=105n
  echo "case=$case vc_end=$&vcend"
end
.endc
.end
