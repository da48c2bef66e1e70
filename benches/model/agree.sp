malsen model against the transistor top cell, VSENSE swept at dc over both ranges
.include corner.inc
.include model.inc
.csparam supply={vdd}

vdd avdd 0 {vdd}
ven en 0 {vdd}
vrange range 0 0
vref_src vref_src 0 0.4
vsense_src source 0 1.0

* transistors, driven as in the lin bench
rref vref_src vref 1k
rsense source vsense 1k
xdut avdd 0 vsense vref en range vout bod por_n malsen
cload vout 0 2p
cbod bod 0 100f
cpor por_n 0 100f

* model, driven alike
rref_model vref_src vref_model 1k
rsense_model source vsense_model 1k
Nmonitor avdd 0 vsense_model vref_model en range vout_model bod_model por_n_model malsen_model
cload_model vout_model 0 2p
cbod_model bod_model 0 100f
cpor_model por_n_model 0 100f

.option num_threads=1
.control
* The top cell takes gmin stepping at each point of a dc sweep under signoff's
* settings, so the steps are coarse to keep the bench near a minute a corner.
pre_osdi malsen.osdi
set wr_vecnames
set wr_singlescale
save v(vout) v(vout_model)
dc vsense_src 0.5 1.2 0.02
wrdata agree_r0.dat v(vout) v(vout_model)
alter vrange dc = $&supply
dc vsense_src 1.0 2.0 0.025
wrdata agree_r1.dat v(vout) v(vout_model)
.endc
.end
