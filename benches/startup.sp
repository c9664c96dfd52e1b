* startup.sp  Bias lines and first held sample after a supply ramp
* ============================================================================
.include $ROOT/cells/minthold.sp
.param vincm=0.26  ain=0.1  tclk=4n  tramp=1u  tclock=1.3u

* ---- supply ramp, reference current ------------------------------------------
* vdd rises from 0 in 1 us with the reference on. The sink gives its 50 uA only
* with compliance (a mirror's output), so iref cannot go below ground.
Vdd    vdd      0       dc {vdd} pwl(0 0 {tramp} {vdd})
Bref   iref     0       i = 50u * tanh(max(v(iref), 0) / 50m)

* ---- source, 100 ohm differential --------------------------------------------
Vsp    sp       0       {vincm + ain}
Vsn    sn       0       {vincm - ain}
Rsp    sp       vinp    50
Rsn    sn       vinn    50

* ---- clock, test path --------------------------------------------------------
* The clock starts 300 ns after the ramp ends. The test buffers are on, so
* vbota carries its load; the amux stays parked.
Vck    ck       0       pulse(0 {vdd} {tclock} 100p 100p {tclk/2-100p} {tclk})
Rck    ck       clk     50
Vst    stretch  0       0
Vts    tsel     0       0
Rte    vdd      tbuf_en 1k

* ---- loads -------------------------------------------------------------------
Clp    outp     0       0.2p
Cln    outn     0       0.2p
Ctp    testp    0       5p
Ctn    testn    0       5p

X1 vdd 0 vinp vinn outp outn clk iref stretch tsel tbuf_en testp testn minthold

.control
* ---- DC reference at the final supply, track mode ----------------------------
op
let d1 = v(x1.vbp)
let d2 = v(x1.vbn)
let d3 = v(x1.vbota)
let d4 = v(x1.vpark)
let d5 = v(iref)
let d6 = v(x1.xbias.vbnc)
set dc = ( $&d1 $&d2 $&d3 $&d4 $&d5 $&d6 )

* ---- ramp, then clocked ------------------------------------------------------
save outp outn x1.vbp x1.vbn x1.vbota x1.vpark iref x1.xbias.vbnc x1.hold x1.xclk.q
tran 20p 1.42u 0 100p

* bias lines 200 ns after the ramp ends, before the clock starts
meas tran r1 find v(x1.vbp) at=1.2u
meas tran r2 find v(x1.vbn) at=1.2u
meas tran r3 find v(x1.vbota) at=1.2u
meas tran r4 find v(x1.vpark) at=1.2u
meas tran r5 find v(iref) at=1.2u
meas tran r6 find v(x1.xbias.vbnc) at=1.2u
set names = ( vbp vbn vbota vpark iref vbnc )
set rd = ( $&r1 $&r2 $&r3 $&r4 $&r5 $&r6 )
let bias_error_mv = 0
let i = 1
foreach n $names
  let err = abs($rd[$&i] - $dc[$&i]) * 1e3
  echo "line $n: dc $dc[$&i] V, after the ramp $rd[$&i] V, error $&err mV"
  if err gt bias_error_mv
    let bias_error_mv = err
  end
  let i = i + 1
end

* hold and the stretch latch just before the clock starts
meas tran hold_pre find v(x1.hold) at=1.29u
meas tran q_pre find v(x1.xclk.q) at=1.29u
echo "hold_before_clock_v = $&hold_pre"
echo "latch_before_clock_v = $&q_pre"

* first held sample against the 25th, late window 1.5 to 1.9 ns into the hold
let vd = v(outp) - v(outn)
let t1 = 1.3u + 50p
let a1 = t1 + 1.5n
let a2 = t1 + 1.9n
let c1 = t1 + 4n + 1.5n
let c2 = t1 + 4n + 1.9n
let b1 = t1 + 24 * 4n + 1.5n
let b2 = t1 + 24 * 4n + 1.9n
meas tran h1 avg vd from=$&a1 to=$&a2
meas tran h2 avg vd from=$&c1 to=$&c2
meas tran h25 avg vd from=$&b1 to=$&b2
let held_mv = h25 * 1e3
let first_mv = h1 * 1e3
let first_sample_error_mv = abs(h1 - h25) * 1e3
let second_sample_error_mv = abs(h2 - h25) * 1e3
echo "first_held_mv = $&first_mv"
echo "held_mv = $&held_mv"
echo "bias_error_mv = $&bias_error_mv"
echo "first_sample_error_mv = $&first_sample_error_mv"
echo "second_sample_error_mv = $&second_sample_error_mv"
.endc
.end
