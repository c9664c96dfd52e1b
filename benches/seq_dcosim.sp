* ============================================================================
* seq_dcosim.sp  Sequencer in Icarus through d_cosim, for benches
* ============================================================================
* A bench stand-in until the flow's netlist in the kit's cells replaces it; it
* is no part of the IP. It runs build/rtl/seq.vvp (make rtl) and needs .param
* vddd. Every bridge delay is set, because XSPICE defaults to 1 ns. clk to
* stretch is about 0.25 ns: input bridge, d_cosim and output edge, 100 ps each.
.subckt seq_dcosim clk rst_n test_en start stretch tsel tbuf_en busy params: hold_cycles=260

* ---- hold_cycles as 16 constant bits -----------------------------------------
Vhc15 hc15 0 {vddd*(floor(hold_cycles/2**15) - 2*floor(hold_cycles/2**16))}
Vhc14 hc14 0 {vddd*(floor(hold_cycles/2**14) - 2*floor(hold_cycles/2**15))}
Vhc13 hc13 0 {vddd*(floor(hold_cycles/2**13) - 2*floor(hold_cycles/2**14))}
Vhc12 hc12 0 {vddd*(floor(hold_cycles/2**12) - 2*floor(hold_cycles/2**13))}
Vhc11 hc11 0 {vddd*(floor(hold_cycles/2**11) - 2*floor(hold_cycles/2**12))}
Vhc10 hc10 0 {vddd*(floor(hold_cycles/2**10) - 2*floor(hold_cycles/2**11))}
Vhc9  hc9  0 {vddd*(floor(hold_cycles/2**9)  - 2*floor(hold_cycles/2**10))}
Vhc8  hc8  0 {vddd*(floor(hold_cycles/2**8)  - 2*floor(hold_cycles/2**9))}
Vhc7  hc7  0 {vddd*(floor(hold_cycles/2**7)  - 2*floor(hold_cycles/2**8))}
Vhc6  hc6  0 {vddd*(floor(hold_cycles/2**6)  - 2*floor(hold_cycles/2**7))}
Vhc5  hc5  0 {vddd*(floor(hold_cycles/2**5)  - 2*floor(hold_cycles/2**6))}
Vhc4  hc4  0 {vddd*(floor(hold_cycles/2**4)  - 2*floor(hold_cycles/2**5))}
Vhc3  hc3  0 {vddd*(floor(hold_cycles/2**3)  - 2*floor(hold_cycles/2**4))}
Vhc2  hc2  0 {vddd*(floor(hold_cycles/2**2)  - 2*floor(hold_cycles/2**3))}
Vhc1  hc1  0 {vddd*(floor(hold_cycles/2**1)  - 2*floor(hold_cycles/2**2))}
Vhc0  hc0  0 {vddd*(hold_cycles - 2*floor(hold_cycles/2))}

* ---- analog to digital at vddd/2 ---------------------------------------------
Ain [clk rst_n test_en start hc15 hc14 hc13 hc12 hc11 hc10 hc9 hc8 hc7 hc6 hc5 hc4 hc3 hc2 hc1 hc0]
+ [d_clk d_rst_n d_test_en d_start d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] seq_in
.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p

* ---- sequencer, one input and one output vector -------------------------------
Aseq [d_clk d_rst_n d_test_en d_start d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [d_stretch d_tsel d_tbuf_en d_busy] seq_vvp
.model seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"] delay=100p

* ---- digital to analog, 0 to vddd ---------------------------------------------
* An unknown output sits at vddd/2. The 500 ohm stands for a small cell's drive.
Aout [d_stretch d_tsel d_tbuf_en d_busy] [st_o tsel_o tbuf_en_o busy_o] seq_out
.model seq_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p
Rst  st_o      stretch 500
Rtsl tsel_o    tsel    500
Rtbf tbuf_en_o tbuf_en 500
Rbsy busy_o    busy    500
.ends seq_dcosim
