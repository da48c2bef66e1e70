.subckt malsen_comp avdd avss vref div out ib

* bias mirror, 2 uA in
xmb ib ib avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode
xmt1 tail ib avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two devices, 4 uA tail
xmt2 tail ib avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* the n-well is tied to avdd, because a well at the tail lets the pair fall into
* triode at ff and 125 C, where the lvt threshold is below the load diode voltage
xmpd na div tail avdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 100 um2 for offset, wide for gm/id
xmpr nb vref tail avdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* hysteresis load
xmda na na avss avss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 um2, low gm against the pair
xmdb nb nb avss avss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmxa na nb avss avss sky130_fd_pr__nfet_01v8 w=4.6 l=4 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78  $ 1.15 times the diode, 16 to 18 mV of hysteresis over the corners
xmxb nb na avss avss sky130_fd_pr__nfet_01v8 w=4.6 l=4 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78

* second stage
* the stage mirrors the na diode four to one against a load equal to the tail,
* so it switches only when the first stage flips and not at the balance point
xmcs mid na avss avss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ four diodes
xml1 mid ib avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two devices, 4 uA
xml2 mid ib avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds mid high, and out low, while ib carries no current
xmkeepa mid avss keep1 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ three in series, 0.12 to 0.27 uA over the corners against the 2.9 to 5.9 uA stage
xmkeepb keep1 avss keep2 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkeepc keep2 avss avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter
xmop out mid avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ l = 0.5 for low leakage at 125 C
xmon out mid avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
