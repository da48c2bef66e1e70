malsen buffer loop gain and phase margin with 2 pF on VOUT
.include rtl/malsen_ctrl.spice
.option num_threads=1
.param rz_ohm=0
.csparam rz_ohm={rz_ohm}

vdd avdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vrange range_src 0 0
rrange range_src range 1k
vref_src vref_src 0 0.4
rref vref_src vref 1k
vsense_src source 0 0.5
rsense source vsense 1k

xctrl en range en_a en_b sel_half sel_half_b sel_quarter sel_quarter_b avdd 0 malsen_ctrl
xdiv vsense div sel_half sel_half_b sel_quarter sel_quarter_b avdd 0 malsen_div
xbias avdd 0 en_a en_b vref comp_out ib_ota ib_comp held ready malsen_bias
vib ib ib_ota 0
xota avdd 0 div inn out ib en_b malsen_ota
xcomp avdd 0 vref div comp_out ib_comp malsen_comp
xflag avdd 0 comp_out ready bod malsen_flag
cload out 0 2p
cbod bod 0 100f

* wire loads as in the top level
cw_div div 0 25f
cw_vout out 0 20f
cw_ib ib_ota 0 15f
cw_comp_out comp_out 0 5f
cw_ready ready 0 10f
cw_en_b en_b 0 15f

* middlebrook double injection between out and inn, exact for a bidirectional loop
vprobe inn out dc 0 ac 0
iprobe 0 inn dc 0 ac 0

.control
* only the design sweep sets rz_ohm. The sign-off runs keep the cell's own Rz,
* because an extracted buffer has no rz_length to alter.
if rz_ohm > 0
  let rz_length = (rz_ohm - 380)/324.8
  alterparam malsen_ota rz_length = $&rz_length
  reset
  echo "rz_length_um = $&rz_length"
end
.endc

.include benches/loop_gain.inc
.end
