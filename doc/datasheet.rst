spottrim_ina datasheet
======================

spottrim_ina is an instrumentation amplifier with a fixed gain of 10 V/V for the analog front end of a mixed-signal microcontroller, on IHP SG13G2 with sg13_hv MOS. Two input op-amps (A1, A2) with a shared RG give the gain, and a unity-gain difference op-amp (A3) refers the output to REF and drives the SAR ADC's 5 pF sampling capacitor. A 7-bit signed current-steering DAC injects into A1's load cascodes, and the production procedure trims the input offset with it.

The input op-amp (A1 and A2) and the trim DAC are drawn, and every bench of the amplifier simulates their extracted netlists (wiring capacitance, no wire resistance); the bias block, the output op-amp and the gain network are simulated from their schematics with estimated wire loads. Every row of the amplifier is therefore on the extracted core, trimmed offset, settling and phase margin among them. The behavioural model is not written yet. The row-by-row results over corners and mismatch are the table in the README, from the signoff run named there.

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

Main curves
-----------

The curves are drawn by `make plots` from the waveforms of the whole run named in the README, and the drawn cells' pictures from the GDS that `make layout` wrote in that run.

.. figure:: plots/function.png

   Staircase of the differential input from -100 to +100 mV at code 0 into 5 pF, and the error against 10 Vd + REF, at the three corners.

.. figure:: plots/dac.png

   Input-referred offset against the trim code with the inputs shorted at VDD/2, mismatch sample 1 at each of the three corners. The slope is the trim LSB.

.. figure:: plots/loop_tt.png

   Loop gains broken in place at the typical corner: A1 and A2 in phase (common mode) and in antiphase (differential), and A3.

Power-up at a trimmed code
--------------------------

.. figure:: plots/startup_slow_cold.png

   Power-up at codes 0, +63 and -64 at slow_cold: OUT - REF against its final value, and VBDAC. VDD and IBIAS ramp from 0 to 10 us and VDDD, which drives the trim pins, arrives at 15 us.

The start-up bench ramps VDD and IBIAS in 10 us and brings VDDD, and with it the trim pins, 5 us later. It runs each of codes 0, +63 and -64 for 80 us, takes the final value only where OUT - REF moves by less than 0.1 mV over the last 10 us, and reports the worst code. VBDAC's settling is timed from the moment IBIAS reaches its full 10 uA. The figures are from the start-up bench of the whole run named in the README.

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
     - 7.44
     - 7.37
     - 7.44
     - 2.16
   * - slow_cold
     - 7.36
     - 7.66
     - 7.61
     - 7.66
     - 4.19
   * - fast_hot
     - 7.05
     - 7.30
     - 7.21
     - 7.30
     - 3.15

The DAC reference drives the unit array's gates with 2.5 uA into a diode of 256 units in parallel, at the same current a unit as the array, and a start-up path pulls VBDAC down with 10 uA until a replica of 8 units carries 80 % of its final current (design failures, "DAC reference"). With the first reference, 160 nA into 16 units, a part trimmed to +63 or -64 took 63 to 66 us.

Common-mode rejection, AC and DC
--------------------------------

The cmrr_ac bench runs, at code 0 with the inputs at VDD/2, an AC analysis of the differential gain and of the common-mode gain from 50 Hz to 1 kHz, and in the same deck a DC slope of OUT - REF over the common mode from VDD/2 - 0.25 V to VDD/2 + 0.25 V. The figures are from the cmrr_ac bench of the whole run named in the README, at tt over its 10 samples.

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

The spread of the untrimmed offset over the 20 samples of the trim bench at tt was 2.36 mV on the extracted core (the whole run named in the README, and the same on commit 9e291f8) against 1.22 mV on the schematics with the same seeds (`signoff sim signoff/spottrim_ina.toml trim --corner tt --schematic`). The extracted netlist splits each device into its fingers, and each finger takes its own mismatch draw, so the two views draw different samples from the same distribution: over 40 samples the two views gave 1.84 mV and 1.54 mV (`--samples 40` with and without `--schematic`), which is inside the scatter of a sigma from 40 samples. Every sample still trims inside 250 uV, and the widest untrimmed offset over the 40 extracted samples, 6.09 mV, lies inside the smallest range of the locked corners (9.84 mV, slow_cold, in the whole run named in the README).

Drawn cells
-----------

.. figure:: plots/layout_ina_opamp_in.png

   ina_opamp_in, 1,418 um2: the input pair ABBAABBA in its own well on TAIL with a dummy at each end (lower left), M6 and M0 in the VDD well (upper left), the NMOS cascodes, load mirror and M5 in one substrate ring (right), C1 and CC as MIMs over them.

.. figure:: plots/layout_ina_trim_dac.png

   ina_trim_dac, 30,200 um2: 127 units of 0.5u/40u placed common-centroid by bit in a ring of 98 dummies, with the switch row and the drivers below.

Each cell is drawn by a short Magic Tcl script (layout/) from the kit's device generators, with its wiring drawn by hand, and has its own configuration with DRC, LVS and one bench. The figures are from the whole run named in the README.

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
     - 30,200 um2
     - 2,429 fF in 298 capacitors
     - dac_cell: smallest step between adjacent codes at least 0 nA, over 10 samples
     - 14.7 nA at tt (sample 7); the project's own row over the other two corners, 13.6 nA (slow_cold, sample 7)

DRC and LVS are clean for both cells in that run, and the layout fault (the pair's n-well drawn onto VDD) is caught by LVS.

Simulator cost
--------------

The first operating point of the whole amplifier used to take about 1,260 iterations of gmin stepping. The stepping came from the starting point, not from a node without a DC path: from the typical corner's nodesets Newton converged in about 20 iterations at tt but not at fast_hot, where the tails and mirrors sit 0.1 V away, and under KLU an operating point stepped even from good nodesets. Each corner now starts from its own nodesets, picked by the supply that the corner sets, and the decks whose operating point counts use the default solver. Every bench log prints the first operating point's Newton iterations, and none of them steps. In the whole run named in the README the tester's first reading took 21 to 25 iterations at tt, 40 to 51 at slow_cold and 22 to 34 at fast_hot; the transient decks' operating points (their total less their transient iterations) took 19 to 20 at tt, 37 at slow_cold and 22 to 25 at fast_hot, and the loop deck's 19, 36 and 20. At slow_cold the tester reloads its solution as nodesets once in most samples of the cmrr bench. The dac bench's 128 operating points take 2,688 to 3,628 iterations a sample at tt and fast_hot and 4,902 to 6,631 at slow_cold. The tester keeps one ngspice process for each mismatch sample and reads the dac bench's 128 codes as operating points in that process (a DC sweep of the code stepped at 15 codes; design failures, "Benches"). The whole .ci/run on a clean clone of commit d0f32b6 took 12 min 29 s on 8 cores and 71.4 min of CPU (user 67.5 min, system 3.8 min); the run before it, on commit aaf87ce with the same circuits and benches, took 13 min 28 s and 76.6 min, and the first, on commit 9e291f8, 11 min 15 s and 62 min.

Runs outside CI
---------------

The staircase at slow_cold with the common mode at VDD/2 + 0.25 V, where A3's input reaches 1.875 V at Vd = +100 mV, lands within 0.93 mV of 10 Vd + REF (`make staircase-high-cm`, the function bench at slow_cold with common_offset = 0.25). The largest gate voltages on any HV device in that run are 1.39 V gate to source and 1.56 V gate to drain.

Over every corner of the function and startup benches of the signoff run named in the README, the largest abs(VGS) on an HV device is 2.13 V (the DAC reference's start-up switch XMKP, during start-up at slow_cold) and the largest abs(VGD) is 2.66 V (XMKS1, the top of the start-up path's replica sink, whose drain is VPULL, at fast_hot, in both benches), inside the kit's 3.3 V. Once the part is up, the largest abs(VGS) over the staircases is 1.59 V (a device of the extracted A2 at fast_hot).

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

The measured margins, crossovers and settling figures above are from the loop and settle benches of the signoff run named in the README.
