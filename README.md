# spottrim_ina

spottrim_ina is a hard-macro instrumentation amplifier for the analog front end of a mixed-signal microcontroller, on IHP SG13G2 with sg13_hv MOS. It has a fixed gain of 10 V/V (OUT = REF + 10 (INP - INN)), runs from 3.0 to 3.6 V over -40 to 105 C, and drives the SAR ADC's 5 pF sampling capacitor. Its input offset is trimmed at production test by a 7-bit signed current-steering DAC that injects into the load of the first input op-amp, and the trim procedure is Python product code.

Every op-amp uses current-buffer (Ahuja) compensation: the compensation capacitor returns through the output-side load cascode, so there is no right-half-plane zero and no nulling resistor to track over corners.

```
             +------+ A1OUT
 INP --------|+ A1  |----+--------------- R3 -----------+ A3INP
        +----|-     |    |                              |        +------+
        |    +------+    RF || CF                       +--------|+     |
        |      ^         |                              |        |  A3  |--+--> OUT
 A1INN  +------|---------+                          R4 || CF4+---|-     |  |   (5 pF ADC)
               |         |                              |    |   +------+  |
  ina_trim_dac (IOUTP,   RG                            REF   |             |
  IOUTN into A1's load)  |                                   +--- R2 || CF3
 A2INN  +----------------+                                   | A3INN
        |    +------+    RF || CF                            |
        +----|-     |    |                                   |
 INN --------|+ A2  |----+--------------- R1 ----------------+
             +------+ A2OUT

 IBIAS --> ina_bias --> VBP, VCASN to A1, A2, A3; VBDAC to the DAC
```

## Results

The tables are spec/table.md of the signoff runs named below them, with a View column that says which netlists each row simulated. In spottrim_ina every amplifier bench simulates the extracted netlists of the two drawn cells, the input op-amp (A1 and A2) and the trim DAC, with their wiring capacitance and no wire resistance, and the netlists of the bias block, the output op-amp (A3) and the gain network, which are not drawn yet and carry estimated wire loads; signoff's Status column reads "on the schematic" for these rows, and its log of the same run notes that ina_bias, ina_opamp_out and ina_resistors are simulated from their SPICE netlists with no layout extracted. The model bench's row compares the model, built from block simulations of the same cells at each corner, with the production trim on those netlists. The register's rows come from its RTL in Icarus and from the stock OpenROAD flow. Rows that are not met stand in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | View |
|---|---|---|---|---|---|---|---|---|
| largest output error against 10*Vd + REF over Vd = -100 to +100 mV, typical corner | at most 10 | 1.2671 | mV | tt | 1.2671 | 1.2671 | met on the schematic | extracted A1, A2 and DAC; bias, A3 and network from their netlists |
| largest output error against 10*Vd + REF over Vd = -100 to +100 mV | at most 10 | 1.566 | mV | fast_hot | 1.041 | 1.566 | met on the schematic | extracted A1, A2 and DAC; bias, A3 and network from their netlists |
| input-referred offset after the production trim, 27 C and 3.3 V | at least -250, at most 250 | 104.44 | uV | tt sample 14 | -73.979 | 104.44 | met on the schematic | extracted A1, A2 and DAC; bias, A3 and network from their netlists |
| spread of the input-referred offset before trim, reported beside the trimmed offset | no limit | 2360.2 | uV | tt, sigma of 20 samples | 2360.2 | 2360.2 | measured on the schematic (stretch) | extracted A1, A2 and DAC; bias, A3 and network from their netlists |
| trim step, input-referred: span of the offset over all codes divided by 127 | at least 100, at most 300 | 245.21 | uV | fast_hot sample 4 | 156.19 | 245.21 | met on the schematic | extracted A1, A2 and DAC; bias, A3 and network from their netlists |
| smallest offset change between adjacent codes | at least 0 | 135.64 | uV | slow_cold sample 7 | 135.64 | 233.62 | met on the schematic | extracted A1, A2 and DAC; bias, A3 and network from their netlists |
| largest positive correction from code 0 | at least 6 | 9.8412 | mV | slow_cold sample 1 | 9.8412 | 15.427 | met on the schematic | extracted A1, A2 and DAC; bias, A3 and network from their netlists |
| largest negative correction from code 0, as a magnitude | at least 6 | 9.9922 | mV | slow_cold sample 10 | 9.9922 | 15.715 | met on the schematic | extracted A1, A2 and DAC; bias, A3 and network from their netlists |
| differential gain against 10 V/V | at least -0.5, at most 0.5 | -0.048695 | % | fast_hot | -0.048695 | -0.031338 | met on the schematic | extracted A1, A2 and DAC; bias, A3 and network from their netlists |
| DC common-mode rejection, input-referred | at least 66 | 76.964 | dB | slow_cold sample 8 | 76.964 | 86.249 | met on the schematic | extracted A1, A2 and DAC; bias, A3 and network from their netlists |
| 100 mV differential input step, output within 1 mV of its 1 V step into the 5 pF ADC load, worse edge | at most 3 | 1.4708 | us | slow_cold | 1.2945 | 1.4708 | met on the schematic | extracted A1, A2 and DAC; bias, A3 and network from their netlists |
| phase margin of each op-amp in its own loop inside the amplifier, worst loop | at least 55 | 74.686 | deg | fast_hot | 74.686 | 76.782 | met on the schematic | extracted A1, A2 and DAC; bias, A3 and network from their netlists |
| power-up: from VDD at 90% to the output within 1 mV of its final value | at most 20 | 9.1088 | us | slow_cold | 9.057 | 9.1088 | met on the schematic | extracted A1, A2 and DAC; bias, A3 and network from their netlists |
| supply current, idle, from a transient | at most 1000 | 386.45 | uA | tt | 386.45 | 386.45 | met on the schematic | extracted A1, A2 and DAC; bias, A3 and network from their netlists |
| model prediction of the residual offset after trim less the transistor-level result, each emulated offset | at least -50, at most 50 | -18.404 | uV | fast_hot | -18.404 | -9.4193 | met on the schematic | model from block simulations of the same cells, against the extracted core |
| offset drift after a trim at 27 C, over -40 to 105 C | at most 2 | 17.42 | uV/C | tt sample 1 | 0.37718 | 17.42 | missed on the schematic (stretch) | extracted A1, A2 and DAC; bias, A3 and network from their netlists |
| input-referred noise density at 1 kHz, from .noise | at most 50 | 176.65 | nV/rtHz | fast_hot | 135.16 | 176.65 | missed on the schematic (stretch) | extracted A1, A2 and DAC; bias, A3 and network from their netlists |
| self-checking bench of the trim register against its model | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| outputs that are unknown after reset, from random starting states | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| routing and antenna violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met | routed netlist of the stock OpenROAD flow |
| worst setup slack at the slow and fast Liberty corners | at least 0 | 6.758 | ns | tt | 6.758 | 6.758 | met | routed netlist of the stock OpenROAD flow |
| worst hold slack at the slow and fast Liberty corners | at least 0 | 0.131 | ns | tt | 0.131 | 0.131 | met | routed netlist of the stock OpenROAD flow |
| on-chip variation derate, early and late, under which the slack is timed | at least 5 | 5 | % | tt | 5 | 5 | met | routed netlist of the stock OpenROAD flow |
| clock period at which the slack is timed | at most 10 | 10 | ns | tt | 10 | 10 | met | routed netlist of the stock OpenROAD flow |
| DC CMRR with about +6 mV of trim correction (code +33) | at least 66 | 79.355 | dB | slow_cold sample 7 | 79.355 | 102.76 | met on the schematic | extracted A1, A2 and DAC; bias, A3 and network from their netlists |
| DC CMRR with about -6 mV of trim correction (code -33) | at least 66 | 76.964 | dB | slow_cold sample 8 | 76.964 | 110.39 | met on the schematic | extracted A1, A2 and DAC; bias, A3 and network from their netlists |
| CMRR from AC at 50 Hz, code 0, input-referred | at least 66 | 81.313 | dB | tt sample 8 | 81.313 | 111.65 | met on the schematic | extracted A1, A2 and DAC; bias, A3 and network from their netlists |
| CMRR from AC at 1 kHz, code 0, input-referred | at least 66 | 81.312 | dB | tt sample 8 | 81.312 | 111.11 | met on the schematic | extracted A1, A2 and DAC; bias, A3 and network from their netlists |
| power-up: VBDAC within 1 mV of its final value after IBIAS arrives, worst of codes 0, +63 and -64 | at most 5 | 4.1933 | us | slow_cold | 2.1561 | 4.1933 | met on the schematic | extracted A1, A2 and DAC; bias, A3 and network from their netlists |

The drawn cells alone, each in its own configuration, on its extracted netlist:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | View |
|---|---|---|---|---|---|---|---|---|
| phase margin of the input op-amp alone in its follower loop, loaded by the gain network as in the amplifier, worst unity crossing up to 1 GHz | at least 55 | 73.425 | deg | fast_hot | 73.425 | 75.327 | met | extracted |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | View |
|---|---|---|---|---|---|---|---|---|
| smallest change of IOUTP - IOUTN between adjacent codes of the DAC alone, outputs held at the input op-amp's load-branch voltages | at least 0 | 14.732 | nA | tt sample 7 | 14.732 | 20.594 | met | extracted |
| smallest change of IOUTP - IOUTN between adjacent codes of the DAC alone over 10 samples at the two extreme corners, where the locked row samples at tt | at least 0 | 13.62 | nA | slow_cold sample 7 | 13.62 | 21.311 | met | extracted |

Run: `signoff run` of signoff/ina_opamp_in.toml, signoff/ina_trim_dac.toml and signoff/spottrim_ina.toml through `.ci/run` on a clean clone of commit f75e1b1, 2026-12-25: SIGNOFF PASS for all three (DRC and LVS passed for the drawn cells; the planted layout fault caught by LVS, the planted circuit faults by the phase margin and gain error rows, and the planted logic fault by the register's bench). Drift and input noise are stretch rows, recorded as missed with their figures, and stand in signoff/pending. The whole run took 10 min 30 s on 8 cores and 65.6 min of CPU.

## Blocks

| cell | file | function |
|---|---|---|
| ina_bias | cells/ina_bias.spice | 10 uA into IBIAS, mirrored into VBP, VCASN and the DAC's VBDAC |
| ina_opamp_in | cells/ina_opamp_in.spice, layout/ina_opamp_in.tcl | A1 and A2, PMOS-input two-stage with current-buffer compensation; drawn |
| ina_opamp_out | cells/ina_opamp_out.spice | A3, the same topology sized for the 5 pF load |
| ina_resistors | cells/ina_resistors.spice | rppd strings of one 5 kohm unit and the feedforward MIMs (generated by cells/gen_ina_resistors.py) |
| ina_trim_dac | cells/ina_trim_dac.spice, layout/ina_trim_dac.tcl | 127 PMOS unit sources steered by bit to IOUTP or IOUTN (the schematic generated by cells/gen_ina_trim_dac.py); drawn |
| spottrim_ina | cells/spottrim_ina.spice | the top level, included by the benches |
| trim_reg | rtl/trim_reg.sv, flow/ | the fuse-backed trim register in the 1.2 V core domain at 100 MHz, with tester writes and readback; SystemVerilog, taken through the stock OpenROAD flow by flow/run.sh |

The datasheet (doc/datasheet.rst) holds the pins, the results, the main curves, the behavioural model and its sweeps, the trim register's ports and timing, the runs made outside CI and the comparison with the published op-amp. The sizing notes are in doc/: ina_opamp_in.rst, ina_opamp_out.rst and ina_trim_dac.rst. doc/design_review.rst keeps the review of the plan and doc/design_failures.rst the failures met while building. The plots in doc/plots are made by `make plots` from the last whole signoff run.

| pin | level | note |
|---|---|---|
| VDD | 3.0 to 3.6 V | analog supply |
| VDDD | 1.08 to 1.32 V | core supply, feeds only the DAC's switch drivers |
| INP, INN | VDD/2 +- 0.25 V | differential input up to +-100 mV |
| REF | VDD/2 | 50 ohm or less |
| IBIAS | 10 uA into the pin | |
| TRIM0 to TRIM6 | 0 or VDDD | two's complement code from -64 to +63, static in use |
| OUT | REF +- 1 V | into the ADC's 5 pF |

## Production trim

The procedure (spottrim/procedure.py) talks to the tester through three calls: short the inputs, set a code, and read OUT against REF. It shorts both inputs at VDD/2 through their source resistance, reads the offset (OUT - REF)/10 at code 0 and at both end codes, checks the slope's sign and that zero lies inside the range, then searches the signed code in offset-binary order (the first decision is code 0) on the sign of the offset and keeps the better of the two neighbouring codes, the lower one on an exact tie. It reports the code, the untrimmed offset and the residual. A missing, garbled, non-finite or out-of-range reading stops it with an error, no code and a non-zero exit.

On the transistors the tester is spottrim/ngspice.py: one ngspice process in pipe mode loads the amplifier once for each mismatch sample and answers every reading of that sample, so the sample never changes. A reading at the starting point's own inputs and temperature is an operating point from the corner's nodesets, at any code; elsewhere it is the last point of a DC sweep from there. An operating point that needs gmin stepping puts its solution in place of the nodesets, and a stepped reading stands only if Newton alone then finds it again. The log of each sample names the first reading's Newton iterations and the process's total.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (read `signoff help`), with ngspice 45, Magic, Netgen and KLayout, the IHP SG13G2 kit under PDK_ROOT, Icarus Verilog, and OpenROAD with its flow scripts under FLOW_HOME (with Yosys). signoff runs the benches in benches/ and spottrim/ at the typical, slow_cold and fast_hot corners and over fixed-seed mismatch, the register's bench in Icarus and its flow, checks the drawn cells' DRC and LVS and extracts them, applies the planted faults in tests/faults/ to a copy and checks that each is caught, and holds each figure to the locked limits in signoff/*.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Model

spottrim/model.py gives the input-referred offset against code as Vos0 plus the weights of the code's bits, the gain error from the network's ratios and the op-amps' loop gains, the DC CMRR, the input noise at 1 kHz, and the settling time from each op-amp's crossover, second pole and slew rate. spottrim/blocks.py makes its parameters by simulating the blocks (benches/model/) through the same netlists as the amplifier's benches. The model bench (spottrim/model_bench.py) emulates six input offsets, runs the production procedure on the model and on the transistors, and prints both codes, the distance to the nearest tie and both residuals.

## Commands

On a fresh machine each command installs what it needs (pytest and, for the plots, matplotlib from PyPI):

| command | what it does |
|---|---|
| `make layout` | runs layout/ina_opamp_in.tcl and layout/ina_trim_dac.tcl in Magic and writes their GDS into build/gds |
| `make trim` | the production trim at the typical corner on the transistors, printing the code, the untrimmed offset and the residual |
| `make test` | the Python tests, then `make layout`, the start-up bench's build of the register for d_cosim, and `signoff run` on every configuration in signoff/, then the pending list |
| `make crossings` | each block's shortest bench at the corners where the specification's ranges cross (signoff/crossings), outside CI |
| `make staircase-high-cm` | the staircase at slow_cold with the common mode at VDD/2 + 0.25 V, outside CI |
| `make trim-yield` | block offsets over 20 mismatch samples at each corner (signoff/sweeps), then the model's trim over 10,000 parts a corner, outside CI |
| `make drift-sweep` | block offsets at -40, 27 and 105 C, then the model's drift after trim against the correction, outside CI |
| `make plots` | the datasheet's curves from the last whole signoff run, and a picture of each drawn cell from its GDS |

CI runs `.ci/run`, which installs the Debian packages it uses, checks that the tools above are on the machine, and calls `make test`.
