malsen_comp trips at DIV on a fast and a slow ramp, biased by malsen_bias
.include corner.inc

vdd avdd 0 {vdd}
ven en 0 {vdd}
ven_b en_b 0 0
vref_src vref_src 0 0.4
rref vref_src vref 1k
vdiv_src source 0 pwl(0 0.44 10u 0.44 20u 0.36 25u 0.36 35u 0.44 40u 0.44 80u 0.36 85u 0.36 125u 0.44 130u 0.44)
rdiv source div 1k

xbias avdd 0 en en_b vref comp_out ib_ota ib_comp held ready malsen_bias
xcomp avdd 0 vref div comp_out ib_comp malsen_comp
xota avdd 0 div out out ib_ota en_b malsen_ota
cload out 0 2p
cw_div div 0 25f
cw_comp_out comp_out 0 5f
cw_ib ib_comp 0 15f

.option num_threads=1
.control
set wr_vecnames
set wr_singlescale
save v(source) v(div) v(comp_out)
tran 10n 130u 0 20n
wrdata comp.dat v(source) v(div) v(comp_out)
.endc
.end
