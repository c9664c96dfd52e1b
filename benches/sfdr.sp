* sfdr.sp  Held-sample spectrum, 400 mVpp at 121 MHz
* ============================================================================
* 64 holds after 8 start-up periods. Each hold is read in an early (0.6 to
* 0.9 ns) and a late (1.5 to 1.9 ns) window into held.txt, and the change
* between them counts as error in benches/sfdr_post.py. The track value is
* read once more 30 ps after the clock's 50 % crossing, before hold starts to
* rise (88 to 133 ps later at vdd/2 over the corners); the run fails if hold
* has reached a tenth of vdd by then.
* The extracted core's devices are renumbered, so the nSF's track current is
* read from a copy of XMsfp whose gate and source follow vgp and outp through
* unity-gain controlled sources.
.include $ROOT/cells/minthold.sp
.param vincm=0.26 ain=0.1 fin=121.09375e6 tclk=4n tdel=1n
.csparam vtenth = {vdd/10}
.csparam vhalf = {vdd/2}
Vsp sp 0 sin({vincm} {ain} {fin} 0 0 0)
Vsn sn 0 sin({vincm} {-ain} {fin} 0 0 0)
Rsp sp vinp 50
Rsn sn vinn 50
Vdd vdd 0 {vdd}
Vck ck 0 pulse(0 {vdd} {tdel} 100p 100p {tclk/2-100p} {tclk})
Rck ck clk 50
Iref iref 0 50u
Vst stretch 0 0
Vts tsel 0 0
Vte tbuf_en 0 0
Clp outp 0 0.2p
Cln outn 0 0.2p
Ctp testp 0 5p
Ctn testn 0 5p
X1 vdd 0 vinp vinn outp outn clk iref stretch tsel tbuf_en testp testn minthold

* nSF copy (R3 probe)
Ergs rgs 0 x1.vgp 0 1
Erss rss 0 outp 0 1
XMrsf vdd rgs rss 0 sg13_lv_nmos w=240u l=0.5u ng=24
.control
save outp outn x1.hold @n.xmrsf.nsg13_lv_nmos[ids] @n.x1.xpf.xmcsp.nsg13_lv_pmos[ids] @n.x1.xbias.xmr3.nsg13_lv_pmos[ids]
tran 5p 290n 0 10p
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn)) / 2
* sampling instants: the clock's 50 % rising crossing of period 8 + k
let tclk = 4n
let t0 = 1n + 50p + 8 * tclk
echo "# early_v late_v track_v cm_before_v cm_early_v" > held.txt
let k = 0
while k < 64
  let tr = t0 + k * tclk
  let a1 = tr + 0.6n
  let a2 = tr + 0.9n
  let b1 = tr + 1.5n
  let b2 = tr + 1.9n
  let c1 = tr - 0.3n
  let c2 = tr - 0.05n
  let ta = tr + 30p
  unlet ve vl vt cb ce
  meas tran vt find vd at=$&ta
  meas tran ve avg vd from=$&a1 to=$&a2
  meas tran vl avg vd from=$&b1 to=$&b2
  meas tran cb avg vc from=$&c1 to=$&c2
  meas tran ce avg vc from=$&a1 to=$&a2
  echo "$&ve $&vl $&vt $&cb $&ce" >> held.txt
  let k = k + 1
end
* hold's edge after the clock's crossing, first recorded period
let e1 = t0 - 0.2n
meas tran hold_tenth when v(x1.hold)=vtenth rise=1 from=$&e1
meas tran hold_half when v(x1.hold)=vhalf rise=1 from=$&e1
let hold_start_ps = (hold_tenth - t0) * 1e12
let hold_edge_ps = (hold_half - t0) * 1e12
if hold_start_ps < 30
  echo "sfdr: hold reaches vdd/10 $&hold_start_ps ps after the clock, before the track read"
  quit 1
end
echo "hold_start_ps = $&hold_start_ps"
echo "hold_edge_ps = $&hold_edge_ps"
let i1 = t0 - 0.7n
let i2 = t0 - 0.1n
let insf = @n.xmrsf.nsg13_lv_nmos[ids]
let ipcs = abs(@n.x1.xpf.xmcsp.nsg13_lv_pmos[ids])
meas tran insf_avg avg insf from=$&i1 to=$&i2
meas tran ipcs_avg avg ipcs from=$&i1 to=$&i2
let i_nsf_track_ua = insf_avg * 1e6
let i_pcs_track_ua = ipcs_avg * 1e6
let iota = abs(@n.x1.xbias.xmr3.nsg13_lv_pmos[ids])
let p1 = t0 - tclk
meas tran iota_avg avg iota from=$&p1 to=$&t0
let i_vbota_ua = iota_avg * 1e6
echo "i_nsf_track_ua = $&i_nsf_track_ua"
echo "i_pcs_track_ua = $&i_pcs_track_ua"
echo "i_vbota_ua = $&i_vbota_ua"
echo "records = 64"
.endc
.end
