ina_opamp_in: input op-amp (A1, A2)
===================================

A1 and A2 are the same two-stage op-amp. A PMOS pair with its well on its common source drives a cascoded NMOS load, and an NMOS common-source stage with a PMOS current-source load drives the output. The compensation capacitor CC returns from OUT to the source of the output-side cascode M4C (current-buffer, or Ahuja, compensation), so the right-half-plane zero of plain Miller compensation is gone without a nulling resistor. The two cascode sources are brought out as TRIMP and TRIMN, where the trim DAC of A1 injects its current.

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
     - 24u/1u, 6 fingers
     - 15.7 uA
     - six bias fingers
   * - M1, M2 pair
     - 56u/1.4u, 8 fingers (78 um2)
     - 7.9 uA each
     - gm1 = 104 uS for the trim LSB, 0.72 mV offset sigma
   * - M3, M4 load
     - 5.6u/5u (28 um2)
     - 8.5 uA each
     - 0.42 V overdrive, offset share below the pair's
   * - M3C, M4C cascodes
     - 20u/0.5u, 4 fingers
     - 7.9 uA each
     - gmc = 170 uS near weak inversion
   * - M5 second stage
     - 10u/1u, 2 fingers
     - 106 uA
     - gmII = 482 uS, OUT1 sits about 0.3 V above TRIMN
   * - M6 load
     - 160u/1u, 40 fingers
     - 106 uA
     - forty bias fingers
   * - CC
     - cap_cmim 25.8u x 25.8u
     -
     - 1.0 pF, OUT to TRIMN
   * - C1
     - cap_cmim 23u x 23u
     -
     - 0.8 pF, first-stage output to VSS, damps the pole pair

The DAC's 0.6 uA into each TRIM node flows through M3 and M4 on top of the pair's current, which is why the bottom devices carry 0.6 uA more than the cascodes. Junction areas are computed by the PDK from w and ng (M6 has as = 31.6 um2 and ad = 30.4 um2 in the operating-point listing).

Compensation
------------

We start from the two-pole rule with K = tan(65 deg) = 2.14, gm1 = 104 uS, gmII = 482 uS and a load of about CL = 0.5 pF (M6's drain, CF in series with the capacitance at INN, the near ends of the RF and R3 strings, wiring):

* CC = (gm1/2gmII) K CL = 0.115 pF, so WGBW = gm1/CC = 2 pi x 143 MHz and Wp2 = K WGBW.

That crossover would sit on top of the load mirror's pole (gm3 over about 0.21 pF at the mirror node, near 32 MHz) and of the current buffer's pole pair, and the rule cannot see either. We therefore set the crossover of the follower loop, where the high-frequency feedback factor is beta = CF/(CF + CINN), about 0.8, near 13 MHz:

* CC = beta gm1/(2 pi fc) = 0.8 x 104 uS/(2 pi x 13 MHz) = 1.0 pF.

The three-pole expression, A(s) = (gm1/sCC)(1 + s CC/gmc)/(1 + s C1 (CL + CC)/(gmII CC) + s^2 C1 CL/(gmII gmc)), then gives, with gmc = 170 uS:

.. list-table::
   :header-rows: 1

   * - check
     - rule
     - without C1 (C1 = 0.1 pF)
     - with 0.8 pF MIM (C1 = 0.9 pF)
   * - gmc against 2 beta gm1
     - gmc >= 166 uS
     - 170 uS
     - 170 uS
   * - zeta = ((CL + CC)/2CC) sqrt(gmc C1/(gmII CL))
     - >= 0.5
     - 0.28
     - 0.60
   * - w0 = sqrt(gmII gmc/(C1 CL))
     - >= 2 x 12 MHz
     - 2 pi x 204 MHz
     - 2 pi x 68 MHz

The rule gmc >= 2 beta gm1 holds at every corner, but only just at fast_hot (144 uS against 143 uS) and slow_cold (200 uS against 192 uS). The left-half-plane zero gmc/CC sits near 27 MHz and adds phase at the crossover. Without C1 the loop deck shows the pole pair as a rise of the loop gain back to -8.9 dB near 200 MHz (gain margin 11.9 dB, tt), and with C1 the phase stays above -180 deg up to 1 GHz in both loops (lowest -176 deg, near 400 MHz at fast_hot, where the loop gain is -43 dB).

The DC gain is gm1 (1/gds2 || gmc ro4c ro4) = 104 uS x 15.2 Mohm (64.0 dB) for the first stage and gmII/(gds5 + gds6 + 1/67 kohm) = 23.7 (27.5 dB) for the second, 91.5 dB in all, against 91.6 dB simulated.

Testbench
---------

Every deck contains ina_bias fed with 10 uA, A1 as the device under test, the trim DAC replaced by two 0.6 uA sources from VDD with 0.2 pF on TRIMP and 0.3 pF on TRIMN, an 18-unit rppd string (90 kohm) from OUT to INN with a 1 pF cap_cmim across it and 0.1 pF of wiring at INN, and the R3 and R4 strings (20 units each) from OUT to REF (VDD/2 through 50 ohm) with 0.2 pF at their midpoint. INP is driven through 1 kohm.

* Follower deck: INN sees only RF and CF, because RG carries no current when A1 and A2 move together (common-mode loop).
* Differential deck: INN also sees 10 kohm (two units) to a source at VCM, beta = 0.1 at DC (gain 10).

The loop is broken at INN by Middlebrook's double injection, a zero-volt source between the network and the INN pin and a current source into the pin, each driven in its own AC run. The loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2) with Tv = -v(network)/v(INN) and Ti the ratio of the current into the network to the current into the pin. The DC loop stays closed, so the operating point is the real one. The phase margin is the worst over every unity crossing from 1 Hz to 1 GHz. The open-loop gain under load is the differential deck's DC loop gain plus 20 dB. DC decks run with reltol = 1e-6.

Results
-------

Corners as defined for the project (tt 3.3 V 27 C, slow_cold 3.0 V -40 C, fast_hot 3.6 V 105 C), schematic with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
     - deck
   * - gm1
     - 104.0 uS
     - 119.7 uS
     - 89.3 uS
     - differential, operating point
   * - supply current (bias excluded)
     - 121.4 uA
     - 119.9 uA
     - 122.8 uA
     - differential, operating point
   * - phase margin, follower loop
     - 75.8 deg at 11.7 MHz
     - 76.5 deg at 12.5 MHz
     - 74.2 deg at 10.8 MHz
     - follower, AC
   * - phase margin, differential loop
     - 130.9 deg at 2.9 MHz
     - 131.0 deg at 5.5 MHz
     - 121.1 deg at 2.0 MHz
     - differential, AC
   * - unity crossings up to 1 GHz
     - one in each loop
     - one in each loop
     - one in each loop
     - both, AC
   * - open-loop DC gain, differential load
     - 91.6 dB
     - 93.1 dB
     - 89.5 dB
     - differential, AC
   * - open-loop DC gain, follower load
     - 97.4 dB
     - 98.5 dB
     - 95.8 dB
     - follower, AC
   * - systematic offset, input-referred
     - +43 uV
     - +31 uV
     - +60 uV
     - differential, operating point
   * - TRIMP, TRIMN at mid code
     - 0.584 V, 0.586 V
     - 0.529 V, 0.530 V
     - 0.659 V, 0.661 V
     - differential, operating point
   * - TRIMP, TRIMN with all 127 x 9 nA on one side
     - 0.582 to 0.587 V, 0.583 to 0.589 V
     - 0.527 to 0.531 V, 0.528 to 0.532 V
     - 0.656 to 0.663 V, 0.658 to 0.665 V
     - differential, operating point
   * - offset per nA of IP - IN
     - +9.60 uV/nA
     - +8.35 uV/nA
     - +11.19 uV/nA
     - differential, operating points
   * - LSB = 2 Iu x slope (Iu 9.1, 8.4, 9.8 nA)
     - 175 uV
     - 140 uV
     - 219 uV
     - from the row above
   * - offset at IP - IN = -1143 and +1143 nA
     - -10.94, +11.03 mV
     - -9.52, +9.58 mV
     - -12.74, +12.86 mV
     - differential, operating points
   * - 10 mV step at INP (100 mV at OUT), 1 % and 0.1 %
     - 826 ns, 1238 ns
     - 882 ns, 1324 ns
     - 781 ns, 1169 ns
     - differential, transient

The offset rises with the current into TRIMP and falls with the current into TRIMN, and its slope is 1/gm1 within 0.2 % over the whole DAC range, so the DAC designer can use IOUTP on TRIMP as planned. The differential step has no overshoot but settles more slowly than the 90 ns pole of RF CF alone would (0.62 us to 0.1 %), because the loop gain stays within 4 dB of unity from 2 to 10 MHz, where CF lifts the feedback factor. In the follower deck a 10 mV step overshoots by 16 % and decays with RF CF, without ringing. That bump is the feedback factor stepping from 1 to CF/(CF + CINN), and the loop's own margin plays no part in it.

Headroom
--------

.. list-table::
   :header-rows: 1

   * - case (follower or differential deck, VDD = 3.0 V)
     - slow_cold
     - fast_hot
   * - input common mode 1.1 V
     - 96.0 dB, 76.6 deg
     - 90.5 dB, 74.2 deg
   * - input common mode 1.8 V
     - 99.5 dB, 76.4 deg
     - 95.6 dB, 74.1 deg
   * - OUT = 0.75 V, open-loop gain
     - 91.6 dB
     - 85.4 dB
   * - OUT = 2.25 V, open-loop gain
     - 93.0 dB
     - 88.1 dB

At slow_cold with the input at 1.8 V the tail keeps 0.35 V across it against a saturation voltage near 0.16 V. At 1.1 V M1 still has 0.89 V across it against \|VGS\| - \|VT\| = 0.06 V. At tt and VDD = 3.0 V the gain is 89.0 dB at OUT = 0.75 V and 90.9 dB at 2.25 V. VCASN from ina_bias suits the load at every corner, with M3 at least 0.13 V out of triode at slow_cold.

Offset over mismatch
--------------------

Ten mismatch samples at tt (seeds 1 to 10, differential deck, offset = (OUT - VCM)/10) give a mean of -0.29 mV and a sigma of 1.12 mV, from -2.01 to +1.90 mV. The per-device coefficients predict 0.72 mV for the pair and 1.87 mV x gm3/gm1 = 0.75 mV for the load, 1.04 mV in all. With the 14 um2 load of the first cut the same seeds gave 1.41 mV, and the follower loop lost only 4 deg when the load was doubled, so we kept 28 um2. The trim range at slow_cold (127 units of 8.4 nA, +-8.9 mV) then covers A1 and A2 together (1.6 mV) at about 5.6 sigma.

Device stress
-------------

At fast_hot (3.6 V), over the differential deck with OUT at 0.5, 1.8 and 3.1 V and the follower deck with the input at 1.1 and 2.05 V, the largest \|VGS\| is 1.09 V (M5, OUT at 0.5 V) and the largest \|VGD\| is 2.39 V (M6, OUT at 0.5 V), both inside the 3.3 V rating. M5 sees 2.16 V from drain to gate with OUT at 3.1 V. These are DC points, and the start-up transient is left to the amplifier's own benches.

Layout
------

The cell is drawn by layout/ina_opamp_in.tcl, which places the kit's sg13_hv_pmos, sg13_hv_nmos and cap_cmim generators and draws every wire by hand; `make layout` writes build/gds/ina_opamp_in.gds. Every device size (finger width and length, fingers, pair units) and both MIM sizes are set once at the top of the script. The placement, wells, tap rings, Metal3 channels and outline are computed from them, so a new sizing is drawn by editing those lines.

The left column holds the input pair at the bottom, in its own n-well on TAIL: units of two fingers sharing a drain, M1 (INN, MIR) and M2 (INP, OUT1) in ABBAABBA, with a dummy at each end whose gate, source and drain are tied to TAIL. Above it, M6 and M0 share the VDD well in two rows of 4u/1u fingers with the VBP gate bar between them. The right column is one substrate ring holding, from the bottom, the load mirror M3 and M4 cross-coupled in two rows of 2.8u/5u fingers, the cascodes M3C and M4C interdigitated ABBA in 5u/0.5u fingers, and M5. OUT1, MIR, TRIMP and TRIMN rise on Metal3 between the columns. Every port is labelled on metal in the top cell.

Both MIMs lie above the pair's TAIL well and the load rows, with their top edges aligned and their top-plate islands in a band above them. No MIM covers the pair, its dummies or the load mirror, so neither the MIMs' stress nor their hydrogen shadow falls unevenly on the matched devices. C1 (OUT1 to VSS) covers the left two thirds of the VDD well. CC (OUT to TRIMN) covers the rest of the VDD well, M5 and the upper part of the cascode fingers, and its lower edge crosses every cascode finger at the same height. This floorplan costs area: the cell is 52.2 um by 41.4 um (2,173 um2) where it was 1,418 um2 with the MIMs over the pair.

A pair of rppd degeneration resistors under M3 and M4 is drawn between the load rows and the cascodes once its width and length are set in the script. It needs the load in rows of one finger (stacked M3 M4 M4 M3), because a row of two fingers shares its source stripe. Magic writes rppd without EXTBlock, so the script adds one EXTBlock over both resistors through a mask hint. The committed cell has no degeneration.

The configuration signoff/ina_opamp_in.toml runs DRC (the kit's main and extra decks), LVS against cells/ina_opamp_in.spice, extraction and its one bench, opamp_in_loop: the extracted op-amp alone in its follower loop, loaded by RF, RG/2 and R3 of the gain network in the kit's rppd with CF as cap_cmim, as in the amplifier, with the worst phase margin over every unity crossing to 1 GHz in the common mode (printed as pm_deg) and the differential mode beside it. It also plants the layout fault tests/faults/pair_well_on_vdd.patch (the pair's n-well drawn onto the VDD well), which LVS must refuse. `signoff run signoff/ina_opamp_in.toml` on commit bc07df6 gave SIGNOFF PASS with the fault caught:

.. list-table::
   :header-rows: 1

   * - figure (extracted cell)
     - fast_hot
     - tt
     - slow_cold
   * - pm_deg
     - 73.45 deg
     - 74.81 deg
     - 75.36 deg
   * - differential-mode margin
     - 120.4 deg
     - 130.7 deg
     - 133.3 deg

The extracted wiring is 199 fF in 60 capacitors. The inputs' coupling to TRIMN and VSS came mostly from the MIM plates over the pair, and it dropped with them (`signoff extract signoff/ina_opamp_in.toml` on commit eb6a508 and on commit bc07df6):

.. list-table::
   :header-rows: 1

   * - coupling
     - MIMs over the pair
     - MIMs off the pair
   * - INN to TRIMN
     - 300 aF
     - 80 aF
   * - INP to TRIMN
     - 173 aF
     - 12 aF
   * - INN to VSS
     - 1,825 aF
     - 726 aF
   * - INP to VSS
     - 2,199 aF
     - 1,126 aF

The schematic gave 75.3 deg at tt (`signoff sim signoff/ina_opamp_in.toml opamp_in_loop --corner tt --schematic`, on commit 5428ef5). The crossings are in the datasheet. In the amplifier every bench simulates this extracted netlist for A1 and A2.

Open points
-----------

* The supply current is 121 uA at tt against the planned 115 uA. M6 copies the bias diode at 0.83 V but sits at 1.65 V, so it carries 106 uA rather than 100 uA.
* The follower crossover is 11 to 12.5 MHz against the planned 8 to 10 MHz. We lowered CC from 1.5 pF to 1.0 pF, which cost 6 deg (85.6 to 79.6 deg at tt with the 14 um2 load) and cut the 0.1 % settling of the differential step from 1.57 us to 1.24 us at tt.
* The offset sigma (1.12 mV over ten samples) sits at the top of the planned 0.9 to 1.1 mV.
