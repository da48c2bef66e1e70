.subckt malsen_ota avdd avss inp inn out ib en_b rz_length=5.7

* bias mirror
* the diode, the tail and the second-stage load are all 2 um by 2 um pmos fingers,
* so their 5 : 6 : 28 ratio is a finger count
xmb ib ib avdd avdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74  $ 5 uA diode
xmt tail ib avdd avdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32  $ 6 uA tail, 4 V/us into cc

* input pair
* l = 2.5 um because a 4 to 5 um pair reaches only about 40 uS at 3 uA here, short of
* the 47 uS that 5 MHz needs. The wells go to avdd, and the body effect keeps the
* pair saturated at 0.25 V in, ff and 125 C.
xm1 d1 inn tail avdd sky130_fd_pr__pfet_01v8_lvt w=72 l=2.5 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9  $ 180 um2 for offset
xm2 n1 inp tail avdd sky130_fd_pr__pfet_01v8_lvt w=72 l=2.5 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9

* mirror load
* w/l 4 holds d1 within 16 mV of n1 over the corners. The exact density match of
* m6 (w/l 6.9 at l = 2 um) left d1 25 mV below n1, because m6 at l = 1 um has the
* higher threshold.
xm3 d1 d1 avss avss sky130_fd_pr__nfet_01v8_lvt w=12 l=3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ 36 um2, offset against the doublet at ff
xm4 n1 d1 avss avss sky130_fd_pr__nfet_01v8_lvt w=12 l=3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* second stage
xm6 out n1 avss avss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9  $ gm/Id near 20, saturated at 0.25 V out, ff
xm7 out ib avdd avdd sky130_fd_pr__pfet_01v8 w=56 l=2 nf=28 ad=8.12 as=8.7 pd=64.12 ps=68.7  $ 28 uA load

* compensation
xrz n1 nz avss sky130_fd_pr__res_high_po w=1 l={rz_length}  $ 2.23 kOhm, above 1/gm6 at every corner
xcc nz out sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2  $ 1.5 pF for 5 MHz

* power-down
xmi1 en en_b avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2 en en_b avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xms1 ib en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ every pmos gate to avdd
xms2 n1 en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second stage off
xms3 out en_b avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ vout pull-down

.ends malsen_ota
