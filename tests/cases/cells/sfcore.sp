* sfcore.sp  Sizes for the model's device copies (test input)
.subckt sfcore vdd vss vgp vgn outp outn vbn hold ncut
XMsfp   vdd   vgp   outp  vss   sg13_lv_nmos  w=80u   l=0.5u   ng=8
XMcsp   outp  gl    xp    vss   sg13_lv_nmos  w=120u  l=0.25u  ng=24
XMctp   xp    ncut  vss   vss   sg13_lv_nmos  w=60u   l=0.13u  ng=20
XMxp    outn  vgp   outn  outn  sg13_lv_pmos  w=5u    l=1u     ng=1
.ends sfcore
