malsen_por thresholds on slow AVDD ramps, release delay after a fast rise, and quiescent current
.include corner.inc

* a 1 us rise from zero, then the trip ramps of the por_trip bench, 0.9 and
* 0.25 mV/us each way, with holds that let POR_N release before each fall
.param low=1.4 top={min(vdd+0.05, 1.75)} fast=0.9k slow=0.25k
.param t1={200u+(vdd-low)/fast} t2={t1+20u} t3={t2+(top-low)/fast} t4={t3+60u}
.param t5={t4+(top-low)/slow} t6={t5+20u} t7={t6+(top-low)/slow} t8={t7+60u}
vdd avdd 0 pwl(0 0 10u 0 11u {vdd} 200u {vdd} {t1} {low} {t2} {low} {t3} {top} {t4} {top} {t5} {low} {t6} {low}
+ {t7} {top} {t8} {top})
vref_src vref_src 0 0.4
rref vref_src vref 1k
xpor avdd 0 vref por_n malsen_por
cpor por_n 0 100f
.csparam tstop={t8}

.option num_threads=1
.option method=gear
.control
set wr_vecnames
set wr_singlescale
save v(avdd) v(xpor.above) v(por_n) i(vdd)
tran 50n $&tstop 0 200n
wrdata por.dat v(avdd) v(xpor.above) v(por_n) i(vdd)
.endc
.end
