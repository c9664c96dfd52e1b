* ============================================================================
* minthold.sp  Track-and-hold top, both sides and the test path
* ============================================================================
* Benches include this file; signoff supplies the leaf blocks, so it is never
* listed in a configuration. The wire loads are estimates (0.1 fF/um of Metal2)
* of the runs between blocks: clock lines about 100 um, hold nodes 50 um.
.subckt minthold vdd vss vinp vinn outp outn clk iref stretch tsel tbuf_en testp testn
Xbias vdd vss iref vbp vbn vbota vpark bias
Xpf vdd vss vinp vinn vgp vgn vbp pcut pfollower
Xsf vdd vss vgp vgn outp outn vbn hold ncut sfcore
Xclk vdd vss clk stretch hold pcut ncut clkgen
Xmuxp vdd vss outp vpark tsel yp amux
Xmuxn vdd vss outn vpark tsel yn amux
* test buffers: unity gain, each driving its pad
Xbufp vdd vss yp testp testp vbota tbuf_en ota
Xbufn vdd vss yn testn testn vbota tbuf_en ota
* Wire loads between blocks. The clock lines' wiring inside clkgen and sfcore,
* up to their ports, is in their extracted netlists and is not repeated here.
Xwh hold vss cparasitic c=10f
Xwpc pcut vss cparasitic c=10f
Xwnc ncut vss cparasitic c=10f
Xwop outp vss cparasitic c=5f
Xwon outn vss cparasitic c=5f
.ends minthold
