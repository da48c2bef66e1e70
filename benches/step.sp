malsen settling of VOUT after 100 mV VSENSE steps
.include cells/malsen.spice
.param rng=0 vlo=0.75 vhi=0.85

vdd avdd 0 {vdd}
ven en 0 {vdd}
vrange range 0 {vdd*rng}
vref_src vref_src 0 0.4
rref vref_src vref 1k
vsense_src source 0 pwl(0 {vlo} 3u {vlo} 3.01u {vhi} 6u {vhi} 6.01u {vlo} 9u {vlo})
rsense source vsense 1k
xdut avdd 0 vsense vref en range vout bod malsen
cload vout 0 2p
cbod bod 0 100f

.option num_threads=1
.control
set wr_vecnames
set wr_singlescale
save v(source) v(vout)
tran 1n 9u 0 1n
wrdata step_r0.dat v(source) v(vout)
alterparam rng=1
alterparam vlo=1.5
alterparam vhi=1.6
reset
save v(source) v(vout)
tran 1n 9u 0 1n
wrdata step_r1.dat v(source) v(vout)
.endc
.end
