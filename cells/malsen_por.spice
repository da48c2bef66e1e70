.subckt malsen_por avdd avss vref por_n

* string from avss up, 64 units of about 140 kOhm
* 0.2 uA at tt. The taps feed MOS gates only, so the thresholds are 4 and 128/33
* times vref, and vref is present above 3/16 of avdd.
xr1 avss s1 avss sky130_fd_pr__res_high_po w=0.35 l=140  $ narrowest width for area, 0.3 % unit mismatch moves the threshold by 1 mV
xr2 s1 s2 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr3 s2 s3 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr4 s3 s4 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr5 s4 s5 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr6 s5 s6 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr7 s6 s7 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr8 s7 s8 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr9 s8 s9 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr10 s9 s10 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr11 s10 s11 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr12 s11 tap12 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr13 tap12 s13 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr14 s13 s14 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr15 s14 s15 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr16 s15 tap16 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr17a tap16 tap33 avss sky130_fd_pr__res_high_po w=0.35 l=70  $ two half units, so tap33 is at 33/128
xr17b tap33 s17 avss sky130_fd_pr__res_high_po w=0.35 l=70
xr18 s17 s18 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr19 s18 s19 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr20 s19 s20 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr21 s20 s21 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr22 s21 s22 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr23 s22 s23 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr24 s23 s24 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr25 s24 s25 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr26 s25 s26 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr27 s26 s27 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr28 s27 s28 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr29 s28 s29 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr30 s29 s30 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr31 s30 s31 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr32 s31 s32 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr33 s32 s33 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr34 s33 s34 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr35 s34 s35 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr36 s35 s36 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr37 s36 s37 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr38 s37 s38 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr39 s38 s39 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr40 s39 s40 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr41 s40 s41 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr42 s41 s42 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr43 s42 s43 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr44 s43 s44 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr45 s44 s45 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr46 s45 s46 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr47 s46 s47 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr48 s47 s48 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr49 s48 s49 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr50 s49 s50 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr51 s50 s51 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr52 s51 s52 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr53 s52 s53 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr54 s53 s54 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr55 s54 s55 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr56 s55 s56 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr57 s56 s57 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr58 s57 s58 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr59 s58 s59 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr60 s59 s60 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr61 s60 s61 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr62 s61 s62 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr63 s62 s63 avss sky130_fd_pr__res_high_po w=0.35 l=140
xr64 s63 avdd avss sky130_fd_pr__res_high_po w=0.35 l=140

* nanoampere reference, pmos beta multiplier with k = 8
* the source resistor is a stack of triode pmos with their gates on avss, so avdd
* edges do not couple into it. About 18 nA a branch at tt, 13 at ss and 23 at ff.
xm1 bias_p bias_p avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ diode, every pmos source below copies it
xm2a bias_n bias_p ns avdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ eight repeats of m1, k = 8
xm2b bias_n bias_p ns avdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2c bias_n bias_p ns avdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2d bias_n bias_p ns avdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2e bias_n bias_p ns avdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2f bias_n bias_p ns avdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2g bias_n bias_p ns avdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2h bias_n bias_p ns avdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3 bias_p bias_n avss avss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 bias_n bias_n avss avss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ diode, every nmos sink below copies it
xmr1 avdd avss rs1 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 5 to 6.5 MOhm in all over the corners, deep triode
xmr2 rs1 avss rs2 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr3 rs2 avss rs3 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr4 rs3 avss rs4 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr5 rs4 avss rs5 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr6 rs5 avss rs6 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr7 rs6 avss rs7 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr8 rs7 avss ns avdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail bias
* The comparator tails and the delay source copy a diode fed from bias_n, not bias_p.
* The kick holds bias_p low until the end of a fast ramp, and bias_n only rises once
* the stack above has charged, so these currents rise to their value from below
* instead of starting at four times it.
xmtn bias_t bias_n avss avss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of m4
xmtd bias_t bias_t avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as m1, so bias_t settles at bias_p

* start-up
* An avdd edge drives kick_c through the capacitor, and xmkp passes half of the
* edge current out of bias_p. The loop gain of eight at low current does the rest.
* The diodes pull bias_p toward bias_n while the loop is off. Running, bias_p sits
* 0.08 to 0.73 V above bias_n, below two nmos thresholds, so they carry no current.
xckick avdd kick_c sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5  $ 0.5 pF, small because its charge flows after the ramp
xmkd kick_c kick_c avss avss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkp bias_p kick_c avss avss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half of xmkd, 45 pA on a 10 ms ramp
xms1 bias_p bias_p kick avss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2 kick kick bias_n avss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* restart on every return
* A slow fall pulls kick_c down to its junction clamp, and a return from 0.58 V at
* -40 C would lift it short of an nmos threshold. xmkr keeps kick_c within 0.2 V of
* avss, and at 0 V while the bias runs. While low is asserted xmse ties bias_p to
* bias_n, so the return edge cannot lift bias_p out of reach of m3.
xmkr kick_c bias_n avss avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lvt, conducts with the charge bias_n keeps at -40 C
xmse bias_p low bias_n avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lvt, so low at 0.58 V still closes it

* threshold comparator, above is high while the sensed tap is above vref
xmtra tail_r bias_t avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two repeats of m1, 35 nA tail
xmtrb tail_r bias_t avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmira d_r vref tail_r avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 36 um2, 2.6 mV sigma for the pair
xmirb o_r sense tail_r avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmlra d_r d_r avss avss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 um2, 1.8 mV sigma
xmlrb o_r d_r avss avss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsr s_r o_r avss avss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half the load density against half of m1, balanced at the trip
xmpr s_r bias_p avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbr1p above_b s_r avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, so the slow s_r edge draws little
xmbr1n above_b s_r avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbr2p above above_b avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbr2n above above_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hysteresis
* once above, the comparator senses tap33 instead of tap16, so avdd must fall
* 3 % below the rising threshold to clear it
xmg16n tap16 above_b sense avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmg16p tap16 above sense avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmg33n tap33 above sense avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmg33p tap33 above_b sense avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* presence comparator, present is high while vref is above tap12
xmtva tail_v bias_t avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two repeats of m1, 35 nA tail
xmtvb tail_v bias_t avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmiva d_v tap12 tail_v avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 36 um2, 2.6 mV sigma for the pair
xmivb o_v vref tail_v avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmlva d_v d_v avss avss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 um2, 1.8 mV sigma
xmlvb o_v d_v avss avss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsv s_v o_v avss avss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half the load density against half of m1, balanced at the trip
xmpv s_v bias_p avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Once present_b falls, xvfbs adds a fifth of m1 to s_v. A slow start then cannot
* hold s_v in the crowbar region of the inverter below it. It widens the presence
* hysteresis by about 7 mV of vref at ss.
xvfbc vfb bias_p avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ a fifth of m1
xvfbs s_v present_b vfb avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbv1p present_b s_v avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbv1n present_b s_v avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbv2p present present_b avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbv2n present present_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* headroom replica
* room rises once a tail and an input device at vref source more than the sink.
* On avdd ramps of 1.15 mV/us room_ok follows avdd from 0.6 V at tt, ss and ff,
* so on slow ramps the comparators and the delay hold por_n, not the replica.
xmht htail bias_p avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhi room vref htail avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhs room bias_n avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half of m4
* snap, as in the presence comparator
xhfbc hfb bias_p avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhfbs room room_b hfb avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh1p room_b room avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh1n room_b room avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh2p room_ok room_b avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh2n room_ok room_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ok_b = not (above and present and room_ok)
xmk1 ok_b above k1 avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk2 k1 present k2 avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk3 k2 room_ok avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk4 ok_b above avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk5 ok_b present avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk6 ok_b room_ok avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset latch
* ok_b, low, hold and collapsed set clr, which empties the delay, resets done and
* pulls por_n low. clr clears only once every set input is low and the delay is
* below an lvt threshold, so any assertion of por_n, however short its cause,
* runs the whole delay. Without it a 0.2 us dip 200 mV below the falling threshold
* at ss lifted hold just enough to pull por_n low for 44 ns and leave the delay
* half charged.
xmqs1 clr_b ok_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmqs2 clr_b low avss avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lvt, so the latch sets before xmvo and xmlp pull por_n
xmqs3 clr_b hold avss avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmqs4 clr_b collapsed avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmqh1 clr_b delay qh avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmqh2 qh clr avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmqp1 qp1 ok_b avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stack weaker than xmo6p, so the latch sets first
xmqp2 qp2 low qp1 avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmqp3 qp3 hold qp2 avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmqp4 qp4 collapsed qp3 avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmqp5 clr_b clr qp4 avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmqp6 clr_b delay qp4 avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmqip clr clr_b qi avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lvt to set at 0.7 V, stacked against 80 nA of leakage at ff
xmqiq qi clr_b avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmqin clr clr_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* release delay
* xmds charges the capacitor while clr is low. With its drain far below the
* diode's it carries about 14 nA at ff, 16 nA at tt and 23 nA at ss while the
* delay runs, 0.6 to 1.8 times m1, not half.
xmds dsrc bias_t avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdw delay clr dsrc avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdc delay clr avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdelay delay avss sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5  $ 0.19 pF, so a 10 ms ramp at ss and 125 C still releases within 50 us

* done detector
* Both nmos legs are starved to a copy of m4, so the slow delay node never draws
* more than that through the detector. xmdk snaps dn once done starts to rise.
* clr resets done directly, because xmd1p cannot lift dn below about 1.1 V at ss.
xmd1p dn delay avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd1n dn delay dstarve avss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd1s dstarve bias_n avss avss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of m4, 13 to 23 nA
xmd2p done dn avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, so the resets win
xmd2n done dn dsink avss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd2s dsink bias_n avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ own sink, a shared one lifts done with the delay
xmdk dn done avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdr done clr avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd3p done_b done avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd3n done_b done avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* low-avdd stage
* xmvd, its gate at 17/64 of avdd, holds good up against half of m4. Once it
* cannot, low sets the reset latch and pulls por_n down. On a fast
* fall bias_n keeps its charge, so low rises 0.1 to 0.4 us after avdd passes
* 1.2 V. On slow ramps the sink fades with the bias, and low holds from 1.06 to
* 1.2 V at ss, below 0.65 V at tt and not above 0.6 V at ff.
xmvd good s17 avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmvs good bias_n avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmvip low good avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lvt to work at 0.7 V, long against its leakage at ff
xmvin low good avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmvo por_n low avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low-avdd hold
* hold follows a rising avdd through the capacitor until the tap at half of avdd
* turns xmlo on, and meanwhile sets the reset latch and pulls por_n low. The static stage
* is too slow for a 0.1 us return from 0 V, which let por_n reach 1 V at ss.
xclo avdd hold sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 50 fF, small so its charge after a ramp stays low
xmlo hold s32 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlp por_n hold avss avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output, por_n = not (clr or done_b)
* skewed toward por_n low
xmo1 o1 clr avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ l = 0.3 in the logic for leakage at 125 C
xmo2 por_nor done_b o1 avdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo3 por_nor clr avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo4 por_nor done_b avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo5p por_b por_nor avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo5n por_b por_nor avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo6p por_n por_b avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo6n por_n por_b avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo7 por_n done_b avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls por_n down directly while done_b rises

* collapse discharge
* peak keeps a threshold under the last avdd. Once avdd falls below it by another
* threshold, xmct passes its charge to collapsed, which sets the reset latch,
* empties the delay and por_n, and keeps them empty while avdd stays down. With avdd up, xmct has a
* negative gate drive and xmcq holds collapsed at avss, so neither leaks.
xmcd avdd avdd peak avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcpeak peak avss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF against the gates it charges
xmct collapsed avdd peak peak sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcq collapsed avdd avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcx delay collapsed avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmco por_n collapsed avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
