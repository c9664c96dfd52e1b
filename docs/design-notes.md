# Design notes

Each design failure met while building minthold: symptom, cause, fix, and the run that showed it. Runs named
"signoff sim BENCH CORNER" are `signoff sim signoff/minthold.toml BENCH --corner CORNER`, and make targets are
named as such. A finding that came from a hand-run deck not kept in the repository says so and quotes no figure.

## 1 Signal path (bias, pfollower, sfcore)

**Signal lost at hold entry.** Symptom: low gain and a strong HD3 at tt. Cause: the node X between the nSF current
source and its cut switch charged from the hold node through the source's large gate (first cut L = 1 um, 240 um).
Fix: nCS at 100 um / 0.3 um. Run: a hand-run deck, not kept (transient of bias + pfollower + sfcore, tt).

**Held value creeping inside each hold.** Symptom: a large early-to-late change and a low SINAD at tt. Cause: in hold
the cut switch opened but the nCS gate stayed at vbn, so nCS kept charging X from the hold node (rising as ln t) all
through the hold. Fix: two switches on the nCS gate net, one to vbn on in track (gate ncut), one to ground in hold
(gate hold). Run: a hand-run deck, not kept (transient, tt, before and after the fix).

**Droop far over its 3 mV limit at ff_hot.** Cause: the off nSF leaks into the low hold node, and its leakage grows
steeply as that node falls. The hold pedestal takes the hold common mode below the track one. The off nCS and
cut-switch stack leaks about equally from both nodes, a common-mode loss. A pMOS switch in series with each nSF drain
was dropped because a pMOS at Vsg = 0 leaks more than the nSF, and a higher input common mode is barred by the pCS
headroom at ss_cold. Fix: lift the common mode in hold only. A capacitor Ck from each hold node to a node driven from
hold through two inverters steps both nodes up once the nSF is off, and C_H shrinks by as much, so the track-mode node
is unchanged. Attempts, each run as signoff sim droop ff_hot: Ck 0.12 pF, 3.69 mV; Ck 0.165 pF, 1.82 mV; with Cx at
3 um, 1.65 mV; with the stiffer bias below and Ck 0.20 pF, 1.94 mV. A whole signoff run on those cells (`make
signoff`) then read 1.75 mV at ff_hot, and on the final cells 1.32 mV. The leakage and pedestal findings came from a
hand-run deck, not kept.

**HD3 rose at ss_cold with the kick.** Symptom: sfdr fell at ss_cold with Ck 0.165 pF and Cx 1 um. Fix: Cx 3 um.
Without Cx it was worse, and 6 um helped at ss_cold but not at tt. A kick inverter at L 0.5 um (slower kick) was worse
at ss_cold and was rejected. Run: hand-run copies of the sfdr deck at ss_cold and tt, not kept.

**Track current far below 1 mA in the clocked circuit.** Symptom: the nSF and nCS carried far less late in track at tt
than at DC. Causes: the nCS gates are recharged from vbn every cycle, a large average current against the 50 uA
reference leg. vbn's decoupling sat behind a resistor, and the nMOS gate switch passed vbn with Vgs near its threshold
at ss_hot. Fix: a 200 uA vbn leg, the decoupling moved inside the cascode loop, and a pMOS half on the gate switch. An
L 0.13 um nCS (less gate) was tried and rejected, because at 40 um it failed the nCS margin at ff_hot and at 80 um it
lost sfdr at ss_cold. Run: a hand-run deck, not kept (clocked transient of bias + pfollower + sfcore, tt and ss_hot).

**pCS well below its design current in track.** Symptom: the pCS carried far less late in track at tt than at DC, with
no signal. Cause: each pcut edge swings the pCS source by about its overdrive, and through the pCS gate capacitance
that holds vbp high all through track. Attempts: more vbp decoupling (1.9 to 6.1 pF) helped only in part. The cut
switch at the pCS drain overshot at 120 um, and at 300 um in its own well it added capacitance on vgp and cost
bandwidth. Current steering in hold cost power, and a 150 um drain switch with a cancelling capacitor cost pCS margin.
Fix: the cut stays at the source, and a 223 fF cap_cmim from vbp to a two-inverter copy of pcut returns an equal and
opposite charge on the same edges. Run: a hand-run deck, not kept (clocked transient of the whole top, tt and ss_hot).

**nSF well below its design current in track at ss_cold.** Cause: the nCS gate line, grounded in every hold, draws a
large average current from the vbn leg, and the 4 um gate switch sat near its threshold at mid-rail when cold. Tries:
an 8 um or a 16 um switch, or a 400 uA leg alone, each helped in part. Fix: 16 um switches driven from a local buffer
of ncut, and the vbn leg at 400 uA: 853 uA at ss_cold, still 15 % low (signoff sim sfdr ss_cold, i_nsf_track_ua). Run
for the cause and the tries: a hand-run deck, not kept (clocked transient, ss_cold).

**SFDR fell to 65.8 dBc at ss_hot once the nSF current was right.** Fix: Cx 3 to 5 um (2 um 65.0, 4.5 um 67.2, 6 um
68.9, 8 um 71.6 dBc but bandwidth 1.184 GHz at ss_hot; 5 um: 67.8 dBc, 1.205 GHz). Runs: signoff sim sfdr ss_hot, and
signoff sim bw ss_hot for the bandwidth.

**A drain-side cut switch added capacitance on vgp.** In track the switch channel and the pCS drain node hang on vgp.
Dropped. Run: a hand-run copy of the headroom deck at ss_cold, not kept.

**Widening the pCS's bias copy moved the nSF current.** Cause: vbp is shared with the nMOS reference leg's source.
Not kept.

**Headroom at mos_sf just under 50 mV.** Fix: nCS 100 um at L 0.3 to 120 um at L 0.25 (same gate area, lower Vdsat)
and pSF 320 to 360 um, which shares the slack: 57.4 mV (pCS, ss_cold) and 60.1 mV (nCS, at the mos_sf crossing
sf_cold). A 400 um pSF gave 62.4 mV at ss_cold but less nCS margin at mos_sf. Runs: signoff sim headroom ss_cold, and
`make crossings` (sf_cold) for the mos_sf crossing. The shortfall and the 400 um pSF at mos_sf were found with the
headroom deck run by hand at mos_sf, not kept.

**Mirror currents 11 to 24 % high.** Cause: the reference legs' Vds and finger widths did not match their outputs
(R3). Fix: matched fingers, an always-on copy of each cut switch, and a self-biased low-voltage cascode setting
the copy's Vds near the output's. Run: signoff sim headroom, four corners.

**vbota at 15.9 uA instead of 20.** Cause: the cascoded sink under the vbota diode went into triode. Fix: the
cascode removed. The unit still ran 19.1 / 15.9 / 17.1 / 21.9 uA (tt / ss_cold / ss_hot / ff_hot, sfdr bench's
i_vbota_ua) because the sink works at a larger Vds than its mirror, and at L 0.25 its current follows that Vds.
Fix: the sink at L 0.5 um, same width: 20.9 / 20.3 / 18.0 / 20.7 uA (`make attempts`, group vbota). The diode
at L 0.5 um and a wider cut-switch copy under the sink were tried first and helped little.

**Headroom bench failed to parse.** Cause: `sgn` is a built-in function of ngspice and cannot name a parameter.
Fix: renamed.

**A hold transient that started from .ic uic was wrong.** Cause: uic left cap_cmim's internal node at 0 V. Fix:
.ic without uic.

**nSF 15 % low in the clocked circuit at ss_cold (H1).** Symptom: i_nsf_track_ua 853 uA at ss_cold in CI's sfdr run
against about 1000 uA at DC, while bw, headroom and noise judged the DC point. Causes: the nCS gate line is grounded
in every hold and recharged from vbn in track, so the vbn diode gave up the line's charge every cycle and its leg ran
347 uA against 400 uA (i_leg_ua); the 16 um gate switch also left the line 3.5 mV under vbn at the sampling edge
(gl_short_mv). Both from `make track_start` on commit 3d90c18's cells at ss_cold. Fix: a 50 uA unit of its own (XMr5
in cells/bias.sp) feeds vbnc with the line's charge, and the gate switch is 32 um a half with its local buffer
doubled: i_leg_ua 384 uA and gl_short_mv 1.0 mV (`make track_start`, ss_cold). The project rows track_current_nsf and
track_current_pcs now hold both currents at 900 uA or more at every corner, and bandwidth_clocked holds the held
response at 1023 MHz against 117 MHz (benches/bwclk.sp). With the round-2 4 um gate switch the nSF runs 530 uA at
ss_cold and track_current_nsf fails (`make h1_gate_switch`); the clocked bandwidth row still passes there (-2.35 dB),
so the current row is the one that catches it. Headroom and noise now print the clocked currents beside the DC ones
(dc_over_clk_nsf_pct, dc_over_clk_pcs_pct), and the headroom rows judge the margins late in a clocked track phase
(margin_pcs_mv, margin_ncs_mv; the DC ones print as margin_pcs_dc_mv and margin_ncs_dc_mv). Because the charge unit
feeds the diode when nothing is clocked, the DC point now lies above the clocked one.

**vbp cancellation late by a third of a nanosecond (H2).** Symptom: pcd, the two-inverter copy of pcut that drove the
cancelling capacitor, rose 367 ps behind pcut at ss_cold and 389 ps at ss_hot; vbp rose 35 mV (ss_cold) and 40 mV
(ss_hot) in the first 0.5 ns of track, and the pCS reached 90 % of its current 292 ps and 399 ps after hold fell
(`make track_start`, commit 3d90c18's cells). Cause: the second inverter drove 223 fF at a fan-out of about 37. Fix:
the capacitor sits on pcut itself and the inverters are gone. vbp now dips 63 mV (ss_cold) and 55 mV (ss_hot) at the
start of track, because the capacitor's edge is faster than the pCS sources' own kick, and the pCS reaches 90 % after
224 ps and 236 ps (`make track_start`). vbp now sits 4.3 mV (ss_cold) and 7.4 mV (ss_hot) above its late-track value
through the hold, against 5.2 and 4.4 mV below before. The pcut load grows by the capacitor; the clock rows still hold
(clkgen bench). Smaller capacitors on pcut, tried in hand-run copies of the sfdr deck (not kept), left vbp high
through track and starved the pCS, so 223 fF is kept.

**vbn recovery at the start of track (H3).** vbn dips about 0.25 V as the grounded gate line reconnects and comes back
within 1 mV 1.48 ns after hold falls at ss_cold on commit 3d90c18's cells, 1.30 ns with the charge unit and the wider
gate switch (`make track_start`). The mirror gate no longer pays for the line on average, but the line is still
recharged from vbn itself; a follower from vdd that would make vbn a low-impedance source does not fit under vbn at
ss_cold. After a stretched hold of 16 periods the first four tracks run 986, 968, 971 and 973 uA against 977 uA
steady, and the first held value moves 0.03 mV (`make stretch_recovery`, ss_cold).

**Held value still moving 1 ns into the hold (W1).** Symptom: 0.08 to 0.11 mV rms early-to-late change at every corner
but tt, linear in the held value (CI's sfdr run). Causes, from `make hold_tail` (benches/hold_tail.sp, the change from
0.5 ns to 1.9 ns after the edge, fitted to the held value) at ff_hot: when the nCS gate line falls, its overlap pulls
the nCS source nodes xp and xn to about ground, and nCS then leaks about 0.5 uA from each hold node for the rest of
the hold while those nodes recover (i_ncs_hold_na 521 nA, x_hold_mv 10.9 mV, 1.75 mV per V as drawn). Removing Cx
(2.94 mV per V) or doubling S1 (2.76 mV per V) makes the tail larger, so neither Cx nor vgp's tail is the path. At
ss_hot the kick driver was still rising early in the hold in a hand-run copy of the deck (not kept), which moves the
held difference through the hold nodes' nonlinear capacitance. Fix kept: the kick driver's second inverter at 16/48 um
and its first at 2/4 um. Fix found and not kept: a cap_cmim from kick to each nCS source node returns the gate line's
charge and keeps those nodes up, so nCS stays off (2 um square: 0.60 mV per V and 125 nA; 3 um: 0.10 mV per V and
17 nA; `make hold_tail`). It takes away the late-window part of the HD3 cancellation, so sfdr falls to 65.3 dBc at
ff_hot and 64.4 dBc at ss_hot with the 2 um pair (`make attempts`, group w1), too little margin for the extracted
core; the cancellation needs retuning with it (a wider Cx helped little in a hand-run copy, not kept). Cut switches of
90 um cut the leak by a third (349 nA, 1.29 mV per V, `make hold_tail`) and load ncut.

**Ripple sidebands at -59 dBc (R9, F3).** Symptom: 25 mV of 11.7 MHz ripple on vdd puts sidebands beside a
full-scale tone at -58.76 dBc at tt and -54.87 dBc at ss_hot on the drawn core (signoff run on the cells of commit
491b719), against -62 dBc wanted (row ripple_sidebands). benches/ripple.sp now reads each period three ways (the
track value 30 ps after the clock's crossing, the held value, and hold's crossing of half the supply) and
benches/ripple_post.py splits each record's sidebands into a gain part and a time part (spectrum.sidebands: the
upper sideband and the conjugate of the lower add for a gain modulation and cancel for a time modulation). The
held parts less the track parts are the term that the hold adds (hold_am_dbc, hold_pm_dbc), and its time part
gives the movement of the effective sampling instant (sample_pp_ps).

Trace (`make ripple_trace`, schematic core, on the cells of commit 2ac91e9, whose clkgen still carried its wire
loads): each copy puts one device group's supply terminal on a clean vddc, and the last two copies several groups
at once. A device whose gate bias is referred to vdd takes it from a clean copy of the vbp leg, so that only its
supply terminal changes. Figures are dBc, gain / time part.

| copy | tt track gain / time | tt held gain / time | tt sideband | ss_hot track gain / time | ss_hot held gain / time | ss_hot sideband |
|---|---|---|---|---|---|---|
| as_drawn | -64.7 / -66.5 | -89.4 / -59.2 | -58.9 | -60.1 / -62.4 | -67.1 / -55.8 | -54.9 |
| nsf_drain | -73.9 / -66.4 | -66.5 / -59.2 | -57.7 | -65.1 / -62.1 | -78.5 / -55.9 | -55.9 |
| pcs | -71.0 / -77.4 | -70.9 / -57.2 | -57.0 | -69.9 / -68.7 | -79.7 / -53.9 | -53.7 |
| vbn_leg | -64.4 / -72.6 | -81.8 / -57.5 | -57.2 | -59.9 / -70.0 | -71.6 / -53.2 | -53.1 |
| clocks | -63.4 / -66.5 | -63.2 / -64.3 | -58.6 | -58.9 / -62.7 | -58.1 / -60.4 | -54.5 |
| kick | -64.7 / -66.4 | -77.7 / -59.3 | -58.6 | -60.1 / -62.4 | -65.9 / -55.9 | -54.8 |
| gate_line | -64.7 / -66.5 | -89.7 / -59.0 | -58.8 | -60.2 / -62.7 | -69.2 / -55.5 | -54.8 |
| test_path | -64.7 / -66.5 | -89.3 / -59.2 | -58.9 | -60.1 / -62.4 | -67.1 / -55.8 | -54.9 |
| vbp_ideal | -64.9 / -64.7 | -82.5 / -61.7 | -61.5 | -60.1 / -62.3 | -66.6 / -56.4 | -55.9 |
| pcs + clocks | -68.4 / -80.7 | -68.0 / -77.3 | -66.0 | -66.8 / -70.9 | -63.0 / -67.9 | -60.9 |
| pcs + clocks + nsf_drain + vbn_leg | -123.2 / -106.1 | -78.9 / -104.7 | -78.5 | -98.2 / -91.0 | -91.9 / -92.4 | -87.1 |

The track value carries gain and time parts of its own, from the pCS (its current follows its Vsd near the triode
edge), the nSF drain (gain part) and the nMOS legs' pMOS sources (the nCS current, time part). With vbp made to
follow vdd ideally (vbp_ideal, a diagnostic) they do not move, so vbp's tracking is not the cause. Kick, the gate
line and the test path add nothing. The hold adds a time part of its own from the clock path: -52.8 dBc at ss_hot
and -56.7 dBc at tt, which falls to -72.8 and -76.9 dBc with clkgen on a clean supply. That is more than the hold
edge alone gives (edge_pm_dbc -60.26 and -65.17 dBc, from -101 and -58 ps/V). In a hand-run copy of the deck with
the waveforms written out (ss_hot, not kept), S1 starts to pull vgp down once hold rises, slowly (about 0.75 mV/ps)
against the pCS's current, and the fall steepens to about 1.8 mV/ps once pcut cuts the pCS, about 55 ps after hold
on an edge that moves about -180 ps/V. So the sampling instant follows hold, S1's fall of vgp and the pCS cut
together.

The terms partly cancel. With clkgen alone on a clean supply the held sidebands do not improve (-54.5 dBc at
ss_hot), because the clock path's term also takes out part of the track value's gain part (held gain part -67.1
dBc as drawn, -58.1 dBc with clkgen clean). With the pCS and clkgen clean the sidebands read -66.0 and -60.9 dBc,
and only with the nSF drain and the nMOS legs clean as well do they pass at ss_hot (-87.1 dBc). The row therefore
needs the track path's three terms and the clock path's term taken out together.

Attempts (`make attempts`, group f3, on the cells of commit 2ac91e9, ripple bench, schematic core, tt / ss_hot;
sideband and the held time part in dBc). The runs of this table also printed a turn-off slope (vgp - outp through
0.3 V), which depends on the level chosen and found no crossing in some periods at ff_hot; the bench no longer
prints it.

| attempt | for | sideband | held time part | note |
|---|---|---|---|---|
| as drawn | | -58.90 / -54.85 | -59.16 / -55.75 | |
| S1 at 16 um | S1's fall of vgp | -60.95 / -56.11 | -61.50 / -57.72 | the cancellation breaks: S1 at 10 um already left 1.42 dB at ff_hot (`make cancel_attempts`, s1_10u) |
| S1 at 32 um | the same | -61.62 / -56.56 | -62.50 / -58.76 | the same |
| S1 current-limited (240 um at vbn under each S1) | a supply-free pull-down rate | -58.74 / -55.03 | -58.98 / -55.96 | no gain; sfdr 75.50 / 81.34 / 85.96 dBc at tt / ss_hot / ff_hot, cancel_db 0.59 dB at tt |
| x2 gate at 2x | pcut nearer hold | - / -55.79 | - / -56.69 | pcut_lag 15.7 ps at ff_hot (clkgen bench) |
| x2 gate at 4x | the same | - / -56.45 | - / -57.37 | pcut_lag 8.1 ps at ff_hot |
| x2 at 4x and S1 at 32 um | both | -62.22 / -57.60 | -63.05 / -59.90 | the cancellation breaks as above |
| pCS at L 0.3 (450 um) | the pCS's Vsd | -58.93 / -54.81 | -59.17 / -55.42 | track gain part -61.6 dBc at ss_hot |
| vbp leg's cascode gate on vbn | the copy's Vsd to follow the pCS's | -56.12 / -51.83 | -56.53 / -54.06 | track gain part -53.3 dBc at ss_hot: the copy overcompensates |
| vbp decoupling at 72 um (4x) | vbp's tracking of vdd | -59.14 / -55.12 | -59.24 / -55.66 | |

None reaches -62 dBc at ss_hot, and the ones that help most break the cancellation, so none is kept. The sampling
instant's movement comes from the same slope of vgp that makes the hold-mode term of the cancellation (F1), and the
track path's terms from the pCS's and the nMOS legs' Vds and the nSF drain. A fix needs a turn-off that a supply
step does not move, the cancellation retuned around it at the four corners, and the pCS and nCS currents made
independent of vdd. It stays open in signoff/pending (ripple_sidebands). Since clkgen is drawn, its schematic
carries no wire loads, so `make ripple_trace` and `make attempts` now run without clkgen's wiring and differ from
the tables above by up to 0.2 dB.

**The cancellation worked only cold (F1).** Symptom: on commit e2548d1's cells the held HD3 sat only 4.67 / 9.01 /
0.64 / 0.58 dB below the track value's HD3 at tt / ss_cold / ss_hot / ff_hot, and sfdr read 76.83 / 78.07 / 67.29 /
65.86 dBc (`make cancel_attempts`, variant before; benches/sfdr.sp now reads the track value 30 ps after the
clock's crossing, before hold rises, and prints track_hd3_dbc, hold_term_dbc, hold_term_deg and cancel_db). Trace
(`make track_trace` in a worktree of commit e2548d1 with benches/track_trace.sh as it is now, schematic core, full
sfdr deck): the track HD3 read as below with one device of the signal path made ideal (B elements carrying the
clocked track currents of the as-drawn run).

| copy | ss_hot track HD3 | ss_hot sfdr | ff_hot track HD3 | ff_hot sfdr |
|---|---|---|---|---|
| as drawn | -66.65 | 69.36 | -65.14 | 73.49 |
| nCS ideal, into the cut switches | -72.93 | 82.01 | -82.55 | 88.35 |
| nCS and cut switch as one source | -72.94 | 82.55 | -82.58 | 89.03 |
| pCS and its cut switch ideal | -71.34 | 70.26 | -65.71 | 72.86 |
| nSF body at its source (diagnostic) | -67.52 | 66.79 | -67.04 | 68.79 |
| nCS gate line ideal (vbn in track, ground in hold) | -66.35 | 86.73 | -64.58 | 70.39 |
| cut switches as 1 kS conductances | -64.91 | 57.75 | -62.77 | 56.21 |

Figures are dBc. Cause: at ff_hot the nCS sits at its triode edge (clocked margin 21.3 mV in the headroom bench on
the drawn core), and its current follows the hold node; at ss_hot the nCS and the pCS share the track HD3. The body
effect is not the cause. On the drawn core the hold-mode term then fell to -88 dBc at both hot corners (variant
before below), against -77.78 and -69.32 dBc on the schematic core (the trace's as-drawn runs): the xp and xn
tracks ran side by side over the nCS and cut-switch rows (review finding D6), and a schematic copy with that wiring
capacitance added on xp and xn lost most of its hold-mode term at ff_hot (a hand-run copy, not kept). Fix, each
step recorded below:

- nSF at 240 um in place of 160 um, whose lower Vgs gives the nCS more margin: 50.83 mV at ff_hot and 89.95 mV at
  ss_hot (signoff sim headroom on the final cells, drawn core, 2026-12-22), against 21.3 and 61.7 mV on commit
  e2548d1 (the same bench). The probe copies of the nSF in benches/sfdr.sp, headroom.sp and noise.py follow it.
- A second S1 pull-down (S1b, 8 um) on kick, two inverters after hold. The wider nSF puts more charge on vgp, and
  S1 then left a slow tail in which the nSF still conducts and the held value creeps (hold_change 0.545 mV at
  ss_hot with the nSF alone at 240 um). S1b ends the tail once the nSF is off.
- The gate-line pull-down XMgd at 1.2 um in place of 2 um. Its slower fall lets the cut nCS draw a signal-dependent
  charge from the hold node into its source node, which is the hold-mode term that works at ff_hot.
- Cx at 5.75 um in place of 5 um, which trims the hold-mode term between tt (where it overshoots) and ff_hot.
- In the layout, vss runs between the xp and xn tracks of both rows.

`make cancel_attempts` runs the full sfdr deck at the four corners on copies of the project with the core redrawn
and extracted, one change at a time against the final cells (or against commit e2548d1's where named). Its run on
2026-12-22 read the figures below, as sfdr in dBc / cancel_db in dB / hold_change in mV.

| variant | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| as_drawn | 79.19 / 4.14 / 0.047 | 79.32 / 9.25 / 0.164 | 78.21 / 9.08 / 0.075 | 74.14 / 4.01 / 0.037 |
| before (commit e2548d1) | 76.83 / 4.67 / 0.033 | 78.07 / 9.01 / 0.075 | 67.29 / 0.64 / 0.139 | 65.86 / 0.58 / 0.061 |
| nsf240_only (e2548d1, nSF 240 um) | 86.47 / 11.40 / 0.085 | 80.20 / 10.16 / 0.377 | 74.14 / 5.01 / 0.545 | 70.91 / 0.78 / 0.064 |
| no_s1b | 79.45 / 4.43 / 0.049 | 79.61 / 9.60 / 0.248 | 78.16 / 9.10 / 0.459 | 74.29 / 4.17 / 0.045 |
| gd_2u | 80.90 / 5.86 / 0.022 | 79.17 / 9.10 / 0.031 | 76.56 / 7.42 / 0.040 | 72.36 / 2.23 / 0.047 |
| x_adjacent | 80.10 / 5.04 / 0.042 | 79.09 / 9.02 / 0.154 | 77.06 / 7.92 / 0.060 | 73.19 / 3.05 / 0.045 |
| cx_5u | 83.12 / 8.02 / 0.043 | 80.17 / 10.05 / 0.147 | 76.58 / 7.37 / 0.069 | 72.95 / 2.82 / 0.036 |
| cx_6u5 | 76.35 / 1.38 / 0.051 | 78.14 / 8.08 / 0.180 | 79.56 / 10.47 / 0.082 | 75.46 / 5.34 / 0.038 |
| s1_10u | 82.91 / 7.88 / 0.050 | 79.00 / 8.84 / 0.180 | 74.43 / 5.21 / 0.102 | 71.56 / 1.42 / 0.040 |
| nsf_320u | 77.53 / 1.12 / 0.039 | 80.10 / 9.41 / 0.095 | 81.28 / 10.88 / 0.096 | 77.81 / 5.06 / 0.037 |
| nsf_320u_cx_5u | 80.51 / 4.02 / 0.038 | 80.20 / 9.49 / 0.085 | 80.13 / 9.68 / 0.106 | 76.24 / 3.48 / 0.038 |

The nSF alone at 240 um takes the track HD3 down by 2.5 dB at ss_hot and 4.8 dB at ff_hot but leaves no hold-mode
term at ff_hot and breaks hold_change at ss_cold and ss_hot; S1b restores hold_change, and the slower gate-line
fall and the X tracks apart give ff_hot its hold-mode term. tt and ff_hot bound the cancellation from opposite
sides: every change that adds hold-mode term at ff_hot (a wider Cx, the nSF at 320 um) overshoots at tt, and every
change that takes it away at tt (a narrower Cx, a faster S1) loses it at ff_hot. The final cells leave about 1 dB
at both. The term is not set by a device ratio: it is the sum of the Cx pair's charge at its C-V knee, the nSF's
turn-off along S1's slope and the cut nCS's charge as the gate line falls, and it moves steeply with the pMOS
threshold and the hold level between the corners (section 5, Crossings, and signoff/pending,
cancellation_crossings).

The trace on the final cells (`make track_trace`, 2026-12-22, schematic core) reads as below, in dBc.

| copy | ss_hot track HD3 | ss_hot sfdr | ff_hot track HD3 | ff_hot sfdr |
|---|---|---|---|---|
| as drawn | -69.05 | 77.75 | -69.97 | 80.76 |
| nCS ideal, into the cut switches | -72.92 | 82.80 | -82.43 | 89.14 |
| nCS and cut switch as one source | -72.92 | 83.48 | -82.40 | 89.42 |
| pCS and its cut switch ideal | -75.53 | 75.97 | -70.74 | 76.52 |
| nSF body at its source (diagnostic) | -69.65 | 73.57 | -71.81 | 74.01 |
| nCS gate line ideal | -68.82 | 85.44 | -69.49 | 77.22 |
| cut switches as 1 kS conductances | -67.78 | 60.80 | -67.83 | 60.89 |

The nCS still sets the track HD3 at ff_hot, now 50.8 mV from its triode edge, and the pCS sets more of it than the
nCS at ss_hot (pCS margin 75.2 mV there). A wider nSF goes on helping at the hot corners (variant nsf_320u_cx_5u,
with Cx narrowed to keep tt) at the price of more charge on vgp (R5) and less cancellation at ff_hot (3.48 against
4.01 dB).

## 2 Clocking (clkgen, seq)

**Control-block measures could not see .param values.** Symptom: "Cannot evaluate vh". Cause: `.param vdd` is not
visible in `.control`. Fix: `.csparam`. Run: signoff sim clkgen tt.

**Vectors lost after linearize.** Cause: linearize makes a new current plot. Fix: .csparam and shell variables.

**First clkgen too slow.** Symptom: clk to hold 127 ps, non-overlap 305 ps at tt. Cause: a starved L = 0.3 um
inverter driving 6 um of gate and a heavy pcut NAND on the split node. Fix: L = 0.13 um and a chain sized at
fan-out 2 to 4 from the delay table: 104 ps and 106 ps. Run: signoff sim clkgen tt.

**Skew moved between ss_cold and ff_hot, whatever the sizing.** Cause: the transmission gate that stands for an
inverter's delay in the complementary split had its gates on the weak latch nodes, whose kick-back changed its
conductance by a corner-dependent amount. Fix: the transmission gate's gates tied to the rails and the latched stretch
moved into the first-stage NOR, which left the skew nearly the same at every corner. A cross-coupled pair on the split
outputs was tried and dropped (more delay, no cure). Run: hand-run variants of clkgen at four corners, not kept.

**Latch comes up metastable at the operating point** (q near mid-rail). It resolves in the first clk-high phase;
benches measure from the second period on.

**The first clkgen on its real loads.** Symptom: skew -8.9 ps, pcut 100 ps behind hold, non-overlap 138 ps, track edge
151 ps at tt. Cause: the switch gates were far larger than the first estimates. Fix: drivers resized, and pcut given
its own transmission gate from the first stage so its heavy NAND does not load hold's path; the clkgen bench now
drives the real bias, pfollower and sfcore. A first resize gave -16 ps (the y inverter at fan-out 3.4); y at 16/32 um.
Run: signoff sim clkgen, four corners.

**Widening the skew-trim gate moved the skew the wrong way.** Cause: 5.2 um changed the nMOS from one finger to two,
which changes the kit's default junction areas. Fix: trim with the finger counts held. Run: a hand-run deck at tt, not
kept.

**The clkgen bench printed nothing.** Cause: figures computed before `linearize` were lost in the new plot. Fix:
print before linearize.

**A hand run loaded the wrong kit's device models.** Cause: PDK was not set, so the kit set-up file pointed
elsewhere. Fix: export PDK=ihp-sg13g2 for every hand-run deck.

**tsel switched inside a hold** (review H5). Symptom: the sequencer registered tsel on clk's rising edge, so the amux
joined the buffer input to the hold node early in a hold, and that hold read below the one before and below the value
four periods later, at tt. Fix: tsel and tbuf_en are registered on clk's falling edge, half a period after the state
machine asks, so tsel moves 2.26 ns after the rising clock crossing, in track. The ordering rule holds (tsel at least
226 ns before stretch, falling only after it). tsel now moves 2.26 ns after the rising clock crossing at every corner.
The first hold after the edge lies 0.65 / -7.41 / -0.29 / -1.26 mV from the hold four periods later (tt / ss_cold /
ss_hot / ff_hot): at ss_cold the core has not re-tracked the buffer input's charge within the rest of the track phase.
Only that one sample at test entry is disturbed, and the stretched hold begins at least 226 ns later. The held value
moves 3.65 / 4.69 / 3.88 / 2.54 mV from the hold before the edge over about four periods while the buffer's loop
settles, a lasting change with the test path reading that the pads follow. Runs: `.ci/run` on a clean clone of commit
75627e6, droop bench (tsel_phase_ns, tsel_sample_mv, tsel_shift_mv); an earlier edition of these notes quoted 0.22 and
1.9 mV at tt from an earlier circuit, a run that is not on record. The symptom came from the same bench on the
previous seq.sv (commit 3d90c18) in a hand-made copy of the project, not kept.

**A stopped clock at power-up left the first hold stale.** Symptom: after vdd ramps from 0 in 1 us with the clock
stopped, the first held sample after the clock starts read 148.5 mV off at ss_cold and 87.6 mV off at ff_hot, while
every bias line was within 0.08 mV of its DC value and the second sample was right (signoff sim startup). Cause: the
stretch latch powered up set (q at vdd), and with clk low it holds, so hold = clk OR q stayed high from power-up and
the first hold held the power-up value. On the ramp the gate of XMap2 (120 um, the stage-1 NOR's pMOS on q) couples q
towards vdd, and the latch nodes follow the ramp below threshold until the loop resolves set. Fix: the latch loop
closes through its own small inverter (qf) instead of q, so XMap2 no longer loads the loop, and its inverters are
skewed towards the clear state (XMi1 4 / 0.5 um, qb pulled up; XMi3 0.5 / 2 um, qf pulled down). Attempts (`make
startup_latch`, schematic core, first_sample_error_mv at ss_cold and ff_hot): as before, 149.0 and 86.3 mV; XMi1
skewed alone, 146.1 and 0.007 mV; the loop through qf alone, 145.8 and 0.007 mV; both, 0.016 and 0.009 mV. On the
extracted core (signoff sim startup ss_cold and ff_hot) the first sample is 0.084 mV and 0.023 mV off. The clock
rows hold on the extracted core (signoff sim clkgen, four corners). Hand-run decks of clkgen alone on ramps of 0.1,
1 and 10 us at further corners (not kept) also left the latch clear. The clock path is unchanged: q keeps its driver
(XMi2), and only the latch's own devices moved.

**A reset inside a stretch dropped tsel before stretch.** Symptom: the seq bench on seq.sv of commit 53fc1b2 read
failures = 93, of which 78 were outputs unlike the cycle model's and 15 were order errors: tsel and tbuf_en low
while stretch was still high, and once stretch rising 14 ns after tsel. Cause: tsel and tbuf_en took rst_n
directly at clk's falling edge, half a period before the state machine took it at the rising edge. A reset
asserted after a rising edge dropped the test path while stretch stayed high, and a reset pulse that spanned a
falling edge alone dropped tsel for one period while the state machine kept going. Fix: the falling-edge registers
follow the requests alone, which reset clears at the rising edge, so on reset tsel and tbuf_en fall half a period
after stretch. rst_n must now be low over a rising edge of clk and the falling edge after it, and the reset test
holds it for exactly that. Runs: signoff sim seq on that seq.sv (failures 93) and on the fixed one (failures 0,
unknown_outputs 0).

**The droop bench took the power-up for tsel's edge.** Symptom: after the reset fix, signoff sim droop tt found
tsel rising at 3.06 ns and printed tsel_phase_ns 2.008 with tsel_sample_mv and tsel_shift_mv near zero, read
around the wrong edge. Cause: tsel and tbuf_en are now unknown until the first falling clk edge under reset, and
d_cosim drives an unknown output at vddd/2, the level that the measure looks for. Fix: the droop and power benches
search for tsel's rise from rst_n's release (10 ns) on. Runs: signoff sim droop tt and signoff sim power tt.

**The sampling edge moved with the supply (F3).** Symptom: with 25 mV of 11.7 MHz ripple on vdd and a clean clock,
hold's crossing of half its supply moved 3.0 ps peak to peak at tt (-59.3 ps/V) and 5.3 ps at ss_hot (-104.7 ps/V),
about -60 dBc of sideband at 121 MHz from the edge alone (signoff sim ripple at tt and ss_hot, clkgen schematic).
With clkgen drawn and extracted it reads 3.61 / 7.20 / 6.30 / 1.51 ps (tt / ss_cold / ss_hot / ff_hot), which the
row edge_ripple (8 ps) holds. Cause: only stage 1, where the clean clock pulls a down from vdd, slows as vdd rises
(+21 ps/V at ss_hot); the narrow x gate (-35 ps/V) and the hold inverter (-90 ps/V) switch on full-swing inputs
whose drive is the supply. A study deck (benches/edge_supply.sp, `make edge_supply`: clkgen at vdd +- 25 mV with
the clkgen bench's loads, both blocks extracted, 25 s a corner) reads the same slopes and splits them by stage.
Fix: widths only (x gate 38/84 um, XMyp 180 um, XMhp 48 um, XMnn1 140 um, XMan1 27 um, the track-edge devices
scaled to the new loads), so that stage 1's growing delay cancels the rest. Drawn and extracted, hold now moves
-17.7 / -41.3 / -32.0 / +2.3 ps/V (tt / ss_cold / ss_hot / ff_hot; make edge_supply on commit ce0150a), against
-71.5 and -145.3 ps/V at tt and ss_cold at the earlier widths (the same deck by hand, design review G2), about 3.5
times less. make signoff on commit ce0150a reads edge_pp_ps 0.90 / 2.10 / 1.63 / 0.14 ps, held sidebands of -62.21
dBc at tt (met) and -58.15 dBc at ss_hot, sfdr 80.08 / 80.02 / 77.57 / 73.88 dBc, cancel_db 5.04 / 9.85 / 8.33 /
3.75 dB and 5.00 mW (4.56 mW before); edge_ripple was set to 3 ps. The rest at ss_hot is the track value's term
and the hold's own time term: the sampling instant moves 8.5 ps peak to peak while the edge moves 1.6 ps, which
is S1's slow fall of vgp against the pCS current (section 1, F3). clkgen now draws 885 uA against 527 uA at tt
(design review G7); no bench models the supply's impedance.

**The edge widths slowed every bench.** Symptom: drawn with 5 um fingers, clkgen extracted to 292 devices against
163, and the droop bench took 937 s at tt alone, unloaded, against the CI bar of 30 minutes for the whole run.
Cause: the extraction keeps one device per finger, and each PSP device costs the same at every time step. Fix:
fingers of about 10 um (159 devices, 105.3 x 45.7 um, 4808 um2), the droop bench then 694 s; the x gate retrimmed
from 41 to 38 um, which the skew moves 0.2 to 0.4 ps per um with. The clkgen bench's time step went from 1 to 2
ps (87.6 s against about 200 s; skew -1.617 against -1.629 ps at ss_hot). The planted x-strap fault is no
longer caught (its strap moves the skew by about 1 ps, inside 3 ps) and stays listed; a pMOS swap between the
two transmission gates is planted in its place and caught by lvs. make signoff, with the three configurations side
by side, took 24.2 minutes and 184 CPU-minutes on commit ce0150a. Runs: signoff sim droop tt and signoff sim
clkgen in copies, not kept; make signoff.

## 3 Test path (ota, amux)

**OTA output stuck at vdd.** Cause: inp was on the mirror's diode side, which makes it the inverting input. Fix: inn
on the diode side, inp on the second stage's gate. Run: a hand-run deck, not kept (operating point, tt).

**A notch and a second 0 dB crossing in the loop gain.** Cause: the two copies of the double-injection bench shared
one vbota node and coupled through the second stage's Cgd. Fix: a bias block for each copy, and a check in
benches/buffer_loop.sp that the loop gain stays below 0 dB beyond twice the crossing.

**Phase margin lower than expected at tt.** Cause: the two copies shared the input node and coupled through the input
pair's Cgs. Fix: an input resistor for each copy.

**ngspice control lines wrote files.** Symptom: `let x = a > b` made a file named b. Cause: `<` and `>` are
redirections in the control language. Fix: `gt`, `lt`, `ge`, `le` (benches/buffer_loop.sp, benches/droop.sp).

**First current mirror too small for offset.** L = 0.5 um, W = 2 um gave 4.6 mV input-referred sigma (estimate from
the kit's mismatch coefficient). Fix: L = 1 um. Run: 20 seeded mismatch samples at tt in a hand-run deck, not kept.

**The test buffer's tail ran out of headroom at the top of the hold range** (review H4). Symptom: with 0.56 V in at
ss_cold the tail's Vds - Vdsat read -149 mV and its current 9.8 uA against 15.6 uA at 0.30 V, while the phase margin
still read 88 deg. Cause: the hold-mode lift takes the hold nodes to 0.32 to 0.56 V, above the 0.1 to 0.45 V the OTA
was sized for. The tail, a copy of the vbota diode, had 0.25 V of Vdsat, and the input pair needed 0.48 to 0.51 V of
Vsg. Fix: the tail copies one vbota unit through a local 160 um / 1 um diode (Vdsat 0.10 V), and the input pair is
64 um at L 0.3 in weak inversion (Vsg 0.43 V): 56.0 mV of margin at 0.56 V, ss_cold. Wider tails and wider pairs each
raised the margin in hand-run copies of cells/ota.sp, not kept. The wider pair raised the GBW to 25 MHz and cut the
margin at ff_hot to 69.8 deg; Cc 1.59 to 2.4 pF brought it back to 81.9 deg (93.5 deg at ss_cold). Runs: signoff sim
buffer_loop ss_cold and four corners (the bench now prints each input case). The project row buffer_tail holds the
tail at 50 mV over the input cases at every corner. The wider pair hangs more charge on the hold node in test mode:
droop at ss_cold rose from 0.32 to 1.14 mV (limit 3 mV) and read 1.04 mV at tt, while the pad error fell to 0.13 mV at
ss_cold and 0.16 mV at tt; power at tt is 4.09 mW. Runs: signoff sim droop tt and ss_cold, signoff sim power tt; droop
was not rerun at ss_hot and ff_hot.

**Test buffer's tail at 44 mV at ss_cold with 0.56 V in.** Symptom: row buffer_tail missed in a whole signoff run
(`make signoff`, 43.99 mV against 50). Cause: the vbota sink at L 0.5 raised the vbota unit at ss_cold (section 1),
and the tail copies one unit, so the pair's Vsg rose to 0.434 V. Fix: the input pair at 128 um (deep weak inversion):
Vsg 0.413 V, tail margin 65.4 mV at ss_cold, phase margin 79.2 to 96.6 deg. Run: signoff sim buffer_loop, four
corners.

**The buffer bench's 1 kohm read the margin high.** Symptom: benches/buffer_loop.sp drives the OTA through 1 kohm,
which its comment called the amux's resistance. Cause: in the circuit the amux's transmission gate (nMOS 0.3 um,
pMOS 0.5 um), not 1 kohm, drives the input pair, with 0.58 V of Vgs and 0.56 V of Vsg at 0.56 V in and 1.14 V (its
resistance was not measured). With the amux in place of each resistor in a copy of the bench the least margin is
76.44 / 68.32 / 71.16 / 75.22 deg at tt / ss_cold / ss_hot / ff_hot, each at 0.56 V in, against 88.32 / 96.61 /
87.12 / 79.23 deg through 1 kohm. Fix: none needed for the 60 deg row. The bench's comment and the datasheet state
the resistor and the figure with the amux. Run: signoff sim buffer_loop --schematic at the four corners on a copy
with the amux in place, 2026-12-24, not kept.

## 4 Benches

**The droop bench found no stretch.** Symptom: every droop measure failed at tt. Cause: the sequencer takes start
only once the test path has settled (about 290 ns after test_en), and the bench pulsed start at 20 to 40 ns.
Fix: start held high from 20 ns (the sequencer waits for it to fall before it re-arms). Run: signoff sim droop tt.

**Three corners of one bench run at once clobbered each other.** Cause: every `signoff sim` of a bench empties that
bench's folder first. Fix: one `signoff sim` a bench at a time (all corners in one call).

**psrr printed 148 dB without mismatch.** Symptom: `signoff sim psrr --corner tt --samples 0` read psrr_db 147.96,
from a differential held ripple of 0.05 pV that benches/psrr_post.py floored at 1 nV. Cause: only mismatch makes a
differential ripple, so a run whose mismatch models did not load looked like a perfect circuit. Fix: the post
script fails, printing no figure, below 1 nV. The same run on the final test buffer leaves 0.11 pV and fails as
intended; the least of 30 mismatch samples at ss_cold, ss_hot and ff_hot reads 2.2 uV (make crossings).

**A crossings run refused its folder.** Cause: `signoff sim --out` empties only a folder that signoff wrote, and
build/crossings held a hand run's logs. Fix: hand runs go to other folders.

**The reset test counted every output as unknown.** Symptom: each output was counted unknown while it printed 0.
Cause: in Icarus 13, `$isunknown` on a bit-select with a variable index returns 1 whatever the bit holds. Fix: each
output is compared with 0 and 1 by `!==` on its own. Run: a hand run of the reset test, then signoff sim seq.

**The flow's timing run stopped at its first corner.** Symptom: "invalid command name sta::find_corner". Cause:
the OpenSTA in OpenROAD 26Q2 names its corners scenes (`report_checks -scenes`, `sta::find_scene`), though
`define_corners` and `read_liberty -corner` still work. Fix: flow/run.sh asks for the worst slack of each scene.
Run: signoff sim flow.

**CI near 30 minutes.** Symptom: `.ci/run` on clean clones took 29.7 to 32.5 minutes and 220 to 235 CPU-minutes
(commits 1ec2dad, 1637884, 6578bbb). Cause: the spec check is CPU-bound (the runs fill the 8 cores), and on those
days each run took about twice the CPU time it took on 2026-12-22, when the same code (commit d9a9dca) ran in 15.1
minutes and 111 CPU-minutes; what slowed the earlier machine was not found. Fix: none needed in the circuit; the
model bench fits its three unkept hold-mode terms only under `make model_corners`. Run: `.ci/run` on clean clones
of commit b6c72bb, 13.4 minutes and 97 CPU-minutes with the shared folder beside it, 13.5 minutes and 98
CPU-minutes without it (2026-12-22).

**CI after the cancellation's retune.** `.ci/run` on clean clones of commit 89ed53a took 14.4 minutes and 104
CPU-minutes with the shared folder beside it and 18.0 minutes and 132 CPU-minutes without it, run one after the
other on 8 cores on 2026-12-22, with equal figures; the spec check took 813 s and 1017 s. What made the second run
slower was not found. Clean clones of commit 0bc6d52 (the same circuit, with the model bench's criterion line and
the nSF fault patch made again) read the same figures in 22.0 and 21.7 minutes and 159 and 157 CPU-minutes, the
spec check 1228 and 1220 s: the machine ran each simulation slower that night.

**CI with the model's block runs.** `.ci/run` on a clean clone of commit b29f3bc beside a copy of the shared folder
took 31.2 minutes and 229 CPU-minutes while study runs shared the machine, and a clean clone of commit dc294cb (the
same code) without it, alone on the 8 cores, 30.6 minutes and 231 CPU-minutes (2026-12-23), both green with the
same figures. A clean clone of commit ab1ba47, the landing before, run right after on the same machine for
comparison, took 25.4 minutes and 192 CPU-minutes, against 20.4 minutes and 155 CPU-minutes when it landed. The
per-run times of the two clones differ most in the sfdr runs: the same deck, to the byte, took 344 to 368 s a run
in the earlier clone and 482 to 514 s in the later one, and the psrr samples 80 to 113 s against 105 to 143 s,
while the model bench's block runs added 83 s of one core (core_edge 35 s, stage_edge 45 s, the copies 3 s). So
most of the difference is the machine from run to run; the model bench's own growth is cut by running the
pfollower-and-core step under `make model_corners` only, which leaves about 40 s. Run: the three clean clones
above, per-run times from the run folders' file times. With the pfollower-and-core step out of CI, a clean clone
of commit 9489647 beside the shared folder took 22.5 minutes and 172 CPU-minutes, the model bench 246 s.

**Simulator settings tried against the CI time, not kept.** KLU in place of ngspice's default Sparse 1.3 (`.option
klu` in benches/sfdr.sp): the four corners read the same figures to the digits printed, in the same CPU time (777
against 781 CPU-seconds for the four runs; both sets side by side on 8 cores). A 20 ps step limit in place of 10
ps in the same deck, with KLU: 20 % less CPU time (560 against 698 CPU-seconds), but SFDR moved by up to 0.23 dB
(ss_cold 78.07 to 77.84 dBc, tt 76.83 to 76.95 dBc), so the 10 ps limit stays. Run: signoff sim sfdr --corner
tt,ss_cold,ss_hot,ff_hot --samples 0 on copies of the project, 2026-12-22.

**The trace's pCS copy printed no figures.** Symptom: the pcs_ideal copy of `make track_trace` ended without
figures at ss_hot. Cause: benches/sfdr.sp saves and reads the pCS current from the device that copy replaces. Fix:
that copy reads the B element's current instead. Run: make track_trace.

**Two layouts drawn at once broke one of them.** Symptom: a copy's `layout/sfcore.py` stopped with a missing
via_stack_code_pre.py in the system's temporary folder while another copy drew its core. Cause: the kit's PCell code writes and deletes that fixed
file. Fix: benches/cancel_attempts.sh draws one layout at a time (flock). Run: make cancel_attempts.

**The planted nSF fault stopped applying.** Symptom: `.ci/run` on a clean clone of commit 2bd3e61 ended SIGNOFF
FAIL with faults in error, the patch's hunk for cells/sfcore.sp failing. Cause: the patch's context lines are the
nSF's comment, which that commit had reworded. Fix: the patch made again from the cells as they read (commit
0bc6d52); the fault still takes the nSF pair to 80 um in the netlist and the layout table. Run: `.ci/run` on a
clean clone of commit 0bc6d52.

## 5 Crossings

The crossings between the locked corners were run with `make crossings` (benches/crossings.toml) on the retuned
cells on 2026-12-22, with the drawn core extracted as in every other bench, each block with its shortest bench
against the limits of signoff/minthold.toml: headroom for the signal path's clocked margins, clkgen for the clock
rows, buffer_loop for the test buffer (phase margin and tail margin, least over inputs of 0.30, 0.32 and 0.56 V),
droop at the ff low-supply crossing, sfdr without mismatch at the sf and fs crossings, and psrr with 10 mismatch
samples at ss_cold, ss_hot and ff_hot. The sfdr rows of the crossings (sfdr_crossings at 66 dBc, cancellation and
hold_change) were added after that run started, so the sfdr bench ran once more at ss_cold_bcs, ff_hot_lv and
ff_hot_wcs (`signoff sim benches/crossings.toml sfdr --corner ss_cold_bcs,ff_hot_lv,ff_hot_wcs --samples 0`, same
day, same cells); the next `make crossings` runs all seven. The table below gives every figure of those runs; sf
and fs use typical resistors and capacitors, and misses are marked.

| crossing | headroom pCS / nCS (mV) | clkgen skew / pcut lag / non-overlap (ps), glitches | buffer PM (deg) / tail (mV) | other |
|---|---|---|---|---|
| ss_cold: ss, 1.14 V, -20 C, wcs | 59.6 / 144.3 | 0.65 / 52.8 / 138.6, 0 | 96.6 / 65.4 | psrr 51.96 dB worst of 10 (cm 21.0 dB) |
| ss_cold_bcs: ss, 1.14 V, -20 C, bcs | 65.4 / 135.7 | 1.33 / 49.9 / 137.9, 0 | 85.8 / 63.5 | sfdr 70.16 dBc, SINAD 54.0 dB, cancel -0.40 dB (missed), hold change 0.205 mV (missed) |
| ff_hot_lv: ff, 1.14 V, 85 C, bcs |  |  |  | droop 1.99 mV, pad error 0.074 mV; sfdr 72.60 dBc, SINAD 65.8 dB, cancel 3.66 dB, hold change 0.045 mV |
| ff_hot_wcs: ff, 1.26 V, 85 C, wcs | 323.1 / 56.4 | 1.04 / 32.0 / 79.4, 0 | 89.1 / 331.5 | sfdr 73.98 dBc, SINAD 68.6 dB, cancel 3.20 dB, hold change 0.031 mV |
| sf_cold: sf, 1.14 V, -20 C | 155.1 / 74.8 | 0.37 / 41.3 / 105.4, 0 | 92.2 / 132.5 | sfdr 72.60 dBc, SINAD 57.9 dB, cancel -0.33 dB (missed), hold change 0.129 mV |
| fs_cold: fs, 1.14 V, -20 C | 93.7 / 163.2 | 1.36 / 44.6 / 120.6, 0 | 92.2 / 85.7 | sfdr 72.42 dBc, SINAD 63.8 dB, cancel -1.20 dB (missed), hold change 0.062 mV |
| sf_hot: sf, 1.26 V, 85 C | 292.8 / 26.7 (missed) | 0.54 / 35.7 / 90.4, 0 | 83.9 / 307.1 | sfdr 69.66 dBc, SINAD 65.2 dB, cancel 2.90 dB (missed), hold change 0.043 mV |
| fs_hot: fs, 1.26 V, 85 C | 226.1 / 116.6 | 0.23 / 39.3 / 103.8, 0 | 83.9 / 258.3 | sfdr 90.34 dBc, SINAD 71.4 dB, cancel 14.54 dB, hold change 0.027 mV |
| tt_cold_bcs: tt, 1.2 V, -20 C, cap bcs |  |  | 88.8 / 166.1 |  |
| ff_cold_bcs: ff, 1.26 V, -20 C, cap bcs |  |  | 89.2 / 270.9 |  |
| ss_hot: ss, 1.14 V, 85 C, wcs |  |  |  | psrr 51.84 dB worst of 10 (cm 20.0 dB) |
| ff_hot: ff, 1.26 V, 85 C, bcs |  |  |  | psrr 53.16 dB worst of 10 (cm 18.4 dB) |

Limits: headroom 50 mV, skew 3 ps, pcut lag 0 ps, non-overlap 50 ps, no glitch, phase margin 60 deg, tail 50 mV,
droop 3 mV, pad error 10 mV, sfdr 62 dBc (66 dBc for the cancellation's margin), SINAD 50 dB, cancellation 3 dB,
hold change 0.2 mV, psrr 40 dB. The sfdr bench reads at least 69.66 dBc (sf_hot) at every crossing it ran at, so
the locked row keeps 7.7 dB there, against 0.4 dB before the retune. The nCS margin is met everywhere except at
sf_hot (26.7 mV, against -2.0 mV before); ff_hot_wcs now reads 56.4 mV. R1 requires the margin at ss_cold and at
the mos_sf crossing (sf_cold, 74.8 mV), where it is met.

The cancellation does not hold between the corners. At 1.14 V, -20 C the hold-mode term reads -97.95 dBc at 48 deg
from the track term with slow nMOS and fast pMOS (sf_cold) and -67.30 dBc, larger than the track term, with the
opposite (fs_cold); with the passives at their best case, ss_cold's -69.66 dBc becomes -94.80 dBc at -41 deg
(ss_cold_bcs), where hold_change also reads 0.205 mV. The term is a sum of the Cx pair's charge near its C-V knee,
whose place moves with the pMOS threshold against the hold level, the nSF's turn-off along S1's slope and the cut
nCS's charge as its gate line falls; the three move apart between the corners. SFDR stays above 69 dBc because the
track HD3 itself is lower where the hold-mode term goes (-72.9 and -73.6 dBc at sf_cold and fs_cold). The misses
stand in signoff/pending (cancellation_crossings). Common-mode rejection stays under 20 dB at ff_hot (cm_rejection
in signoff/pending).

## 6 Mismatch runs

`make mismatch` (benches/mismatch.py) runs the fixed-seed mismatch series of signoff: sfdr and psrr with 100
samples at tt and sfdr with 30 at ss_hot, on the drawn core extracted. The series is the one CI draws, so its first
ten samples at tt are CI's. An earlier start on 2026-12-22 finished psrr samples 1 to 32 and sfdr ss_hot samples 1
to 8 before the session's time ran out. The whole series then ran with `make mismatch J=8` on the circuit of commit
d9a9dca (60.6 minutes wall, 475 CPU-minutes on 8 cores, 2026-12-22):

| run | samples | mean | sigma | worst (sample) | under the limit |
|---|---|---|---|---|---|
| sfdr at tt | 100 | 76.86 dBc | 1.60 dB | 73.51 dBc (38) | 0 under 62, 0 under 58, 0 under 70 (stretch) |
| psrr at tt | 100 | 60.02 dB | 7.06 dB | 47.28 dB (54) | 0 under 40 |
| sfdr at ss_hot | 30 | 67.14 dBc | 0.51 dB | 66.34 dBc (6) | 0 under 62, 0 under 58; all 30 under the stretch goal of 70, which the row holds at tt only |

The same psrr runs read the common-mode rejection of the ripple (psrr_cm_db) at 18.38 to 18.87 dB, so the open
finding R12 (signoff/pending, cm_rejection) does not depend on the sample. The worst sfdr sample at tt lies 2.1
sigma below the mean and 15.5 dB above the sfdr_mismatch limit; the worst psrr sample lies 7.3 dB above its limit.

The droop bench ran at ff_hot without mismatch and with 8 fixed-seed samples of the kit's mismatch (`signoff sim
signoff/minthold.toml droop --corner ff_hot --samples 8 -j 7`, commit d942d0c, 2026-12-24). Without mismatch it
reads 1.670 mV with 187.4 mV held. The samples read 4.019, 1.235, 1.733, 0.227, 1.586, 1.738, 1.454 and 0.0725 mV
(samples 1 to 8) with 186.1 to 189.4 mV held, and the pad error 0.739 to 2.952 mV (limit 10 mV). Sample 1 is over
the 3 mV of the droop row, which holds ff_hot without mismatch. It is listed as droop_mismatch in signoff/pending,
and the cause is not traced.

## 7 Layout

**NBL.a at every n-well tie.** Symptom: six 'Min. nBuLay width = 1.00' errors in the first DRC of the drawn core.
Cause: the ntap1 PCell draws its own nBuLay 0.24 um around the tie, and the deck adds a generated nBuLay (the
n-well shrunk by 1 um); with the tie at the well's edge, their union left a strip 0.99 um wide. Fix: each tie sits
2 um up in its row and at least 1.3 um inside its well, so the generated layer covers the tie's own. Run: signoff
run signoff/sfcore.toml --only drc.

**Benches stopped on the extracted core.** Symptom: the sfdr bench ended with 'no such vector as insf'. Cause: the
extracted core's devices are renumbered and split into units, so @n.x1.xsf.xmsfp... no longer exists (the same held
for the headroom bench's nCS margins); noise.py looked for one XChp line, and C_H is now four units. Fix: the sfdr
and headroom benches read those figures from copies of XMsfp, XMcsp and XMcsn whose terminals follow the core's
nodes through unity-gain controlled sources; noise.py sums every cap_cmim from outp to vss. Run: signoff sim
headroom ss_cold gave the same nCS margin (124.34 mV) and nSF current (997.9 uA) on the schematic and on the layout.

**The held value moved twice as much inside a hold on the extracted core.** Symptom: hold_change 0.218 mV and SINAD
53.4 dB at ss_hot against 0.090 mV and 60.4 dB on the schematic, and the change followed the held value. Cause: node X
(xp, xn), which creeps in hold, had its Metal2 track beside the hold node's over the nCS row. Fix: the X tracks moved
to the far side of the row, with vss between outp and outn: 0.172 mV and SINAD 55.3 dB. Runs: signoff sim sfdr ss_hot
--samples 0 on the first cut, on the reordered rows (in a copy of the project before they were committed), and with
--schematic.

**Kick coupled more into outn.** Symptom: 4.83 fF from kick to outn against 3.93 fF to outp (signoff extract). Cause:
the kick line on Metal4 ran under the Topmetal1 column of outn at x = 6.2 um. Fix: kick runs on the axis, clear of
the columns: 4.31 and 3.91 fF.

**The X tracks side by side took the hold-mode term away at ff_hot.** Symptom: on the drawn core the hold-mode term
at ff_hot read -88 dBc against -69 dBc on the schematic core (review finding D6 had found 11.6 fF between xp and xn
and 12.7 and 18.3 fF to vss). Cause: the cut nCS's charge as its gate line falls, which makes the hold-mode term at
ff_hot, is shared with the xp and xn wiring. Fix: vss runs between the xp and xn tracks of the cut-switch and nCS
rows. xp and xn now carry 1.11 fF to each other and 21.4 and 28.9 fF to vss (`signoff extract signoff/sfcore.toml
sfcore`, 2026-12-22), and cancel_db at ff_hot reads 4.01 dB against 3.05 dB with the tracks side by side (`make
cancel_attempts`, variant x_adjacent).

**Drawn clock generator.** `layout/clkgen.py` draws clkgen as one nMOS row under one pMOS row, each stage a column
with its nMOS under its pMOS: the stretch latch, stage 1, stage 2, the non-overlap inverters, then the hold, ncut
and pcut drivers. Nets of different columns share a Metal2 track or gate bus side by side, and Metal3 straps join
the rows. The hold and ncut drivers sit side by side, and their straps to the ports at the top edge are equal (29.6
um each, 1.8 um apart, both from hold's bus to the c1 inverter). An n-well tie stands before five of the columns and
at the right end, and a substrate-tie strip runs under the nMOS row. The cell measures 3627 um2 (101.7 x 35.7 um)
and its wiring adds 270.7 fF in all, of which hold carries 15.3 fF, ncut 27.7 fF, pcut 17.4 fF, x 16.3 fF and y
31.1 fF (`signoff run signoff/clkgen.toml`, 2026-12-23, SIGNOFF PASS). The wire loads of cells/clkgen.sp were taken
out, because LVS refuses ideal elements and the extraction now carries that wiring. The 10 fF loads of
cells/minthold.sp stay, because they stand for the runs between the blocks, which no layout holds yet. The PCell
loading and the drawing helpers of both layout scripts are in `layout/kit.py`. Moved there from `layout/sfcore.py`,
they draw the same core: the same polygons and labels, 8374 um2 and 472.0 fF, DRC and LVS passed.

The skew of the drawn cell (hold rising minus ncut falling, ps) is listed below with XMxn and XMxp at 4.9 and 9.8 um.

| view | tt | ss_cold | ss_hot | ff_hot | run |
|---|---|---|---|---|---|
| clkgen extracted, core schematic | -0.766 | -0.497 | -0.063 | 0.886 | signoff run signoff/clkgen.toml |
| clkgen and core extracted | -0.063 | 0.398 | 0.862 | 1.473 | signoff sim signoff/minthold.toml clkgen, one corner a run |
| schematic, no wire loads in clkgen | -0.270 | 0.022 | 0.499 | 1.084 | signoff sim signoff/minthold.toml clkgen --schematic |

With both cells extracted, pcut trails hold by 38.58 / 52.13 / 55.07 / 29.15 ps and the non-overlap reads 108.27 /
147.50 / 152.08 / 81.43 ps, with no hold glitch (tt / ss_cold / ss_hot / ff_hot). The delay from clk to hold grows
from 97.4 to 102.7 ps at tt. The sfdr bench at tt reads 79.06 dBc, cancel_db 4.03 dB and hold_change 0.047 mV,
against 79.19 dBc, 4.14 dB and 0.047 mV with clkgen schematic (`signoff sim signoff/minthold.toml sfdr --corner tt
--samples 0`). The planted fault `tests/faults/clkgen_x_strap_long.patch` draws the strap of x 200 um too long,
which adds 13.3 fF to x. LVS still matches, and clock_skew fails at every corner with 4.43 / 7.29 / 7.84 / 4.62 ps
(faults of the same signoff run).

**The skew missed 3 ps on the first extraction of clkgen.** Symptom: skew_ps read -3.39 ps at tt and -3.91 ps at
ss_hot with the drawn cell and the core schematic, and -2.78 ps at tt with both extracted, against -0.76 ps at tt
on the schematic with its wire loads. Cause: the drawn wiring is heavier than those loads (2 fF on a, x, x2 and y,
5 fF on hold, ncut and pcut) and heavier on ncut's side. y crosses the non-overlap and hold columns to reach ncut's
driver, and ncut's wide drivers bring more drain stripes, so y and ncut carry 31 and 28 fF against 16 and 15 fF on
x and hold. Fix: the transmission gate that sets the skew is narrowed, XMxn from 5.35 to 4.9 um and XMxp from 10.7
to 9.8 um with their finger counts. The skew moves about 6 ps per um of XMxn near 4.9 um (at tt, 4.0 um gave +6.10 ps,
4.8 um -0.14 ps and 4.9 um -0.79 ps). Runs: `signoff sim signoff/clkgen.toml clkgen` on copies with the gate at each
width. The rows then took the height of the tallest finger (5.0 um), which moved the skew at tt by 0.02 ps.

## 8 Model

`minthold/volterra.py` is the error and noise model of one side of the signal path, after Section IV of "An
Active Track and Hold Circuit With Linearity Enhancement Technique and Its Analysis Using Volterra Series", IEEE
Access, 2024. The pSF node (vgp) and the nSF node (the hold node) are each a follower node whose current is a
third-order polynomial in the gate-source voltage u and the node voltage v. The reference's equation 3 keeps the u
terms only; the v terms and the cross terms carry the body effect and the output conductance of the follower and of
its current source, which set the static track term. With them removed the kernels reduce to equations 5 to 8,
which the tests check. The kept model solves the pSF gate (behind the 50 ohm source), vgp and the hold node
together, order by order (volterra.nodes): the nSF's Cgs carries the hold node's harmonics back onto vgp, the Cx
pair's charge joins each vgp to the other side's hold node, and vgp and the hold node carry grounded nonlinear
charges (the junctions and the devices' charge as the level moves). The followers in cascade, as the reference
chains them (volterra.chain), are printed beside it. The held value is the track kernels plus the hold-mode term,
which is the core's own held step: a block run of sfcore at the corner with DC gate levels and the record's hold
edges (core_step). Its C-V part, the nSF's Cgs with its gate grounded (equations 10 to 13), the charge Cx stores
in track (equations 15 to 17) and the charge of Cx once S1 grounds its gate (the form of equation 13, not in the
reference), is printed as cv_part, and the rest, what the edges add, as edge_part. The static track term is the
DC kernel carried by the linear response, K3(0) [K1(w) / K1(0)]^3, and the dynamic term is the rest. kT/C is
taken on the hold node's capacitance in hold, and the followers' channel noise and the source's noise are
integrated through the chain.

`minthold/fit.py` takes the coefficients from two short ngspice runs through $SIGNOFF_HEADER and $SIGNOFF_NETLIST
(about 10 s at tt) and the hold-mode terms from block runs at the record's hold edges: three in CI (about 40 s of
one core at tt) and a fourth, the pfollower-and-core step (about 45 s), under `make model_corners` (MODEL_STAGE=1).
The extracted core's devices are renumbered, so the conductances and the device C-V curves come from copies of
the devices, with the sizes read from cells/sfcore.sp and cells/pfollower.sp, held at the operating point that
the bench's own clocked record measures late in track. The node capacitances come from the block ports, with the
extracted core and the sfdr bench's loads. The coefficients and their sources are listed below.

| coefficient | sweep | bias | fit |
|---|---|---|---|
| nSF c_ij (gm1..3 are c10, c20, c30) | nSF copy, gate and source on a 10 mV grid | +-0.1 V about the track point, drain vdd, bulk 0 | 2-D least squares, degree 5, terms to third order |
| gmb1..3, gds1..3 | nSF copy, bulk or drain alone, 2 mV steps | track point | order 5 within 60 mV (printed, not used) |
| nCS stack v terms | nCS and cut-switch copies, drain swept | gate at the gate line's track level | order 5 within 60 mV |
| pSF c_ij | pSF copy in its own well, gate and source on a grid | track point | as the nSF |
| pCS stack v terms | pCS and cut-switch copies, drain swept | gate at vbp | order 5 within 60 mV |
| nCS, pCS gm (noise) | the same copies, gate swept | track point | order 5 within 60 mV |
| Cgs, Cgd of nSF and pSF | copies at the track point, AC on the gate at 121 MHz | track point | one point |
| C_load of each node | port outp (gates held) and port vgp (differential drive), imaginary admittance less the follower's Cgs | track point | one point |
| c_vgp_node, c_out_node | C_load of each node less the nSF's Cgs as its H1 bootstraps it and the Cx pair as both sides drive it (fit.node_loads) | track point | one point |
| q_vgp, q_out | pSF, pCS-stack, nSF and nCS-stack copies with vin, vgp and the hold node moved together (u fixed), AC on every signal terminal, the current into each node | +-0.15 V about the track point | order 4 within 0.1 V, charge c1 / 2 v^2 + c2 / 3 v^3 |
| C_H | port outp in hold (gates grounded, kick high), level swept through 100 kohm | late-hold level | order 4 within 0.1 V |
| Cgs0..2 | nSF copy, gate grounded, source swept | late-hold level | order 4 within 0.1 V, to equation 10's charge-over-voltage form in vgs (Cgs1 = -c1 / 2, Cgs2 = c2 / 3) |
| Cx0..2 track, hold | Cx copy, node-to-gate voltage swept, AC | hold node less vgn in track; late-hold level with the gate grounded | as Cgs |
| core_step d1, d3 (the kept hold-mode term) | sfcore as simulated with the bench's loads, 7 differential gate offsets, hold and ncut from the record | -0.09 to +0.09 V a side | late-hold less late-track difference, order 4 within 0.2 V, per side |
| stage_step d1, d3 (printed under make model_corners) | pfollower and sfcore as simulated with the bench's loads, 7 differential DC inputs through 50 ohm, hold, pcut, ncut and vbp from the record | -0.1125 to +0.1125 V a side at the input | as core_step |
| hold_edge d0..d3 (printed) | nSF and nCS-stack copies on a floating node of C_H, gate, gate line and ncut from the mean of the record's 64 hold edges, 13 nSF gate offsets | -0.12 to +0.12 V about the track point | late-hold less late-track level, order 4 within 0.1 V |
| hold_slope tau0..3 (printed) | the same copies with the gate ramping at +-50 mV/ns into the edge | as hold_edge | step change over node-slope change, order 4 within 0.1 V |

The model bench (`benches/model.py`, rows model_agreement and model_residue_phase) runs the sfdr bench's deck with
probes of the operating point and of the gate lines at the hold edges added, measures it with minthold/spectrum.py
as benches/sfdr_post.py does, fits, and predicts at 400 mVpp and 121.09 MHz. The kept model is the coupled nodes
with the core's held step (fit.TRACK = "nodes", fit.HOLD_MODE = "core"). Every hold-mode variant is printed with
its term (the pfollower-and-core step under make model_corners only), its errors, its SFDR and its miss (the model's term less the transistors', as phasors, over the
transistors' term, in dB), and kept_is_closest says whether the kept one misses least at that corner. The block
runs start 0.6 ns before the hold edge from their DC state and step at most 10 ps, as the record does; on the
record of 2026-12-23 at tt this moved the core's d3 from 0.1692 to 0.1693 /V^2 against 2 ns and 2 ps, in 34 s
of one core against 146 s (hand-run copies of the core deck on that record, 9 copies, not kept).

The history below starts with the model as first kept, the followers in cascade with the C-V terms
(fit.HOLD_MODE = "cv"). Its term table at tt from the model bench on the drawn core extracted, on the cells before
the cancellation's retune (build/m2_final_tt), is below; each size is against the fundamental and each phase
against the fundamental's cube.

| term | size (dBc) | phase (deg) | in that sum |
|---|---|---|---|
| dynamic track | -90.27 | 6.4 | yes |
| static track | -72.46 | 180 | yes |
| pedestal, nSF Cgs (equation 13) | -130.7 | 0 | yes |
| Cx in track (equation 17) | -81.23 | 6.6 | yes |
| Cx with its gate grounded | -70.82 | 0 | yes |
| hold edge, nSF and nCS charge (attempt 1) | -76.15 | 180 | no |
| aperture delay (attempt 3) | -87.19 | 90 | no |
| whole core's held step (attempt 2, replaces the C-V terms) | -72.18 | 0 | no |
| sum | -75.53 | 4.6 | |

The model bench at the four corners on the cells before the cancellation's retune is listed below against the
transistors. The row holds tt only. The kept
model's figures are those of `make model_corners` on 2026-12-22; the runs named in the last column repeat them and
add the attempts.

Each cell gives the SFDR in dBc, the HD3 phase against the fundamental's cube in degrees, and in parentheses the
error against the transistors in dB. Attempt 1 adds the hold-edge term to the kept model, attempt 2 puts the whole
core's step in place of its hold-mode terms, and attempt 3 adds the aperture delay to attempt 1.

| corner | transistors | kept model | attempt 1 | attempt 2 | attempt 3 | run |
|---|---|---|---|---|---|---|
| tt | 76.83 at -161.3 | 75.53 at 4.6 (1.30) | 95.30 at 50.9 (18.46) | 88.28 at 5.1 (11.45) | 84.73 at 79.2 (7.90) | build/m2_final_tt |
| ss_cold | 78.07 at -122.9 | 77.90 at -1.4 (0.17) | 84.25 at -2.9 (6.18) | 96.30 at -96.7 (18.23) | 82.17 at 38.2 (4.10) | build/m2_a3_ss_cold |
| ss_hot | 67.29 at -168.2 | 83.02 at 151.5 (15.73) | 70.69 at 173.4 (3.40) | 74.98 at 175.1 (7.69) | 70.42 at 164.3 (3.13) | build/m2_final_ss_hot |
| ff_hot | 65.86 at 178.4 | 72.44 at 162.7 (6.57) | 69.06 at 168.4 (3.20) | 72.50 at 165.0 (6.64) | 68.71 at 160.1 (2.85) | build/m2_a3_ff_hot |

The hold-edge term reads -76.15 / -83.60 / -72.84 / -78.63 dBc at 180 deg and the aperture term -87.19 / -85.80 /
-86.45 / -85.42 dBc at 90 deg at tt / ss_cold / ss_hot / ff_hot. The model's bandwidth (model_bw_ghz) reads 1.386 /
1.182 / 1.044 / 1.344 GHz in the same runs.

**The pedestal of equation 13 is negligible here.** With its gate grounded the nSF sits near vgs = -0.4 V, where its
gate-source capacitance is nearly linear (pedestal_cgs_dbc -130.7 at tt). The hold-mode term that works against the
track term is the Cx pair's: once S1 grounds its gate, the pMOS capacitor sits at the onset of inversion at the held
level, where its C-V curve is steep. The model carries it as the Cx term with its gate grounded. Run: make
model_corners.

**The model's HD3 residue has the wrong sign at tt and ss_cold, and the model misses at the hot corners.** Symptom:
the size agrees at tt (error 1.30 dB) and ss_cold (0.17 dB), but the model's residue lies near 0 deg, on the Cx
side, while the transistors' lies near 180 deg, on the track side; at ss_hot and ff_hot the model is 15.7 and 6.6 dB
too optimistic. The agreement at tt is the difference of two nearly equal terms (static track -72.46 dBc at 180 deg,
Cx with its gate grounded -70.82 dBc at 0 deg). In hand-run copies of the sfdr deck at 3.9 MHz, with and without
the Cx pair (not kept), the held HD3 without Cx came out above the static track HD3, so a hold-mode term in phase
with the track term exists apart from Cx. Equation 18 as the reference writes it, without the grounded-gate Cx term
(reference_dbc), reads 78.28 / 76.21 / 72.49 / 68.29 dBc at 174 / -179 / 172 / 169 deg at tt / ss_cold / ss_hot /
ff_hot (make model_corners), nearer the transistors at the hot corners only because two missing terms of opposite
sign then partly cancel, so it is not kept. Three physical terms, each fitted from its own ngspice run at the
corner and none set from the transistor SFDR, were tried. None is kept, because each breaks model_agreement at tt.
The row is met at tt with the model as before; the open item stands in signoff/pending (model_terms).

*Attempt 1, the charge at the hold edge.* Copies of the nSF and of the nCS with its cut switch share a floating node
of C_H. Their gate, the nCS gate line and ncut follow the mean of the record's 64 hold edges, and 13 copies offset
the nSF gate by -0.12 to +0.12 V. The late-hold level less the late-track level, fitted in the track level, holds
both candidates of the hand runs: the charge that the cut nCS draws from the hold node as its gate line falls and
its source is cut, and the nSF's channel charge as its gate falls. At tt the step is -63.4 mV - 0.0669 v + 0.0148
v^2 - 0.102 v^3. Its first-order part (-0.60 dB) is close to the 0.54 dB by which the model's gain reads above the transistors'. The
third-order term d3 K1^3 lies at 180 deg, in phase with the track term as the hand runs showed: -76.15 dBc at tt
and -72.84 dBc at ss_hot. With it the sum at tt falls to -95.30 dBc at 50.9 deg (error 18.46 dB, row missed),
while at ss_hot it reads -70.69 dBc at 173.4 deg against the transistors' -67.29 dBc at -168.2 deg (error 3.40 dB
from 15.73 dB). It also brings ff_hot from 6.57 to 3.20 dB and moves the phase towards the transistors' at both
hot corners, but takes ss_cold from 0.17 to 6.18 dB. Runs: build/m2_a1_tt, build/m2_a1_ss_hot, and the same terms
in the runs of the corner table.

*Attempt 2, the whole core's held step.* Nine copies of sfcore as simulated (drawn core extracted) with the bench's
loads take the gates from the record's common mode offset differentially by up to 0.12 V a side, and hold and ncut
from the record. The per-side d3 (+0.161 /V^2 at tt, +0.120 at ss_hot) replaces every C-V term and attempt 1. At DC
the model's C-V terms with attempt 1 give +0.143 /V^2 at tt, close to the core's, but only +0.044 at ss_hot. The sum
reads -88.28 dBc at 5.1 deg at tt (error 11.45 dB) and -74.98 dBc at 175.1 deg at ss_hot (error 7.69 dB), and
is worse than the kept model at ss_cold and ff_hot. Runs: those of the corner table.

*Attempt 3, the aperture delay.* Attempt 1's copies with the gate ramping at +50 and -50 mV/ns into the edge give
the sampling delay against the held level, tau(v), from the change of the step over the change of the node's slope.
The held value v(t + tau(v)) carries tau2 v^2 dv/dt, which is j w tau2 K1^3 at the third harmonic. tau2 is 37.6
ps/V^2 at tt and 42.7 ps/V^2 at ss_hot, so the term is small (-87.19 and -86.45 dBc at 90 deg). Added to attempt 1
it gives -84.73 dBc at 79.2 deg at tt (error 7.90 dB) and -70.42 dBc at 164.3 deg at ss_hot (3.13 dB). Runs: those
of the corner table.

Attempt 1 is a real term of the size and phase the hand runs showed, and it brings the hot corners within 3.4 dB,
but with it the model's hold-mode terms cancel the static track term at tt and ss_cold. The part of the transistors' residue that is
then missing at tt was not traced; the static track term (whose nCS Taylor set moves with the fit window, below)
and the grounded-gate Cx term are the terms it would change. Not fixed.

**The model term by term after the cancellation's retune (F2).** The model bench now splits both records as
benches/sfdr_post.py splits the transistors' (volterra.split_terms and spectrum.hold_terms): the track term, the
hold-mode term (held less track, as phasors) with its phase against the track term, and their errors. On the
retuned cells `make model_corners` (2026-12-22, build/model_corners) read the figures below, in dBc with phases in
degrees.

| corner | track term, model / transistors (error) | hold-mode term, model / transistors (error) | SFDR, model / transistors (error) |
|---|---|---|---|
| tt | -76.45 / -75.05 (1.40 dB, -19 deg) | -67.82 at 180 / -71.54 at 163 (3.72 dB, 17 deg) | 71.83 / 79.19 (7.36) |
| ss_cold | -72.66 / -70.07 (2.59 dB, -21 deg) | -69.24 at 179 / -69.66 at 161 (0.42 dB, 18 deg) | 78.99 / 79.32 (0.33) |
| ss_hot | -71.19 / -69.13 (2.06 dB, -21 deg) | -70.28 at -177 / -72.21 at 167 (1.93 dB, 16 deg) | 89.23 / 78.21 (11.02) |
| ff_hot | -71.37 / -70.13 (1.24 dB, -12 deg) | -72.27 at -173 / -78.66 at -173 (6.39 dB, -1 deg) | 87.99 / 74.14 (13.85) |

The track term is within 1.5 dB at tt and ff_hot only, and lies about 20 deg from the transistors' at three
corners; a quadrature part of about -84 dBc would explain the angle, and a nonlinear capacitance of the hold node in
track (the nSF's source junction grew with its width) is the likeliest source, but it was not traced. The
hold-mode term is within 3 dB and 30 deg at ss_cold and ss_hot. At tt it is 3.7 dB too large, because the
grounded-gate Cx term (-69.81 dBc) alone is larger than the transistors' whole hold-mode term; at ff_hot it is 6.4
dB too large, because the model has no term for the cut nCS's charge as the gate line falls, which works against the
Cx term there. model_agreement therefore fails at tt (7.36 dB against 3). The three hold-mode terms fitted before,
each from its own ngspice runs, were judged on the hold-mode term alone in the same runs:

| variant | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| hold edge added (attempt 1) | 1.68 dB, 17 deg | 0.36, 18 | 3.91, 19 | 6.87, 6 |
| hold edge and aperture delay (attempt 3) | 1.83, 26 | 0.19, 28 | 2.60, 44 | 2.46, 51 |
| whole core's held step (attempt 2) | 0.09, 16 | 2.86, 17 | 0.85, 13 | 4.65, -2 |

None meets the criterion at the four corners (the bench prints it per corner as VARIANT_meets_criterion, 1 or 0,
from fit.terms_agree; the run above predates that line and the table applies the same limits), and the track term's
misses at ss_cold and ss_hot would bar any of them, so the kept model is unchanged and the row stands in
signoff/pending. The whole core's held step comes nearest (its SFDR reads 79.03 dBc at tt, 0.16 dB from the
transistors', with the residue 23 deg from theirs) but reads 99.0, 85.5 and 82.7 dBc at the other corners. Its deck
holds the gates at fixed offsets through a static hold edge, so it misses the part that depends on the signal's
slope at the edge.

**The track term lagged by 20 deg because the followers were chained, not coupled (P1).** Symptom: the track term
of the followers in cascade lay 12 to 21 deg from the transistors' at every corner, -76.44 dBc at -178.5 deg
against -75.05 dBc at -159.1 deg at tt (chain_track_* in make model_corners, 2026-12-23). The trace, at tt:

- A DC sweep of the whole circuit in track (clock held low, schematic core, hand-run deck, not kept) gives a
  differential HD3 of -74.87 dBc at 180 deg, against the cascade's static term of -75.06 dBc. The static part is
  right.
- The sfdr deck with the clock held low (continuous track, schematic core, a copy under build/) reads -74.78 dBc at
  -160.9 deg at the same instants, as the clocked record does. The missing part is a dynamic term of continuous
  tracking, about -84 dBc near -80 deg, and not the clocking.
- A continuous-track transient of the same circuit (hand-run deck, not kept) puts part of it on vgp already: vgp's
  differential HD3 reads -81.82 dBc at -155.3 deg against -83.0 dBc at DC, while the pfollower alone on a linear
  400 fF load reads -83.06 dBc at -169.3 deg. Decoupling vbp and the nCS gate line with 100 pF (copies, not kept)
  moves the track term by less than 1.5 deg.
- `make track_phase` (benches/track_phase.sh, copies with one capacitance made linear or taken out, schematic core,
  121.09 and 35.16 MHz) finds one copy that moves it: with the Cx pair made linear at its track value (21.3 fF) the
  track term reads -75.27 dBc at -170.45 deg against -74.83 dBc at -159.95 deg as drawn, a change of -89.5 dBc at
  89 deg that grows with frequency (-95.0 dBc at 66.41 MHz, -114.0 dBc at 3.91 MHz). With the pair taken out the
  change is the same, so its C-V curve matters and not its linear part. The 5 ohm source, the junction-free nSF,
  nCS, amux, pCS and pSF, an nSF without overlap capacitance and an nSF drain that follows vgp each move it by
  -101 dBc or less. At ss_hot the Cx copy moves it by -85.0 dBc at 87 deg, from -69.08 dBc at -162.3 deg. Less
  the cascade's own dynamic term, the missing term at tt was -85.0 dBc at -94 deg, of which Cx carries -90.0 dBc;
  the -92 dBc left is not traced to one device by the copies.

Cause: the Cx pair's charge is a polynomial in the voltage between a hold node and the other side's vgn, which
swings with both, and its current enters both nodes. The cascade held Cx as a linear load to ground and vgp as a
stiff source for the nSF, so neither the Cx charge across the sides nor the nSF's Cgs carrying the hold node's
harmonics back onto vgp reached the kernels. Fix: volterra.nodes solves the pSF gate, vgp and the hold node of one
side together at each order. The other side carries the odd orders negated and the even ones unchanged, so Cx
couples with +1 at odd orders and -1 at even ones. Its charge polynomial is the Cx track fit of equation 15, and
vgp and the hold node carry the grounded charges q_vgp and q_out fitted from their own sweep (table above). The
second-order terms now reach the third harmonic through the Cx slope as well. With the same coefficients the
track term moved as below (make model_corners, 2026-12-23, build/model_corners), in dBc with phases in degrees.

| corner | transistors | coupled nodes (kept) | error | followers in cascade | error |
|---|---|---|---|---|---|
| tt | -75.05 at -159.1 | -75.98 at -161.1 | 0.94 dB, -2.0 deg | -76.44 at -178.5 | 1.40 dB, -19.4 deg |
| ss_cold | -70.14 at -156.9 | -72.31 at -163.3 | 2.17 dB, -6.4 deg | -72.61 at -177.5 | 2.46 dB, -20.7 deg |
| ss_hot | -69.20 at -159.9 | -70.67 at -163.7 | 1.47 dB, -3.9 deg | -71.15 at 179.5 | 1.96 dB, -20.6 deg |
| ff_hot | -70.14 at -172.5 | -71.20 at -173.0 | 1.06 dB, -0.5 deg | -71.37 at 175.3 | 1.23 dB, -12.3 deg |

The phase is within 10 deg at every corner and the size within 1 dB at tt only. The size is short at ss_cold,
where the pSF node sets the track HD3 (review finding P3) and the pCS runs 60 mV from its triode edge, a swing at
which the third-order Taylor sets may no longer hold; this was not traced. The model's bandwidth moved from 1.483
to 1.607 GHz at tt, against the bw bench's 1.582 GHz.

**The hold-mode term from the core's own hold edge (P1).** The C-V terms alone (sum_cv, the model as first kept)
are 3.9 dB too large at tt, because the grounded-gate Cx term (-69.81 dBc) alone is larger than the transistors'
whole hold-mode term. The kept hold-mode term is now the core's held step: seven copies of sfcore as simulated,
with the sfdr bench's loads, take DC gate levels about the record's common mode and hold and ncut from the record's
hold edges, and the late-hold less late-track difference is fitted in the track level (core_step). It holds the
C-V charge and what the edges add (the nSF's turn-off along S1's slope, the cut nCS's charge as its gate line
falls). The keep rule is the variant whose term misses the transistors' least at tt; no variant is fitted from the
sfdr record's harmonics or the transistor SFDR. Each variant's miss at the four corners is below (make
model_corners, 2026-12-23), in dB (the model's term less the transistors', as phasors, over the transistors' term:
-20 dB is a tenth missed, 0 dB as much as the term).

| variant | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| equation 18 as the reference writes it (reference) | -3.37 | -2.81 | -5.68 | -9.32 |
| with the grounded-gate Cx term (sum_cv) | -4.94 | -20.09 | -10.12 | +1.07 |
| with the hold-edge copies' charge (sum_cv_edge) | -12.68 | -21.50 | -7.50 | -5.62 |
| and their aperture delay (sum_cv_edge_slope) | -9.99 | -12.27 | -6.67 | -5.23 |
| the core's held step (sum_core, kept) | -30.41 | -11.10 | -20.67 | -1.72 |
| pfollower and core from DC inputs (sum_stage) | -21.76 | -25.91 | -12.63 | -7.27 |

The core's step is closest at tt and ss_hot (kept_is_closest 1), the pfollower-and-core step at ss_cold and ff_hot.
Its parts are below, each against the fundamental with its phase against the fundamental's cube.

| corner | C-V part (cv_part) | edge part (edge_part) | core's step | transistors' hold-mode term, against the track term |
|---|---|---|---|---|
| tt | -67.80 at 1.2 | -76.88 at -176.6 | -71.56 at 0 | -71.70 at 162.5 |
| ss_cold | -69.63 at 1.8 | -79.40 at -174.4 | -73.02 at 0 | -70.21 at 161.2 |
| ss_hot | -70.25 at 2.8 | -80.98 at -170.2 | -73.19 at 0 | -72.60 at 167.6 |
| ff_hot | -72.24 at 2.0 | -87.78 at -168.2 | -73.80 at 0 | -78.57 at -170.9 |

The C-V charge is the larger part at every corner, and the edges take about a third of it back at tt and ss_cold
and less when hot. At ff_hot the core's step misses by 4.8 dB. Its copies take vgp's fall from the record's common mode,
scaled to each level; in the pfollower-and-core run S1 pulls each copy's vgp down against its own pCS, and that
run comes within 2.2 dB there (-76.35 dBc) while it misses more than the core's step at tt. Why the two differ at
ff_hot was not traced further.

The model against the transistors with the kept terms is below (make model_corners, 2026-12-23). model_agreement
(tt) is met, and so is model_residue_phase, a project row on the residue's phase at tt.

| corner | SFDR, model / transistors | error | residue phase error | hold-mode term error |
|---|---|---|---|---|
| tt | 78.06 / 79.53 | 1.47 dB | 2.5 deg | 0.14 dB, -1.4 deg |
| ss_cold | 83.07 / 79.88 | 3.19 dB | -19.6 deg | 2.81 dB, 2.1 deg |
| ss_hot | 79.75 / 77.84 | 1.91 dB | 9.6 deg | 0.59 dB, -3.9 deg |
| ff_hot | 82.27 / 74.17 | 8.10 dB | 23.9 deg | 4.78 dB, -16.1 deg |

ss_cold and ff_hot stay beyond 3 dB and are listed in signoff/pending (model_terms).

**A static track term from separate gate, bulk and drain sweeps missed the follower's distortion.** Symptom: the
third-order coefficient of the nSF stage built from gm, gmb and gds alone was far from that of a DC sweep of the
follower with its current source. Cause: the body effect changes gm (the u v cross terms), and in a follower the
gate-source swing is a small part of the input swing, so the cross terms weigh as much as gm3. Fix: the copy's gate and
source swept on a grid and fitted in two variables; the third-order coefficient then agreed with the follower's DC
sweep. gmb and gds are still fitted and printed. Run: hand-run decks at tt, not kept.

**The current source's Taylor set moved with the fit window.** The nCS sits near its triode edge, and its
third-order coefficient (the largest static term at tt) changed with the window. Fix: order 5 within 60 mV, a window
inside the hold node's swing at 400 mVpp. Run: hand-run decks at tt, not kept.

**C-V loops in ngspice lost their loop variable.** Cause: vectors belong to the plot of the analysis that made them,
and each AC point makes a new plot. Fix: fit.py writes the AC points one after another (unrolled).

**The noise estimate fell at every corner.** The noise row now takes kT/C from the model on the hold node's
capacitance measured with the core in hold. The old estimate took C_H from the cap_cmim area with fixed corner
factors plus the loads and left out Ck, Cx, the junctions and the nSF's Cgs. With signoff sim noise at the four
corners, noise_uv reads 143.4 / 128.3 / 149.6 / 159.8 uV at tt / ss_cold / ss_hot / ff_hot on 1442 / 1523 / 1536 /
1363 fF, against 154.3 / 137.6 / 161 / 173 uV in CI's last run. The estimate still counts the follower's sampled
noise twice.

**Planted fault nsf_half_width.** tests/faults/nsf_half_width.patch halves the nSF pair in cells/sfcore.sp and in
layout/sfcore.py's table, so LVS still matches (signoff run signoff/sfcore.toml --only lvs in the patched copy). In a
copy under /tmp with the patch applied and `make layout` rerun, signoff sim bw read 1.2385 / 1.2485 / 0.9717 / 1.1891
GHz at tt / ss_cold / ss_hot / ff_hot, so the bandwidth row fails at ss_hot. The model bench at tt in that copy read
sfdr_dbc 75.06 (75.53 as drawn), static_track_dbc -64.48 (-72.46), cx_hold_dbc -71.33 (-70.82), against
transistor_sfdr_dbc 61.20 (76.83), so error_db 13.86 and model_agreement fails there too.

**The model printed no bandwidth, so the nSF fault moved only its SFDR.** The bench now prints model_bw_ghz,
the -3 dB frequency of the chain's K1 (50 ohm source and pSF gate, pSF node, nSF node) against its value at DC
(volterra.bandwidth_hz). The model bench at tt as drawn (build/m2_tt) and in a copy under /tmp with
tests/faults/nsf_half_width.patch applied and `make layout` rerun (build/m2_fault_tt) printed the figures below.

| figure | as drawn | nSF at half width |
|---|---|---|
| model_bw_ghz | 1.386 | 1.159 |
| sfdr_dbc (model) | 75.53 | 75.06 |
| transistor_sfdr_dbc | 76.83 | 61.20 |
| static_track_dbc | -72.46 | -64.48 |
| error_db | 1.30 | 13.86 |

The model's bandwidth falls by 16.4 %, close to the bw bench's 17.1 % (1.494 GHz typical in the datasheet's run
[1], 1.2385 GHz with the fault above). The model reads 7 % below the bw bench as drawn.

**The fit tests passed with the C-V terms wrong by a factor of 3.** Symptom: with reference_cv returning c2 in
place of c2 / 3 (model 75.53 to 60.76 dBc), with the Cx track bias taken as vgp less the hold node, or with
c_load keeping the nSF's own Cgs, all 62 tests passed. Cause: pytest.approx with rel alone keeps its default
absolute tolerance of 1e-12, which swallows any error on a capacitance in F. The cascade tests ran at DC only,
every case had c_gate_source = 0, and the noise case loaded the pSF with 1 F. Fix: abs=0 on every capacitance
check, and hand-worked cases for the cascade kernels at 1e10 rad/s, the Miller term of the pSF gate, held K2 with
a nonlinear chain, each noise path on its own, SINAD, the hold-mode phase and the bandwidth. Each of 16 mutants of
fit.py and volterra.py (the listed three, the kernel frequency arguments, the Miller sign, the K2 sign, the noise
factors, the noise transconductances, the SINAD fundamental, the phase reference), applied to a scratch copy,
now fails at least one test. volterra.hd3_phase_deg divided by K1 where its phase is against K1 cubed; it is
fixed and the bench takes its phases from it. Run: make pytest (76 tests), the mutants in a copy under /tmp.

**SFDR against amplitude and frequency.** `make sweeps` (docs/sweeps.py) draws the model of each corner from `make
model_corners` and puts on the same axes the sfdr bench's figures at 200 and 600 mVpp (121.09 MHz) and at 35.16 and
199.22 MHz (k = 9 and 51 of 64, 400 mVpp), each run with signoff sim sfdr --at at the four corners, beside the
bench's own point at 400 mVpp and 121.09 MHz. It was run on 2026-12-23 on the circuit as it stands (clkgen at its
edge widths) with the coupled-node model and the core's held step: the four --at runs two at a time, then
docs/sweeps.py, after that day's `make model_corners`. The transistor points are listed below against the model.

| corner | 200 mVpp | 600 mVpp | 35.16 MHz | 199.22 MHz |
|---|---|---|---|---|
| tt | 89.11 (model 90.10) | 79.05 (71.01) | 84.42 (80.81) | 75.14 (74.46) |
| ss_cold | 86.87 (95.11) | 66.85 (76.03) | 87.73 (83.25) | 76.30 (75.59) |
| ss_hot | 91.46 (91.79) | 67.12 (72.71) | 76.67 (79.36) | 79.27 (76.78) |
| ff_hot | 86.66 (94.31) | 66.26 (75.23) | 73.01 (80.98) | 76.31 (84.67) |

Figures are SFDR in dBc. Every transistor point is above the sfdr row's 62 dBc, at 600 mVpp too. These conditions
lie outside the specification's and are recorded only; the cancellation is tuned at 400 mVpp and 121 MHz, so it is
not at its best at the other points. At tt the model is within 4 dB at every point but 600 mVpp, where it reads 8
dB low; at ff_hot it is 7 to 9 dB optimistic at every point, as at the bench's own point (model_terms).

![SFDR against amplitude](sfdr_vs_amplitude.png)

![SFDR against frequency](sfdr_vs_frequency.png)

**signoff runs the model bench at tt only.** `signoff sim signoff/minthold.toml model --samples 0`, with no corner
given, ran the bench at tt alone (4.6 minutes), because the row model_agreement names corners = ["tt"] and no other
row reads the bench. A whole `signoff run` was not run here.

