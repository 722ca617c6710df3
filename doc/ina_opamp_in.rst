ina_opamp_in: input op-amp (A1, A2)
===================================

A1 and A2 are the same two-stage op-amp, sized for low flicker noise. A PMOS pair with its well on its common source drives a cascoded NMOS load whose bottom devices stand on rppd resistors, and an NMOS common-source stage with a PMOS current-source load drives the output. The compensation capacitor CC returns from OUT to the source of the output-side cascode M4C (current-buffer, or Ahuja, compensation), so the right-half-plane zero of plain Miller compensation is gone without a nulling resistor. The two cascode sources are brought out as TRIMP and TRIMN, where the trim DAC of A1 injects its current.

The pair is large (1280 um2 a device) because its flicker noise sets the amplifier's noise floor, and the load's gm is divided by source degeneration so that the kit's noisier NMOS adds little. The second stage is sized to its real load, the RF string with its capacitor and the R3 or R1 string, about 47 kohm and 1 pF.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - VDD, VSS
     - supply, 3.0 to 3.6 V
   * - INP, INN
     - inputs. OUT rises with INP
   * - OUT
     - output, drives RF, CF and R3 (A1) or R1 (A2)
   * - VBP
     - PMOS current-source gate line from ina_bias (one 4u/1u finger carries 2.5 uA)
   * - VCASN
     - NMOS cascode gate line from ina_bias
   * - TRIMP
     - source of M3C, drain of M3 (mirror side). Current sourced here raises OUT
   * - TRIMN
     - source of M4C, drain of M4 (output side, the Ahuja node). A2 leaves TRIMP and TRIMN open

Devices
-------

.. list-table::
   :header-rows: 1

   * - device
     - size
     - current (tt)
     - reason
   * - M0 tail
     - 32u/1u, 8 fingers
     - 20.4 uA
     - eight bias fingers, the pair's thermal noise
   * - M1, M2 pair
     - 640u/2u, 80 fingers (1280 um2)
     - 10.2 uA each
     - flicker noise, gm1 = 210 uS near weak inversion
   * - M3C, M4C cascodes
     - 40u/0.5u, 8 fingers
     - 10.2 uA each
     - gmc = 240 uS, near weak inversion so that TRIMP and TRIMN sit as high as VCASN allows
   * - M3, M4 load
     - 80u/10u, 16 fingers (800 um2)
     - 11.1 uA (A1), 10.2 uA (A2)
     - flicker noise, low saturation voltage above the degeneration
   * - R3, R4 degeneration
     - four rppd units of the gain network (2u/38.42u) in series, 20 kohm
     -
     - divides the load's gm by about 3.1
   * - M5 second stage
     - 6u/1.5u, 2 fingers
     - 30.8 uA
     - holds OUT1 high enough above TRIMN to keep M4C saturated at fast_hot
   * - M6 load
     - 48u/1u, 12 fingers
     - 30.8 uA
     - twelve bias fingers, three times the largest load current
   * - CC
     - cap_cmim 36.5u x 36.5u
     -
     - 2.0 pF, OUT to TRIMN
   * - C1
     - cap_cmim 14.1u x 14.1u
     -
     - 0.3 pF, OUT1 to VSS, holds OUT1 low while the bias is absent

The DAC's current (about 0.9 uA into each TRIM node at code 0) flows through M3 and M4 of A1 on top of the pair's current. The gm replica in ina_bias copies M0, M1 and M2, so any change to the pair or the tail must be made there too.

Noise
-----

The degenerated load passes its drain current noise to the output divided by 1 + gm3 R, about 3.1, while each resistor adds sqrt(4kT/R) times gm3 R/(1 + gm3 R). Referred to the input, a bottom device then gives 3.6 nV/rtHz against 13.9 for a pair device. Without the resistors the same devices would give about 11 nV/rtHz each, and the drop across 20 kohm (0.22 V) is what the shared VCASN leaves below TRIMP at slow_cold.

The contributions below are from `.noise` at 1 kHz at tt, with the gain of 10 divided out, on the schematic (`signoff sim signoff/spottrim_ina.toml noise --corner tt --schematic` on commit 01c9bcc, rerun with a points-per-summary argument). Contributions add as squares.

.. list-table::
   :header-rows: 1

   * - generator
     - nV/rtHz at the input
     - of which
   * - M1, M2 (each)
     - 13.9
     - flicker 11.3, channel thermal 6.9, the model's gate term 4.3
   * - M3, M4 (each)
     - 3.6
     - flicker 3.3, channel thermal 1.3
   * - R3, R4 (each string of four)
     - 3.3
     - thermal
   * - M0, M3C, M4C, M5, M6
     - 0.15 at most
     -
   * - A1 in all
     - 20.9
     -
   * - A2 in all
     - 20.9
     -
   * - A3
     - 18.9
     -
   * - RG
     - 16.4
     -
   * - rest of the gain network
     - 9.8
     -
   * - the two 1 kohm sources
     - 5.8
     -
   * - DAC and bias block
     - 2.2
     -
   * - amplifier
     - 40.4
     -

The noise bench reads 40.4, 35.4 and 46.0 nV/rtHz at tt, slow_cold and fast_hot. At fast_hot each pair device gives 16.0 nV/rtHz (12.2 of it flicker), each bottom device 5.1 and A1 as a whole 24.5.

The floor is set by what this block does not hold. A3, the gain network and the two sources give 27.5 nV/rtHz at tt and about 30 at fast_hot. The pair's flicker noise falls only as the square root of its area while its gate capacitance loads INN in proportion, so doubling the pair again would take about 3.5 nV/rtHz off the fast_hot figure for another 1.3 pF on INN.

Compensation
------------

The pair puts about 1.3 pF on INN when the loop is broken there (its 2.6 pF of gate capacitance goes to TAIL, which moves half as much as INN), and the degenerated mirror node sees about 34 uS against the pair's drain and the bottom devices' gates. Two lags follow that the two-pole rule cannot see:

* In the follower (common-mode) loop the feedback factor steps from 1 at DC to CF/(CF + CINN) above 1/(2 pi RF CF). With CF at 1 pF that step cost about 25 deg between 0.3 and 3 MHz, where the crossover was.
* The mirror's pole and zero near 3 and 6 MHz cost about 10 deg.

We therefore raised CF to 2.5 pF on both sides (cells/gen_ina_resistors.py), which puts the step below 1 MHz and the high-frequency feedback factor near 0.65, and set CC to 2.0 pF for a follower crossover of 4 to 5 MHz. The current buffer's pole pair stays well above that crossover: every loop of the amplifier crosses unity once up to 1 GHz, with at least 27.8 dB of gain margin.

A zero in series with CC (2.5 to 5 kohm of rppd) recovered the phase better, but it lifted the op-amp's own phase above -90 deg at its unity crossing, which the amplifier's model does not represent (Design failures). C1 is not needed for the loop. It holds OUT1 near ground while VDD ramps without IBIAS, so that M5 does not pull OUT to VSS under M6's gate at VBP.

Results
-------

Corners as defined for the project (tt 3.3 V 27 C, slow_cold 3.0 V -40 C, fast_hot 3.6 V 105 C), schematic with estimated wire loads, from `signoff sim signoff/spottrim_ina.toml BENCH --corner CORNER --schematic` (with `--samples` where given) and `signoff sim signoff/ina_opamp_in.toml opamp_in_loop --corner CORNER --schematic`, on commit 01c9bcc.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
     - bench
   * - gm1
     - 210 uS
     - 255 uS
     - 172 uS
     - operating point
   * - supply current of one op-amp
     - 51.2 uA
     - 50.5 uA
     - 51.7 uA
     - operating point
   * - phase margin, follower loop in the amplifier
     - 64.5 deg at 4.8 MHz
     - 67.3 deg at 5.3 MHz
     - 61.1 deg at 4.3 MHz
     - loop
   * - phase margin, differential loop in the amplifier
     - 100.6 deg at 3.3 MHz
     - 96.4 deg at 4.2 MHz
     - 103.3 deg at 2.5 MHz
     - loop
   * - worst phase margin, op-amp alone in its loop
     - 64.3 deg
     - 66.8 deg
     - 61.1 deg
     - opamp_in_loop
   * - input noise at 1 kHz
     - 40.4 nV/rtHz
     - 35.4 nV/rtHz
     - 46.0 nV/rtHz
     - noise
   * - 1 V output step to within 1 mV
     - 2.13 us
     - 2.40 us
     - 1.88 us
     - settle
   * - input offset before trim, sigma of 20 samples
     - 357 uV
     - 337 uV
     - 383 uV
     - trim

The untrimmed offset of the whole amplifier fell from 1.41 mV to about 0.36 mV sigma with the larger pair and load, so the trim range needs less room than before. The follower loop at fast_hot is below the 65 deg we aim for on the schematic. The differential step settles more slowly than before (2.40 us against 1.48 us at slow_cold) because of the 2.5 pF across RF.

Headroom
--------

The degeneration drops 0.22 V at tt, and the levels of the load sit under VCASN, which ina_bias shares with A3. Operating points of the nominal part at VDD/2 +- 0.25 V common mode with Vd = +-100 mV (the noise bench's deck at each corner, commit 01c9bcc) give the smallest margins of saturation below.

.. list-table::
   :header-rows: 1

   * - device, margin above its saturation voltage
     - tt (3.3 V)
     - slow_cold (3.0 V)
     - fast_hot (3.6 V)
   * - M3, M4 at VDD/2
     - 0.18 V
     - 0.12 V
     - 0.25 V
   * - M4C at VDD/2
     - 0.29 V
     - 0.43 V
     - 0.12 V
   * - least margin over the four extremes
     - 0.18 V (M3, M4)
     - 0.12 V (M3, M4)
     - -0.012 V (M4C of the op-amp whose output is at 2.55 V)
   * - output error against 10 Vd + REF at the extremes
     - 1.06 mV
     - 0.97 mV
     - 1.21 mV

M4C's drain is OUT1, which M5's gate voltage sets, and its source is TRIMN, which VCASN sets. At fast_hot TRIMN sits highest (about 0.66 V) while M5 needs the least gate voltage, and when the output swings up the network takes about 10 uA of M5's current. M4C then comes 12 mV into triode at the top of the output range, where the amplifier's error is still 1.2 mV against the 10 mV row. At slow_cold and VDD = 3.0 V the tail keeps 0.44 V across it (0.15 V needed) at the top of the common-mode range.

Device stress
-------------

The fast_hot transients of the function bench put at most 2.70 V between gate and source or drain on any HV device, and the start-up bench's late-bias case (IBIAS 20 us after VDD at 3.6 V) at most 2.88 V, both inside the kit's 3.3 V.

Layout
------

The cell (layout/ina_opamp_in.tcl) is 102.7 um wide and 106.5 um high (10,942 um2). It has two columns, with the Metal3 risers of OUT1, MIR, TRIMP and TRIMN running between them.

* The left column holds the pair in eight rows in its own n-well on TAIL. Each row holds one unit of M1 and one of M2 (10 fingers of 8u/2u each) in the order AB, BA, BA, AB, repeated, so both centroids lie at the middle of the array. Each row has a dummy finger at each end, tied to TAIL, and an n+ tie strip runs between every two rows. INN and INP run up on Metal3 over the left units. M6 and M0 share two rows of 4u/1u fingers in the VDD well above, with VBP's bar between them.
* The right column holds every NMOS in one substrate ring. The load is eight rows, each with a 2-finger unit (5u/10u) of M3 and one of M4 side by side, in the order AB, BA, BA, AB in two groups of four, so the mirror is cross-coupled. Every unit has source stripes of its own, because the sources of M3 and M4 carry different degeneration nets. A p+ tie strip runs above each group.
* The rppd row above the load holds ten units (2u/38.42u) in the order D A A B B B B A A D, where A belongs to R3, B to R4 and D is a dummy tied to VSS. This order puts the centroids of both strings at the middle of the row, which an order of A B A B would not, and needs one Metal2 jump below the heads. Both strings end on the tie strip below the row.
* The cascodes are drawn ABBA (half of M3C, M4C, the other half of M3C) above the rppd row, and M5 sits at the top of the ring.

CC lies over the rppd row. It spans the whole width of the row and the same part of every unit's length (36.5 um of 38.42 um, clear of the heads), so every unit sees the same plate. Its plate also reaches over the TRIMN riser for the bottom-plate contact. C1 lies above the TAIL well, beside the VDD well. Neither MIM covers the pair, its dummies or the load rows.

The extraction gives 1,274 fF of wiring capacitance in all. The largest parts are listed below. INN and INP couple mostly to TAIL, which follows them, through their gate bars over the pair rows.

.. list-table::
   :header-rows: 1

   * - nets
     - fF
   * - INN to TAIL
     - 234
   * - INP to TAIL
     - 218
   * - MIR to VSS
     - 192
   * - INP to OUT1
     - 49
   * - INN to MIR
     - 36
   * - INN to INP
     - 36

The cell was checked with `signoff run signoff/ina_opamp_in.toml` on commit 8100553: DRC (both decks), LVS and extraction pass, and the planted fault (the pair's well drawn onto the VDD well) is refused by LVS. The amplifier's benches were run on the extracted cell with `signoff sim signoff/spottrim_ina.toml BENCH --corner CORNER` on the same commit.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
     - bench
   * - phase margin, op-amp alone in its loop
     - 62.9 deg
     - 65.6 deg
     - 59.7 deg
     - opamp_in_loop
   * - phase margin, follower loop in the amplifier
     - 63.3 deg at 4.6 MHz
     - 66.1 deg at 5.1 MHz
     - 59.9 deg at 4.1 MHz
     - loop
   * - phase margin, differential loop in the amplifier
     - 100.1 deg at 3.2 MHz
     - 96.1 deg at 4.0 MHz
     - 102.4 deg at 2.4 MHz
     - loop
   * - 1 V output step to within 1 mV
     - 2.12 us
     - 2.40 us
     - 1.87 us
     - settle
   * - input noise at 1 kHz
     - 40.3 nV/rtHz
     - 35.4 nV/rtHz
     - 45.9 nV/rtHz
     - noise
   * - start-up, worst of codes 0, +63 and -64
     - 9.42 us
     -
     -
     - startup

On the same tree the schematic gives a follower margin of 64.7 deg at tt and 61.2 deg at fast_hot (`--schematic`), so the drawn wiring costs 1.3 to 1.4 deg.
