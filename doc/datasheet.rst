MALSEN datasheet
================

MALSEN is a two-range supply-sense monitor for SKY130. It divides a rail of 0.5 to 1.2 V by 2, or a rail of 1.0 to 2.0 V by 4, with one unbroken string of eight 25 kOhm res_high_po units. The divided node DIV (0.25 to 0.6 V) is buffered by a two-stage Miller OTA into VOUT, which drives the 2 pF sampling capacitor of a SAR ADC. A hysteresis comparator on DIV raises BOD when DIV falls below the 0.4 V reference, which is a rail of 0.8 V in range 0 and 1.6 V in range 1. There is no trim, and every figure is taken before trim.

The blocks are the divider with its range gates (malsen_div), a beta-multiplier current reference with a ready latch and a collapse detector (malsen_bias), the buffer (malsen_ota), the comparator (malsen_comp), the flag driver (malsen_flag), the power-on reset (malsen_por) and a decode of sky130_fd_sc_hd cells (malsen_ctrl). The buffer core is drawn, and the other blocks exist as schematics.

Every figure comes from an ngspice simulation with the PDK's combined models and names its run. Runs of ``signoff run signoff/malsen.toml`` simulate the extracted netlist of the drawn buffer core (capacitance extracted by Magic) with every other block from its schematic. Runs with ``--schematic`` (``make mismatch``) and runs of benches/design.toml (``make pins``, ``make unpowered``, ``make avdd-sweep``) are schematic throughout, with estimated wire loads. The corners are tt (1.8 V, 27 C), ss (1.7 V, -40 C, high resistors and capacitors) and ff (1.9 V, 125 C, low resistors and capacitors). Figures from the Verilog-A model are marked as such.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 10 10 22 30 28

   * - Port
     - Direction
     - Level
     - Load or drive
     - Function
   * - AVDD
     - supply
     - 1.7 to 1.9 V
     - 59.5 uA at tt with EN high, under 0.6 uA with EN low (the power-on reset included)
     - analog and logic supply
   * - AVSS
     - ground
     - 0 V
     -
     - ground and substrate
   * - VSENSE
     - input
     - 0.5 to 1.2 V (RANGE=0), 1.0 to 2.0 V (RANGE=1)
     - 181 to 220 kOhm to AVSS, whatever EN is
     - sensed rail
   * - VREF
     - input
     - 0.4 V
     - 230 to 382 fF, no DC current
     - brown-out reference, valid before EN rises
   * - EN
     - input
     - AVDD logic
     - 4.4 fF (one inv_1 and one buf_1)
     - high enables, low turns every AVDD current off and clears ready
   * - RANGE
     - input
     - AVDD logic
     - 6.5 fF (one inv_1 and two buf_1)
     - 0 divides by 2, 1 divides by 4
   * - VOUT
     - output
     - 0.25 to 0.6 V
     - 2 pF, 22 to 30 Ohm at 1 kHz
     - buffered DIV, pulled to AVSS with EN low
   * - BOD
     - output
     - AVDD logic
     - 100 fF, 1.3 to 2.4 kOhm
     - high while DIV is below the trip and the bias is ready, low with EN low
   * - POR_N
     - output
     - AVDD logic
     - 100 fF
     - low while AVDD is below the power-on threshold and for the release delay after it, whatever EN is

An ngspice deck instantiates the top cell with the port order ``avdd avss vsense vref en range vout bod por_n``.

Operation
---------

The decode closes the range gate that RANGE selects, whatever EN is, so exactly one gate conducts once AVDD is up and DIV always holds its tap. The gates connect a tap to MOS gates only and carry no current, so the ratio depends on resistor matching alone. A RANGE change moves DIV by up to 0.3 V inside the overlap of the two ranges, and VOUT follows like any step.

With EN high the current reference starts through a start-up leg that conducts only while EN is high. A replica of the comparator's tail and input device, biased at VREF, reports headroom once AVDD leaves the comparator room to decide and the bias runs near its nominal current. While headroom is present a delay capacitor charges, and once it has run out ready is set. ready is a latch and only EN low clears it. BOD is the comparator output, passed through a latch that is open while the delay has run and headroom is present, ANDed with ready. If AVDD sags below the headroom level after ready, BOD holds its last state, and it follows the comparator again only after headroom has returned and the delay has run once more. The comparator output is held low while it has no bias, so the flag never pulses at enable or during an AVDD ramp on a healthy rail.

With EN low the reference, buffer and comparator carry no current, VOUT is pulled to AVSS, ready is cleared and BOD is low. The string stays connected and draws VSENSE over its resistance from the rail, because an open string would lift every tap to VSENSE.

A collapse stage in malsen_bias, which needs no bias, clears ready, the decision latch and the delay capacitor after any fall of AVDD to 0.6 V or below. A detector catches slow falls, and a peak memory, charged to an lvt threshold below AVDD, catches fast ones while AVDD is too low for the detector. The stage clears both sides of each latch, and releases by AVDD of 1.1 V on the return. After such a fall BOD therefore starts from the cleared state and waits for the delay, like at power-up. A sag that stays above the stage's threshold, such as one to 1.3 V, keeps BOD's last state.

The power-on reset runs whatever EN is. A string of its own divides AVDD, and its threshold comparator asserts above once the 16/64 tap passes VREF, so the rising threshold is 4 x VREF. Once above, the comparator senses the 33/128 tap instead, which puts the falling threshold about 3 % lower. A second comparator checks that VREF is above the 12/64 tap (3/16 of AVDD), and a replica of a comparator's tail and input device at VREF checks that the comparators have headroom. POR_N rises a release delay after all three hold. When any of them fails it falls at once and a reset latch empties the delay, so every assertion, however short its cause, lasts the whole delay. A self-started nanoampere reference biases the block. On a fast fall a low-AVDD stage pulls POR_N low within 1 us of AVDD passing 1.2 V, before the comparators lose their supply (on a slow fall the threshold comparator has asserted it long before), and a hold on the rising edge and a peak-memory discharge keep it low through an AVDD collapse and its return. These stages act on POR_N alone and never on the monitor's latches.

Transfer and accuracy
---------------------

VOUT follows the ideal division of the VSENSE pin, VSENSE/2 in range 0 and VSENSE/4 in range 1, with the ratio error and buffer offset below. The string loads the rail's source, so a source of resistance Rs gives VOUT = VS x Rstring/(Rstring + Rs)/N, where VS is the source's open-circuit voltage and N is 2 or 4. Every bench drives VSENSE through 1 kOhm, which lowers VOUT by 0.50 % at tt (0.45 % at ss and 0.55 % at ff, from the string resistances under Supply and sequencing). That is 3.0 mV at the top of range 0 at tt. The ratio and total errors below are read at the VSENSE pin and exclude this loading.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - VOUT deviation from the best-fit line, RANGE=0 (mV)
     - 0.0045
     - 0.0028
     - 0.0149
     - ``signoff run signoff/malsen.toml``, extracted core
   * - VOUT deviation from the best-fit line, RANGE=1 (mV)
     - 0.0030
     - 0.0017
     - 0.0110
     - ``signoff run signoff/malsen.toml``, extracted core
   * - VOUT deviation from the best-fit line over 1001 points, RANGE=0 and RANGE=1 (mV)
     - 5.0e-7, 4.9e-7
     -
     -
     - ``make model-linearity``, model with the tt parameters
   * - ratio error, RANGE=0, mean -3 sigma to +3 sigma (%)
     - -0.094 to 0.089
     - -0.080 to 0.093
     - -0.080 to 0.093
     - ``make mismatch``, schematic, 300 samples at tt and 30 at ss and ff
   * - ratio error, RANGE=1, mean -3 sigma to +3 sigma (%)
     - -0.145 to 0.141
     - -0.139 to 0.156
     - -0.139 to 0.157
     - ``make mismatch``, schematic
   * - buffer offset at VOUT 0.4 V, mean -3 sigma to +3 sigma (mV)
     - -5.36 to 5.62
     - -6.25 to 7.00
     - -6.14 to 6.54
     - ``make mismatch``, schematic
   * - buffer offset, mean -3 sigma to +3 sigma, 30 samples (mV)
     - -4.67 to 5.46
     -
     -
     - ``signoff run signoff/malsen.toml``, extracted core
   * - total VOUT error before trim, RANGE=0, worst end of the range, mean -3 sigma to +3 sigma (mV)
     - -5.37 to 5.60
     - -6.23 to 7.04
     - -6.12 to 6.58
     - ``make pins`` from the runs of ``make mismatch``, schematic
   * - total VOUT error before trim, RANGE=1, worst end of the range, mean -3 sigma to +3 sigma (mV)
     - -5.38 to 5.62
     - -6.22 to 7.06
     - -6.11 to 6.60
     - ``make pins`` from the runs of ``make mismatch``, schematic
   * - largest difference of VOUT between the model and the transistors, both ranges (mV)
     - 0.0072
     - 0.0028
     - 0.0217
     - ``signoff run signoff/malsen.toml``, model bench, model against the extracted core

The total error is VOUT minus the ideal division of the VSENSE pin, worked out for each mismatch sample from its own ratio error and offset at both ends of each range (0.5 and 1.2 V, 1.0 and 2.0 V), and the table gives the worse end. The offset is read at VOUT 0.4 V in range 0 and serves both ranges, because the buffer sees the same span of DIV in each. The offset dominates, so the total error is nearly the same in both ranges. The model takes its parameters from block runs at each corner (the model bench) and holds VOUT within the table's difference of the transistors over both ranges. Its string and buffer are linear by construction, so its 1000-point sweep (doc/model_linearity.txt) shows only the simulator's floor, and the linearity of the circuit is the lin bench's. On 1 ms VSENSE ramps with the tt parameters, the model raises BOD at VSENSE 0.7812 V and clears it at 0.8176 V in range 0, and at 1.5625 V and 1.6352 V in range 1, which is DIV 0.3906 V and 0.4088 V in both (``make model-ramps``, doc/model_ramps.txt).

Dynamic characteristics
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - settling of 100 mV VSENSE steps at both ends of both ranges to 1 mV, worst (ns)
     - 166
     - 215
     - 130
     - ``signoff run signoff/malsen.toml``, extracted core
   * - RANGE change to VOUT within 1 mV, RANGE 0 to 1, DIV 0.6 to 0.3 V (ns)
     - 146
     - 208
     - 131
     - ``make pins``, schematic
   * - RANGE change to VOUT within 1 mV, RANGE 1 to 0, DIV 0.3 to 0.6 V (ns)
     - 175
     - 244
     - 123
     - ``make pins``, schematic
   * - wake from EN rising to a settled VOUT and a valid BOD, worst event (us)
     - 1.80
     - 2.62
     - 1.56
     - ``signoff run signoff/malsen.toml``, startup bench, extracted core
   * - wake from AVDD crossing 1.7 V, ramps of 100 us and 10 ms with EN tied to AVDD (us)
     - 0
     - 0
     - 0
     - ``signoff run signoff/malsen.toml``, startup bench, extracted core
   * - phase margin with 2 pF, worst of VOUT 0.25, 0.4 and 0.6 V (deg)
     - 68.9
     - 72.0
     - 63.8
     - ``signoff run signoff/malsen.toml``, extracted core
   * - output noise, 1 kHz to 1 MHz, worst range, estimated from .noise (uVrms)
     - 49.6
     - 44.6
     - 55.1
     - ``signoff run signoff/malsen.toml``, extracted core

The RANGE change is timed from the RANGE edge (2 ns) at its 50 % point, with VSENSE at 1.2 V through 1 kOhm and 2 pF on VOUT. On an AVDD ramp VOUT and BOD are already valid when AVDD crosses 1.7 V. After EN rises VOUT runs past its settled value by 61, 108 and 47 mV at tt, ss and ff (top.enable_overshoot_mv of the top bench in ``signoff run signoff/malsen.toml``), and settles within the wake time above.

Brown-out detector
------------------

The bod bench extrapolates each trip linearly to zero ramp rate from two readings at DIV, on ramps of about 8 and 2 mV/us. Slower ramps read less than that straight line gives, so the extrapolation overstates each trip's distance from the midpoint, and with it every hysteresis figure in this section. No bench reads the static trips. The midpoint is not affected. The hysteresis counts only where BOD keeps both states with DIV held at the midpoint.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - midpoint at DIV, mean -3 sigma to +3 sigma, 30 samples (V)
     - 0.394 to 0.404
     - 0.394 to 0.404
     - 0.395 to 0.404
     - ``signoff run signoff/malsen.toml``, schematic
   * - hysteresis at DIV, least to greatest of 30 samples (mV)
     - 13.9 to 20.4
     - 11.9 to 18.7
     - 14.7 to 20.6
     - ``signoff run signoff/malsen.toml``, schematic
   * - hysteresis at DIV, nominal devices (mV)
     - 18.0
     -
     -
     - ``signoff run signoff/malsen.toml``, schematic
   * - rising trip at DIV, mean -3 sigma to +3 sigma, 300 samples (V)
     - 0.4037 to 0.4136
     -
     -
     - ``make mismatch``, schematic
   * - falling trip at DIV, mean -3 sigma to +3 sigma, 300 samples (V)
     - 0.3857 to 0.3956
     -
     -
     - ``make mismatch``, schematic
   * - hysteresis at DIV, mean and least of 300 samples (mV)
     - 17.9, 14.5
     -
     -
     - ``make mismatch``, schematic
   * - delay from DIV falling through the trip to BOD rising to 50 %, 100 fF (ns)
     - 295
     - 331
     - 253
     - ``make pins``, schematic
   * - delay from DIV rising through the trip to BOD falling to 50 %, 100 fF (ns)
     - 196
     - 215
     - 177
     - ``make pins``, schematic
   * - trip shift per kOhm of VREF source, falling and rising trip (uV/kOhm)
     - -0.10, 0.39
     - -0.06, 0.30
     - -0.22, 0.43
     - ``make pins``, schematic
   * - VREF disturbance when BOD switches, 1 kOhm source (mV peak)
     - 0.051
     - 0.032
     - 0.088
     - ``make pins``, schematic

The delay is measured with a VSENSE step through 1 kOhm (10 ns edge) that moves DIV between 0.43 and 0.37 V, 30 mV either side of VREF. It counts from DIV crossing the trip read on a 3 mV/us ramp in the same run, which at tt lies 2.5 mV beyond the bod bench's mean trip for the falling and 1.8 mV for the rising direction. The shift per kOhm compares the trips read with 1 kOhm and with 101 kOhm in series with VREF. A 101 kOhm source, the largest tried, moved the trips by 43 uV or less. VREF draws no DC current in the models, so its source resistance matters only through the time constant it forms with the VREF load.

The rail trips follow from the DIV trips and the ratio. Taking the 3 sigma bounds of the trip and of the ratio error together (300 samples each at tt), the trips at the VSENSE pin are as follows.

.. list-table::
   :header-rows: 1

   * - Figure
     - RANGE=0
     - RANGE=1
   * - rising trip at the VSENSE pin (V)
     - 0.807 to 0.828
     - 1.612 to 1.657
   * - falling trip at the VSENSE pin (V)
     - 0.771 to 0.792
     - 1.541 to 1.585
   * - midpoint at the VSENSE pin (V)
     - 0.790 to 0.809
     - 1.578 to 1.619
   * - hysteresis at the VSENSE pin, mean and least of 300 samples (mV)
     - 35.9, 29.0
     - 71.8, 57.9

A source resistance in front of VSENSE raises each trip, as seen at the source, by the loading of the transfer above (0.50 % for 1 kOhm at tt).

Power-on reset
--------------

POR_N is low while AVDD is below the rising threshold and for the release delay after it. With VREF at 0.4 V the rising threshold is 1.60 V and the falling threshold 1.55 V. Both follow VREF (4 x VREF and 3.88 x VREF), so a VREF that is present but low lowers them with it. A VREF below 3/16 of AVDD (0.319 V at 1.7 V, 0.356 V at 1.9 V) holds POR_N low at every AVDD, and POR_N rises only after VREF has passed that level and the delay has run. A dip 100 mV below the falling threshold for 2 us, or 50 mV below it for 5 us, asserts POR_N at every corner. Shorter and shallower dips can pass unseen. The dips record (``make por-dips``, the reset alone, schematic, doc/por_dips.txt and the dips curve under Curves) finds the shortest dip that asserts POR_N at 0.95 to 1.2 us for 100 mV and 2.5 to 3.9 us for 50 mV over tt, ss and ff, growing to 15 to 18 us at 10 mV, and no dip that gave a POR_N pulse shorter than the release delay. Once AVDD falls below 1.2 V, POR_N is low within 1 us (from AVDD of 0.7 V, where it is defined). A dip that asserts POR_N holds it low until the release delay has run after AVDD is back above the rising threshold. 50 mV peak to peak of ripple on a supply of 1.7 V or more does not assert it.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - rising threshold, nominal devices (V)
     - 1.6005
     - 1.5999
     - 1.6010
     - por bench, schematic
   * - rising threshold, mean minus and plus 3 sigma of 30 samples (V)
     - 1.570 to 1.636
     - 1.569 to 1.636
     - 1.571 to 1.636
     - por_trip bench, schematic
   * - falling threshold, mean plus 3 sigma of 30 samples (V)
     - 1.582
     - 1.582
     - 1.583
     - por_trip bench, schematic
   * - hysteresis, least of 30 samples (mV)
     - 51.6
     - 51.7
     - 51.7
     - por_trip bench, schematic
   * - release delay after the rising threshold, 1 us AVDD ramp (us)
     - 22.1
     - 29.2
     - 18.9
     - por bench, schematic
   * - release after AVDD is back above the rising threshold, every dip and collapse (us)
     - 14.1 to 22.1
     - 13.4 to 22.7
     - 15.9 to 19.7
     - por bench, schematic
   * - POR_N below half of AVDD after AVDD falls through 1.2 V, dips to 0.75 and 0.7 V (us)
     - 0.14 to 0.15
     - 0.28 to 0.45
     - 0.12
     - por bench, schematic
   * - POR_N below half of AVDD after AVDD leaves the supply, dips 100 mV for 2 us and 50 mV for 5 us below the falling threshold (us)
     - 1.18, 3.33
     - 1.35, 4.05
     - 1.10, 2.69
     - por bench, schematic
   * - supply current of the reset alone (uA)
     - 0.348
     - 0.280
     - 0.422
     - por bench, schematic
   * - current of the reset alone, largest 1 us average from the end of a 1 us AVDD ramp (uA)
     - 0.602
     - 0.607
     - 0.681
     - por bench, schematic
   * - failed checks of the por bench
     - 0
     - 0
     - 0
     - por bench, schematic

The figures come from ``signoff run signoff/malsen.toml``, the event figures from the records that its por bench writes, with the extracted core. The thresholds are read on AVDD ramps of 0.9 and 0.25 mV/us each way and corrected to zero ramp rate, the rising one where the threshold comparator decides and the falling one where POR_N falls. The por bench ramps AVDD from 0 V over 1 us, 100 us and 10 ms with EN low and with EN tied to AVDD, ripples it by 50 mV peak to peak at 1 MHz on the corner's own supply, and holds VREF at 0 V, at 0.1 V and ramping from 0 to 0.4 V over 100 us from 50 us after AVDD. With EN tied to AVDD it then runs these AVDD events:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Event
     - Edges
     - Rail
   * - dip to 1.3 V for 2 us
     - 2 us
     - failing
   * - sag to 1.3 V for 2 us (ready alone judged)
     - 20 ns
     - failing
   * - dips 100 mV below the falling threshold for 2 us and 50 mV below it for 5 us
     - 0.1 us
     - failing
   * - dips to 0.75 V for 2 us and to 0.7 V for 5 us
     - 0.1 us fall, 0.1 and 1 us returns
     - failing
   * - collapses to 0 V for 20 us, 0.5 V for 5 us and 0.3 V for 20 us
     - 0.5 us fall, 2 us return
     - failing, healthy from the collapse on
   * - collapse to 0.58 V for 20 us
     - 1 ms fall, 2 us return
     - failing, healthy from the collapse on

The shallow dips are placed from the falling threshold that the same run measures. A failed check is counted where POR_N is above 0.2 V from AVDD of 0.7 V up to 1.5 V on a ramp, or high with VREF at 0 or 0.1 V, or released before a late VREF has passed 0.3 V and the delay has run. It is also counted where POR_N is low with AVDD at 1.7 V or above once the delay has run, falls under the ripple, or misses an event. In each event POR_N must be low from 1 us after AVDD falls below 1.2 V, or asserted at all in a shallow dip, and must be released once, 5 to 50 us after AVDD is back above the rising threshold. BOD must not change through the 1.3 V dip and must not be high on the healthy rail once AVDD is back above 1 V after a collapse. POR_N is defined from AVDD of 0.7 V.

The reset draws its current whatever EN is, and the whole circuit's AVDD current with EN low includes it. The peak current in the table is the largest average over any 1 us of the reset alone, from the end of a 1 us AVDD ramp through its release. The release delay comes from a nanoampere current into a capacitor, and on slow AVDD ramps the comparators' own lag adds to it.

Pin characteristics
-------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - VOUT closed-loop output impedance at 1 kHz, no load (Ohm)
     - 24.4
     - 30.0
     - 21.8
     - ``make pins``, schematic
   * - VOUT closed-loop output impedance at 1 MHz, no load (Ohm)
     - 390
     - 558
     - 268
     - ``make pins``, schematic
   * - BOD rise time, 10 to 90 %, 100 fF (ns)
     - 1.68
     - 1.23
     - 0.94
     - ``make pins``, schematic
   * - BOD fall time, 90 to 10 %, 100 fF (ns)
     - 1.27
     - 0.94
     - 0.92
     - ``make pins``, schematic
   * - BOD output resistance low, 10 uA into the pin (kOhm)
     - 1.43
     - 1.27
     - 1.71
     - ``make pins``, schematic
   * - BOD output resistance high, 10 uA out of the pin (kOhm)
     - 2.11
     - 2.40
     - 1.94
     - ``make pins``, schematic
   * - VREF capacitance at 1 MHz, with the 20 fF wire estimate (fF)
     - 287
     - 230
     - 382
     - ``make pins``, schematic
   * - VREF DC current (pA)
     - 0
     - 0
     - 0
     - ``make pins``, schematic

The output impedance is read with the 2 pF load taken off and VSENSE at 0.8 V in range 0. A 10 uA load moves BOD by 14.3 mV when low and 21.1 mV when high at tt. EN and RANGE are the inputs of sky130_fd_sc_hd cells, whose pin capacitances come from the Liberty sky130_fd_sc_hd__tt_025C_1v80 (2.30 fF for inv_1 and 2.10 fF for buf_1).

Supply and sequencing
---------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - AVDD current, EN high (uA)
     - 59.5
     -
     -
     - ``signoff run signoff/malsen.toml``, idd bench, extracted core
   * - AVDD current, EN high (uA)
     - 58.7
     - 42.4
     - 84.8
     - ``make pins``, schematic, before the collapse detector was added
   * - AVDD current, EN low, without the power-on reset (nA)
     - 0.48
     - 0.13
     - 184
     - ``make pins``, schematic, before the reset was added
   * - AVDD current of the power-on reset, whatever EN is (uA)
     - 0.348
     - 0.280
     - 0.422
     - ``signoff run signoff/malsen.toml``, por bench, schematic
   * - VSENSE load, string resistance at 0.8 V (kOhm)
     - 199.7
     - 220.0
     - 181.3
     - ``make pins``, schematic
   * - current into AVDD held at 0 V, VSENSE at 2.0 V through 1 kOhm (uA)
     - 4.1
     - 1.9
     - 8.0
     - ``make unpowered``, schematic
   * - current from the rail in that case (uA)
     - 12.1
     - 10.1
     - 15.0
     - ``make unpowered``, schematic

The junction temperature range is -40 to 125 C. The top bench of ``signoff run signoff/malsen.toml`` also checks that the AVDD current with EN low, the power-on reset included, stays under 1 uA at every corner. The collapse detector draws about 0.5 uA at tt with EN high and nothing with EN low.

EN may be tied to AVDD. The startup bench ramps AVDD with EN tied to it over 100 us and 10 ms, on a healthy and on a failing rail, and VOUT and BOD are valid when AVDD crosses 1.7 V at tt, ss and ff.

An EN-low pulse clears ready and restarts the delay. Every pulse tried, down to 3 ns between the 50 % points of 2 ns edges, cleared ready and woke with VOUT settled and no BOD pulse on a healthy rail, at tt, ss and ff (``make pins``, schematic). After the 3 ns pulse ready returned 1.98, 2.54 and 1.47 us after EN at tt, ss and ff, against 2.02, 2.61 and 1.36 us at the first enable of the same run, so the delay runs in full again. Shorter pulses were not tried.

VREF must still be valid before EN rises. With VREF still at 0.1 V the headroom replica needs 0.3 V less AVDD and reads headroom too early, and the comparator then holds BOD low on a failing rail. This is not gated in the circuit. POR_N itself waits for VREF, so a system that raises EN only after POR_N is high meets this rule.

BOD is qualified by POR_N. After any AVDD event that asserts POR_N, BOD is valid again once POR_N is high. BOD holds its state through an AVDD sag only while EN stays high. Every sag to 1.3 V asserts POR_N, so a system whose POR_N resets the logic that drives EN clears ready in the sag and loses the flag for the sag, the release delay and the wake. POR_N high with EN tied to AVDD means that BOD and VOUT are valid, because the release delay is longer than the wake. On the startup bench's AVDD ramps POR_N rises 35.7, 30.3 and 41.5 us after the wake is complete at tt, ss and ff (startup.por_after_wake_us of ``signoff run signoff/malsen.toml``, extracted core).

VSENSE may be present before AVDD. With AVDD held at 0 V the junctions of the range-gate PMOS conduct from the tap into AVDD, as the table above gives for a 2.0 V rail. The monitor itself needs no protection for this case, but a power-on reset on AVDD sees the current.

Verilog-A model
---------------

model/malsen.va is a behavioural view of the top cell for OpenVAF, with the same ports. ``make model`` compiles it into build/model/malsen.osdi, which ngspice loads with ``pre_osdi``, and its instances take the prefix N (``Nmonitor avdd avss vsense vref en range vout bod por_n malsen_model`` with ``.model malsen_model malsen``). The string is its input resistance and two tap ratios behind a Thevenin source, the buffer is its offset and a two-pole response with output limits and a slew-rate limit, and the comparator is a state node with positive feedback whose folds sit on the two trips. ready is a delay node charged while EN is high and AVDD is above the headroom level, followed by a latch that only EN low clears. Below avdd_clear the model reads EN and RANGE as low, clears ready and the decision latch and holds POR_N low, and below avdd_valid it drives no VOUT, so with AVDD at 0 V its outputs sit near 0 V as the transistors' do. It draws idd_on from AVDD with EN high and idd_off, the reset's own current, always. The reset is a state node with hysteresis between por_rise and por_fall, both scaled by VREF over 0.4 V, a presence check at 3/16 of AVDD and a delay node of por_delay. Every default is the tt figure below except por_delay, which defaults to 18.13 us, and idd_off, which defaults to 0.318 uA, so the model runs without a card, but then with a shorter release delay and less current with EN low than the tt figures.

The model bench extracts the parameters at each corner from block runs through the sign-off netlists (``signoff run signoff/malsen.toml``, the buffer as its extracted core, the other blocks from their schematics) and writes them as a card (model.inc) in its run folder.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Parameter
     - tt
     - ss
     - ff
     - Block run
   * - r_string, string input resistance (kOhm)
     - 199.7
     - 220.0
     - 181.3
     - malsen_div
   * - ratio_half, ratio_quarter
     - 0.5, 0.25
     - 0.5, 0.25
     - 0.5, 0.25
     - malsen_div
   * - c_div, capacitance on DIV (pF)
     - 0.263
     - 0.311
     - 0.216
     - malsen_div
   * - offset (mV)
     - 0.20
     - 0.29
     - 0.11
     - malsen_ota
   * - gain, DC (dB)
     - 75.1
     - 74.0
     - 75.1
     - malsen_ota
   * - gbw (MHz)
     - 5.10
     - 3.99
     - 6.75
     - malsen_ota
   * - pole2 (MHz)
     - 14.1
     - 13.0
     - 14.6
     - malsen_ota
   * - slew_rate, rising and falling (V/us)
     - 3.14, 3.29
     - 2.06, 2.20
     - 5.01, 5.05
     - malsen_ota
   * - trip_rise, trip_fall at DIV (V), extrapolated linearly from ramps of about 8 and 2 mV/us as in the bod bench, so each lies farther from the midpoint than the static trip and the model's comparator has the wider hysteresis
     - 0.4087, 0.3908
     - 0.4077, 0.3917
     - 0.4090, 0.3906
     - malsen_comp
   * - ready_delay (us)
     - 1.99
     - 2.60
     - 1.36
     - malsen_bias
   * - avdd_headroom (V)
     - 1.23
     - 1.35
     - 1.06
     - malsen_bias
   * - avdd_valid, AVDD where VOUT first rises (V)
     - 1.06
     - 1.18
     - 0.90
     - top cell on a 100 us AVDD ramp
   * - idd_on, AVDD current with EN high (uA)
     - 59.5
     - 43.0
     - 85.9
     - top cell on a 100 us AVDD ramp
   * - idd_off, the reset's current (uA)
     - 0.348
     - 0.280
     - 0.422
     - malsen_por
   * - por_rise, por_fall (V)
     - 1.6005, 1.5480
     - 1.6000, 1.5475
     - 1.6011, 1.5484
     - malsen_por
   * - por_delay (us)
     - 22.0
     - 29.1
     - 18.9
     - malsen_por

The trips are those of the comparator with nominal devices, read on the model bench's own ramps, so they differ by a few tenths of a millivolt from the bod bench's mismatch means. pole2 is the second pole of a two-pole fit to the loop gain, which lumps the mirror doublet and the zero of Rz. The comparator's time constant (20 ns) is fixed in the model and not extracted, and so are avdd_clear (0.85 V, inside the 0.6 to 1.1 V window of the collapse detector) and the reset comparator's lag, which on the transistors adds several microseconds to the release on slow ramps.

Area
----

The drawn buffer core is 62.6 um by 63.2 um, 3951.6 um2 (malsen_ota.area_um2 from ``signoff run signoff/malsen_ota.toml``). The other blocks are estimates. Each is the sum of w times l over its kit devices in the schematic, scaled by 2.83, the ratio of the drawn core's area to its own device sum. The decode is the sum of its cells' Liberty areas. Routing between the blocks is not included. The scale is that of a transistor layout, so it overstates the resistor strings of malsen_div and malsen_por, which a drawing packs more densely. The reset's string of 64 res_high_po units at w = 0.35 um holds 3136 um2 of device area, the price of 0.2 uA through 9 MOhm; a ratio of matched MOS devices would take less area at the cost of the threshold's accuracy. The figures come from ``make area`` (doc/area.txt).

.. list-table::
   :header-rows: 1

   * - Block
     - Device area (um2)
     - Area (um2)
     - Source
   * - malsen_ota
     - 1398
     - 3952
     - drawn
   * - malsen_div
     - 4941
     - 13963
     - estimate
   * - malsen_bias
     - 1928
     - 5449
     - estimate
   * - malsen_comp
     - 399
     - 1128
     - estimate
   * - malsen_flag
     - 3.6
     - 10
     - estimate
   * - malsen_por
     - 4071
     - 11506
     - estimate
   * - malsen_ctrl
     - 22.5
     - 23
     - Liberty cell areas
   * - total
     - 12763
     - 36030
     - estimate

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Made by
   * - schematic SPICE, one block a file, and the top cell malsen
     - cells/\*.spice
     - written directly as SPICE netlists
   * - decode RTL and its cell netlist
     - rtl/malsen_ctrl.sv, rtl/malsen_ctrl.spice
     - ``make rtl``
   * - drawn buffer core
     - build/layout/malsen_ota.gds
     - ``make layout``
   * - extracted buffer core, flat, with the schematic's port order and net names
     - build/extracted/malsen_ota.spice
     - ``signoff extract signoff/malsen_ota.toml malsen_ota``
   * - Verilog-A model
     - model/malsen.va
     - ``make model``

An ngspice deck that instantiates MALSEN includes the kit's models and standard cells, the block schematics and the top cell. The kit's ``libs.tech/combined/spinit`` goes beside the deck as ``.spiceinit``, and the deck runs from the repository's root. The deck below, with the PDK's path in place of PDK_ROOT, gave VOUT = 0.4976 V, BOD low and POR_N high at tt.

.. code-block:: text

   malsen instantiated in an ngspice deck
   .lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
   .include PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
   .include cells/malsen_div.spice
   .include cells/malsen_bias.spice
   .include cells/malsen_ota.spice
   .include cells/malsen_comp.spice
   .include cells/malsen_flag.spice
   .include cells/malsen_por.spice
   .include cells/malsen.spice

   vavdd avdd 0 1.8
   ven en 0 pwl(0 0 1u 0 1.002u 1.8)
   vrange range 0 0
   vvref vref 0 0.4
   vrail rail 0 1.0
   rsource rail vsense 1k
   xmalsen avdd 0 vsense vref en range vout bod por_n malsen
   csample vout 0 2p
   cflag bod 0 100f
   creset por_n 0 100f

   .option num_threads=1
   .control
   tran 10n 40u
   print v(vout)[length(v(vout))-1] v(bod)[length(v(bod))-1] v(por_n)[length(v(por_n))-1]
   .endc
   .end

To simulate the drawn core, include build/extracted/malsen_ota.spice in place of cells/malsen_ota.spice.

Curves
------

.. figure:: plots/transfer.png

   VOUT minus the ideal division of the VSENSE source, through 1 kOhm, over each range at tt, ss and ff. The slope is the string's loading of the source, and the offset is the buffer's. Generated by ``make plots`` from the lin bench of ``signoff run signoff/malsen.toml`` (extracted core).

.. figure:: plots/linearity.png

   VOUT off its best-fit line over each range. Generated by ``make plots`` from the lin bench (extracted core).

.. figure:: plots/step.png

   VOUT error after 100 mV VSENSE steps up through 1 kOhm at both ends of range 0. The grey band is the 1 mV settling window. Generated by ``make plots`` from the step bench (extracted core).

.. figure:: plots/output_impedance.png

   Closed-loop output impedance at VOUT with the 2 pF load taken off, VSENSE at 0.8 V in range 0. Generated by ``make plots`` from the pins bench of benches/design.toml (schematic).

.. figure:: plots/brownout.png

   BOD against DIV over the slow ramp of the brown-out bench. Generated by ``make plots`` from the bod bench.

.. figure:: plots/bod_delay.png

   DIV and BOD after VSENSE steps through 1 kOhm that cross the trip by about 20 mV, with 100 fF on BOD. Generated by ``make plots`` from the timing bench of benches/design.toml (schematic).

.. figure:: plots/whole_circuit.png

   The whole circuit at tt through the top bench: AVDD ramp with EN high, EN low and high, brown-out in both ranges, a RANGE change, two AVDD sags to 1.3 V on a failing and a healthy rail, and EN low. Generated by ``make plots`` from the top bench (extracted core).

.. figure:: plots/power_up.png

   A 100 us AVDD ramp with EN tied to AVDD on a healthy rail in range 0 at tt: POR_N rises after VOUT has settled and with BOD low. Generated by ``make plots`` from the por bench (extracted core).

.. figure:: plots/por_dips.png

   Shortest AVDD dip, with 0.1 us edges and timed at its depth, that asserts POR_N for the full release delay, against its depth below the falling threshold measured in the same run, at tt, ss and ff. Generated by ``make por-dips`` (the reset alone, schematic), which writes the figures to doc/por_dips.txt.

.. figure:: plots/malsen_ota_layout.png

   The drawn buffer core, 62.6 um by 63.2 um, rendered from build/layout/malsen_ota.gds by ``make layout-plot``. The n-well at the top holds the common-centroid input pair with its end dummies and the 2 um by 2 um PMOS fingers of the bias diode, tail and second-stage load. The NMOS rows below hold the interdigitated mirror, the second stage and the power-down switches, and the MIM Miller capacitor fills the lower right, with Rz beside it.
