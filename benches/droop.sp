* droop.sp  Droop of a full-scale value over a 1 us hold
* ============================================================================
.include $ROOT/cells/minthold.sp
.include $ROOT/benches/seq_dcosim.sp
.param vincm=0.26  tclk=4n  tdel=1n

* ---- source, 100 ohm differential --------------------------------------------
* +135 mV a side holds about +200 mV through the followers' -2.6 dB (sfdr
* bench, gain_db). Once stretch is up the input steps to the opposite full
* scale, so a hold that ends early re-samples -200 mV and voids the run.
Rsr    stretch  sr      1k
Csr    sr       0       1p
Bsp    sp       0       v = {vincm} + 0.135 * (1 - 2 * min(max(v(sr) / {vddd}, 0), 1))
Bsn    sn       0       v = {vincm} - 0.135 * (1 - 2 * min(max(v(sr) / {vddd}, 0), 1))
Rsp    sp       vinp    50
Rsn    sn       vinn    50

* ---- supply, clock, reference ------------------------------------------------
Vdd    vdd      0       {vdd}
Vck    ck       0       pulse(0 {vdd} {tdel} 100p 100p {tclk/2-100p} {tclk})
Rck    ck       clk     50
Iref   iref     0       50u

* ---- sequencer ---------------------------------------------------------------
* start stays high: the sequencer takes it once the test path has settled
Vrst   rst_n    0       pwl(0 0 10n 0 10.1n {vddd})
Vten   test_en  0       pwl(0 0 12n 0 12.1n {vddd})
Vstart start    0       pwl(0 0 20n 0 20.1n {vddd})
Xseq   clk rst_n test_en start stretch tsel tbuf_en busy seq_dcosim hold_cycles=260

* ---- loads -------------------------------------------------------------------
Clp    outp     0       0.2p
Cln    outn     0       0.2p
Ctp    testp    0       5p
Ctn    testn    0       5p

X1 vdd 0 vinp vinn outp outn clk iref stretch tsel tbuf_en testp testn minthold

.control
save outp outn testp testn stretch tsel vdd x1.hold
tran 10p 1400n 0 50p
let vd = v(outp) - v(outn)
let vt = v(testp) - v(testn)
let tclk = 4n
meas tran vddv find v(vdd) at=1n
let half = vddv / 2

* ---- stretched hold ----------------------------------------------------------
* t0 is the clock's rising crossing just before stretch rose
meas tran tst when v(stretch)=$&half rise=1
let t0 = 1n + 50p + floor((tst - 1.05n) / tclk) * tclk
let ta = t0 + 22n
let tb = t0 + 1022n
let tp = t0 - 0.3n
let tx = t0 + 0.3n
meas tran hpre find v(x1.hold) at=$&tp
meas tran ha find v(x1.hold) at=$&ta
meas tran hb find v(x1.hold) at=$&tb
meas tran tfall when v(x1.hold)=$&half fall=1 from=$&tx
meas tran va find vd at=$&ta
meas tran vb find vd at=$&tb
meas tran pb find vt at=$&tb

* ---- hold around the tsel edge -----------------------------------------------
* Late-window values (1.5 to 1.9 ns into the hold) of the last hold that ended
* before tsel rose, of the first whose late window starts after it, and of the
* hold four periods after that. The input is constant here: tsel_sample_mv is
* the disturbance of that first hold, tsel_shift_mv the lasting change of the
* held value once the buffer input hangs on the hold node. tsel sits at
* vddd/2 (unknown) until the first falling clk edge under reset, so its rise
* is searched from rst_n's release on.
meas tran tts when v(tsel)=$&half rise=1 from=10n
let kk = floor((tts - 1.05n) / tclk)
let phase = tts - 1.05n - kk * tclk
let before = kk - 1 + (phase gt 2n)
let after = kk + (phase gt 1.5n)
let s1 = 1.05n + before * tclk + 1.5n
let s2 = s1 + 0.4n
let u1 = 1.05n + after * tclk + 1.5n
let u2 = u1 + 0.4n
let w1 = u1 + 4 * tclk
let w2 = w1 + 0.4n
meas tran vs avg vd from=$&s1 to=$&s2
meas tran vu avg vd from=$&u1 to=$&u2
meas tran vw avg vd from=$&w1 to=$&w2
let tsel_phase_ns = phase * 1e9
let tsel_sample_mv = (vu - vw) * 1e3
let tsel_shift_mv = (vw - vs) * 1e3
echo "tsel_phase_ns = $&tsel_phase_ns"
echo "tsel_sample_mv = $&tsel_sample_mv"
echo "tsel_shift_mv = $&tsel_shift_mv"

* ---- figures -----------------------------------------------------------------
* No droop figure unless one clean stretched hold covers both reads and
* +150 to +250 mV is held at the first.
let fall_after = tfall - t0
let held_ok = (va gt 0.15) & (va lt 0.25)
let edges_ok = (hpre lt 0.2 * vddv) & (ha gt 0.8 * vddv) & (hb gt 0.8 * vddv) & (fall_after gt 1022n) & (fall_after lt 1046n)
let t0_ns = t0 * 1e9
let fall_ns = fall_after * 1e9
let held_mv = va * 1e3
echo "t0_ns = $&t0_ns"
echo "hold_fall_after_t0_ns = $&fall_ns"
echo "held_mv = $&held_mv"
if edges_ok & held_ok
  let droop_mv = abs(vb - va) * 1e3
  let pad_error_mv = abs(pb - vb) * 1e3
  echo "droop_mv = $&droop_mv"
  echo "pad_error_mv = $&pad_error_mv"
else
  echo "droop: no figure: one clean stretched hold around both reads ($&edges_ok) holding +150 to +250 mV ($&held_ok) is required"
end

* ---- trace through the hold, 4 ns apart ---------------------------------------
* linearize makes a new plot, so it comes after every figure.
let first = floor((t0 - 20n) / 10p)
set first = "$&first"
linearize vd vt
echo "# t_ns diff_v pads_v" > droop_trace.txt
let k = 0
while k < 271
  let j = $first + k * 400
  let tj = time[j] * 1e9
  let dj = vd[j]
  let pj = vt[j]
  echo "$&tj $&dj $&pj" >> droop_trace.txt
  let k = k + 1
end
.endc
.end
