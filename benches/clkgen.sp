* clkgen.sp  Sampling-edge skew, non-overlap and the stretch latch
* ============================================================================
* clkgen drives the real bias, pfollower and sfcore with the top's wire loads,
* so the switch gates' Miller charge is the real one. stretch rises 0.3 ns after
* the clk edge of cycle 3 and falls after that of cycle 6, as seq drives it.
* Figures at vdd/2, cycle 2 unless said; skew_ps is hold rising minus ncut
* falling, and stretch_glitches counts hold edges not within 300 ps after a clk
* edge of their own direction. A failed meas leaves its vector undefined, and
* the guard below then prints no figure.
.param vincm=0.26

Vdd vdd 0 {vdd}
Vclk clks 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
Rclk clks clk 50
Vst sts 0 pwl(0 0 9.35n 0 9.45n {vddd} 21.35n {vddd} 21.45n 0)
Rst sts stretch 500

Xdut vdd 0 clk stretch hold pcut ncut clkgen

* the next stage, as in cells/minthold.sp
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
* the top's wire loads between clkgen and the core
Xwh hold 0 cparasitic c=10f
Xwpc pcut 0 cparasitic c=10f
Xwnc ncut 0 cparasitic c=10f
.csparam vh = {vdd/2}

.control
save clk hold pcut ncut
tran 1p 33n 0 2p
* every measured vector starts at -999; a meas that fails leaves it there and voids the run
set mvec = ( tclk_r thold_r tncut_f tpcut_r tclk_f thold_f tncut_r tpcut_f hmin3 hmin4 hmin5 )
foreach m $mvec
  let $m = -999
end
* cycle 2: clk rises at 5.05 ns (50 %), falls at 7.05 ns
meas tran tclk_r when v(clk)=vh rise=1 td=4.5n
meas tran thold_r when v(hold)=vh rise=1 td=4.5n
meas tran tncut_f when v(ncut)=vh fall=1 td=4.5n
meas tran tpcut_r when v(pcut)=vh rise=1 td=4.5n
meas tran tclk_f when v(clk)=vh fall=1 td=6.5n
meas tran thold_f when v(hold)=vh fall=1 td=6.5n
meas tran tncut_r when v(ncut)=vh rise=1 td=6.5n
meas tran tpcut_f when v(pcut)=vh fall=1 td=6.5n
* hold must be high through each clk-low phase of the stretched hold
meas tran hmin3 min v(hold) from=11.3n to=12.8n
meas tran hmin4 min v(hold) from=15.3n to=16.8n
meas tran hmin5 min v(hold) from=19.3n to=20.8n
let ok = 1
foreach m $mvec
  let ok = ok * ($m ne -999)
end

if ok
  let t_clk_hold_ps = (thold_r - tclk_r)*1e12
  let skew_ps = (thold_r - tncut_f)*1e12
  let skew_abs_ps = abs(skew_ps)
  let pcut_lag_ps = (tpcut_r - thold_r)*1e12
  let tsrc_on = tncut_r
  if tpcut_f lt tncut_r
    let tsrc_on = tpcut_f
  end
  let nonoverlap_ps = (tsrc_on - thold_f)*1e12
  let ncut_lag_ps = (tncut_r - thold_f)*1e12
  let pcut_fall_lag_ps = (tpcut_f - thold_f)*1e12
  let t_clk_track_ps = (thold_f - tclk_f)*1e12
  let low_phases = (hmin3 lt vh) + (hmin4 lt vh) + (hmin5 lt vh)
  set low_phases = "$&low_phases"
  echo "t_clk_hold_ps = $&t_clk_hold_ps"
  echo "skew_ps = $&skew_ps"
  echo "skew_abs_ps = $&skew_abs_ps"
  echo "pcut_lag_ps = $&pcut_lag_ps"
  echo "nonoverlap_ps = $&nonoverlap_ps"
  echo "ncut_lag_ps = $&ncut_lag_ps"
  echo "pcut_fall_lag_ps = $&pcut_fall_lag_ps"
  echo "t_clk_track_ps = $&t_clk_track_ps"

  * stretch check on a uniform 1 ps grid (linearize opens a new plot: figures above first)
  linearize v(clk) v(hold)
  let n = length(v(hold))
  let w = 300
  let c = v(clk) gt vh
  let h = v(hold) gt vh
  let hr = (h[w,n-1] - h[w-1,n-2]) gt 0.5
  let hf = (h[w-1,n-2] - h[w,n-1]) gt 0.5
  * a clk edge of that direction within the last w samples
  let cr = c[w,n-1] * (1 - c[0,n-1-w])
  let cf = (1 - c[w,n-1]) * c[0,n-1-w]
  let bad_edges = hr * (1 - cr) + hf * (1 - cf)
  * inside the stretched hold: cycle 3 rising edge + 300 ps to cycle 6 falling edge
  let tt = time[w,n-1]
  let inside = (tt gt 9.35n) * (tt lt 22.95n)
  let in_edges = (hr + hf) * inside
  let stretch_glitches = mean(bad_edges)*length(bad_edges) + mean(in_edges)*length(in_edges) + $low_phases

  echo "stretch_glitches = $&stretch_glitches"
else
  echo "clkgen: a measurement failed; no figures"
end
.endc
.end
