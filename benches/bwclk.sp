* bwclk.sp  Clocked bandwidth, held 1 GHz tone against 117 MHz
* ============================================================================
* Two small tones together, 20 mV peak differential each, on bins of a 32-hold
* record at 250 MS/s: 15/32 fs = 117.19 MHz and 4 fs + 3/32 fs = 1023.44 MHz
* (aliased to bin 3). Clock, source, loads and test path as in sfdr.sp. The
* late window of each hold is read; resp_1ghz_db is the 1023 MHz bin against
* the 117 MHz bin, so it shows the bandwidth at the clocked operating point.
.include $ROOT/cells/minthold.sp
.param vincm=0.26  ain=0.01  fa=117.1875e6  fb=1023.4375e6  tclk=4n  tdel=1n

* ---- source, 100 ohm differential -------------------------------------------
Vap   sa     0      sin({vincm} {ain} {fa} 0 0 0)
Vbp   sp     sa     sin(0 {ain} {fb} 0 0 0)
Van   sb     0      sin({vincm} {-ain} {fa} 0 0 0)
Vbn   sn     sb     sin(0 {-ain} {fb} 0 0 0)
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
save outp outn
tran 5p 162n 0 10p
let vd = v(outp) - v(outn)

* ---- one DFT bin a tone, from the late window of each hold ------------------
let tclk = 4n
let t0 = 1n + 50p + 8 * tclk
let ca = 0
let sa = 0
let cb = 0
let sb = 0
let k = 0
while k < 32
  let tr = t0 + k * tclk
  let b1 = tr + 1.5n
  let b2 = tr + 1.9n
  meas tran vl avg vd from=$&b1 to=$&b2
  let ph = 2 * pi * k / 32
  let ca = ca + vl * cos(15 * ph)
  let sa = sa + vl * sin(15 * ph)
  let cb = cb + vl * cos(3 * ph)
  let sb = sb + vl * sin(3 * ph)
  unlet vl
  let k = k + 1
end
let amp_a = sqrt(ca * ca + sa * sa) / 16
let amp_b = sqrt(cb * cb + sb * sb) / 16
let gain_117mhz_db = 20 * log10(amp_a / (2 * 0.01))
let resp_1ghz_db = 20 * log10(amp_b / amp_a)
echo "gain_117mhz_db = $&gain_117mhz_db"
echo "resp_1ghz_db = $&resp_1ghz_db"
.endc
.end
