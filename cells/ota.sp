* ============================================================================
* ota.sp  Two-stage Miller OTA, test pad buffer
* ============================================================================
* Used at unity gain into the 5 pF pad. Its input sees vpark (0.30 V) or a hold
* node, 0.32 to 0.56 V in hold. en low cuts both current sources and grounds
* the output.
.subckt ota vdd vss inp inn out vbota en

* ---- enable ------------------------------------------------------------------
XMen_n   enb   en    vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMen_p   enb   en    vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1
* The link to vbota carries no DC current; vbi settles in about 25 ns.
XMtg_n   vbota en    vbi   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMtg_p   vbota enb   vbi   vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMoff_p  vbi   en    vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMoff_n1 n1    enb   vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMoff_no out   enb   vss   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1

* ---- first stage -------------------------------------------------------------
* tail: one vbota unit, 20 uA
XM5      tail  vbi   vdd   vdd   sg13_lv_pmos  w=4u    l=1u    ng=1
* Input pair in its own well on the tail, so no body effect; L 0.3 keeps its
* gate near 12 fF on the hold node. inn is on the mirror's diode side.
XM1      n1m   inn   tail  tail  sg13_lv_pmos  w=8u    l=0.3u  ng=2
XM2      n1    inp   tail  tail  sg13_lv_pmos  w=8u    l=0.3u  ng=2
* mirror: W L = 4 um2 for offset, L as M6 so Vgs4 = Vgs6
XM3      n1m   n1m   vss   vss   sg13_lv_nmos  w=4u    l=1u    ng=1
XM4      n1    n1m   vss   vss   sg13_lv_nmos  w=4u    l=1u    ng=1

* ---- second stage ------------------------------------------------------------
* W6 / W4 = 2 I6 / I5: no systematic offset
XM6      out   n1    vss   vss   sg13_lv_nmos  w=64u   l=1u    ng=16
* eight vbota units, 160 uA
XM7      out   vbi   vdd   vdd   sg13_lv_pmos  w=4u    l=1u    ng=1  m=8

* ---- compensation ------------------------------------------------------------
* Cc 1.59 pF for a GBW near 15 MHz; bottom plate on out, the low-impedance node
XCc      nz    out   cap_cmim  w=32.6u  l=32.6u
* Rz = (1 + CL / Cc) / gm6, about 2 kohm
XRz      n1    nz    vss   rppd  w=0.5u  l=3.6u
.ends ota
