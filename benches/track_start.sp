* track_start.sp  Bias lines and currents at the start of track
* ============================================================================
* sfdr.sp's circuit and input, 12 periods. Read in the track phase before
* the sampling edge of period 11 (hold falls about 2.1 ns after clk rises):
*   vbp_hold_mv      mean of vbp in that hold less vbp late in track
*   vbp_rise_mv      highest vbp in the first 0.5 ns of track, same reference
*   vbp_dip_mv       lowest vbp in the first 0.5 ns of track, same reference
*   t_pcs90_ps       hold falling to the pCS staying above 90 % of its late value
*   vbn_dip_mv       lowest vbn in track less vbn late in track
*   t_vbn1mv_ps      hold falling to vbn staying within 1 mV of its late value
*   gl_short_mv      vbn less the nCS gate line, late in track
*   i_leg_ua         the vbn diode's current, mean over the period
*   i_vbota_ua       the vbota unit's current, mean over the period
* "Late in track" is the last 0.2 ns before the sampling edge.
.include $ROOT/cells/minthold.sp
.param vincm=0.26  ain=0.1  fin=121.09375e6  tclk=4n  tdel=1n

* ---- source, 100 ohm differential -------------------------------------------
Vsp   sp     0      sin({vincm} {ain} {fin} 0 0 0)
Vsn   sn     0      sin({vincm} {-ain} {fin} 0 0 0)
Rsp   sp     vinp   50
Rsn   sn     vinn   50

* ---- supply, clock, bias, test path parked ----------------------------------
Vdd   vdd    0      {vdd}
Vck   ck     0      pulse(0 {vdd} {tdel} 100p 100p {tclk/2-100p} {tclk})
Rck   ck     clk    50
Iref  iref   0      50u
Vst   stretch 0     0
Vts   tsel   0      0
Vte   tbuf_en 0     0

* ---- loads ------------------------------------------------------------------
Clp   outp   0      0.2p
Cln   outn   0      0.2p
Ctp   testp  0      5p
Ctn   testn  0      5p

X1 vdd 0 vinp vinn outp outn clk iref stretch tsel tbuf_en testp testn minthold

.control
save x1.vbp x1.vbn x1.xsf.gl x1.hold @n.x1.xpf.xmcsp.nsg13_lv_pmos[ids] @n.x1.xbias.xmr2m.nsg13_lv_nmos[ids] @n.x1.xbias.xmr3.nsg13_lv_pmos[ids]
tran 5p 50n 0 5p
let ipcs = abs(@n.x1.xpf.xmcsp.nsg13_lv_pmos[ids])
let ileg = @n.x1.xbias.xmr2m.nsg13_lv_nmos[ids]
let iota = abs(@n.x1.xbias.xmr3.nsg13_lv_pmos[ids])


* ---- the track phase that ends at the sampling edge of period 11 ------------
meas tran th_f when v(x1.hold)=0.6 fall=11
let te = 1n + 50p + 11 * 4n
let a1 = te - 0.2n
let h1 = th_f - 1.9n
let r2 = th_f + 0.5n
let p0 = te - 4n

* ---- late-track references ---------------------------------------------------
meas tran vbp_end avg v(x1.vbp) from=$&a1 to=$&te
meas tran vbn_end avg v(x1.vbn) from=$&a1 to=$&te
meas tran gl_end avg v(x1.xsf.gl) from=$&a1 to=$&te
meas tran ipcs_end avg ipcs from=$&a1 to=$&te
meas tran leg avg ileg from=$&p0 to=$&te
meas tran ota avg iota from=$&p0 to=$&te

* ---- vbp ----------------------------------------------------------------------
meas tran vbp_h avg v(x1.vbp) from=$&h1 to=$&th_f
meas tran vbp_max max v(x1.vbp) from=$&th_f to=$&r2
meas tran vbp_min min v(x1.vbp) from=$&th_f to=$&r2
let vbp_hold_mv = 1e3 * (vbp_h - vbp_end)
let vbp_rise_mv = 1e3 * (vbp_max - vbp_end)
let vbp_dip_mv = 1e3 * (vbp_min - vbp_end)

* ---- pCS to 90 %, vbn to 1 mV: the last crossing before the edge ---------------
let lev = 0.9 * ipcs_end
meas tran t90 when ipcs=lev rise=last from=$&th_f to=$&te
let t_pcs90_ps = 1e12 * (t90 - th_f)
meas tran vbn_min min v(x1.vbn) from=$&th_f to=$&te
let vbn_dip_mv = 1e3 * (vbn_min - vbn_end)
let lo = vbn_end - 1m
meas tran t1 when v(x1.vbn)=lo rise=last from=$&th_f to=$&te
let t_vbn1mv_ps = 1e12 * (t1 - th_f)
let gl_short_mv = 1e3 * (vbn_end - gl_end)
let i_leg_ua = 1e6 * leg
let i_vbota_ua = 1e6 * ota

echo "vbp_hold_mv = $&vbp_hold_mv"
echo "vbp_rise_mv = $&vbp_rise_mv"
echo "vbp_dip_mv = $&vbp_dip_mv"
echo "t_pcs90_ps = $&t_pcs90_ps"
echo "vbn_dip_mv = $&vbn_dip_mv"
echo "t_vbn1mv_ps = $&t_vbn1mv_ps"
echo "gl_short_mv = $&gl_short_mv"
echo "i_leg_ua = $&i_leg_ua"
echo "i_vbota_ua = $&i_vbota_ua"
.endc
.end
