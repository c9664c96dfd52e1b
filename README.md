# minthold

minthold is a differential track-and-hold front end for the 250 MS/s pipelined ADC of a lidar receiver, in IHP
SG13G2 with sg13_lv devices only (vdd 1.14 to 1.26 V, -20 to 85 C). A pMOS source follower drives a switched nMOS
source follower onto cap_cmim hold capacitors. At the sampling edge, pull-down switches ground the follower gates
and cut the followers' current sources. In hold, the charge the hold nodes exchange with a cross-coupled
MOS-capacitor pair Cx, whose gates are then grounded, together with the nSF's turn-off along the pull-down's slope
and the charge the cut nCS draws as its gate line falls, makes a hold-mode third-order term that cancels part of
the followers' track-mode third-order distortion (time-divided post-distortion cancellation). The nSF's own
gate-source pedestal, the reference's main term, is negligible here. A test mode stretches one hold to a programmed
number of clock periods and routes the held nodes through unity-gain buffers to the test pads. Every analog block
is hand-written SPICE on the kit's devices, sized from gm/ID and delay tables made in ngspice (`make tables`). The
switched-follower core is drawn as a common-centroid layout and every bench simulates it extracted.

The technique follows "An Active Track and Hold Circuit With Linearity Enhancement Technique and Its Analysis Using
Volterra Series", IEEE Access, 2024 (Sections III and IV).

## 1 Block diagram

The positive side is shown; the negative side mirrors it and Cx crosses.

```
            vdd                    vdd
             |                      |
  vbp,pcut -[pCS]                  [nSF]  drain vdd, gate vgp, source outp
             |                      |
             +------ vgp ----+------|
             |               |      +------ outp --+-- C_H (cap_cmim, 4 units)
 vinp -50R--[pSF]           [S1]-hold       |      +-- Ck to kick (hold-mode lift, 4 units)
             |  well = vgp   |              |      +-- 0.2 pF (ADC, bench load)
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

The blocks are one subcircuit a file in `cells/`: `bias`, `pfollower`, `sfcore` (the switched-follower core, drawn),
`clkgen` (the clock generator, drawn), `amux`, `ota`, and the top `minthold`. The test-mode sequencer is `rtl/seq.sv` (SystemVerilog). In the benches it runs in
Icarus through ngspice's d_cosim (`benches/seq_dcosim.sp`).

The benches run the RTL, not the flow's gate-level netlist. The routed netlist (6_final.v in the kit's cells) was
run once in place of the RTL in a copy of the project, at tt without mismatch: droop 0.5239 mV, pad error 0.148 mV
and power 4.4903 mW, equal to the RTL's figures, in about the same run time. It is not used in CI because the flow
(about 2 min) would then have to run before every bench, and Icarus 13 compiles the kit's cell models only in a copy
with their specify blocks removed (their delays are all zero). That copy and run are not kept.

## 2 Results

Every figure below comes from `.ci/run` on a clean clone of commit 9489647 on 2026-12-23, beside a copy of the
shared folder, which ran `signoff run` on `signoff/clkgen.toml`, `signoff/minthold.toml` and `signoff/sfcore.toml`.
The switched-follower core (sfcore) and the clock generator (clkgen) are simulated as extracted from their layouts
(capacitance only) in every bench; the other blocks are schematics with junction areas. The worst corner comes
first, with the four corners in brackets as tt / ss_cold / ss_hot / ff_hot. `signoff/sfcore.toml` ends
SIGNOFF PASS, and `signoff/clkgen.toml` (one planted fault not caught) and `signoff/minthold.toml` end SIGNOFF OPEN,
with the items that are not met or not built listed in `signoff/pending`.

The datasheet, [docs/datasheet.md](docs/datasheet.md), gives the figures of these runs as min, typ and max over the
corners, with the typical curves, the test-mode timing and the drawn core.

The locked rows of the specification are listed in the table below.

| row | limit | figure | corner | view | run |
|---|---|---|---|---|---|
| sfdr | >= 62 dBc | 73.88 dBc (80.08 / 80.02 / 77.57 / 73.88) | ff_hot | extracted core | signoff run, bench sfdr |
| sfdr_mismatch | >= 58 dBc | 78.78 dBc, worst of 10 samples | tt | extracted core | signoff run, bench sfdr |
| psrr | >= 40 dB | 50.80 dB, worst of 10 samples | tt | extracted core | signoff run, bench psrr |
| droop | <= 3 mV | 1.670 mV (0.0897 / 0.6663 / 0.7650 / 1.670) without mismatch; 8 fixed-seed mismatch samples at ff_hot read 0.0725 to 4.019 mV (datasheet, section 4.3, listed as droop_mismatch) | ff_hot | extracted core | signoff run, bench droop |
| bandwidth | >= 1 GHz | 1.255 GHz (1.582 / 1.637 / 1.255 / 1.486) | ss_hot | extracted core | signoff run, bench bw (both configurations) |
| noise | <= 200 uV | 157.4 uV (141.4 / 126.7 / 147.5 / 157.4), an upper-bound estimate from .noise plus the model's 2kT/C on the simulated hold-node capacitance | ff_hot | extracted core and model, estimate | signoff run, bench noise |
| power | <= 11 mW | 5.00 mW, test buffers on | tt | extracted core | signoff run, bench power |
| function_tt | >= 50 dB | SINAD 65.95 dB | tt | extracted core | signoff run, bench sfdr |
| function | >= 50 dB | SINAD 55.95 dB (65.95 / 55.95 / 63.11 / 67.30) | ss_cold | extracted core | signoff run, bench sfdr |
| buffer_stability | >= 60 deg | 79.23 deg (88.32 / 96.61 / 87.12 / 79.23), input through 1 kohm in place of the amux; 68.32 deg at ss_cold with the amux in place (datasheet, section 4.3) | ff_hot | schematic | signoff run, bench buffer_loop |
| sfdr_stretch (stretch) | >= 70 dBc | 80.08 dBc | tt | extracted core | signoff run, bench sfdr |
| model_agreement | <= 3 dB | 1.47 dB (model 78.06 dBc against the transistors' 79.53 dBc) | tt | model, extracted core | signoff run, bench model |
| seq_bench | 0 failures | 0 failures, 8 of 8 states visited | none (Icarus) | RTL | signoff run, bench seq |
| seq_reset | 0 outputs | 0 unknown outputs | none (Icarus) | RTL | signoff run, bench seq |
| flow_violations, flow_setup, flow_hold | 0, >= 0 ns | 0 violations, setup 0.159 ns, hold 0.190 ns | slow and fast Liberty, 5 % derate | routed and extracted block | signoff run, bench flow |

The project's own rows come from the same run and are listed below. They are held like the locked rows.

| row | limit | figure | corner |
|---|---|---|---|
| sfdr_every_corner | >= 70 dBc | 73.88 dBc (80.08 / 80.02 / 77.57 / 73.88) | ff_hot |
| cancellation | >= 3 dB | held HD3 3.75 dB below the track value's (5.04 / 9.85 / 8.33 / 3.75) | ff_hot |
| pad_readback | <= 10 mV | 0.1736 mV (0.1431 / 0.1207 / 0.1736 / 0.0621) | ss_hot |
| clock_skew | <= 3 ps | 0.729 ps (0.168 / 0.499 / 0.514 / 0.729) | ff_hot |
| pcut_after_hold | >= 0 ps | 30.28 ps (37.16 / 46.13 / 51.19 / 30.28) | ff_hot |
| nonoverlap | >= 50 ps | 70.72 ps (93.15 / 126.6 / 131.1 / 70.72) | ff_hot |
| hold_glitches | 0 | 0 at every corner | |
| headroom_pcs, headroom_ncs | >= 50 mV | 59.58 mV (pCS), 143.7 mV (nCS), clocked | ss_cold |
| hold_change | <= 0.2 mV | 0.166 mV (0.050 / 0.166 / 0.070 / 0.037) | ss_cold |
| buffer_tail | >= 50 mV | 65.41 mV (188.8 / 65.41 / 121.5 / 330.3) | ss_cold |
| startup_bias | <= 5 mV | under 1 uV at both corners | ss_cold, ff_hot |
| startup_sample | <= 0.5 mV | 0.0493 mV (ff_hot 0.0072 mV) | ss_cold |
| track_current_nsf | >= 900 uA | 1023 uA (1143 / 1023 / 1077 / 1176) | ss_cold |
| track_current_pcs | >= 900 uA | 1008 uA (1090 / 1008 / 1043 / 1165) | ss_cold |
| bandwidth_clocked | >= -3 dB | -2.217 dB (-1.392 / -1.342 / -2.217 / -1.588) | ss_hot |
| ripple_sidebands | >= 62 dBc | 58.15 dBc (62.21 at tt, met), not met at ss_hot (signoff/pending) | ss_hot |
| edge_ripple | <= 3 ps | 2.10 ps (0.90 / 2.10 / 1.63 / 0.14) | ss_cold |
| model_residue_phase | <= 30 deg | 2.50 deg, the model's held HD3 against the transistors' in phase | tt |

The cancellation is the held HD3 against the HD3 of the same output read 30 ps after the clock's crossing, before
the hold edge. Before the cancellation's retune (commit e2548d1) it read 4.67 / 9.01 / 0.64 / 0.58 dB and sfdr
76.83 / 78.07 / 67.29 / 65.86 dBc (`make cancel_attempts`, variant before). With 4.49 mW then (power bench, CI on
commit b6c72bb) and 5.00 mW now, FoM_SFDR = SFDR + 10 log(fs / 2P) rose from 170.3 to 177.9 dB at the worst corner
and from 181.3 to 184.1 dB at tt.

The drawn core (signoff/sfcore.toml) passes DRC with no error and matches its schematic in LVS. It measures
8374 um2 (68.9 x 121.6 um), and its wiring adds 472 fF in all (`signoff extract signoff/sfcore.toml sfcore`). The
five planted faults are caught in that run: the pSF well tied to vdd fails headroom_pcs (36.2 mV at ss_cold), the
nSF pair drawn at a third of its width fails bandwidth (0.969 GHz at ss_hot), the hold count loaded one period long
fails seq_bench, the Cx pair drawn uncrossed fails LVS, and clkgen's transmission gates drawn with their pMOS halves
on each other's output fail LVS. clkgen's x strap drawn 200 um too long is no longer caught: since the edge widths
it moves the skew by about 1 ps, inside clock_skew's 3 ps, and it stays listed in `signoff/pending`. The drawn clock
generator (signoff/clkgen.toml) passes DRC and LVS, measures 4808 um2 (105.3 x 45.7 um), and its wiring adds 388 fF.

CI time, 2026-12-23: `.ci/run` on a clean clone of commit 9489647 beside a copy of the shared folder, alone on the
8 cores, ended green (exit 0) in 22.5 minutes wall and 172 CPU-minutes (10270 s user, 58 s system), with the
figures above. A clean clone of commit c827a58 (documents on top) without the shared folder ended green in 25.0
minutes and 191 CPU-minutes with the same verdicts. Clean clones of commit b29f3bc (beside the shared folder, with study runs sharing the machine) and
of commit dc294cb (without it) ended green with the same verdicts and figures in 31.2 and 30.6 minutes and 229 and
231 CPU-minutes; the landing before, commit ab1ba47, took 25.4 minutes and 192 CPU-minutes on the same machine
between them, so the time moves with the machine from run to run (docs/design-notes.md, section 4). The model
bench's block runs add about 40 s of one core. The three configurations run side by side (`make signoff`). Drawn
with 5 um fingers, clkgen's edge widths had made the droop bench alone take 937 s at tt; with 10 um fingers it
takes 694 s (docs/design-notes.md, section 2).
The rows of the longest benches are listed first among the project's rows, because signoff starts the runs in
the order of the rows.

Recorded runs outside CI are named in docs/design-notes.md with their figures, and the review findings with their
answers are in doc/design_review.rst. The crossings between the locked corners (`make crossings`) are recorded in
docs/design-notes.md, section "Crossings".

![Held-sample spectrum at tt](docs/spectrum_tt.png)

The held-sample spectrum at tt is drawn by `make plots` (`docs/plots.py`) from the sfdr record of `make
datasheet_runs`, which reran the datasheet's benches on the same circuit and read the same figures at tt
(79.19 dBc). The same script draws the datasheet's other curves and `docs/gmid.png`, the nMOS gm/ID table that the
blocks were sized from.

![Layout of the drawn core](docs/sfcore_layout.png)

The drawn core, bottom to top: the nMOS logic row (S1 and the second pull-down S1b, gate-line switches, local
buffers, kick driver), the pMOS
row with the Cx pair at its ends, the cut switches, the nCS pair, the nSF pair, and the C_H and Ck arrays. The
transistor pairs are interdigitated ABBA rows with dummies, and the capacitor units sit in columns ordered outp,
outn, outn, outp. `make layout` writes it with `layout/sfcore.py`.

![Layout of the clock generator](docs/clkgen_layout.png)

The clock generator, drawn by `layout/clkgen.py`: one nMOS row under one pMOS row, each stage a column, from the
stretch latch on the left to the hold, ncut and pcut drivers on the right. The hold and ncut drivers sit side by
side with equal straps to their ports (29.6 um), and `signoff/clkgen.toml` judges the cell alone with the clock_skew
row at every corner.

## 3 Input common mode

The input common mode is **0.26 V** (both inputs, every bench). It is set by the stacked headroom of the signal
path (review finding R1). A higher common mode squeezes the pMOS follower's current source at ss_cold, and a lower
one squeezes the nSF's current source at the mos_sf crossing (nMOS slow, pMOS fast, 1.14 V, -20 C). At 0.26 V the
least clocked margins Vds - Vdsat at ss_cold are given by the headroom rows above, and the nCS margin at the
mos_sf crossing is 74.8 mV (`make crossings`), against 50 mV required. The held
output sits about 0.06 V above its track level in hold (the hold-mode lift that keeps the droop down), 0.2 V
differential at full scale.

## 4 Set-up and use

The project needs ngspice 45, Icarus Verilog 13, KLayout with the kit's PCells, the IHP SG13G2 kit under `$PDK_ROOT`
(`ihp-sg13g2`), OpenROAD, Yosys and the OpenROAD flow scripts with their `ihp-sg13g2` platform under `$FLOW_HOME`,
python3 with venv, GNU make, and **signoff**, the project's sign-off command (installed on the
machine; `signoff help`). Only signoff's last line **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending` with its reason.

Two commands do all the set-up on a fresh machine. Each makes its Python venv in `build/venv` first and draws the
core with `make layout`.

```
make sfdr    # the main job: the SFDR bench at the typical corner (held-sample spectrum, whole circuit)
make test    # the tests: pytest (the measurement code), then signoff run on each configuration in signoff/
```

While designing, `make bench B=droop C=ff_hot` runs one bench at one corner, `make sfdr_samples` runs the sfdr
bench's ten mismatch samples at tt as CI does, and `make tables` writes the sizing tables to `build/sizing/`. The recorded runs outside CI are make targets: `crossings`, `mismatch` (100 and 30
fixed-seed samples), `r4`, `h1_gate_switch`, `track_start`, `stretch_recovery`, `hold_tail`, `ripple_trace`,
`track_trace`, `track_phase`, `cancel_attempts`, `attempts`, `startup_latch`, `leakage`, `psrr_signal`, `model_corners` (the model
bench at the four corners), `sweeps` (the model's SFDR against amplitude and frequency with transistor points,
about 100 CPU-minutes) and `datasheet_runs` (then `make plots`). The variant runs among them edit copies of the
cells and run on the schematic core, except `cancel_attempts`, which redraws the core in each copy and simulates it
extracted. CI runs `.ci/run`, which checks the tools, runs `make test` and prints `signoff/pending`.

The sequencer's two command benches run on their own as make targets, and `make test` runs them too.

```
make seq     # tb/run.sh: the self-checking Icarus bench against the cycle model, and the reset test
make flow    # flow/run.sh: rtl/seq.sv through the kit's stock OpenROAD flow, slow and fast corners, 5 % derate
```

## 5 Repository

The folders hold the following.

| folder | what |
|---|---|
| `cells/` | one hand-written subcircuit a block, sizes with their reasons beside the devices |
| `benches/` | plain ngspice decks, one a figure group, their post scripts, the variant scripts and `crossings.toml` |
| `layout/` | `sfcore.py` and `clkgen.py`, the drawn blocks (gdstk on the kit's PCells), `kit.py`, the PCell loading and drawing helpers they share, and `plot.py`, their pictures |
| `minthold/` | product Python: `spectrum.py` (SFDR, SINAD, HD2, HD3, gain from a coherent record; record checks), `volterra.py` (the error and noise model), `fit.py` (its coefficients from ngspice sweeps) |
| `sizing/` | `tables.py`: gm/ID and inverter-delay tables made in ngspice, written to `build/sizing/` |
| `rtl/` | `seq.sv`, the test-mode sequencer |
| `tb/` | the sequencer's cycle model, its self-checking bench, the reset test and `run.sh` (Icarus) |
| `flow/` | `config.mk`, `constraint.sdc` and `run.sh`, the sequencer through the kit's stock OpenROAD flow |
| `tests/` | pytest of the measurement; `cases/` holds the records written here (with their generator), `faults/` the planted faults |
| `signoff/` | `minthold.toml` (kind models), `sfcore.toml` and `clkgen.toml` (the drawn blocks, kind analog, each with its limits file), the locked limits' copies, `pending` |
| `docs/` | `datasheet.md`, `design-notes.md` (each failure: symptom, cause, fix, run), the plots and `plots.py` |
| `doc/` | `design_review.rst`, the review table: each finding, its severity, the fix or the reason for none, its test or run |

## 6 Model

`minthold/volterra.py` predicts HD2, HD3, SFDR and SINAD of the held output against amplitude and frequency from
third-order Volterra kernels of the signal path and the charge-sharing terms of the hold (the reference's Section
IV), and adds kT/C and the followers' noise. The track kernels solve the pSF gate, vgp and the hold node of a side
together, with the Cx pair's charge across the sides and the nSF's Cgs coupling the hold node back onto vgp. The
hold-mode term is the core's own held step, from block runs of sfcore at the corner with DC gate levels and the
record's hold edges, and its C-V part (the Cx pair and the nSF's Cgs) and edge part are printed apart.
`minthold/fit.py` fits the coefficients from short ngspice sweeps of device copies and block ports at one corner.
The `model` bench runs both, writes the fitted model to `model.json` in its run folder, and compares it with a
clocked run of the sfdr bench's circuit term by term (rows model_agreement and model_residue_phase, typical
corner), with the hold-mode variants and the followers in cascade printed beside the kept model. `make
model_corners` runs it at the four corners, and docs/design-notes.md (section 8) holds the trace, the variants and
the figures. At ss_cold and ff_hot the model is more than 3 dB from the transistors (signoff/pending,
model_terms). `make sweeps` draws it against amplitude and frequency with transistor points from the sfdr bench
(docs/sfdr_vs_amplitude.png, docs/sfdr_vs_frequency.png).

An ADC designer calls it with the fitted model of a corner. Amplitudes are the peak at each source (0.1 V is
400 mVpp differential) and frequencies are in Hz; both may be numpy arrays.

```
import numpy as np
from minthold import volterra

m = volterra.load("build/model_corners/spec/model/tt/model.json")
volterra.sfdr_dbc(m, np.array([0.025, 0.05, 0.1, 0.15]), 121.09375e6)      # dBc against amplitude
volterra.hd3(m, 0.1, np.array([35e6, 121e6, 199e6]))                      # against frequency
k1, terms = volterra.held_kernels(m, 2 * np.pi * 121.09375e6)             # the HD3 terms, equation 18
noise = volterra.follower_noise_v2(m) + volterra.ktc_noise_v2(m.c_h, m.temp)
volterra.sinad_db(m, 0.1, 121.09375e6, noise)
```

A model can also be fitted from a folder of sweeps: `fit.model(fit.fit_folder(folder, op))`, where `op` is the
`fit.OperatingPoint` that the sweep decks (`fit.device_deck`, `fit.port_deck`) were written for.

