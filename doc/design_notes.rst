Design notes
============

Each entry is a failure met while designing MALSEN, with its cause and the fix taken. A figure names the run that showed it. Runs are schematic simulations in ngspice with the PDK's combined models unless the entry says the extracted OTA core. Where the run that first showed a failure was a block run that is not kept, the entry gives no figure.

Benches and measurements
------------------------

Noise of range 1 read as that of range 0
   The noise bench printed the same figure for both ranges. After a second ``noise`` analysis ngspice names its integrated plot ``noise4``, and the deck had selected ``noise2`` by name, so it read the first run again. The deck now reads ``onoise_total`` from the current plot, which is the newest one.

Brown-out slope read across the comparator's kick
   In the first sign-off run 42 of the 90 brown-out samples gave no figure, because the slope of DIV at each trip was taken over 30 ns around the crossing, where the comparator's kickback bends DIV, and its sign came out wrong. The slope is now the line fitted to DIV over the whole ramp, and the deck holds DIV at the slow ramp's midpoint, leaving the rate correction to the measurement. All 90 samples then gave figures.

A flag pulse during the AVDD ramp went uncounted
   The start-up check of the whole-circuit bench first looked only from the moment AVDD passed 1.7 V, so a BOD pulse at AVDD of 1.1 to 1.35 V went uncounted. The check now applies from AVDD of 1 V, judging EN and BOD against AVDD itself, and a test of the checks covers a pulse during the ramp.

End of an EN-low window one sample late
   The whole-circuit checks took each EN-low window up to the first sample after EN had risen, so an ideal circuit whose output follows EN at once failed the VOUT check with EN low. The windows now end on their last EN-low sample. The case stays as a test of the checks.

A comparator with no hysteresis at its own trip
   The first model of an ideal comparator in the tests kept its state when held exactly at a trip shared by both directions, and so passed the hold test. A comparator whose trips coincide has no memory, and the model now says so. The measurement itself was right.

Step cases in one deck
   An ngspice ``foreach`` over words with ``if $case eq ...`` compared vectors that did not exist, and a file name built as ``step_$case.dat`` was not expanded. The step deck now counts its cases and sets a name for each, writing ``step_{$name}.dat``.

Rz sweep on the loop deck
   ``signoff sim --at rz_ohm=...`` refuses a deck that never uses ``{rz_ohm}``. The loop deck declares ``.param rz_ohm=0`` and hands it to its control block with ``.csparam``, and it alters the cell's Rz only when the sweep sets a value, so the sign-off runs keep the drawn core's own Rz.

Settling check on an oscillating follower
   With the Miller capacitor fault applied, the follower rings at tt and the step measurement first reported a level that was too short. It now says that VOUT still moves at the end of the level, so it has not settled.

Two-rate correction biased by the reset's lag
   The reset's comparator lags more as its overdrive falls, so trip ramps of 3.5 and 0.9 mV/us corrected the rising threshold several millivolts high against a much slower ramp, and the 10 ms ramps read a negative release delay. The por and por_trip benches ramp at 0.9 and 0.25 mV/us.

Ripple restarting the release clock
   The por check counts POR_N low once the longest delay has run since AVDD passed the threshold. Ripple on a 1.7 V supply crosses 1.7 V every period, so the clock restarted each time and POR_N was never judged. The clock now restarts only after AVDD has been below 1.5 V, and a test with a threshold above a 1.7 V supply covers it.

A dip found twice
   The dip search started at 1.7 V while the ramp was still below the dip level, so the post found two dips. It now starts where AVDD first reaches the dip level.

POR_N judged on a falling edge
   The check of POR_N high with AVDD below 1.5 V first applied at once on a falling AVDD, which asks the reset to assert within the 100 ns and 0.5 us edges of the dip and collapse cases. A dip shorter than 2 us need not assert POR_N, so POR_N may now lag AVDD by 2 us after it was last at 1.5 V or above. A test checks that a 1.5 us lag passes and a 3 us lag fails.

A planted reset fault read as no value
   With the presence comparator's inputs swapped the reset never releases, and the first por post stopped with an error where the falling threshold on POR_N, the release delay and the lone reset's current could not be read. signoff then counted the row as not measured instead of failed, so the fault was not caught. The post now counts each of those as a failed check and leaves the figure out, and tests cover a reset that never releases on the trip ramps, on the delay ramp and alone.

Dip levels lost between analyses
   The por deck first set the shallow dips' levels from vectors computed after the trip ramps, and the run stopped at ``alterparam dip_low=``. A vector made with ``let`` belongs to the plot of the last ``tran`` and cannot be read after the next one. The levels are now carried as text variables, and the dips deck keeps its bisection state in the constants plot.

A pulse count of 0.99999
   The dips deck counts POR_N pulses as a mean times a count, which came out as 0.99999 for one pulse, and an ``eq 1`` test misjudged a dip of 8.94 us. The post's own replay of the bisection raised on it. The deck now compares with a margin (above 0.5 and below 1.5).

A record name read as a variable
   A file name written as ``$&step.dat`` made ngspice look for a variable named ``step.dat``. The dips deck's step records have no extension.

The 10 ms ramps at 125 C
   At ff the two 10 ms AVDD ramps of the por bench took 170 to 230 s each against 18 s at ss, and set the length of the whole sign-off run. Nearly all of it was Newton iterations in the bias block with AVDD below 0.4 V, where node voltages sit within a few microvolts of each other at the default vntol of 1 uV. A vntol of 10 uV for those two runs alone cut a 10 ms ramp at ff from 159 to 33 s and moved the release by 1.5 us. ``reset`` restores the deck's options, so the ``option`` command goes after it.

A planted reset fault that voided the por run
   With the presence comparator's inputs swapped, POR_N never fell on the trip ramps, the measures of the falling edge failed, and the shallow dips were set with an empty level, an ngspice error that voided the run, so the fault read as no value. The deck now starts both edge times at -1, places the dips from the design's 1.55 V where no edge was found, and the bench lists those two measures in may_fail. The post counts the missing threshold as a failed check, and the faulted run gives 45.

Sign-off run time
   The first whole sign-off run after the reset's dip and collapse cases took 885 s for its rows and 351 s for its faults, against 20 minutes for all of CI. Its CPU time was 90 brown-out runs (2200 s), the three por runs (1480 s), 90 trip runs (1180 s) and the startup bench at ff (430 s). The startup bench's 10 ms ramps take the same vntol as the por bench's (430 to 95 s at ff, same figures). The trip ramps take a 500 ns step in place of 200 ns, which moved the thresholds by 0.2 mV and the hysteresis by 0.15 mV at tt, ss and ff, at half the time. A 1 us step, at a third of the time, passed the nominal runs, but in one of the 30 mismatch samples at ss the threshold comparator's output rose, fell back and rose again within 2 us at the trip, and the post refused the ramp's two crossings. The same sample gave one crossing at 200 and 500 ns. The brown-out ramps take 50 ns in place of 20 ns, which moved the midpoint by 0.05 mV and the hysteresis by 0.1 mV, at half the time. A 100 ns step moved the hysteresis by 0.36 mV at ss and was not taken, and a vntol of 10 uV over the whole por deck saved nothing. The por bench's dips and collapses take 50 ns in place of 20 ns, which moved every assertion and release by 0.05 us or less at tt, ss and ff, and pytest runs beside the sign-off runs.

Divider and range gates
-----------------------

Off-gate leakage grew with width
   Range gates of nfet_01v8 at w = 2 um raised the error of DIV against the ideal ratio at 125 C about seven times over w = 1 um, which points at another model bin. The gates went back to w = 1 um and l = 0.5 um. They carry no DC current, so their on-resistance only adds a few nanoseconds to the DIV time constant.

Leakage figures at default tolerances
   At the default tolerances the operating point showed a ratio error even at tt, which is convergence noise, not leakage. Leakage is read with tight tolerances.

DIV time constant above its budget
   With 1 pF added on DIV the time constant came out above the 50 ns of the budget, because the range 0 source resistance is about 53 kOhm at tt, fixed by the 25 kOhm unit. The budget holds for about 0.75 pF on DIV in all. The step bench settles well inside its row.

Flag driver
-----------

Static current at ff and 125 C
   The first flag driver at l = 0.15 um drew about half of the 1 uA that the whole circuit may draw with EN low, at ff and 125 C. Every device moved to l = 0.3 um.

Input trip too low
   With a 2 um NAND stack the input trip sat well under half of AVDD. Narrowing the stack to 1 um against a 3 um pull-up moved it toward mid-supply.

Decode netlist
--------------

Netlist check and cell choice
   yosys' ``check -assert`` reported inputs used with no driver until the Liberty was read with ``-lib``, and abc picked lpflow, clock-inverter and zero-drive cells until they were excluded. The script now keeps those out and fails on any missing driver or SPICE subcircuit.

EN-low current caught the inrush of the EN edge
   At ff the whole-circuit bench first read more than 1 uA of AVDD current with EN low, because its 2 us window ended on a sample where EN had begun to rise and carried the inrush. The window now ends where EN leaves 1 % of AVDD, and the check takes the mean over the window.

Buffer
------

Input pair in triode at ff with 0.25 V in
   The first mirror load (3.2/7, gm/Id 8) put its diode so high at ff and 125 C that the pair left the saturation region and VOUT missed DIV by tens of millivolts. The mirror W/L rose and the pair's wells went to AVDD, where the body effect raises the pair's threshold.

Offset moving with the input level at ff
   With a 6/5 mirror the diode and the first-stage output sat far apart, so the two halves of the pair saw unequal drain voltages and the offset moved with the input level. A wider mirror brought the two nodes together.

Gain collapse at VOUT 0.25 V at ff
   A 32/0.5 second stage had too little intrinsic gain, and the open-loop gain at VOUT 0.25 V fell well under 70 dB at ff in the loop bench. A 64/1 device, with the pair's headroom restored, raised it.

Pair length shorter than budgeted
   A 4.5/35 pair ran at too low a gm/Id and fell short of the 47 uS that 5 MHz needs at 3 uA a side. The pair is 72/2.5 (180 um2 a device). ``make ota-op`` (doc/ota_op.txt) records gm1 at each corner.

Bias stand-in harsher than the real reference
   Early loop runs used an ideal sink that followed the planned 0.6 and 1.8 times spread of the bias current, which the real reference does not reach, so the early ff figures were pessimistic. The loop bench uses the real reference.

Rz sweep
   The phase margin at ss keeps rising with Rz over 0.6 to 5 kOhm (``make rz-sweep``, doc/rz_sweep.txt) and has no optimum there. Rz is 2.2 kOhm, the smallest value above 1/gm6 at ss, where 1/gm6 is largest. A larger Rz is the reserve against the cost of extraction at ff.

Loop deck pitfalls
   ``meas`` echoes its result as a figure line, so the loop deck finds the unity-gain crossing in its own loop to print only its figures. A deck with no unity-gain crossing exits with code 1 and prints nothing.

Mirror sides at unequal drain voltages
   The first circuit's mirror diode (9/4.5, W/L 2) ran at 4.6 times the current density of the second stage (W/L 64 at 9.3 times the current), so d1 sat 22 to 45 mV above n1 (review finding R21) and the offset moved with the corner. A mirror at the exact density match (W/L 6.9 at l = 2 um) left d1 about as far below n1 at every corner, because the second stage at l = 1 um has the higher threshold. The mirror is 12/3 in two fingers (W/L 4, 36 um2), which holds d1 within 16 mV of n1 at tt, ss and ff (``make ota-op``, doc/ota_op.txt). Shorter mirrors held the nodes as close but raised the buffer's offset in the match bench, and longer ones lowered the mirror pole and cost phase margin at ff in the loop bench.

Dummy gates counted as devices
   The first drawing tied the dummy fingers' gates to the well. LVS keeps a dummy only where its drain, gate and source share one net, so the dummies were counted as extra transistors and the match failed. Each dummy's gate now goes to its own diffusion net (tail for the pair, d1 for the mirror), which keeps it off and lets LVS drop it.

Neighbours listed without a layout
   With malsen_div and malsen_bias listed in the core's analog configuration without a layout, signoff judged the phase-margin row on the schematic. The configuration lists only the drawn core, and the ota bench reads its neighbours' schematics with ``.include``.

Floorplan area
   The first floorplan placed Cc and Rz beside the transistor rows and took 5877 um2. Cc now sits under the overhang of the n-well beside the NMOS rows, with out on met3, for 3952 um2. The phase margin at ff moved by under 0.05 deg.

Current reference
-----------------

Start-up kick into a false state
   The first start-up leg tied the PMOS gate to the reference node. At ss and -40 C the two then held each other in subthreshold, because their thresholds add up to more than 1.7 V. The kick now pulls the PMOS gate towards AVSS, gated by EN.

Narrow-width error on ib_comp
   Output sinks of unequal width (1 um against 2.5 um) left ib_comp well below its ratio. Every NMOS on the reference node is now the same w = 1 um, l = 8 um device.

Leakage with EN low at ff and 125 C
   Off devices at l = 0.15 um in the reference leaked a large part of the 1 uA that the circuit may draw with EN low. The reference's power-down inverters use l = 0.5 um.

ready led by the start-up surge
   The start-up surge, not the settled bias, charged the ready capacitor, so at ff ready rose only about twice as late as the comparator output settled. A weaker kick (w = 0.42 um, l = 8 um) and halved detector currents gave the comparator more time.

No model bin for nfet_01v8 at l = 32 um
   The kit's nfet_01v8 bins end at l = 20 um, so two l = 16 um devices are stacked where 32 um is needed.

Headroom replica read from mirrored sinks
   A first replica compared currents mirrored from the reference node. At low AVDD the beta multiplier collapses and every mirrored current shrinks in the same ratio, so that replica read headroom from about 0.54 V of AVDD, where the comparator itself has none. The replica is now loaded by a res_high_po string, so it asserts only with the bias near its nominal current.

Replica swing at ss and -40 C
   With four resistor segments the replica's output reached only just above its inverter's threshold at ss and -40 C. Six segments give it a full swing.

Decision latch flipping as it closed
   In the AVDD sag to 1.3 V at ff and -40 C, a floating inner node of the latch's clocked feedback inverter shared its charge onto held_b as the latch closed, and BOD changed state. The clocked devices now sit at the rails and the data devices at held_b.

A collapse detector that kept its own state
   The first collapse detector in malsen_bias held its sense node high while released, and that node kept about a third of a volt through 20 us with AVDD at 0 V. On the return it was pulled up with AVDD through its PMOS well junction, so the clear never asserted. A peak memory now empties the sense node, both latches and the delay capacitor while AVDD is near 0 V.

Latches cleared but not the delay
   Clearing only the ready and decision latches left the ready delay capacitor charged, so track came up high at low AVDD and would set ready without the delay. The clear and the peak memory also empty the capacitor.

A tall detector stack too slow when cold
   A detector with five stacked NMOS against an hvt pull-up had a flat DC threshold but carried only picoamperes at its trip at ss and -40 C, so on a 1 ms ramp it released late and never asserted on the way down. A wide hvt PMOS at l = 4 um against two stacked NMOS carries 0.8 nA or more at the trip at every corner.

Detector current at high AVDD
   Above its trip the two-device stack overtook the pull-up again, the clear asserted at 1.9 V and the stage drew several microamperes. Four long series NMOS cap the stage near 0.9 uA at 1.9 V without touching its nanoampere trip current, and the stage is cut with EN low.

Clear too weak at 0.6 V
   At ss on a fresh ramp the clear reached only a fraction of AVDD at 0.6 V, because the sense node cannot fall below the stack's diode voltage and the inverter's NMOS beat its lvt pull-up. A longer NMOS (l = 2 um) and a shorter lvt PMOS (l = 0.5 um) let the clear follow AVDD.

Latches kept through a shallow collapse at -40 C
   At ss a fall of AVDD to 0.5 or 0.3 V in 0.5 us, held 5 to 200 us, left ready and held in their old state, and BOD was high on a healthy rail for about 3 us once AVDD was back above 1 V. The detector's sense node had no discharge path once AVDD was low, and the peak memory, a regular NMOS diode with an hvt trigger, fired only near 0 V. The memory now has an lvt diode and an lvt trigger, a 1 pF capacitor and a long pull-down on its output, so it fires at 0.54 to 0.62 V at ss on 0.5 and 20 us falls.

Clear released late on a cold return
   After a 1 ms fall to 0.58 V at ss the clear released at 1.17 V on a 2 us return, above 1.1 V, because the wide hvt pull-up (w = 16, l = 4) loaded the sense node and charged slowly when cold. A 4/1 pull-up with 40 fF from sense to AVDD releases it at 0.94 V.

Peak memory drained on 20 us falls
   With an l = 1 pull-down on the memory's output, the trigger emptied the peak capacitor into the pull-down while AVDD was still near 0.85 V on a 20 us fall at ss, and the output never rose above 0.06 V. An l = 8 pull-down and a 1 pF capacitor keep the charge for the fall. A stack of diode-connected pull-downs fired in a 1.3 V sag at ff and never released at ss, and was not kept.

Memory holding the clear through the return
   While the memory also pulled the detector's sense node low, the clear at ss released at 1.15 to 1.25 V on 2 us returns whatever the coupling capacitor. That path is gone, and a coupling capacitor of more than 4 um a side stopped the detector asserting on 1 ms falls at ss.

Latches cleared on one side only
   With ready, held and the delay capacitor pulled low by the collapse stage, a fall to 0.5 to 0.6 V at ss still brought held back high on the return, and a 0.6 V level held 200 us after a 20 us fall let ready set again without the delay. At -40 C held_b, ready_b and track kept their old levels, and the fall coupled ready_b below ground. track at 0.6 to 0.7 V kept the decision latch open, so comp drove held_b low, and kept the ready latch's set path on. Diodes from the collapse node to held_b and ready_b loaded it and drained the memory. The collapse node now also pulls track low and, through an inverter, pulls held_b, ready_b, rdyb and trackb high with lvt PMOS, because a regular PMOS barely conducts at 0.6 V and -40 C. They are 1 um long, since a 0.5 um lvt PMOS leaks 82 nA at ff. held is also held low while ready is low.

Memory too weak for slow falls
   With the four lvt pull-ups the memory no longer fired on 100 us falls to 0.6 V at ss, because the peak capacitor drained through the pull-down before AVDD got there. A 0.5/20 pull-down keeps it. On 1 ms falls at ss the detector's clear reached only 0.28 V at AVDD 0.62 V with a 0.42/1 lvt pull-up, and a 0.84/1 device lets it assert at 0.71 V.

No operating point for a long nfet at ss
   An nfet_01v8 of w = 0.42 um and l = 20 um failed its operating point at ss with every terminal at 0 V, so the detector's long devices are 0.5 um wide.

Comparator
----------

Second stage switching at the balance point
   With a 2:1 second-stage ratio the output switched before the first stage flipped, which pulled the midpoint well under 0.4 V. A 4:1 ratio makes the second stage read the latched state.

Hysteresis too large
   A pair of W/L = 4 with a cross-coupled ratio of 1.25 gave several times the hysteresis of the target. A wider pair (w = 40 um, l = 2.5 um) and a ratio of 1.15 brought it into the 10 to 20 mV target at tt.

Input pair in triode at ff and 125 C
   With the pair's well tied to its tail, the lvt threshold fell below the load diode voltage, the hysteresis collapsed and the output hung near mid-supply. The well now goes to AVDD, where the body effect raises the threshold.

Output sitting high without bias
   A common-source second stage with no bias lets its load hold the output high, which is the pulse at enable that a flag gated only by the bias current would pass. A weak keeper holds the second-stage node high with no bias, so the output inverter sits low.

Decode bench and flow
---------------------

Reset test refused by Icarus
   The first reset test printed the bits it had checked through a part select whose width was an argument of the check task, and Icarus refuses a part select that is not constant. The task now builds the printed bits one at a time.

ngspice waiting for ever on a missing Icarus module
   With the compiled module of d_cosim missing, Icarus reported that it could not open the file. ngspice then either ran on with every drive at 0 V or waited without end, which it did in three of five trials of the logic deck, once for over 10 minutes. The bench script now compiles the module into the run folder and stops before ngspice starts if it is missing, and drives at 0 V would fail the truth table. The complete deck ran 20 times with no wait and the same checks.

Flow hung in synthesis
   On a fresh machine three whole runs stopped in the flow's synthesis (two of ``.ci/run``, one of ``make run``). ABC had written its output and echoed its end marker while Yosys still waited for it, both idle, until they were killed. flow/run exported TMPDIR under its run folder, which undid signoff's own setting of TMPDIR to the system temporary folder, and Yosys's ABC hangs on a long TMPDIR. flow/run now leaves TMPDIR as signoff sets it, and the flow bench has a bound of 5 minutes (``minutes`` in signoff/malsen.toml), a few times its normal run, so a hang fails there and says so.

Verilog-A model
---------------

A parameter named slew
   OpenVAF refuses ``slew`` as an identifier, because it is a keyword of Verilog-AMS. The buffer's slew-rate parameter is ``slew_rate``.

Loop gain missing from the buffer deck
   The buffer deck first read its output limits with ``save v(out_open)``, and that save list still held when the double-injection AC runs came next, so ``v(inn)`` and ``i(vprobe)`` did not exist. The deck now saves those vectors before the AC runs.

A step at time zero in the slew record
   The buffer deck's DIV source carries ``dc 0.4`` for the operating point of the AC runs, and the transient then started from that value while the PWL began at 0.25 V, so the record opened with an extra falling edge. The deck sets the dc value to 0.25 V before the transient.

Slow dc sweep of the top cell
   Under the settings that signoff gives ngspice (``ngbehavior=hsa``), every point of a dc sweep of the transistor top cell goes through dynamic gmin stepping. With 5 mV steps the comparison of model and transistors took 2 min 44 s at tt on its own. The sweep now takes 20 mV steps in range 0 and 25 mV steps in range 1, and the whole model bench took 71 s at tt and 97 s at ss.

Model flag late on slow ramps
   With a comparator time constant of 100 ns in the model, the state node lingers near its fold, and on the 1 ms ramps of ``make model-ramps`` BOD rose at DIV of 0.3915 V and fell at 0.4085 V against trips of 0.392 and 0.408 V. At 20 ns the same ramps gave 0.3919 and 0.4081 V, and 20 ns is the default.

Model's ready latch set early
   The set point of the model's ready latch was placed on the wrong side of the latch's fold, so ready rose once the delay node reached about 0.27 instead of 0.5. With the tt parameters of the model bench, the transient of ``make model-ramps`` also stopped at 1.89 us on a time step too small at BOD. With the sign corrected, BOD on a failing rail rose 2.05 us after EN for a 2.0 us ready delay, and both ramp records ran.

POR_N never released in the model
   The model's presence check used the 20 mV logic width, but a valid VREF clears 3/16 of AVDD by only 62 mV at 1.8 V, so the delay node settled far below its threshold. The presence check has a 2 mV width and the reset's state node a sharp logistic.

Keywords as node names
   OpenVAF refuses ``release``, ``wait`` and ``above`` as names, because they are keywords of Verilog-AMS. The model's reset nodes are ``reset_state`` and ``reset_delay``.

Weak tests of the reset extraction
   A current settling with a long time constant still passed the first settling test, and a record with ``above`` and POR_N swapped still gave the right thresholds, because the rate correction removes any pure delay. The tests now use a 10 % step inside the window, and delay cases at 10 and 40 us with thresholds far enough apart that the wrong one shifts the delay.

Power-on reset
--------------

Reference resistor coupled up by a fast ramp
   The first nanoampere reference was an NMOS beta multiplier whose resistor was a stack of 32 triode NMOS with their gates on AVDD. On a 1 us AVDD ramp the gate capacitance of the stack coupled its channel above the gate of the K = 8 device, and the loop fell back to zero current. The reference is now a PMOS beta multiplier whose resistor is a stack of eight triode PMOS with their gates on AVSS, so an AVDD edge moves gate and channel together.

Start-up stuck below the PMOS threshold
   Two NMOS diodes from bias_p to bias_n, the first start-up, stopped pulling once bias_p was two NMOS thresholds above bias_n, while the pfet_01v8 mirror still had only 0.4 to 0.5 V of gate drive. The reference then crept up over hundreds of microseconds at tt and did not start at ss and -40 C. A 1 pF kick capacitor on bias_p started it, but held the mirrors far above their current for several microseconds after a fast ramp, and the release delay ran well under its 5 us minimum. The kick now reaches bias_p through a diode-connected NMOS and a fifth-size copy of it, the bias devices are a quarter of their first area so the bias settles faster, and the delay capacitor is larger.

Comparators too slow at nanoamperes
   With 64 um2 input devices, 40 um2 mirror loads and a 17 nA tail, the threshold comparator lagged AVDD by tens of microseconds on the trip ramps, so both thresholds read far apart. The pair is 36 um2 a device, the loads 16 um2 and the tail 34 nA.

Falling threshold under 1.5 V
   The first hysteresis tap at 17/64 put the falling threshold at 1.506 V nominal, and the comparator's lag on slow ramps took POR_N low only below 1.5 V. The unit above tap16 is split into two half units, and the comparator senses their midpoint (33/128) once above, for a falling threshold near 1.55 V and about 50 mV of hysteresis.

State kept through an AVDD collapse
   With AVDD at 0 V for 20 us, the delay capacitor, POR_N's 100 fF load and the output logic kept about half a volt, and on the return POR_N rose with AVDD well below 1.5 V at ss. Gate-on-AVDD lvt PMOS discharges emptied the nodes only to about one lvt threshold at ss and -40 C, and an lvt pull-up in the done inverter drew a quarter of a microampere at ff against a delay node held below AVDD by leakage. A capacitor-coupled hold on the rising edge still left POR_N above half of AVDD at ss just above 0.7 V, because the hold node itself starts from the junction clamp after the falling edge. The fix is a peak memory: a capacitor charged to a threshold below AVDD turns on NMOS discharges of the delay and POR_N as soon as AVDD falls below it by another threshold, and keeps them on while AVDD stays down. It has no static current, since its pass device sees a negative gate drive while AVDD is up.

Release drawing current at ss and 125 C
   At the crossing of ss with 125 C and 1.7 V, the top bench found 1.9 uA of AVDD current with EN low (``make crossings``). The reset's delay node rises through the done inverter's threshold at nanoamperes, and that inverter, with its lvt pull-up, drew 1.6 uA for the microseconds of the crossing, which fell inside the top bench's EN-low window. A weak PMOS fed back from done_b now snaps the delay node to AVDD once the inverter starts to switch, and the same bench then found no failed check.

POR_N high through a deep dip at ss
   A dip of AVDD to 0.75 V for 2 us with a 0.1 us fall left POR_N above half of AVDD for 2.09 us at ss, and a dip to 0.7 V for 5.1 us. Nothing emptied the delay capacitor, because the comparators had no supply and the edge-coupled hold started from a junction clamp. A low-AVDD stage now compares a tap at 17/64 of AVDD, through a PMOS, with a copy of the reference's sink current. Once the tap can no longer carry it, the stage empties the delay, resets the done detector and pulls POR_N low, 0.1 to 0.4 us after AVDD passes 1.2 V. On a fast fall bias_n keeps its charge, so the sink still works. On slow falls the sink fades with the bias, and the threshold comparator asserts POR_N first.

An lvt pull-up in a starved done detector
   A current-starved done detector with an lvt pull-up tripped 50 mV below AVDD at ff and 125 C, where that device passes 19 nA with 50 mV of gate drive. The delay grew to 31 us and the settled current rose by 0.1 uA. The detector's first PMOS is a regular device.

One starve node for two stages
   Two detector stages sharing one starved source let the source follow the delay node and held done at 0.5 V, and the current crept up to about 1 uA before the release at ff. Each stage has a sink of its own.

Release pulse without the edge-coupled hold
   With the hold removed, a 0.1 us return from 0 V at ss put a 50 ns pulse to 1.03 V on POR_N. A smaller hold (50 fF) is kept and also resets the done detector.

Slow start after a slow collapse
   After a 1 ms fall to 0.58 V held 20 us at ss, POR_N was released 64 us after a 2 us return, and a re-ramp from 0.5 V released after 38 us. bias_n kept its charge through the collapse, the return edge lifted bias_p to about 1.0 V through the PMOS gate capacitance, and m3 then pulled the 0.6 pF bias_p node down at about 10 nA. An lvt NMOS that ties bias_p to bias_n while the low-AVDD stage is asserted took the 0.5 V re-ramp to 23 us, but the slow collapse got worse, because the kick node sank to its junction clamp during the millisecond fall and the return lifted it only to 0.49 V. An lvt sink on the kick node, gated by bias_n, keeps it near 0 V, and every return now releases 12 to 25 us after AVDD is back.

Current after the ramp from the start-up kick
   The reset alone drew 1.07 to 1.38 uA averaged over the first microsecond after a 1 us AVDD ramp, against the 0.8 uA of its peak row, and the release itself 0.5 to 0.7 uA. Ammeters at ff gave 235 nA in the string, 205 nA from the 1 pF kick capacitor discharging, 183 nA charging the triode stack, and about 100 nA in each of the four comparator tails, because the kick had pulled bias_p to 0.88 V against 1.14 V settled. Attempts that missed, at ff with the reset alone: a 0.5 pF kick (0.91 to 1.20 uA), a 0.25 pF kick (0.90 to 1.09 uA, and no start at ss with a stronger pull), no kick pull-down (1.73 uA), a series lvt PMOS in the kick path (1.44 uA), a kick clamp from bias_p to a string tap (no start at ss), a filtered copy of bias_p on the tails (no start at ss, or comparators stalled in crowbar at 2.28 uA), starved comparator inverters (the crowbar moved to the next gate, up to 6.5 uA), a shorter triode stack on a string tap (no release within 40 us at ss), and every bias device at l = 1.68 or 2 um (0.97 to 1.32 uA). The tails and the delay source now copy a diode fed from bias_n through a copy of m4, which rises only once the stack has charged, so these currents come up from below. With a 0.5 pF kick whose pull is half of its diode, and a switched pull-up of a fifth of m1 on the presence and headroom comparators' outputs to keep them out of the next gate's crowbar region on a slow start, the peak is 0.60, 0.61 and 0.77 uA at tt, ss and ff, at ff on the release itself. The release delay after a 1 us ramp grew from 18 to 20 us to 23 to 31 us.

A 44 ns POR_N pulse after a short deep dip
   The dips record found POR_N pulses of 30 to 40 ns at ss after dips of 0.18 to 0.35 us, 150 to 200 mV below the falling threshold. The 0.1 us return lifted the hold node through its capacitor, which pulled POR_N and the done node low and drained the delay capacitor from 1.47 to 0.62 V, and done then recovered at once. Every cause of a reset (ok_b, the low-AVDD stage, the hold and the collapse memory) now sets a latch, clr, which empties the delay, resets done and holds POR_N low. It clears only once every cause has gone and the delay is below an lvt threshold, so any assertion of POR_N runs the whole delay. Its inverter is a stack of two lvt PMOS, because a single 0.42/0.5 device leaked 82 nA at ff.

Release at the limit on a slow ramp at ss and 125 C
   With the tails on their own diode the release delay grew, and at the crossing of ss with 125 C and 1.7 V the startup bench's 10 ms ramps released POR_N 49.8 and 50.2 us after AVDD passed the rising threshold (``make crossings``, then the startup records at that corner), against 50 us. The delay capacitor went from 0.25 to 0.19 pF, which gives 41.8 and 42.3 us there and 22.1, 29.2 and 18.9 us after a 1 us ramp at tt, ss and ff.
