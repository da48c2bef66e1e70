malsen_por alone, shortest AVDD dip that asserts POR_N at one depth below the falling threshold
.include cells/malsen_por.spice
.param depth_mv=100
.csparam depth_mv={depth_mv}
.csparam supply={vdd}
.param vtop={vdd} trip_on=0 tdip=1 dip_low=1.4 dip_hold=1u
* the comparator's lag grows as its overdrive falls, so the ramps are kept slow. At tt
* 0.9 and 0.25 mV/us correct to within 2 mV of a 0.01 mV/us ramp, 3.5 and 0.9 mV/us to 8 mV.
.param trip_low=1.4 trip_high={min(vdd+0.05, 1.75)} fast_rate=0.9k slow_rate=0.25k
.param fast_time={(trip_high-trip_low)/fast_rate} slow_time={(trip_high-trip_low)/slow_rate}
.param up_fast=21u top_fast={up_fast+fast_time} down_fast={top_fast+60u} low_fast={down_fast+fast_time}
.param up_slow={low_fast+20u} top_slow={up_slow+slow_time} down_slow={top_slow+60u} low_slow={down_slow+slow_time}

* avdd is a ramp with one dip of 0.1 us edges plus the trip ramps, each idle unless
* its run sets it
vdd avdd_base 0 pwl(0 0 1u {vtop} {tdip} {vtop} {tdip+100n} {dip_low} {tdip+100n+dip_hold} {dip_low}
+ {tdip+200n+dip_hold} {vtop})
vtrip avdd avdd_base pwl(0 0 {up_fast} 0 {top_fast} {trip_on*(trip_high-trip_low)} {down_fast} {trip_on*(trip_high-trip_low)}
+ {low_fast} 0 {up_slow} 0 {top_slow} {trip_on*(trip_high-trip_low)} {down_slow} {trip_on*(trip_high-trip_low)} {low_slow} 0)
vref_src vref_src 0 0.4
rref vref_src vref 1k
xpor avdd 0 vref por_n malsen_por
cpor por_n 0 100f

.option num_threads=1
.option method=gear
.control
set wr_vecnames
set wr_singlescale
save v(avdd) v(por_n) v(xpor.above)

* trip ramps from 1.4 V at two rates each way
alterparam vtop={trip_low}
alterparam trip_on=1
reset
* a 500 ns step moves the thresholds by 0.2 mV at most against 200 ns, at half
* of the run time. At 1 us the threshold comparator's output bounced in one
* mismatch sample at ss.
tran 100n 3.76m 0 500n
wrdata por_dips_trip.dat v(avdd) v(por_n) v(xpor.above)

* thresholds of this run, read as the post reads them: crossings of avdd/2 on each
* ramp, corrected to zero rate from the two slopes
let above_margin = v(xpor.above) - v(avdd)/2
let por_margin = v(por_n) - v(avdd)/2
meas tran rise_fast_t when above_margin=0 rise=1 from=10u
meas tran rise_slow_t when above_margin=0 rise=2 from=10u
meas tran fall_fast_t when por_margin=0 fall=1 from=30u
meas tran fall_slow_t when por_margin=0 fall=2 from=30u
let rise_fast_early = rise_fast_t - 10u
let rise_fast_late = rise_fast_t + 10u
let rise_slow_early = rise_slow_t - 10u
let rise_slow_late = rise_slow_t + 10u
let fall_fast_early = fall_fast_t - 10u
let fall_fast_late = fall_fast_t + 10u
let fall_slow_early = fall_slow_t - 10u
let fall_slow_late = fall_slow_t + 10u
meas tran rise_fast_v find v(avdd) at=$&rise_fast_t
meas tran rise_slow_v find v(avdd) at=$&rise_slow_t
meas tran fall_fast_v find v(avdd) at=$&fall_fast_t
meas tran fall_slow_v find v(avdd) at=$&fall_slow_t
meas tran rise_fast_a find v(avdd) at=$&rise_fast_early
meas tran rise_fast_b find v(avdd) at=$&rise_fast_late
meas tran rise_slow_a find v(avdd) at=$&rise_slow_early
meas tran rise_slow_b find v(avdd) at=$&rise_slow_late
meas tran fall_fast_a find v(avdd) at=$&fall_fast_early
meas tran fall_fast_b find v(avdd) at=$&fall_fast_late
meas tran fall_slow_a find v(avdd) at=$&fall_slow_early
meas tran fall_slow_b find v(avdd) at=$&fall_slow_late
let rise_fast_r = (rise_fast_b - rise_fast_a)/20u
let rise_slow_r = (rise_slow_b - rise_slow_a)/20u
let fall_fast_r = (fall_fast_b - fall_fast_a)/20u
let fall_slow_r = (fall_slow_b - fall_slow_a)/20u
let rising = rise_slow_v - rise_slow_r*(rise_fast_v - rise_slow_v)/(rise_fast_r - rise_slow_r)
let falling = fall_slow_v - fall_slow_r*(fall_fast_v - fall_slow_v)/(fall_fast_r - fall_slow_r)
let level = falling - depth_mv/1000
echo "thresholds $&rising V and $&falling V, dips to $&level V"

* Each tran makes a plot of its own, and a vector is found outside its plot only in
* the constants plot, so the search keeps its state there.
set rising_text = "$&rising"
set level_text = "$&level"
setplot const
let rising = $rising_text
let level = $level_text

* Bisection on the duration between 0.1 and 40 us, in equal ratios, by count. A dip
* counts as asserting only where POR_N falls once and is released 5 us or more after
* AVDD is back above the rising threshold; a shorter pulse counts as a miss.
alterparam vtop={vdd}
alterparam trip_on=0
alterparam tdip=60u
alterparam dip_low=$&level
let shortest = 40u
let longest_missed = 0.1u
let hold = 40u
let step = 0
let searching = 1
while searching > 0
  alterparam dip_hold=$&hold
  reset
  let stop = 60u + 200n + hold + 60u
  tran 10n $&stop 0 20n
  wrdata por_dips_step_$&step v(avdd) v(por_n)
  let back = 60u + 100n + hold + 100n*(rising - level)/(supply - level)
  let low = (v(por_n) lt v(avdd)/2) * (time ge 60u)
  let count = length(low)
  let starts = mean((low[1,count-1] - low[0,count-2]) gt 0.5)*(count - 1)
  let last_low = vecmax(low*time)
  * starts is a mean times a count, so it is compared with a margin
  let asserted = (starts gt 0.5) * (starts lt 1.5) * (last_low ge back + 5u) * (last_low lt stop - 1u)
  echo "dip $&step held $&hold s: $&starts pulses, last low at $&last_low s, back at $&back s, asserted $&asserted"
  if asserted > 0
    let shortest = hold
  else
    let longest_missed = hold
  end
  if step eq 0
    let hold = 0.1u
    if asserted eq 0
      let searching = 0
    end
  else
    let hold = sqrt(shortest*longest_missed)
  end
  if step eq 1
    if asserted > 0
      let searching = 0
    end
  end
  let step = step + 1
  if step ge 9
    let searching = 0
  end
end
echo "search of $&step dips"
.endc
.end
