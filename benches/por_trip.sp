malsen_por alone, rising and falling thresholds from slow AVDD ramps at two rates each way
.include cells/malsen_por.spice
* the comparator's lag grows as its overdrive falls, so the ramps are kept slow. At tt
* 0.9 and 0.25 mV/us correct to within 2 mV of a 0.01 mV/us ramp, 3.5 and 0.9 mV/us to 8 mV.
.param trip_low=1.4 trip_high={min(vdd+0.05, 1.75)} fast_rate=0.9k slow_rate=0.25k
.param fast_time={(trip_high-trip_low)/fast_rate} slow_time={(trip_high-trip_low)/slow_rate}
.param up_fast=21u top_fast={up_fast+fast_time} down_fast={top_fast+60u} low_fast={down_fast+fast_time}
.param up_slow={low_fast+20u} top_slow={up_slow+slow_time} down_slow={top_slow+60u} low_slow={down_slow+slow_time}

vdd avdd 0 pwl(0 0 1u {trip_low} {up_fast} {trip_low} {top_fast} {trip_high} {down_fast} {trip_high} {low_fast} {trip_low}
+ {up_slow} {trip_low} {top_slow} {trip_high} {down_slow} {trip_high} {low_slow} {trip_low})
vref_src vref_src 0 0.4
rref vref_src vref 1k
xpor avdd 0 vref por_n malsen_por
cpor por_n 0 100f

.option num_threads=1
.control
set wr_vecnames
set wr_singlescale
save v(avdd) v(por_n) v(xpor.above)
* a 500 ns step moves the thresholds by 0.2 mV at most against 200 ns, at half
* of the run time. At 1 us the threshold comparator's output bounced in one
* mismatch sample at ss.
tran 100n 3.76m 0 500n
wrdata por_trip.dat v(avdd) v(por_n) v(xpor.above)
.endc
.end
