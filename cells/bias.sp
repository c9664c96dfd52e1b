* ============================================================================
* bias.sp  Mirror bias lines from the 50 uA reference
* ============================================================================
.subckt bias vdd vss iref vbp vbn vbota vpark

* Each leg copies its output at the output's own Vds: an always-on copy of the
* cut switch, the same L and finger width, and a low-voltage cascode whose
* gate resistor sets the copy's Vds to about I R. Every leg mirrors the
* external reference, so no start-up circuit is needed.

* ---- pMOS reference leg, 1/20 of the pCS -----------------------------------
* vbp is referred to vdd, so the pCS current tracks vdd
XMr1s   a1    vss   vdd   vdd   sg13_lv_pmos  w=6u    l=0.13u  ng=1
XMr1    b1    vbp   a1    vdd   sg13_lv_pmos  w=15u   l=0.2u   ng=2
XMr1c   vbp   iref  b1    vdd   sg13_lv_pmos  w=15u   l=0.2u   ng=2
* 50 uA x 6 kohm = 0.30 V, the pCS's Vsd in track at its lower end
XR1     vbp   iref  vss   rppd  w=1u    l=22u

* ---- nMOS reference leg, 1/2.5 of the nCS ----------------------------------
* 400 uA source, 8 units of the reference leg
XMr2s   a2    vss   vdd   vdd   sg13_lv_pmos  w=48u   l=0.13u  ng=8
XMr2    b2    vbp   a2    vdd   sg13_lv_pmos  w=120u  l=0.2u   ng=16
XMr2c   vbnc  iref  b2    vdd   sg13_lv_pmos  w=120u  l=0.2u   ng=16

* The nCS gate line is grounded in every hold and recharged from vbn in
* track. This unit supplies that charge on its own, so the mirror diode
* below keeps its 400 uA in operation (make track_start, i_leg_ua). At DC
* (no clock) it flows into the diode instead; the headroom and noise benches
* print how far the DC currents then lie from the clocked ones.
XMr5s   a5    vss   vdd   vdd   sg13_lv_pmos  w=6u    l=0.13u  ng=1
XMr5    b5    vbp   a5    vdd   sg13_lv_pmos  w=15u   l=0.2u   ng=2
XMr5c   vbnc  iref  b5    vdd   sg13_lv_pmos  w=15u   l=0.2u   ng=2

* 400 uA x 0.8 kohm = 0.33 V, near the nCS's Vds in track
XR2     vbnc  vbn   vss   rppd  w=8u    l=24u
* cascode, mirror (nCS finger 5 um, L 0.25) and cut-switch copy
XMr2n   vbn   vbnc  c2    vss   sg13_lv_nmos  w=40u   l=0.3u   ng=8
XMr2m   c2    vbn   d2    vss   sg13_lv_nmos  w=48u   l=0.25u  ng=8
XMr2x   d2    vdd   vss   vss   sg13_lv_nmos  w=24u   l=0.13u  ng=8

* ---- vbota, 20 uA unit for the test buffers --------------------------------
* No cascode: the diode leaves the sink too little Vds for one. The sink
* works at a larger Vds than its mirror; at L 0.5 its current follows that
* Vds less than at the mirror's L 0.25 (make attempts, group vbota).
XMr3    vbota vbota vdd   vdd   sg13_lv_pmos  w=4u    l=1u     ng=1
XMr3m   vbota vbn   d3    vss   sg13_lv_nmos  w=2.4u  l=0.5u   ng=1
XMr3x   d3    vdd   vss   vss   sg13_lv_nmos  w=1.2u  l=0.13u  ng=1

* ---- vpark, vdd / 4 --------------------------------------------------------
* drives MOS gates only, through the amux
XR4a    vdd   m4a   vss   rhigh w=0.5u  l=20u
XR4b    m4a   m4b   vss   rhigh w=0.5u  l=20u
XR4c    m4b   vpark vss   rhigh w=0.5u  l=20u
XR4d    vpark vss   vss   rhigh w=0.5u  l=20u

* ---- decoupling, 1.9 pF each -----------------------------------------------
* The nMOS one sits at vbnc, inside the cascode loop, not behind R2 at vbn.
XCdp    vdd   vbp   cap_cmim      w=36u   l=36u
XCdn    vbnc  vss   cap_cmim      w=36u   l=36u
.ends bias
