* bw.sp  Track-mode bandwidth, source to held differential output
* ============================================================================
* Track mode as DC levels (hold 0, pcut 0, ncut vdd); loads 0.2 pF and 20 fF
* a side. The -3 dB point is taken against the gain at 1 MHz.
.param vincm=0.26
Vdd vdd 0 {vdd}
Iref iref 0 50u
Vsp sp 0 dc {vincm} ac 0.5
Vsn sn 0 dc {vincm} ac 0.5 180
Rsp sp vinp 50
Rsn sn vinn 50
Vh hold 0 0
Vpc pcut 0 0
Vnc ncut 0 {vdd}
Xb vdd 0 iref vbp vbn vbota vpark bias
Xp vdd 0 vinp vinn vgp vgn vbp pcut pfollower
Xs vdd 0 vgp vgn outp outn vbn hold ncut sfcore
Clp outp 0 0.2p
Cln outn 0 0.2p
Cmp outp 0 20f
Cmn outn 0 20f
.control
save outp outn
ac dec 50 1meg 20g
let h = db(v(outp) - v(outn))
meas ac g0 find h at=1meg
let lim = g0 - 3
meas ac f3 when h=lim fall=1
let bw_ghz = f3 / 1e9
echo "gain_lf_db = $&g0"
echo "bw_ghz = $&bw_ghz"
wrdata bw_response.txt h
.endc
.end
