.subckt malsen_flag avdd avss in ready bod

* nand2
xmna nand in mid avss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ narrow stack against one wide pull-up puts the trip near mid-supply
xmnb mid ready avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the upper device
xmpa nand in avdd avdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ pull-up for the trip, l=0.3 throughout for leakage at 125 c
xmpb nand ready avdd avdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as the other pull-up

* output driver
xmno bod nand avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ under 1 ns fall into 100 ff
xmpo bod nand avdd avdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ rise near the fall
.ends
