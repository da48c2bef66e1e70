malsen settling of VOUT after 100 mV VSENSE steps at both ends of both ranges
.include cells/malsen.spice
.param rng=0 vlo=0.5 vhi=0.6

vdd avdd 0 {vdd}
ven en 0 {vdd}
vrange range 0 {vdd*rng}
vref_src vref_src 0 0.4
rref vref_src vref 1k
vsense_src source 0 pwl(0 {vlo} 0.3u {vlo} 0.31u {vhi} 1.8u {vhi} 1.81u {vlo} 3.3u {vlo})
rsense source vsense 1k
xdut avdd 0 vsense vref en range vout bod por_n malsen
cload vout 0 2p
cbod bod 0 100f
cpor por_n 0 100f

.option num_threads=1
.control
set wr_vecnames
set wr_singlescale

* each end of each range from its own operating point, up at 0.3 us and back at 1.8 us
set name = r0_low
foreach case 1 2 3 4
  if $case = 2
    alterparam vlo=1.1
    alterparam vhi=1.2
    set name = r0_high
  end
  if $case = 3
    alterparam rng=1
    alterparam vlo=1.0
    alterparam vhi=1.1
    set name = r1_low
  end
  if $case = 4
    alterparam vlo=1.9
    alterparam vhi=2.0
    set name = r1_high
  end
  reset
  save v(source) v(vout)
  tran 2n 3.3u 0 2n
  wrdata step_{$name}.dat v(source) v(vout)
end
.endc
.end
