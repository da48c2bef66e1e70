malsen buffer operating point over the output range
.include rtl/malsen_ctrl.spice
.option num_threads=1

vdd avdd 0 {vdd}
ven en 0 {vdd}
vrange range 0 0
vref_src vref_src 0 0.4
rref vref_src vref 1k
vsense_src source 0 0.5
rsense source vsense 1k
xctrl en range en_a en_b sel_half sel_half_b sel_quarter sel_quarter_b avdd 0 malsen_ctrl
xdiv vsense div sel_half sel_half_b sel_quarter sel_quarter_b avdd 0 malsen_div
xbias avdd 0 en_a en_b vref comp_out ib_ota ib_comp held ready malsen_bias
xota avdd 0 div out out ib_ota en_b malsen_ota
xcomp avdd 0 vref div comp_out ib_comp malsen_comp
cload out 0 2p

.control
* vout at 0.25, 0.4 and 0.6 V
foreach level 0.5 0.8 1.2
  alter vsense_src dc = $level
  set tag = hi
  if $level < 1
    set tag = mid
  end
  if $level < 0.6
    set tag = lo
  end
  op
  let vout_v = v(out)
  let gm1_us = @m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
  let gm6_us = @m.xota.xm6.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
  let i6_ua = @m.xota.xm6.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
  let vdsat6_mv = @m.xota.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat]*1e3
  let d1_n1_mv = (v(xota.d1) - v(xota.n1))*1e3
  let offset_mv = (v(out) - v(div))*1e3
  echo "vout_v_$tag = $&vout_v"
  echo "gm1_us_$tag = $&gm1_us"
  echo "gm6_us_$tag = $&gm6_us"
  echo "i6_ua_$tag = $&i6_ua"
  echo "vdsat6_mv_$tag = $&vdsat6_mv"
  echo "d1_n1_mv_$tag = $&d1_n1_mv"
  echo "offset_mv_$tag = $&offset_mv"
end
.endc
.end
