* sfcore: switched nMOS follower pair of minthold with its cut current sources, S1 pull-downs,
* Cx pair and hold capacitors: the drawn core.
* Ports as in the architecture: vdd vss vgp vgn outp outn vbn hold ncut.
* Track (hold low, ncut high): nSF follows vgp onto C_H. Hold (hold high, ncut low): S1 grounds
* vgp / vgn, the nCS current is cut at its source (cut switch at the nCS source: two stacked off
* devices at the hold node, R6), and the nonlinear Cgs pedestal cancels the static track HD3 (R4).
* Junction areas: the kit's defaults (as/ad/ps/pd computed from w and ng when left at 0).
* Sizes from build/sizing/summary.txt (sizing/tables.py) unless a run is named; "scratch run X"
* is a hand-run deck of the design work, not kept in the repository, and "signoff sim" a bench here.
.subckt sfcore vdd vss vgp vgn outp outn vbn hold ncut
* nSF: G = gm+gmb >= 2 pi 1.2 GHz x 1.3 pF (ss_hot, cap wcs) = 9.8 mS at 1 mA;
* L 0.5 (low Vth by the reverse short-channel effect, headroom R1): W 160 um gives
* G ~11.5 mS at ss_hot and Vgs ~0.48 V at ss_cold, Vs 0.4 V (scratch run nsf); W not yet
* tuned for the cancellation (R4)
XMsfp vdd vgp outp vss sg13_lv_nmos w=160u l=0.5u ng=16
XMsfn vdd vgn outn vss sg13_lv_nmos w=160u l=0.5u ng=16
* nCS: 1 mA = 20 x 50 uA. Its gate area sets the charge that node X (nCS source) draws from
* the hold node when the cut opens (X rises until nCS turns off or reaches the hold node): an
* L 1, 240 um source (1.7 pF of Cgs) lost 45 % of the signal to that sharing and gave
* HD3 -40 dBc (scratch run sfdr_tr, tt). W L = 30 um2 keeps it small (the gate charge that
* vbn recharges each track phase). Round 2 had 100 um at L 0.3 (gm/ID ~ 10, nmos tt L 0.3:
* 14.5 uA/um): 49.9 mV margin at mos_sf. Same area at L 0.25: 120 um, W/L 1.44 x, Vdsat about
* 15 mV lower: 65.6 mV at mos_sf, bandwidth 1.243 -> 1.223 GHz at ss_hot (scratch run hr3,
* bench3, round 3); 24 fingers of 5 um
XMcsp outp gl xp vss sg13_lv_nmos w=120u l=0.25u ng=24
XMcsn outn gl xn vss sg13_lv_nmos w=120u l=0.25u ng=24
* nCS gate switch (second review, case 2): with its gate left at vbn in hold, nCS keeps
* charging X from the hold node (kT/q ln t creep, differential on the high side): SINAD 27 dB,
* 4.3 mV rms early-to-late change (sfdr_tr, tt). In hold the shared gate gl is cut from vbn
* (gate ncut) and grounded (gate hold), so nCS is off with Vgs = -V(X): SINAD 54 dB, 0.2 mV.
* Series switch (transmission gate, on in track): both nCS gates, 0.37 pF, recharge from vbn
* within the track phase. At mid-rail (vbn ~0.52 V) with vdd 1.14 V at ss_cold both halves sit near
* threshold: the round-2 4 um pair left gl 30 mV under vbn at the sampling edge and the nSF at 450 uA
* against 950 (scratch run pcs_tr, round 3); 16 um each: 620 uA, with the 400 uA vbn leg 770 uA.
* Gates from a local buffer of ncut (nb = not ncut, nt = ncut), 3 fF on ncut, none on hold
XMgs vbn nt gl vss sg13_lv_nmos w=16u l=0.13u ng=4
XMgsp gl nb vbn vdd sg13_lv_pmos w=16u l=0.13u ng=4
* pull-down (gate nb, with the switch's turn-off): discharges 0.4 pF within about 50 ps
XMgd gl nb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* local buffer: fan-out about 2 and 10 (inverter table); nb lags ncut by one stage (~40 ps at tt),
* after the nCS source cut has already sampled
XMb1n nb ncut vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMb1p nb ncut vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMb2n nt nb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMb2p nt nb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
* nCS cut switch at the nCS source: Vds ~ 20 mV at 1 mA in triode at Vgs = vdd -> 60 um at L 0.13, 20 fingers of 3 um (the bias copy's finger)
XMctp xp ncut vss vss sg13_lv_nmos w=60u l=0.13u ng=20
XMctn xn ncut vss vss sg13_lv_nmos w=60u l=0.13u ng=20
* S1: pulls vgp (about 0.25 pF) from 0.9 V to ground with a ~30 ps time constant: ~120 ohm -> 8 um
XMs1p vgp hold vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XMs1n vgn hold vss vss sg13_lv_nmos w=8u l=0.13u ng=2
* Cx: pMOS capacitor, gate at vgp, source/drain/n-well at outn: Vgb ~ +0.55 V in track, in
* accumulation (the flat part of its C-V); about 40 fF. W set by the SFDR tuning with the hold-mode
* lift below (Ck). Round 2 (track nSF current 50 to 80 % of design) chose 3 um; with the nSF current
* back near design (round 3) the sfdr bench gave, ss_hot / ff_hot: 2 um 65.0 / 67.9 dBc, 3 um 65.8 /
* 68.8, 4.5 um 67.2 / 70.5, 6 um 68.9 / 72.6, 8 um 71.6 / 76.8 (tt 77.3, ss_cold 71.0) but 1.184 GHz
* at ss_hot (bw bench); 5 um: 79.8 / 76.8 / 67.8 / 71.2 dBc (tt / ss_cold / ss_hot / ff_hot), 1.205 GHz
XMxp outn vgp outn outn sg13_lv_pmos w=5u l=1u ng=1
XMxn outp vgn outp outp sg13_lv_pmos w=5u l=1u ng=1
* C_H: cap_cmim 21.6 x 21.6 um at 1.5 fF/um2 = 0.70 pF; with Ck (to a driven node) the node
* keeps the 0.90 pF of round 1 (bandwidth and kT/C unchanged); top plate (PLUS) at the hold node
* Drawn as four 10.8 x 10.8 um units a side in common centroid (the same 466.6 um2)
XChp1 outp vss cap_cmim w=10.8u l=10.8u
XChp2 outp vss cap_cmim w=10.8u l=10.8u
XChp3 outp vss cap_cmim w=10.8u l=10.8u
XChp4 outp vss cap_cmim w=10.8u l=10.8u
XChn1 outn vss cap_cmim w=10.8u l=10.8u
XChn2 outn vss cap_cmim w=10.8u l=10.8u
XChn3 outn vss cap_cmim w=10.8u l=10.8u
XChn4 outn vss cap_cmim w=10.8u l=10.8u
* Hold-mode common-mode lift (droop, R6): the pedestal takes the hold common mode about 70 mV
* below the track one, and the off nSF leaks into the low node as exp(-V/S), S about 70 mV/dec
* at ff_hot (9 nA at 0.2 V, 3 nA at 0.235 V: scratch run hleak). Ck steps both hold nodes
* up by vdd Ck / C_node (about 0.18 V) once the core is off; a common-mode step, it leaves the
* differential held value alone. Ck: cap_cmim 11.5 x 11.5 um = 0.20 pF, bottom plate at the driver (droop at ff_hot: 3.7 mV
* with 0.12 pF, 1.65 mV with 0.165 pF and the round-1 bias, 3.6 mV with 0.165 pF once the track
* current came back to 1 mA (lower track common mode), 1.9 mV with 0.20 pF: round 2).
* Drawn as four 5.75 x 5.75 um units a side in common centroid (the same 132.25 um2)
XCkp1 outp kick cap_cmim w=5.75u l=5.75u
XCkp2 outp kick cap_cmim w=5.75u l=5.75u
XCkp3 outp kick cap_cmim w=5.75u l=5.75u
XCkp4 outp kick cap_cmim w=5.75u l=5.75u
XCkn1 outn kick cap_cmim w=5.75u l=5.75u
XCkn2 outn kick cap_cmim w=5.75u l=5.75u
XCkn3 outn kick cap_cmim w=5.75u l=5.75u
XCkn4 outn kick cap_cmim w=5.75u l=5.75u
* kick driver: two inverters from hold (3 fF on the hold line), so kick rises about 0.2 ns
* after the sampling edge, when the nSF is already off; fan-out about 8 a stage (inverter table:
* 78 ps at tt, 104 ps at ss_hot per stage), the second drives 2 x Ck plus bottom plates, ~0.3 pF
XMk1n kb hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMk1p kb hold vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMk2n kick kb vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XMk2p kick kb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
.ends sfcore
