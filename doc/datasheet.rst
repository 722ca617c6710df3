spottrim_ina datasheet
======================

spottrim_ina is an instrumentation amplifier with a fixed gain of 10 V/V for the analog front end of a mixed-signal microcontroller, on IHP SG13G2 with sg13_hv MOS. Two input op-amps (A1, A2) with a shared RG give the gain, and a unity-gain difference op-amp (A3) refers the output to REF and drives the SAR ADC's 5 pF sampling capacitor. A 7-bit signed current-steering DAC injects into A1's load cascodes, and the production procedure trims the input offset with it.

The input op-amp (A1 and A2) and the trim DAC are drawn, and every bench of the amplifier simulates their extracted netlists (wiring capacitance, no wire resistance). The bias block, the output op-amp and the gain network are simulated from their schematics with estimated wire loads. This view is called the extracted core below. The behavioural model takes its parameters from block simulations of the same cells at each corner. The trim register that holds the fuse code is synthesisable SystemVerilog. It is checked in Icarus, taken through the stock OpenROAD flow, and runs inside ngspice through d_cosim in the start-up bench.

Every figure below names its run. Most come from one whole run, `.ci/run` on a clean clone of commit f75e1b1 on 2026-12-25 (called the whole run here), which ended SIGNOFF PASS for the amplifier, the input op-amp and the DAC and caught all four planted faults. It took 10 min 30 s on 8 cores and 65.6 min of CPU.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - level
     - function
   * - VDD
     - 3.0 to 3.6 V
     - analog supply
   * - VDDD
     - 1.08 to 1.32 V
     - core supply, feeds only the DAC's switch drivers
   * - VSS
     - 0 V
     - ground
   * - INP, INN
     - VDD/2 +- 0.25 V
     - inputs, up to +-100 mV differential
   * - REF
     - VDD/2
     - output reference, from 50 ohm or less
   * - IBIAS
     - 10 uA into the pin
     - bias current
   * - TRIM0 to TRIM6
     - 0 or VDDD
     - two's complement trim code from -64 to +63 (TRIM6 the sign), from the trim register, static in use
   * - OUT
     - REF +- 1 V
     - output, OUT = REF + 10 (INP - INN), into the ADC's 5 pF

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - range
   * - VDD
     - 3.0 to 3.6 V
   * - VDDD (DAC switch drivers only)
     - 1.08 to 1.32 V
   * - junction temperature
     - -40 to 105 C
   * - IBIAS
     - 10 uA into the pin
   * - REF
     - VDD/2 from 50 ohm or less
   * - input common mode
     - VDD/2 +- 0.25 V, with up to +-100 mV differential
   * - load
     - 5 pF (the ADC's sampling capacitor) in parallel with the 200 kohm network

Results
-------

The rows of the specification and the project's own rows, from the whole run. The extracted core is the view described above. Rows marked stretch are recorded with their figures and stand in the project's pending list.

.. include:: results.rst

Main curves
-----------

The curves are drawn by `make plots` from the waveforms of the whole run, and the drawn cells' pictures from the GDS that `make layout` writes (unchanged since commit d0f32b6).

.. figure:: plots/function.png

   Staircase of the differential input from -100 to +100 mV at code 0 into 5 pF, and the error against 10 Vd + REF, at the three corners.

.. figure:: plots/dac.png

   Input-referred offset against the trim code with the inputs shorted at VDD/2, mismatch sample 1 at each of the three corners. The slope is the trim LSB.

.. figure:: plots/loop_tt.png

   Loop gains broken in place at the typical corner: A1 and A2 in phase (common mode) and in antiphase (differential), and A3.

.. figure:: plots/model_curve.png

   The model's input-referred offset against code at the three corners, nominal part, from the model bench.

.. figure:: plots/settle.png

   OUT after a 100 mV step of the differential input at each edge, against its final value, at the three corners, with the model's step response at tt.

.. figure:: plots/noise.png

   Input-referred noise density from 10 Hz to 10 MHz at the three corners, with the bench's two 1 kohm sources, from the noise bench.

Behavioural model
-----------------

The model (spottrim/model.py) describes the amplifier at one corner with the equations below, and takes every parameter from block simulations at that corner (spottrim/blocks.py, decks in benches/model/). The blocks are the amplifier's own cells, with the extracted netlists of the input op-amp and the DAC: A1 with its DAC as a follower into the gain network at code 0 and at each single-bit code, A2 and A3 as followers under their loads (open-loop gain to 1 GHz, common-mode gain over 0.5 V, input noise at 1 kHz, and A3's open-loop slew both ways), and the network's strings and capacitors. The model bench makes its own block simulations in its run, and nothing is shared with other benches.

- Offset against code: Vos(c) = Vos0 + sum over k of b_k(c) w_k, where b_k is bit k of the two's complement code and w_k is A1's follower offset at the single-bit code less its offset at code 0. Vos0 = Vos1 - Vos2 + (1 + R2/R1) Vos3 / G.
- Gain: G1 = 1 + (RF1 + RF2)/RG over 1 + G1/A for the input op-amps' DC gain A, times the difference stage's gain with REF behind its 50 ohm, over 1 + 1/(A3 beta3).
- CMRR: A1's less A2's common-mode gain, plus the difference stage's common-mode gain (the network's mismatch and A3's own) over G.
- Noise at 1 kHz: e1^2 + e2^2 + ((1 + R2/R1) e3/G)^2 plus each resistor's 4kTR times its gain to the input squared, with the bench's two 1 kohm sources.
- Settling: each op-amp is an integrator at its own unity crossover with a second pole p2 = fu tan(PM) from its own margin under load, inside its feedback network with the network's capacitors (stage 1 as its differential half circuit). A3's integrator moves no faster than its slew rate. The response to a 100 mV step with 10 ns edges is integrated in time, and the settling time is read to 1 mV of the 1 V step.

The model bench emulates six input offsets within +-6 mV with a source in series with INP on the bench side. Each is chosen from the model's own curve: a target (-5.5, -3.0, -0.1, +0.1, +3.0 and +5.5 mV) picks the code whose correction lies nearest it, and the offset is that correction moved by -0.2, 0 or +0.2 LSB, less where the step on that side is short, so that it lies at least 0.3 LSB from any tie. The two middle targets fall on either side of the sign bit's carry. The production procedure then runs on the model and on the transistors, and residual_error_uv is the largest difference of the two residuals. In the whole run both picked the same code for every offset at every corner.

.. list-table::
   :header-rows: 1

   * - emulated offset, tt (uV)
     - distance to a tie (LSB)
     - code, model and transistors
     - residual, model (uV)
     - residual, transistors (uV)
   * - -5601.9
     - 0.30
     - +28
     - -39.0
     - -37.8
   * - -3020.8
     - 0.50
     - +15
     - 0.0
     - 0.3
   * - -48.8
     - 0.33
     - 0
     - 39.1
     - 39.1
   * - 81.9
     - 0.33
     - -1
     - -39.1
     - -25.7
   * - 3053.8
     - 0.50
     - -16
     - 0.0
     - 13.1
   * - 5635.0
     - 0.30
     - -29
     - 39.0
     - 51.0

The worst difference is -13.4 uV at tt, -9.4 uV at slow_cold and -18.4 uV at fast_hot, against +-50 uV. Every code with the sign bit set reads 9 to 18 uV higher on the transistors than in the model, and every code without it agrees within 1.3 uV. The model takes the sign bit's weight from A1's follower block, and this bench does not separate the cause of the difference.

The model's other figures, against the transistor benches of the same whole run at the nominal part:

.. list-table::
   :header-rows: 1

   * - figure
     - tt, model
     - tt, transistors
     - slow_cold, model
     - slow_cold, transistors
     - fast_hot, model
     - fast_hot, transistors
   * - trim LSB (uV)
     - 195.7
     - 191.1 to 201.8 (dac, 10 samples)
     - 160.4
     - 156.2 to 166.0 (dac, 10 samples)
     - 238.8
     - 233.8 to 245.2 (dac, 10 samples)
   * - gain error (%)
     - -0.033
     - -0.038
     - -0.027
     - -0.031
     - -0.041
     - -0.049
   * - input noise at 1 kHz (nV/rtHz)
     - 155.8
     - 155.8
     - 135.2
     - 135.2
     - 176.6
     - 176.6
   * - settling, 100 mV step (us)
     - 1.42
     - 1.37
     - 1.51
     - 1.47
     - 1.35
     - 1.29
   * - differential loop, crossover and margin
     - 2.91 MHz, 133.7 deg
     - 2.64 MHz, 131.9 deg
     - 6.93 MHz, 132.2 deg
     - 6.15 MHz, 132.7 deg
     - 1.97 MHz, 122.6 deg
     - 1.88 MHz, 120.4 deg
   * - common-mode loop, crossover and margin
     - 15.4 MHz, 64.3 deg
     - 12.1 MHz, 76.2 deg
     - 16.3 MHz, 64.0 deg
     - 13.0 MHz, 76.8 deg
     - 14.3 MHz, 63.9 deg
     - 11.2 MHz, 74.7 deg
   * - A3's loop, crossover and margin
     - 8.0 MHz, 82.0 deg
     - 4.7 MHz, 82.0 deg
     - 9.1 MHz, 77.3 deg
     - 5.2 MHz, 82.4 deg
     - 6.6 MHz, 86.7 deg
     - 4.3 MHz, 80.4 deg
   * - DC CMRR (dB)
     - 113.7
     - 77.4 to 86.0 (cmrr, 10 samples)
     - 113.0
     - 77.0 to 84.7 (cmrr, 10 samples)
     - 113.2
     - 77.6 to 86.2 (cmrr, 10 samples)

The model's CMRR is that of the nominal part, where only the 50 ohm of REF and the op-amps' systematic common-mode gains remain, while the cmrr bench runs over mismatch samples, so the two are not compared. The model's loops differ from the loop bench in two known ways. Its feedback factors leave out the op-amps' input capacitance, which the capacitor across R2 is sized to cancel, so A3's crossover reads near fu rather than fu/2. The input op-amps' open loop is taken into RF and its capacitor to ground, a heavier load than in the amplifier, where the inverting input follows in the common-mode loop, so that margin reads about 11 deg low. Neither enters a locked row.

A planted slip in the network moves the model with the transistors. With RF2 built as 17 units where RF1 has 18, the gain_error row reads -2.53 to -2.55 % over the three corners in the whole run (fault fault_circuit_model), and the model bench on the same patched copy at tt printed a gain error of -2.53 % (against -0.033 %), with the bit weights unchanged and its residual row still met at -13.1 uV (`signoff sim signoff/spottrim_ina.toml model --corner tt` on a clone of commit f75e1b1 with the patch applied).

Trim yield and drift from the model
-----------------------------------

`make trim-yield` runs the offset blocks over 20 mismatch samples at each of the three corners (signoff/sweeps), takes each op-amp's offset spread and the bit weights' common scale and own deviations from them, and draws 10,000 parts at each corner from a named seed. The two input op-amps' block decks hold the same devices, so one seed gives both the same draws, and each op-amp is drawn on its own for each part as it is on the die. Every part is trimmed by the production procedure on its model curve. The figures are from that target on commit ae509dc, with the new DAC reference and the DAC as drawn before its dummy columns were dropped.

.. list-table::
   :header-rows: 1

   * - corner
     - offset before trim, sigma
     - after trim, sigma
     - after trim, largest
     - outside the trim range
     - inside +-250 uV
   * - tt
     - 1446 uV
     - 61.6 uV
     - 157.4 uV
     - 0
     - 100.00 %
   * - slow_cold
     - 1386 uV
     - 69.2 uV
     - 171.9 uV
     - 0
     - 100.00 %
   * - fast_hot
     - 1475 uV
     - 55.7 uV
     - 136.7 uV
     - 0
     - 100.00 %

.. figure:: plots/trim_yield.png

   Offset after trim over 10,000 model parts at each corner.

`make drift-sweep` runs the offset blocks at -40, 27 and 105 C for the nominal part and 5 samples at tt, trims at 27 C, and takes the trimmed offset's largest move per kelvin at every code. A1's and A2's own offsets cancel within a sample here, so the curve is the correction's drift with A3's. With the DAC reference taken from the replica of A1's stage (ina_bias, Design), the correction drifts by about 0.05 uV/C for each mV on the nominal part (0.39 and 0.32 uV/C at codes -32 and +32, -6.90 and +6.88 mV), where the reference of a fixed share of IBIAS gave 3.1 uV/C for each mV. Mismatch in the replica spreads the slope over the samples, up to about 0.17 uV/C for each mV (sample 4), so every sample stays under the stretch row's 2 uV/C within about +-9 mV of correction and the trimmed codes of the 5 samples (-2 to +2) read 0.02 to 0.40 uV/C. The figures are from that target on commit d824872.

.. figure:: plots/drift_correction.png

   Drift after a trim at 27 C against the correction, tt, nominal part and 5 samples.

Trim register
-------------

trim_reg (rtl/trim_reg.sv) holds the trim code in the 1.2 V core domain at 100 MHz and drives TRIM6 to TRIM0. After reset it drives code 0. Once fuse_valid is high it takes the 9-bit fuse word and checks it. A word whose programmed fuse is blown and whose nine fuses hold even parity puts its code on the DAC. Any other word puts code 0 there and raises fuse_error. A warm reset with fuse_valid held high takes the word again. In test mode the tester's code reaches the DAC on each write strobe. When test mode ends the register takes the fuse word again, so a code blown under test reaches the DAC without a reset. rb_code reads back the active code with fuse_error, or the fuse pins as they stand when rb_sel is high.

The production flow uses this sequence, with no reset:

- enter test mode, write the code and measure
- blow the fuses
- read them back with rb_sel high
- leave test mode, then read trim and fuse_error through rb_code with rb_sel low

The fuse word is {parity, programmed, code[6:0]}, and a blown fuse reads 1. We chose even parity over all nine fuses. A virgin part then fails on its programmed fuse, and a sense fault that reads every fuse blown fails on parity. A single fuse that fails to blow fails on parity wherever it sits, where odd parity would have passed an all-blown word as code -1. Two fuses that fail together pass the check, so the tester compares the word it reads back with the code it meant to blow. Codes 0, +63 and -64 are blown as 110000000, 110111111 and 011000000.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk
     - in
     - 100 MHz core clock
   * - rst_n
     - in
     - asserts asynchronously, released through two flops
   * - fuse_valid
     - in
     - asynchronous level, high for at least three periods, through a two-flop synchroniser
   * - fuse_word[8:0]
     - in
     - {parity, programmed, code[6:0]}, a blown fuse reads 1
   * - tst_mode
     - in
     - asynchronous, through a two-flop synchroniser; the tester's code drives the DAC while it is high
   * - tst_we
     - in
     - asynchronous write strobe, through a two-flop synchroniser, high for at least three periods and raised after tst_mode; the write takes place on its synchronised rise
   * - tst_code[6:0]
     - in
     - tester's code, stable while tst_we is high
   * - rb_sel
     - in
     - static while rb_code is read
   * - trim[6:0]
     - out
     - registered two's complement code to TRIM6..TRIM0
   * - fuse_error
     - out
     - high while trim holds code 0 because the fuse word failed its check
   * - rb_code[8:0]
     - out
     - {0, fuse_error, trim}, or fuse_word as it stands with rb_sel high

fuse_word must be stable while fuse_valid is high outside test mode. Under test it may change from three periods after tst_mode rises, and it must be settled before tst_mode falls. fuse_error is valid from the third edge after fuse_valid rises, or the fifth after a reset release with fuse_valid already high, and from the third edge after tst_mode falls with fuse_valid high. Before the word is taken it reads 0, with code 0. In test mode it keeps its value until the first write, which clears it. If fuse_valid is low when test mode ends, the register drives code 0 with fuse_error low until fuse_valid rises, and then takes the word.

The latencies count rising clock edges after the input changes, away from the edge itself. Within about 1 ns of an edge the synchroniser may take the change one edge early or late. With rb_sel high, rb_code follows fuse_word without a clock.

.. list-table::
   :header-rows: 1

   * - event
     - edges until trim and fuse_error
     - edges until rb_code, rb_sel low
   * - rst_n rises, fuse_valid already high
     - 5
     - 5
   * - fuse_valid rises outside test mode
     - 3
     - 3
   * - tst_we rises in test mode
     - 3
     - 3
   * - tst_mode falls
     - 3
     - 3

The register's self-checking testbench (rtl/tb/trim_reg_tb.sv) runs it against a behavioural reference model in Icarus and compares after every clock edge, with rb_sel low and high. It covers reset, fuse loads and warm resets (virgin words and words with one fuse flipped among them), test writes and the return from test mode with the fuse word changed under test, twelve parts taken through write, measure, blowing one fuse at a time, readback and leaving test mode, one fuse that fails to blow at each of the nine positions, a virgin part under test, and test mode ending with fuse_valid low. fuse_valid, tst_mode, tst_we and rst_n each arrive at all 40 phases of the clock in steps of 0.25 ns, and the reference allows one edge early or late only within 1 ns of an edge. The reset test (rtl/tb/trim_reg_reset_tb.sv) starts every flop from an unknown state and then from nine named random draws (alder to rowan), asserts and releases reset at random times, and counts every output bit, fuse_error among them, that is unknown during reset and over 8 edges after the release. WHOLE_RUN_RTL

flow/run.sh runs the stock OpenROAD flow scripts on the kit's standard cells with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, hold repaired with a 0.1 ns margin, the clock tree's clusters kept to 8 sinks, and routing tracks on the cells' grid. The flow bench then times the routed design at each corner on its own with the extracted parasitics and a derate of 0.95 early and 1.05 late, read back from the timing session.

.. list-table::
   :header-rows: 1

   * - figure
     - slow corner
     - fast corner
     - row
   * - setup slack at 10 ns
     - 6.758 ns
     - 7.369 ns
     - at least 0
   * - hold slack
     - 0.382 ns
     - 0.131 ns
     - at least 0
   * - routing and antenna violations
     - 0 (one routed design)
     - 
     - at most 0

The synthesised register holds 24 flip-flops in 60 cells and 1,778 um2 of cell area, placed at 50 % utilisation in a 2,112 um2 core. The figures are from the flow bench of the whole run. Signoff's own logic checks (structure, crossings, equivalence) are not applied to this register, because the plan gives the logic no configuration of its own, and no DRC beyond the router's own is run on its GDS.

In the start-up bench the register runs in Icarus through ngspice's d_cosim, with one input and one output vector. Icarus runs only once in an ngspice process, so the three fuse codes 0, +63 and -64 are three amplifiers in one transient, each with its own register behind one d_cosim instance (rtl/trim_reg_cosim.sv). rst_n rises at 17.000 us and fuse_valid at 17.020 us, both from sources at VDDD with 2 ns edges, and the 100 MHz clock runs for 8 edges from 17.005 us, of which the register needs 6. The TRIM pins are VDDD times the register's outputs through bridges with 2 ns edges. The bench fails unless every TRIM pin at the end of the run spells that amplifier's fuse code.

Power-up at a trimmed code
--------------------------

.. figure:: plots/startup_slow_cold.png

   Power-up at codes 0, +63 and -64 at slow_cold: OUT - REF against its final value, and VBDAC. VDD and IBIAS ramp from 0 to 10 us, VDDD arrives at 15 us, and the trim register loads its fuse code at about 17.06 us.

The start-up bench ramps VDD and IBIAS in 10 us and brings VDDD 5 us later. The trim register then leaves reset and loads its fuse code, 0, +63 or -64, as described under Trim register, and drives the TRIM pins. The transient runs for 80 us, the final value is taken only where OUT - REF moves by less than 0.1 mV over the last 10 us, and the bench reports the worst code. VBDAC's settling is timed from the moment IBIAS reaches its full 10 uA. The figures are from the start-up bench of the whole run. The trimmed codes start about 1.7 us after code 0 because the code arrives at 17.06 us, and code 0 needs no load.

.. list-table::
   :header-rows: 1

   * - corner
     - code 0 (us)
     - code +63 (us)
     - code -64 (us)
     - worst, row at most 20 (us)
     - VBDAC after IBIAS, own row at most 5 (us)
   * - tt
     - 7.21
     - 9.06
     - 9.07
     - 9.07
     - 2.16
   * - slow_cold
     - 7.36
     - 9.10
     - 9.11
     - 9.11
     - 4.19
   * - fast_hot
     - 7.05
     - 9.05
     - 9.06
     - 9.06
     - 3.15

The DAC reference drives the unit array's gates with 2.5 uA into a diode of 256 units in parallel, at the same current a unit as the array, and a start-up path pulls VBDAC down with 10 uA until a replica of 8 units carries 80 % of its final current (design failures, "DAC reference"). With the first reference, 160 nA into 16 units, a part trimmed to +63 or -64 took 63 to 66 us.

Common-mode rejection, AC and DC
--------------------------------

The cmrr_ac bench runs, at code 0 with the inputs at VDD/2, an AC analysis of the differential gain and of the common-mode gain from 50 Hz to 1 kHz, and in the same deck a DC slope of OUT - REF over the common mode from VDD/2 - 0.25 V to VDD/2 + 0.25 V. The figures are from the cmrr_ac bench of the whole run, at tt over its 10 samples.

.. list-table::
   :header-rows: 1

   * - sample
     - CMRR at 50 Hz, AC (dB)
     - CMRR at 1 kHz, AC (dB)
     - CMRR, DC slope (dB)
   * - 1
     - 111.65
     - 111.11
     - 111.96
   * - 2
     - 92.18
     - 92.18
     - 92.11
   * - 3
     - 82.98
     - 82.98
     - 83.00
   * - 4
     - 92.88
     - 92.88
     - 92.91
   * - 5
     - 95.65
     - 95.65
     - 95.58
   * - 6
     - 109.28
     - 109.26
     - 109.74
   * - 7
     - 85.70
     - 85.70
     - 85.71
   * - 8
     - 81.31
     - 81.31
     - 81.33
   * - 9
     - 83.45
     - 83.45
     - 83.47
   * - 10
     - 87.73
     - 87.72
     - 87.77

The project's own rows cmrr_ac_50hz and cmrr_ac_1khz hold the AC figures to the locked row's 66 dB; their worst, 81.31 dB, is sample 8. The locked DC row, over the three corners and at the trimmed code and codes -33 and +33, has its worst at 76.96 dB (slow_cold, sample 8).

AC and DC agree within about 0.1 dB at the same code in every sample, and the common-mode gain is flat from 50 Hz to 1 kHz: there is no pole below 10 Hz, and no node whose DC level differs from its small-signal path. The first review's -70 dB against -85 dB compared two different things at two different codes: -70 dB was the output-referred common-mode gain OUT/VCM, while the -85 dB was the input-referred figure, which is 20 dB further down by the gain of 10. The locked row stays the DC CMRR, which the cmrr bench takes at the trimmed code and at codes -33 and +33.

Offset before trim on the extracted core
----------------------------------------

The spread of the untrimmed offset over the 20 samples of the trim bench at tt was 2.36 mV on the extracted core (the whole run, and the same on commits d0f32b6 and 9e291f8) against 1.22 mV on the schematics with the same seeds (`signoff sim signoff/spottrim_ina.toml trim --corner tt --schematic`). The extracted netlist splits each device into its fingers, and each finger takes its own mismatch draw, so the two views draw different samples from the same distribution: over 40 samples the two views gave 1.84 mV and 1.54 mV (`--samples 40` with and without `--schematic`), which is inside the scatter of a sigma from 40 samples. Every sample still trims inside 250 uV, and the widest untrimmed offset over the 40 extracted samples, 6.09 mV, lies inside the smallest range of the locked corners (9.84 mV, slow_cold, in the whole run).

Drawn cells
-----------

.. figure:: plots/layout_ina_opamp_in.png

   ina_opamp_in, 1,418 um2: the input pair ABBAABBA in its own well on TAIL with a dummy at each end (lower left), M6 and M0 in the VDD well (upper left), the NMOS cascodes, load mirror and M5 in one substrate ring (right), C1 and CC as MIMs over them.

.. figure:: plots/layout_ina_trim_dac.png

   ina_trim_dac, 20,894 um2: 127 units of 0.5u/40u placed common-centroid by bit between a dummy row above and one below, with the switch row and the drivers below.

Each cell is drawn by a short Magic Tcl script (layout/) from the kit's device generators, with its wiring drawn by hand, and has its own configuration with DRC, LVS and one bench. The figures are from the whole run, except those of ina_trim_dac, which come from its own configuration's run (``signoff run signoff/ina_trim_dac.toml -j 3``, SIGNOFF PASS) on commit ac2edaa, where its dummy columns were dropped and its switches drawn in wider fingers.

.. list-table::
   :header-rows: 1

   * - cell
     - area
     - extracted wiring
     - its own row
     - worst over the three corners
   * - ina_opamp_in
     - 1,418 um2
     - 203 fF in 63 capacitors
     - opamp_in_loop: follower margin at least 55 deg
     - 73.4 deg (fast_hot); 75.3 deg at slow_cold
   * - ina_trim_dac
     - 20,894 um2
     - 2,222 fF in 247 capacitors
     - dac_cell: smallest step between adjacent codes at least 0 nA, over 10 samples
     - 17.7 nA at tt (sample 4); the project's own row over the other two corners, 13.8 nA (fast_hot, sample 4)

DRC and LVS are clean for both cells in that run, and the layout fault (the pair's n-well drawn onto VDD) is caught by LVS.

Simulator cost
--------------

The first operating point of the whole amplifier used to take about 1,260 iterations of gmin stepping. The stepping came from the starting point, not from a node without a DC path: from the typical corner's nodesets Newton converged in about 20 iterations at tt but not at fast_hot, where the tails and mirrors sit 0.1 V away, and under KLU an operating point stepped even from good nodesets. Each corner now starts from its own nodesets, picked by the supply that the corner sets, and the decks whose operating point counts use the default solver. Every bench log prints the first operating point's Newton iterations, and none of them steps. In the whole run on commit d0f32b6 the tester's first reading took 21 to 25 iterations at tt, 40 to 51 at slow_cold and 22 to 34 at fast_hot; the transient decks' operating points (their total less their transient iterations) took 19 to 20 at tt, 37 at slow_cold and 22 to 25 at fast_hot, and the loop deck's 19, 36 and 20. At slow_cold the tester reloads its solution as nodesets once in most samples of the cmrr bench. The dac bench's 128 operating points take 2,688 to 3,628 iterations a sample at tt and fast_hot and 4,902 to 6,631 at slow_cold. The tester keeps one ngspice process for each mismatch sample and reads the dac bench's 128 codes as operating points in that process (a DC sweep of the code stepped at 15 codes; design failures, "Benches"). The whole .ci/run on a clean clone of commit d0f32b6 took 12 min 29 s on 8 cores and 71.4 min of CPU (user 67.5 min, system 3.8 min); the run before it, on commit aaf87ce with the same circuits and benches, took 13 min 28 s and 76.6 min, and the first, on commit 9e291f8, 11 min 15 s and 62 min. The whole run on commit f75e1b1, with the model bench, the register's bench and flow, and the register in the start-up bench added, took 10 min 30 s on 8 cores and 65.6 min of CPU (user 63.8 min, system 1.8 min). Its start-up bench writes one stress file of 184 MB where the three separate transients wrote about 1 GB each, and its post no longer dominates the bench.

Runs outside CI
---------------

The staircase at slow_cold with the common mode at VDD/2 + 0.25 V, where A3's input reaches 1.875 V at Vd = +100 mV, lands within 0.93 mV of 10 Vd + REF (`make staircase-high-cm`, the function bench at slow_cold with common_offset = 0.25). The largest gate voltages on any HV device in that run are 1.39 V gate to source and 1.56 V gate to drain.

Over every corner of the function and startup benches of the whole run on commit d0f32b6, the largest abs(VGS) on an HV device is 2.13 V (the DAC reference's start-up switch XMKP, during start-up at slow_cold) and the largest abs(VGD) is 2.66 V (XMKS1, the top of the start-up path's replica sink, whose drain is VPULL, at fast_hot, in both benches), inside the kit's 3.3 V. Once the part is up, the largest abs(VGS) over the staircases is 1.59 V (a device of the extracted A2 at fast_hot). The start-up bench of the whole run, with the register loading the codes, gives the same 2.13 V and 2.66 V.

The model's trim-yield and drift sweeps, also outside CI, are recorded under Trim yield and drift from the model.

Corners at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~

Each block's shortest bench was run once at the corners where the specification's ranges cross, beyond the three locked ones. The configurations are in signoff/crossings and `make crossings` runs them. The figures below are from those three commands on commit 5428ef5 (the op-amp's on ab7ac92, with the same op-amp), all on the extracted op-amp and DAC. The DAC bench ran two mismatch samples at each corner. Every block works and meets its row at every crossing, so no crossing became a row of its own.

.. list-table::
   :header-rows: 1

   * - crossing
     - process, VDD, temperature, passives
     - staircase error (mV, at most 10)
     - A1's follower margin (deg, at least 55)
     - DAC's smallest step (nA, at least 0)
   * - ss_3v0_105c
     - ss, 3.0 V, 105 C, typical
     - 1.65
     - 74.9
     - 18.9
   * - ff_3v0_105c
     - ff, 3.0 V, 105 C, typical
     - 1.58
     - 75.1
     - 19.1
   * - ff_3v6_m40c
     - ff, 3.6 V, -40 C, typical
     - 0.95
     - 74.1
     - 17.1
   * - sf_typical
     - sf, 3.3 V, 27 C, typical
     - 1.23
     - 74.5
     - 18.0
   * - fs_typical
     - fs, 3.3 V, 27 C, typical
     - 1.24
     - 75.0
     - 18.1
   * - ss_3v0_m40c_rc_bcs
     - ss, 3.0 V, -40 C, res and cap bcs
     - 1.06
     - 72.4
     - 16.7
   * - ff_3v6_105c_rc_wcs
     - ff, 3.6 V, 105 C, res and cap wcs
     - 1.46
     - 76.5
     - 19.2

The largest gate voltages on an HV device over the staircases at the crossings are 1.59 V gate to source and 2.65 V gate to drain (ff_3v6_105c_rc_wcs).

Against the published op-amp
----------------------------

The op-amps follow the two-stage current-buffer design of Kakoty 2011 ("Design of a high frequency low voltage CMOS operational amplifier", sections 4 and 4.1), with the figures of its Table 1 for a 0.18 um process at 3 V. We start from its sizing rule K = tan(PM) = Wp2/WGBW, WGBW = gmI/CC and CC = (gmI/2gmII) K CL, and then depart from it as follows.

.. list-table::
   :header-rows: 1

   * - figure
     - Kakoty 2011, Table 1
     - A1 and A2 here
     - why it changed
   * - process, supply
     - 0.18 um, 3 V
     - SG13G2 sg13_hv, 3.0 to 3.6 V
     - the macro runs from the analog supply, so every device is a 3.3 V HV device, with L of 0.4 um or more
   * - load
     - 10 fF
     - RF with 1 pF across it, R3, about 0.5 pF in all
     - the op-amp drives its own feedback network inside the amplifier
   * - gmI, gmII
     - 806 uS, 537 uS
     - 104 uS, 482 uS
     - gmI sets the trim step (2 Iu/gm1), so it is held near 100 uS
   * - DC gain
     - 49.02 dB
     - 91.6 dB under load
     - the gain error must stay below 0.5 %, so the first stage is cascoded
   * - unity-gain frequency, phase margin
     - 2.02 GHz, 60.5 deg open loop
     - 11 to 13 MHz, 74 to 76 deg in the follower loop
     - the margin is taken in the closed loop, at the worst of every unity crossing, where the current buffer's pole pair and the network's pole count
   * - compensation capacitor
     - from the rule
     - 1.0 pF, set from the crossover
     - the rule gave 0.115 pF, which puts the crossover on the load mirror's pole
   * - current buffer
     - a separate common-gate buffer in the compensation branch
     - the output-side load cascode M4C
     - the cascode is already there, so CC returns to its source and no extra branch or bias is needed
   * - CMRR
     - 39 dB
     - 77.0 dB or more for the whole amplifier over the three corners and 10 samples, trimmed and with 6 mV of correction either way
     - a cascoded load and a well tied to the pair's source

The measured margins, crossovers and settling figures above are from the loop and settle benches of the whole run.
