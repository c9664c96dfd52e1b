* pfollower.sp  Sizes for the model's device copies (test input)
.subckt pfollower vdd vss vinp vinn vgp vgn vbp pcut
XMsfp   vss   vinp  vgp   vgp   sg13_lv_pmos  w=360u  l=0.13u  ng=36
XMcsp   vgp   vbp   sp    vdd   sg13_lv_pmos  w=300u  l=0.2u   ng=40
XMswp   sp    pcut  vdd   vdd   sg13_lv_pmos  w=120u  l=0.13u  ng=20
.ends pfollower
