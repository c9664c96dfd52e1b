* ============================================================================
* edge_supply.sp  Sampling edge against a static supply step
* ============================================================================
* clkgen with the loads of clkgen.sp, run at vdd - 25 mV and vdd + 25 mV
* with the clock source held at the corner's vdd, as in ripple.sp. Each
* crossing is read at half the supply of its run, from the clock source's
* 50 % crossing of the first cycle (1.05 ns). The slopes are (high - low) /
* 50 mV, the static counterpart of ripple.sp's edge_ps_per_v. The track edge
* that follows (clock source 50 % at 3.05 ns) is read the same way: hold
* falling, ncut rising and pcut falling.
.param vincm=0.26  dvdd=25m

Vdd vdd 0 {vdd}
Vclk clks 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
Rclk clks clk 50
Vst stretch 0 0

Xdut vdd 0 clk stretch hold pcut ncut clkgen

* ---- the next stage, as in clkgen.sp ----------------------------------------
Iref iref 0 50u
Vip vips 0 {vincm}
Vin vins 0 {vincm}
Rip vips vinp 50
Rin vins vinn 50
Xbias vdd 0 iref vbp vbn vbota vpark bias
Xpf vdd 0 vinp vinn vgp vgn vbp pcut pfollower
Xsf vdd 0 vgp vgn outp outn vbn hold ncut sfcore
Clp outp 0 0.2p
Cln outn 0 0.2p
Xwh hold 0 cparasitic c=10f
Xwpc pcut 0 cparasitic c=10f
Xwnc ncut 0 cparasitic c=10f
.csparam vnom = {vdd}
.csparam dv = {dvdd}

.control
save vdd clk hold ncut pcut xdut.a xdut.x xdut.y
let t0 = 1.05n
let t1 = 3.05n
foreach s -1 1
  let v = vnom + $s * dv
  alter vdd dc = $&v
  tran 1p 4n
  let hs = v(vdd) / 2
  let ha = v(xdut.a) - hs
  let hx = v(xdut.x) - hs
  let hy = v(xdut.y) - hs
  let hh = v(hold) - hs
  let hn = v(ncut) - hs
  let hp = v(pcut) - hs
  meas tran thf when hh=0 fall=1 td=2.9n
  meas tran tnr when hn=0 rise=1 td=2.9n
  meas tran tpf when hp=0 fall=1 td=2.9n
  meas tran ta when ha=0 fall=1 td=0.9n
  meas tran tx when hx=0 fall=1 td=0.9n
  meas tran ty when hy=0 rise=1 td=0.9n
  meas tran th when hh=0 rise=1 td=0.9n
  meas tran tn when hn=0 fall=1 td=0.9n
  meas tran tp when hp=0 rise=1 td=0.9n
  let d_a = (ta - t0) * 1e12
  let d_x = (tx - ta) * 1e12
  let d_h = (th - tx) * 1e12
  let d_y = (ty - ta) * 1e12
  let d_n = (tn - ty) * 1e12
  let hold_ps = (th - t0) * 1e12
  let ncut_ps = (tn - t0) * 1e12
  let pcut_ps = (tp - t0) * 1e12
  let hold_f_ps = (thf - t1) * 1e12
  let ncut_r_ps = (tnr - t1) * 1e12
  let pcut_f_ps = (tpf - t1) * 1e12
  echo "vdd $&v  a $&d_a  x $&d_x  hold $&d_h  y $&d_y  ncut $&d_n  clk_hold $&hold_ps  clk_ncut $&ncut_ps  clk_pcut $&pcut_ps  track: hold $&hold_f_ps  ncut $&ncut_r_ps  pcut $&pcut_f_ps"
  if $s < 0
    set lo = ( $&d_a $&d_x $&d_h $&d_y $&d_n $&hold_ps $&ncut_ps $&pcut_ps $&hold_f_ps $&ncut_r_ps $&pcut_f_ps )
  else
    set hi = ( $&d_a $&d_x $&d_h $&d_y $&d_n $&hold_ps $&ncut_ps $&pcut_ps $&hold_f_ps $&ncut_r_ps $&pcut_f_ps )
  end
  destroy all
end

* ---- slopes, ps per V (list variables count from 1) ----------------------------
let w = 2 * dv
let s_a = ($hi[1] - $lo[1]) / w
let s_x = ($hi[2] - $lo[2]) / w
let s_h = ($hi[3] - $lo[3]) / w
let s_y = ($hi[4] - $lo[4]) / w
let s_n = ($hi[5] - $lo[5]) / w
echo "slope a $&s_a  x $&s_x  hold $&s_h  y $&s_y  ncut $&s_n"
let hold_ps_per_v = ($hi[6] - $lo[6]) / w
let ncut_ps_per_v = ($hi[7] - $lo[7]) / w
let pcut_ps_per_v = ($hi[8] - $lo[8]) / w
let skew_ps_per_v = hold_ps_per_v - ncut_ps_per_v
let track_hold_ps_per_v = ($hi[9] - $lo[9]) / w
let track_ncut_ps_per_v = ($hi[10] - $lo[10]) / w
let track_pcut_ps_per_v = ($hi[11] - $lo[11]) / w
let hold_ps = ($hi[6] + $lo[6]) / 2
let skew_ps = ($hi[6] + $lo[6] - $hi[7] - $lo[7]) / 2
echo "hold_ps_per_v = $&hold_ps_per_v"
echo "ncut_ps_per_v = $&ncut_ps_per_v"
echo "pcut_ps_per_v = $&pcut_ps_per_v"
echo "skew_ps_per_v = $&skew_ps_per_v"
echo "hold_ps = $&hold_ps"
echo "skew_ps = $&skew_ps"
echo "track_hold_ps_per_v = $&track_hold_ps_per_v"
echo "track_ncut_ps_per_v = $&track_ncut_ps_per_v"
echo "track_pcut_ps_per_v = $&track_pcut_ps_per_v"
.endc
.end
