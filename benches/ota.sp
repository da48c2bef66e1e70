malsen_ota drawn core as a unity-gain buffer with 2 pF, loop gain and phase margin
.include rtl/malsen_ctrl.spice
.include cells/malsen_div.spice
.include cells/malsen_bias.spice
.include cells/malsen_comp.spice
.option num_threads=1

vdd avdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vrange range_src 0 0
rrange range_src range 1k
vref_src vref_src 0 0.4
rref vref_src vref 1k
vsense_src source 0 0.5
rsense source vsense 1k

* the neighbours that feed the core: decode, divider, bias and the comparator that the bias reads
xctrl en range en_a en_b sel_half sel_half_b sel_quarter sel_quarter_b avdd 0 malsen_ctrl
xdiv vsense div sel_half sel_half_b sel_quarter sel_quarter_b avdd 0 malsen_div
xbias avdd 0 en_a en_b vref comp_out ib_ota ib_comp held ready malsen_bias
xcomp avdd 0 vref div comp_out ib_comp malsen_comp
vib ib ib_ota 0
xota avdd 0 div inn out ib en_b malsen_ota
cload out 0 2p

* wire loads between the blocks
cw_div div 0 25f
cw_vout out 0 20f
cw_ib ib_ota 0 15f
cw_comp_out comp_out 0 5f
cw_held held 0 5f
cw_ready ready 0 10f
cw_en_b en_b 0 15f

* double injection between out and inn
vprobe inn out dc 0 ac 0
iprobe 0 inn dc 0 ac 0

.include benches/loop_gain.inc
.end
