.. ============================================================================
.. design_review.rst  Review findings, fixes and covering runs
.. ============================================================================

======================
minthold design review
======================

1 Scope
=======

minthold was reviewed three times before and during design: the plan (R1 to R14), a second
reading of the plan (S1, S2), and the circuit as first built (H1 to H5, W1, W2, and the smaller
items X1 to X5). The drawn core was reviewed once it passed DRC and LVS (D1 onwards), and the
model with the sequencer's bench and flow once they ran (M1 onwards). Each
reviewer worked concrete cases at the worst corner with real loads and reported only faults it
could show. No limit of the specification was eased to answer a finding.

Severity is *serious* where the case breaks a row of the specification or hides a break from
the benches, and *minor* where it costs margin, a documented figure or a single sample. Runs
are named as follows: ``signoff run`` is ``signoff run signoff/minthold.toml`` (CI), ``signoff
sim BENCH C`` is one bench at one corner, and ``make X`` is a recorded run outside CI. Corners
are tt, ss_cold, ss_hot and ff_hot; crossings (mos_sf, mos_fs and the supply and passive
crossings) run under ``make crossings``.

2 Review of the plan
====================

The fourteen findings of the plan review are listed below with the fix made and the bench or
row that covers each one.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 32 27

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - R1
     - The pCS, pSF, nSF, nCS stack does not fit 1.14 V at ss_cold and mos_sf: the current
       sources go triode at the signal peaks.
     - serious
     - nSF at L 0.5 um (lower threshold), nCS 120 um at L 0.25 um, pSF 360 um, cut switches
       sized for about 20 mV, input common mode 0.26 V.
     - ``headroom`` bench; project rows headroom_pcs and headroom_ncs (>= 50 mV at ss_cold);
       ``make crossings`` at mos_sf.
   * - R2
     - The noise budget left out the pre-amplifier and the current sources.
     - serious
     - Every source budgeted in kT/C units; .noise integrated to 20 GHz plus 2kT/C, stated
       as an upper bound because the follower's sampled noise is counted twice.
     - ``noise`` command bench at every corner (locked row noise), with each source's share
       printed.
   * - R3
     - The bias mirrors copy current at the wrong Vds, 15 to 40 % low.
     - serious
     - Each reference leg copies its output: an always-on cut-switch replica, the same finger,
       a self-biased low-voltage cascode.
     - ``sfdr`` bench prints the clocked track currents; project rows track_current_nsf and
       track_current_pcs (>= 900 uA at every corner, see H1).
   * - R4
     - At 121 MHz the hold terms cannot cancel the dynamic track HD3.
     - serious
     - Current set by bandwidth and noise; the hold pedestal cancels the static track HD3;
       Cx sized on the sfdr bench at the slow and fast corners.
     - ``make r4`` (as drawn, without Cx, conventional hold). The term table with phases is
       the ``model`` bench's (row model_agreement at tt; ``make model_corners``).
   * - R5
     - The vgp node was undercounted (0.2 pF planned).
     - serious
     - pSF widened for the vgp pole; bandwidth judged with both poles on the extracted core.
     - ``headroom`` prints c_vgp_ff; ``bw`` and the clocked bandwidth row at every corner.
   * - R6
     - The droop difference between the two hold nodes is systematic (DIBL), not mismatch.
     - serious
     - Long-L nCS with the cut switch at its source; hold-mode common-mode lift (Ck) that
       keeps both nodes about 0.1 V higher in hold, where the off nSF leaks far less.
     - ``droop`` at every corner (locked row droop); ``make leakage`` at ff_hot.
   * - R7
     - sfdr and function would pass a circuit that tracks but never holds.
     - serious
     - Early and late window in every hold; the change counts as error in sinad_db.
     - tests/test_spectrum.py with tests/cases/tracking_only.txt and constant.txt; rows
       function_tt and function.
   * - R8
     - The sampling edge had no order or skew budget.
     - serious
     - hold and ncut from one final complementary stage with matched loads.
     - ``clkgen`` bench, project rows clock_skew (<= 3 ps), pcut_after_hold and nonoverlap;
       ``sfdr`` prints hold_step_mv.
   * - R9
     - Supply ripple moves the sampling instant, and a zero-input psrr cannot see it.
     - serious
     - At most two stages from clk to the sampling-edge drivers. See X1 for the sidebands
       measured with signal.
     - ``make psrr_signal``; the ripple-sideband row (X1).
   * - R10
     - stretch could glitch hold, and reset could cut a hold.
     - serious
     - stretch enters clkgen through a latch transparent while clk is high; seq releases reset
       synchronously, and tsel and tbuf_en take reset through their requests, so they fall
       after stretch.
     - ``clkgen`` bench, project row hold_glitches; ``droop`` bench's edge count; ``seq``
       bench (row seq_bench); stretch's output delay in flow/constraint.sdc (row flow_setup).
   * - R11
     - ss_cold is not the worst case for difference-set rows; the buffer is least stable cold
       with cap bcs.
     - serious
     - Crossings added at mos_sf and mos_fs, and buffer_loop at -20 C with cap bcs.
     - ``make crossings``, results in docs/design-notes.md, section "Crossings".
   * - R12
     - PSRR was judged only at typical.
     - serious
     - pMOS source gates referred to vdd; psrr with mismatch at the other corners.
     - psrr row (10 samples at tt); ``make crossings`` (10 samples at ss_cold, ss_hot, ff_hot).
   * - R13
     - The buffer park floated, and tsel was unordered against stretch.
     - serious
     - Park at vpark from bias; seq raises tbuf_en, then tsel, at least 200 ns before stretch.
     - ``droop`` bench with the sequencer acting; project row pad_readback; ``seq`` bench
       checks the order at every clk edge (row seq_bench).
   * - R14
     - The droop window ran past the stretched hold.
     - serious
     - hold_cycles = 260; reads at t0 + 22 ns and t0 + 1022 ns with hold checked high at both;
       input stepped to the opposite full scale after sampling.
     - ``droop`` bench (a resample reads about -200 mV and voids the run).

3 Second review of the plan
===========================

Two cases were found by reading the plan again, each run with the shortest simulation that
shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 32 27

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - S1
     - No row checked that the held value reaches the test pad: a select tied low, crossed
       pads or a clipping buffer would all pass.
     - serious
     - The droop bench reads the pads against the hold nodes at the second read, sign
       included, and voids the run unless +150 to +250 mV is held at the first read.
     - Project row pad_readback (<= 10 mV, every corner).
   * - S2
     - The source-side cut leaves nCS conducting, so its source node charges from the hold
       node and the held value creeps (4.3 mV rms, SINAD 27 dB at tt in the first cut).
     - serious
     - The nCS gate line is cut from vbn and grounded in every hold, switched from ncut
       through a local buffer.
     - ``sfdr`` bench, project row hold_change; ``droop`` at every corner.

4 Review of the circuit as built
================================

The first landing added a hold-mode common-mode lift, a switched nCS gate line, a vbp
charge-cancelling capacitor and an input common mode of 0.26 V, and was reviewed again with
its clocked waveforms. Its findings and the answers are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 32 27

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - H1
     - bw, headroom and noise were judged at a DC state that the clocked circuit never
       reaches: the nSF ran 853 uA at ss_cold in operation, and the round-2 4 um gate switch
       would have left the real bandwidth near 0.95 GHz while bw still passed.
     - serious
     - The nCS gate line's charge has a 50 uA unit of its own in the bias block and the gate
       switch is 32 um a half, so the nSF runs 1008 uA at ss_cold clocked. The headroom rows
       judge the margins late in a clocked track phase; headroom and noise print how far the
       DC currents lie from the clocked ones.
     - Project rows track_current_nsf and track_current_pcs (``sfdr``, >= 900 uA) and
       bandwidth_clocked (``bwclk``, a 1023 MHz tone against 117 MHz on a 32-hold record,
       >= -3 dB), every corner. ``make h1_gate_switch``: the 4 um switch runs the nSF at
       530 uA at ss_cold and fails track_current_nsf (bandwidth_clocked alone would pass it
       at -2.35 dB).
   * - H2
     - The vbp cancellation landed 0.37 to 0.39 ns after pcut (two inverters on 223 fF), so
       vbp rose 35 to 40 mV at every track start and starved the pCS.
     - serious
     - The cancelling capacitor is driven by pcut itself. The clock rows still hold.
     - ``make track_start`` at ss_cold and ss_hot, as drawn and on the first landing's cells:
       pCS at 90 % after 224 / 236 ps against 292 / 399 ps before. Rows clock_skew,
       pcut_after_hold, nonoverlap.
   * - H3
     - vbn recovered with a time constant near the track phase, because the mirror gate paid
       for the nCS gate line every cycle; the first tracks after a stretched hold ran another
       current.
     - serious
     - The gate line's charge comes from its own bias unit; vbn settles within 1 mV 1.30 ns
       after hold falls at ss_cold. Open in part: the line is still recharged through vbn,
       because an nMOS follower from vdd does not fit above vbn at 1.14 V.
     - ``make stretch_recovery`` (ss_cold): the first four tracks after a stretched hold run
       986, 968, 971 and 973 uA against 977 uA steady. ``make track_start``.
   * - H4
     - The hold-mode lift puts the held nodes at 0.32 to 0.56 V, above the test buffer's
       design range: at ss_cold with 0.56 V in, the tail's Vds - Vdsat read -149 mV and its
       current 9.8 uA, though the phase margin still read 88 deg.
     - minor
     - The buffer has a local tail diode and a wider input pair in weak inversion; Cc went from
       1.59 to 2.4 pF to keep the phase margin. The 0.32 to 0.56 V range is stated in
       cells/ota.sp, cells/amux.sp and benches/buffer_loop.sp.
     - Project row buffer_tail (``buffer_loop``, >= 50 mV at vpark, 0.32 V and 0.56 V in,
       every corner) beside the locked buffer_stability; ``make crossings`` (buffer_loop at
       -20 C with cap bcs).
   * - H5
     - seq registered tsel on clk's rising edge, so tsel switched inside a hold and shared
       the mux's charge onto a held node: the hold containing the edge read 8.3 mV below the
       one before at tt.
     - minor
     - tsel and tbuf_en are registered on clk's falling edge, in the track phase, and still
       rise at least 200 ns before stretch. The first hold after the edge lies 0.65 mV from
       the hold four periods later at tt and -7.41 mV at ss_cold, where the core does not re-track the
       buffer input's charge within the track phase; only that sample at test entry is
       disturbed, at least 226 ns before the stretched hold. The buffer then settles over
       about four periods (a lasting 2.5 to 4.7 mV change that the pads follow).
     - ``droop`` bench prints tsel_phase_ns, tsel_sample_mv and tsel_shift_mv around tsel's
       edge, with the sequencer acting (every corner in ``signoff run``).
   * - W1
     - The held value still moved inside the hold at every corner but tt (0.08 to 0.11 mV
       rms, linear in the held value), costing 13 to 17 dB of SINAD.
     - serious
     - Two slow paths were found (``make hold_tail`` at ff_hot): the kick driver's tail at
       ss_hot, which is now sized to settle early in the hold, and nCS leaking about 0.5 uA
       from each hold node while its source node recovers from the gate line's fall. A
       capacitor from kick to each nCS source stops the leak (0.10 mV per V against 1.75) but
       costs 4 to 6 dB of SFDR until the cancellation is retuned, so it is not kept. Open in
       part.
     - Project row hold_change, tightened from 0.5 to 0.2 mV; ``sfdr`` records at every
       corner; ``make attempts``.
   * - W2
     - A quoted CI time was not what a clean clone takes (13.5 minutes, 82 CPU-minutes,
       against 2 minutes stated).
     - minor
     - The README quotes the time of a timed ``.ci/run`` on a clean clone (27 minutes,
       163 CPU-minutes with the drawn core).
     - ``.ci/run`` on a clean clone, timed (README, section "Results").

5 Smaller items of the same review
==================================

The same reading left the smaller items below, each answered or listed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 32 27

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - X1
     - R9 with signal: 25 mV of supply ripple puts sidebands beside a full-scale tone that a
       zero-input psrr run cannot see.
     - serious
     - Open. Tracing with groups of blocks on a clean supply shows two terms of similar size
       (the followers' bias and drains, and the clock and kick drivers) that partly cancel,
       so no single block is the cause. Listed in signoff/pending with its attempts.
     - Project row ripple_sidebands (``ripple``, >= 62 dBc at tt and ss_hot);
       ``make ripple_trace``.
   * - X2
     - psrr_post.py floored the held ripple at 1 nV, so a run in which the mismatch models
       never loaded would print about 148 dB.
     - minor
     - The post script fails, printing no figure, below 1 nV. A run without mismatch leaves
       about 0.1 pV; the least of 30 mismatch samples is 2.2 uV.
     - ``signoff sim psrr --corner tt --samples 0`` fails as intended; psrr row.
   * - X3
     - Droop at ff, 1.14 V, 85 C is near the limit, because the hold-mode lift scales with
       vdd (estimated 2.9 mV with extraction).
     - minor
     - None needed: the crossing reads 1.62 mV on the schematic.
     - ``make crossings`` (ff_hot_lv).
   * - X4
     - The clock skew margin (3 ps) has no estimate of the drawn core's hold and ncut wiring.
     - minor
     - hold and ncut enter the drawn core on its axis and branch alike to both sides
       (8.3 fF and 25.7 fF of wiring); the skew is simulated with the extracted core.
     - Project row clock_skew on the extracted core, every corner; ``make crossings``
       (3.00 and 3.03 ps at two cold crossings, listed in signoff/pending).
   * - X5
     - Comments contradicted the netlists (amux, ota, pfollower, bias, sfcore) and the skew
       was quoted with two values.
     - minor
     - Corrected; the cells carry their reasons only, and figures with their runs are kept in
       docs/design-notes.md.
     - Reading of cells/ against the final runs.
   * - X6
     - The stretch latch in clkgen comes up set when the clock is stopped during the supply
       ramp, so the first hold after the clock starts holds the power-up value.
     - serious
     - The latch loop closes through its own small inverter instead of q, so the 120 um
       stage-1 pMOS no longer pulls it towards vdd on the ramp, and its inverters are skewed
       towards the clear state. The clock path is unchanged.
     - Project rows startup_bias and startup_sample (``startup``, ss_cold and ff_hot);
       ``make startup_latch`` (the attempts); clkgen rows at every corner.

6 Review of the drawn core
==========================

The drawn core and the circuit changes that came with it (the nCS gate line's charge unit, the
vbp cancelling capacitor on pcut, the resized kick driver, the test buffer's wider pair, and tsel
on clk's falling edge) were reviewed on the extracted netlist. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 32 27

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - D1
     - The variant scripts (``make r4``, ``h1_gate_switch``, ``hold_tail``, ``ripple_trace``,
       ``track_start``, ``attempts``) copy the project without the built layout, so every run
       stopped at a missing GDS, and the guard matched the error line and printed empty
       figures. Copying the GDS would not help, because the variants edit cells/sfcore.sp and
       the drawn core would not follow.
     - serious
     - The variant runs use the schematic core (``--schematic``) for the design and its
       variants alike, and say so; a run counts only when it prints a figure. The R12 edits
       follow the Ck units; the hold_tail and stretch_recovery decks, which probe devices of
       the core, run on the schematic.
     - The make targets named, outside CI.
   * - D2
     - kick coupled 4.72 fF into outn and 3.90 fF into outp, because kick's track ran beside
       outn's in the pMOS row; the Cx straps had also become unequal (14.4 um against 3.3 um)
       when the Cx pair moved out. The held samples showed a fixed 0.59 mV offset and HD2 of
       -88.8 dBc at ss_hot (-125.8 dBc on the schematic).
     - minor
     - The pMOS logic row is taller and centred, so the Cx pair is back at 6.2 um from each
       hold node's strap, and vdd tracks shield the hold-node tracks from kick and from the
       row's edge. kick now couples 3.91 fF into outp and 4.18 fF into outn; the rest comes
       from kick's Metal4 line on the axis between the two outn columns of the MIM array.
     - ``signoff extract signoff/sfcore.toml sfcore``; ``sfdr`` (hd2_dbc) on the extracted
       core.
   * - D3
     - ``make crossings`` simulated the schematic core, which has no wire loads since the core
       was drawn: at sf, 1.26 V, 85 C it read 88.6 dBc where the drawn core reads 62.65 dBc.
     - serious
     - benches/crossings.toml carries the drawn core like signoff/minthold.toml.
     - ``make crossings``, results in docs/design-notes.md, section "Crossings".
   * - D4
     - CI's CPU time roughly tripled with the extracted core and new benches (estimated 195
       CPU-minutes against 82) and was not recorded.
     - minor
     - Measured on a clean clone: 27 minutes wall and 163 CPU-minutes, under the 200
       CPU-minutes a two-core machine allows within CI's 120 minutes (192 CPU-minutes in the
       final quiet run), and quoted in the
       README.
     - ``.ci/run`` on a clean clone, timed (README, section "Results").
   * - D5
     - Figures in the documents were the schematic core's (bandwidth_clocked -2.22 dB at
       ss_hot against -2.49 dB on the drawn core; hold_change 0.172 mV against 0.138 mV).
     - minor
     - The documents quote the signoff run on the drawn core and name their runs.
     - README, section "Results"; signoff/pending.
   * - D6
     - The nCS source nodes are wired one-sided: gl couples 4.45 fF into xp and 2.29 fF into
       xn, and xp, xn carry 12.7 and 18.3 fF to vss.
     - minor
     - None yet: no effect on the held value was shown (droop at ff_hot 1.431 mV with +200 mV
       held and 1.404 mV with -200 mV held), and the rows are met. The X tracks should be
       mirrored when the rows are next redrawn.
     - ``droop`` at ff_hot, both signs (a copy of the bench with the input inverted).

7 Review of the model, the sequencer's bench and flow
=====================================================

The error and noise model with its fits and bench, the noise row on the model, the sequencer's
bench, reset test and flow, the change to seq.sv (tsel and tbuf_en take reset only through their
requests), the two new planted faults, the datasheet's bench writes and the datasheet were
reviewed against the specification and the plan's review. The reviewer ran pytest, the
sequencer's bench with six mutants of seq.sv (each caught, the planted one with 4932 failures),
and the model, noise, flow and droop benches at tt. Corners other than tt for the model, the
LVS of the fault patch, make sweeps and the plots were not part of that review. The findings are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 32 27

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - M1
     - The capacitance checks of tests/test_fit.py used pytest.approx with rel alone, whose
       default absolute tolerance of 1e-12 swallows any error in F. A factor 3 in the hold
       terms (model 75.53 to 60.76 dBc), the Cx track bias reversed and c_load keeping the
       nSF's Cgs all passed the 62 tests.
     - serious
     - abs=0 on every capacitance check; the folder fit also checks the model record.
     - ``make pytest``; the three mutants applied to a copy each fail.
   * - M2
     - model_agreement is met at tt by the near-cancellation of the static track term and the
       grounded-gate Cx term, with the residue at +4.6 deg against the transistors' -161.3 deg,
       and the model moves 0.47 dB where the nSF fault moves the transistors 15.6 dB.
     - serious
     - None kept. Three physical hold-mode terms were fitted from their own runs (the nSF and
       nCS charge at the hold edge, the whole core's held step, the aperture delay). The first
       has the expected phase and size and brings ss_hot to 3.40 dB, but each breaks the row
       at tt, so the model is unchanged and the item stays open.
     - ``signoff sim ... model`` at tt and the other corners (build/m2_a1_*, build/m2_final_*,
       build/m2_a3_*); docs/design-notes.md, section 8; signoff/pending (model_terms).
   * - M5
     - The volterra tests missed wrong frequency arguments of the chain kernels, the sign of
       the Miller term, the sign of the track K2 in held_k2, factors of 2 on the noise paths
       and on gm_ncs, and a factor 2 in the SINAD fundamental.
     - minor
     - Hand-worked cases at 1e10 rad/s, with c_gate_source = 0.5 pF, with a nonlinear chain,
       with every noise path non-zero, and for SINAD.
     - ``make pytest``; 16 mutants of fit.py and volterra.py applied to a copy each fail.
   * - M6
     - volterra.hd3_phase_deg divided by K1 where its phase is against K1 cubed; nothing
       called it.
     - minor
     - Divides by K1 cubed; the model bench takes every phase from it.
     - test_hd3_phase_against_the_fundamental_cube.
   * - M7
     - The model printed no bandwidth, so the nSF fault moved only its SFDR.
     - minor
     - The bench prints model_bw_ghz (-3 dB of the chain's K1): 1.386 GHz as drawn, 1.159 GHz
       with the nSF at half width.
     - test_track_bandwidth; model bench at tt as drawn and with
       tests/faults/nsf_half_width.patch in a copy.
   * - M3
     - docs/datasheet.md still listed model_agreement, seq_bench, seq_reset and the flow rows as
       not built, and linked the two sweep plots before they existed.
     - minor
     - The datasheet quotes the model, sequencer and flow figures of the CI run and names it.
     - docs/datasheet.md, sections 4, 6 and 8.
   * - M4
     - The README and the datasheet printed the noise of the earlier bench (154.3 uV at tt),
       which took C_H from the cap_cmim area (about 920 fF); the bench now takes kT/C on the
       hold node's simulated capacitance (1442 fF at tt) and reads 143.4 uV.
     - minor
     - Both documents quote the noise row of the CI run on the model bench.
     - ``signoff run`` (noise at every corner); README, section "Results".
   * - M8
     - The probe copies of the nSF in benches/sfdr.sp, benches/noise.py and
       benches/headroom.sp are drawn at 160 um, so under a change of the nSF's size (the
       nsf_half_width fault) i_nsf_track_ua reads the current of a 160 um device at the
       nSF's bias, not the nSF's.
     - minor
     - None. The probes stand in for devices that the extracted core renumbers, and they follow
       cells/sfcore.sp by hand. No row reads them under a fault; the fault is caught by the
       bandwidth row, and the model reads its sizes from cells/.
     - ``signoff run``, faults (nsf_half_width fails bandwidth at ss_hot, 0.972 GHz).
   * - M9
     - In the extracted core, the Cx device's n-well area appears as its source area, with
       source and bulk on one net, so the n-well to substrate junction on outp and outn is not
       in the netlist (nor in the schematic).
     - minor
     - None. Estimated, not simulated: about 42 um2 of n-well, roughly 10 to 15 fF on a
       1.44 pF node, whose nonlinear part is a few tenths of a fF and acts on the held value
       mainly through the kick step, common to both sides.
     - Not covered by a run; stated here.
   * - M10
     - With the model bench, the flow and the two new faults, ``.ci/run`` on a clean clone took
       32.5 minutes and 227 CPU-minutes on 8 cores (commit 1ec2dad), over the 30 minutes that
       CI aims at: signoff starts the runs in the order of the rows, so the ripple, bwclk and
       startup runs of the project's rows began only after the four droop runs.
     - minor
     - The rows of the longest benches come first among the project's rows, so they run beside
       droop. No bench or limit changed. Answered in part: the run is now CPU-bound at about
       28 minutes of simulation on 8 cores, with no margin.
     - ``.ci/run`` on a clean clone of commit 1637884: 29.7 minutes wall, 220 CPU-minutes; of
       commit 6578bbb (same code) with nothing beside it: 31.4 minutes, 235 CPU-minutes. On
       2026-12-22 the same code (commit d9a9dca) took 15.1 minutes and 111 CPU-minutes, so the
       CPU time per run depends on the machine by up to a factor of two. The model bench's three
       unkept hold-mode fits now run only under ``make model_corners``. Clean clones of commit
       b6c72bb: 13.4 minutes and 97 CPU-minutes with the shared folder beside it, 13.5
       minutes and 98 CPU-minutes without it, 2026-12-22. Closed; the README's section
       "Results" gives the times.

8 Review of the finished specification and of the cancellation's retune
========================================================================

The finished specification was reviewed on the extracted core (findings F1 to F5; F3 and F5 are
open and listed at the end of the table). The answer to F1, F2 and F4 (the three-window
sfdr bench, the hot corners' trace, the resized nSF, the second S1 pull-down, the slower
gate-line pull-down, Cx at 5.75 um and the X tracks apart) was then reviewed by a fresh reviewer
on commit 491b719. That reviewer redrew and extracted the core in a copy, ran the sfdr bench at
seven crossings, four mismatch decks at tt and ff_hot, the gate-line pull-down at 2 um at ss_cold
and ff_hot, a study deck with and without S1b at ss_hot and ff_hot, the model bench at tt,
headroom at two crossings and pytest, and read the signoff run's outputs; the planted faults,
DRC, LVS, psrr and ripple were not part of that review. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 32 27

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - F1
     - The cancellation worked only cold: held HD3 4.6 / 9.0 / 0.7 / 0.6 dB below the track
       value's at tt / ss_cold / ss_hot / ff_hot, sfdr 65.86 dBc at ff_hot, and the nCS margin
       -2.0 mV at sf, 1.26 V, 85 C.
     - serious
     - Traced to the nCS at its triode edge (ff_hot) and to the nCS and pCS together (ss_hot);
       the body effect is not the cause. The nSF is 240 um, S1b ends vgp's tail, the gate-line
       pull-down is 1.2 um, Cx 5.75 um, and vss separates the X tracks. sfdr 79.19 / 79.32 /
       78.21 / 74.14 dBc and cancel_db 4.14 / 9.25 / 9.08 / 4.01 dB (signoff run); xp and xn
       now carry 1.11 fF to each other against 11.6 fF (D6).
     - Project rows sfdr_every_corner and cancellation (``signoff run``); ``make track_trace``;
       ``make cancel_attempts``; ``make crossings`` (C2); docs/design-notes.md, section 1.
   * - F2
     - The model was judged on one figure, the small difference of two large terms.
     - serious
     - The model bench prints the track and hold-mode terms of the model and of the transistor
       record with their errors, and the hold-mode term of each fitted variant. Judged this way
       at the four corners, no fitted hold-mode term meets the criterion (track within 1.5 dB,
       hold-mode term within 3 dB and 30 deg), and the track term itself misses 1.5 dB at
       ss_cold and ss_hot, so none is kept. Open (C1).
     - Model bench (``signoff run``); ``make model_corners``; test_split_terms_size_and_phase,
       test_split_terms_agree_with_the_record_split, test_hold_term_cancels_the_track_term,
       test_term_errors_and_the_criterion; signoff/pending (model_agreement, model_terms).
   * - F4
     - ``make sfdr`` with PDK_ROOT unset stopped with a Python traceback.
     - minor
     - The Makefile defaults PDK_ROOT to /opt/pdk as CI does, and layout/sfcore.py, which
       every layout run goes through, stops with a message naming PDK_ROOT when the kit is not
       there.
     - ``make sfdr`` with PDK_ROOT unset and with PDK_ROOT set to a folder without the kit
       (reviewer's run).
   * - C1
     - model_agreement fails at tt after the retune: model 71.83 dBc against 79.19 dBc (7.36
       dB), because the model's grounded-gate Cx term (-69.81 dBc) outweighs the transistors'
       whole hold-mode term (-71.54 dBc at 162.6 deg from the track term).
     - serious
     - None yet. The circuit is not sized for the model. The three hold-mode terms fitted from
       their own runs were judged on the hold-mode term at the four corners: the hold edge
       misses by up to 6.87 dB, the edge with the aperture delay by up to 51 deg, and the whole
       core's step by 4.65 dB at ff_hot. None is kept. The row stands in signoff/pending.
     - Model bench at tt (``signoff run``); ``make model_corners``; signoff/pending.
   * - C2
     - The cancellation does not hold between the corners: at 1.14 V, -20 C the hold-mode term
       reads -97.95 dBc with slow nMOS and fast pMOS and -67.30 dBc (an overshoot) with the
       opposite, and -94.80 dBc at ss_cold with the passives at their best case; cancel_db is
       below 3 dB at four of seven crossings. The term is set by the Cx pair's C-V knee against
       the hold level and by the gate line's fall, not by a device ratio.
     - serious
     - None yet. SFDR stays at 69.66 dBc or more at every crossing it was run at. benches/crossings.toml
       now holds sfdr_crossings (66 dBc), cancellation and hold_change at seven crossings, and
       the misses stand in signoff/pending (cancellation_crossings).
     - ``make crossings``.
   * - C3
     - The hot corners' cancellation uses the gate line's slow fall, a tail in the hold that W1
       asked to remove: hold_change 0.164 mV at ss_cold against 0.031 mV with the 2 um pull-down,
       0.205 mV at ss_cold with best-case passives, and the cancellation read early in the
       hold is smaller (6.96 against 9.25 dB at ss_cold, 3.58 against 4.01 dB at ff_hot).
     - serious
     - None kept. With the 2 um pull-down cancel_db falls to 2.23 dB at ff_hot and the
       cancellation row fails there. The hold_change row (0.2 mV) is met at the four corners;
       the crossing miss stands in signoff/pending, and hold_tail stays open.
     - ``make cancel_attempts`` (variant gd_2u); ``make crossings`` (hold_change);
       signoff/pending (hold_tail, cancellation_crossings).
   * - C4
     - The cancellation row has no mismatch samples: sample 7 of CI's ten at tt reads cancel_db
       2.57 dB; three samples at ff_hot read 3.24, 3.94 and 3.60 dB.
     - moderate
     - None. The row states the four corners; sfdr_mismatch (58 dBc) is met with 77.92 dBc. The
       mismatch figure stands in signoff/pending (cancellation_mismatch).
     - ``signoff run`` (sfdr at tt, ten samples; each sample's post.log prints cancel_db); reviewer's decks
       at ff_hot.
   * - C5
     - ``make attempts`` stopped at its first variant: the r5 and r6 edits still matched the
       160 um nSF.
     - minor
     - The edits match the 240 um nSF (r5: 128 um; r6: 288 um at L 0.6 um). The figures quoted
       for those groups are of commit e2548d1's cells.
     - ``make attempts`` (group r5 and r6 edits checked with sed on the cells).
   * - C6
     - README, datasheet, layout picture, sfcore.sp's vgp comment and signoff/pending quoted the
       circuit before the retune.
     - minor
     - Updated from the signoff run and the runs named beside each figure; docs/sfcore_layout.png
       redrawn by ``make layout``.
     - README, section 2; docs/datasheet.md; signoff/pending.
   * - F3
     - The ripple sidebands come mostly from the track path: at ss_hot the track value read
       before the edge already carries -55.9 and -59.5 dBc, and the hold edge moves 5.2 ps
       peak to peak with 50 mVpp on vdd.
     - serious
     - Measured and traced, not fixed. The ripple bench prints the track and held sidebands
       with their phases, split into gain and time parts, the term that the hold adds, and
       the hold edge's movement (edge_pp_ps, new row edge_ripple <= 8 ps at every corner,
       7.20 ps at ss_cold). The track value's terms come from the pCS's Vsd, the nSF drain
       and the nMOS legs' pMOS sources, and the hold adds a time term from the clock path
       (hold's edge, S1's fall of vgp and the pCS cut). The terms partly cancel: only with
       all of them taken out together does ss_hot pass in the trace. The attempts that cut
       the clock term (S1 wider, the x2 gate wider) break the cancellation, and
       ripple_sidebands stays in signoff/pending (54.17 dBc at ss_hot). No second supply
       pin was added, because each pin alone would still have to meet the row.
     - ``make ripple_trace``; ``make attempts`` (group f3); ``signoff run`` (ripple at the
       four corners, rows ripple_sidebands and edge_ripple); signoff/pending.
   * - F5
     - benches/ mixes the decks that sign the design off with the recorded studies.
     - minor
     - None yet; listed in signoff/pending (study_folders).
     - Reading of the tree.

9 Review of the supply and clock path
=====================================

The ripple bench's split of the sidebands, the trace and attempts behind F3, and the drawn clock
generator (layout script, configuration, planted fault, trim) were reviewed by a fresh reviewer on
the working tree that became commit eaf3081. That reviewer ran the clkgen bench at the four
corners with both blocks extracted, the ripple bench at tt, two waveform copies of the ripple deck
at ss_hot and ff_hot, one combined trace copy at ss_hot, DRC and LVS of clkgen, clkgen's
extraction with and without the fault patch, a polygon compare of sfcore before and after the
shared layout module, pytest and synthetic records through the split. The whole clkgen sign-off
run, the sfdr bench, the ripple bench at the other corners, mismatch on the skew and crossings
with clkgen drawn were not run in the review. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - E1
     - The first conclusion put the fix on the sampling instant alone, while the trace's own
       clkgen-clean copy is no better (-54.51 dBc at ss_hot against -54.85): the clock path's
       term cancels part of the track value's gain part, and with the pCS and clkgen clean the
       sidebands still read -60.87 dBc.
     - serious
     - The conclusion is corrected: the row needs the pCS, the nSF drain, the nMOS legs and the
       clock path taken out together. Two combined trace copies show it (pCS and clkgen clean
       -60.9 dBc, all four -87.1 dBc at ss_hot).
     - ``make ripple_trace`` (copies pcs+clocks and pcs+clocks+nsf_drain+vbn_leg);
       docs/design-notes.md, section 1; signoff/pending (ripple_sidebands).
   * - E2
     - The turn-off criterion (vgp - outp through 0.3 V) lay inside the track range at ff_hot,
       found no crossing in half the periods, and the post script accepted a crossing of the
       next period (turnoff_mean_ps 1602.58).
     - serious
     - The turn-off instant is no longer measured. Hold's edge is searched within 1.5 ns of
       the clock, a missing edge leaves -999, and the post script then fails the run.
     - ``signoff run`` (ripple at the four corners).
   * - E3
     - turnoff_ps_per_v depends on the level chosen (-179.4 and -244.5 ps/V at tt for two
       levels), and at ff_hot the second level falls on the kick's start.
     - moderate
     - Dropped. The bench prints the term that the hold adds (hold_am_dbc, hold_pm_dbc, the
       held parts less the track parts) and the sampling instant's movement that its time part
       implies (sample_pp_ps).
     - ``signoff run`` (ripple); tests/test_spectrum.py.
   * - E4
     - The notes said vgp falls only once pcut cuts the pCS; in the drawn waveforms S1 pulls vgp
       down first, slowly, and pcut steepens the fall.
     - moderate
     - Corrected in docs/design-notes.md. The waveform copy is a hand-run study and is not kept.
     - Reviewer's waveform copies at ss_hot and ff_hot.
   * - E5
     - With clkgen's wire loads taken out for LVS, every ``--schematic`` run (variant.sh,
       ripple_trace.sh, attempts) now runs with no clock-path wiring, so the recorded F3 tables
       do not reproduce to the digit (s1_32 at ss_hot -56.71 against -56.56 dBc).
     - moderate
     - The tables state the cells they ran on (commit 2ac91e9, with the wire loads) and the
       notes say by how much today's reruns differ. The drawn blocks keep no stand-ins, as
       sfcore has none.
     - docs/design-notes.md, section 1.
   * - E6
     - clkgen is matched by a trim, not by its wiring: the hold and ncut straps are equal, but
       hold carries 15.3 fF against ncut's 27.7 fF and x 16.3 fF against y's 31.1 fF, and the
       skew rests on XMxn at 4.9 um (about 6 ps per um), with no mismatch run.
     - minor
     - None yet. Listed in signoff/pending (clkgen_matching): x and y to be routed alike at the
       next redraw. clock_skew is met at every corner (1.473 ps at ff_hot, both extracted).
     - ``signoff run signoff/clkgen.toml``; ``signoff sim`` clkgen at the four corners.
   * - E7
     - Figures of the F3 paragraph were hand differences of phasors; the edge alone was quoted
       as -59.9 dBc where the run printed -60.26; the clkgen-clean copy's edge figures are
       meaningless (hold swings to vddc); the unequal-sideband test checked one order only;
       the datasheet cited a run not yet made.
     - minor
     - The post script prints the hold's term; the notes quote the printed -60.26 dBc; the
       trace script says that copy's edge figures mean nothing; a test of the other order is
       added; run [5] is the CI run of the committed circuit.
     - tests/test_spectrum.py; docs/design-notes.md; docs/datasheet.md.

10 Review of clkgen's edge widths
=================================

The clock generator's edge widths (a narrow stage-1 pull-down whose growing delay cancels the
later stages' speed-up, wide pull-ups in y, hold and ncut's drivers), the redraw with a well tie
at every column, the x gate's retrim and the planted faults were reviewed by a fresh reviewer on
the working tree of commit 1b042f3, with 5 um fingers and the x gate at 41 um. That reviewer drew
both blocks, ran DRC, LVS and extraction of clkgen, the clkgen bench at the four corners with both
blocks extracted and at tt alone, the startup bench at ss_cold and ff_hot, the ripple bench at
ss_hot, the edge_supply deck by hand at tt and ss_cold on this change and on the earlier widths,
hand decks of clk's load, the supply current and the latch's power-up on ramps of 1 ns to 1 us,
and both fault patches through LVS or extraction. The whole clkgen sign-off run, the ripple
bench at the other corners, sfdr, power, psrr, mismatch and crossings were not run in the review.
After it, the fingers were widened to about 10 um and the x gate retrimmed to 38 um (commit
ce0150a); the answers below give the figures of make signoff on that commit.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Finding
     - Severity
     - Answer
     - Test or run
   * - G1
     - The x-strap fault is no longer caught, and signoff/pending had no row for it, so the
       fault check of signoff/clkgen.toml fails CI.
     - serious
     - Listed as clkgen:faults:clkgen_x_strap_long with its figures (the strap moves the skew
       by about 1 ps, inside 3 ps). A planted fault that lvs catches is added
       (clkgen_tg_swapped: the pMOS halves of the x and x2 gates on each other's output).
     - ``signoff run signoff/clkgen.toml`` (faults).
   * - G2
     - The stage-1 comment quoted -10 and -28 ps/V from the schematic with wire loads; the
       drawn cell gave -19.3 and -44.0 ps/V at tt and ss_cold (against -71.5 and -145.3 ps/V
       at the earlier widths), a cut of about 3.5 times, not five.
     - moderate
     - The comment quotes the drawn figures and names make edge_supply, which now runs the
       deck through signoff sim on the extracted blocks. With 10 um fingers it reads -17.7 /
       -41.3 / -32.0 / +2.3 ps/V (tt / ss_cold / ss_hot / ff_hot).
     - ``make edge_supply``; ``signoff run`` (ripple).
   * - G3
     - The notes, pending, README and this table carried the figures of the earlier widths
       or of main.
     - moderate
     - Brought to the figures of make signoff on commit ce0150a.
     - docs/design-notes.md, section 2; signoff/pending; README.md.
   * - G4
     - hold and ncut are matched less well than before (hold 20.4 against ncut 47.3 fF, x 51.9
       against y 79.5 fF), and the skew still rests on the x gate's trim.
     - minor
     - None yet. With 10 um fingers the nets carry 17.6 / 41.0 fF and 39.7 / 60.8 fF, and the
       skew spans -0.51 to +0.73 ps with both blocks extracted. Listed in signoff/pending
       (clkgen_matching).
     - ``signoff run`` (clkgen); ``signoff extract signoff/clkgen.toml clkgen``.
   * - G5
     - benches/edge_supply.sp referred to a turnoff_ps_per_v that ripple.sp no longer prints,
       brought back the turn-off level dropped in E3, claimed an unchecked first-cycle match,
       and had no make target.
     - minor
     - The turn-off level and both sentences are gone; make edge_supply runs the deck at the
       four corners through signoff sim. The deck is a study with no row (study_folders).
     - ``make edge_supply``.
   * - G6
     - The non-overlap comment cited a run (a track start 290 ps later, 3 dB) that is on
       record nowhere.
     - minor
     - The sentence is removed.
     - Reading of cells/clkgen.sp.
   * - G7
     - clkgen draws 885 uA against 527 uA at tt, and clk's input charge rose by 27 %; no bench
       models the supply's impedance.
     - minor
     - The power row holds (5.00 mW against 11 mW, tt). The rail impedance is not modelled;
       the notes say so.
     - ``signoff run`` (power); reviewer's hand decks.
   * - G8
     - Cosmetic: a misaligned row in layout/clkgen.py, a trailing space in cells/clkgen.sp,
       pcut's lag quoted as 30 to 55 ps.
     - minor
     - Mended; the comment gives the lag of the drawn cell with 10 um fingers (30.3 to
       51.2 ps).
     - Reading of the files.

11 Review of the retuned cancellation
=====================================

The circuit of commit ab1ba47 was reviewed by a fresh reviewer on a clean clone: CI was run with an
empty HOME, the sfdr deck at the four corners and the ripple deck at ss_hot were copied with their
waveforms saved and read against the benches' figures, and the measurement's split of track and
hold-mode terms was run on synthetic records. The findings are listed below. P2 and P3 concern the
hold edge and the pMOS follower and stay open with their items in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Finding
     - Severity
     - Answer
     - Test or run
   * - P1
     - The locked row model_agreement, once met, was missed again: 7.692 dB at tt (model 71.84
       dBc against 79.53). The track term lay 19.4 deg from the transistors', and the model's
       hold-mode term, the C-V terms alone, was 3.88 dB too large.
     - serious
     - The hold-mode term is the core's held step from block runs of sfcore with DC gate levels
       and the record's hold edges, kept because it misses the transistors' term least at tt
       (-30.4 dB against -4.9 dB for the C-V terms); its C-V and edge parts are printed. The
       track term's phase was traced to the Cx pair's charge across the sides (make
       track_phase), and the track kernels now solve vgp and the hold node together. At tt the
       model reads 78.06 dBc against 79.53 (1.47 dB), the track term 0.94 dB and -2.0 deg off,
       the residue 2.5 deg off. ss_cold (3.19 dB) and ff_hot (8.10 dB) stay listed.
     - ``signoff run`` (model_agreement, model_residue_phase); ``make model_corners``;
       ``make track_phase``; tests/test_fit.py and tests/test_volterra.py (the held step, the
       coupled nodes' Cx terms).
   * - P2
     - The hold-mode term is made of edges, not of a capacitance ratio, so it does not hold
       between the corners, across mismatch or against the supply.
     - serious
     - None yet. Listed in signoff/pending (cancellation_crossings, cancellation_mismatch,
       hold_tail, ripple_sidebands).
     - ``make crossings``; ``signoff run`` (sfdr samples, ripple).
   * - P3
     - At ss_cold the pMOS follower, not the nSF stage, sets the track HD3 (pSF node -70.9 dBc,
       output -70.0 dBc), with the pCS 59.6 mV from its triode edge.
     - moderate
     - None yet. The model's track term is also shortest there (2.17 dB, model_terms).
     - ``signoff run`` (headroom_pcs); ``make model_corners``.
   * - P4
     - CI's cost grows with each drawn block (155 CPU-minutes at ab1ba47 against 99 at 8ac1c4d).
     - moderate
     - Each change states CI's minutes and CPU-minutes on a clean clone (README.md, section 2):
       22.5 minutes and 172 CPU-minutes on commit 9489647. The model's block runs add about
       40 s of one core; the pfollower-and-core step runs under make model_corners only.
     - ``.ci/run`` timed on a clean clone.

12 Datasheet conditions
=======================

One finding concerns the conditions that the datasheet and the README gave for two rows.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Finding
     - Severity
     - Answer
     - Test or run
   * - Q1
     - Droop was given without saying "no mismatch", at "+200 mV held", and the buffer's
       margin through 1 kohm, not the amux.
     - minor
     - Conditions stated. A mismatch sample droops 4.019 mV, listed as droop_mismatch.
     - Datasheet runs [7] and [8].
