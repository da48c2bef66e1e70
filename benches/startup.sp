malsen wake from AVDD ramps of 100 us and 10 ms with EN tied to AVDD, and from EN rising
.include cells/malsen.spice
.param tramp=100u rail=1.0 wake_rail=0.7 en_off={tramp+50u}

vdd avdd 0 pwl(0 0 {tramp} {vdd})
ven en 0 pwl(0 0 {tramp} {vdd} {en_off} {vdd} {en_off+2n} 0 {en_off+30u} 0 {en_off+30.002u} {vdd})
vrange range 0 0
vref_src vref_src 0 0.4
rref vref_src vref 1k
vsense_src source 0 pwl(0 {rail} {en_off+5u} {rail} {en_off+10u} {wake_rail})
rsense source vsense 1k
xdut avdd 0 vsense vref en range vout bod por_n malsen
cload vout 0 2p
cbod bod 0 100f
cpor por_n 0 100f

.option num_threads=1
.control
set wr_vecnames
set wr_singlescale
save v(avdd) v(en) v(range) v(source) v(vsense) v(xdut.div) v(vout) v(bod) v(por_n) i(vdd)

* fast ramp on a healthy rail, then an EN wake on a failing one
tran 10n 230u 0 50n
wrdata startup_fast_healthy.dat v(avdd) v(en) v(range) v(source) v(vsense) v(xdut.div) v(vout) v(bod) v(por_n) i(vdd)

* fast ramp on a failing rail, then an EN wake on a healthy one
alterparam rail=0.7
alterparam wake_rail=1.0
reset
tran 10n 230u 0 50n
wrdata startup_fast_failing.dat v(avdd) v(en) v(range) v(source) v(vsense) v(xdut.div) v(vout) v(bod) v(por_n) i(vdd)

* slow ramps with EN held high. A 1 us step keeps the 10 ms ramp near 10 s of
* run time, and ngspice still cuts the step at the ramp's corners. At 125 C the
* bias block needs a 10 uV vntol with avdd near 0 V, as in the por bench, and
* reset restores the deck's options, so it is set after each reset.
alterparam tramp=10m
alterparam en_off=1
alterparam rail=1.0
reset
option vntol=1e-5
tran 100n 10.05m 0 1u
wrdata startup_slow_healthy.dat v(avdd) v(en) v(range) v(source) v(vsense) v(xdut.div) v(vout) v(bod) v(por_n) i(vdd)

alterparam rail=0.7
reset
option vntol=1e-5
tran 100n 10.05m 0 1u
wrdata startup_slow_failing.dat v(avdd) v(en) v(range) v(source) v(vsense) v(xdut.div) v(vout) v(bod) v(por_n) i(vdd)
.endc
.end
