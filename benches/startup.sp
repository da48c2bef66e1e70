malsen wake from a slow AVDD ramp and from EN rising
.include cells/malsen.spice

vdd avdd 0 pwl(0 0 100u {vdd})
ven en 0 pwl(0 0 100u {vdd} 150u {vdd} 150.002u 0 180u 0 180.002u {vdd})
vrange range 0 0
vref_src vref_src 0 0.4
rref vref_src vref 1k
vsense_src source 0 pwl(0 1.0 155u 1.0 160u 0.7)
rsense source vsense 1k
xdut avdd 0 vsense vref en range vout bod malsen
cload vout 0 2p
cbod bod 0 100f

.option num_threads=1
.control
set wr_vecnames
set wr_singlescale
save v(avdd) v(en) v(range) v(source) v(vsense) v(xdut.div) v(vout) v(bod) i(vdd)
tran 10n 230u 0 50n
wrdata startup.dat v(avdd) v(en) v(range) v(source) v(vsense) v(xdut.div) v(vout) v(bod) i(vdd)
.endc
.end
