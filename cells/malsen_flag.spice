.subckt malsen_flag avdd avss in ready bod

* nand2
xmna nand in mid avss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ narrow stack against one wide pull-up puts the trip near mid-supply
xmnb mid ready avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpa nand in avdd avdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ l = 0.3 throughout for leakage at 125 C
xmpb nand ready avdd avdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output driver
xmno bod nand avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the 100 fF bod load
xmpo bod nand avdd avdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ three times the nmos width for a rise near the fall
.ends
