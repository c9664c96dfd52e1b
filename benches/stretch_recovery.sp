* stretch_recovery.sp  Track current after a stretched hold
* ============================================================================
* A 100 mV differential DC input is held every cycle; stretch keeps hold high
* from cycle 8 to cycle 24 (64 ns), then normal holds resume. Prints the
* nSF's current late in each of the first four tracks after the stretch
* (i_nsf_after1_ua .. i_nsf_after4_ua) against the mean of four steady
* tracks later (holds 30 to 33, i_nsf_steady_ua), and the held value of the
* first four holds after it less that of the steady holds (dv_after1_mv ..).
.include $ROOT/cells/minthold.sp
.param vincm=0.26  tclk=4n  tdel=1n

* ---- source, 100 ohm differential -------------------------------------------
Vsp   sp     0      {vincm+0.05}
Vsn   sn     0      {vincm-0.05}
Rsp   sp     vinp   50
Rsn   sn     vinn   50

* ---- supply, clock, stretch as seq drives it, bias, test path parked --------
Vdd   vdd    0      {vdd}
Vck   ck     0      pulse(0 {vdd} {tdel} 100p 100p {tclk/2-100p} {tclk})
Rck   ck     clk    50
Vst   sts    0      pwl(0 0 33.3n 0 33.4n {vddd} 97.3n {vddd} 97.4n 0)
Rst   sts    stretch 500
Iref  iref   0      50u
Vts   tsel   0      0
Vte   tbuf_en 0     0

* ---- loads ------------------------------------------------------------------
Clp   outp   0      0.2p
Cln   outn   0      0.2p
Ctp   testp  0      5p
Ctn   testn  0      5p

X1 vdd 0 vinp vinn outp outn clk iref stretch tsel tbuf_en testp testn minthold

.control
save outp outn x1.hold @n.x1.xsf.xmsfp.nsg13_lv_nmos[ids]
tran 5p 138n 0 10p
let vd = v(outp) - v(outn)
let insf = @n.x1.xsf.xmsfp.nsg13_lv_nmos[ids]
let tclk = 4n

* ---- steady: holds 30 to 33 --------------------------------------------------
let isum = 0
let vsum = 0
let k = 30
while k < 34
  let tr = 1n + 50p + k * tclk
  let i1 = tr - 0.7n
  let i2 = tr - 0.1n
  let b1 = tr + 1.5n
  let b2 = tr + 1.9n
  meas tran ik avg insf from=$&i1 to=$&i2
  meas tran vk avg vd from=$&b1 to=$&b2
  let isum = isum + ik
  let vsum = vsum + vk
  unlet ik vk
  let k = k + 1
end
let i_nsf_steady_ua = 1e6 * isum / 4
let vsteady = vsum / 4
echo "i_nsf_steady_ua = $&i_nsf_steady_ua"

* ---- hold must be high through the stretch ----------------------------------
meas tran hold_min_v min v(x1.hold) from=35n to=97n

* ---- the first four holds after it -------------------------------------------
meas tran ik1 avg insf from=100.35n to=100.95n
meas tran vk1 avg vd from=102.55n to=102.95n
let i_nsf_after1_ua = 1e6 * ik1
let dv_after1_mv = 1e3 * (vk1 - vsteady)
echo "i_nsf_after1_ua = $&i_nsf_after1_ua"
echo "dv_after1_mv = $&dv_after1_mv"
meas tran ik2 avg insf from=104.35n to=104.95n
meas tran vk2 avg vd from=106.55n to=106.95n
let i_nsf_after2_ua = 1e6 * ik2
let dv_after2_mv = 1e3 * (vk2 - vsteady)
echo "i_nsf_after2_ua = $&i_nsf_after2_ua"
echo "dv_after2_mv = $&dv_after2_mv"
meas tran ik3 avg insf from=108.35n to=108.95n
meas tran vk3 avg vd from=110.55n to=110.95n
let i_nsf_after3_ua = 1e6 * ik3
let dv_after3_mv = 1e3 * (vk3 - vsteady)
echo "i_nsf_after3_ua = $&i_nsf_after3_ua"
echo "dv_after3_mv = $&dv_after3_mv"
meas tran ik4 avg insf from=112.35n to=112.95n
meas tran vk4 avg vd from=114.55n to=114.95n
let i_nsf_after4_ua = 1e6 * ik4
let dv_after4_mv = 1e3 * (vk4 - vsteady)
echo "i_nsf_after4_ua = $&i_nsf_after4_ua"
echo "dv_after4_mv = $&dv_after4_mv"
.endc
.end
