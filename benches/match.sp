malsen divider ratio and buffer offset at the operating point
.include cells/malsen.spice
.param rng=0 vs=0.8

vdd avdd 0 {vdd}
ven en 0 {vdd}
vrange range 0 {vdd*rng}
vref_src vref_src 0 0.4
rref vref_src vref 1k
vsense_src source 0 {vs}
rsense source vsense 1k
xdut avdd 0 vsense vref en range vout bod por_n malsen
cload vout 0 2p
cbod bod 0 100f
cpor por_n 0 100f

.option num_threads=1
.control
set wr_vecnames
set wr_singlescale
op
wrdata match_r0.dat v(vsense) v(xdut.div) v(vout) v(xdut.ready)
alterparam rng=1
alterparam vs=1.6
reset
op
wrdata match_r1.dat v(vsense) v(xdut.div) v(vout) v(xdut.ready)
.endc
.end
