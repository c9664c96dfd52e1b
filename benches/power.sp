* power.sp  Supply power with the test buffers on
* ============================================================================
.include $ROOT/cells/minthold.sp
.include $ROOT/benches/seq_dcosim.sp
.param vincm=0.26  ain=0.1  fin=121.09375e6  tclk=4n  tdel=1n

* ---- source, 100 ohm differential, 400 mVpp ----------------------------------
Vsp    sp       0       sin({vincm} {ain} {fin} 0 0 0)
Vsn    sn       0       sin({vincm} {-ain} {fin} 0 0 0)
Rsp    sp       vinp    50
Rsn    sn       vinn    50

* ---- supply, clock, reference ------------------------------------------------
Vdd    vdd      0       {vdd}
Vck    ck       0       pulse(0 {vdd} {tdel} 100p 100p {tclk/2-100p} {tclk})
Rck    ck       clk     50
Iref   iref     0       50u

* ---- sequencer ---------------------------------------------------------------
* test_en without start: the buffers read the hold nodes at 250 MS/s. The
* sequencer runs in Icarus, so its own power is left to the flow.
Vrst   rst_n    0       pwl(0 0 10n 0 10.1n {vddd})
Vten   test_en  0       pwl(0 0 12n 0 12.1n {vddd})
Vstart start    0       0
Xseq   clk rst_n test_en start stretch tsel tbuf_en busy seq_dcosim hold_cycles=260

* ---- loads -------------------------------------------------------------------
Clp    outp     0       0.2p
Cln    outn     0       0.2p
Ctp    testp    0       5p
Ctn    testn    0       5p

X1 vdd 0 vinp vinn outp outn clk iref stretch tsel tbuf_en testp testn minthold

.control
save vdd vdd#branch tsel tbuf_en
tran 10p 402n 0 20p
let tclk = 4n

* ---- tsel edge against the clock ---------------------------------------------
* 0 to 2 ns after the rising clock crossing is hold, 2 to 4 ns track
meas tran vddv find v(vdd) at=1n
let half = vddv / 2
* tsel is unknown (vddd/2) until the first falling clk edge under reset
meas tran tts when v(tsel)=$&half rise=1 from=10n
let kk = floor((tts - 1.05n) / tclk)
let phase = tts - 1.05n - kk * tclk
let tsel_phase_ns = phase * 1e9
echo "tsel_phase_ns = $&tsel_phase_ns"

* ---- average power over 40 whole periods -------------------------------------
* from period 60 on, once the pads have settled
let p1 = 1n + 60 * tclk
let p2 = p1 + 40 * tclk
meas tran tsel_at find v(tsel) at=$&p1
meas tran tbuf_at find v(tbuf_en) at=$&p1
let pw = -v(vdd) * i(vdd)
meas tran pavg avg pw from=$&p1 to=$&p2
let power_mw = pavg * 1e3
if (tsel_at gt 0.6) & (tbuf_at gt 0.6)
  echo "power_mw = $&power_mw"
else
  echo "power: the test path was not on over the window; no figure"
end
.endc
.end
