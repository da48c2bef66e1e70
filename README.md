# MALSEN

MALSEN is a two-range supply-sense monitor for SKY130, built at transistor level. An inference accelerator's power manager uses it to watch a DVFS core rail (VSENSE). MALSEN divides the rail by 2 or by 4 and buffers the divided node (DIV) into the 2 pF sampling capacitor of an on-die SAR ADC. It raises BOD when DIV falls below a 0.4 V reference. A power-on reset on the same reference holds POR_N low until AVDD has passed 4 x VREF (1.60 V) and a release delay has run. There is no trim, so every figure below is taken before trim.

```
 VSENSE --+-- Ru x 8, one unbroken res_high_po string --+-- AVSS        malsen_div
          |            tap 4/8        tap 2/8            |
          |               |              |
          |          range gate     range gate    (carry no current)
          |               +------+-------+
                                 |
                                DIV --+--> malsen_ota (+) --+--> VOUT --> 2 pF sample
                                      |          (-) <------+
                                      +--> malsen_comp (-)
 VREF (0.4 V) --------------------------> malsen_comp (+) --> comp
                                                               |
 malsen_bias (beta multiplier, headroom replica at VREF, ready latch,
              decision latch) <-------------------------------+
     |--> ib_ota, ib_comp
     +--> held, ready --> malsen_flag --> BOD
 EN, RANGE --> malsen_ctrl (sky130_fd_sc_hd cells) --> range gates, enables

 AVDD --+-- Ru x 64, res_high_po --+-- AVSS        malsen_por (always on)
        |  tap 12/64  16/64  33/128 |
        |     |         +--+--+     |
 VREF --+--> presence   threshold comparator --> and --> release delay --> POR_N
                        (hysteresis tap)          ^
 nanoampere PMOS beta multiplier, headroom        |
 replica at VREF, low-AVDD stage, reset latch
```

The range gates connect a tap of one string to MOS gates only, so the ratio is set by resistor matching and the gates add no ratio error or nonlinearity. The gate that RANGE selects stays closed with EN low, so DIV always holds its tap, and the string stays connected. The comparator senses DIV itself, so the buffer's offset stays out of the trip point. BOD is released only by ready, a latch that is set once a delay has run with the comparator's headroom present (a replica of its tail and input device at VREF) and is cleared only by EN low. Through an AVDD sag BOD holds its last state, and a collapse stage with no bias clears both latches after any fall of AVDD to 0.6 V or below, fast or slow, so no state survives an AVDD collapse. BOD is qualified by POR_N: after an AVDD event that asserts POR_N, BOD is valid again once POR_N is high. The power-on reset compares AVDD/4 from a string of its own with VREF, checks that VREF is above 3/16 of AVDD, and runs from a self-started nanoampere reference whatever EN is, for 0.35 uA. The buffer core is drawn (layout/malsen_ota.py, 3951.6 um2). The datasheet (doc/datasheet.rst) gives ports, operation and curves.

## Results

Figures from `signoff run signoff/malsen.toml` on this revision, simulated in ngspice with the PDK's combined models at tt (1.8 V, 27 C), ss (1.7 V, -40 C, high resistors and capacitors) and ff (1.9 V, 125 C, low resistors and capacitors). The buffer is the extracted netlist of the drawn core (capacitance extracted by Magic), and every other block is simulated from its schematic. Mismatch rows use 30 fixed seeds at each corner they name, and give mean minus and plus 3 sigma. A row set at tt alone has no ss or ff figure. The power-on reset's rows other than its failed checks are the project's own, from the architecture's table for the reset.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| linearity, RANGE=0 (mV) | 1 max | 0.0045 | 0.0028 | 0.0149 | extracted OTA core |
| linearity, RANGE=1 (mV) | 1 max | 0.0030 | 0.0017 | 0.0110 | extracted OTA core |
| ratio error, RANGE=0 (%) | +/-0.5 | -0.080 to 0.093 | -0.080 to 0.093 | -0.080 to 0.093 | schematic |
| ratio error, RANGE=1 (%) | +/-0.5 | -0.139 to 0.157 | -0.139 to 0.156 | -0.139 to 0.157 | schematic |
| buffer offset (mV) | +/-7.5 at tt | -4.67 to 5.46 | | | extracted OTA core |
| phase margin, 2 pF, VOUT 0.25 to 0.6 V (deg) | 55 min | 68.9 | 72.0 | 63.8 | extracted OTA core |
| settling of 100 mV steps at both ends of both ranges to 1 mV (ns) | 500 max | 166 | 215 | 130 | extracted OTA core |
| BOD midpoint (V) | 0.388 to 0.412 | 0.394 to 0.404 | 0.394 to 0.404 | 0.395 to 0.404 | schematic |
| BOD hysteresis, least of 30 samples (mV) | above 0 | 13.9 | 11.9 | 14.7 | schematic |
| BOD hysteresis, nominal devices, an upper estimate (mV) | 10 min at tt | 18.0 | | | schematic |
| AVDD current, EN high (uA) | 170 max at tt | 59.5 | | | extracted OTA core |
| output noise, 1 kHz to 1 MHz, estimated from .noise (uVrms) | 100 max (stretch) | 49.6 | 44.6 | 55.1 | extracted OTA core |
| whole-circuit failed checks | 0 | 0 | 0 | 0 | extracted OTA core |
| wake from AVDD or EN, 100 us and 10 ms ramps (us) | 20 max | 1.80 | 2.62 | 1.56 | extracted OTA core |
| model VOUT against the transistors, both ranges (mV) | 1.5 max | 0.0072 | 0.0028 | 0.0217 | model against extracted OTA core |
| power-on reset failed checks | 0 | 0 | 0 | 0 | schematic, extracted OTA core |
| power-on reset rising threshold, 30 samples (V) | 1.50 to 1.70 | 1.570 to 1.636 | 1.569 to 1.636 | 1.571 to 1.636 | schematic |
| power-on reset falling threshold, mean plus 3 sigma (V) | 1.63 max | 1.582 | 1.582 | 1.583 | schematic |
| power-on reset hysteresis, least of 30 samples (mV) | 20 to 150 | 51.6 | 51.7 | 51.7 | schematic |
| power-on reset release delay, 1 us AVDD ramp (us) | 5 to 50 | 22.1 | 29.2 | 18.9 | schematic |
| power-on reset supply current (uA) | 0.5 max at tt, 0.6 max | 0.348 | 0.280 | 0.422 | schematic |
| power-on reset current, largest 1 us average from the end of the AVDD ramp (uA) | 0.8 max | 0.602 | 0.607 | 0.681 | schematic |
| logic bench failures, reset test unknowns | 0, 0 | 0, 0 | | | Icarus with the model |
| flow violations | 0 | 0 | | | routed decode |
| flow setup and hold slack, worst of slow and fast Liberty (ns) | 0 min | 3.36, 0.459 | | | routed decode |

`signoff run signoff/malsen_ota.toml` judges the drawn core alone as a unity-gain buffer with 2 pF, fed by the real bias block and divider, after DRC (KLayout deck and Magic's full rules) and LVS: 68.9, 72.0 and 63.8 deg at tt, ss and ff, and it ends in SIGNOFF PASS. `signoff run signoff/malsen.toml` ends in SIGNOFF PASS, and catches its five planted faults: a narrow Miller capacitor in the layout script (phase margin), a weak comparator load (hysteresis at tt with nominal devices), a range-gate PMOS body tied to AVSS (model agreement), a select of the wrong polarity in the decode (logic bench) and the reset's presence comparator with its inputs swapped (reset function at tt). The core's configuration catches a sixth, a missing via on the capacitor's bottom plate, by LVS. signoff/pending, which CI prints, holds the parts of the plan that are later work: the drawn comparator and divider with their configurations, the supply-rejection row, the top bench's sag with 20 ns edges and the model's timing figures. Only a run that ends in SIGNOFF PASS is signed off.

## Commands

Each of these installs the Python packages it imports and builds the decode netlist and the layout first. The main job runs the whole circuit at typical and every bench once, printing their figures:

    make run

The tests, which CI runs (pytest on the measurement code beside `signoff run` on each configuration in signoff/, ending with the results tables, pytest's log and signoff/pending):

    make test

Other targets: one per bench (`make loop CORNER=ss`, `make logic`, `make flow`), `make rtl` (the decode's cell netlist), `make layout` (build/layout/malsen_ota.gds) and `make layout-plot`, `make model` (build/model/malsen.osdi), and the records committed under doc/: `make model-linearity` and `make model-ramps` (on the model), `make rz-sweep`, `make mismatch`, `make crossings`, `make avdd-sweep`, `make ota-op`, `make unpowered`, `make pins`, `make por-dips` (the shortest AVDD dip that asserts POR_N against its depth), `make area` and `make plots`.

## Tools

The project needs `signoff`, the sign-off command installed on these machines, as well as ngspice 45, OpenVAF, Icarus Verilog 13 (iverilog and vvp, also run by ngspice's d_cosim), Yosys with `read_slang`, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout with its Python module (`$PYTHON_EXE`), Magic and Netgen, and the sky130A PDK under `$PDK_ROOT`. `signoff` judges every figure against the specification. The project writes no check of its own for what it checks. The Python packages (numpy, matplotlib, pytest) are listed in requirements.txt.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit per block, and malsen.spice, the top level |
| layout/ | the klayout.db script of the drawn buffer core and its plot |
| rtl/ | malsen_ctrl.sv, the script that maps it to cells, and the generated cell netlist |
| model/ | malsen.va, the Verilog-A model for OpenVAF |
| flow/ | the OpenROAD flow configuration, constraints and run script of the decode |
| benches/ | ngspice decks, one per bench of the specification, the model's block decks (benches/model/), the decode's bench and reset test (benches/logic/), and the configurations of the design sweeps |
| malsen/ | measurements (linearity, settling, ratio, trips, whole-circuit checks, mismatch statistics), the model's parameter extraction, the logic and flow figures, and plots |
| tests/ | pytest, with its cases/ and the planted faults in cases/faults/ |
| signoff/ | the sign-off configurations, the copied limits and the pending list |
| doc/ | datasheet, design review, design notes, plots and the recorded sweeps |
