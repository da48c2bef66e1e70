* middlebrook loop gain of a follower between out and inn, read at vsense 0.5, 0.8
* and 1.2 V in range 0. The deck names vsense_src, vprobe, iprobe and vib.
.control
let pm_worst = 1000
let gain_low = 0
let failed = 0
let first = 1
foreach level 0.5 0.8 1.2
  alter vsense_src dc = $level
  op
  let follow = abs(v(out) - v(div))
  let ib_ota = i(vib)
  if follow > 0.02
    let failed = 1
  end
  if ib_ota < 1u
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

  * first downward unity-gain crossing, interpolated in dB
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
    if pm < pm_worst
      let pm_worst = pm
    end
  else
    let failed = 1
  end
  if first > 0
    let gain_low = loop_db[0]
    let first = 0
  end
end

if failed > 0
  echo "error: no unity-gain crossing, or the follower is off its operating point"
  quit 1
end
echo "pm_deg = $&pm_worst"
echo "gain_db = $&gain_low"
.endc
