# Review table

Each finding of the plan's design review (R1 to R14) and each case of the second review of the plan, with the
test or run that answers it and its result. "signoff run" is `signoff run signoff/minthold.toml` (CI's run, every
figure on the schematic: the core is not drawn yet); "signoff sim BENCH C" is one bench at one corner; "make X" is
a recorded run outside CI. Corners: tt, ss_cold, ss_hot, ff_hot (the locked ones); mos_sf is nMOS slow, pMOS fast
at 1.14 V, -20 C, run as a hand deck. Figures are quoted as tt / ss_cold / ss_hot / ff_hot.

| # | finding | test or run that answers it | result |
|---|---|---|---|
| R1 | the pCS-pSF-nSF-nCS stack does not fit 1.14 V | `headroom` bench (DC, both input peaks, four margins); project rows headroom_pcs and headroom_ncs at ss_cold in signoff run; mos_sf as a hand deck | met at ss_cold in signoff run: pCS 57.4 mV, nCS 124.3 mV (rows headroom_pcs, headroom_ncs); mos_sf (hand deck of benches/headroom.sp): nCS 60.1 mV, pCS 152.3 mV. Reached by nSF at L 0.5 um (lower threshold), nCS 120 um at L 0.25, pSF 360 um and input common mode 0.26 V (0.25 V left 42 mV at mos_sf; design notes). At the other corners (signoff sim headroom, final cells) pCS / nCS read 188.3 / 82.5 mV (tt), 75.0 / 67.1 mV (ss_hot) and 328.7 / 31.8 mV (ff_hot): the nCS margin is smallest at ff_hot, where nothing requires 50 mV |
| R2 | the noise budget left out the pre-amplifier and current source | `noise` command bench at every corner: .noise to 20 GHz (over 10x the bandwidth) plus 2kT/C, with each source's share printed | met: 156.8 / 139.8 / 163.6 / 176.1 uV (limit 200) in signoff run, an upper bound; shares of the output noise power at tt: nSF 16.7 %, nCS 16.2 %, pSF 13.0 %, pCS 9.4 %, 50 ohm sources 8.0 %, kT/C 36.6 % (signoff sim noise, all corners alike within 1.5 points). The kT/C term takes C_H + 0.2 pF + 20 fF and leaves out Ck (pessimistic) |
| R3 | bias mirrors copy current at the wrong Vds | reference legs copy each output (cut-switch replica, same finger, low-voltage cascode); `headroom` prints the DC track currents; the `sfdr` bench prints the clocked track-mode currents (i_nsf_track_ua, i_pcs_track_ua) | DC (headroom bench, ss_cold): nSF 1074 uA, pSF 962 uA. Clocked (sfdr bench, rows track_current_nsf and track_current_pcs, at least 900 uA): nSF 1116 / 1008 / 1053 / 1143 uA, pCS 1095 / 1013 / 1047 / 1169 uA. The nCS gate line's charge has its own unit in the bias block, so the DC point now lies above the clocked one (headroom and noise print the difference) |
| R4 | the hold terms cannot cancel the dynamic track term at 121 MHz | nSF current set by bandwidth and noise, Cx sized on the sfdr bench; `make r4`: sfdr at tt as drawn, without the Cx pair, and with a conventional hold (no S1 pull-down) | make r4 at tt: as drawn 79.8 dBc (SINAD 75.4 dB), without the Cx pair 68.0 dBc (64.3 dB), conventional hold 72.3 dBc but SINAD 32.4 dB (the held value moves inside the hold). Cx (pMOS, 5 um x 1 um, accumulation) was set on the sfdr bench at ss_hot and ff_hot (2 to 8 um swept, design notes). The term-by-term budget with phases belongs to the model, not built yet (signoff/pending: model) |
| R5 | the vgp node was undercounted | `headroom` prints c_vgp_ff and c_out_ff from an .ac admittance; `bw` at every corner with both poles | c_vgp_ff = 611 fF and c_out_ff = 1936 fF at ss_cold (headroom bench in signoff run; c_out includes the 0.2 pF load, 20 fF for the test path and the follower's own admittance at 100 MHz, so it overstates the node). vgp is three times the plan's 0.2 pF (open, signoff/pending: vgp_capacitance); bandwidth is still met: 1.527 / 1.570 / 1.205 / 1.446 GHz (limit 1.0, target 1.2 at ss_hot) |
| R6 | droop difference is systematic, not mismatch | `make leakage`: DC sweep of the off core at ff_hot, hold nodes at 0.2 and 0.4 V; `droop` bench at every corner | make leakage at ff_hot: 24.6 nA out of a node at 0.2 V and 35.5 nA at 0.4 V, a difference of 10.8 nA against the 1 nA budget (open, signoff/pending: off_core_leakage). The droop row is met: 1.05 / 0.32 / 1.57 / 1.32 mV (limit 3) in signoff run, after a hold-mode common-mode lift (Ck) that keeps both nodes about 0.1 V higher in hold, where the off nSF leaks far less (first cut: 46.9 mV at ff_hot; design notes) |
| R7 | sfdr and function would pass a circuit that tracks but never holds | early and late sub-window in every hold, the change counted in sinad_db (minthold/spectrum.py); tests/test_spectrum.py with tests/cases/tracking_only.txt and constant.txt; the function rows | met: the function rows read SINAD 75.4 / 62.4 / 60.1 / 58.7 dB (limit 50) with the change counted; the tracking-only case scores under 6 dB and the constant case is rejected (tests/test_spectrum.py, passing); make r4's conventional hold, which does not hold, scores 32.4 dB though its SFDR reads 72.3 dBc |
| R8 | the sampling edge had no order or skew budget | hold and ncut from one final complementary stage; `clkgen` bench with the real switch loads prints skew_ps; project row clock_skew (abs <= 3 ps) at every corner; `sfdr` prints hold_step_mv | met: abs(skew) 1.41 / 1.49 / 0.94 / 0.11 ps (row clock_skew, limit 3; signoff sim clkgen) with clkgen driving the real bias, pfollower and sfcore; pcut rises 31 to 58 ps after hold (row pcut_after_hold); hold_step_mv = +95 / +100 / +110 / +90 mV (signoff sim sfdr): the common-mode step into hold, now upward because of the hold-mode lift |
| R9 | supply ripple moves the sampling instant; zero-input psrr cannot see it | two stages from clk to the sampling-edge drivers (counted in cells/clkgen.sp); project row ripple_sidebands (benches/ripple.sp: 400 mVpp at 121 MHz, 25 mV of 11.7 MHz ripple, at tt and ss_hot); `make ripple_trace` | open: -59.1 / -56.0 / -55.1 / -63.7 dBc (signoff sim ripple) against -62. `make ripple_trace` at tt: bias, pCS and nSF drains on a clean supply -55.9 dBc; clkgen, kick driver and test path on a clean supply -58.2 dBc. Two terms of similar size partly cancel, so no single block is the cause (signoff/pending: minthold:spec:ripple_sidebands) |
| R10 | stretch could glitch hold; reset could cut a hold | latch transparent while clk is high inside clkgen; `clkgen` bench counts hold edges away from clk edges (project row hold_glitches); `droop` bench fails the run unless hold rose before t0, is high at both reads and falls once after the second read; seq resets synchronously | met: hold_glitches 0 at every corner in signoff run; the droop bench's edge check held at every corner (hold falls 1042.1 ns after t0); seq.sv releases reset synchronously and registers every output |
| R11 | ss_cold is not the worst case for difference-set rows; buffer cold with cap bcs | crossings mos_sf, mos_fs at 1.14 V -20 C and buffer_loop at -20 C with cap bcs | not run yet (signoff/pending: crossings). Partial, by hand: buffer_loop at -20 C with cap bcs 82.6 to 84.7 deg over tt, ss, mos_sf, mos_fs and ff MOS (scratch decks of benches/buffer_loop.sp, first-cut ota); headroom at mos_sf as under R1 |
| R12 | PSRR judged only at typical | psrr row with 10 mismatch samples at tt in signoff run; crossings with mismatch at ss_cold, ss_hot, ff_hot | psrr met at tt with 10 mismatch samples: worst 47.1 dB (limit 40) in signoff run. Open: common-mode rejection 17.6 dB against the plan's 20 dB (signoff/pending: cm_rejection); the psrr runs with mismatch at ss_cold, ss_hot and ff_hot are crossings, not run yet |
| R13 | buffer park floated; tsel unordered against stretch | amux parks the buffer input at vpark (0.30 V from bias), y never floats; rtl/seq.sv raises tbuf_en, then tsel, at least 200 ns before stretch and drops them after it; `droop` bench runs with the sequencer acting | met: the droop bench runs with the sequencer acting (tbuf_en at +1 period, tsel 16 periods later, stretch 57 periods after tsel, 228 ns) and reads the pads within 0.62 mV of the hold nodes at every corner (row pad_readback); with sel low the pad sits within 0.36 mV of vpark (scratch test-path transient) |
| R14 | the droop window ran past the stretched hold | hold_cycles = 260; reads at t0 + 22 and t0 + 1022 ns with hold checked high at both; input stepped to the opposite full scale after sampling | met: in signoff run hold stayed high from t0 to t0 + 1042.1 ns at every corner and the second read is at t0 + 1022 ns; a re-sample would read about -200 mV and void the run (held value checked at +150 to +250 mV) |

## Second review of the plan

Cases found by reading the plan a second time; each was run with the shortest simulation that shows it.

| # | case | test or run that answers it | result |
|---|---|---|---|
| S1 | no row checked that the held value reaches the test pad (mux select tied low, crossed pads, a clipping buffer would all pass) | the `droop` bench prints pad_error_mv = abs((testp - testn) - (outp - outn)) at the second read, sign included, and voids the run unless +150 to +250 mV is held at the first read; project row pad_readback (<= 10 mV) at every corner | held for the plan; answered: pad_error_mv = 0.15 / 0.61 / 0.44 / 0.38 mV in signoff run (row pad_readback, limit 10 mV). Tied-low selects, crossed pads or a clipping buffer would read about 200 or 400 mV |
| S2 | the source-side cut leaves nCS conducting, so X charges from the hold node and the long hold droops | sfcore alone in a 1.05 us hold at tt and ff_hot (scratch); the `sfdr` bench's early-to-late change; the `droop` bench | held, and worse than stated: in every 2 ns hold X went on charging from the hold node, so the held value moved 4.3 mV rms between the early and late windows (SINAD 27 dB at tt, scratch transient), and with the gate left at vbn a 1 us hold at ff_hot drooped 26 mV (sfcore alone, scratch). Fixed at the cause within sfcore's ports: the nCS gate line is cut from vbn and grounded in every hold (switches from ncut through a local buffer), and the vbn leg was made stiff enough to recharge it each track phase. Now: early-to-late change 0.014 to 0.113 mV rms (sfdr bench), droop 1.57 mV worst (signoff run) |

## Review of the circuit as built

The findings of the review of the circuit as built that concern the signal path, with the run that answers each.
Figures are tt / ss_cold / ss_hot / ff_hot where four are given. "signoff sim BENCH" is one bench of
signoff/minthold.toml at every corner it has rows at (2026-12-21, schematic).

| # | finding | test or run that answers it | result |
|---|---|---|---|
| H1 (serious) | bw, headroom and noise judge a DC state the clocked circuit never reaches | project rows track_current_nsf and track_current_pcs (sfdr bench, at least 900 uA at every corner) and bandwidth_clocked (benches/bwclk.sp, a 32-hold record: 1023 MHz against 117 MHz, at least -3 dB); the headroom rows judge margins late in a clocked track phase; headroom and noise print the DC-to-clocked current difference; `make h1_gate_switch` | met: nSF 1116 / 1008 / 1053 / 1143 uA, pCS 1095 / 1013 / 1047 / 1169 uA (signoff sim sfdr); bandwidth_clocked -1.41 / -1.40 / -2.22 / -1.56 dB (signoff sim bwclk); headroom at ss_cold 59.0 mV (pCS) and 120.5 mV (nCS) in the clocked track, 57.4 and 115.9 mV at DC (signoff sim headroom). The fix is at the cause: the nCS gate line's charge has its own 50 uA unit and the gate switch is 32 um a half. The round-2 4 um gate switch runs the nSF at 530 uA at ss_cold and fails track_current_nsf (`make h1_gate_switch`) |
| H2 (serious) | the vbp cancellation lands late at every track start | `make track_start` at ss_cold and ss_hot, as drawn and on commit 3d90c18's cells | fixed: the cancelling capacitor sits on pcut (no inverter copy). Before: pcd 367 / 389 ps behind pcut (ss_cold / ss_hot), vbp +35 / +40 mV in the first 0.5 ns of track, pCS at 90 % after 292 / 399 ps. Now: vbp -63 / -55 mV, pCS at 90 % after 224 / 236 ps; clock rows still met (skew 1.41 / 1.49 / 0.94 / 0.11 ps) |
| H3 (serious) | vbn recovers with a time constant near the track phase; the mirror gate pays for the gate line | `make track_start`; `make stretch_recovery` (four tracks after a 16-period stretched hold, ss_cold) | the vbn diode keeps 384 uA in operation at ss_cold (347 uA before); vbn is within 1 mV 1.30 ns after hold falls (1.48 ns before). After a stretch the first four tracks run 986, 968, 971, 973 uA against 977 uA steady. Open in part: the line is still recharged from vbn; a follower from vdd does not fit under vbn at 1.14 V |
| W1 (serious) | the held value moves inside the hold at every corner but tt | benches/hold_tail.sp (`make hold_tail`, ff_hot); sfdr records; project row hold_change tightened to 0.2 mV | open in part: hold_change 0.015 / 0.052 / 0.070 / 0.120 mV (signoff sim sfdr; 0.014 / 0.080 / 0.094 / 0.113 before). Slow path at ff_hot: nCS leaks about 0.5 uA from each hold node while its source node recovers from the gate line's fall; at ss_hot the kick driver's tail (driver resized). A capacitor from kick to each nCS source node stops the leak (0.10 mV per V against 1.75) but costs SFDR (65.3 dBc at ff_hot, `make attempts`), so it is not kept |
