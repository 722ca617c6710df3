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

The table is spec/table.md of the signoff run named below the table, on the schematics with estimated wire loads (no block is drawn yet). Rows that are not met, or not built, stand in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest output error against 10*Vd + REF over Vd = -100 to +100 mV, typical corner | at most 10 | 1.1746 | mV | tt | 1.1746 | 1.1746 | met on the schematic |
| largest output error against 10*Vd + REF over Vd = -100 to +100 mV | at most 10 | 1.4828 | mV | fast_hot | 0.94853 | 1.4828 | met on the schematic |
| input-referred offset after the production trim, 27 C and 3.3 V | at least -250, at most 250 | -95.96 | uV | tt sample 18 | -95.96 | 85.85 | met on the schematic |
| spread of the input-referred offset before trim, reported beside the trimmed offset | no limit | 1624.6 | uV | tt, sigma of 20 samples | 1624.6 | 1624.6 | measured on the schematic (stretch) |
| trim step, input-referred: span of the offset over all codes divided by 127 | at least 100, at most 300 | 134.22 | uV | slow_cold sample 10 | 134.22 | 230.54 | met on the schematic |
| smallest offset change between adjacent codes | at least 0 | 107.05 | uV | slow_cold sample 3 | 107.05 | 214.39 | met on the schematic |
| largest positive correction from code 0 | at least 6 | 8.4588 | mV | slow_cold sample 1 | 8.4588 | 14.53 | met on the schematic |
| largest negative correction from code 0, as a magnitude | at least 6 | 8.586 | mV | slow_cold sample 10 | 8.586 | 14.748 | met on the schematic |
| differential gain against 10 V/V | at least -0.5, at most 0.5 | -0.048624 | % | fast_hot | -0.048624 | -0.031323 | met on the schematic |
| DC common-mode rejection, input-referred | at least 66 | 75.106 | dB | slow_cold sample 6 | 75.106 | 87.34 | met on the schematic |
| 100 mV differential input step, output within 1 mV of its 1 V step into the 5 pF ADC load, worse edge | at most 3 | 1.4662 | us | slow_cold | 1.2882 | 1.4662 | met on the schematic |
| phase margin of each op-amp in its own loop inside the amplifier, worst loop | at least 55 | 74.283 | deg | fast_hot | 74.283 | 76.388 | met on the schematic |
| power-up: from VDD at 90% to the output within 1 mV of its final value | at most 20 | 6.9271 | us | slow_cold | 6.7724 | 6.9271 | met on the schematic |
| supply current, idle, from a transient | at most 1000 | 383.8 | uA | tt | 383.8 | 383.8 | met on the schematic |
| model prediction of the residual offset after trim less the transistor-level result, each emulated offset | at least -50, at most 50 |  | uV |  |  |  | not measured |
| offset drift after a trim at 27 C, over -40 to 105 C | at most 2 | 6.0798 | uV/C | tt sample 1 | 2.2262 | 6.0798 | missed on the schematic (stretch) |
| input-referred noise density at 1 kHz, from .noise | at most 50 | 176.92 | nV/rtHz | fast_hot | 135.19 | 176.92 | missed on the schematic (stretch) |
| self-checking bench of the trim register against its model | at most 0 |  |  |  |  |  | not measured |
| outputs that are unknown after reset, from random starting states | at most 0 |  |  |  |  |  | not measured |
| routing and antenna violations after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at the slow and fast Liberty corners | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast Liberty corners | at least 0 |  | ns |  |  |  | not measured |
| on-chip variation derate, early and late, under which the slack is timed | at least 5 |  | % |  |  |  | not measured |
| clock period at which the slack is timed | at most 10 |  | ns |  |  |  | not measured |
| DC CMRR with about +6 mV of trim correction (code +33) | at least 66 | 75.106 | dB | slow_cold sample 6 | 75.106 | 110.84 | met on the schematic |
| DC CMRR with about -6 mV of trim correction (code -33) | at least 66 | 81.088 | dB | slow_cold sample 8 | 81.088 | 126.94 | met on the schematic |

Run: `signoff run signoff/spottrim_ina.toml` through `.ci/run` on a clean clone of commit 756f6a9, 2026-12-25 (verdict SIGNOFF OPEN, spec check 1880 s). The figures are from the schematics; the rows not measured (the model, and the trim register's logic and flow) are not built yet and stand in signoff/pending.

## Blocks

| cell | file | function |
|---|---|---|
| ina_bias | cells/ina_bias.spice | 10 uA into IBIAS, mirrored into VBP, VCASN and the DAC's VBDAC |
| ina_opamp_in | cells/ina_opamp_in.spice, layout/ina_opamp_in.tcl | A1 and A2, PMOS-input two-stage with current-buffer compensation; drawn |
| ina_opamp_out | cells/ina_opamp_out.spice | A3, the same topology sized for the 5 pF load |
| ina_resistors | cells/ina_resistors.spice | rppd strings of one 5 kohm unit and the feedforward MIMs (generated by cells/gen_ina_resistors.py) |
| ina_trim_dac | cells/ina_trim_dac.spice, layout/ina_trim_dac.tcl | 127 PMOS unit sources steered by bit to IOUTP or IOUTN (the schematic generated by cells/gen_ina_trim_dac.py); drawn |
| spottrim_ina | cells/spottrim_ina.spice | the top level, included by the benches |

The datasheet (doc/datasheet.rst) holds the main curves, the runs made outside CI and the comparison with the published op-amp. The sizing notes are in doc/: ina_opamp_in.rst, ina_opamp_out.rst and ina_trim_dac.rst. doc/design_review.rst keeps the review of the plan and doc/design_failures.rst the failures met while building. The plots in doc/plots are made by `make plots` from the last whole signoff run.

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

The project needs `signoff`, the sign-off command installed on the machine (read `signoff help`), with ngspice 45, Magic, Netgen and KLayout, and the IHP SG13G2 kit under PDK_ROOT. signoff runs the benches in benches/ and spottrim/ at the typical, slow_cold and fast_hot corners and over fixed-seed mismatch, checks the drawn cells' DRC and LVS and extracts them, applies the planted faults in tests/faults/ to a copy and checks that each is caught, and holds each figure to the locked limits in signoff/*.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Commands

On a fresh machine each command installs what it needs (pytest and, for the plots, matplotlib from PyPI):

| command | what it does |
|---|---|
| `make layout` | runs layout/ina_opamp_in.tcl and layout/ina_trim_dac.tcl in Magic and writes their GDS into build/gds |
| `make trim` | the production trim at the typical corner on the transistors, printing the code, the untrimmed offset and the residual |
| `make test` | the Python tests, then `make layout` and `signoff run` on every configuration in signoff/, then the pending list |
| `make crossings` | each block's shortest bench at the corners where the specification's ranges cross (signoff/crossings), outside CI |
| `make staircase-high-cm` | the staircase at slow_cold with the common mode at VDD/2 + 0.25 V, outside CI |
| `make plots` | the datasheet's curves from the last whole signoff run, and a picture of each drawn cell from its GDS |

CI runs `.ci/run`, which installs the Debian packages it uses, checks that the tools above are on the machine, and calls `make test`.
