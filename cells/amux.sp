* ============================================================================
* amux.sp  Test buffer input select, hold node or park
* ============================================================================
* y follows a while sel is high, else vpark. The hold node sits at 0.32 to
* 0.56 V in hold (raised by the hold-mode lift), vpark at 0.30 V. sel changes
* on clk's falling edge, while the core tracks and drives the hold node, so
* the make-before-break link from a to park does not reach a held sample.
.subckt amux vdd vss a park sel y

* ---- sel inverter ------------------------------------------------------------
XMi_n  selb  sel   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMi_p  selb  sel   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* ---- hold node to y ----------------------------------------------------------
* Small on purpose: its junctions load the hold node and add to its leakage,
* and it only charges the OTA's gate, which the pad reads 200 ns later.
XMa_n  a     sel   y    vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMa_p  a     selb  y    vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1

* ---- park to y ---------------------------------------------------------------
XMp_n  park  selb  y    vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XMp_p  park  sel   y    vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
.ends amux
