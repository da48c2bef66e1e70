malsen whole circuit through power-up, both ranges, brown-out, range change, AVDD sags and EN low
.include cells/malsen.spice

* two avdd sags to 1.3 V for 50 us, on a failing rail and then on a healthy one,
* with the logic inputs that are high following avdd
vdd avdd 0 pwl(0 0 10u {vdd} 160u {vdd} 162u 1.3 212u 1.3 214u {vdd} 260u {vdd} 262u 1.3 312u 1.3 314u {vdd})
ven en 0 pwl(0 0 10u {vdd} 40u {vdd} 40.002u 0 50u 0 50.002u {vdd} 160u {vdd} 162u 1.3 212u 1.3 214u {vdd} 260u {vdd} 262u 1.3 312u 1.3 314u {vdd} 340u {vdd} 340.002u 0)
vrange range 0 pwl(0 0 115u 0 115.002u {vdd} 160u {vdd} 162u 1.3 212u 1.3 214u {vdd} 260u {vdd} 262u 1.3 312u 1.3 314u {vdd})
vref_src vref_src 0 0.4
rref vref_src vref 1k
vsense_src source 0 pwl(0 1.0 75u 1.0 85u 0.5 95u 0.5 105u 1.2 125u 1.2 135u 2.0 145u 2.0 155u 1.0 240u 1.0 250u 2.0)
rsense source vsense 1k
xdut avdd 0 vsense vref en range vout bod por_n malsen
cload vout 0 2p
cbod bod 0 100f
cpor por_n 0 100f

.option num_threads=1
.option method=gear
.control
set wr_vecnames
set wr_singlescale
save v(avdd) v(en) v(range) v(source) v(vsense) v(xdut.div) v(vout) v(bod) i(vdd)
tran 10n 360u 0 20n
wrdata top.dat v(avdd) v(en) v(range) v(source) v(vsense) v(xdut.div) v(vout) v(bod) i(vdd)
.endc
.end
