malsen linearity of VOUT over each range
.include cells/malsen.spice
.param rng=0

vdd avdd 0 {vdd}
ven en 0 {vdd}
vrange range 0 {vdd*rng}
vref_src vref_src 0 0.4
rref vref_src vref 1k
vsense_src source 0 1.0
rsense source vsense 1k
xdut avdd 0 vsense vref en range vout bod por_n malsen
cload vout 0 2p
cbod bod 0 100f
cpor por_n 0 100f

.option num_threads=1
.control
set wr_vecnames
set wr_singlescale
save v(vout)
dc vsense_src 0.5 1.2 0.01
wrdata lin_r0.dat v(vout)
alterparam rng=1
reset
save v(vout)
dc vsense_src 1.0 2.0 0.01
wrdata lin_r1.dat v(vout)
.endc
.end
