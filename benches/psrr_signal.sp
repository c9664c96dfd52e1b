* psrr_signal.sp  Ripple sidebands with a full-scale signal, outside CI
* ============================================================================
* A 128-hold record: fin = 61/128 fs, ripple at 5/128 fs (the 10 MHz of the
* psrr row moved onto a bin). The sidebands fall in bins 56 and 66.
.include $ROOT/cells/minthold.sp
.param vincm=0.26 ain=0.1 fin=119.140625e6 tclk=4n tdel=1n
Vsp sp 0 sin({vincm} {ain} {fin} 0 0 0)
Vsn sn 0 sin({vincm} {-ain} {fin} 0 0 0)
Rsp sp vinp 50
Rsn sn vinn 50
Vdd vdd 0 sin({vdd} 25m 9.765625e6 0 0 0)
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
save outp outn vdd#branch
tran 5p 546n 0 10p
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn)) / 2
* sampling instants: the clock's 50 % rising crossing of period 8 + k
let tclk = 4n
let t0 = 1n + 50p + 8 * tclk
echo "# early_v late_v cm_before_v cm_early_v" > held.txt
let k = 0
while k < 128
  let tr = t0 + k * tclk
  let a1 = tr + 0.6n
  let a2 = tr + 0.9n
  let b1 = tr + 1.5n
  let b2 = tr + 1.9n
  let c1 = tr - 0.3n
  let c2 = tr - 0.05n
  unlet ve vl cb ce
  meas tran ve avg vd from=$&a1 to=$&a2
  meas tran vl avg vd from=$&b1 to=$&b2
  meas tran cb avg vc from=$&c1 to=$&c2
  meas tran ce avg vc from=$&a1 to=$&a2
  echo "$&ve $&vl $&cb $&ce" >> held.txt
  let k = k + 1
end
echo "records = 128"
.endc
.end
