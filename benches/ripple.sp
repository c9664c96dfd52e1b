* ============================================================================
* ripple.sp  Supply-ripple sidebands beside a full-scale tone
* ============================================================================
* sfdr.sp's circuit, source and record (400 mVpp at 31/64 fs = 121.09 MHz,
* 64 holds) with 25 mV peak on vdd at 3/64 fs = 11.72 MHz, the specification's
* 10 MHz moved onto a bin of the record. Ripple that moves the gain or the
* sampling instant shows at bins 28 and 34 (fin - fripple, fin + fripple,
* which folds to 30); HD3 falls on bin 29.
* Each period is read three ways into ripple.txt, and benches/ripple_post.py
* splits each record's sidebands into a gain part and a time part:
*   track_v  the track value 30 ps after the clock's 50 % crossing, before
*            hold starts to rise (as in sfdr.sp): the track path alone
*   late_v   the held value late in the hold (1.5 to 1.9 ns): the record
*            that ripple_sfdr_dbc judges
*   edge_ps  hold's rising crossing of half its own supply, after the clock's
*            crossing; the clock source is clean, so this is the sampling
*            edge's own supply-driven movement
* An edge not found within 1.5 ns of the clock leaves -999, which the post
* script refuses.
*   vdd_v    the supply at the clock's crossing
.include $ROOT/cells/minthold.sp
.param vincm=0.26  ain=0.1  fin=121.09375e6  frip=11.71875e6  tclk=4n  tdel=1n

* ---- source, 100 ohm differential -------------------------------------------
Vsp   sp     0      sin({vincm} {ain} {fin} 0 0 0)
Vsn   sn     0      sin({vincm} {-ain} {fin} 0 0 0)
Rsp   sp     vinp   50
Rsn   sn     vinn   50

* ---- supply with ripple, clock, bias, test path parked ----------------------
Vdd   vdd    0      sin({vdd} 25m {frip} 0 0 0)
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
save outp outn x1.hold vdd
tran 5p 290n 0 10p
let vd = v(outp) - v(outn)
* hold against half the supply that drives it
let hx = v(x1.hold) - v(vdd) / 2

* ---- the clock's 50 % rising crossing of period 8 + k -----------------------
let t0 = 1n + 50p + 8 * 4n
echo "# track_v late_v edge_ps vdd_v" > ripple.txt
let k = 0
while k < 64
  let tr = t0 + k * 4n
  let ta = tr + 30p
  let b1 = tr + 1.5n
  let b2 = tr + 1.9n
  let e1 = tr - 0.2n
  let e2 = tr + 1.5n
  unlet vt vl vs
  let te = -999
  meas tran vt find vd at=$&ta
  meas tran vl avg vd from=$&b1 to=$&b2
  meas tran vs find v(vdd) at=$&tr
  meas tran te when hx=0 rise=1 from=$&e1 to=$&e2
  let edge_ps = -999
  if te > 0
    let edge_ps = (te - tr) * 1e12
  end
  echo "$&vt $&vl $&edge_ps $&vs" >> ripple.txt
  let k = k + 1
end
.endc
.end
