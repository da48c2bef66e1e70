Design review
=============

The plan was reviewed before any design work, from the requirements and the plan alone. Each finding below is a failing case worked through the plan, with its severity, the fix taken and the run that covers it. Cases R16 and R17 came from a second reading of the plan. Each was then run on the circuit, as the last column says.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - An 80 um2 input pair at L = 0.35 um gives gm1 near 78 uS, which doubles the GBW and leaves about 48 deg of phase margin at tt and 42 deg at ff.
     - serious
     - Cc = 1.5 pF, gm1 = 47 uS for 5 MHz, pair near an inversion coefficient of 2 with L of 4 to 5 um.
     - loop bench at three corners (phase_margin), Rz sweep at ss
   * - DR2
     - The phase-margin budget left out the first-stage node, the gate load of the inverting input on VOUT and the mirror doublet, which bring ff near 57 deg before extraction.
     - serious
     - gm6 = 450 uS, and the budget carries the non-dominant pole and the doublet.
     - loop bench at ff
   * - DR3
     - An 8 mV comparator offset plus 3 mV drift uses 11 of the 12 mV trip budget, so a 30-sample estimate fails about one run in five.
     - serious
     - Comparator offset 3 sigma of 6 mV or less and drift of 2 mV or less.
     - bod bench, 30 samples at each corner (bod_trip)
   * - DR4
     - The binned models give a pfet_01v8_lvt pair of 80 um2 up to 7.3 mV of offset with its mirror, against 7.5 mV.
     - serious
     - 150 um2 or more a device, mirror adding 2 mV or less.
     - match bench (offset)
   * - DR5
     - At ff and 125 C the second stage carries 1.8 times its current and drops into triode with VOUT at 0.25 V, so the open-loop gain falls to 45 to 55 dB and the follower error uses the whole linearity row.
     - serious
     - M6 at gm/Id of 16 or more, and the loop bench prints the open-loop gain at VOUT 0.25 V.
     - lin bench at ff, loop.gain_db
   * - DR6
     - With 20 mV of hysteresis BOD is correctly high at DIV = 0.412 V, which a plain window check counts as an error, and the 100 fF flag lags DIV.
     - serious
     - BOD is judged only while DIV is 40 mV or more from 0.4 V and has stayed there for 2 us.
     - top bench (function_tt, function)
   * - DR7
     - A ratio-only model ignores the 200 kOhm string behind the 1 kOhm source and lands 3 mV from the transistors at 1.2 V.
     - serious
     - The model carries the string's input resistance from the block run at each corner.
     - model bench (model_agreement), which extracts r_string at each corner
   * - DR8
     - With EN low the loop sits at zero current, where an ungated start-up leg conducts against the power-down switch.
     - serious
     - The start-up leg is gated by EN.
     - top bench, AVDD current and VOUT with EN low
   * - DR9
     - Without bias the comparator output sits high, so BOD = out AND EN pulses at every enable.
     - serious
     - BOD = out AND ready, and the comparator output is low with no bias.
     - top and startup benches
   * - DR10
     - A pfet_01v8 comparator pair leaves under 0.1 V for its tail at ss, -40 C and 1.7 V.
     - serious
     - The pair is pfet_01v8_lvt, about 100 um2 a device.
     - bod bench at ss
   * - DR11
     - The decode has no clock, so the flow's slacks are not finite figures.
     - minor
     - A virtual clock with input and output delays.
     - flow bench (flow_setup, flow_hold), with -min and -max input and output delays
   * - DR12
     - With AVDD at 0 V the range-gate PMOS junctions conduct about 8 uA from the 1.0 V tap into AVDD at VSENSE = 2.0 V.
     - minor
     - None needed for the monitor itself. The power-on reset will see it.
     - ``make unpowered`` (doc/unpowered.txt): 4.1 uA at tt, 1.9 uA at ss, 8.0 uA at ff
   * - DR13
     - A wake time counted from the start of the AVDD ramp fails for any ramp slower than 20 us.
     - minor
     - The wake time counts from AVDD crossing 1.7 V, and from EN rising.
     - startup bench
   * - DR14
     - The DIV time constant with the string's distributed capacitance and the gate loads is 30 to 40 ns, not under 20 ns. The ratio budget had used the older resistor model.
     - minor
     - The budget allows 50 ns with 1 pF or less on DIV. The ratio is taken from the combined models.
     - step and match benches
   * - DR15
     - The 90 bod runs dominate CI time, and a fault aimed at a mismatch row would rerun 90 samples.
     - minor
     - The bod bench keeps DIV within 0.36 to 0.44 V with short ramps, and faults are aimed at short benches.
     - CI run time
   * - R16
     - With VSENSE = 1.0 V in range 0, EN rises. ready rises as the mirror starts, while the comparator tail is still charging and its second stage still pulls its output high, so BOD pulses on a healthy rail. The top bench then only looked for a rise before ready, when the AND gate makes one impossible.
     - serious
     - A keeper holds the comparator output low with no bias, and ready waits for a delay, a current race into a MIM capacitor, that outlasts the comparator's own settling (since R18 also for its headroom). The top bench counts any BOD high after an EN rise or an AVDD ramp while the selected tap has stayed above 0.45 V.
     - top bench, whose check also covers the AVDD ramp once AVDD is above 1 V, and tests of those checks.
   * - R17
     - A comparator with no hysteresis reads a positive hysteresis on any finite ramp, because the flag delay shifts the rising trip up and the falling trip down, so the row could never fail.
     - serious
     - Both trips are read on a fast and a slow ramp and corrected to zero slope. DIV is then held at the midpoint, approached from each side, and the hysteresis is reported negative unless BOD keeps its two states.
     - bod bench, the planted fault weak_cross_coupled_load, caught in every sign-off run, and tests of the trip measurement on a comparator with no hysteresis

Review of the first circuit
---------------------------

The landed circuit was reviewed by simulation and by reading its netlists and waveforms, and the changes to ready and DIV were read once more. The cases below carry the labels on from the table above. Figures in the failing-case column are those of the first circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - ready was a delay alone. With EN tied to AVDD it rose at AVDD of 0.67 V on a 10 ms ramp at ss, 125 C and 1.7 V, where the comparator has no headroom, so a slow ramp gives a false BOD on a healthy rail or misses a failing one.
     - serious
     - ready is a latch, set once the delay has run with headroom present and cleared only by EN low. The headroom check is a replica of the comparator's tail and input device at VREF, at twice the tail's current density and a quarter of the input width, loaded by a res_high_po string, so it also needs the bias near its nominal current. It asserts at AVDD of 1.02 to 1.38 V over the corners and crossings, where the comparator decides right from 0.86 V or less.
     - startup bench with 100 us and 10 ms ramps on a healthy and a failing rail, and ``make avdd-sweep`` (doc/avdd_sweep.txt), which prints the AVDD margin between ready's set condition and the comparator's first right decision at every corner and crossing
   * - R19
     - Both range gates were open with EN low, so DIV floated to 0.10 to 1.05 V on the input gates during the AVDD ramp and EN-low windows.
     - serious
     - The gate that RANGE selects stays closed with EN low. EN resets the enables and the bias only.
     - top bench, which checks DIV against its tap with EN low
   * - R20
     - VOUT ran 48 to 151 mV past its settled value after EN rose, partly because DIV started from its floating value.
     - moderate
     - R19, and the top bench prints the enable overshoot as a figure with no row.
     - top bench (top.enable_overshoot_mv) and startup bench
   * - R21
     - The buffer's mirror diode ran at 4.6 times the current density of the second stage, so d1 sat 22 to 45 mV above n1 and the offset moved by 0.47 mV over the range at ff and 1.7 V.
     - moderate
     - The mirror is 12/3 in two fingers. The exact density match left d1 25 mV below n1, from the threshold difference between l = 3 um and the second stage's l = 1 um, so W/L 4 holds d1 within 16 mV of n1 at every corner.
     - ``make ota-op`` (doc/ota_op.txt), match and lin benches at ff, ``make crossings``
   * - R22
     - The comparator keeper's gate was at AVSS, so its current was set by process (0.36 to 0.81 uA) against the 0.3 uA of its comment.
     - moderate
     - The keeper is three w = 0.42 um, l = 20 um PMOS in series, which carry 0.12 to 0.27 uA over the corners against a stage current of 2.9 to 5.9 uA.
     - bod bench at tt, ss and ff. The keeper currents are from operating points that are not kept.
   * - R23
     - The comparator input device is in triode at DIV 0.25 V at ff, while the trip keeps 95 to 125 mV of margin.
     - minor
     - None needed for the trip. Recorded.
     - bod bench at ff
   * - R24
     - With trapezoidal integration i(vdd) of the top bench swung by 9.4 uA from sample to sample with EN low.
     - moderate
     - The benches that judge current use gear integration.
     - idd and top benches
   * - R25
     - Comments and review figures differed from the circuit (gm6, power-down lengths, keeper and start-up currents, the longest model bin, pd and ps).
     - minor
     - Each comment and table row says what was built. Junction areas follow the kit's formula. Figures that no committed run made were dropped from the documents.
     - reading of cells/ and doc/
   * - R26
     - The step bench stepped at mid-range only, while the second stage is weakest at the bottom of the range and the pair's headroom least at the top.
     - moderate
     - Steps up and down at both ends of both ranges, worst printed as step.settle_ns.
     - step bench at tt, ss and ff
   * - R27
     - An AVDD sag to 1.3 V for 50 us at ss and -40 C on a failing rail: a plain AND of delay and headroom forces BOD low through the sag, and ready returns on recovery with no delay.
     - serious
     - ready is a latch cleared only by EN low, and BOD holds its last state while headroom is lost, following the comparator again only after the delay has run once more.
     - top bench, which sags AVDD on a healthy and on a failing rail and counts any change of BOD through the sag
   * - R28
     - The slow-ramp cases had no figure that could fail, because the wake time counts from AVDD crossing 1.7 V.
     - serious
     - A wrong BOD after AVDD passes 1 V makes that event's wake time count from the 1 V crossing.
     - startup bench, and tests of its measurement with a false BOD on a slow ramp
   * - R29
     - With the range selects following RANGE whatever EN is, a reset test that leaves RANGE unknown sees unknown outputs.
     - minor
     - The reset test drives RANGE to 0 and to 1 with EN low.
     - reset test of the logic bench (logic_reset)
   * - R30
     - With VREF still at 0.1 V when EN rises, the replica needs 0.3 V less AVDD and reads headroom, and the comparator then holds BOD low on a failing rail.
     - minor
     - VREF must be valid before EN rises, as the datasheet states. Not gated.
     - recorded only

Review of the signed-off circuit and of the plan's change
----------------------------------------------------------

The circuit that met every row of the specification was reviewed by simulation and by reading, and the plan changed for a quiet DIV node, latch clearing on AVDD collapse and the power-on reset. That change was read once more against ordinary operation, limits, mode changes and the budgets. Cases R31 to R42 are open and name the work that will close them. Figures in the failing-case column are those of the signed-off circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - DIV, a 37.5 to 50 kOhm node, picks AVDD up through the n-wells of the input devices on it: -17.7 dB from AVDD to VOUT at 1 MHz at tt, and a 200 mV AVDD step in 10 ns moves DIV by 113 mV.
     - serious
     - Input wells on a quiet copy of AVDD. Open.
     - open, to be closed by a psrr bench with a row of -40 dB or less at 1 MHz at every corner
   * - R32
     - A sag to 1.3 V with 20 ns edges on a failing rail kicks DIV on the recovery edge, and BOD is low for 89 ns at tt and 123 ns at ff.
     - serious
     - Same cause as R31. Open. The latch clearing below does not fire in such a sag, which the por bench checks on ready.
     - open, to be closed by a top-bench sag with 20 ns edges counted in top.errors
   * - R33
     - The drawn buffer core has no boundary, no LEF, and pins inside the array.
     - moderate
     - Open.
     - open, to be closed by a LEF and edge pins for every drawn block
   * - R34
     - One dummy a side on the input pair, thin and uneven well margins, open tap strips.
     - moderate
     - Open.
     - open, to be closed by the redrawn pair with two dummies a side and tap rings
   * - R35
     - The mirror dummies' gates load d1 and cost up to 0.5 deg of phase margin.
     - minor
     - Open.
     - open, to be closed by dummy gates on avss
   * - R36
     - The area estimate scales every block by the drawn core's ratio.
     - minor
     - Open.
     - open, to be closed by areas of drawn blocks from their layouts
   * - R37
     - The model agrees with the transistors only at DC. Its comparator time constant is typed, and its step and BOD delays are far from the transistors'.
     - serious
     - Open.
     - open, to be closed by model bench figures for a step and a BOD step
   * - R38
     - The model had no supply: VOUT 0.373 V at VSENSE 1.0 V with AVDD and EN at 0 V, where the transistors give about 0 V, and no AVDD current.
     - moderate
     - An AVDD-valid term gates the model's outputs and a collapse term clears its latches. The model draws its EN-high current, extracted from an idd-like run, and its EN-low current, extracted from the reset alone, both at the corner judged.
     - model bench at tt, ss and ff (model_agreement), tests of the supply extraction
   * - R39
     - The model's output resistance is typed in.
     - moderate
     - Open.
     - open, to be closed by an impedance run of the buffer's block bench
   * - R40
     - The 1000-point record shows only the model's arithmetic.
     - minor
     - Open.
     - open, to be closed by an offset fitted against VOUT
   * - R41
     - About 45 datasheet figures are typed in from runs that are not kept.
     - moderate
     - Open.
     - open, to be closed by a generator of the datasheet's tables
   * - R42
     - The logic bench's comment on Z is wrong, and the bench runs the model on typed defaults.
     - minor
     - Open.
     - open, to be closed by a true comment and a fresh tt card
   * - R43
     - The flow hung in synthesis on a fresh machine, because flow/run set TMPDIR under its run folder and Yosys's ABC hangs on a long TMPDIR.
     - serious
     - flow/run leaves TMPDIR as signoff sets it, and the flow bench has a bound of 5 minutes.
     - flow bench in ``signoff run signoff/malsen.toml`` (flow_violations, flow_setup, flow_hold)
   * - R44
     - With EN tied to AVDD, VSENSE 0.7 V and AVDD at 0 V for 20 us while the rail recovers to 1.0 V, BOD came back falsely high for 2.5 us at tt and 3.0 us at ss.
     - serious
     - A collapse detector in malsen_bias, with no bias, clears ready, the decision latch and the delay capacitor below 0.73 to 0.98 V of AVDD, and a peak memory empties them while AVDD is near 0 V.
     - por bench collapse case at tt, ss and ff (por_function_tt, por_function)
   * - R45
     - A presence check at AVDD/8 lets a late VREF release the reset at 0.265 V, where BOD trips at a 0.53 V rail.
     - serious
     - VREF is present above 3/16 of AVDD, a tap of the reset's own string. A low VREF moves the threshold with it, as the datasheet states.
     - por bench with VREF at 0 V, at 0.1 V and ramping late
   * - R46
     - Every AVDD sag to 1.3 V asserts POR_N, and a system whose POR_N resets the logic driving EN loses BOD for the sag, the delay and the wake.
     - moderate
     - The datasheet's sequencing says BOD holds through a sag only while EN stays high.
     - datasheet, Supply and sequencing
   * - R47
     - The EN-low limit of 1 uA less 0.18 uA of leakage at ff leaves 0.82 uA, and a reset of 0.5 uA at tt can reach 0.78 uA at ff.
     - serious
     - por_current at 0.6 uA at every corner beside por_current_tt at 0.5 uA, a design target of 0.35 uA at tt, and the reset's logic at l of 0.3 um or more.
     - por bench (por_current_tt, por_current), top bench EN-low current at three corners
   * - R48
     - One low-AVDD stage cannot both hold POR_N until the reset's comparators decide and clear MALSEN's latches without firing in a 1.3 V sag.
     - serious
     - The latch clearing is a stage of malsen_bias with its own threshold between 0.6 and 1.1 V and a peak memory. POR_N's own hold is separate: a headroom replica, a capacitor-coupled hold on a rising AVDD and a peak-memory discharge of the delay and POR_N.
     - por bench (ramps, dip, sag judged on ready, collapse)
   * - R49
     - A reset rising at 1.70 V and falling at 1.68 V meets the window but cannot release on a 1.7 V supply, and ripple asserts it.
     - serious
     - Design targets of 1.65 V rising and 1.63 V falling over 3 sigma. por.errors fails where POR_N is not high after the delay with AVDD at 1.7 V, or falls under 50 mV of ripple on the corner's own supply.
     - por bench ramps and ripple, por_trip bench with 30 samples at tt, ss and ff (por_rise, por_fall, por_hysteresis)
   * - R50
     - EN tied to AVDD, a failing rail recovering during the event, AVDD falling to 0.3 to 0.75 V in 0.5 us at ss: ready and the decision latch come back in their old state, and BOD is high on a healthy rail for about 3 us after AVDD passes 1 V.
     - serious
     - The bias block's own collapse stage, with no bias, has an lvt peak memory (1 pF, lvt diode and trigger, long pull-down) beside the detector, and it clears both sides of the ready and decision latches and of the delay's inverters. Runs of falls of 0.5 us, 20 us, 100 us and 1 ms to 0 to 0.6 V, held 5 and 200 us, cleared both latches at tt, ss and ff, and the clear released by 1.04 V at those corners.
     - por bench collapses to 0.5 V for 5 us and to 0.3 V for 20 us after 0.5 us falls, at tt, ss and ff (por_function_tt, por_function)
   * - R51
     - A dip to 0.75 V for 2 us or to 0.7 V for 5 us with a 0.1 us fall at ss: POR_N stays above half of AVDD through the dip, and a 1 us return puts a release pulse on it at 1.05 V.
     - serious
     - A low-AVDD stage in the reset compares a tap at 17/64 of AVDD with a copy of the reference's sink current and sets a reset latch, which empties the delay and holds POR_N low until the delay has run again. The reference's restart after a return is forced by tying bias_p to bias_n while that stage is asserted.
     - por bench deep dips to 0.75 V for 2 us and to 0.7 V for 5 us with 0.1 and 1 us returns, judged by the 1.2 V rule (por_function_tt, por_function)
   * - R52
     - Shallow dips were asked to assert POR_N with no overdrive named, and only a dip to 1.3 V was tried.
     - moderate
     - POR_N must assert for 2 us at 100 mV and 5 us at 50 mV below the falling threshold. The shortest dip seen against its depth is recorded and plotted.
     - por bench shallow dips at every corner, ``make por-dips`` (doc/por_dips.txt, doc/plots/por_dips.png)
   * - R53
     - Each release drew up to 4.8 uA at ff for 6 us through the done inverter.
     - moderate
     - A three-stage done detector whose NMOS legs are starved to copies of the reference's sink current, with a snap device on its first node. The comparator tails rise from below on a diode fed from bias_n, and the start-up kick is halved, so the current after the ramp stays under 0.8 uA as well.
     - por bench, por.iq_peak_ua (por_current_peak)
   * - R54
     - The comments on xmds and on the headroom replica disagree with simulation, and a fast re-ramp from 0.5 V at ss released 45 to 47 us after the return.
     - minor
     - The comments state the measured currents and levels. The release delay is judged after every return from a dip or collapse.
     - por bench, every dip and collapse (por_function_tt, por_function)
   * - R55
     - The weak-load fault reran the 90-sample hysteresis row in series and set the length of CI.
     - moderate
     - A nominal row on the same figure at tt (bod_hysteresis_nominal, 10 mV or more), at which the fault is aimed.
     - fault weak_cross_coupled_load in ``signoff run signoff/malsen.toml``, CI time printed by .ci/run
   * - R56
     - The old check of POR_N high below 1.5 V fails a shallow dip that asserts in time and asks a deep dip to be answered at once from 1.5 V.
     - serious
     - Inside dips and collapses POR_N must be low from 1 us after AVDD falls below 1.2 V, judged with AVDD at 0.7 V or above, and stay low until the delay has run. The old check stays for ramps.
     - por bench, tests of the measurement with a pulse on the way back and a 1.5 us response
   * - R57
     - Shallow dips fixed in volts lose their depth when the falling threshold moves.
     - serious
     - The deck measures the falling threshold first and places the dips from it, and the post fails where a dip is more than 2 mV off its depth.
     - por bench shallow dips, tests of the depth check
   * - R58
     - A low-AVDD stage of the reset at 1.25 to 1.3 V driving the latch clear would fire in a 1.3 V sag.
     - serious
     - Only the bias block's collapse stage clears the latches. The reset's low-AVDD stage acts on POR_N and its own delay alone.
     - por bench collapses, top bench sags to 1.3 V (function_tt, function)
   * - R59
     - The collapse cases had no slow fall, in which a charge memory can drain with AVDD.
     - serious
     - A 1 ms fall to 0.58 V held 20 us on a recovering rail at every corner, which the detector catches where the memory has drained.
     - por bench slow collapse (por_function_tt, por_function)
   * - R60
     - A hysteresis row at 10 mV at every corner could fail a comparator inside its design range when cold, and a peak-current row at 1 uA from the start of the ramp counts charging current and breaks the EN-low limit.
     - moderate
     - bod_hysteresis_nominal at tt alone, and por_current_peak at 0.8 uA from the end of the AVDD ramp.
     - ``signoff run signoff/malsen.toml`` (bod_hysteresis_nominal, por_current_peak)
   * - R61
     - A line through the 8 and 2 mV/us readings lands beyond the static trips, as the lag error falls less than proportionally to ramp rate.
     - minor
     - The datasheet calls the hysteresis figures overstated.
     - no bench reads static trips
