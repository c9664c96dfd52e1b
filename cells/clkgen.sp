* ============================================================================
* clkgen.sp  hold, pcut and ncut from clk, with stretch
* ============================================================================
.subckt clkgen vdd vss clk stretch hold pcut ncut
* The cell is drawn (layout/clkgen.py) and every bench simulates it extracted,
* so its wires are those of the layout and no wire loads stand in here. A
* --schematic run has none.

* ---- stretch latch, transparent while clk high -----------------------------
* q is stretch latched while clk is high, so hold = clk OR q only changes
* with clk. stretch must settle within clk high.
* The loop closes through its own small inverter (qf), not through q. The
* gate of XMap2 couples q to vdd on a supply ramp and powered the latch up
* set; XMi1 skewed up and XMi3 skewed down make it power up clear (startup
* bench; make startup_latch).
XMlcp   clkb  clk   vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMlcn   clkb  clk   vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMtin   m     clk   stretch vss sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMtip   m     clkb  stretch vdd sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMi1p   qb    m     vdd   vdd   sg13_lv_pmos  w=4u    l=0.13u  ng=1
XMi1n   qb    m     vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMi3p   qf    qb    vdd   vdd   sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XMi3n   qf    qb    vss   vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1
XMtfn   m     clkb  qf    vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMtfp   m     clk   qf    vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1
* q moves only inside clk high, long before it is used: fan-out 18 is enough
* (q settles 0.65 ns after stretch at ss_cold)
XMi2p   q     qb    vdd   vdd   sg13_lv_pmos  w=8u    l=0.13u  ng=2
XMi2n   q     qb    vss   vss   sg13_lv_nmos  w=4u    l=0.13u  ng=1

* ---- stage 1, a = NOR2(clk, q) ---------------------------------------------
* clk pulls a down at the sampling edge. Driven by the clean clock, a's fall
* from vdd takes longer at a higher vdd, while the stages after it get faster.
* XMan1 is narrow against a's load so that the two partly cancel: hold's
* crossing moves -18 ps/V at tt and -41 ps/V at ss_cold, drawn and
* extracted (make edge_supply). A narrower XMan1 cancels more and delays hold
* further.
XMan1   a     clk   vss   vss   sg13_lv_nmos  w=27u   l=0.13u  ng=3
* holds a low through a stretched hold (static)
XMan2   a     q     vss   vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1
* The q device is static in normal operation, so it is wide to lower the
* stack's resistance on the track edge without loading clk. At 216 um its
* gate still leaves the latch clear after a supply ramp (startup bench).
XMap1   a     clk   ap    vdd   sg13_lv_pmos  w=108u  l=0.13u  ng=11
XMap2   ap    q     vdd   vdd   sg13_lv_pmos  w=216u  l=0.13u  ng=22

* ---- stage 2 ---------------------------------------------------------------
* y = INV(a), feeds ncut's driver. XMyp is wide so that y rises while a is
* still falling: y then switches when a is a set depth below vdd, which the
* supply does not move.
XMyp    y     a     vdd   vdd   sg13_lv_pmos  w=180u  l=0.13u  ng=18
XMyn    y     a     vss   vss   sg13_lv_nmos  w=32u   l=0.13u  ng=4
* x = TG(a), feeds hold's driver; its delay stands for y's inverter delay.
* The gate is wide so that x follows a. Its resistance falls with vdd, and at
* 5.35/10.7 um it gave about a third of the edge's supply slope. A wider XMxn
* makes skew_ps more negative (0.2 to 0.4 ps per um, drawn at 34 and 41 um);
* a wider XMxp makes the skew change less over the corners (clkgen bench).
* The gates sit on the rails: driven from the latch, kick-back moved the skew
* with the corner.
* Keep the finger counts when trimming; they set the junction areas.
XMxn    x     vdd   a     vss   sg13_lv_nmos  w=38u   l=0.13u  ng=5
XMxp    x     vss   a     vdd   sg13_lv_pmos  w=84u   l=0.13u  ng=9
* x2 = TG(a), feeds pcut's driver on its own, off hold's path. pcut trails
* hold by 30 to 51 ps over the corners. A longer lag leaves S1 pulling vgp
* against the pCS for longer, and the nSF's turn-off then moves more with vdd.
XMx2n   x2    vdd   a     vss   sg13_lv_nmos  w=24u   l=0.13u  ng=3
XMx2p   x2    vss   a     vdd   sg13_lv_pmos  w=24u   l=0.13u  ng=3

* ---- drivers ---------------------------------------------------------------
* hold and ncut leave one final complementary stage, each driver sized to its
* own load. pcut trails hold, so the pSF current is cut only after S1 has
* taken vgp.
* hold = INV(x), S1 gates; XMhp wide for the same reason as XMyp
XMhp    hold  x     vdd   vdd   sg13_lv_pmos  w=48u   l=0.13u  ng=5
XMhn    hold  x     vss   vss   sg13_lv_nmos  w=20u   l=0.13u  ng=2
* ncut = NOR2(y, d), nCS cut switches; XMnn1 wide for the same reason
XMnn1   ncut  y     vss   vss   sg13_lv_nmos  w=140u  l=0.13u  ng=14
* d holds ncut low in the non-overlap window only (static)
XMnn2   ncut  d     vss   vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1
* d device at the output, so np is precharged when d falls. XMnp2 loads y
* and trims the skew: a wider XMnp2 makes skew_ps more negative.
XMnp1   ncut  d     np    vdd   sg13_lv_pmos  w=120u  l=0.13u  ng=12
XMnp2   np    y     vdd   vdd   sg13_lv_pmos  w=84u   l=0.13u  ng=9
* pcut = NAND2(x2, c1), pCS cut switches and the vbp cancelling capacitor
XMpp1   pcut  x2    vdd   vdd   sg13_lv_pmos  w=80u   l=0.13u  ng=8
* c1 holds pcut high in the non-overlap window only (static)
XMpp2   pcut  c1    vdd   vdd   sg13_lv_pmos  w=4u    l=0.13u  ng=1
XMpn1   pcut  c1    pn    vss   sg13_lv_nmos  w=22u   l=0.13u  ng=3
XMpn2   pn    x2    vss   vss   sg13_lv_nmos  w=22u   l=0.13u  ng=3

* ---- non-overlap delay, hold to c1 to d ------------------------------------
* On the track edge c1 and d keep pcut and ncut in hold after hold falls.
* The sources switch on about 200 ps after clk falls at tt. XMap1, XMap2,
* XMyn, XMnp1, XMc1p and XMc2n are sized to hold that time and its supply
* slope against the wide stage-2 loads.
* c1 = INV(hold); the small nMOS keeps hold's load low (c1 falls untimed)
XMc1p   c1    hold  vdd   vdd   sg13_lv_pmos  w=24u   l=0.13u  ng=3
XMc1n   c1    hold  vss   vss   sg13_lv_nmos  w=6u    l=0.13u  ng=1
* d = INV(c1)
XMc2p   d     c1    vdd   vdd   sg13_lv_pmos  w=16u   l=0.13u  ng=2
XMc2n   d     c1    vss   vss   sg13_lv_nmos  w=24u   l=0.13u  ng=3
.ends clkgen
