.subckt malsen_div vsense div sel_half sel_half_b sel_quarter sel_quarter_b avdd avss

* string from avss up, 25 kOhm units of two 12.5 kOhm segments
* The string has no series switch and stays connected with en low, because an open
* string would lift every tap to vsense (2.0 V, above the device rating).
xr1a avss s1 avss sky130_fd_pr__res_high_po w=2.85 l=108.3
xr1b s1 s2 avss sky130_fd_pr__res_high_po w=2.85 l=108.3
xr2a s2 s3 avss sky130_fd_pr__res_high_po w=2.85 l=108.3
xr2b s3 quarter avss sky130_fd_pr__res_high_po w=2.85 l=108.3
xr3a quarter s5 avss sky130_fd_pr__res_high_po w=2.85 l=108.3
xr3b s5 s6 avss sky130_fd_pr__res_high_po w=2.85 l=108.3
xr4a s6 s7 avss sky130_fd_pr__res_high_po w=2.85 l=108.3
xr4b s7 half avss sky130_fd_pr__res_high_po w=2.85 l=108.3
xr5a half s9 avss sky130_fd_pr__res_high_po w=2.85 l=108.3
xr5b s9 s10 avss sky130_fd_pr__res_high_po w=2.85 l=108.3
xr6a s10 s11 avss sky130_fd_pr__res_high_po w=2.85 l=108.3
xr6b s11 s12 avss sky130_fd_pr__res_high_po w=2.85 l=108.3
xr7a s12 s13 avss sky130_fd_pr__res_high_po w=2.85 l=108.3
xr7b s13 s14 avss sky130_fd_pr__res_high_po w=2.85 l=108.3
xr8a s14 s15 avss sky130_fd_pr__res_high_po w=2.85 l=108.3
xr8b s15 vsense avss sky130_fd_pr__res_high_po w=2.85 l=108.3

* range gates
xmhn half sel_half div avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ no dc current, l = 0.5 um keeps leakage at 125 C under 0.4 uV on div
xmhp half sel_half_b div avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, the nmos alone passes 0.25 to 0.6 V
xmqn quarter sel_quarter div avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqp quarter sel_quarter_b div avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
