malsen model, 1 ms VSENSE ramps down and up through the brown-out trips in each range
.include model.inc
.param vdd=1.8 vtop=1.0 vbottom=0.6
.csparam supply={vdd}

* en rises at 1 us, and the ramps start once ready has risen
vdd avdd 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.01u {vdd})
vrange range 0 0
vref_src vref_src 0 0.4
rref vref_src vref 1k
vsense_src source 0 pwl(0 {vtop} 20u {vtop} 1020u {vbottom} 1040u {vbottom} 2040u {vtop} 2060u {vtop})
rsense source vsense 1k
Nmonitor avdd 0 vsense vref en range vout bod por_n malsen_model
cload vout 0 2p
cbod bod 0 100f
cpor por_n 0 100f

.option num_threads=1
.control
pre_osdi malsen.osdi
set wr_vecnames
set wr_singlescale
save v(vsense) nmonitor#div v(bod)
tran 20n 2060u 0 100n
wrdata ramps_r0.dat v(vsense) nmonitor#div v(bod)
alterparam vtop=2.0
alterparam vbottom=1.2
reset
alter vrange dc = $&supply
save v(vsense) nmonitor#div v(bod)
tran 20n 2060u 0 100n
wrdata ramps_r1.dat v(vsense) nmonitor#div v(bod)
.endc
.end
