.subckt malsen_bias avdd avss en en_b ib_ota ib_comp ready

* beta multiplier, k = 4
* every nmos on n1 is built from the same w = 1 l = 8 unit, so the sink ratios hold
xm1a n1 n1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long l, strong inversion at 1 ua
xm1b n1 n1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit
xm1c n1 n1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit
xm1d n1 n1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit
xm2a p n1 ns avss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ four units each, k = 4
xm2b p n1 ns avss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ k = 4
xm2c p n1 ns avss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ k = 4
xm2d p n1 ns avss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ k = 4
xr1a ns r1 avss sky130_fd_pr__res_high_po w=0.69 l=33  $ 4 ua at tt with both segments
xr1b r1 avss avss sky130_fd_pr__res_high_po w=0.69 l=33
xm3 n1 p avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ vsd margin 0.66 v at 1.8x
xm4 p p avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode, leaves m2 0.28 v of vds at ss

* power-down
xmoffp p en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch
xmoffn n1 en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch

* start-up leg
* the pull-up is gated by en, so the leg draws nothing and never fights the
* power-down switches while en is low
xmsup kick en_b avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, 0.4 to 0.7 ua
xmsdet kick n1 avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ overrides the pull-up well below the n1 of any corner
xmsoff kick en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch
* the kick pulls p toward avss, not toward n1, because p sits below n1 in
* operation and a p-to-n1 kick held both in subthreshold at ss and -40 c
xmsinj p kick avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, limits the start-up surge into the ready source

* output sinks
xmotaa ib_ota n1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ five units, 5 ua
xmotab ib_ota n1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit
xmotac ib_ota n1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit
xmotad ib_ota n1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit
xmotae ib_ota n1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit
xmcompa ib_comp n1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two units, 2 ua
xmcompb ib_comp n1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit

* ready detector
* the source (0.5 ua) beats the sink (0.25 ua) two to one and charges the mim
* cap, so ready rises about three times later than the comparator output
* settles, at every corner, and both delays scale with the same bias current
xmrsrc rdy p avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ an eighth of m4
xmrsnka rdy n1 rsnk avss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stacked pair, a quarter unit
xmrsnkb rsnk n1 avss avss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ l = 16 is the longest bin
xmrclr rdy en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch
xcrdy rdy avss sky130_fd_pr__cap_mim_m3_1 w=24 l=24  $ about 1.15 pf, sets the delay
xmi1p rdyb rdy avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ l = 0.5 for low leakage at 125 c
xmi1n rdyb rdy avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ low leakage
xmi2p ready rdyb avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives one gate input
xmi2n ready rdyb avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ low leakage
.ends
