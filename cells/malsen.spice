.include rtl/malsen_ctrl.spice

.subckt malsen avdd avss vsense vref en range vout bod por_n
xctrl en range en_a en_b sel_half sel_half_b sel_quarter sel_quarter_b avdd avss malsen_ctrl
xdiv vsense div sel_half sel_half_b sel_quarter sel_quarter_b avdd avss malsen_div
xbias avdd avss en_a en_b vref comp_out ib_ota ib_comp held ready malsen_bias
xota avdd avss div vout vout ib_ota en_b malsen_ota
xcomp avdd avss vref div comp_out ib_comp malsen_comp
xflag avdd avss held ready bod malsen_flag
xpor avdd avss vref por_n malsen_por

* estimated wire loads, about 0.15 fF/um of met1 or met2 over field
cw_div div avss 25f
cw_vout vout avss 20f
cw_vref vref avss 20f
cw_ib_ota ib_ota avss 15f
cw_ib_comp ib_comp avss 15f
cw_ready ready avss 10f
cw_comp_out comp_out avss 5f
cw_held held avss 5f
cw_en_a en_a avss 10f
cw_en_b en_b avss 15f
cw_sel_half sel_half avss 10f
cw_sel_half_b sel_half_b avss 10f
cw_sel_quarter sel_quarter avss 10f
cw_sel_quarter_b sel_quarter_b avss 10f
.ends malsen
