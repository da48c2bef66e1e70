malsen output noise from 1 kHz to 1 MHz, both ranges
.include cells/malsen.spice
.param rng=0 vs=0.8

vdd avdd 0 {vdd}
ven en 0 {vdd}
vrange range 0 {vdd*rng}
vref_src vref_src 0 0.4
rref vref_src vref 1k
vsense_src source 0 {vs} ac 1
rsense source vsense 1k
xdut avdd 0 vsense vref en range vout bod por_n malsen
cload vout 0 2p
cbod bod 0 100f
cpor por_n 0 100f

.option num_threads=1
.option sparse
.control
noise v(vout) vsense_src dec 20 1k 1meg
let r0 = onoise_total*1e6
set r0_uvrms = $&r0
alterparam rng=1
alterparam vs=1.6
reset
noise v(vout) vsense_src dec 20 1k 1meg
let r1 = onoise_total*1e6
echo "r0_uvrms = $r0_uvrms"
echo "r1_uvrms = $&r1"
let worst = r1
if $r0_uvrms > r1
  let worst = $r0_uvrms
end
echo "vout_uvrms = $&worst"
.endc
.end
