malsen AVDD current with EN high, and the AVDD at which the buffer starts, on a ramp with EN tied
.include corner.inc

vdd avdd 0 pwl(0 0 10u 0 110u {vdd} 140u {vdd})
vrange range 0 0
vref_src vref_src 0 0.4
rref vref_src vref 1k
vsense_src source 0 1.0
rsense source vsense 1k
xdut avdd 0 vsense vref avdd range vout bod por_n malsen
cload vout 0 2p
cbod bod 0 100f
cpor por_n 0 100f

.option num_threads=1
.option method=gear
.control
set wr_vecnames
set wr_singlescale
save v(avdd) v(vout) v(xdut.ready) i(vdd)
tran 20n 140u 0 50n
wrdata supply.dat v(avdd) v(vout) v(xdut.ready) i(vdd)
.endc
.end
