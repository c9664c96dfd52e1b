* headroom.sp  Current-source margins at both input peaks, DC and clocked
* ============================================================================
* The DC point is not the clocked one, because the nCS gate line's charge unit
* feeds the vbn diode when nothing is clocked. The rows judge a clocked copy of
* the whole top (X1), input at the positive peak, late in its fifth track phase;
* the DC margins and the DC-to-clocked current difference print beside them.
* Node capacitances come from an .ac admittance at 100 MHz; c_out_ff includes
* the bench's 0.2 pF and 20 fF loads.
.include $ROOT/cells/minthold.sp
.param vincm=0.26 ain=0.1 pk=1 tclk=4n
Vdd vdd 0 {vdd}
Iref iref 0 50u
Vsp sp 0 dc {vincm+pk*ain}
Vsn sn 0 dc {vincm-pk*ain}
Rsp sp vinp 50
Rsn sn vinn 50
Vh hold 0 0
Vpc pcut 0 0
Vnc ncut 0 {vdd}
Xb vdd 0 iref vbp vbn vbota vpark bias
Xp vdd 0 vinp vinn vgp vgn vbp pcut pfollower
Xs vdd 0 vgp vgn outp outn vbn hold ncut sfcore
Clp outp 0 0.2p
Cln outn 0 0.2p
Cmp outp 0 20f
Cmn outn 0 20f
* The extracted core's devices are renumbered: the nCS margins and the nSF current are read from
* copies of XMcsp, XMcsn and XMsfp (sizes of cells/sfcore.sp) whose terminals follow the core's
* nodes through unity-gain controlled sources, so each sits at its device's operating point.
Ecd1 cd1 0 outp 0 1
Ecg cg 0 xs.gl 0 1
Ecs1 cs1 0 xs.xp 0 1
XMcs1 cd1 cg cs1 0 sg13_lv_nmos w=120u l=0.25u ng=24
Ecd2 cd2 0 outn 0 1
Ecs2 cs2 0 xs.xn 0 1
XMcs2 cd2 cg cs2 0 sg13_lv_nmos w=120u l=0.25u ng=24
Esg sg 0 vgp 0 1
Ess ss 0 outp 0 1
XMsf1 vdd sg ss 0 sg13_lv_nmos w=240u l=0.5u ng=24
* clocked copy, input at the positive peak
Vcp cp 0 {vincm+ain}
Vcn cn 0 {vincm-ain}
Rcp cp cinp 50
Rcn cn cinn 50
Vck ck 0 pulse(0 {vdd} 1n 100p 100p {tclk/2-100p} {tclk})
Rck ck clk 50
Iref1 iref1 0 50u
Vst stretch 0 0
Vts tsel 0 0
Vte tbuf_en 0 0
Ccp coutp 0 0.2p
Ccn coutn 0 0.2p
Ctp testp 0 5p
Ctn testn 0 5p
X1 vdd 0 cinp cinn coutp coutn clk iref1 stretch tsel tbuf_en testp testn minthold
* copies of XMcsp, XMcsn and XMsfp on the clocked copy's nodes, as above
Ecd3 cd3 0 coutp 0 1
Ecg3 cg3 0 x1.xsf.gl 0 1
Ecs3 cs3 0 x1.xsf.xp 0 1
XMcs3 cd3 cg3 cs3 0 sg13_lv_nmos w=120u l=0.25u ng=24
Ecd4 cd4 0 coutn 0 1
Ecs4 cs4 0 x1.xsf.xn 0 1
XMcs4 cd4 cg3 cs4 0 sg13_lv_nmos w=120u l=0.25u ng=24
Esg3 sg3 0 x1.vgp 0 1
Ess3 ss3 0 coutp 0 1
XMsf3 vdd sg3 ss3 0 sg13_lv_nmos w=240u l=0.5u ng=24
* probes for the node admittance: 1 A ac into vgp (first ac run), then into outp
Igp 0 vgp dc 0 ac 1
Iop 0 outp dc 0 ac 0
.control
* margins Vds - Vdsat (the kit's PSP model gives both positive for pMOS too)
op
let a1 = @n.xp.xmcsp.nsg13_lv_pmos[vds] - @n.xp.xmcsp.nsg13_lv_pmos[vdss]
let a2 = @n.xp.xmcsn.nsg13_lv_pmos[vds] - @n.xp.xmcsn.nsg13_lv_pmos[vdss]
let b1 = @n.xmcs1.nsg13_lv_nmos[vds] - @n.xmcs1.nsg13_lv_nmos[vdss]
let b2 = @n.xmcs2.nsg13_lv_nmos[vds] - @n.xmcs2.nsg13_lv_nmos[vdss]
let insf = 1e6 * @n.xmsf1.nsg13_lv_nmos[ids]
let ipsf = 1e6 * @n.xp.xmcsp.nsg13_lv_pmos[ids]
let mpa = (a1 + a2 - abs(a1 - a2)) / 2
let mna = (b1 + b2 - abs(b1 - b2)) / 2
* vectors live in their analysis' plot: carry the figures as variables
set mpa = $&mpa
set mna = $&mna
set insf = $&insf
set ipsf = $&ipsf
alterparam pk=-1
reset
op
let a1 = @n.xp.xmcsp.nsg13_lv_pmos[vds] - @n.xp.xmcsp.nsg13_lv_pmos[vdss]
let a2 = @n.xp.xmcsn.nsg13_lv_pmos[vds] - @n.xp.xmcsn.nsg13_lv_pmos[vdss]
let b1 = @n.xmcs1.nsg13_lv_nmos[vds] - @n.xmcs1.nsg13_lv_nmos[vdss]
let b2 = @n.xmcs2.nsg13_lv_nmos[vds] - @n.xmcs2.nsg13_lv_nmos[vdss]
let mpb = (a1 + a2 - abs(a1 - a2)) / 2
let mnb = (b1 + b2 - abs(b1 - b2)) / 2
let margin_pcs_mv = 1e3 * ($mpa + mpb - abs($mpa - mpb)) / 2
let margin_ncs_mv = 1e3 * ($mna + mnb - abs($mna - mnb)) / 2
set mp = $&margin_pcs_mv
set mn = $&margin_ncs_mv
* node capacitances at the common mode (zero differential input)
alterparam pk=0
reset
ac lin 1 100meg 100meg
let c_vgp_ff = 1e15 * imag(1 / v(vgp)) / (2 * pi * 100e6)
set cg = $&c_vgp_ff
alter igp acmag=0
alter iop acmag=1
ac lin 1 100meg 100meg
let c_out_ff = 1e15 * imag(1 / v(outp)) / (2 * pi * 100e6)
set co = $&c_out_ff
* clocked: the last 0.6 ns of the fifth track phase (sampling edge at 21.05 ns)
save @n.x1.xpf.xmcsp.nsg13_lv_pmos[vds] @n.x1.xpf.xmcsp.nsg13_lv_pmos[vdss]
save @n.x1.xpf.xmcsn.nsg13_lv_pmos[vds] @n.x1.xpf.xmcsn.nsg13_lv_pmos[vdss]
save @n.xmcs3.nsg13_lv_nmos[vds] @n.xmcs3.nsg13_lv_nmos[vdss]
save @n.xmcs4.nsg13_lv_nmos[vds] @n.xmcs4.nsg13_lv_nmos[vdss]
save @n.xmsf3.nsg13_lv_nmos[ids] @n.x1.xpf.xmcsp.nsg13_lv_pmos[ids]
tran 5p 21.05n 0 10p
let a1 = @n.x1.xpf.xmcsp.nsg13_lv_pmos[vds] - @n.x1.xpf.xmcsp.nsg13_lv_pmos[vdss]
let a2 = @n.x1.xpf.xmcsn.nsg13_lv_pmos[vds] - @n.x1.xpf.xmcsn.nsg13_lv_pmos[vdss]
let b1 = @n.xmcs3.nsg13_lv_nmos[vds] - @n.xmcs3.nsg13_lv_nmos[vdss]
let b2 = @n.xmcs4.nsg13_lv_nmos[vds] - @n.xmcs4.nsg13_lv_nmos[vdss]
let insf_c = @n.xmsf3.nsg13_lv_nmos[ids]
let ipcs_c = abs(@n.x1.xpf.xmcsp.nsg13_lv_pmos[ids])
meas tran ca1 avg a1 from=20.45n to=21.05n
meas tran ca2 avg a2 from=20.45n to=21.05n
meas tran cb1 avg b1 from=20.45n to=21.05n
meas tran cb2 avg b2 from=20.45n to=21.05n
meas tran cin avg insf_c from=20.45n to=21.05n
meas tran cip avg ipcs_c from=20.45n to=21.05n
let margin_pcs_mv = 1e3 * (ca1 + ca2 - abs(ca1 - ca2)) / 2
let margin_ncs_mv = 1e3 * (cb1 + cb2 - abs(cb1 - cb2)) / 2
let i_nsf_clk_ua = 1e6 * cin
let i_pcs_clk_ua = 1e6 * cip
let dc_over_clk_nsf_pct = 100 * ($insf / i_nsf_clk_ua - 1)
let dc_over_clk_pcs_pct = 100 * ($ipsf / i_pcs_clk_ua - 1)
echo "margin_pcs_mv = $&margin_pcs_mv"
echo "margin_ncs_mv = $&margin_ncs_mv"
echo "margin_pcs_dc_mv = $mp"
echo "margin_ncs_dc_mv = $mn"
echo "i_nsf_ua = $insf"
echo "i_psf_ua = $ipsf"
echo "i_nsf_clk_ua = $&i_nsf_clk_ua"
echo "i_pcs_clk_ua = $&i_pcs_clk_ua"
echo "dc_over_clk_nsf_pct = $&dc_over_clk_nsf_pct"
echo "dc_over_clk_pcs_pct = $&dc_over_clk_pcs_pct"
echo "c_vgp_ff = $cg"
echo "c_out_ff = $co"
.endc
.end
