MALSEN datasheet
================

MALSEN is a two-range supply-sense monitor for SKY130. It divides a rail of 0.5 to 1.2 V by 2, or a rail of 1.0 to 2.0 V by 4, with one unbroken string of eight 25 kOhm res_high_po units. The divided node DIV (0.25 to 0.6 V) is buffered by a two-stage Miller OTA into VOUT, which drives the 2 pF sampling capacitor of a SAR ADC. A hysteresis comparator on DIV raises BOD when DIV falls below the 0.4 V reference, that is below 0.8 V of rail in range 0 and 1.6 V in range 1.

Every figure here is from a simulation in ngspice with the PDK's combined models. The buffer core is drawn (layout/malsen_ota.py, 62.6 um by 63.2 um, 3951.6 um2 from ``signoff run signoff/malsen_ota.toml``), and the figures that involve it come from its extracted netlist (capacitance from Magic). The divider, reference, comparator, flag driver and decode are simulated from their schematics with estimated wire loads. The corner figures are from ``signoff run signoff/malsen.toml``, the curves from ``make plots``, the mismatch statistics from ``make mismatch`` (doc/mismatch.txt, schematic) and the crossing figures from ``make crossings`` (doc/crossings.txt on the schematic, doc/crossings_extracted.txt with the extracted core).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Range
     - Function
   * - AVDD
     - supply
     - 1.7 to 1.9 V
     - analog and logic supply
   * - AVSS
     - ground
     - 0 V
     - ground and substrate
   * - VSENSE
     - input
     - 0.5 to 1.2 V (RANGE=0), 1.0 to 2.0 V (RANGE=1)
     - sensed rail, loaded by the 200 kOhm string
   * - VREF
     - input
     - 0.4 V
     - brown-out reference
   * - EN
     - input
     - AVDD logic
     - high enables, low turns every AVDD current off
   * - RANGE
     - input
     - AVDD logic
     - 0 divides by 2, 1 divides by 4
   * - VOUT
     - output
     - 0.25 to 0.6 V
     - buffered DIV into 2 pF, pulled to AVSS with EN low
   * - BOD
     - output
     - AVDD logic, 100 fF
     - high while DIV is below the trip and the bias is ready, low with EN low

Operation
---------

The decode closes the range gate that RANGE selects, whatever EN is, so exactly one gate conducts once AVDD is up and DIV always holds its tap. The gates connect a tap to MOS gates only and carry no current, so the ratio depends on resistor matching alone. A RANGE change moves DIV by up to 0.35 V, and VOUT slews to the new value like any step.

With EN high the current reference starts through a start-up leg that conducts only while EN is high. A replica of the comparator's tail and input device, biased at VREF, reports headroom once AVDD leaves the comparator room to decide and the bias runs near its nominal current. While headroom is present a delay capacitor charges, and once it has run out ready is set. ready is a latch and only EN low clears it. BOD is the comparator output, passed through a latch that is open while the delay has run and headroom is present, ANDed with ready. If AVDD sags below the headroom level after ready, BOD holds its last state, and it follows the comparator again only after headroom has returned and the delay has run once more. The comparator output is held low while it has no bias, so the flag never pulses at enable or during an AVDD ramp on a healthy rail.

With EN low the reference, buffer and comparator carry no current, VOUT is pulled to AVSS, ready is cleared and BOD is low. The string stays connected and draws VSENSE/200 kOhm from the rail, because an open string would lift every tap to VSENSE.

VREF must be valid before EN rises. With VREF still low the replica reads headroom at too low an AVDD.

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - VOUT deviation from the best-fit line, RANGE=0 (mV), extracted core
     - 0.0045
     - 0.0028
     - 0.0149
     - 1 max
   * - VOUT deviation from the best-fit line, RANGE=1 (mV), extracted core
     - 0.0030
     - 0.0017
     - 0.0110
     - 1 max
   * - ratio error, RANGE=0, mean -3 sigma to +3 sigma (%), schematic
     - -0.080 to 0.093
     - -0.080 to 0.093
     - -0.080 to 0.093
     - +/-0.5
   * - ratio error, RANGE=1, mean -3 sigma to +3 sigma (%), schematic
     - -0.139 to 0.157
     - -0.139 to 0.156
     - -0.139 to 0.157
     - +/-0.5
   * - buffer offset, mean -3 sigma to +3 sigma (mV), extracted core
     - -5.08 to 4.91
     -
     -
     - +/-7.5 at tt
   * - phase margin with 2 pF, worst of VOUT 0.25, 0.4, 0.6 V (deg), extracted core
     - 68.9
     - 72.0
     - 63.8
     - 55 min
   * - settling of 100 mV VSENSE steps at both ends of both ranges to 1 mV, worst (ns), extracted core
     - 166
     - 215
     - 130
     - 500 max
   * - BOD midpoint, mean -3 sigma to +3 sigma (V), schematic
     - 0.396 to 0.404
     - 0.396 to 0.404
     - 0.396 to 0.404
     - 0.388 to 0.412
   * - BOD hysteresis, least to greatest of 30 samples (mV), schematic
     - 15.4 to 21.4
     - 13.3 to 19.7
     - 16.2 to 21.5
     - above 0
   * - AVDD current, EN high (uA), extracted core
     - 58.7
     -
     -
     - 170 max at tt
   * - output noise, 1 kHz to 1 MHz, worst range (uVrms), extracted core
     - 49.6
     - 44.6
     - 55.1
     - 100 max (stretch)
   * - wake from AVDD crossing 1.7 V or EN rising, ramps of 100 us and 10 ms (us), extracted core
     - 2.04
     - 2.60
     - 1.62
     - 20 max

After EN rises VOUT runs past its settled value by 61, 105 and 48 mV at tt, ss and ff (top.enable_overshoot_mv of the top bench in ``signoff run signoff/malsen.toml``, a figure with no row), and settles within the wake time above. The trips are read at DIV on a fast and a slow ramp and corrected to zero ramp rate, and the hysteresis counts only where BOD keeps both states with DIV held at the midpoint. The noise is an estimate from ``.noise``. The ratio is read at the VSENSE pin, after the bench's 1 kOhm source.

At the crossing corners (ss at 125 C and 1.7 V, ff at 1.7 V and 125 C, ss with low passives, ff with high passives, and ff at -40 C) the lin, loop, step, bod, top and startup benches all meet their rows, on the schematic (doc/crossings.txt) and with the extracted core (doc/crossings_extracted.txt). With the extracted core the lowest phase margin there is 63.8 deg and the lowest open-loop gain at VOUT 0.25 V is 68.0 dB (both ff at 1.7 V), under the plan's 70 dB budget, which is no row. The linearity there is 0.023 mV. The AVDD at which ready's set condition asserts stays above the AVDD from which the comparator decides right by 205 mV or more at every corner and crossing (``make avdd-sweep``, doc/avdd_sweep.txt, schematic).

Curves
------

.. figure:: plots/linearity.png

   VOUT off its best-fit line over each range, with the extracted buffer core.

.. figure:: plots/step.png

   VOUT error after 100 mV VSENSE steps up through 1 kOhm at both ends of range 0, with the extracted buffer core. The grey band is the 1 mV settling window.

.. figure:: plots/brownout.png

   BOD against DIV over the slow ramp of the brown-out bench.

.. figure:: plots/whole_circuit.png

   The whole circuit at tt through the top bench: AVDD ramp with EN high, EN low and high, brown-out in both ranges, a RANGE change, two AVDD sags to 1.3 V on a failing and a healthy rail, and EN low.

.. figure:: plots/malsen_ota_layout.png

   The drawn buffer core, 62.6 um by 63.2 um, rendered from build/layout/malsen_ota.gds by ``make layout-plot``. The n-well at the top holds the common-centroid input pair with its end dummies and the 2 um by 2 um PMOS fingers of the bias diode, tail and second-stage load. The NMOS rows below hold the interdigitated mirror, the second stage and the power-down switches, and the MIM Miller capacitor fills the lower right, with Rz beside it.
