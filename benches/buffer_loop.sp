* buffer_loop.sp  Test buffer loop gain into the 5 pF pad
* ============================================================================
* Middlebrook double injection in two copies solved in one .ac run: copy A
* injects a series voltage (Tv), copy B a current (Ti) at the OTA output, after
* the pad; T = (Tv Ti - 1) / (Tv + Ti + 2). Each copy has its own bias block and
* input resistor: a shared node couples the copies' injected signals.
.param vin=0.3

* ---- supply, enable, input ---------------------------------------------------
* Input cases: vpark (0.30 V) and both ends of the hold nodes' range in hold
* (0.32 to 0.56 V, raised by the hold-mode lift), through 1 kohm in place of
* the amux's transmission gate.
Vdd    vdd    0      {vdd}
Ven    en     0      {vddd}
Vin    vin    0      {vin}

* ---- copy A, voltage injection -----------------------------------------------
Irefa  irefa  0      50u
Xbiasa vdd 0 irefa vbpa vbna vba vparka bias
Rina   vin    inpa   1k
Xa     vdd 0 inpa fba outa vba en ota
Cpada  outa   0      5p
Vinj   fba    outa   dc 0 ac 1

* ---- copy B, current injection -----------------------------------------------
Irefb  irefb  0      50u
Xbiasb vdd 0 irefb vbpb vbnb vbb vparkb bias
Rinb   vin    inpb   1k
Xb     vdd 0 inpb fbb outb vbb en ota
Cpadb  outb   0      5p
Vmf    outb   nb     0
Vmr    nb     fbb    0
Iinj   0      nb     dc 0 ac 1

.control
set cases = ( 0.30 0.32 0.56 )
set pm_all = ( )
set margin_all = ( )
foreach level $cases
  alterparam vin = $level
  reset

* ---- tail headroom -----------------------------------------------------------
  op
  let tail_margin = 1e3 * (@n.xa.xm5.nsg13_lv_pmos[vds] - @n.xa.xm5.nsg13_lv_pmos[vdss])
  let tail_ua = 1e6 * abs(@n.xa.xm5.nsg13_lv_pmos[ids])
  set margin_all = ( $margin_all $&tail_margin )
  set tail_margin = $&tail_margin
  set tail_ua = $&tail_ua
  let vsg_pair = v(xa.tail) - v(inpa)
  let vdsat_tail = @n.xa.xm5.nsg13_lv_pmos[vdss]
  set vsg_pair = $&vsg_pair
  set vdsat_tail = $&vdsat_tail

* ---- loop gain, 1 Hz to 10 GHz -----------------------------------------------
  ac dec 20 1 10G
  let tv = -v(outa) / v(fba)
  let ti = -i(vmf) / i(vmr)
  let tl = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(tl)
  let tph = 180 / pi * cph(tl)
* a failed meas keeps a vector's old value: start from impossible ones
  let ugf_hz = -1
  let dcg = -999
  let ph_ugf = 1e9
  meas ac ugf_hz when tdb=0 fall=1
  meas ac dcg find tdb at=1
  if ugf_hz le 0
    echo "ERROR: no unity-gain crossing at $level V in; no figure printed"
    quit 1
  end
  if dcg lt -900
    echo "ERROR: loop gain at 1 Hz not measured at $level V in; no figure printed"
    quit 1
  end
  meas ac ph_ugf find tph at=ugf_hz
  if ph_ugf gt 1e8
    echo "ERROR: loop phase at the crossing not measured at $level V in; no figure printed"
    quit 1
  end
* A second crossing above the first makes the first one's margin meaningless.
  let hf = real(frequency)
  let beyond = hf gt 2 * ugf_hz
  let tdb_beyond = tdb * beyond - 1000 * (1 - beyond)
  if vecmax(tdb_beyond) ge 0
    echo "ERROR: the loop gain returns to unity above the first crossing at $level V in; no figure printed"
    quit 1
  end
  let pm = 180 + ph_ugf
  let ugf_mhz = ugf_hz / 1e6
  set pm_all = ( $pm_all $&pm )
  echo "case vin = $level V: pm_deg $&pm, ugf_mhz $&ugf_mhz, dc_gain_db $&dcg, tail_margin_mv $tail_margin, tail_ua $tail_ua, vsg_pair $vsg_pair, vdsat_tail $vdsat_tail"
  if $level eq 0.56
    echo "pm_056_deg = $&pm"
    echo "tail_margin_056_mv = $tail_margin"
    echo "tail_056_ua = $tail_ua"
  end
  if $level eq 0.30
    echo "ugf_mhz = $&ugf_mhz"
    echo "dc_gain_db = $&dcg"
  end
end

* ---- figures -----------------------------------------------------------------
* the least over the input cases
let pm_deg = 1000
foreach p $pm_all
  if $p lt pm_deg
    let pm_deg = $p
  end
end
let tail_margin_mv = 1000
foreach m $margin_all
  if $m lt tail_margin_mv
    let tail_margin_mv = $m
  end
end
echo "pm_deg = $&pm_deg"
echo "tail_margin_mv = $&tail_margin_mv"
.endc
.end
