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
