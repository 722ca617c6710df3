spottrim_ina datasheet
======================

spottrim_ina is an instrumentation amplifier with a fixed gain of 10 V/V for the analog front end of a mixed-signal microcontroller, on IHP SG13G2 with sg13_hv MOS. Two input op-amps (A1, A2) with a shared RG give the gain, and a unity-gain difference op-amp (A3) refers the output to REF and drives the SAR ADC's 5 pF sampling capacitor. A 7-bit signed current-steering DAC injects into A1's load cascodes, and the production procedure trims the input offset with it.

Every figure below is from simulation of the schematics with estimated wire loads. No block is drawn yet, so no figure is from an extracted layout, and the behavioural model is not written yet. The row-by-row results over corners and mismatch are the table in the README, from the signoff run named there.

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

.. figure:: plots/function.png

   Staircase of the differential input from -100 to +100 mV at code 0 into 5 pF, and the error against 10 Vd + REF, at the three corners.

.. figure:: plots/dac.png

   Input-referred offset against the trim code with the inputs shorted at VDD/2, mismatch sample 1 at each of the three corners. The slope is the trim LSB.

.. figure:: plots/loop_tt.png

   Loop gains broken in place at the typical corner: A1 and A2 in phase (common mode) and in antiphase (differential), and A3.

Runs outside CI
---------------

The staircase at slow_cold with the common mode at VDD/2 + 0.25 V, where A3's input reaches 1.875 V at Vd = +100 mV, lands within 0.93 mV of 10 Vd + REF (`make staircase-high-cm`, the function bench at slow_cold with common_offset = 0.25). The largest gate voltages on any HV device in that run are 1.39 V gate to source and 1.56 V gate to drain.

Over every corner of the function and startup benches of the signoff run named in the README, the largest abs(VGS) on an HV device is 1.39 V (the VCASN diode at slow_cold) and the largest abs(VGD) is 2.61 V (startup at fast_hot, on the DAC reference's sink XMND2, whose drain is VBDAC), inside the kit's 3.3 V.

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
     - 75.1 dB or more for the whole amplifier over the three corners and 10 samples, trimmed and with 6 mV of correction either way
     - a cascoded load and a well tied to the pair's source

The measured margins, crossovers and settling figures above are from the loop and settle benches of the signoff run named in the README.
