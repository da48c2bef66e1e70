malsen brown-out trips and hysteresis at the divided node
.include cells/malsen.spice
.param vhi=0.885 vlo=0.725

vdd avdd 0 {vdd}
ven en 0 {vdd}
vrange range 0 0
vref_src vref_src 0 0.4
rref vref_src vref 1k
vsense_src source 0 pwl(0 {vhi} 10u {vhi} 20u {vlo} 25u {vlo} 35u {vhi} 40u {vhi} 80u {vlo} 85u {vlo} 125u {vhi} 130u {vhi})
rsense source vsense 1k
xdut avdd 0 vsense vref en range vout bod por_n malsen
cload vout 0 2p
cbod bod 0 100f
cpor por_n 0 100f

.option num_threads=1
.control
set wr_vecnames
set wr_singlescale

* trips on a fast and a slow ramp. A 50 ns step moves the midpoint by 0.05 mV and
* the hysteresis by 0.1 mV against 20 ns, at half the run time.
save v(source) v(xdut.div) v(bod) v(avdd)
tran 10n 130u 0 50n
wrdata bod_sweep.dat v(source) v(xdut.div) v(bod)
meas tran supply find v(avdd) at=5u
let half = supply/2
meas tran t_fall_slow when v(bod)=$&half rise=1 from=40u to=85u
meas tran t_rise_slow when v(bod)=$&half fall=1 from=85u to=130u
meas tran v_fall_slow find v(xdut.div) at=t_fall_slow
meas tran v_rise_slow find v(xdut.div) at=t_rise_slow
meas tran source_hi find v(source) at=9u
meas tran source_lo find v(source) at=23u

* the hold level is the slow ramp's midpoint, close enough to the corrected one
* for the hold test
meas tran ratio find v(xdut.div) at=9u
let hold_source = (v_fall_slow + v_rise_slow)/2*source_hi/ratio
set hold = $&hold_source
set high = $&source_hi
set low = $&source_lo

* hold at the midpoint, approached from above and from below
alter @vsense_src[pwl] = [ 0 $high 10u $high 20u $hold 35u $hold 45u $low 50u $low 60u $hold 75u $hold ]
save v(source) v(xdut.div) v(bod)
tran 10n 75u 0 50n
wrdata bod_hold.dat v(source) v(xdut.div) v(bod)
.endc
.end
