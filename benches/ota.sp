malsen_ota drawn core as a unity-gain buffer with 2 pF, loop gain and phase margin
.include rtl/malsen_ctrl.spice
.include cells/malsen_div.spice
.include cells/malsen_bias.spice
.include cells/malsen_comp.spice
.option num_threads=1

vdd avdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vrange range_src 0 0
rrange range_src range 1k
vref_src vref_src 0 0.4
rref vref_src vref 1k
vsense_src source 0 0.5
rsense source vsense 1k

* the neighbours that feed the core: decode, divider, bias and the comparator that the bias reads
xctrl en range en_a en_b sel_half sel_half_b sel_quarter sel_quarter_b avdd 0 malsen_ctrl
xdiv vsense div sel_half sel_half_b sel_quarter sel_quarter_b avdd 0 malsen_div
xbias avdd 0 en_a en_b vref comp_out ib_ota ib_comp held ready malsen_bias
xcomp avdd 0 vref div comp_out ib_comp malsen_comp
vib ib ib_ota 0
xota avdd 0 div inn out ib en_b malsen_ota
cload out 0 2p

* wire loads between the blocks
cw_div div 0 25f
cw_vout out 0 20f
cw_ib ib_ota 0 15f
cw_comp_out comp_out 0 5f
cw_held held 0 5f
cw_ready ready 0 10f
cw_en_b en_b 0 15f

* double injection between out and inn
vprobe inn out dc 0 ac 0
iprobe 0 inn dc 0 ac 0

.control
let pm_worst = 1000
let failed = 0
foreach level 0.5 0.8 1.2
  alter vsense_src dc = $level
  op
  if abs(v(out) - v(div)) > 0.02
    echo "ota: out does not follow div at vsense $level"
    let failed = 1
  end
  if i(vib) < 1u
    echo "ota: no bias current at vsense $level"
    let failed = 1
  end

  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 1 1g
  let tv = -v(out)/v(inn)
  set vplot = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1 1g
  let ti = i(vprobe)/(1 - i(vprobe))
  let tv = {$vplot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)

  * first downward crossing of 0 dB, interpolated
  let points = length(loop_db)
  let k = 1
  let found = 0
  while k < points
    if found = 0
      if loop_db[k-1] >= 0
        if loop_db[k] < 0
          let frac = loop_db[k-1]/(loop_db[k-1] - loop_db[k])
          let ph = loop_ph[k-1] + frac*(loop_ph[k] - loop_ph[k-1])
          let found = 1
        end
      end
    end
    let k = k + 1
  end
  if found > 0
    let pm = 180 + ph
    echo "vsense $level: pm $&pm deg"
    if pm < pm_worst
      let pm_worst = pm
    end
  else
    echo "ota: no unity-gain crossing at vsense $level"
    let failed = 1
  end
end

if failed > 0
  quit 1
end
echo "pm_deg = $&pm_worst"
.endc
.end
