* ripple.sp  Supply-ripple sidebands beside a full-scale tone
* ============================================================================
* sfdr.sp's circuit, source and record (400 mVpp at 31/64 fs = 121.09 MHz,
* 64 holds read late in each hold) with 25 mV peak on vdd at 3/64 fs =
* 11.72 MHz, the specification's 10 MHz moved onto a bin of the record. Ripple
* that moves the gain or the sampling instant shows at bins 28 and 30
* (fin - fripple, and fin + fripple folded); HD3 falls on bin 29.
* sideband_dbc is the larger of the two against the tone, and ripple_sfdr_dbc
* the same distance as a positive figure.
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
save outp outn
tran 5p 290n 0 10p
let vd = v(outp) - v(outn)

* ---- DFT bins 31 (tone), 28 and 30 (sidebands) of the late readings ---------
let t0 = 1n + 50p + 8 * 4n
let c31 = 0
let s31 = 0
let c28 = 0
let s28 = 0
let c30 = 0
let s30 = 0
echo "# late_v" > ripple_held.txt
let k = 0
while k < 64
  let tr = t0 + k * 4n
  let b1 = tr + 1.5n
  let b2 = tr + 1.9n
  meas tran vl avg vd from=$&b1 to=$&b2
  echo "$&vl" >> ripple_held.txt
  let ph = 2 * pi * k / 64
  let c31 = c31 + vl * cos(31 * ph)
  let s31 = s31 + vl * sin(31 * ph)
  let c28 = c28 + vl * cos(28 * ph)
  let s28 = s28 + vl * sin(28 * ph)
  let c30 = c30 + vl * cos(30 * ph)
  let s30 = s30 + vl * sin(30 * ph)
  unlet vl
  let k = k + 1
end
let p31 = c31 * c31 + s31 * s31
let p28 = c28 * c28 + s28 * s28
let p30 = c30 * c30 + s30 * s30
let lower_dbc = 10 * log10(p28 / p31)
let upper_dbc = 10 * log10(p30 / p31)
let sideband_dbc = (lower_dbc + upper_dbc + abs(lower_dbc - upper_dbc)) / 2
echo "lower_dbc = $&lower_dbc"
echo "upper_dbc = $&upper_dbc"
echo "sideband_dbc = $&sideband_dbc"
let ripple_sfdr_dbc = -sideband_dbc
echo "ripple_sfdr_dbc = $&ripple_sfdr_dbc"
.endc
.end
