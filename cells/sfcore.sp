* ============================================================================
* sfcore.sp  Switched nMOS follower core, the drawn block
* ============================================================================
.subckt sfcore vdd vss vgp vgn outp outn vbn hold ncut

* ---- followers -------------------------------------------------------------
* G = gm + gmb >= 9.8 mS at 1 mA for the bandwidth at ss_hot; L 0.5 has the
* lowest threshold (reverse short-channel effect), which the headroom needs.
* 240 rather than 160 um: the lower Vgs takes the nCS off its triode edge,
* where the hot corners' track HD3 came from (make track_trace): nCS margin
* 21 -> 51 mV at ff_hot (headroom bench)
XMsfp   vdd   vgp   outp  vss   sg13_lv_nmos  w=240u  l=0.5u   ng=24
XMsfn   vdd   vgn   outn  vss   sg13_lv_nmos  w=240u  l=0.5u   ng=24

* ---- cut current sources, 1 mA ---------------------------------------------
* The gate area sets the charge that the source node takes from the hold
* node when the cut opens, and the gate line's charge each cycle: W L 30 um2.
* L 0.25 rather than 0.3 for a lower Vdsat at the mos_sf crossing.
XMcsp   outp  gl    xp    vss   sg13_lv_nmos  w=120u  l=0.25u  ng=24
XMcsn   outn  gl    xn    vss   sg13_lv_nmos  w=120u  l=0.25u  ng=24

* ---- nCS gate line ---------------------------------------------------------
* Left at vbn in hold, nCS keeps charging its source from the hold node and
* the held value creeps. The line is cut from vbn and grounded in hold. Near
* mid-rail at 1.14 V both switch halves sit near threshold when cold: 32 um
* a half brings the line to vbn within the track phase at ss_cold. XMgd's
* slow fall lets nCS draw a signal-dependent charge from the hold node into
* its source node: the hold-mode term at ff_hot. 1.2 um keeps it there and
* its tail inside hold_change at ss_cold (sfdr bench).
XMgs    vbn   nt    gl    vss   sg13_lv_nmos  w=32u   l=0.13u  ng=8
XMgsp   gl    nb    vbn   vdd   sg13_lv_pmos  w=32u   l=0.13u  ng=8
XMgd    gl    nb    vss   vss   sg13_lv_nmos  w=1.2u  l=0.13u  ng=1
* local buffer of ncut: nb lags ncut by one stage, after the cut has sampled
XMb1n   nb    ncut  vss   vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1
XMb1p   nb    ncut  vdd   vdd   sg13_lv_pmos  w=4u    l=0.13u  ng=1
XMb2n   nt    nb    vss   vss   sg13_lv_nmos  w=4u    l=0.13u  ng=1
XMb2p   nt    nb    vdd   vdd   sg13_lv_pmos  w=8u    l=0.13u  ng=2

* ---- cut switches at the nCS source ----------------------------------------
* about 20 mV at 1 mA on; two stacked off devices at the hold node in hold
XMctp   xp    ncut  vss   vss   sg13_lv_nmos  w=60u   l=0.13u  ng=20
XMctn   xn    ncut  vss   vss   sg13_lv_nmos  w=60u   l=0.13u  ng=20

* ---- S1 pull-downs ---------------------------------------------------------
* About 120 ohm on vgp's 0.75 pF: the nSF turns off along this slope, whose
* signal-dependent instant is part of the hold-mode term (sfdr bench)
XMs1p   vgp   hold  vss   vss   sg13_lv_nmos  w=8u    l=0.13u  ng=2
XMs1n   vgn   hold  vss   vss   sg13_lv_nmos  w=8u    l=0.13u  ng=2
* Second pull-down on kick, two inverters later, as wide as S1: it ends the
* slope's tail, in which the nSF still conducts and the held value creeps
* (hold_change 0.46 mV at ss_hot without it, make cancel_attempts)
XMs1bp  vgp   kick  vss   vss   sg13_lv_nmos  w=8u    l=0.13u  ng=2
XMs1bn  vgn   kick  vss   vss   sg13_lv_nmos  w=8u    l=0.13u  ng=2

* ---- Cx, cross-coupled MOS capacitors --------------------------------------
* Gate at vgp, source, drain and n-well at outn: in accumulation in track.
* W trims the hold-mode term against the track HD3 at tt and ff_hot, the two
* ends of the cancellation (sfdr bench).
XMxp    outn  vgp   outn  outn  sg13_lv_pmos  w=5.75u l=1u     ng=1
XMxn    outp  vgn   outp  outp  sg13_lv_pmos  w=5.75u l=1u     ng=1

* ---- hold capacitors, top plate at the hold node ---------------------------
* 0.70 pF a side as four 10.8 um units in common centroid
XChp1   outp  vss   cap_cmim      w=10.8u l=10.8u
XChp2   outp  vss   cap_cmim      w=10.8u l=10.8u
XChp3   outp  vss   cap_cmim      w=10.8u l=10.8u
XChp4   outp  vss   cap_cmim      w=10.8u l=10.8u
XChn1   outn  vss   cap_cmim      w=10.8u l=10.8u
XChn2   outn  vss   cap_cmim      w=10.8u l=10.8u
XChn3   outn  vss   cap_cmim      w=10.8u l=10.8u
XChn4   outn  vss   cap_cmim      w=10.8u l=10.8u

* ---- hold-mode common-mode lift --------------------------------------------
* The pedestal takes the hold common mode below the track one, where the off
* nSF leaks into the low node. Ck steps both hold nodes up by vdd Ck / C_node
* once the core is off; a common-mode step, it leaves the held difference
* alone. C_H plus Ck keep the track-mode node of round 1.
* 0.20 pF a side as four 5.75 um units beside the C_H units
XCkp1   outp  kick  cap_cmim      w=5.75u l=5.75u
XCkp2   outp  kick  cap_cmim      w=5.75u l=5.75u
XCkp3   outp  kick  cap_cmim      w=5.75u l=5.75u
XCkp4   outp  kick  cap_cmim      w=5.75u l=5.75u
XCkn1   outn  kick  cap_cmim      w=5.75u l=5.75u
XCkn2   outn  kick  cap_cmim      w=5.75u l=5.75u
XCkn3   outn  kick  cap_cmim      w=5.75u l=5.75u
XCkn4   outn  kick  cap_cmim      w=5.75u l=5.75u
* kick rises after the nSF is off, from two inverters on hold. The second
* drives about 0.5 pF; its tail moves the held difference through the hold
* nodes' nonlinear capacitance, so it is sized to settle early in the hold.
XMk1n   kb    hold  vss   vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1
XMk1p   kb    hold  vdd   vdd   sg13_lv_pmos  w=4u    l=0.13u  ng=1
XMk2n   kick  kb    vss   vss   sg13_lv_nmos  w=16u   l=0.13u  ng=4
XMk2p   kick  kb    vdd   vdd   sg13_lv_pmos  w=48u   l=0.13u  ng=12

.ends sfcore
