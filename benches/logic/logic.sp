malsen decode in d_cosim driving the behavioural model through every EN and RANGE sequence
.param avdd=1.8

* one phase each 10 us, with en, range and vsense set at its start
*   0 en low, range 0, above      80 en falls, range 0
*  10 en low, range 0, below      90 range 0 to 1 with en low
*  20 en rises, range 0, below   100 en rises, range 1, below
*  30 range 0, above             110 range 1, above
*  40 range 0 to 1, below        120 en falls, range 1
*  50 range 1, above             130 en low, range 1, below
*  60 range 1, below             140 range 1 to 0 with en low
*  70 range 1 to 0, above        150 en rises, range 0, above
vdd avdd 0 {avdd}
vref_src vref_src 0 0.4
rref vref_src vref 1k
ven en 0 pwl(0 0 20u 0 20.002u {avdd} 80u {avdd} 80.002u 0 100u 0 100.002u {avdd} 120u {avdd} 120.002u 0 150u 0 150.002u {avdd})
vrange range 0 pwl(0 0 40u 0 40.002u {avdd} 70u {avdd} 70.002u 0 90u 0 90.002u {avdd} 140u {avdd} 140.002u 0)
vsense_src source 0 pwl(0 1.2 10u 1.2 11u 0.7 30u 0.7 31u 1.2 50u 1.2 51u 2.0 60u 2.0 61u 1.2 110u 1.2 111u 1.8 130u 1.8 131u 1.0)
rsense source vsense 1k

* decode, one vector in and one out, most significant bit first
ain [en range] [en_d range_d] input_bridge
.model input_bridge adc_bridge in_low={avdd/2} in_high={avdd/2}
adecode [en_d range_d] [en_a_d en_b_d sel_half_d sel_half_b_d sel_quarter_d sel_quarter_b_d] decode
.model decode d_cosim simulation="ivlng" sim_args=["malsen_ctrl_cosim.vvp"]
aout [en_a_d en_b_d sel_half_d sel_half_b_d sel_quarter_d sel_quarter_b_d]
+ [en_a en_b sel_half sel_half_b sel_quarter sel_quarter_b] drive_bridge
* an unknown drive sits at mid-supply, where every check fails
.model drive_bridge dac_bridge out_low=0 out_high={avdd} out_undef={avdd/2} t_rise=1n t_fall=1n

Nmonitor avdd 0 vsense vref en_a sel_quarter vout bod por_n malsen_model
.model malsen_model malsen
cload vout 0 2p
cbod bod 0 100f
cpor por_n 0 100f

.option num_threads=1
.control
pre_osdi malsen.osdi
save v(avdd) v(en) v(range) v(vsense) v(en_a) v(en_b) v(sel_half) v(sel_half_b) v(sel_quarter) v(sel_quarter_b) v(vout) v(bod)
tran 10n 160u 0 20n

* kind 0 is settled (8 us into a phase), 1 just after en rises, 2 just after range moves
compose times values 8u 18u 20.1u 28u 38u 40.05u 48u 58u 68u 70.05u 78u 88u 90.05u 98u 100.1u
+ 108u 118u 128u 138u 140.05u 148u 150.1u 158u
compose kinds values 0 0 1 0 0 2 0 0 0 2 0 0 2 0 1
+ 0 0 0 0 2 0 1 0
echo "time kind avdd en range vsense en_a en_b sel_half sel_half_b sel_quarter sel_quarter_b vout bod" > logic_checks.txt
let index = 0
while index < length(times)
  let at = times[index]
  let kind = kinds[index]
  meas tran avdd_at find v(avdd) at=$&at
  meas tran en_at find v(en) at=$&at
  meas tran range_at find v(range) at=$&at
  meas tran vsense_at find v(vsense) at=$&at
  meas tran en_a_at find v(en_a) at=$&at
  meas tran en_b_at find v(en_b) at=$&at
  meas tran sel_half_at find v(sel_half) at=$&at
  meas tran sel_half_b_at find v(sel_half_b) at=$&at
  meas tran sel_quarter_at find v(sel_quarter) at=$&at
  meas tran sel_quarter_b_at find v(sel_quarter_b) at=$&at
  meas tran vout_at find v(vout) at=$&at
  meas tran bod_at find v(bod) at=$&at
  echo "$&at $&kind $&avdd_at $&en_at $&range_at $&vsense_at $&en_a_at $&en_b_at $&sel_half_at $&sel_half_b_at $&sel_quarter_at $&sel_quarter_b_at $&vout_at $&bod_at" >> logic_checks.txt
  let index = index + 1
end
.endc
.end
