malsen_div input resistance, tap ratios and DIV time constant
.include corner.inc

vdd avdd 0 {vdd}
vhalf sel_half 0 {vdd}
vhalf_b sel_half_b 0 0
vquarter sel_quarter 0 0
vquarter_b sel_quarter_b 0 {vdd}
vsense_src source 0 pwl(0 0.8 0.5u 0.8 0.51u 0.9 2u 0.9)
rsense source vsense 1k
xdiv vsense div sel_half sel_half_b sel_quarter sel_quarter_b avdd 0 malsen_div
cw_div div 0 25f
.csparam supply={vdd}

.option num_threads=1
* leakage into div is microvolts, below the default tolerances
.option reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
set wr_vecnames
set wr_singlescale

save v(vsense) v(div) i(vsense_src)
dc vsense_src 0.5 1.2 0.01
wrdata div_r0.dat v(vsense) v(div) i(vsense_src)

save v(source) v(div)
tran 1n 2u 0 1n
wrdata div_step.dat v(source) v(div)

alter vhalf dc = 0
alter vhalf_b dc = $&supply
alter vquarter dc = $&supply
alter vquarter_b dc = 0
save v(vsense) v(div) i(vsense_src)
dc vsense_src 1.0 2.0 0.01
wrdata div_r1.dat v(vsense) v(div) i(vsense_src)
.endc
.end
