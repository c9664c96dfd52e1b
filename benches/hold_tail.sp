* hold_tail.sp  Held value's slow change inside the hold
* ============================================================================
* sfdr.sp's circuit and input, 14 periods. For holds 8 to 13 the change of
* outp - outn from 0.5 ns to 1.9 ns after the sampling edge is fitted to the
* held value: hold_tail_mv_per_v. Late in hold 13 (1.5 to 1.9 ns) the nCS
* current of the positive side prints as i_ncs_hold_na and its source node
* xp as x_hold_mv.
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
save outp outn x1.xsf.xp @n.x1.xsf.xmcsp.nsg13_lv_nmos[ids]
tran 5p 58n 0 5p
let vd = v(outp) - v(outn)
let sxy = 0
let sxx = 0
let k = 8
while k < 14
  let tr = 1n + 50p + k * 4n
  let a = tr + 0.5n
  let b = tr + 1.9n
  meas tran va find vd at=$&a
  meas tran vb find vd at=$&b
  let sxy = sxy + (vb - va) * vb
  let sxx = sxx + vb * vb
  unlet va vb
  let k = k + 1
end
let hold_tail_mv_per_v = 1e3 * sxy / sxx
let incs = @n.x1.xsf.xmcsp.nsg13_lv_nmos[ids]
meas tran ih avg incs from=54.55n to=54.95n
meas tran xh avg v(x1.xsf.xp) from=54.55n to=54.95n
let i_ncs_hold_na = 1e9 * ih
let x_hold_mv = 1e3 * xh
echo "hold_tail_mv_per_v = $&hold_tail_mv_per_v"
echo "i_ncs_hold_na = $&i_ncs_hold_na"
echo "x_hold_mv = $&x_hold_mv"
.endc
.end
