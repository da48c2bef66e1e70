malsen AVDD current with EN high
.include cells/malsen.spice

vdd avdd 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.002u {vdd})
vrange range 0 0
vref_src vref_src 0 0.4
rref vref_src vref 1k
vsense_src source 0 0.8
rsense source vsense 1k
xdut avdd 0 vsense vref en range vout bod por_n malsen
cload vout 0 2p
cbod bod 0 100f
cpor por_n 0 100f

.option num_threads=1
.option method=gear
.control
save i(vdd) v(xdut.ready)
tran 10n 30u 0 20n
meas tran idd_avg avg i(vdd) from=25u to=30u
meas tran ready_end find v(xdut.ready) at=30u
if ready_end < 0.9
  echo "error: bias not ready at the end of the run"
  quit 1
end
let avdd_ua = -idd_avg*1e6
echo "avdd_ua = $&avdd_ua"
.endc
.end
