MALSEN datasheet
================

MALSEN is a two-range supply-sense monitor for SKY130. It divides a rail of 0.5 to 1.2 V by 2, or a rail of 1.0 to 2.0 V by 4, with one unbroken string of eight 25 kOhm res_high_po units. The divided node DIV (0.25 to 0.6 V) is buffered by a two-stage Miller OTA into VOUT, which drives the 2 pF sampling capacitor of a SAR ADC. A hysteresis comparator on DIV raises BOD when DIV falls below the 0.4 V reference, that is below 0.8 V of rail in range 0 and 1.6 V in range 1.

Every figure here is from a schematic simulation in ngspice with the PDK's combined models. The corner figures are from ``signoff run signoff/malsen.toml``, the curves from ``make plots`` and the crossing figures from ``make crossings`` (doc/crossings.txt). No block is drawn yet, so there is no extracted figure and no area.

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

With EN high the decode closes exactly one range gate. The gates connect a tap to MOS gates only and carry no current, so the ratio depends on resistor matching alone. The current reference starts through a start-up leg that conducts only while EN is high, and its ready output rises after a delay that is at least 2.7 times the comparator's own settling at every corner. BOD is the comparator output ANDed with ready, and the comparator output is held low while it has no bias, so the flag never pulses at enable or during an AVDD ramp on a healthy rail.

With EN low both range gates are open, the reference, buffer and comparator carry no current, VOUT is pulled to AVSS and BOD is low. The string stays connected and draws VSENSE/200 kOhm from the rail, because an open string would lift every tap to VSENSE. A RANGE change moves DIV by up to 0.35 V, and VOUT slews to the new value like any step.

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - VOUT deviation from the best-fit line, RANGE=0 (mV)
     - 0.0033
     - 0.0011
     - 0.112
     - 1 max
   * - VOUT deviation from the best-fit line, RANGE=1 (mV)
     - 0.0021
     - 0.0006
     - 0.082
     - 1 max
   * - ratio error, RANGE=0, mean -3 sigma to +3 sigma (%)
     - -0.084 to 0.089
     - -0.084 to 0.089
     - -0.084 to 0.089
     - +/-0.5
   * - ratio error, RANGE=1, mean -3 sigma to +3 sigma (%)
     - -0.156 to 0.178
     - -0.156 to 0.178
     - -0.156 to 0.178
     - +/-0.5
   * - buffer offset, mean -3 sigma to +3 sigma (mV)
     - -4.80 to 3.86
     -
     -
     - +/-7.5 at tt
   * - phase margin with 2 pF, worst of VOUT 0.25, 0.4, 0.6 V (deg)
     - 67.9
     - 71.4
     - 62.2
     - 55 min
   * - open-loop gain at VOUT 0.25 V (dB)
     - 74.7
     - 74.4
     - 70.6
     -
   * - settling of a 100 mV VSENSE step to 1 mV (ns)
     - 162
     - 211
     - 121
     - 500 max
   * - BOD midpoint, mean -3 sigma to +3 sigma (V)
     - 0.394 to 0.405
     - 0.394 to 0.405
     - 0.394 to 0.405
     - 0.388 to 0.412
   * - BOD hysteresis, least to greatest of 30 samples (mV)
     - 15.0 to 21.7
     - 12.9 to 19.9
     - 15.9 to 21.7
     - above 0
   * - AVDD current, EN high (uA), ss and ff from ``signoff sim`` of the idd bench
     - 52.3
     - 37.1
     - 76.9
     - 170 max at tt
   * - output noise, 1 kHz to 1 MHz, worst range (uVrms)
     - 48.7
     - 44.9
     - 53.1
     - 100 max (stretch)
   * - wake from AVDD crossing 1.7 V or EN rising (us)
     - 1.76
     - 2.26
     - 1.34
     - 20 max

The trips are read at DIV on a fast and a slow ramp and corrected to zero ramp rate, and the hysteresis counts only where BOD keeps both states with DIV held at the midpoint. The noise is an estimate from ``.noise``. The ratio is read at the VSENSE pin, after the bench's 1 kOhm source.

At the crossing corners (ss at 125 C and 1.7 V, ff at 1.7 V, and each process with the passives of the other) every bench in doc/crossings.txt passes. The lowest open-loop gain there is 69.0 dB (ff at 1.7 V), where the linearity is 0.19 mV.

Curves
------

.. figure:: plots/linearity.png

   VOUT off its best-fit line over each range. The ff curve bends most at the bottom of range 0, where the second stage nears its saturation edge.

.. figure:: plots/step.png

   VOUT error after a 100 mV VSENSE step through 1 kOhm, range 0. The grey band is the 1 mV settling window.

.. figure:: plots/brownout.png

   BOD against DIV over the slow ramp of the brown-out bench.

.. figure:: plots/whole_circuit.png

   The whole circuit at tt through the top bench: AVDD ramp with EN high, EN low and high, brown-out in both ranges, a RANGE change and EN low.
