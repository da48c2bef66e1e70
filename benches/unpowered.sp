malsen with AVDD at 0 V and the rail at 2.0 V
.include cells/malsen.spice

* avdd is held at 0 v whatever the corner supply
vdd avdd 0 {0*vdd}
ven en 0 0
vrange range 0 0
vref_src vref_src 0 0.4
rref vref_src vref 1k
vsense_src source 0 2.0
rsense source vsense 1k
xdut avdd 0 vsense vref en range vout bod por_n malsen
cload vout 0 2p
cbod bod 0 100f
cpor por_n 0 100f

.option num_threads=1
.control
save i(vdd) i(vsense_src) v(xdut.xdiv.half)
tran 10n 20u 0 50n
meas tran into_avdd avg i(vdd) from=15u to=20u
meas tran from_rail avg i(vsense_src) from=15u to=20u
meas tran half_tap avg v(xdut.xdiv.half) from=15u to=20u
let into_avdd_ua = into_avdd*1e6
let from_rail_ua = -from_rail*1e6
echo "into_avdd_ua = $&into_avdd_ua"
echo "from_rail_ua = $&from_rail_ua"
.endc
.end
