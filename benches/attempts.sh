#!/usr/bin/env bash
# ============================================================================
# attempts.sh  Recorded attempts on the open findings
# ============================================================================
# Each line runs benches/variant.sh: one bench at one corner on a copy of the
# project with one cell edited. The first run of each group is the design as
# drawn.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
v="$here/variant.sh"
group=${1:-all}

if [ "$group" = all ] || [ "$group" = r5 ]; then
  echo "== R5: vgp capacitance, headroom bench at ss_cold"
  "$v" r5_as_drawn pfollower - headroom ss_cold
  "$v" r5_psf320 pfollower 's/^(XMsf[pn] .*)w=360u( +l=0.13u +)ng=36/\1w=320u\2ng=32/' headroom ss_cold
  "$v" r5_pcs_ng20 pfollower 's/^(XMcs[pn] .*)w=300u( +l=0.2u +)ng=40/\1w=300u\2ng=20/' headroom ss_cold
  "$v" r5_nsf128 sfcore 's/^(XMsf[pn] .*)w=240u( +l=0.5u +)ng=24/\1w=128u\2ng=16/' headroom ss_cold
fi

if [ "$group" = all ] || [ "$group" = r6 ]; then
  echo "== R6: off-core leakage, leakage bench at ff_hot"
  "$v" r6_as_drawn sfcore - leakage ff_hot
  "$v" r6_cut_l018 sfcore 's/^(XMct[pn] .*)w=60u( +)l=0.13u( +)ng=20/\1w=84u\2l=0.18u\3ng=28/' leakage ff_hot
  "$v" r6_nsf_l06 sfcore 's/^(XMsf[pn] .*)w=240u( +)l=0.5u/\1w=288u\2l=0.6u/' leakage ff_hot
  "$v" r6_ncs_l03 sfcore 's/^(XMcs[pn] .*)w=120u( +)l=0.25u( +)ng=24/\1w=100u\2l=0.3u \3ng=20/' leakage ff_hot
fi

if [ "$group" = all ] || [ "$group" = r12 ]; then
  echo "== R12: common-mode rejection, psrr bench at tt without mismatch"
  "$v" r12_as_drawn sfcore - psrr tt
  "$v" r12_ck10 sfcore 's/^(XCk[pn][1-4] .*)w=5.75u l=5.75u/\1w=5u    l=5u/' psrr tt
  "$v" r12_ck13 sfcore 's/^(XCk[pn][1-4] .*)w=5.75u l=5.75u/\1w=6.5u  l=6.5u/' psrr tt
  "$v" r12_cdp_half bias 's/^(XCdp .*)w=36u( +)l=36u/\1w=25u\2l=25u/' psrr tt
fi

if [ "$group" = all ] || [ "$group" = f3 ]; then
  echo "== F3: the ripple's time and gain terms, ripple bench at tt and ss_hot"
  s1_limited='s/^(XMs1([pn]) +vg[pn] +hold +)vss( +vss .*)/\1m\2\3\nXMs1l\2  m\2    vbn   vss   vss   sg13_lv_nmos  w=240u  l=0.25u  ng=24/'
  s1_32='s/^(XMs1[pn] .*)w=8u( +l=0.13u +)ng=2/\1w=32u\2ng=8/'
  x2_2x='s/^(XMx2n .*)w=6u( +l=0.13u +)ng=2/\1w=12u\2ng=4/; s/^(XMx2p .*)w=12u( +l=0.13u +)ng=3/\1w=24u\2ng=6/'
  x2_4x='s/^(XMx2n .*)w=6u( +l=0.13u +)ng=2/\1w=24u\2ng=8/; s/^(XMx2p .*)w=12u( +l=0.13u +)ng=3/\1w=48u\2ng=12/'
  for c in tt ss_hot; do
    "$v" f3_as_drawn_$c sfcore - ripple $c
    "$v" f3_s1_16_$c sfcore 's/^(XMs1[pn] .*)w=8u( +l=0.13u +)ng=2/\1w=16u\2ng=4/' ripple $c
    "$v" f3_s1_32_$c sfcore "$s1_32" ripple $c
    "$v" f3_pcs_l03_$c pfollower 's/^(XMcs[pn] .*)w=300u( +)l=0.2u( +)ng=40/\1w=450u\2l=0.3u\3ng=60/' ripple $c
    "$v" f3_vbp_cascode_vbn_$c bias 's/^(XMr1c +vbp +)iref /\1vbn  /' ripple $c
    "$v" f3_cdp4_$c bias 's/^(XCdp .*)w=36u( +)l=36u/\1w=72u\2l=72u/' ripple $c
    "$v" f3_s1_limited_$c sfcore "$s1_limited" ripple $c
    "$v" f3_x2_4x_s1_32_$c clkgen,sfcore "$x2_4x; $s1_32" ripple $c
  done
  "$v" f3_x2_2x_ss_hot clkgen "$x2_2x" ripple ss_hot
  "$v" f3_x2_4x_ss_hot clkgen "$x2_4x" ripple ss_hot
  "$v" f3_x2_2x_clkgen_ff_hot clkgen "$x2_2x" clkgen ff_hot
  "$v" f3_x2_4x_clkgen_ff_hot clkgen "$x2_4x" clkgen ff_hot
  for c in tt ss_hot ff_hot; do
    "$v" f3_s1_limited_sfdr_$c sfcore "$s1_limited" sfdr $c
  done
fi

if [ "$group" = all ] || [ "$group" = w1 ]; then
  echo "== W1: sfdr with capacitors from kick to the nCS source nodes"
  xk='s/^XMctn .*/&\nXCxkp xp kick cap_cmim w=2u l=2u\nXCxkn xn kick cap_cmim w=2u l=2u/'
  "$v" w1_xk2_ff_hot sfcore "$xk" sfdr ff_hot
  "$v" w1_xk2_ss_hot sfcore "$xk" sfdr ss_hot
fi

if [ "$group" = all ] || [ "$group" = vbota ]; then
  echo "== vbota unit, track_start bench: the sink as drawn (L 0.5) and at the mirror's L 0.25"
  for c in tt ss_cold ss_hot ff_hot; do
    "$v" vbota_as_drawn_$c bias - track_start $c
    "$v" vbota_sink_l025_$c bias 's/^(XMr3m .*)w=2.4u( +)l=0.5u /\1w=2.4u\2l=0.25u/' track_start $c
  done
fi

if [ "$group" = all ] || [ "$group" = startup ]; then
  echo "== Stretch latch at power-up, startup bench at ss_cold and ff_hot"
  loop_q='s/^(XMtf[np] +m +clkb? +)qf /\1q  /; /^XMi3[pn] /d'
  unskew='s/^(XMi1p .*)w=4u  /\1w=2u  /; s/^(XMi1n .*)w=0.5u/\1w=1u  /'
  for c in ss_cold ff_hot; do
    "$v" startup_as_drawn_$c clkgen - startup $c
    "$v" startup_before_$c clkgen "$loop_q; $unskew" startup $c
    "$v" startup_skew_only_$c clkgen "$loop_q" startup $c
    "$v" startup_loop_only_$c clkgen "$unskew; s/^(XMi3p .*)w=0.5u/\1w=1u  /; s/^(XMi3n .*)w=2u  /\1w=0.5u/" startup $c
  done
fi

if [ "$group" = all ] || [ "$group" = r9 ]; then
  echo "== R9: ripple sidebands, ripple bench at tt and ss_hot"
  for c in tt ss_hot; do
    "$v" r9_as_drawn_$c bias - ripple $c
    "$v" r9_cdp_double_$c bias 's/^(XCdp .*)w=36u( +)l=36u/\1w=51u\2l=51u/' ripple $c
    "$v" r9_ck5_$c sfcore 's/^(XCk[pn][1-4] .*)w=5.75u l=5.75u/\1w=5u    l=5u/' ripple $c
    "$v" r9_an1_20_$c clkgen 's/^(XMan1 .*)w=30u( +l=0.13u +)ng=6/\1w=20u\2ng=4/' ripple $c
  done

  # traces at tt: one cell, or the vbp leg alone, on a ripple-free vddc
  vddc='s/^\.subckt.*/.global vddc\n&\nVddc vddc 0 {vdd}/'
  "$v" r9_clkgen_clean_tt clkgen "/^\.subckt/!s/ vdd( |$)/ vddc\1/g; $vddc" ripple tt
  "$v" r9_bias_clean_tt bias "/^\.subckt/!s/ vdd( |$)/ vddc\1/g; $vddc" ripple tt
  "$v" r9_vbp_leg_clean_tt bias "$vddc; /^XM(r1s|r1|r1c) /s/ vdd( |$)/ vddc\1/g; /^XCdp /s/ vdd / vddc /" ripple tt
fi
