spottrim_ina datasheet
======================

spottrim_ina is an instrumentation amplifier with a fixed gain of 10 V/V for the analog front end of a mixed-signal microcontroller, on IHP SG13G2 with sg13_hv MOS. Two input op-amps (A1, A2) with a shared RG give the gain, and a unity-gain difference op-amp (A3) refers the output to REF and drives the SAR ADC's 5 pF sampling capacitor. A 7-bit signed current-steering DAC injects into A1's load cascodes, and the production procedure trims the input offset with it.

The input op-amp (A1 and A2) and the trim DAC are drawn, and every bench of the amplifier simulates their extracted netlists (wiring capacitance, no wire resistance). The bias block, the output op-amp and the gain network are simulated from their schematics with estimated wire loads. This view is called the extracted core below. The behavioural model takes its parameters from block simulations of the same cells at each corner. The trim register that holds the fuse code is synthesisable SystemVerilog. It is checked in Icarus, taken through the stock OpenROAD flow, and runs inside ngspice through d_cosim in the start-up bench.

Every figure below names its run. Most come from one whole run, `.ci/run` on a clean clone of commit 232dc31 on 2026-12-26 with an empty HOME (called the whole run here), which ended SIGNOFF PASS for the amplifier, the input op-amp and the DAC and caught all four planted faults. It took 14 min 21 s on 8 cores and 97.2 min of CPU (user 95.5 min, system 1.7 min).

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
     - bias current, a bandgap voltage over an rppd resistor (see Trim over temperature, bias and supply)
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
     - 10 uA into the pin, from a bandgap voltage over an rppd resistor
   * - REF
     - VDD/2 from 50 ohm or less
   * - input common mode
     - VDD/2 +- 0.25 V, with up to +-100 mV differential
   * - load
     - at most 5 pF in all (the ADC's sampling capacitor and wiring), in parallel with the 200 kohm network

Results
-------

The rows of the specification and the project's own rows, from the whole run. The extracted core is the view described above. Rows marked stretch gate nothing in signoff, and both are met in the whole run.

.. include:: results.rst

Main curves
-----------

The curves are drawn by `make plots` from the waveforms of the whole run, and the drawn cells' pictures from the GDS that `make layout` writes.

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

.. figure:: plots/acquire.png

   OUT after the ADC's sampling switch connects 5 pF precharged to 0 V (OUT at REF + 1 V) and to VDD (OUT at REF - 1 V) through 200 ohm, against its settled value, at the three corners, from the acquire bench. The band is 1 mV and the dashed line marks the row's 0.25 us.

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
   * - -5580.2
     - 0.30
     - +41
     - -26.8
     - -24.3
   * - -3001.6
     - 0.50
     - +22
     - 0.0
     - 0.5
   * - -22.3
     - 0.35
     - 0
     - 26.9
     - 26.9
   * - 72.9
     - 0.35
     - -1
     - -26.9
     - -12.1
   * - 3052.3
     - 0.50
     - -23
     - 0.0
     - 14.1
   * - 5496.7
     - 0.30
     - -41
     - 26.8
     - 39.1

The worst difference is -14.7 uV at tt, -29.1 uV at slow_cold and -7.2 uV at fast_hot, against +-50 uV. As in the previous revision, the codes with the sign bit set read higher on the transistors than in the model (by up to 29 uV here), and the codes without it agree within 3 uV. The model takes the sign bit's weight from A1's follower block, and this bench does not separate the cause of the difference.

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
     - 134.4
     - 126.7 to 141.8 (dac, 10 samples)
     - 148.5
     - 139.6 to 157.5 (dac, 10 samples)
     - 121.1
     - 114.8 to 127.1 (dac, 10 samples)
   * - gain error (%)
     - -0.036
     - -0.045
     - -0.028
     - -0.035
     - -0.049
     - -0.062
   * - input noise at 1 kHz (nV/rtHz)
     - 39.7
     - 39.7
     - 34.7
     - 34.7
     - 45.5
     - 45.5
   * - settling, 100 mV step (us)
     - 3.02
     - 2.10
     - 3.21
     - 2.37
     - 2.89
     - 1.85
   * - differential loop, crossover and margin
     - 4.20 MHz, 110.3 deg
     - 3.22 MHz, 100.3 deg
     - 5.76 MHz, 103.9 deg
     - 4.01 MHz, 96.0 deg
     - 2.78 MHz, 113.6 deg
     - 2.40 MHz, 103.4 deg
   * - common-mode loop, crossover and margin
     - 7.35 MHz, 65.9 deg
     - 4.61 MHz, 63.6 deg
     - 8.08 MHz, 66.9 deg
     - 5.11 MHz, 66.4 deg
     - 6.65 MHz, 64.2 deg
     - 4.11 MHz, 60.1 deg
   * - A3's loop, crossover and margin
     - 13.7 MHz, 56.6 deg
     - 7.47 MHz, 66.7 deg
     - 14.4 MHz, 55.7 deg
     - 7.95 MHz, 67.5 deg
     - 12.7 MHz, 57.0 deg
     - 6.98 MHz, 64.4 deg
   * - DC CMRR (dB)
     - 112.1
     - 78.9 to 86.6 (cmrr, 10 samples)
     - 123.1
     - 77.7 to 83.6 (cmrr, 10 samples)
     - 106.6
     - 79.7 to 89.1 (cmrr, 10 samples)

The model's CMRR is that of the nominal part, where only the 50 ohm of REF and the op-amps' systematic common-mode gains remain, while the cmrr bench runs over mismatch samples, so the two are not compared. The model's loops differ from the loop bench in known ways. Its feedback factors leave out the op-amps' input capacitance and A3's CIN and CINP, so A3's crossover reads near 13 to 14 MHz rather than 7 to 8 MHz with about 10 deg less margin, and the model's step settles 0.8 to 1.0 us later than the transistors' (3.02 against 2.10 us at tt). The input op-amps' open loop is taken into RF and its capacitor to ground, a heavier load than in the amplifier. No locked row reads these model figures: model_residual compares the offset after trim alone.

A planted slip in the network moves the model with the transistors. With RF2 built as 17 units where RF1 has 18, the gain_error row reads about -2.54 % at every corner (`signoff sim` of the gain bench with the patch applied, on commit 01c9bcc; the whole run catches the fault, fault_circuit_model), and the model bench on the same patched copy at tt printed a gain error of -2.53 % (against -0.033 %), with the bit weights unchanged and its residual row still met at -13.1 uV (`signoff sim signoff/spottrim_ina.toml model --corner tt` on a clone of commit f75e1b1 with the patch applied).

Trim yield and drift from the model
-----------------------------------

The two sweeps below were run on the previous revision's op-amps and have not been rerun for this one. Its larger input pair and degenerated load bring the untrimmed offset down by about four times (Offset before trim on the extracted core) and its trim step to 115 to 158 uV, so the yield after trim can only improve, but the figures below are not this revision's.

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

The register's self-checking testbench (rtl/tb/trim_reg_tb.sv) runs it against a behavioural reference model in Icarus and compares after every clock edge, with rb_sel low and high. It covers reset, fuse loads and warm resets (virgin words and words with one fuse flipped among them), test writes and the return from test mode with the fuse word changed under test, twelve parts taken through write, measure, blowing one fuse at a time, readback and leaving test mode, one fuse that fails to blow at each of the nine positions, a virgin part under test, and test mode ending with fuse_valid low. fuse_valid, tst_mode, tst_we and rst_n each arrive at all 40 phases of the clock in steps of 0.25 ns, and the reference allows one edge early or late only within 1 ns of an edge. The reset test (rtl/tb/trim_reg_reset_tb.sv) starts every flop from an unknown state and then from nine named random draws (alder to rowan), asserts and releases reset at random times, and counts every output bit, fuse_error among them, that is unknown during reset and over 8 edges after the release. In the whole run the testbench made 19,674 checks with no failure, and the reset test found no unknown output bit in 660 samples over its 10 starts.

flow/run.sh runs the stock OpenROAD flow scripts on the kit's standard cells with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, hold repaired with a 0.1 ns margin, the clock tree's clusters kept to 8 sinks, and routing tracks on the cells' grid. The flow bench then times the routed design at each corner on its own with the extracted parasitics and a derate of 0.95 early and 1.05 late, read back from the timing session.

.. list-table::
   :header-rows: 1

   * - figure
     - slow corner
     - fast corner
     - row
   * - setup slack at 10 ns
     - 6.736 ns
     - 7.357 ns
     - at least 0
   * - hold slack
     - 0.398 ns
     - 0.136 ns
     - at least 0
   * - routing and antenna violations
     - 0 (one routed design)
     - 
     - at most 0

The synthesised register holds 18 flip-flops in 75 cells and 1,488 um2 of cell area. After placement, clock tree and timing repair (46 buffers) it holds 127 cells and 1,916 um2 at 56 % of a 3,429 um2 core. The figures are from the flow bench of the whole run. Signoff's own logic checks (structure, crossings, equivalence) are not applied to this register, because the plan gives the logic no configuration of its own, and no DRC beyond the router's own is run on its GDS.

In the start-up bench the register runs in Icarus through ngspice's d_cosim, with one input and one output vector. Icarus runs only once in an ngspice process, so the three fuse codes 0, +63 and -64 are three amplifiers in one transient, each with its own register behind one d_cosim instance (rtl/trim_reg_cosim.sv). rst_n rises at 17.000 us and fuse_valid at 17.020 us, both from sources at VDDD with 2 ns edges, and the 100 MHz clock runs for 8 edges from 17.005 us, of which the register needs 5, and the code reaches the TRIM pins at 17.047 us (tt). The TRIM pins are VDDD times the register's outputs through bridges with 2 ns edges. The bench fails unless every TRIM pin at the end of the run spells that amplifier's fuse code.

Trim over temperature, bias and supply
--------------------------------------

The trim correction is N Iu / gm1 referred to the input. The bias block takes the DAC reference from a replica of A1's input stage whose gates sit IBIAS R apart (ina_bias, Design), so Iu / gm1 follows IBIAS R, where R is an rppd string with a series rhigh that cancels rppd's coefficient. The correction then holds over temperature, process and supply as long as IBIAS R does. The trim therefore assumes that IBIAS is a bandgap voltage over an rppd resistor on the same die, which makes IBIAS R the bandgap voltage times a ratio of resistors.

Drift
~~~~~

The drift bench trims each of its 5 samples at 27 C at tt and reads the trimmed offset again at -40 and 105 C. In the whole run every sample met the stretch row's 2 uV/C.

.. list-table::
   :header-rows: 1

   * - sample
     - 1
     - 2
     - 3
     - 4
     - 5
   * - trimmed code
     - -7
     - +1
     - -3
     - 0
     - +3
   * - drift after trim (uV/C)
     - 0.24
     - 0.13
     - 0.62
     - 0.05
     - 0.28

Before the new reference the same bench read 0.38 to 17.4 uV/C, rising with the code (whole run on commit f75e1b1), and the previous revision read 0.08 to 1.64 uV/C (whole run on commit bdd83c7). The larger pair and load of this revision leave a smaller offset to correct, so the trimmed codes are smaller and so is the drift. The replica in the bias block copies the new pair and tail, so the correction still follows IBIAS R.

Bias current
~~~~~~~~~~~~

The trim bench reads each trimmed part again at IBIAS 9.5 and 10.5 uA with the code held. Over its 20 samples at tt in the whole run:

.. list-table::
   :header-rows: 1

   * - IBIAS
     - trimmed offset
     - change from the offset at 10 uA
   * - 10 uA (as trimmed)
     - -58.3 to +53.7 uV
     -
   * - 9.5 uA
     - -66.6 to +71.6 uV
     - -30.7 to +54.6 uV
   * - 10.5 uA
     - -112.3 to +61.3 uV
     - -54.0 to +30.3 uV

The correction is proportional to IBIAS R, so the change is about 5 % of each part's correction, of either sign. A bias of the assumed kind moves IBIAS R only by the bandgap's own error. A part biased from a current that does not follow rppd stays inside +-250 uV at +-5 % in these 20 samples, with about 138 uV to spare. The change scales with the IBIAS error and with the correction, which is smaller in this revision because the untrimmed offset is.

Supply rejection
~~~~~~~~~~~~~~~~

The psrr bench drives VDD and then VDDD with AC at codes 0, +33, -33, +63 and -64 and refers OUT to the input through the nominal gain. It also takes the DC slope of OUT - REF over the corner's supply +-0.3 V from operating points. Input-referred PSRR from VDD in the whole run, in dB, worst of the five codes (the code in parentheses) and at code 0:

.. list-table::
   :header-rows: 1

   * - corner
     - 10 Hz, own row psrr_dc at least 90
     - 1 kHz
     - 100 kHz
     - 1 MHz
     - DC, +-0.3 V
   * - tt
     - 95.8 (-64)
     - 95.8
     - 74.3
     - 61.2
     - 94.9
   * - tt, code 0
     - 96.4
     - 96.4
     - 98.6
     - 65.6
     - 96.0
   * - slow_cold
     - 93.9 (+63)
     - 93.9
     - 77.4
     - 64.6
     - 93.6
   * - fast_hot
     - 95.9 (-64)
     - 95.9
     - 71.9
     - 57.8
     - 95.3

The reference moves with VDD as gm1 does, so the correction keeps its ratio to the offset it cancels, and every code now reads within about 2 dB of code 0 at 10 Hz. The end codes read 72.7 to 72.8 dB at 10 Hz with the first bias block (the psrr bench on commit a48b130). The rejection at low frequency is now A3's own: its tail and the class-AB control's top source move with VDD through their output conductance, and its two-to-three load mirror passes a quarter of that change to the first-stage output (output op-amp note, Supply rejection). The previous revision's class-A A3 gave 109.6 to 123.7 dB at the worst code (whole run on commit bdd83c7), so this revision gives up about 14 to 28 dB at DC for the class-AB output and keeps about 4 dB over the own row. From VDDD the worst figure is 164.8 dB at 10 Hz (fast_hot, code -64) and 73.6 dB at 1 MHz (fast_hot, code +33), because VDDD reaches only the switch drivers.

.. figure:: plots/psrr.png

   Input-referred PSRR from VDD against frequency at code 0 and at codes +63 and -64, at the three corners, from the psrr bench of the whole run.

Power-up at a trimmed code
--------------------------

.. figure:: plots/startup_slow_cold.png

   Power-up at codes 0, +63 and -64 at slow_cold: OUT - REF against its final value, and VBDAC. VDD and IBIAS ramp from 0 to 10 us, VDDD arrives at 15 us, and the trim register drives its fuse code onto the TRIM pins at about 17.05 us.

The start-up bench ramps VDD and IBIAS in 10 us and brings VDDD 5 us later. The trim register then leaves reset and loads its fuse code, 0, +63 or -64, as described under Trim register, and drives the TRIM pins. The transient runs for 60 us, the final value is taken only where OUT - REF moves by less than 0.1 mV over the last 10 us, and the bench reports the worst code. VBDAC's settling is timed from the moment IBIAS reaches its full 10 uA. The figures are from the start-up bench of the whole run. The trimmed codes start about 1.8 us after code 0 because the code arrives at 17.05 us, and code 0 needs no load.

.. list-table::
   :header-rows: 1

   * - corner
     - code 0 (us)
     - code +63 (us)
     - code -64 (us)
     - worst, row at most 20 (us)
     - VBDAC after IBIAS, own row at most 5 (us)
   * - tt
     - 7.34
     - 9.39
     - 9.40
     - 9.40
     - 3.52
   * - slow_cold
     - 7.66
     - 9.60
     - 9.60
     - 9.60
     - 1.27
   * - fast_hot
     - 7.09
     - 9.21
     - 9.21
     - 9.21
     - 4.66

VBDAC at fast_hot settles with 0.34 us to spare against the own row. Its reference current follows the replica's difference current, which this revision's larger pair and DAC ratio set to about 3.6 uA at tt and 2.7 uA at fast_hot (bias note), and the line settles with the reference's gm.

The DAC reference draws about 3.6 uA at tt from a diode of 256 units in parallel, the same current a unit as the array, and a start-up path pulls VBDAC down with 2.5 uA until a replica of 8 units carries about 84 % of its final current (ina_bias, Start-up). The release follows the units' current, so at slow_cold VBDAC is already within 1 mV when IBIAS reaches 10 uA. With the first reference, 160 nA into 16 units, a part trimmed to +63 or -64 took 63 to 66 us.

Late bias
~~~~~~~~~

A fourth amplifier in the same transient has its own VDD at 3.6 V at every corner, its inputs and REF at 1.8 V, code -64 on its TRIM pins, and IBIAS ramping from 20 to 30 us, 20 us after its supply. Before IBIAS arrives, the bias block's divider from VDD turns off the cascodes that would otherwise leave a device with nearly the whole supply across its gate (ina_bias, Protection). Its times run from IBIAS at 90 % (29 us), and the HV figures are the largest gate-source and gate-drain voltages on any HV device of that amplifier over the whole transient, against the kit's 3.3 V rating. The other three amplifiers, at the corner's own supply, give the second pair of HV figures.

.. list-table::
   :header-rows: 1

   * - corner
     - late amplifier, OUT settled (us)
     - late amplifier, VBDAC settled (us)
     - late amplifier, largest abs(VGS) and abs(VGD) (V)
     - other amplifiers, largest abs(VGS) and abs(VGD) (V)
   * - tt
     - 3.65
     - 3.63
     - 3.04
     - 2.52
   * - slow_cold
     - 3.32
     - 3.05
     - 3.07
     - 2.32
   * - fast_hot
     - 3.68
     - 4.03
     - 2.98
     - 2.70

With the first bias block the same case put 3.19 to 3.20 V on the start-up switch XMKP's gate. Now no HV device of the late amplifier sees more than 3.07 V, and no device of the other three more than 2.70 V. The late amplifier's largest figure rose from 2.95 V in the previous revision: before IBIAS arrives, the class-AB output's PMOS gate has no pull-up, OUT goes to the rail and drags A2's output with it through R1 and R2 (output op-amp note). It stays inside the kit's 3.3 V, and a defined state for the absent bias belongs with power-down.

Input noise
-----------

The input op-amps' pair is 1,280 um2 a device and each load device stands on 20 kohm of rppd, so each input op-amp gives about 21 nV/rtHz at 1 kHz, where the first cut gave about 110 (input op-amp note, Noise, with the contributions of each device). A3's pair and load were enlarged and degenerated in the same way (output op-amp note, Noise). In the whole run the noise bench reads 39.7, 34.7 and 45.5 nV/rtHz at tt, slow_cold and fast_hot, so the stretch row input_noise is met at every corner.

The contributions below are from `.noise` at 1 kHz at tt on the extracted core, the noise bench's own deck rerun with a points-per-summary argument on commit 4863296, with the gain of 10 divided out. They add as squares to 39.6 nV/rtHz, the bench's figure.

.. list-table::
   :header-rows: 1

   * - generator
     - nV/rtHz at the input
   * - A1
     - 20.8
   * - A2
     - 20.8
   * - A3
     - 17.4
   * - RG
     - 16.4
   * - the rest of the gain network
     - 9.8
   * - the bench's two 1 kohm sources
     - 5.8
   * - the trim DAC
     - 2.2
   * - the bias block
     - 0.2
   * - all, as squares
     - 39.6

A1 and A2 are now as quiet as the gain network. The network's share is set by RG (20 kohm), and lowering it would mean lowering every resistor of the network and the load that A1 and A2 drive.

Acquisition
-----------

The acquire bench models the ADC's sampling switch as 200 ohm in series with a switch that closes over about 1.6 ns, with 100 fF of wiring on OUT. About 5 us after each input step, once OUT has settled, it connects a 5 pF capacitor precharged to 0 V with OUT at REF + 1 V, and later one precharged to VDD with OUT at REF - 1 V, while the bench's 5 pF load stays on OUT, so OUT carries twice the rated load while the switch is closed. The loop margins under Results hold for the rated 5 pF, not for this doubled load. It prints the time from the switch closing until OUT stays within 1 mV of its settled value and how far OUT goes past 0.2 V from either rail (negative when it stays inside). A3's class-AB output stage sinks and sources the kick, and its quiescent current, the drain current of its output NMOS at rest, is set by replica stacks.

.. list-table::
   :header-rows: 1

   * - figure (whole run)
     - tt
     - slow_cold
     - fast_hot
   * - acquisition, 5 pF from 0 V, OUT at REF + 1 V (us)
     - 0.160
     - 0.120
     - 0.172
   * - acquisition, 5 pF from VDD, OUT at REF - 1 V (us)
     - 0.167
     - 0.137
     - 0.175
   * - largest excursion past 0.2 V from a rail (mV)
     - -392.4
     - -229.2
     - -558.6
   * - A3's output quiescent current (uA)
     - 24.6
     - 23.6
     - 25.2

With the class-A A3 of the previous revision the same kick dipped OUT to 0.64 to 0.67 V and took 0.33 to 0.54 us (design review, finding 18). The own row acquire holds the worse case to 0.25 us at every corner.

Supply current
--------------

The supply bench reads 194.5 uA at tt in the whole run, against the locked 1 mA and the own row supply_low of 250 uA. The previous revision drew 400 uA, most of it in three class-A second stages of about 100 uA. Each stage is now sized for its load: A1's and A2's second stages carry 30 uA into the gain network and its capacitors, and A3's class-AB stage rests at about 25 uA and draws what the ADC's kick needs only while it lasts.

.. list-table::
   :header-rows: 1

   * - block
     - current at tt
     - source
   * - A1, A2
     - 51.2 uA each
     - input op-amp note, operating point on the schematic
   * - A3
     - 44.3 uA
     - output op-amp note, operating point on the schematic
   * - ina_bias
     - 46 uA
     - bias note, operating point on the schematic
   * - trim DAC
     - about 1.8 uA
     - 127 units of about 14 nA

Common-mode rejection, AC and DC
--------------------------------

The cmrr_ac bench runs, at code 0 with the inputs at VDD/2, an AC analysis of the differential gain and of the common-mode gain from 10 Hz to 10 MHz, and in the same deck a DC slope of OUT - REF over the common mode from VDD/2 - 0.25 V to VDD/2 + 0.25 V. The figures are from the cmrr_ac bench of the whole run, at tt over its 10 samples, input-referred in dB.

.. list-table::
   :header-rows: 1

   * - sample
     - 50 Hz, AC
     - 1 kHz, AC
     - 100 kHz, AC
     - 1 MHz, AC
     - DC slope
   * - 1
     - 93.78
     - 93.78
     - 80.43
     - 55.63
     - 93.87
   * - 2
     - 101.25
     - 101.19
     - 80.19
     - 59.56
     - 101.14
   * - 3
     - 91.58
     - 91.57
     - 81.48
     - 61.37
     - 91.53
   * - 4
     - 82.87
     - 82.87
     - 81.60
     - 61.23
     - 82.88
   * - 5
     - 89.03
     - 89.03
     - 90.37
     - 65.29
     - 88.98
   * - 6
     - 85.74
     - 85.74
     - 83.08
     - 66.68
     - 85.75
   * - 7
     - 106.86
     - 106.85
     - 97.81
     - 64.63
     - 107.15
   * - 8
     - 100.93
     - 100.90
     - 81.99
     - 56.38
     - 101.08
   * - 9
     - 91.71
     - 91.71
     - 87.91
     - 62.27
     - 91.76
   * - 10
     - 111.31
     - 110.60
     - 78.68
     - 54.21
     - 110.79

The project's own rows cmrr_ac_50hz and cmrr_ac_1khz hold the AC figures to the locked row's 66 dB; their worst, 82.87 dB, is sample 4. The locked DC row, over the three corners and at the trimmed code and codes -33 and +33, has its worst at 77.71 dB. At 100 kHz every sample keeps 78.7 dB or more, and at 1 MHz 54.2 dB or more, where the differential gain itself has fallen by about 7 dB. The high-frequency figures are printed and not held by a row.

Two changes of this revision set the high-frequency figures. A2's trim nodes now carry the same capacitance as A1's (49 fF of MIM a node, the extracted DAC's own, and the same bus estimate), so the two input op-amps' Ahuja nodes match and A1OUT - A2OUT under a common-mode input fell from -55.2 to -67.9 dB of the input at 1 MHz (design review, finding 21). A3's CIN, which compensates the R1 R2 divider for the ADC's kick, has a copy CINP on A3's other input, so a common-mode input reaches both inputs through equal dividers. With CIN alone the whole .ci/run on a clean clone of commit 4863296 read 36.5 to 38.4 dB at 1 MHz (design failures).

AC at 50 Hz and the DC slope agree within about 0.5 dB at the same code in every sample, and the common-mode gain is flat from 50 Hz to 1 kHz: there is no pole below 10 Hz, and no node whose DC level differs from its small-signal path. The first review's -70 dB against -85 dB compared two different things at two different codes: -70 dB was the output-referred common-mode gain OUT/VCM, while the -85 dB was the input-referred figure, which is 20 dB further down by the gain of 10. The locked row stays the DC CMRR, which the cmrr bench takes at the trimmed code and at codes -33 and +33.

Offset before trim on the extracted core
----------------------------------------

The spread of the untrimmed offset over the 20 samples of the trim bench at tt is 376 uV on the extracted core in the whole run, where the previous revision read 1.41 mV with the same seeds (whole run on commit bdd83c7). The input pair of 1,280 um2 a device and the degenerated load, whose gm is about a third of its undegenerated value, bring A1's and A2's own offset down by about four times. Every sample trims to -58.3 to +53.7 uV. The extracted netlist splits each device into its fingers, and each finger takes its own mismatch draw, so the extracted and schematic views draw different samples from the same distribution (357 uV on the schematic with the same seeds, input op-amp note).

Drawn cells
-----------

.. figure:: plots/layout_ina_opamp_in.png

   ina_opamp_in, 102.7 um by 106.5 um (10,942 um2): the input pair in eight rows of one unit of M1 and one of M2 each, common-centroid in both directions, with a dummy finger at each end of a row and n+ tie strips between the rows (lower left), M6 and M0 in the VDD well above it with C1 beside them, and the NMOS devices in one substrate ring (right): the cross-coupled load in eight rows, the rppd degeneration row with CC over it, the ABBA cascodes and M5. Neither MIM lies over the pair, its dummies or the load mirror.

.. figure:: plots/layout_ina_trim_dac.png

   ina_trim_dac, 20,894 um2: 127 units of 0.5u/40u placed common-centroid by bit between a dummy row above and one below, with the switch row and the drivers below.

Each cell is drawn by a short Magic Tcl script (layout/) from the kit's device generators, with its wiring drawn by hand, and has its own configuration with DRC, LVS and one bench. The figures are from the whole run, and the extracted wiring from the extracted netlists that it simulated.

.. list-table::
   :header-rows: 1

   * - cell
     - area
     - extracted wiring
     - its own row
     - worst over the three corners
   * - ina_opamp_in
     - 10,942 um2
     - 1,274 fF in 176 capacitors
     - opamp_in_loop: follower margin at least 55 deg
     - 59.7 deg (fast_hot); 62.9 deg at tt and 65.6 deg at slow_cold
   * - ina_trim_dac
     - 20,894 um2
     - 2,222 fF in 247 capacitors
     - dac_cell: smallest step between adjacent codes at least 0 nA, over 10 samples
     - 23.4 nA at tt (sample 4); the project's own row over the other two corners, 17.4 nA (fast_hot, sample 4)

DRC and LVS are clean for both cells in that run, and the layout fault (the pair's n-well drawn onto VDD) is caught by LVS. The input op-amp's extracted netlist holds each finger as its own device, 246 MOS devices for each of A1 and A2, which makes every bench of the amplifier slower than with the previous drawing (Simulator cost).

Simulator cost
--------------

The first operating point of the whole amplifier used to take about 1,260 iterations of gmin stepping. The stepping came from the starting point, not from a node without a DC path: from the typical corner's nodesets Newton converged in about 20 iterations at tt but not at fast_hot, where the tails and mirrors sit 0.1 V away, and under KLU an operating point stepped even from good nodesets. Each corner now starts from its own nodesets, picked by the supply that the corner sets, and the decks whose operating point counts use the default solver. Every bench log prints the first operating point's Newton iterations, and none of them steps. In the whole run on commit d0f32b6 the tester's first reading took 21 to 25 iterations at tt, 40 to 51 at slow_cold and 22 to 34 at fast_hot; the transient decks' operating points (their total less their transient iterations) took 19 to 20 at tt, 37 at slow_cold and 22 to 25 at fast_hot, and the loop deck's 19, 36 and 20. At slow_cold the tester reloads its solution as nodesets once in most samples of the cmrr bench. The dac bench's 128 operating points take 2,688 to 3,628 iterations a sample at tt and fast_hot and 4,902 to 6,631 at slow_cold. The tester keeps one ngspice process for each mismatch sample and reads the dac bench's 128 codes as operating points in that process (a DC sweep of the code stepped at 15 codes; design failures, "Benches"). The whole .ci/run on a clean clone of commit d0f32b6 took 12 min 29 s on 8 cores and 71.4 min of CPU (user 67.5 min, system 3.8 min); the run before it, on commit aaf87ce with the same circuits and benches, took 13 min 28 s and 76.6 min, and the first, on commit 9e291f8, 11 min 15 s and 62 min. The whole run on commit f75e1b1, with the model bench, the register's bench and flow, and the register in the start-up bench added, took 10 min 30 s on 8 cores and 65.6 min of CPU (user 63.8 min, system 1.8 min). Its start-up bench writes one stress file of 184 MB where the three separate transients wrote about 1 GB each, and its post no longer dominates the bench. With the bias block of this revision, the fourth start-up amplifier and the psrr bench, `make signoff` on commit 43c5213 took 21.6 min on 8 cores and 128.5 min of CPU, over both of CI's budgets. Two changes brought it back (design failures, "Benches"). The start-up transient now lets its step grow to 100 ns between events, where a 10 ns cap made 8,000 steps of four amplifiers. The DAC was redrawn with its switches in fingers of up to 8 um and without its dummy columns, 199 extracted devices where there were 507, and every bench of the amplifier costs about half as much an iteration. In the whole run the dac bench's 128 operating points took 2,688 to 3,136 iterations a sample at tt, 4,793 to 6,606 at slow_cold and 2,944 to 3,827 at fast_hot, and the whole run took 6 min 50 s on 8 cores and 45.2 min of CPU.

The low-noise input op-amp costs CPU in every bench. Its extracted netlist holds each finger as a device, 246 MOS devices for each of A1 and A2, and the whole run took 14 min 21 s on 8 cores and 97.2 min of CPU, against 6 min 50 s and 45.2 min for the previous revision (commit bdd83c7); the same circuits took 97.6 and 101.4 min in two earlier whole runs (commits 947e675 and 3267890), before the settle and function decks' step ceilings were raised. The dac bench's 30 runs and the start-up bench's three take most of it. The budget of 100 min of CPU is nearly spent, and the cheapest saving left is to draw the pair in wider fingers, which halves its devices (design failures, "Benches: the whole run over its CPU budget").

Runs outside CI
---------------

The staircase at slow_cold with the common mode at VDD/2 + 0.25 V, where A3's input reaches 1.875 V at Vd = +100 mV, lands within 0.78 mV of 10 Vd + REF (`make staircase-high-cm`, the function bench at slow_cold with common_offset = 0.25, on commit e299752). The largest gate voltage on any HV device in that run is 2.32 V, gate to source and gate to drain alike.

The function and start-up benches print the largest abs(VGS) and abs(VGD) on any HV device over their whole transients. In the whole run both are 2.70 V at the corner's supply (fast_hot, in both benches), and in the start-up bench's late-bias amplifier at 3.6 V the largest is 3.07 V gate to drain (slow_cold; Power-up at a trimmed code, Late bias), inside the kit's 3.3 V.

The model's trim-yield and drift sweeps, also outside CI, are recorded under Trim yield and drift from the model.

Corners at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~

Each block's shortest bench was run once at the corners where the specification's ranges cross, beyond the three locked ones. The configurations are in signoff/crossings and `make crossings` runs them. The figures below are from `make crossings` on commit e299752, all on the extracted op-amp and DAC. The DAC bench ran two mismatch samples at each corner. The make target stopped after the staircase, so the op-amp's and the DAC's benches were then run by the same two `signoff sim` commands that it holds, and the staircase at ff_3v0_105c once more on its own, since its post had been killed (signal 9) while seven transients ran side by side, after it had printed an error of 1.21 mV.

.. list-table::
   :header-rows: 1

   * - crossing
     - process, VDD, temperature, passives
     - staircase error (mV, at most 10)
     - A1's follower margin (deg, at least 55)
     - DAC's smallest step (nA, at least 0)
   * - ss_3v0_105c
     - ss, 3.0 V, 105 C, typical
     - 1.20
     - 60.8
     - 21.2
   * - ff_3v0_105c
     - ff, 3.0 V, 105 C, typical
     - 1.21
     - 61.5
     - 22.0
   * - ff_3v6_m40c
     - ff, 3.6 V, -40 C, typical
     - not measured: no operating point
     - 65.0
     - 34.8
   * - sf_typical
     - sf, 3.3 V, 27 C, typical
     - 0.99
     - 62.9
     - 27.3
   * - fs_typical
     - fs, 3.3 V, 27 C, typical
     - 0.94
     - 63.0
     - 27.0
   * - ss_3v0_m40c_rc_bcs
     - ss, 3.0 V, -40 C, res and cap bcs
     - 0.85
     - 62.1
     - 29.3
   * - ff_3v6_105c_rc_wcs
     - ff, 3.6 V, 105 C, res and cap wcs
     - 1.14
     - 63.2
     - 24.7

The staircase at ff_3v6_m40c is unmeasured. The whole amplifier's operating point there fails dynamic gmin, true gmin and source stepping and the transient fallback, with singular-matrix warnings on internal nodes of the extracted A1. The deck picks its nodesets by the supply, so at 3.6 V it starts from fast_hot's values at 105 C, which lie far from this cold point, and the op-amp alone converges and keeps 65.0 deg there. We list this crossing as open: it needs nodesets that follow the temperature as well, or a corner file of its own, and then a run of the staircase. Every other crossing meets its rows. The largest gate voltage on an HV device over the staircases that ran is 2.70 V (ff_3v6_105c_rc_wcs).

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
     - RF with 2.5 pF across it, and R3
     - the op-amp drives its own feedback network inside the amplifier
   * - gmI, second-stage current
     - 806 uS, not given
     - 210 uS at tt (input op-amp note), 30 uA
     - a 1,280 um2 pair a device near weak inversion for low flicker noise, and a second stage sized for the gain network rather than for speed
   * - DC gain
     - 49.02 dB
     - cascoded first stage, gain error -0.035 to -0.062 % for the whole amplifier in the whole run (the open-loop gain of this revision is not tabulated here)
     - the gain error must stay below 0.5 %, so the first stage is cascoded
   * - unity-gain frequency, phase margin
     - 2.02 GHz, 60.5 deg open loop
     - 4.1 to 5.1 MHz, 60.1 to 66.4 deg in the follower loop
     - the margin is taken in the closed loop, at the worst of every unity crossing, where the current buffer's pole pair and the network's pole count
   * - compensation capacitor
     - from the rule
     - 2.0 pF, set from the crossover
     - the rule puts the crossover on the load mirror's pole, and the large pair loads the inverting input, so the crossover is held near 5 MHz
   * - current buffer
     - a separate common-gate buffer in the compensation branch
     - the output-side load cascode M4C
     - the cascode is already there, so CC returns to its source and no extra branch or bias is needed
   * - CMRR
     - 39 dB
     - 77.7 dB or more for the whole amplifier over the three corners and 10 samples, trimmed and with 6 mV of correction either way
     - a cascoded load and a well tied to the pair's source

The measured margins, crossovers and settling figures above are from the loop and settle benches of the whole run.
