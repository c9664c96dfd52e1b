* ============================================================================
* pfollower.sp  pMOS source-follower pair with cut current sources
* ============================================================================
.subckt pfollower vdd vss vinp vinn vgp vgn vbp pcut

* ---- followers -------------------------------------------------------------
* Each pSF sits in its own n-well tied to its source: no body effect, gain
* near 1. 1 mA at gm/ID about 14 needs 270 um (make tables); 360 um lowers
* Vsg for the pCS headroom at ss_cold.
XMsfp   vss   vinp  vgp   vgp   sg13_lv_pmos  w=360u  l=0.13u  ng=36
XMsfn   vss   vinn  vgn   vgn   sg13_lv_pmos  w=360u  l=0.13u  ng=36

* ---- current sources, 20 x the bias copy -----------------------------------
* L 0.2 for gm/gds about 18, Vdsat about 0.16 V (make tables)
XMcsp   vgp   vbp   sp    vdd   sg13_lv_pmos  w=300u  l=0.2u   ng=40
XMcsn   vgn   vbp   sn    vdd   sg13_lv_pmos  w=300u  l=0.2u   ng=40

* ---- cut switches, high in hold = off --------------------------------------
* At the pCS source, so vgp carries no switch junction. About 20 ohm on.
XMswp   sp    pcut  vdd   vdd   sg13_lv_pmos  w=120u  l=0.13u  ng=20
XMswn   sn    pcut  vdd   vdd   sg13_lv_pmos  w=120u  l=0.13u  ng=20

* ---- n-well to substrate ---------------------------------------------------
* 190 um2 and 56 um of edge a well; the MOS model has no well junction
XCwp    vgp   vss   cparasitic    c=36f
XCwn    vgn   vss   cparasitic    c=36f

* ---- vbp kick cancellation -------------------------------------------------
* Each pcut edge swings the pCS sources and kicks vbp through the pCS gates.
* This capacitor sits on pcut itself, so its opposite charge lands on the
* same edge; its size sets the track-mode pCS current (sfdr bench).
XCc     vbp   pcut  cap_cmim      w=12.2u l=12.2u
.ends pfollower
