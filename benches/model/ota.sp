malsen_ota as a unity-gain buffer with 2 pF: offset, loop gain, output limits and slew rate
.include corner.inc

vdd avdd 0 {vdd}
ven en 0 {vdd}
ven_b en_b 0 0
vref_src vref 0 0.4
vdiv_src source 0 dc 0.4 pwl(0 0.25 0.5u 0.25 0.505u 0.6 2.5u 0.6 2.505u 0.25 4.5u 0.25)
rdiv source div 1k

* follower, fed by the bias block that the comparator's output reads back
xbias avdd 0 en en_b vref comp_out ib_ota ib_comp held ready malsen_bias
xcomp avdd 0 vref div comp_out ib_comp malsen_comp
xota avdd 0 div inn out ib_ota en_b malsen_ota
cload out 0 2p
cw_div div 0 25f
cw_vout out 0 20f
cw_ib ib_ota 0 15f

* double injection between out and inn
vprobe inn out dc 0 ac 0
iprobe 0 inn dc 0 ac 0

* open loop, for the output limits
vlimit limit_in 0 0.5
xbias_open avdd 0 en en_b vref 0 ib_open avdd held_open ready_open malsen_bias
xota_open avdd 0 limit_in vref out_open ib_open en_b malsen_ota
cload_open out_open 0 2p

.option num_threads=1
.control
set wr_vecnames
set wr_singlescale

save v(div) v(out)
dc vdiv_src 0.25 0.6 0.005
wrdata ota_follow.dat v(div) v(out)

save v(out_open)
dc vlimit 0.3 0.5 0.2
wrdata ota_limits.dat v(out_open)

alter vdiv_src dc = 0.4
save v(out) v(inn) i(vprobe)
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 1 1g
let tv = -v(out)/v(inn)
set vplot = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 1g
let ti = i(vprobe)/(1 - i(vprobe))
let tv = {$vplot}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
wrdata ota_loop.dat loop_db loop_deg

* the pwl starts at 0.25 V, and the operating point takes the dc value
alter vdiv_src dc = 0.25
save v(source) v(out)
tran 1n 4.5u 0 2n
wrdata ota_slew.dat v(source) v(out)
.endc
.end
