malsen model, 1000-point VSENSE sweep of each range
.include model.inc
.param vdd=1.8
.csparam supply={vdd}

vdd avdd 0 {vdd}
ven en 0 {vdd}
vrange range 0 0
vref_src vref_src 0 0.4
rref vref_src vref 1k
vsense_src source 0 1.0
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
save v(vout)
dc vsense_src 0.5 1.2 0.0007
wrdata linearity_r0.dat v(vout)
alter vrange dc = $&supply
dc vsense_src 1.0 2.0 0.001
wrdata linearity_r1.dat v(vout)
.endc
.end
