Design notes
============

Each entry is a failure met while designing MALSEN, with its cause and the fix taken. Figures name the run that showed them. All runs are schematic simulations in ngspice with the PDK's combined models.

Benches and measurements
------------------------

Noise of range 1 read as that of range 0
   The noise bench printed the same figure for both ranges. After a second ``noise`` analysis ngspice names its integrated plot ``noise4``, and the deck had selected ``noise2`` by name, so it read the first run again. The deck now reads ``onoise_total`` from the current plot, which is the newest one (tt: 48.7 uVrms in range 0 and 46.5 uVrms in range 1).

Brown-out slope read across the comparator's kick
   In the first sign-off run 42 of the 90 brown-out samples gave no figure, because the slope of DIV at each trip was taken over 30 ns around the crossing, where the comparator's kickback bends DIV, and its sign came out wrong. The slope is now the line fitted to DIV over the whole ramp, and the deck holds DIV at the slow ramp's midpoint, leaving the rate correction to the measurement. All 90 samples then gave figures (tt: midpoint 0.394 to 0.405 V at 3 sigma, hysteresis 15.0 to 21.7 mV).

A flag pulse during the AVDD ramp went uncounted
   The start-up check of the whole-circuit bench first looked only from the moment AVDD passed 1.7 V. A copy with both the comparator's keeper and the ready delay removed raised BOD to 1.30 V at AVDD of 1.1 to 1.35 V, and the bench counted nothing. The check now applies from AVDD of 1 V, judging EN and BOD against AVDD itself, and counted that pulse. The product circuit keeps BOD under 10 mV through the ramp at tt.

End of an EN-low window one sample late
   The whole-circuit checks took each EN-low window up to the first sample after EN had risen, so an ideal circuit whose output follows EN at once failed the VOUT check with EN low. The windows now end on their last EN-low sample. The case stays as a test of the checks.

A comparator with no hysteresis at its own trip
   The first model of an ideal comparator in the tests kept its state when held exactly at a trip shared by both directions, and so passed the hold test. A comparator whose trips coincide has no memory, and the model now says so. The measurement itself was right.

Divider and range gates
-----------------------

Off-gate leakage grew with width
   Range gates of nfet_01v8 at w = 2 um raised the error of DIV against the ideal ratio at 125 C from about 0.3 uV to 2 to 2.7 uV, seven times more for twice the width, which points at another model bin. The gates went back to w = 1 um and l = 0.5 um, which keeps the error under 0.4 uV (ss at 125 C) at the cost of up to 9.4 kOhm of on-resistance there. The gates carry no DC current, so the on-resistance only adds a few nanoseconds to the DIV time constant.

Leakage figures at default tolerances
   At the default tolerances the operating point showed about 0.13 uV of ratio error even at tt, which is convergence noise, not leakage. The leakage runs use tight tolerances.

DIV time constant above its budget
   With 1 pF added on DIV the time constant came out at 55 to 89 ns (worst at ss and 125 C), not the 50 ns of the budget, because the range 0 source resistance is 53 kOhm at tt and up to 68 kOhm at ss and 125 C, fixed by the 25 kOhm unit. The effective capacitance at DIV from the string and the gates alone is 157 to 237 fF, so the budget holds for about 0.75 pF in all, which leaves about 0.5 pF for the buffer and comparator inputs and the wiring. The step bench settles well inside its row (162 ns at tt).

Flag driver
-----------

Static current at ff and 125 C
   The first flag driver at l = 0.15 um drew 0.48 uA at ff and 125 C, close to the 1 uA that the whole circuit may draw with EN low. Every device moved to l = 0.3 um, which brought it to 0.1 nA and keeps the edges near 1 ns into 100 fF.

Input trip too low
   With a 2 um NAND stack the input trip sat at 0.40 of AVDD. Narrowing the stack to 1 um against a 3 um pull-up gives 0.41 to 0.48 of AVDD.

Decode netlist
--------------

Netlist check and cell choice
   yosys' ``check -assert`` reported inputs used with no driver until the Liberty was read with ``-lib``, and abc picked lpflow, clock-inverter and zero-drive cells until they were excluded. The script now keeps those out and fails on any missing driver or SPICE subcircuit.

EN-low current caught the inrush of the EN edge
   At ff the whole-circuit bench read 1.66 uA of AVDD current with EN low, against 1 uA, because its 2 us window ended on a sample where EN had begun to rise and carried 95 uA of inrush. The steady EN-low current is 0.18 uA. The window now ends where EN leaves 1 % of AVDD. The current from the trapezoidal integrator swings by about 2 uA from sample to sample there, so the check takes the mean over the window.

Buffer
------

Input pair in triode at ff with 0.25 V in
   The first mirror load (3.2/7, gm/Id 8) put its diode at 0.72 V at ff and 125 C, which left the pair 0.05 V and made VOUT miss DIV by 76 mV. The mirror W/L rose to 2 (9/4.5) and the pair's wells went to AVDD, where the body effect raises the pair's threshold. The pair now keeps 0.25 V of headroom there.

Offset moving with the input level at ff
   With a 6/5 mirror the diode and the first-stage output sat 0.08 V apart, so the two halves of the pair saw unequal drain voltages and the offset moved by 1.4 mV over the range. The W/L 2 mirror brings the two nodes within 0.02 V, and the offset now moves by 0.15 mV.

Gain collapse at VOUT 0.25 V at ff
   A 32/0.5 second stage had an intrinsic gain of only 34 to 45 and the gain at 0.25 V fell to 64 dB at ff. A 64/1 device, with the pair's headroom restored, gives 70.6 dB in the loop bench at ff.

Pair length shorter than budgeted
   A 4.5/35 pair gave gm/Id of only 13.4, about 40 uS at 3 uA a side, short of the 47 uS that 5 MHz needs. The pair is 72/2.5 (180 um2 a device), which gives 50.7 uS at tt and a GBW of 5.4 MHz (4.1 MHz at ss, 7.3 MHz at ff).

Bias stand-in harsher than the real reference
   Early loop runs used an ideal sink that followed the planned 0.6 and 1.8 times spread. The real reference spreads by 0.72 and 1.45 times, so the early ff figures (69.8 dB, 64 deg) were pessimistic. The loop bench now uses the real reference.

Rz sweep
   The phase margin at ss keeps rising with Rz over 0.6 to 5 kOhm (67.4 to 77.9 deg, worst of the three output levels) and has no optimum there. Rz is 2.2 kOhm, the smallest value above 1/gm6 at ss, where 1/gm6 is largest. A larger Rz is the reserve if extraction costs more than about 5 deg at ff.

Loop deck pitfalls
   ``meas`` echoes its result as a figure line, so the loop deck finds the unity-gain crossing in its own loop to print only its two figures. A deck with no unity-gain crossing exits with code 1 and prints nothing.

Current reference
-----------------

Start-up kick into a false state
   The first start-up leg tied the PMOS gate to the reference node. At ss and -40 C the two then held each other in subthreshold at 0.06 uA, because their thresholds add up to more than 1.7 V. The kick now pulls the PMOS gate towards AVSS, gated by EN.

Narrow-width error on ib_comp
   Output sinks of unequal width (1 um against 2.5 um) gave 1.76 uA for ib_comp instead of 2 uA. Every NMOS on the reference node is now the same w = 1 um, l = 8 um unit, five for ib_ota and two for ib_comp, which gives 5.11 uA and 2.03 uA at tt.

Leakage with EN low at ff and 125 C
   Off devices at l = 0.15 um leaked about 0.3 uA each, 0.65 uA in all. The power-down inverters use l = 0.5 um, which leaves 1.3 nA.

ready led by the start-up surge
   The start-up surge, not the settled bias, charged the ready capacitor, so at ff ready rose only about twice as late as the comparator output settled. A weaker kick (w = 0.42 um, l = 8 um) and halved detector currents make ready rise at least 2.7 times later at every corner.

No model bin for nfet_01v8 at l = 32 um
   The kit has no bin there, so two l = 16 um devices are stacked.

Comparator
----------

Second stage switching at the balance point
   With a 2:1 second-stage ratio the output switched before the first stage flipped, which put the midpoint at 0.383 V. A 4:1 ratio makes the second stage read the latched state, and the midpoint moved to 0.3998 V.

Hysteresis too large
   A pair of W/L = 4 with a cross-coupled ratio of 1.25 gave 45 mV of hysteresis. A wider pair (w = 40 um, l = 2.5 um) and a ratio of 1.15 give 16.8 mV at tt.

Input pair in triode at ff and 125 C
   With the pair's well tied to its tail, the lvt threshold fell below the load diode voltage. The hysteresis collapsed to 0.16 mV and the output hung at 0.96 V. The well now goes to AVDD, where the body effect raises the threshold.

Output sitting high without bias
   A common-source second stage with no bias lets its load hold the output high, which is the pulse at enable that a flag gated only by the bias current would pass. A weak keeper holds the second-stage node high with no bias, so the output inverter sits low. ready comes from a detector whose 0.5 uA source races a 0.25 uA sink into a 1.15 pF MIM capacitor, so it rises at least 2.7 times later than the comparator output settles at every corner, and both delays follow the same bias current (R16). In enable runs with DIV at 0.45, 0.5 and 0.6 V, the larger of out AND ready stayed under 0.5 uV at every corner.
