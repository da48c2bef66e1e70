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
     - model bench (model_agreement), not built yet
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
     - flow bench, not built yet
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
     - A keeper holds the comparator output low with no bias, and ready is delayed by a current race into a MIM capacitor, so it rises at least 2.7 times later than the comparator output settles at every corner. The top bench counts any BOD high after an EN rise or an AVDD ramp while the selected tap has stayed above 0.45 V.
     - top bench, whose check also covers the AVDD ramp once AVDD is above 1 V, and tests of those checks. In one run at tt of a copy with both the keeper and the ready delay removed, BOD rose to 1.30 V during the AVDD ramp and the top bench counted it. With either one removed, BOD stayed under 10 mV.
   * - R17
     - A comparator with no hysteresis reads a positive hysteresis on any finite ramp, because the flag delay shifts the rising trip up and the falling trip down, so the row could never fail.
     - serious
     - Both trips are read on a fast and a slow ramp and corrected to zero slope. DIV is then held at the midpoint, approached from each side, and the hysteresis is reported negative unless BOD keeps its two states.
     - bod bench, the planted fault weak_cross_coupled_load (in one run at tt it reads -0.16 mV where the slow ramp alone shows +0.8 mV), and tests of the trip measurement on a comparator with no hysteresis
