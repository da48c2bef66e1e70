malsen ready set condition against the comparator's first right decision, AVDD swept at DC with EN tied to it
.include cells/malsen.spice

* the taps sit 20 mV either side of the 0.4 V trip, at least 11 mV beyond the
* rising and falling trips that the bod bench reads at tt, ss and ff, with the
* 1 kOhm source against the 200 kOhm string taken out
.param vlow={0.38*2*201/200}
.csparam vhigh={0.42*2*201/200}
.csparam supply={vdd}

vdd avdd 0 {vdd}
ren avdd en 1k
vrange range 0 0
vref_src vref_src 0 0.4
rref vref_src vref 1k
vsense_src source 0 {vlow}
rsense source vsense 1k
xdut avdd 0 vsense vref en range vout bod por_n malsen
cload vout 0 2p
cbod bod 0 100f
cpor por_n 0 100f

.option num_threads=1
.control
save v(avdd) v(xdut.div) v(xdut.comp_out) v(xdut.xbias.track)

* lowest avdd from which a logic node stays at the wanted level up to the top
* of the sweep, or quit where it never does
* ready's set condition, with the delay run out as it always is at dc
dc vdd 0 $&supply 5m
let sweep = v(avdd)
let n = length(sweep)
let top = n-1
let index = vector(n)
let wrong = v(xdut.xbias.track) lt sweep/2
let last = vecmax(wrong*(index+1))-1
if last >= top
  echo "error: ready's set condition never asserts"
  quit 1
end
let ready_set_v = sweep[last+1]
let div_low = v(xdut.div)[top]
let wrong = v(xdut.comp_out) lt sweep/2
let last = vecmax(wrong*(index+1))-1
if last >= top
  echo "error: the comparator never flags DIV at 0.38 V"
  quit 1
end
let decide_low_v = sweep[last+1]

set ready_set = "$&ready_set_v"
set decide_low = "$&decide_low_v"
set div_low = "$&div_low"

* the healthy tap
alter vsense_src dc = $&vhigh
dc vdd 0 $&supply 5m
let sweep = v(avdd)
let n = length(sweep)
let top = n-1
let index = vector(n)
let div_high = v(xdut.div)[top]
let wrong = v(xdut.comp_out) gt sweep/2
let last = vecmax(wrong*(index+1))-1
if last >= top
  echo "error: the comparator never clears DIV at 0.42 V"
  quit 1
end
let decide_high_v = sweep[last+1]

let ready_set_v = $ready_set
let decide_low_v = $decide_low
let decide_v = decide_low_v
if decide_high_v > decide_v
  let decide_v = decide_high_v
end
let margin_mv = (ready_set_v - decide_v)*1e3
echo "div_low_v = $div_low"
echo "div_high_v = $&div_high"
echo "ready_set_v = $&ready_set_v"
echo "decide_low_v = $&decide_low_v"
echo "decide_high_v = $&decide_high_v"
echo "margin_mv = $&margin_mv"
.endc
.end
