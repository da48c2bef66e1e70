malsen pin loads: vsense string, avdd current, vref load and vout impedance
.include cells/malsen.spice
.param vs=0.8

vdd avdd 0 {vdd}
ven en 0 {vdd}
vrange range 0 0
vref_src vref_src 0 0.4 ac 0
rref vref_src vref 1k
vsense_src source 0 {vs}
rsense source vsense 1k
xdut avdd 0 vsense vref en range vout bod por_n malsen
cload vout 0 2p
cbod bod 0 100f
cpor por_n 0 100f
itest_vout 0 vout dc 0 ac 0

.option num_threads=1
.option method=gear
.control
set wr_vecnames
set wr_singlescale

op
let follow = abs(v(vout) - v(xdut.div))
if follow > 0.02
  echo "error: vout is $&follow V off div, so the buffer is off its operating point"
  quit 1
end
let string_kohm = v(vsense)/(-i(vsense_src))/1e3
let vref_dc_pa = abs(i(vref_src))*1e12
echo "string_kohm = $&string_kohm"
echo "vref_dc_pa = $&vref_dc_pa"

* vref capacitance, from the quadrature current at 1 MHz
alter @vref_src[acmag] = 1
ac lin 1 1meg 1meg
let vref_ff = abs(imag(i(vref_src)))/(2*pi*1e6)*1e15
echo "vref_ff = $&vref_ff"
alter @vref_src[acmag] = 0

* closed-loop output impedance of the buffer, its 2 pF load taken off
alter cload = 1e-18
alter @itest_vout[acmag] = 1
ac dec 20 1k 100meg
let zout_ohm = mag(v(vout))
wrdata pins_zout.dat zout_ohm
meas ac zout_1k_ohm find vm(vout) at=1k
meas ac zout_1meg_ohm find vm(vout) at=1meg
alter @itest_vout[acmag] = 0

* en low
alter ven dc = 0
op
let idd_en_low_na = -i(vdd)*1e9
echo "idd_en_low_na = $&idd_en_low_na"
.endc
.end
