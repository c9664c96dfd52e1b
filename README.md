# minthold

minthold is a differential track-and-hold front end for the 250 MS/s pipelined ADC of a lidar receiver, in IHP
SG13G2 with sg13_lv devices only (vdd 1.14 to 1.26 V, -20 to 85 C). A pMOS source follower drives a switched nMOS
source follower onto cap_cmim hold capacitors. At the sampling edge, pull-down switches ground the follower gates
and cut the followers' current sources: the hold pedestal from the follower's nonlinear gate-source capacitance
cancels its track-mode third-order distortion (time-divided post-distortion cancellation), and a cross-coupled
MOS-capacitor pair Cx trims the residue. A test mode stretches one hold to a programmed number of clock periods and
routes the held nodes through unity-gain buffers to the test pads. Every analog block is hand-written SPICE on the
kit's devices, sized from gm/ID and delay tables made in ngspice (`make tables`).

The technique follows "An Active Track and Hold Circuit With Linearity Enhancement Technique and Its Analysis Using
Volterra Series", IEEE Access, 2024 (Sections III and IV).

## Block diagram (positive side; the negative side mirrors it and Cx crosses)

```
            vdd                    vdd
             |                      |
  vbp,pcut -[pCS]                  [nSF]  drain vdd, gate vgp, source outp
             |                      |
             +------ vgp ----+------|
             |               |      +------ outp --+-- C_H (cap_cmim)
 vinp -50R--[pSF]           [S1]-hold       |      +-- 0.2 pF (ADC, bench load)
             |  well = vgp   |              |      +-- amux (tsel) -- ota (unity gain) -- testp, 5 pF
            vss             vss      vbn -[nCS]
                                            |
                                   ncut -[cut switch]  (at the source of nCS)
                                            |
                                           vss
 Cx (MOS capacitors): vgp to outn, vgn to outp
 clk, stretch -> [clkgen] -> hold, pcut, ncut          iref -> [bias] -> vbp, vbn, vbota, vpark
 test_en, start, hold_cycles[15:0], rst_n -> [seq] -> stretch, tsel, tbuf_en, busy
```

Blocks, one subcircuit a file in `cells/`: `bias`, `pfollower`, `sfcore` (the core to be drawn), `clkgen`, `amux`,
`ota`, and the top `minthold`. The test-mode sequencer is `rtl/seq.sv` (SystemVerilog); in the benches it runs in
Icarus through ngspice's d_cosim (`benches/seq_dcosim.sp`).

## Results

Every figure below comes from CI's run, `signoff run signoff/minthold.toml` on 2026-12-21 (all on the schematic,
with junction areas and estimated wire loads: the core is not drawn yet, so no figure is from an extracted
layout, and the model is not built). Worst corner first; the other corners in brackets as tt / ss_cold / ss_hot /
ff_hot. The last line of that run is SIGNOFF OPEN: the rows marked "not built" are listed in `signoff/pending`.

| row | limit | figure | corner | view | run |
|---|---|---|---|---|---|
| sfdr | >= 62 dBc | 67.8 dBc (79.8 / 76.8 / 67.8 / 71.2) | ss_hot | schematic | signoff run, bench sfdr |
| sfdr_mismatch | >= 58 dBc | 77.5 dBc, worst of 10 samples | tt | schematic | signoff run, bench sfdr |
| psrr | >= 40 dB | 47.1 dB, worst of 10 samples | tt | schematic | signoff run, bench psrr |
| droop | <= 3 mV | 1.57 mV (1.05 / 0.32 / 1.57 / 1.32) | ss_hot | schematic | signoff run, bench droop |
| bandwidth | >= 1 GHz | 1.205 GHz (1.527 / 1.570 / 1.205 / 1.446) | ss_hot | schematic | signoff run, bench bw |
| noise | <= 200 uV | 176.1 uV (156.8 / 139.8 / 163.6 / 176.1), upper-bound estimate from .noise plus 2kT/C | ff_hot | schematic | signoff run, bench noise |
| power | <= 11 mW | 3.99 mW, test buffers on | tt | schematic | signoff run, bench power |
| function_tt | >= 50 dB | SINAD 75.4 dB | tt | schematic | signoff run, bench sfdr |
| function | >= 50 dB | SINAD 58.7 dB (75.4 / 62.4 / 60.1 / 58.7) | ff_hot | schematic | signoff run, bench sfdr |
| buffer_stability | >= 60 deg | 80.2 deg (84.6 / 88.0 / 84.4 / 80.2) | ff_hot | schematic | signoff run, bench buffer_loop |
| sfdr_stretch (stretch) | >= 70 dBc | 79.8 dBc | tt | schematic | signoff run, bench sfdr |
| model_agreement | <= 3 dB | not built | | model | |
| seq_bench, seq_reset | 0 | not built | | logic | |
| flow_violations, flow_setup, flow_hold | 0, >= 0 ns | not built | | logic | |

The project's own rows (same run): the pads carry the held value within 0.62 mV (pad_readback, <= 10 mV);
clock skew 2.3 ps at worst (clock_skew, <= 3 ps); pcut after hold by 22 to 38 ps; non-overlap at hold-to-track
76 to 125 ps (>= 50 ps); no hold glitch through the stretch latch; headroom at ss_cold 57.4 mV (pCS) and 124.3 mV
(nCS) (>= 50 mV); the held value moves 0.014 to 0.113 mV rms inside a hold (hold_change, <= 0.5 mV). Other
printed figures: gain -2.64 dB at tt (the followers' gain), hold-entry common-mode step +94 mV at tt, track-mode
currents 990 uA (nSF) and 1098 uA (pCS) at tt against 1000 uA designed.

Recorded runs outside CI (same day, schematic): `make r4` at tt: 79.8 dBc as drawn, 68.0 dBc without the Cx pair,
72.3 dBc with a conventional hold (SINAD 32.4 dB: it does not hold); `make psrr_signal` at tt: ripple sidebands
-59.0 dBc with a full-scale signal (open, R9); `make leakage` at ff_hot: 10.8 nA between hold nodes at 0.4 and
0.2 V (open against the plan's 1 nA; the droop row is met). Open findings are listed in `signoff/pending` and
answered finding by finding in `docs/review.md`.

![Held-sample spectrum at tt](docs/spectrum_tt.png)

The held-sample spectrum at tt (from the sfdr bench's record in the run above; `make plots` draws it with
`docs/plots.py`, which also draws `docs/gmid.png`, the nMOS gm/ID table the blocks were sized from).

## Input common mode

The input common mode is **0.26 V** (both inputs, every bench). It is set by the stacked headroom of the signal
path (review finding R1): a higher common mode squeezes the pMOS follower's current source at ss_cold, a lower one
the nSF's current source at the mos_sf crossing (nMOS slow, pMOS fast, 1.14 V, -20 C). At 0.26 V the least margins
Vds - Vdsat are 57.4 mV (pCS, ss_cold, headroom bench in CI) and 60.1 mV (nCS, mos_sf, a hand run of the same
deck), against 50 mV required. The held output sits at about 0.42 V common mode in hold at tt (the hold-mode lift
that keeps the droop down raises it about 0.1 V above the track level), 0.2 V differential at full scale.

## Set-up and use

The project needs ngspice 45, Icarus Verilog 13, the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`), python3 with
venv, GNU make, and **signoff**, the project's sign-off command (installed on the machine; `signoff help`). Only
signoff's last line **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending` with its reason.

Two commands do all the set-up on a fresh machine (each makes its Python venv in `build/venv` first):

```
make sfdr    # the main job: the SFDR bench at the typical corner (held-sample spectrum, whole circuit)
make test    # the tests: pytest (the measurement code), then signoff run on each configuration in signoff/
```

While designing: `make bench B=droop C=ff_hot` runs one bench at one corner; `make tables` writes the sizing
tables to `build/sizing/`; `make leakage` (R6) and `make psrr_signal` (R9) are recorded runs outside CI. CI runs
`.ci/run`: it checks the tools, runs `make test` and prints `signoff/pending`.

## Repository

| folder | what |
|---|---|
| `cells/` | one hand-written subcircuit a block, sizes with their reasons beside the devices |
| `benches/` | plain ngspice decks, one a figure group, and the Python post scripts that measure what they wrote |
| `layout/` | `sfcore.py`, the drawn core (gdstk on the kit's PCells; `make layout` writes `build/layout/sfcore.gds` and `docs/sfcore_layout.png`) |
| `minthold/` | product Python: `spectrum.py` (SFDR, SINAD, HD2, HD3, gain from a coherent record; record checks) |
| `sizing/` | `tables.py`: gm/ID and inverter-delay tables made in ngspice, written to `build/sizing/` |
| `rtl/` | `seq.sv`, the test-mode sequencer |
| `tests/` | pytest of the measurement; `cases/` holds the records written here (with their generator) |
| `signoff/` | `minthold.toml` (kind models), `sfcore.toml` (the drawn core, kind analog), the locked limits' copies, `pending` |
| `docs/` | `design-notes.md` (each failure: symptom, cause, fix, run), `review.md` (the review's findings and their answers) |
