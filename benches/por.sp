malsen power-on reset in the whole circuit: AVDD ramps, dips, sag, ripple, collapses, missing or late VREF and trip ramps
.include cells/malsen.spice
.param tramp=1u vtop={vdd} en_tied=0 ripple=0 rail=1.0 rail_after=1.0 tmove=1
.param tdip=1 dip_fall=100n dip_hold=2u dip_rise=100n dip_low=1.3
.param vref_start=0.4 vref_end=0.4 tvref=1
* the comparator's lag grows as its overdrive falls, so the ramps are kept slow. At tt
* 0.9 and 0.25 mV/us correct to within 2 mV of a 0.01 mV/us ramp, 3.5 and 0.9 mV/us to 8 mV.
.param trip_on=0 trip_low=1.4 trip_high={min(vdd+0.05, 1.75)} fast_rate=0.9k slow_rate=0.25k
.param fast_time={(trip_high-trip_low)/fast_rate} slow_time={(trip_high-trip_low)/slow_rate}
.param up_fast=21u top_fast={up_fast+fast_time} down_fast={top_fast+60u} low_fast={down_fast+fast_time}
.param up_slow={low_fast+20u} top_slow={up_slow+slow_time} down_slow={top_slow+60u} low_slow={down_slow+slow_time}

* avdd is the sum of a ramp with one dip, the trip ramps and the ripple, each
* idle unless its run sets it
vdd avdd_ramp 0 pwl(0 0 {tramp} {vtop} {tdip} {vtop} {tdip+dip_fall} {dip_low} {tdip+dip_fall+dip_hold} {dip_low}
+ {tdip+dip_fall+dip_hold+dip_rise} {vtop})
vtrip avdd_trip avdd_ramp pwl(0 0 {up_fast} 0 {top_fast} {trip_on*(trip_high-trip_low)} {down_fast} {trip_on*(trip_high-trip_low)}
+ {low_fast} 0 {up_slow} 0 {top_slow} {trip_on*(trip_high-trip_low)} {down_slow} {trip_on*(trip_high-trip_low)} {low_slow} 0)
vripple avdd avdd_trip sin(0 {ripple} 1meg {tramp})
een en 0 avdd 0 {en_tied}
vrange range 0 0
vref_src vref_src 0 pwl(0 {vref_start} {tvref} {vref_start} {tvref+100u} {vref_end})
rref vref_src vref 1k
vsense_src source 0 pwl(0 {rail} {tmove} {rail} {tmove+5u} {rail_after})
rsense source vsense 1k
xdut avdd 0 vsense vref en range vout bod por_n malsen
cload vout 0 2p
cbod bod 0 100f
cpor por_n 0 100f

* the reset alone on its own supply, for its current
vpor avdd_alone 0 pwl(0 0 1u {vdd})
vref_alone_src vref_alone_src 0 0.4
rref_alone vref_alone_src vref_alone 1k
xpor_alone avdd_alone 0 vref_alone por_n_alone malsen_por
cpor_alone por_n_alone 0 100f

.option num_threads=1
.option method=gear
.control
set wr_vecnames
set wr_singlescale
set waves = ( v(avdd) v(vref) v(vsense) v(bod) v(por_n) v(xdut.xpor.above) v(xdut.ready) v(vout) )
save v(avdd) v(vref) v(vsense) v(bod) v(por_n) v(xdut.xpor.above) v(xdut.ready) v(vout) v(avdd_alone) v(por_n_alone) i(vpor)

* ramps with en low and with en tied to avdd
tran 10n 71u 0 50n
wrdata por_ramp_1u_en_low.dat $waves

alterparam en_tied=1
reset
tran 10n 71u 0 50n
wrdata por_ramp_1u_en_tied.dat $waves

alterparam tramp=100u
reset
tran 10n 171u 0 50n
wrdata por_ramp_100u_en_tied.dat $waves

alterparam en_tied=0
reset
tran 10n 171u 0 50n
wrdata por_ramp_100u_en_low.dat $waves

* a 1 us step keeps the 10 ms ramps short, and ngspice still cuts the step at
* the ramp's corners. At 125 C the bias block took some 200k newton iterations
* with avdd below 0.4 V at the default vntol of 1 uV, and 10 uV cuts the ramp
* from about 200 to 30 s while the release moves by 1.5 us. reset restores the
* deck's options, so the looser vntol holds for these two runs alone.
alterparam tramp=10m
reset
option vntol=1e-5
tran 100n 10.07m 0 1u
wrdata por_ramp_10m_en_low.dat $waves

alterparam en_tied=1
reset
option vntol=1e-5
tran 100n 10.07m 0 1u
wrdata por_ramp_10m_en_tied.dat $waves

* ripple of 50 mV peak to peak at 1 MHz on the corner's own supply
alterparam tramp=1u
alterparam ripple=25m
reset
tran 10n 100u 0 20n
wrdata por_ripple.dat $waves

* the dips and collapses take a 50 ns step, because every rule on them is judged
* over a microsecond or more and ngspice cuts the step at each pwl corner

* dip to 1.3 V on a failing rail, with the 2 us edges of the whole-circuit sags.
* Faster edges kick DIV through the input wells, a fault of its own, so BOD is
* judged here and only ready in the sag with 20 ns edges below.
alterparam ripple=0
alterparam rail=0.7
alterparam tdip=70u
alterparam dip_fall=2u
alterparam dip_rise=2u
reset
tran 10n 150u 0 50n
wrdata por_dip.dat $waves

* sag to 1.3 V with 20 ns edges, where only ready is judged
alterparam dip_fall=20n
alterparam dip_rise=20n
reset
tran 10n 100u 0 50n
wrdata por_sag.dat $waves

* collapse to 0 V for 20 us while the rail recovers
alterparam tdip=60u
alterparam dip_fall=0.5u
alterparam dip_hold=20u
alterparam dip_rise=2u
alterparam dip_low=0
alterparam tmove=65u
reset
tran 10n 145u 0 50n
wrdata por_collapse.dat $waves

* vref ramping late, from 50 us after avdd; the reset alone is settled at the
* end of this run
alterparam tdip=1
alterparam tmove=1
alterparam rail=1.0
alterparam en_tied=0
alterparam vref_start=0
alterparam tvref=50u
reset
tran 10n 250u 0 50n
wrdata por_vref_late.dat $waves
wrdata por_iq.dat v(avdd_alone) v(por_n_alone) i(vpor)

* vref held at 0 V and at 0.1 V with avdd up to 1.9 V at every corner
alterparam tvref=1
alterparam vref_end=0
alterparam vtop=1.9
reset
tran 10n 70u 0 50n
wrdata por_vref_0.dat $waves

alterparam vref_start=0.1
alterparam vref_end=0.1
reset
tran 10n 70u 0 50n
wrdata por_vref_100m.dat $waves

* trip ramps from 1.4 V at two rates each way, with en low
alterparam vref_start=0.4
alterparam vref_end=0.4
alterparam vtop={trip_low}
alterparam trip_on=1
reset
* a 500 ns step moves the thresholds by 0.2 mV at most against 200 ns, at half
* of the run time. At 1 us the threshold comparator's output bounced in one
* mismatch sample at ss.
tran 100n 3.76m 0 500n
wrdata por_trip.dat $waves

* falling threshold of this run, read as the post reads it: where por_n falls
* through avdd/2 on each falling ramp, corrected to zero rate from the two slopes.
* A reset that never falls on the ramps leaves the times at -1, the dips are then
* placed from the design's 1.55 V, and the post counts the missing threshold as a
* failed check.
let por_margin = v(por_n) - v(avdd)/2
let fall_fast_t = -1
let fall_slow_t = -1
meas tran fall_fast_t when por_margin=0 fall=1 from=30u
meas tran fall_slow_t when por_margin=0 fall=2 from=30u
let falling_threshold = 1.55
if fall_slow_t > 0
  meas tran fall_fast_v find v(avdd) at=$&fall_fast_t
  meas tran fall_slow_v find v(avdd) at=$&fall_slow_t
  let fast_early = fall_fast_t - 10u
  let fast_late = fall_fast_t + 10u
  let slow_early = fall_slow_t - 10u
  let slow_late = fall_slow_t + 10u
  meas tran fast_before find v(avdd) at=$&fast_early
  meas tran fast_after find v(avdd) at=$&fast_late
  meas tran slow_before find v(avdd) at=$&slow_early
  meas tran slow_after find v(avdd) at=$&slow_late
  let fast_slope = (fast_after - fast_before)/20u
  let slow_slope = (slow_after - slow_before)/20u
  let lag = (fall_fast_v - fall_slow_v)/(fast_slope - slow_slope)
  let falling_threshold = fall_slow_v - slow_slope*lag
end
let level_100m = falling_threshold - 0.1
let level_50m = falling_threshold - 0.05
* vectors stay behind in the trip's plot, so the levels are carried as text
set level_100m = "$&level_100m"
set level_50m = "$&level_50m"
echo "falling threshold for the shallow dips $&falling_threshold V"

* the remaining cases start from a steady supply with en tied to avdd
alterparam vtop={vdd}
alterparam trip_on=0
alterparam en_tied=1

* shallow dips below the falling threshold just measured, 0.1 us edges, each
* held for its duration at its depth, on a steady failing rail
alterparam rail=0.7
alterparam rail_after=0.7
alterparam tdip=60u
alterparam dip_fall=100n
alterparam dip_rise=100n
alterparam dip_low=$level_100m
alterparam dip_hold=2u
reset
tran 10n 125u 0 50n
wrdata por_shallow_100m.dat $waves

alterparam dip_low=$level_50m
alterparam dip_hold=5u
reset
tran 10n 128u 0 50n
wrdata por_shallow_50m.dat $waves

* deep dips on the steady rail, 0.1 us falls with fast and slow returns
alterparam dip_low=0.75
alterparam dip_hold=2u
reset
tran 10n 125u 0 50n
wrdata por_deep_750m_fast.dat $waves

alterparam dip_rise=1u
reset
tran 10n 126u 0 50n
wrdata por_deep_750m_slow.dat $waves

alterparam dip_low=0.7
alterparam dip_hold=5u
reset
tran 10n 129u 0 50n
wrdata por_deep_700m_slow.dat $waves

alterparam dip_rise=100n
reset
tran 10n 128u 0 50n
wrdata por_deep_700m_fast.dat $waves

* collapses below the latch clear while the rail recovers, each with a 2 us return
alterparam rail_after=1.0
alterparam dip_fall=0.5u
alterparam dip_rise=2u
alterparam dip_low=0.5
alterparam dip_hold=5u
alterparam tmove=60.5u
reset
tran 10n 130u 0 50n
wrdata por_collapse_500m.dat $waves

alterparam dip_low=0.3
alterparam dip_hold=20u
reset
tran 10n 145u 0 50n
wrdata por_collapse_300m.dat $waves

* the millisecond fall takes a coarse step, and ngspice still cuts it at the
* corners of the return
alterparam dip_fall=1m
alterparam dip_low=0.58
alterparam tmove=1.06m
reset
tran 100n 1.145m 0 200n
wrdata por_collapse_slow.dat $waves
.endc
.end
