.subckt malsen_bias avdd avss en en_b vref comp ib_ota ib_comp held ready

* beta multiplier, k = 4
* the diode and every output sink repeat one w = 1 l = 8 device, so the sink ratios hold
xm1a n1 n1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long l for sink matching
xm1b n1 n1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1c n1 n1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1d n1 n1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2a p n1 ns avss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ k = 4
xm2b p n1 ns avss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c p n1 ns avss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2d p n1 ns avss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1a ns r1 avss sky130_fd_pr__res_high_po w=0.69 l=33  $ 4 uA at tt with both segments
xr1b r1 avss avss sky130_fd_pr__res_high_po w=0.69 l=33
xm3 n1 p avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ vsd 1.05 V against a vdsat of 0.30 V at ff
xm4 p p avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode, leaves m2 0.28 V of vds at ss

* power-down
xmoffp p en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffn n1 en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up leg
* the pull-up is gated by en, so the leg draws nothing and never fights the
* power-down switches while en is low
xmsup kick en_b avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, 0.36 to 0.81 uA over the corners
xmsdet kick n1 avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ overrides the pull-up well below the n1 of any corner
xmsoff kick en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the kick pulls p toward avss, not toward n1, because p sits below n1 in
* operation and a p-to-n1 kick held both in subthreshold at ss and -40 C
xmsinj p kick avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, limits the start-up surge

* output sinks
xmotaa ib_ota n1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ five devices, 5 uA
xmotab ib_ota n1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmotac ib_ota n1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmotad ib_ota n1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmotae ib_ota n1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcompa ib_comp n1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two devices, 2 uA
xmcompb ib_comp n1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* headroom replica
* an input device at vref on a tail from p, loaded by a resistor. room rises
* only where the tail keeps its current with the pair's headroom and the bias
* runs near its nominal current, which a ratio of sinks from n1 would not tell
* because every current here shrinks together at low avdd. In a dc sweep ready's
* set condition asserts at 1.02 to 1.38 V of avdd over the corners, and the
* comparator decides right from 0.86 V or less.
xmhtail htail p avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4 uA, twice the density of a comparator tail device
xmhin room vref htail avdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ a quarter of the comparator input device's width, so it needs more headroom
xrha room rh1 avss sky130_fd_pr__res_high_po w=0.69 l=100  $ six segments, room at 0.89 to 1.50 V over the corners
xrhb rh1 rh2 avss sky130_fd_pr__res_high_po w=0.69 l=100
xrhc rh2 rh3 avss sky130_fd_pr__res_high_po w=0.69 l=100
xrhd rh3 rh4 avss sky130_fd_pr__res_high_po w=0.69 l=100
xrhe rh4 rh5 avss sky130_fd_pr__res_high_po w=0.69 l=100
xrhf rh5 avss avss sky130_fd_pr__res_high_po w=0.69 l=100
xmhoff room en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmroomp room_b room avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmroomn room_b room avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ strong pull-down, so room trips near the nmos threshold

* delay
* the source (0.58 to 1.0 uA over the corners) beats the sink (0.18 to 0.35 uA)
* about three to one and charges the mim cap only while room is high. room_b
* empties it at once otherwise, so the delay starts again each time headroom
* returns. track rises 1.5 to 2.6 us after en.
xmrsrc rdy p avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ an eighth of m4
xmrsnka rdy n1 rsnk avss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stacked pair, a quarter of a sink device
xmrsnkb rsnk n1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrclr rdy room_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrdy rdy avss sky130_fd_pr__cap_mim_m3_1 w=24 l=24  $ about 1.15 pF
xmi1p rdyb rdy avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1n rdyb rdy avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2p track rdyb avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2n track rdyb avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi3p trackb track avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi3n trackb track avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ready latch, set by track and cleared by en low
* the pair is skewed so that it comes up with ready low on any avdd ramp: the
* ready side pulls down hard and up weakly, the other side the reverse
xmset1 ready_b track set avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ short, overrides the weak keeper pull-up
xmset2 set en avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmclr ready_b en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkp ready_b ready avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkn ready_b ready avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, cleared by xmclr
xmrp ready ready_b avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, drives one gate input
xmrn ready ready_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decision latch
* open while track is high, so comp passes through, and held while headroom is
* lost, so bod keeps its last state through an avdd sag. The clocked devices sit
* at the rails and the data devices at held_b, because the other order shared
* a floating inner node onto held_b as the latch closed and flipped it at ff and
* -40 C in a sag to 1.3 V.
xmlp1 lp trackb avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlp2 held_b comp lp avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmln2 held_b comp ln avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmln1 ln track avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmheldp held held_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmheldn held held_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfp1 fp track avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfp2 held_b held fp avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfn2 held_b held fn avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfn1 fn trackb avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* held is also kept low while ready is low, a second clear that needs no
* collapse signal
xmrheld held ready_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ overrides xmheldp

* collapse detector
* a small hvt pull-up against two nmos in series sets the threshold with no bias,
* and xmcc lifts sense with avdd on a fast return. On 1 ms falls to 0.6 V clear
* asserts at 0.71, 0.81 and 0.65 V at ss, tt and ff, and it releases at 1.04 V
* or below on a 2 us return. At ss sense keeps its charge on falls of 100 us or
* less and the stage does not assert, so the memory below clears the latches
* there. The stage is cut while en is low, which asserts clear.
xmcsw sense_top en_b avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcp sense avss sense_top avdd sky130_fd_pr__pfet_01v8_hvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ short, so little gate area loads sense
xmcn sense avdd stack avss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ with xmcd, about half of avdd on each gate
xmcd stack stack limit1 avss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcl1 limit1 avdd limit2 avss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ four long devices limit the stage to 0.9 uA at 1.9 V
xmcl2 limit2 avdd limit3 avss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcl3 limit3 avdd limit4 avss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcl4 limit4 avdd avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcc sense avdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ about 40 fF, a 5 um plate stopped the stage on 1 ms falls at ss
xmcip clear sense avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ lvt for 0.6 V at ss, l = 1 against leakage with sense just below avdd
xmcin clear sense avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcrdy rdy clear avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ empties the delay cap before clear releases
xmcready ready clear avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcheld held clear avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ overrides xmheldp

* collapse memory
* peak keeps avdd less an lvt threshold, and xmcollp passes it to collapse once
* avdd is a further lvt threshold below. The pull-down is weak, so at -40 C the
* trigger wins at 0.6 V and a 100 us fall does not drain peak first. On falls of
* 0.5 to 100 us it asserts at 0.45 to 0.62 V at ss and at up to 1.12 V at ff,
* and it releases at 0.74 to 0.80 V at ss and by 1.07 V at ff on a 2 us return.
* On slower falls peak drains with avdd, so the memory misses 1 ms falls to
* 0.5 V or more (0.58 V or more at ss) and, at tt and ff, some 20 and 100 us
* falls to 0.5 V or more. The detector above does the work there. At 0.58 and
* 0.6 V it can decay within a 200 us hold, and the latches stay cleared. In a
* sag to 1.3 V with 20 ns edges collapse reaches 0.27 V at ff.
xmpeak avdd avdd peak avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcpeak peak avss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ about 1 pF
xmcollp collapse avdd peak peak sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcolln collapse avdd avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmwrdy rdy collapse avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwready ready collapse avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwheld held collapse avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwtrack track collapse avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* other side of each latch
* collapse also forces held_b, ready_b, rdyb and trackb high. Pulling only ready,
* held and rdy low left the other nodes at their old levels at 0.5 V and -40 C,
* track kept the decision latch open, and both latches came back in their old
* state on the return. The pull-ups are lvt because a regular pfet barely
* conducts at 0.6 V and -40 C, and long against their leakage at 125 C.
xmwip collapse_b collapse avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwin collapse_b collapse avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwheldb held_b collapse_b avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwreadyb ready_b collapse_b avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwrdyb rdyb collapse_b avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwtrackb trackb collapse_b avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
