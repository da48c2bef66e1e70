malsen bod delay and drive, range change and the shortest en-low pulse
.include cells/malsen.spice
.csparam supply={vdd}

* div at 0.43 and 0.37 V, 30 mV either side of vref, through the 1 kOhm source
.param vhi={0.43*2*201/200} vlo={0.37*2*201/200}

vdd avdd 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.002u {vdd})
vrange range 0 pwl(0 0 1 0)
vref_src vref_src 0 0.4
rref vref_src vref 1k
vsense_src source 0 pwl(0 {vhi} 15u {vhi} 35u {vlo} 40u {vlo} 60u {vhi} 70u {vhi} 70.01u {vlo} 80u {vlo} 80.01u {vhi} 100u {vhi} 100.01u {vlo} 112u {vlo})
rsense source vsense 1k
xdut avdd 0 vsense vref en range vout bod por_n malsen
cload vout 0 2p
cbod bod 0 100f
cpor por_n 0 100f

* 10 uA into bod while it is low, then out of it while it is high
iload_bod 0 bod pwl(0 0 90u 0 90.05u 10u 95u 10u 95.05u 0 105u 0 105.05u -10u 110u -10u 110.05u 0)

.option num_threads=1
.option method=gear
.control
set wr_vecnames
set wr_singlescale

* slow ramps through the trips, then steps of div, then the load on bod
save v(en) v(source) v(xdut.div) v(vref) v(bod) v(xdut.ready) i(vdd)
tran 2n 112u 0 5n
wrdata timing_bod.dat v(en) v(source) v(xdut.div) v(vref) v(bod) v(xdut.ready) i(vdd)

* the slow ramps again through 101 kOhm of vref source
alter rref = 101k
save v(xdut.div) v(bod)
tran 2n 70u 0 5n
wrdata timing_vref.dat v(xdut.div) v(bod)
alter rref = 1k

* range changes at a 1.2 V rail, where div jumps between 0.6 and 0.3 V
alter @iload_bod[pwl] = [ 0 0 1 0 ]
alter @vsense_src[pwl] = [ 0 1.2 1 1.2 ]
alter @vrange[pwl] = [ 0 0 20u 0 20.002u $&supply 30u $&supply 30.002u 0 40u 0 ]
save v(range) v(xdut.div) v(vout)
tran 2n 40u 0 5n
wrdata timing_range.dat v(range) v(xdut.div) v(vout)

* en low for a shorter time on each run, at a healthy 1.0 V rail
alter @vrange[pwl] = [ 0 0 1 0 ]
alter @vsense_src[pwl] = [ 0 1.0 1 1.0 ]
foreach width_ns 5000 1000 200 50 20 10 5 2 1
  let low_end = 20.002e-6 + $width_ns*1e-9
  let high_start = low_end + 2e-9
  alter @ven[pwl] = [ 0 0 1u 0 1.002u $&supply 20u $&supply 20.002u 0 $&low_end 0 $&high_start $&supply 50u $&supply ]
  save v(en) v(xdut.div) v(vout) v(bod) v(xdut.ready)
  tran 2n 50u 0 10n
  wrdata timing_en_low_{$width_ns}.dat v(en) v(xdut.div) v(vout) v(bod) v(xdut.ready)
end
.endc
.end
