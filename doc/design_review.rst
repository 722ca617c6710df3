Design review findings
======================

The plan was reviewed before any design work, by working concrete cases through it at the worst corner. The table keeps each finding in our own terms, with the fix that went into the design and the test or run that covers it. A second set of cases, found later by reading the plan, follows the first table.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A1's output wired to A3's inverting input gives OUT = REF - 10 Vd, 2 V off at Vd = +100 mV
     - high
     - A1OUT reaches A3INP through R3 (R4 to REF), A2OUT reaches A3INN through R1 (R2 to OUT), as written out in the network's port list
     - function bench at tt (row function_typical); gain bench keeps the sign of the gain; the gain measurement test fed -10 V/V reads -200 % and must fail the row
   * - 2
     - The current buffer's pole pair is underdamped (zeta near 0.1), so the loop gain crosses unity three times and the last crossing has 10 to 13 deg
     - high
     - each op-amp is sized to gmc >= 2 beta gm1, zeta >= 0.5 (a MIM at the first-stage output) and w0 at least twice the crossover, shown in the op-amps' sizing notes
     - loop bench at tt, slow_cold and fast_hot, worst margin over every unity crossing to 1 GHz, with gain margin and peak printed; measurement tests with a three-crossing loop gain, worst crossing first, middle and last
   * - 3
     - RF with the inverting input's capacitance puts a pole at 7 to 13 MHz, below the follower crossover
     - high
     - 1.0 pF MIM across each RF, 0.6 pF across R2 and R4, crossover set with the network in place
     - loop bench in phase (common mode), in antiphase and for A3 at three corners; settle bench at every corner with the capacitors in
   * - 4
     - Near a tie the model and the transistors pick neighbouring codes, one LSB apart in residual
     - high
     - the search breaks an exact tie to the lower code, so its pick does not depend on the search path; DC decks run at reltol 1e-6; the emulated offsets of the model bench keep 0.25 LSB from any tie
     - unit tests of the search at an exact tie and 1 % of an LSB to either side; the model bench at the three corners prints both codes and the distance to the tie for each of its six emulated offsets (row model_residual)
   * - 5
     - With IOUTP on the wrong side the offset falls with the code, and a bitwise search from TRIM6 in two's complement starts at an end code
     - medium
     - IOUTP on A1's mirror-side cascode source, so the offset rises with the code; the search runs on the signed code in offset-binary order, first deciding code 0
     - dac bench at every corner (row trim_monotonic, which needs a rising curve); procedure tests at best codes +40 and -40 with both slope signs
   * - 6
     - A cross-coupled level shifter puts 3.6 V across HV gate oxide and powers up at random
     - medium
     - no level shifter: the switch drivers are HV inverters on VDDD, and the switches' common node sits near 1.3 V, so a gate at VDDD holds a switch off
     - dac bench at slow_cold (vddd 1.08 V) and fast_hot (vddd 1.32 V); startup bench with VDDD 5 us after VDD; the function and startup benches print the largest HV abs(VGS) and abs(VGD) at every corner
   * - 7
     - A3's input reaches its ceiling at slow_cold with VCM = VDD/2 + 0.25 V and Vd = +100 mV
     - medium
     - A3's pair is wide (W/L 80) and near weak inversion; the tail keeps 0.31 V at 1.875 V input
     - function staircase at slow_cold with VCM = VDD/2 + 0.25 V, a run outside CI (make staircase-high-cm), recorded in the datasheet
   * - 8
     - An 80 um2 pair alone is 0.71 mV sigma, and a load large enough for the old budget costs 11 to 19 deg
     - medium
     - pair 78 um2, load mirror 28 um2 at 0.42 V overdrive, with its pole well above the crossover
     - loop bench; trim bench over 20 samples with no sample outside the range; offset_untrimmed printed as a sigma
   * - 9
     - Iu fixed while gm1 falls with temperature, so the trimmed offset drifts with the correction
     - low
     - none yet: the DAC's unit current is a fixed mirror of IBIAS
     - drift bench over 5 samples (stretch row, printed)
   * - 10
     - Input noise about twice the stretch row
     - low
     - none: meeting it needs about nine times the pair area
     - noise bench at every corner (stretch row, printed)
   * - 11
     - A warm reset with fuse_valid held high leaves the part untrimmed
     - low
     - the register loads while fuse_valid is high and nothing has been loaded since reset
     - the warm-reset cases of the register's self-checking bench (row logic_bench), in and out of test mode
   * - 12
     - A per-code transient in the dac bench and a free-running clock through start-up take hours
     - low
     - DC benches are operating points, each reading started from the nearest solved state; the start-up bench's clock runs for 8 edges around reset release and the fuse load
     - the CI log's time per bench

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 66

   * - #
     - case
     - state
   * - 1
     - An asynchronous fuse_valid inside a clock edge's setup window loads a mixed code (for example +44 for -20) and blocks a reload until reset
     - fixed: fuse_valid, tst_mode and tst_we pass two-flop synchronisers and the register loads only on their synchronised forms, with fuse_word and tst_code stable while their strobes are high; the self-checking bench moves fuse_valid and tst_we through every 0.25 ns of the clock period (row logic_bench), and the planted logic fault takes fuse_valid before its synchroniser
   * - 2
     - CMRR is checked at code 0 only, while a shipped part carries up to about 6 mV of correction, which shifts gm1 with the common mode
     - fixed: the cmrr bench trims each sample with the production procedure and measures the CMRR at that code and at codes -33 and +33 (about -6 and +6 mV of correction); the locked row takes the worst of the three, and the project's own rows cmrr_correction_up and cmrr_correction_down hold the two corrected codes to 66 dB at every corner over 10 samples

Cases from the second review
----------------------------

The review of the first cut, with the amplifier built and every locked row met on the schematics, found three more cases. They continue the numbering of the findings on the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 13
     - With the trim pins at +63 or -64, OUT - REF came within 1 mV of its final value 63 to 66 us after VDD reached 90 % at slow_cold and fast_hot, against 20 us: VBDAC, driven by about 160 nA across the unit array's gates, settled 60 to 80 us after the bias arrived, and at code 0 the row passed only because the offset that VBDAC carries lay inside the band
     - high
     - the DAC reference carries 2.5 uA into a diode of 256 units in parallel (about 10 nA a unit, as in the array), so the units' matching and the trim step stay while the reference drives the array's gates sixteen times harder; a start-up path, a replica of 8 units against about 62 nA, pulls VBDAC down with 10 uA until the units carry 80 % of their final current; design failures "DAC reference" record the tries on the way
     - start-up bench at tt, slow_cold and fast_hot, the worst of codes 0, +63 and -64 (row startup), with its final value taken only where OUT - REF moves by less than the band over the last microseconds, and VBDAC's settling from IBIAS printed beside it (own row vbdac_settle, at most 5 us)
   * - 14
     - The first operating point took about 1,260 iterations of gmin stepping, and the tester started a new ngspice process for every reading, so CI took about 36 minutes on 8 cores
     - high
     - the stepping came from the starting point, not from a node without a DC path: each corner now has its own nodesets, picked by its supply, and the decks whose operating point counts use the default solver (under KLU an op stepped even from good nodesets); the tester keeps one live ngspice a sample in pipe mode and moves conditions by DC sweeps from the solved state; the dac bench reads each code by its own op in that process, since a DC sweep of the code stepped at 15 codes (design failures, "Benches")
     - the first operating point's Newton iterations in every bench log and in the tester's notes; tests of the tester on a linear stand-in deck; the whole .ci/run timed on a clean clone (closing note of the issue)
   * - 15
     - At tt the AC analysis gave a common-mode gain of -70 dB, flat from 10 Hz to 10 kHz, while a DC sweep of the common mode gave -85 dB
     - medium
     - no pole below 10 Hz and no node whose DC level differs from its small-signal path: at the same code and the same output, AC and DC agree within about 0.1 dB; the -70 dB was OUT/VCM, output-referred, and the -85 dB the input-referred CMRR's complement (the gain of 10 is 20 dB), read at different codes
     - cmrr_ac bench at code 0 over 10 samples at tt, where the finding was made: CMRR from AC at 50 Hz and 1 kHz (own rows cmrr_ac_50hz and cmrr_ac_1khz, at least 66 dB) beside the DC slope of the same deck, stated in the datasheet

Cases from the third review
---------------------------

The review of the drawn core, with every binding row met on the extracted core, found seven more cases. Findings 18, 19 and 21 were taken up with the low-noise input op-amp and A3's class-AB output.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 16
     - The trim correction N Iu / gm1 tracks neither temperature nor IBIAS: Iu was a fixed share of IBIAS while gm1 falls about as 1/T, so the correction grew about 3.1 uV/C for each mV (17.4 uV/C at code +30), and a part trimmed at 10 uA moved by about 180 uV at 6 mV of correction with IBIAS at 9 or 11 uA
     - high
     - the DAC reference comes from a replica of A1's input stage whose gates sit IBIAS R apart across rppd units, with a series rhigh that cancels rppd's coefficient, so the correction follows IBIAS R and not gm1; the trim assumes IBIAS from a bandgap voltage over an rppd resistor (bias note, and design failures for the two attempts)
     - drift bench over 5 samples at tt (stretch row drift, at most 2 uV/C); the trim bench reads each trimmed sample again at IBIAS 9.5 and 10.5 uA (figures offset_ibias_low_uv and offset_ibias_high_uv, in the datasheet); the model's drift sweep (make drift-sweep)
   * - 17
     - After the fuses are blown, rb_sel read the copy latched at power-up and leaving test mode put that stale code on the DAC until a reset; a virgin part read as code 0, and a sign fuse that failed to blow moved the offset by about 12.5 mV unseen
     - medium
     - rb_sel reads the fuse pins live, leaving test mode takes the fuse word again, and the fuse word carries a programmed fuse and an even-parity fuse; a virgin word or a parity failure drives code 0 and raises fuse_error
     - the register's self-checking bench (row logic_bench): write, measure, blow, read back and leave test mode with no reset, a virgin part, one fuse that fails to blow at each of the nine positions; the reset test counts unknown bits on fuse_error (row logic_reset); the start-up bench fails unless fuse_error ends low on its three programmed words
   * - 18
     - No bench switches the ADC's sampling capacitor: a 5 pF reset to 0 V connected through 200 ohm with OUT at REF + 1 V dips OUT to 0.64 to 0.67 V and brings it back within 1 mV only after 0.33 to 0.54 us
     - medium
     - A3 has a class-AB output stage driven in the Monticelli manner (a floating pair between the output gates, replica stacks that set the quiescent current near 25 uA at every corner), still with current-buffer compensation through the output-side load cascode (output op-amp note)
     - acquire bench at the three corners: the ADC's switch (200 ohm, 100 fF of wiring) connects 5 pF precharged to 0 V with OUT at REF + 1 V and to VDD with OUT at REF - 1 V, and prints the time to within 1 mV of the settled value, the worse case, the excursion past 0.2 V from either rail and A3's quiescent current; own row acquire, at most 0.25 us
   * - 19
     - The compensation MIMs cover the input pair unevenly, so the pair's stress and hydrogen shadow are not common-centroid
     - low
     - the input op-amp was redrawn at its low-noise sizes with neither MIM over the pair, its dummies or the load mirror: C1 lies beside the VDD well and CC over the load's rppd degeneration row, covering the same length of every unit (input op-amp note, Layout)
     - the drawn cell's picture (datasheet, Drawn cells) and the extracted netlist of the whole run, where DRC and LVS pass
   * - 20
     - With IBIAS 20 us after VDD at 3.6 V, VBDAC waits near VDD and the start-up switch XMKP's gate-source voltage peaked at 3.19 to 3.20 V against the kit's 3.3 V; the start-up bench ramped IBIAS with VDD, so its stress check read 2.13 V
     - low
     - a diode divider from VDD turns off the cascodes on VBP's sink, on the reference sink and on the start-up pull-down until IBIAS arrives, and a clamp holds VPULL's low level near half of VDD less a threshold, so the start-up switch never sees the whole supply (bias note)
     - the start-up bench's fourth amplifier, at 3.6 V at every corner with IBIAS 20 us late, prints its settling and its own HV stress figures (hv_vgs_late_v, hv_vgd_late_v)
   * - 21
     - A2 carries no DAC load, so the common-mode gain rises 20 dB a decade above about 200 kHz (about 66 dB CMRR near 1 MHz)
     - low
     - A2's trim nodes carry a 49 fF MIM each, the capacitance that the extracted DAC puts on A1's at code 0 (an AC reading of the extracted DAC alone at tt with its outputs held at 0.584 and 0.586 V), and the same 60 fF bus estimate as A1's. Under a common-mode input at 1 MHz, A1OUT - A2OUT fell from -55.2 to -67.9 dB of the input at tt on the nominal part, while the output's common-mode gain moved only from -51.7 to -53.4 dB: above 200 kHz it is now set by A3's own input error (A3INP - A3INN at -59.4 dB), not by the input op-amps' imbalance
     - cmrr_ac bench, which reads the CMRR from AC at 100 kHz and 1 MHz beside 50 Hz and 1 kHz over 10 samples (figures cmrr_100khz_db and cmrr_1mhz_db, in the datasheet); the figures here are from `signoff sim signoff/spottrim_ina.toml cmrr_ac --corner tt --samples 0` on commit 83d14be and on the same tree without the two capacitors
   * - 22
     - Supply rejection fell with the trim code: 114 dB at DC at code 0 but 72.7 to 78.7 dB at codes +-33, +63 and -64 at every corner, and 49.5 dB at 1 MHz at code -64
     - medium
     - the new DAC reference moves with VDD as gm1 does, so the correction keeps its ratio to the offset it cancels; a cascode on the units was tried first and dropped, because the units move only about 0.04 %/V (design failures)
     - psrr bench at every corner: AC from VDD and VDDD at codes 0, +-33, +63 and -64 from 10 Hz to 10 MHz, and a DC check at the corner's supply +-0.3 V (own row psrr_dc, at least 90 dB at 10 Hz at the worst code)
