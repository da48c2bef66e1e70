.subckt malsen_ota avdd avss inp inn out ib en_b rz_length=5.7

* bias mirror
xmb ib ib avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32  $ diode for the 5 ua sink
xmt tail ib avdd avdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32  $ 6 ua tail, 4 v/us into cc

* input pair
* l = 2.5 um because a 4 to 5 um pair reaches only about 40 us at 3 ua here, short of
* the 47 us that 5 mhz needs. wells go to avdd, and the body effect keeps the pair
* saturated at 0.25 v in, ff and 125 c.
xm1 d1 inn tail avdd sky130_fd_pr__pfet_01v8_lvt w=72 l=2.5 nf=8 ad=10.44 as=13.05 pd=78.32 ps=97.9  $ 180 um2 for offset, gm1 50 us at tt
xm2 n1 inp tail avdd sky130_fd_pr__pfet_01v8_lvt w=72 l=2.5 nf=8 ad=10.44 as=13.05 pd=78.32 ps=97.9

* mirror load
* w/l is 2 so the diode sits near the second-stage gate and leaves the pair 0.25 v at ff
xm3 d1 d1 avss avss sky130_fd_pr__nfet_01v8_lvt w=9 l=4.5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ 40.5 um2, gm/id 15 at tt
xm4 n1 d1 avss avss sky130_fd_pr__nfet_01v8_lvt w=9 l=4.5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58

* second stage
xm6 out n1 avss avss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=73.16 ps=89.86  $ gm6 545 us from 26 ua, vdsat 0.1 v at ff
xm7 out ib avdd avdd sky130_fd_pr__pfet_01v8 w=56 l=2 nf=8 ad=8.12 as=10.15 pd=64.6 ps=72.64  $ 28 ua load, 5.6 times the diode

* compensation
xrz n1 nz avss sky130_fd_pr__res_high_po w=1 l={rz_length}  $ 2.23 kohm, above 1/gm6 at every corner (2.16 kohm at ss)
xcc nz out sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2  $ 1.5 pf for 5 mhz

* power-down
xmi1 en en_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2 en en_b avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms1 ib en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ every pmos gate to avdd
xms2 n1 en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second stage off
xms3 out en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ vout pull-down

.ends malsen_ota
