* leakage.sp  Off core leakage at both full-scale hold levels
* ============================================================================
* Each hold node is held by a source at 0.2 or 0.4 V; the current it delivers
* is the leakage out of that node (positive out of the node).

* ---- supply, reference, off core ---------------------------------------------
Vdd    vdd    0      {vdd}
Iref   iref   0      50u
Xb     vdd 0 iref vbp vbn vbota vpark bias
Vh     hold   0      {vdd}
Vnc    ncut   0      0
Vop    outp   0      0.4
Von    outn   0      0.2
Xc     vdd 0 vgp vgn outp outn vbn hold ncut sfcore

.control
* (outp, outn) = (0.2, 0.2), (0.4, 0.2), (0.2, 0.4), (0.4, 0.4) V
dc vop 0.2 0.4 0.2 von 0.2 0.4 0.2
let ip = -i(vop) * 1e9
let in = -i(von) * 1e9
let ip4 = ip[1]
let in2 = in[1]
let ip2 = ip[2]
let in4 = in[2]

* ---- figures -----------------------------------------------------------------
* leak_diff_na: the larger abs(I(0.4 V) - I(0.2 V)) of the two sides
let dp = abs(ip4 - ip2)
let dn = abs(in4 - in2)
let leak_diff_na = dp
if dn gt dp
  let leak_diff_na = dn
end
echo "leak_p_02_na = $&ip2"
echo "leak_p_04_na = $&ip4"
echo "leak_n_02_na = $&in2"
echo "leak_n_04_na = $&in4"
echo "leak_diff_na = $&leak_diff_na"
.endc
.end
