malsen_bias ready delay after EN, and the AVDD at which its set condition asserts
.include corner.inc
.csparam supply={vdd}

* en rises at 1 us on a fixed supply
vdd avdd 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.01u {vdd})
ven_b en_b 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
vref_src vref 0 0.4
xbias avdd 0 en en_b vref 0 avdd avdd held ready malsen_bias
cw_ready ready 0 10f

* en tied to a supply swept at dc
vsweep avdd_sweep 0 {vdd}
xbias_sweep avdd_sweep 0 avdd_sweep 0 vref 0 avdd_sweep avdd_sweep held_sweep ready_sweep malsen_bias

.option num_threads=1
.control
set wr_vecnames
set wr_singlescale
save v(en) v(ready)
tran 10n 10u 0 10n
wrdata bias_ready.dat v(en) v(ready)

save v(avdd_sweep) v(xbias_sweep.track)
dc vsweep 0 $&supply 5m
wrdata bias_room.dat v(avdd_sweep) v(xbias_sweep.track)
.endc
.end
