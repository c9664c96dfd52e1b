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
* The link to vbota carries no DC current.
XMtg_n   vbota en    vbi   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMtg_p   vbota enb   vbi   vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMoff_p  vbi   en    vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMoff_t  vbt   en    vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMoff_n1 n1    enb   vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMoff_no out   enb   vss   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1

* ---- tail bias ---------------------------------------------------------------
* The tail copies one vbota unit through a wide local diode. Driven from vbota
* directly its Vdsat was too large, and it went into triode at 0.56 V in.
XM8      nb    vbi   vdd   vdd   sg13_lv_pmos  w=4u    l=1u    ng=1
XM9      nb    nb    vss   vss   sg13_lv_nmos  w=4u    l=1u    ng=1
XM10     vbt   nb    vss   vss   sg13_lv_nmos  w=4u    l=1u    ng=1
XM11     vbt   vbt   vdd   vdd   sg13_lv_pmos  w=160u  l=1u    ng=32

* ---- first stage -------------------------------------------------------------
* tail: Vdsat 0.1 V at ss_cold (buffer_loop bench, vdsat_tail)
XM5      tail  vbt   vdd   vdd   sg13_lv_pmos  w=160u  l=1u    ng=32
* Input pair in its own well on the tail, so no body effect. Deep weak
* inversion keeps Vsg near 0.41 V at ss_cold with 22 uA in the tail, so the
* tail stays saturated at 0.56 V in (buffer_loop bench, vsg_pair, tail_ua).
* inn is on the mirror's diode side.
XM1      n1m   inn   tail  tail  sg13_lv_pmos  w=128u  l=0.3u  ng=32
XM2      n1    inp   tail  tail  sg13_lv_pmos  w=128u  l=0.3u  ng=32
* mirror: W L = 4 um2 for offset, L as M6 so Vgs4 = Vgs6
XM3      n1m   n1m   vss   vss   sg13_lv_nmos  w=4u    l=1u    ng=1
XM4      n1    n1m   vss   vss   sg13_lv_nmos  w=4u    l=1u    ng=1

* ---- second stage ------------------------------------------------------------
* W6 / W4 = 2 I6 / I5: no systematic offset
XM6      out   n1    vss   vss   sg13_lv_nmos  w=64u   l=1u    ng=16
* eight vbota units, 160 uA
XM7      out   vbi   vdd   vdd   sg13_lv_pmos  w=4u    l=1u    ng=1  m=8

* ---- compensation ------------------------------------------------------------
* Cc 2.4 pF for a GBW near 16 MHz with the weak-inversion pair (buffer_loop
* bench, ugf_mhz); bottom plate on out, the low-impedance node
XCc      nz    out   cap_cmim  w=40u  l=40u
* Rz 2 kohm, above 1 / gm6: the zero sits in the left half plane near p2
XRz      n1    nz    vss   rppd  w=0.5u  l=3.6u
.ends ota
