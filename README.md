# MALSEN

MALSEN is a two-range supply-sense monitor for SKY130, built at transistor level. An inference accelerator's power manager uses it to watch a DVFS core rail (VSENSE). MALSEN divides the rail by 2 or by 4 and buffers the divided node (DIV) into the 2 pF sampling capacitor of an on-die SAR ADC. It raises BOD when DIV falls below a 0.4 V reference. There is no trim, so every figure below is taken before trim.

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
 VREF (0.4 V) ------------------------------> malsen_comp (+) --> malsen_flag --> BOD
                                                                      ^
 malsen_bias (beta multiplier) --> ib_ota, ib_comp, ready ------------+
 EN, RANGE --> malsen_ctrl (sky130_fd_sc_hd cells) --> range gates, enables
```

The range gates connect a tap of one string to MOS gates only, so the ratio is set by resistor matching and the gates add no ratio error or nonlinearity. The string stays connected with EN low. The comparator senses DIV itself, so the buffer's offset stays out of the trip point. BOD is released only by the reference's ready signal. The datasheet (doc/datasheet.rst) gives ports, operation and curves.

## Results

Figures from `signoff run signoff/malsen.toml` on this revision, schematic simulation in ngspice with the PDK's combined models, at tt (1.8 V, 27 C), ss (1.7 V, -40 C, high resistors and capacitors) and ff (1.9 V, 125 C, low resistors and capacitors). Mismatch rows use 30 fixed seeds per corner.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| linearity, RANGE=0 | 1 mV max | 0.112 mV | ff | schematic |
| linearity, RANGE=1 | 1 mV max | 0.082 mV | ff | schematic |
| ratio error, RANGE=0, mean and 3 sigma | +/-0.5 % | 0.089 % | ss | schematic |
| ratio error, RANGE=1, mean and 3 sigma | +/-0.5 % | 0.178 % | ff | schematic |
| buffer offset, 3 sigma | +/-7.5 mV | -4.80 mV | tt | schematic |
| phase margin, 2 pF, VOUT 0.25 to 0.6 V | 55 deg min | 62.2 deg | ff | schematic |
| settling of a 100 mV step to 1 mV | 500 ns max | 211 ns | ss | schematic |
| BOD midpoint, mean and 3 sigma | 0.388 to 0.412 V | 0.394 V | ss | schematic |
| BOD hysteresis, every sample | above 0 | 12.9 mV | ss | schematic |
| AVDD current, EN high | 170 uA max | 52.3 uA | tt | schematic |
| output noise, 1 kHz to 1 MHz (stretch) | 100 uVrms max | 53.1 uVrms | ff | schematic, estimated from .noise |
| whole-circuit failed checks | 0 | 0 | tt, ss, ff | schematic |
| wake from AVDD or EN | 20 us max | 2.26 us | ss | schematic |
| model against transistors | 1.5 mV max | not built | | |
| logic bench and reset test | 0 | not built | | |
| flow violations and slacks | 0, 0 ns min | not built | | |

The run ends in SIGNOFF OPEN: every row not yet built stands in signoff/pending, which CI prints. Only a run that ends in SIGNOFF PASS is signed off. None of these figures comes from an extracted layout, because no block is drawn yet.

## Commands

The main job runs the whole circuit at typical and every bench once, printing their figures:

    make run

The tests, which CI runs (pytest on the measurement code, then `signoff run` on each configuration in signoff/):

    make test

Other targets: one per bench (`make loop CORNER=ss`), `make rtl` (the decode's cell netlist), `make rz-sweep`, `make crossings` and `make plots`, whose records are committed under doc/.

## Tools

The project needs `signoff`, the sign-off command installed on these machines, as well as ngspice 45, Yosys with `read_slang`, and the sky130A PDK under `$PDK_ROOT`. `signoff` judges every figure against the specification. The project writes no check of its own for what it checks. The Python packages (numpy, matplotlib, pytest) are listed in requirements.txt.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit per block, and malsen.spice, the top level |
| rtl/ | malsen_ctrl.sv, the script that maps it to cells, and the generated cell netlist |
| benches/ | ngspice decks, one per bench of the specification, and the configurations of the design sweeps |
| malsen/ | measurements (linearity, settling, ratio, trips, whole-circuit checks) and plots |
| tests/ | pytest, with its cases/ and the planted faults in faults/ |
| signoff/ | the sign-off configuration, the copied limits and the pending list |
| doc/ | datasheet, design review, design notes, plots and the recorded sweeps |
