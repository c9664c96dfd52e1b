# minthold datasheet

Differential track-and-hold front end for a 250 MS/s pipelined ADC, IHP SG13G2.

## 1 Description

minthold samples a 400 mVpp differential input near Nyquist at 250 MS/s and holds it on cap_cmim capacitors for
the first stage of a pipelined ADC on a lidar receiver chip. Every device is an sg13_lv transistor or one of the
kit's passives, and the circuit works from 1.14 to 1.26 V and from -20 to 85 C.

A pMOS source follower (pSF) drives a switched nMOS source follower (nSF) onto the hold capacitors C_H. At the
rising clock edge, pull-down switches S1 ground the nSF gates, and the current sources of both followers are cut.
Three hold-mode effects then make a third-order term of the held value opposite to the followers' track-mode one
(time-divided post-distortion cancellation): the charge of a cross-coupled MOS-capacitor pair Cx, whose gates S1
grounds, the nSF's turn-off along S1's slope, and the charge the cut nSF current source (nCS) draws from the hold
node as its gate line falls. A second pull-down S1b, two inverter delays after S1, ends vgp's fall once the nSF is
off. The nSF's own gate-source pedestal, the reference's main term, is negligible here. Once the nSF is off, a
capacitor Ck on each hold node lifts both nodes in common mode, so that they hold about 0.06 V above their track
level, where the off follower leaks less. The technique follows "An Active Track and Hold Circuit With Linearity
Enhancement Technique and Its Analysis Using Volterra Series", IEEE Access, 2024 (Sections III and IV).

At the worst of the four corners the extracted circuit reaches 73.88 dBc of SFDR with the held HD3 3.75 dB below the
track value's, 1.255 GHz of track-mode bandwidth and 1.670 mV of droop over a 1 us test-mode hold without mismatch.
The noise estimate is at most 157.4 uV rms, and the power at tt is 5.00 mW with the test buffers on (run [1],
section 4). The sidebands of supply ripple beside a full-scale tone miss a project row of the design at ss_hot. With
the kit's mismatch one of 8 samples at ff_hot droops 4.019 mV. The model meets its row at tt, and is beyond 3 dB of
the transistors at ss_cold and ff_hot (section 4.5).

A test mode stretches one hold to a programmed number of clock periods and routes the held nodes through
unity-gain buffers to the test pads. A synthesisable SystemVerilog sequencer orders the test path and the
stretched hold.

The block diagram below shows the positive side. The negative side mirrors it, and Cx crosses between the two.

```
            vdd                    vdd
             |                      |
  vbp,pcut -[pCS]                  [nSF]  drain vdd, gate vgp, source outp
             |                      |
             +------ vgp ----+------|
             |               |      +------ outp --+-- C_H (cap_cmim, 4 units)
 vinp -50R--[pSF]           [S1]-hold       |      +-- Ck to kick (hold-mode lift, 4 units)
             |  well = vgp   |              |      +-- 0.2 pF (ADC)
            vss             vss      vbn -[nCS]    +-- amux (tsel) -- ota (unity gain) -- testp, 5 pF
                                            |
                                   ncut -[cut switch]  (at the source of nCS)
                                            |
                                           vss
 Cx (MOS capacitors): vgp to outn, vgn to outp
 S1b (second pull-down of vgp, gate kick): ends vgp's fall once the nSF is off
 clk, stretch -> [clkgen] -> hold, pcut, ncut          iref -> [bias] -> vbp, vbn, vbota, vpark
 test_en, start, hold_cycles[15:0], rst_n -> [seq] -> stretch, tsel, tbuf_en, busy
```

The blocks are listed below. Each analog block is one hand-written subcircuit in `cells/`.

| block | file | function |
|---|---|---|
| bias | cells/bias.sp | vbp, vbn, vbota and vpark from the 50 uA reference, each leg copying its output at the output's Vds |
| pfollower | cells/pfollower.sp | pSF pair, each in its own n-well tied to its source, with cut current sources (pCS) |
| sfcore | cells/sfcore.sp | the drawn core: nSF pair, cut current sources (nCS), S1, Cx, C_H, Ck and its kick driver |
| clkgen | cells/clkgen.sp | hold, pcut and ncut from clk, with the stretch latch |
| amux | cells/amux.sp | selects the hold node or vpark for each test buffer |
| ota | cells/ota.sp | two-stage Miller OTA, unity-gain test buffer into the pad |
| minthold | cells/minthold.sp | the top, both sides and the test path |
| seq | rtl/seq.sv | test-mode sequencer |

## 2 Pins

The top cell `minthold` has the ports below, in netlist order.

| pin | direction | domain | description |
|---|---|---|---|
| vdd | supply | analog | 1.14 to 1.26 V |
| vss | ground | analog | |
| vinp, vinn | input | analog | differential input, common mode 0.26 V, from a 50 ohm source a side |
| outp, outn | output | analog | hold nodes, each loaded by the ADC's 0.2 pF |
| clk | input | vdd logic | sampling clock, tracking while low and holding while high, sampled on the rising edge |
| iref | input | analog | reference current, 50 uA drawn out of the pin to vss |
| stretch | input | vdd logic | from seq, keeps hold high past the clock, taken only while clk is high |
| tsel | input | vdd logic | from seq, connects each hold node to its test buffer (low parks the buffer input at vpark) |
| tbuf_en | input | vdd logic | from seq, biases the test buffers (low cuts their current) |
| testp, testn | output | analog | test pads, unity-gain copies of outp and outn, 5 pF each |

The sequencer `seq` runs on the standard-cell supply vddd and shares clk with the top. Its ports are listed below.

| pin | direction | description |
|---|---|---|
| clk | input | the sampling clock |
| rst_n | input | synchronous reset, active low |
| test_en | input | enters test mode, turning the test path on and then selecting it |
| start | input | asks for one stretched hold once the test path has settled, and must fall before the next |
| hold_cycles[15:0] | input | length of the stretched hold in clock periods (0 takes start without a hold) |
| stretch | output | to the top's stretch |
| tsel | output | to the top's tsel, registered on clk's falling edge |
| tbuf_en | output | to the top's tbuf_en, registered on clk's falling edge |
| busy | output | high from stretch's rise to one period after its fall |

## 3 Operating conditions

The circuit is specified and simulated under the conditions below.

| parameter | min | typ | max | unit | condition |
|---|---|---|---|---|---|
| supply vdd | 1.14 | 1.2 | 1.26 | V | vddd equal to vdd in the benches |
| temperature | -20 | 27 | 85 | C | |
| input common mode | | 0.26 | | V | both inputs, set by the headroom of the signal path |
| input amplitude | | | 400 | mVpp | differential, 100 mV peak a side |
| source impedance | | 100 | | ohm | differential, 50 ohm a side |
| clock frequency | | 250 | | MHz | 50 % duty |
| clock edges | | 100 | | ps | from 0 to vdd through 50 ohm |
| reference current | | 50 | | uA | sunk from iref |
| load on each hold node | | 0.2 | | pF | the ADC's first stage |
| load on each test pad | | 5 | | pF | |

Every figure is simulated at the four corners below, which are those of the specification's limits. The
passives follow the process, with the worst-case resistors and capacitors at the slow corners and the best-case
ones at ff_hot.

| corner | MOS | vdd (V) | temperature (C) | resistors, capacitors |
|---|---|---|---|---|
| tt | typical | 1.20 | 27 | typical |
| ss_cold | slow | 1.14 | -20 | wcs |
| ss_hot | slow | 1.14 | 85 | wcs |
| ff_hot | fast | 1.26 | 85 | bcs |

## 4 Electrical characteristics

The figures below come from the runs listed here. typ is the tt corner, and min and max are the least and greatest
of the four corners, with the corner in brackets. A figure taken at fewer corners, or from a mismatch run, says so
in its condition.

| run | what was run |
|---|---|
| [1] | `.ci/run` on a clean clone of commit b29f3bc, 2026-12-23, beside a copy of the shared folder: `signoff run` of signoff/clkgen.toml, signoff/minthold.toml and signoff/sfcore.toml, with sfcore and clkgen drawn and extracted (exit 0, 31.2 minutes wall and 229 CPU-minutes on 8 cores shared with other runs; the README's results) |
| [2] | the signoff sim runs of `make datasheet_runs` (build/datasheet/), 2026-12-23, on the circuit of run [1], five at a time, with the benches writing their records: sfdr at tt and ff_hot, bw at the four corners, psrr with CI's 10 mismatch samples at tt, ripple at tt and ss_hot, droop at tt, ss_hot and ff_hot |
| [3] | `make crossings` on the circuit of commit 89ed53a, 2026-12-22, with the sfdr bench also at ss_cold_bcs, ff_hot_lv and ff_hot_wcs (docs/design-notes.md, section Crossings) |
| [4] | `make cancel_attempts`, 2026-12-22, on the cells before the cancellation's retune (commit e2548d1) and on the final cells, the circuit of commit 89ed53a (docs/design-notes.md, section 1) |
| [5] | `.ci/run` on a clean clone of commit eaf3081 beside the shared folder, with clkgen drawn and extracted before its edge widths: `signoff run` of signoff/clkgen.toml, signoff/minthold.toml and signoff/sfcore.toml |
| [6] | `make signoff` on commit ce0150a, with clkgen at its edge widths, drawn and extracted: `signoff run` of the three configurations |
| [7] | `signoff sim signoff/minthold.toml droop --corner ff_hot --samples 8 -j 7 --out build/droop_samples`, 2026-12-24, on the circuit of run [1]: the droop bench at ff_hot without mismatch and with 8 fixed-seed samples of the kit's mismatch (docs/design-notes.md, section 6) |
| [8] | a copy of benches/buffer_loop.sp with each 1 kohm input resistor replaced by the amux (tsel high, park on the copy's vpark), `signoff sim signoff/minthold.toml buffer_loop --schematic` at the four corners, 2026-12-24, on the circuit of run [1]; the copy is not kept (docs/design-notes.md, section 3) |

In run [1] signoff/sfcore.toml ends SIGNOFF PASS. signoff/minthold.toml ends SIGNOFF OPEN with ripple_sidebands
missed at ss_hot, and signoff/clkgen.toml with the planted x-strap fault not caught, both listed in signoff/pending.
Between commits ce0150a and b29f3bc only the model changed, so runs [1] and [6] simulate the same circuit, and
every figure this datasheet took from run [6] reads the same in run [1]. Run [2] reads the figures of run [1] to
the digits printed (80.08 and 73.88 dBc of SFDR at tt and ff_hot). CI on clean clones of commit 9489647 (the model
bench without its pfollower-and-core step) reads the same figures again.

Run [3] and the final cells of run [4] are the circuit of commit 89ed53a. Its core is the one of run [1], but its
clkgen was a schematic with estimated wire loads, and those figures have not been rerun with clkgen drawn. CI on
that commit read 79.19 dBc of SFDR at tt and 74.14 dBc at ff_hot, against 80.08 and 73.88 dBc in run [1].

The view of each figure is given as E, S or M. E is the switched-follower core and clkgen extracted from their
layouts (capacitance only) inside the rest of the circuit, whose blocks are schematics with junction areas and the
estimated wire loads between blocks. S is the schematic of the block alone. M is the model (minthold/volterra.py)
with its coefficients fitted from the extracted circuit at the corner.

### 4.1 Sampling and linearity

The held-sample figures are taken at fs = 250 MS/s with 400 mVpp at 121.09 MHz (31/64 fs) on a 64-hold
coherent record. Each hold is read three times: the track value 30 ps after the clock's 50 % crossing, before the
hold edge (101 to 158 ps after the crossing at vdd / 2 over the corners), and the held value early (0.6 to 0.9 ns)
and late (1.5 to 1.9 ns). The late reading is the held value, and the change between the two hold readings counts
as error in SINAD. The cancellation is the track value's HD3 less the held value's; the hold-mode term is the held
third harmonic less the track one, as phasors, with its phase against the track term.

| parameter | condition | min | typ | max | unit | limit | view, run |
|---|---|---|---|---|---|---|---|
| SFDR | | 73.88 (ff_hot) | 80.08 | 80.08 (tt) | dBc | >= 62, >= 70 (project row) | E [1] |
| SFDR with mismatch | worst of 10 samples, tt | 78.78 | | | dBc | >= 58 | E [1] |
| SFDR, stretch goal | tt | | 80.08 | | dBc | >= 70 | E [1] |
| SFDR at the crossings | sf and fs at 1.14 V, -20 C and 1.26 V, 85 C, ss_cold with bcs, ff_hot at 1.14 V and with wcs | 69.66 (sf, 1.26 V, 85 C) | | 90.34 (fs, 1.26 V, 85 C) | dBc | >= 66 (crossings) | E [3] |
| cancellation | track HD3 less held HD3 | 3.75 (ff_hot) | 5.04 | 9.85 (ss_cold) | dB | >= 3 | E [1] |
| cancellation with mismatch | 10 samples, tt | 3.42 | | 7.39 | dB | open (section 4.5) | E [1] |
| cancellation with mismatch | first 3 samples of the same series, ff_hot | 3.24 | | 3.94 | dB | | E, signoff sim sfdr --corner ff_hot --samples 3, 2026-12-22, circuit of commit 89ed53a |
| cancellation at the crossings | as SFDR at the crossings | -1.20 (fs, 1.14 V, -20 C) | | 14.54 (fs, 1.26 V, 85 C) | dB | open (section 4.5) | E [3] |
| track HD3 | 30 ps after the clock's crossing | -75.04 (tt) | -75.04 | -69.24 (ss_hot) | dBc | | E [1] |
| hold-mode term | size, phase against the track term | -79.02 at -169.7 deg (ff_hot) | -71.92 at 162.9 deg | -70.62 at 161.2 deg (ss_cold) | dBc | | E [1] |
| SINAD | early-to-late change counted | 55.95 (ss_cold) | 65.95 | 67.30 (ff_hot) | dB | >= 50 | E [1] |
| HD3 | | -80.08 (tt) | -80.08 | -73.88 (ff_hot) | dBc | | E [1] |
| HD2 | | -100.56 (ss_cold) | -95.30 | -91.38 (ff_hot) | dBc | | E [1] |
| gain at 121 MHz | held output over the source's open-circuit voltage | -3.22 (ff_hot) | -2.87 | -2.63 (ss_cold) | dB | | E [1] |
| change inside a hold | rms, early to late reading | 0.037 (ff_hot) | 0.050 | 0.166 (ss_cold) | mV | <= 0.2 | E [1] |
| hold-entry common-mode step | mean | 51.90 (ff_hot) | 55.51 | 72.75 (ss_hot) | mV | | E [1] |
| track-mode bandwidth | -3 dB from the 100 ohm source to outp - outn | 1.255 (ss_hot) | 1.582 | 1.637 (ss_cold) | GHz | >= 1 | E [1] |
| track-mode gain | 1 MHz, outp - outn over the source's open-circuit voltage | -2.163 (ss_hot) | -2.024 | -1.983 (ss_cold) | dB | | E [1] |
| clocked response | held 1023 MHz tone against one at 117 MHz | -2.217 (ss_hot) | -1.392 | -1.342 (ss_cold) | dB | >= -3 | E [1] |
| output noise | differential, track-mode .noise plus 2kT/C on the simulated hold-node capacitance, an upper bound | 126.7 (ss_cold) | 141.4 | 157.4 (ff_hot) | uV rms | <= 200 | E and M, estimate [1] |
| FoM_SFDR | SFDR + 10 log(fs / 2P), fs = 250 MS/s, P at tt (5.00 mW) | 177.9 (ff_hot) | 184.1 | | dB | | E [1] |
| model SFDR against the transistors | abs difference, tt (model 78.06 dBc, transistors 79.53 dBc) | | 1.47 | | dB | <= 3 | M [1] |
| model HD3 residue against the transistors | phase difference, tt | | 2.50 | | deg | <= 30 (project row) | M [1] |
| nSF track current | late in a clocked track phase | 1023 (ss_cold) | 1143 | 1176 (ff_hot) | uA | >= 900 | E [1] |
| pCS track current | late in a clocked track phase | 1008 (ss_cold) | 1090 | 1165 (ff_hot) | uA | >= 900 | E [1] |

Before the cancellation's retune (commit e2548d1, run [4]) the SFDR read 65.86 dBc at ff_hot and 76.83 dBc at tt,
with 0.58 and 4.67 dB of cancellation, and the power 4.49 mW (power bench, CI on commit b6c72bb), so FoM_SFDR was
170.3 dB at the worst corner and 181.3 dB at tt. The retune cost 0.05 mW (4.54 mW, CI on commit 89ed53a), and
clkgen's edge widths 0.44 mW (4.56 mW in run [5], 5.00 mW in run [1]). The mismatch statistics of 100 samples were
taken on the circuit of commit d9a9dca, before the retune, and are not repeated here (docs/design-notes.md, section
Mismatch runs).

The noise figure counts the follower's own noise twice, once in the track-mode integral and again through kT/C,
because ngspice has no periodic noise analysis. It is an estimate and an upper bound. Its kT/C term is the
model's, on the hold node's capacitance simulated in hold at the corner (1514 fF at tt).

### 4.2 Supply

The supply figures are listed below. PSRR is taken with zero input, where only mismatch makes a differential
ripple, so its row runs with the kit's mismatch models. The ripple rows take 25 mV at 11.72 MHz on vdd with
400 mVpp at 121.09 MHz in, on a record of 64 holds, and the clock source stays clean.

| parameter | condition | min | typ | max | unit | limit | view, run |
|---|---|---|---|---|---|---|---|
| PSRR | 25 mV at 10 MHz on vdd, zero input, worst of 10 samples, tt | 50.80 | | | dB | >= 40 | E [1] |
| PSRR | the same at ss_cold, ss_hot and ff_hot, worst of 10 samples at each | 51.84 (ss_hot) | | 53.16 (ff_hot) | dB | | E [3] |
| ripple common-mode rejection | common mode of the held output, 10 samples, tt | 17.84 | | 18.13 | dB | | E [1] |
| ripple sidebands | larger sideband of the held record, below the tone | 58.15 (ss_hot) | 62.21 | 66.04 (ff_hot) | dBc | >= 62 at tt and ss_hot, not met at ss_hot | E [1] |
| hold edge movement | peak to peak over the record, at half the supply | 0.14 (ff_hot) | 0.90 | 2.10 (ss_cold) | ps | <= 3 | E [1] |
| power | tt, test buffers on | | 5.00 | | mW | <= 11 | E [1] |

The ripple bench splits each record's sidebands into a gain part (the upper sideband and the conjugate of the
lower add) and a time part (they cancel). The track value is read 30 ps after the clock's crossing, before hold
rises, so its parts are those of the track path alone. The figures below are in dBc.

| corner | track gain | track time | held gain | held time | hold edge slope (ps/V) | run |
|---|---|---|---|---|---|---|
| tt | -64.67 | -65.69 | -82.77 | -62.91 | -17.7 | E [1] |
| ss_cold | -58.50 | -59.10 | -64.13 | -64.12 | -41.4 | E [1] |
| ss_hot | -59.88 | -61.32 | -65.93 | -60.81 | -32.6 | E [1] |
| ff_hot | -66.61 | -66.52 | -81.14 | -67.52 | +2.1 | E [1] |

The hold cancels most of the track path's gain part and adds a time part of its own, from the clock path: the
hold edge, S1's fall of vgp and the pCS cut move with the supply. clkgen's edge widths cut the edge's slope about
3.5 times (-72.0 to -17.7 ps/V at tt, -125.5 to -32.6 ps/V at ss_hot, run [5] against run [1]), which met the row
at tt. At ss_hot the sampling instant still moves 8.5 ps peak to peak while the edge moves 1.6 ps (run [1]), from
S1's slow fall of vgp against the pCS current. The track path's parts come from the pCS, the nSF drain and the nMOS
bias legs. The terms partly cancel, so a trace with one group of devices at a time on a clean supply meets the row
at ss_hot only with all four taken out together (`make ripple_trace` on the cells of commit 2ac91e9, with a
schematic core and clkgen a schematic with wire loads, docs/design-notes.md, section 1).

![Ripple sidebands at tt and ss_hot](ripple_sidebands.png)

The plot is drawn by `make plots` from the ripple records of run [2] at tt and ss_hot.

### 4.3 Hold, test path and start-up

The figures of the stretched hold and the test path are listed below. Droop is read inside a test-mode hold of
hold_cycles = 260 (section 6).

| parameter | condition | min | typ | max | unit | limit | view, run |
|---|---|---|---|---|---|---|---|
| droop | +135 mV a side in (+270 mV differential, 187.4 mV held at ff_hot [7]), no mismatch, reads at t0 + 22 ns and t0 + 1022 ns | 0.0897 (tt) | 0.0897 | 1.670 (ff_hot) | mV | <= 3 | E [1] |
| droop | as above, ff_hot, 8 fixed-seed samples of the kit's mismatch | 0.0725 | | 4.019 | mV | open (section 4.5) | E [7] |
| droop | ff, 1.14 V, 85 C, bcs | | | 1.99 | mV | | E [3] |
| pad readback error | (testp - testn) - (outp - outn) at the second read | 0.0621 (ff_hot) | 0.1431 | 0.1736 (ss_hot) | mV | <= 10 | E [1] |
| test buffer phase margin | unity gain into 5 pF, input through 1 kohm in place of the amux, least of 0.30, 0.32 and 0.56 V in | 79.23 (ff_hot) | 88.32 | 96.61 (ss_cold) | deg | >= 60 | S [1] |
| test buffer phase margin | as above with the amux in place, least at 0.56 V in | 68.32 (ss_cold) | 76.44 | 76.44 (tt) | deg | >= 60 | S [8] |
| test buffer tail margin | Vds - Vdsat, least of 0.30, 0.32 and 0.56 V in | 65.41 (ss_cold) | 188.8 | 330.3 (ff_hot) | mV | >= 50 | S [1] |
| bias error after start-up | vdd ramped in 1 us, 200 ns after the ramp, ss_cold and ff_hot only | | | < 0.001 | mV | <= 5 | E [1] |
| first sample after start-up | against the 25th, ss_cold and ff_hot only | 0.0072 (ff_hot) | | 0.0493 (ss_cold) | mV | <= 0.5 | E [1] |

### 4.4 Clock and bias

The clock figures are taken with clkgen driving the real switch gates of the signal path, and the headroom
figures late in a clocked track phase at both input peaks.

| parameter | condition | min | typ | max | unit | limit | view, run |
|---|---|---|---|---|---|---|---|
| skew of hold against ncut | abs, at vdd / 2 | 0.168 (tt) | 0.168 | 0.729 (ff_hot) | ps | <= 3 | E [1] |
| pcut after hold | at the sampling edge | 30.28 (ff_hot) | 37.16 | 51.19 (ss_hot) | ps | >= 0 | E [1] |
| non-overlap | hold falling to the sources switching on | 70.72 (ff_hot) | 93.15 | 131.1 (ss_hot) | ps | >= 50 | E [1] |
| hold glitches | stretch rising and falling through the latch | 0 | 0 | 0 | edges | 0 | E [1] |
| pCS margin | Vds - Vdsat, ss_cold only | 59.58 | | | mV | >= 50 | E [1] |
| nCS margin | Vds - Vdsat, ss_cold only | 143.7 | | | mV | >= 50 | E [1] |
| nCS margin | mos_sf crossing: sf, 1.14 V, -20 C | 74.8 | | | mV | >= 50 | E [3] |
| nCS margin | sf, 1.26 V, 85 C | 26.7 | | | mV | 50, listed | E [3] |

### 4.5 Unmet rows and open items

The rows and findings below are open in this edition. Each stands in signoff/pending with its reason.

| item | best figure | limit or target | status |
|---|---|---|---|
| ripple_sidebands (project row) | 62.21 dBc at tt, 58.15 dBc at ss_hot [1] | >= 62 dBc at tt and ss_hot | Met at tt, not at ss_hot. The hold adds a time term, because the sampling instant follows the pCS cut and S1's fall of vgp, whose speed moves with the supply (section 4.2). clkgen's edge widths, kept, cut the edge's part. None of the other recorded attempts is kept (`make attempts`, group f3, on the cells of commit 2ac91e9, clkgen a schematic with wire loads). |
| cancellation between the corners | -1.20 dB at fs, 1.14 V, -20 C; -0.33 dB at sf, 1.14 V, -20 C; -0.40 dB at ss_cold with bcs; 2.90 dB at sf, 1.26 V, 85 C | 3 dB (the row holds the four corners) | Open. SFDR stays at 69.66 dBc or more there [3]. |
| cancellation with mismatch | 3.42 dB in sample 7 of 10 at tt [1] | 3 dB (the row holds the four corners without mismatch) | Listed as cancellation_mismatch. Every sample of run [1] is above 3 dB, against 2.57 dB in the same sample with clkgen a schematic (cells of commit 491b719), and sfdr_mismatch is met. |
| nCS margin at the hot fast-pMOS crossing | 26.7 mV at sf, 1.26 V, 85 C | 50 mV, required at ss_cold and mos_sf only (both met) | Listed. SFDR there is 69.66 dBc [3]. |
| hold change at a crossing | 0.205 mV at ss_cold with bcs [3] | 0.2 mV (the row holds the four corners) | Open, with the gate line's tail (hold_tail). |
| model terms (open item model_terms) | SFDR 3.19 dB from the transistors at ss_cold and 8.10 dB at ff_hot (`make model_corners`, 2026-12-23) | 3 dB at every corner (model_agreement holds tt only) | Open. The model is beyond 3 dB on SFDR at ss_cold and ff_hot, listed as model_terms. At ff_hot the core's held step is larger than the transistors' hold-mode term (section 8). |
| droop with mismatch | 4.019 mV in sample 1 of 8 at ff_hot [7] | 3 mV (the droop row holds ff_hot without mismatch) | Listed as droop_mismatch. Without mismatch the same run reads 1.670 mV, and the other seven samples 0.0725 to 1.738 mV. The cause is not traced. |
| ripple common-mode rejection | 17.84 dB at tt, worst of 10 samples [1] | 20 dB (design target) | Open. The differential psrr row is met. |
| off-core leakage difference | 15.48 nA at ff_hot (`make leakage`, 2026-12-22, circuit of commit 89ed53a) | 1 nA (design target) | Open. The droop row is met. |
| vgp capacitance | 749 fF at ss_cold (headroom bench) [1] | 0.2 pF (design target) | Open. Both bandwidth rows are met. |

## 5 Typical performance curves

The curves below are drawn by `make plots` (docs/plots.py) from the records of run [2], on the circuit of run [1],
whose figures they read to the digits printed. The spectra are measured with minthold/spectrum.py, the code that
the sfdr bench uses.

![Held-sample spectrum at tt](spectrum_tt.png)

The held-sample spectrum at tt. HD3 sets the SFDR, and HD2 and the other spurs lie below -90 dBc.

![Held-sample spectrum at ff_hot](spectrum_ff_hot.png)

The held-sample spectrum at ff_hot, the worst SFDR corner. HD3 rises to -73.88 dBc, while HD2 stays at -91.38 dBc.

![Track-mode response at the four corners](track_response.png)

The track-mode response from the source to the differential hold node at the four corners, with each -3 dB point
marked. ss_hot is the slowest corner.

![Held output with 25 mV of supply ripple and zero input](psrr.png)

The held output over one period of 25 mV, 10 MHz ripple on vdd with zero input, for CI's 10 mismatch samples at
tt. The upper panel shows the differential held value of each sample, without its offset, and the lower panel
the common mode of the worst sample against the ripple.

![Ripple sidebands beside a full-scale tone](ripple_sidebands.png)

The held-sample spectrum with 25 mV of 11.72 MHz ripple on vdd and 400 mVpp at 121.09 MHz, at tt and ss_hot. The
sidebands at fin - fr and fin + fr (bins 28 and 30, the upper one folded about fs / 2) meet the project row's
-62 dBc at tt (-62.21 dBc) and miss it at ss_hot (-58.15 dBc).

![Droop over the 1 us test-mode hold](droop.png)

The held differential value through the stretched hold at tt, ss_hot and ff_hot, referred to its value at the
first read. The dotted lines mark the two reads of the droop bench.

## 6 Test mode and timing

In normal operation the circuit tracks while clk is low and holds while clk is high, and the rising edge is the
sampling instant. clkgen makes hold and ncut from one final complementary stage, so S1 grounds the nSF gates and
the nCS source is cut on the same edge (skew in section 4.4). pcut follows hold, so the pSF current is cut only
after S1 starts pulling its node down. At the end of the hold, hold falls at least 50 ps before the current
sources switch on again.

The test mode holds one sample for hold_cycles clock periods and reads it at the pads. The sequence below is the
one that rtl/seq.sv makes, counted in clock periods T (4 ns).

| step | event | timing |
|---|---|---|
| 1 | test_en is taken at a rising clk edge | |
| 2 | tbuf_en rises | 0.5 T later, at the falling edge |
| 3 | tsel rises, joining each hold node to its buffer | 16 T after tbuf_en (64 ns of buffer settling) |
| 4 | stretch and busy rise at the first rising clk edge with start high, and that edge samples the held value (t0) | at least 56.5 T (226 ns) after tsel |
| 5 | stretch falls | hold_cycles T after t0 |
| 6 | hold falls with clk, ending the stretched hold | hold_cycles T + 0.5 T after t0 |
| 7 | busy falls | 1 T after stretch |
| 8 | start falls, which re-arms the sequencer for the next stretched hold | |
| 9 | test_en falls, then tsel falls at the next falling edge and tbuf_en 16 T later | not before a stretched hold has ended |

tsel and tbuf_en move on clk's falling edge, in the track phase. The mux then switches while the core drives the
hold node, and no held sample shares charge with the buffer input. The buffer input then loads the hold node,
and the held value at constant input changes by 2.59 mV at tt (3.51 mV at ss_cold, 2.88 mV at ss_hot, 2.39 mV at
ff_hot) between the hold before tsel's edge and the fifth hold after it, a lasting change that the pads follow (run
[1], droop bench, tsel_shift_mv). The first hold after the edge lies 0.45 mV from the fifth at tt, and 7.33 mV at
ss_cold, where the core does not re-track the buffer input's charge within the track phase (tsel_sample_mv). Only
that sample at test entry is disturbed, at least 226 ns before the stretched hold. A test reading is therefore
compared only with other readings taken in test mode.

rst_n is synchronous and must be low over one rising clk edge and the falling edge after it. Until then tsel and
tbuf_en are unknown, and after it every output is low. A reset asserted during a stretched hold ends stretch at the
next rising edge, and tsel and tbuf_en fall half a period later, so the test path is never cut under a held
sample.

The sequencer's verification is summarised below. The bench compares every output with a cycle model of the
sequencer at every clk edge and checks the ordering rules of the test path on its own.

| check | condition | result | limit | run |
|---|---|---|---|---|
| self-checking bench | directed hold_cycles 0, 1, 260 and 65535, start held high, test_en falling and reset in each of the 8 states, 100,000 random cycles with a fixed seed | 0 failures, 8 of 8 states visited | 0 failures | `seq` bench (tb/run.sh), run [1] |
| reset test | every input unknown before reset | 0 unknown outputs after reset | 0 | `seq` bench, run [1] |
| stock OpenROAD flow | ihp-sg13g2 cells, 250 MHz, slow and fast corners, 5 % derate | 0 routing violations, setup slack 0.159 ns, hold slack 0.190 ns | 0, >= 0 ns | `flow` bench (flow/run.sh), run [1] |

The flow's constraint bounds stretch's output delay to 1 ns after the rising clk edge, inside the 2 ns for which
clkgen's latch is transparent. This path sets the setup slack at the slow corner.

stretch enters clkgen through a latch that is transparent while clk is high, so hold changes only with clk
whatever stretch or reset do, and a stretched hold always begins at a clock edge. With hold_cycles = 260 the
hold lasts 1042 ns, and the droop bench reads the held difference at t0 + 22 ns and t0 + 1022 ns, then the pads
at the second read. The bench steps the input to the opposite full scale once stretch is up, so a hold that ends
early re-samples about -200 mV and voids the run. The droop and pad readback figures are in section 4.3.

## 7 The drawn blocks

Two blocks are drawn, the switched-follower core sfcore and the clock generator clkgen, each by a short gdstk script
on the kit's PCells (layout/sfcore.py and layout/clkgen.py, with the PCell loading and drawing helpers they share in
layout/kit.py, `make layout`). Each has its own configuration of kind analog, signoff/sfcore.toml and
signoff/clkgen.toml, which runs DRC, LVS and extraction and its own bench, and every bench of the whole circuit
simulates both extracted. The two are listed below.

| block | size | area | wiring | own bench and row | planted fault | run |
|---|---|---|---|---|---|---|
| sfcore | 68.9 x 121.6 um | 8374 um2 | 472 fF | bw, bandwidth >= 1.0 GHz (1.255 GHz at ss_hot) | Cx pair uncrossed, fails LVS | [1] |
| clkgen | 105.3 x 45.7 um | 4808 um2 | 388 fF | clkgen, clock_skew <= 3 ps (1.522 ps at ss_hot, core as a schematic) | transmission gates' pMOS halves swapped, fails LVS; strap of x 200 um too long, not caught (signoff/pending) | [1] |

### 7.1 sfcore

The switched-follower core sfcore is drawn by one gdstk script (layout/sfcore.py, `make layout`) from the kit's
PCells. It measures 68.9 x 121.6 um (8374 um2), passes DRC with no error and matches its schematic in LVS
(`signoff run signoff/sfcore.toml`, run [1]). Its extracted wiring adds 472 fF in all (`signoff extract
signoff/sfcore.toml sfcore`), and every bench of the whole circuit simulates it extracted.

![Layout of the drawn core](sfcore_layout.png)

From bottom to top, the core contains the nMOS logic row (S1 and S1b, the gate-line switches, the local ncut buffer
and the kick driver's nMOS), the pMOS row with the Cx pair at its ends, the nCS cut switches, the nCS pair, the nSF
pair, and the C_H and Ck arrays. Substrate ties run between the rows.

The matched devices are drawn as follows:

- The nSF, nCS and cut-switch pairs are interdigitated in a palindromic ABBA order, so both halves of a pair
  share one centroid, with a dummy at each end of every row.
- C_H (four 10.8 um units a side, 0.70 pF) and Ck (four 5.75 um units a side, 0.20 pF) sit in four columns
  ordered outp, outn, outn, outp, which puts the two sides on a common centroid.
- The Cx pair is crossed (vgp to outn, vgn to outp) and sits 6.2 um from each hold node's strap, in n-wells of
  their own tied to the hold nodes.
- vdd tracks shield the hold-node tracks from kick, and kick reaches the Ck plates on Metal4 along the axis, so it
  couples alike into both sides (3.91 fF into outp, 4.18 fF into outn).
- The tracks of the nCS source nodes (xp, xn) run on the far side of the nCS row, with vss between outp and outn,
  because those nodes creep in hold and would couple into the held value. vss also runs between xp and xn, whose
  capacitance weakens the hold-mode term at ff_hot: they carry 1.11 fF to each other and 21.4 and 28.9 fF to vss.

The gate line still couples one-sidedly into the nCS source nodes (4.49 fF into xp against 2.27 fF into xn). No
effect on the held value was shown, and the tracks are to be mirrored when the rows are next drawn (review item D6).
A planted layout fault, the Cx pair drawn uncrossed, fails LVS in CI.

### 7.2 clkgen

clkgen is drawn as one nMOS row under one pMOS row, each stage a column with its nMOS under its pMOS: the stretch
latch, stage 1, stage 2, the non-overlap inverters, then the hold, ncut and pcut drivers. The hold and ncut drivers
sit side by side, and their straps to the ports at the top edge are equal. An n-well tie stands at the left of
every column and a substrate-tie strip runs under the nMOS row. The fingers are about 10 um wide, which keeps the
extracted cell at 159 devices. Of its wiring in run [1], hold carries 17.6 fF, ncut 41.0 fF and pcut 19.7 fF, and
x and y, which drive them, 39.7 and 60.8 fF. The skew is set by the transmission gate before hold's driver (XMxn,
38 um), not by matched wiring (signoff/pending, clkgen_matching; docs/design-notes.md, sections 2 and 7). The 10 fF
loads of the top stand for the runs between the blocks, which no layout holds yet.

![Layout of the clock generator](clkgen_layout.png)

## 8 The model

A Python model of the errors and noise sits beside the transistor-level circuit, for the records that are too
long for CI. minthold/volterra.py implements the track-mode Volterra kernels to third order in the notation of
Section IV of the reference, with the source impedance, the pSF gate, vgp and the hold node of a side solved
together: the Cx pair's charge joins each vgp to the other side's hold node, and the nSF's gate-source capacitance
carries the hold node's harmonics back onto vgp. The hold-mode term is the core's own held step, from block runs of
sfcore at the corner with DC gate levels and the record's hold edges. Its C-V part (the nSF's gate-source
capacitance with its gate grounded, the charge Cx stores in track and the Cx charge once S1 grounds its gate) and
the part the edges add are printed apart. kT/C and the followers' noise are added. minthold/fit.py fits the
coefficients at each corner from short ngspice sweeps of device copies and block ports of the extracted circuit,
made through the corner set-up of the benches. The `model` bench fits, predicts SFDR at the sfdr bench's conditions
and compares it with its own clocked transistor record.

The model bench splits its prediction as the sfdr bench splits the transistor record: the track term (the track
kernels, which the output carries before the hold edge) and the hold-mode term (the rest of the held sum), each
against its own fundamental. The terms at the four corners are listed below (`make model_corners`, 2026-12-23, on
the circuit of the README's results), in dBc, with the track term's phase against the fundamental's cube and the hold-mode
term's against the track term.

| corner | track term, model / transistors | hold-mode term, model / transistors | SFDR, model / transistors | model bandwidth (GHz) |
|---|---|---|---|---|
| tt | -75.98 at -161 deg / -75.05 at -159 deg | -71.56 at 161 deg / -71.70 at 163 deg | 78.06 / 79.53 | 1.607 |
| ss_cold | -72.31 at -163 deg / -70.14 at -157 deg | -73.02 at 163 deg / -70.21 at 161 deg | 83.07 / 79.88 | 1.410 |
| ss_hot | -70.67 at -164 deg / -69.20 at -160 deg | -73.19 at 164 deg / -72.60 at 168 deg | 79.75 / 77.84 | 1.212 |
| ff_hot | -71.20 at -173 deg / -70.14 at -173 deg | -73.80 at 173 deg / -78.57 at -171 deg | 82.27 / 74.17 | 1.538 |

At tt the model is 1.47 dB from the transistors, within the row model_agreement's 3 dB, and its residue lies 2.5
deg from theirs. The track term's phase is within 10 deg at every corner; its size is within 1 dB at tt and 2.2 dB
at every corner. The hold-mode term is within 0.6 dB at tt and ss_hot, 2.8 dB at ss_cold and 4.8 dB at ff_hot,
where the core's step is larger than the transistors' hold-mode term. The held HD3 is the difference of the two
terms, so at ss_cold and ff_hot the SFDR is 3.2 and 8.1 dB too optimistic (section 4.5). The model is a guide to
which terms matter and how they scale, not a stand-in for the transistors at every corner.

An ADC designer calls the model with the fitted record of a corner (model.json in the model bench's run folder).
Amplitudes are the peak at each source (0.1 V is 400 mVpp differential) and frequencies are in Hz. Both may be
numpy arrays.

```
import numpy as np
from minthold import volterra

m = volterra.load("build/model_corners/spec/model/tt/model.json")
volterra.sfdr_dbc(m, np.array([0.025, 0.05, 0.1, 0.15]), 121.09375e6)
volterra.hd3(m, 0.1, np.array([35e6, 121e6, 199e6]))
noise = volterra.follower_noise_v2(m) + volterra.ktc_noise_v2(m.c_h, m.temp)
volterra.sinad_db(m, 0.1, 121.09375e6, noise)
```

The curves below are drawn by `make sweeps` (docs/sweeps.py) from the model at each corner, with transistor points
from the sfdr bench at 200 and 600 mVpp and at 35.16 and 199.22 MHz (docs/design-notes.md, section 8).

![SFDR against input amplitude](sfdr_vs_amplitude.png)

![SFDR against input frequency](sfdr_vs_frequency.png)

## 9 Design review

minthold was reviewed ten times: the plan (R1 to R14), a second reading of the plan (S1, S2), the circuit as
first built (H1 to H5, W1, W2, X1 to X6), the drawn core (D1 to D6), the model with the sequencer's bench and flow
(M1 to M10), the finished specification (F1 to F5), the cancellation's retune (C1 to C6), the supply and clock path
with the drawn clock generator (E1 to E7), clkgen's edge widths (G1 to G8) and the retuned cancellation as it
landed (P1 to P4). No limit was eased
to answer a finding. doc/design_review.rst keeps each finding with its failing case, severity, fix and the run that
covers it. The table below sums up what was found and what stays open.

| review | found | answered and covered by a row or run | open |
|---|---|---|---|
| plan | 14 (R1 to R14), all serious | all 14 | the design targets of R5, R6 and R12, the sidebands of R9 with signal (X1), the term table of R4 (model) |
| second reading | 2 (S1, S2), both serious | both, by the pad_readback and hold_change rows | none |
| circuit as built | 13 (H1 to H5, W1, W2, X1 to X6), 6 serious | H1, H2, H4, H5, W2 and X2 to X6 | H3 and W1 in part, X1 |
| drawn core | 6 (D1 to D6), 2 serious | D1 to D5 | D6 |
| model, sequencer bench and flow | 10 (M1 to M10), 2 serious | M1, M3 to M7, M10, M2 at tt (P1) | M2 (model terms at ss_cold and ff_hot), M8 and M9 (stated, no fix) |
| finished specification | 5 (F1 to F5), 3 serious; F1, F2 and F4 answered here | F1 (at the four corners), F4, F2 at tt (P1) | F2 (model terms at ss_cold and ff_hot), F3 (ripple), F5 (folders) |
| cancellation's retune | 6 (C1 to C6), 3 serious | C5, C6, C1 at tt (model_agreement met since P1) | C1 at ss_cold and ff_hot (model_terms), C2 (crossings), C3 (hold tail), C4 (mismatch) |
| supply and clock path, clkgen drawn | 7 (E1 to E7), 2 serious | E1 to E5, E7 | E6 (clkgen matched by a trim), with F3 |
| clkgen's edge widths | 8 (G1 to G8), 1 serious | G1 to G3, G5 to G8 | G4 (matching, with E6); the x-strap fault is a listed miss (G1) |
| retuned cancellation as landed | 4 (P1 to P4), 2 serious | P1 at tt, P4 (CI time stated) | P1 at ss_cold and ff_hot (model_terms), P2 (a hold-mode term made of edges), P3 (the pSF at ss_cold) |

The findings still open are listed below with their present state.

| finding | severity | state |
|---|---|---|
| X1 (R9), F3, ripple sidebands with signal | serious | Met at tt (62.21 dBc) and not at ss_hot (58.15 dBc) in run [1] (section 4.5). The ripple bench now splits the sidebands into gain and time parts, and a trace with one supply terminal at a time on a clean source puts the track value's terms on the pCS, the nSF drain and the nMOS legs, and the larger term that the hold adds on the clock path (`make ripple_trace` on the cells of commit 2ac91e9, docs/design-notes.md, section 1). |
| C1, F2, M2, the model | serious | model_agreement is met at tt since the model's rework (review finding P1, answered in doc/design_review.rst section 11), with 1.47 dB in run [1] (model 78.06 dBc against 79.53 dBc) and the residue 2.5 deg from the transistors'. At ss_cold (3.19 dB) and ff_hot (8.10 dB) the model stays beyond 3 dB, open in model_terms (`make model_corners`, 2026-12-23, section 8). |
| C2, the cancellation between the corners | serious | cancel_db falls below 3 dB at four of seven crossings, to -1.20 dB, and SFDR stays at 69.66 dBc or more (run [3], section 4.5). |
| C3, W1, the held value moving inside the hold | serious | hold_change is met at the four corners (0.166 mV at ss_cold against 0.2 mV, run [1]) and missed at ss_cold with bcs (0.205 mV, run [3]); the gate line's slow fall that makes the hold-mode term at ff_hot is also its tail. |
| C4, the cancellation under mismatch | moderate | 3.42 dB in the worst of ten samples at tt in run [1], above 3 dB in every sample, against 2.57 dB with clkgen a schematic (cells of commit 491b719). sfdr_mismatch is met. |
| H3, vbn recharged at each track start | serious | Answered in part. The gate line has a charge unit of its own, and the first four tracks after a stretched hold run within 1 % of steady state (`make stretch_recovery` at ss_cold, schematic core, recorded with commit 50512fc before the retune), but vbn still recharges the line. |
| R5, R6, R12, design targets | serious | vgp carries 749 fF against 0.2 pF planned (run [1]), the off core's leakage differs by 15.48 nA against 1 nA (`make leakage` on the circuit of commit 89ed53a), and the ripple's common mode is rejected by 17.84 dB against 20 dB (run [1]). The bandwidth, droop and psrr rows are met. |
| E6, clkgen matched by a trim | minor | The hold and ncut straps are equal, but x and y, and hold and ncut, carry unequal wiring; the skew is met at every corner by trimming the x gate (section 7.2). |
| D6, one-sided nCS source tracks | minor | No effect on the held value was shown. The tracks are to be mirrored at the next redraw. |
