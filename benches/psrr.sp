* psrr.sp  Supply rejection, 25 mV at 10 MHz on vdd, zero input
* ============================================================================
* 25 holds cover one ripple period, read late in each hold into ripple.txt for
* benches/psrr_post.py. Only mismatch makes a differential ripple, so the row
* runs with the kit's mismatch models and the post script fails without them.
.include $ROOT/cells/minthold.sp
.param vincm=0.26 tclk=4n tdel=1n
Vsp vinp_s 0 {vincm}
Vsn vinn_s 0 {vincm}
Rsp vinp_s vinp 50
Rsn vinn_s vinn 50
Vdd vdd 0 sin({vdd} 25m 10e6 0 0 0)
Vck ck 0 pulse(0 {vdd} {tdel} 100p 100p {tclk/2-100p} {tclk})
Rck ck clk 50
Iref iref 0 50u
Vst stretch 0 0
Vts tsel 0 0
Vte tbuf_en 0 0
Clp outp 0 0.2p
Cln outn 0 0.2p
Ctp testp 0 5p
Ctn testn 0 5p
X1 vdd 0 vinp vinn outp outn clk iref stretch tsel tbuf_en testp testn minthold
.control
save outp outn
tran 5p 134n 0 20p
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn)) / 2
let tclk = 4n
let t0 = 1n + 50p + 8 * tclk
echo "# diff_v cm_v" > ripple.txt
let k = 0
while k < 25
  let tr = t0 + k * tclk
  let b1 = tr + 1.5n
  let b2 = tr + 1.9n
  unlet vl cl
  meas tran vl avg vd from=$&b1 to=$&b2
  meas tran cl avg vc from=$&b1 to=$&b2
  echo "$&vl $&cl" >> ripple.txt
  let k = k + 1
end
echo "holds = 25"
.endc
.end
