Design failures
===============

Each entry is a failure met while building the amplifier, with its cause and the fix that went in.

Input op-amp: the two-pole rule put the crossover on the mirror pole
--------------------------------------------------------------------

The rule CC = (gm1/2gmII) K CL gave 0.115 pF for A1, which places the crossover near 143 MHz, on top of the load mirror's pole (about 32 MHz) and the current buffer's pole pair, neither of which the rule can see. CC was set from the follower loop's crossover instead (1.0 pF for about 12 MHz at a high-frequency feedback factor of 0.8), and the three-pole checks were then made with that value.

Input op-amp: offset sigma above the budget with a 14 um2 load
---------------------------------------------------------------

With the plan's 14 um2 load mirror the offset sigma over ten seeds at tt was 1.41 mV, above the 0.9 to 1.1 mV budget. The load was doubled to 28 um2 at the same overdrive, which brought the sigma to 1.12 mV and cost 3.8 deg of follower phase margin.

Input op-amp: slow differential settling with CC at 1.5 pF
----------------------------------------------------------

The first cut with 1.5 pF settled a 100 mV output step to 0.1 % in 1.57 us in the differential loop. Lowering CC to 1.0 pF cut it to 1.24 us for 6 deg of follower margin.

Output op-amp: the two-pole rule gave a 17 MHz crossover
--------------------------------------------------------

For A3 into 5 pF the rule gave CC = 1.5 pF and a crossover near 17 MHz, far above the 4 to 6 MHz that the damping of the pole pair allows. CC was set from the crossover at a feedback factor of about 0.6 (2.9 pF), with a 0.6 pF MIM at the first-stage output to bring zeta to 0.55.

Output op-amp: 1 pF across R2 and R4 slowed settling
----------------------------------------------------

The capacitors across R2 and R4 add a closed-loop pole at R2 C2. With 1 pF the 1 V step settled in 0.89 us at slow_cold, with 0.6 pF in 0.57 us, and 0.6 pF still holds the inverting input's pole above A3's crossover.

Benches: transients took over ten minutes under the default solver
------------------------------------------------------------------

The first function bench at tt ran for 13 minutes of CPU and had not finished. Every node of the DAC's unit array hangs on VBDAC, and the default sparse solver fills the matrix in around that node, so each iteration cost about 0.1 s. Every transient and AC deck now runs under KLU (`.option klu`), and the same staircase takes about a minute.

Benches: gmin stepping stopped at a point that breaks KCL
---------------------------------------------------------

The first cmrr run at tt read 38.9 dB at code -33. The reading at the low common mode came from a fresh operating point whose gmin stepping had stopped with VBDAC at 3.02 V, where the DAC reference carries no current although its 160 nA sink is in saturation, so OUT sat 16 uV from REF at every code. Newton started from that point moves straight to the true solution (88 dB). The tester now keeps a reading only when Newton, started from the reading's own solution, returns the same value without any stepping, and it reaches a new state from the nearest solved one in small steps wherever it can.

Benches: a warning was taken for a failed operating point
---------------------------------------------------------

The first gain run stopped on "singular matrix", which ngspice prints during gmin stepping on the way to a good solution. The tester now judges a run by its exit status, its printed reading and its written solution, never by warnings.

Benches: KLU drops nodesets on the resistor strings
---------------------------------------------------

The r3_cmc resistors stamp nothing on the diagonal of a node between two units, and KLU cannot add the element that a nodeset needs there, so under KLU a full nodeset still ended in about 1,300 iterations of gmin stepping. Readings that start from a solved state run under the default solver, where the same nodeset converges in 15 to 40 iterations.

DAC reference: a 160 nA reference left a trimmed part 60 us late
----------------------------------------------------------------

With 16 reference units at about 160 nA, VBDAC settled 60 to 80 us after the bias arrived, and a part trimmed to +63 or -64 took 63 to 66 us to start up. The first repair added a start-up path (8 replica units against half their final current, and a 5 uA pull-down) to the same reference. At tt the part then started in 31 us (start-up bench, codes 0, +63 and -64), because the path turned off at half the final current and the last few tens of millivolts still settled through 160 nA. The reference diode was then made as large as the array, 128 units at 1.25 uA, which alone gave 9.3 to 10.3 us with VBDAC settling 7.9 to 8.8 us after IBIAS reached full. With the start-up path turning off at 80 % of the final current, the figures are 7.8 us at slow_cold and 7.3 us at fast_hot, and VBDAC settles in 4.8 and 3.7 us.

DAC reference: the start-up switch over its gate rating
-------------------------------------------------------

The start-up path's PMOS switch takes VPULL on its gate, which swings to VDD, while its drain sits near VSS when it is off. At fast_hot its gate-drain voltage reached 3.49 V, above the 3.3 V rating. A PMOS cascode with its gate on VCASN held the drain up but also stopped the pull-down at VCASN plus a threshold, about 2.1 V at slow_cold, which lies above VBDAC's final 2.05 V there, so VBDAC settled in 8.6 us. The cascode's gate went to IBIAS, about 0.9 V lower, which keeps the switch's gate-drain voltage at or below 2.7 V and lets the pull-down reach the final value at every corner.

Input op-amp layout: Metal1 pads and a diagonal Metal2 spacing
--------------------------------------------------------------

The unused lower gate contacts of the 0.5 um cascode fingers are under the 0.09 um2 Metal1 minimum area (M1.d), and were each widened with a Metal1 patch. The OUT1 wire to M5's gate passed 0.17 um diagonally from the end of a VDD bus (M2.b) and was lowered by 0.2 um. With one gate contact row removed, the generator's cell is no longer symmetric, so centring it moved the cascodes into the VCASN bar (M1.b); both gate contact rows were kept and only the pads were patched.

Input op-amp loop bench: the differential loop hid the worse one
----------------------------------------------------------------

The first opamp_in_loop deck closed the follower loop with RG/2 to an AC ground, the differential mode, and read 131 deg. In the common mode RG carries no current and the feedback factor is near 1, which gives 74 deg at 12 MHz as in the amplifier. The deck now runs both modes and pm_deg is the worse of the two.

Trim DAC layout: a via off Magic's cut grid and the latch-up distance
---------------------------------------------------------------------

Magic places via cuts on a 0.01 um grid, and a 0.2 um via area centred off that grid was written with no cut, which LVS showed as an open on bit 0's GATEN. Every via area is now 0.21 um. With substrate ties only in the channels between columns, the middle of a 40 um gate lay 20.6 um from the nearest tie (LU.a), so an n+ tie strip now runs between every two rows, which also gives every unit the same neighbours. The isolated tie strips first failed TGO.f at 0.3 um of diffusion and were widened to 0.36 um, and the driver NMOS source stubs on Metal2 were lengthened to 0.84 um for M2.d.

Benches: the typical nodesets ended in gmin stepping at fast_hot
----------------------------------------------------------------

With the tester in one ngspice process a sample, the first reading at fast_hot took 971 Newton iterations with gmin stepping before the tester replaced its nodesets, while tt took 21 and slow_cold 44 to 48. The fixture's nodesets were written at tt; at fast_hot the three op-amps' tails sit about 0.14 V lower and A1's and A2's trim nodes and A3's current-buffer node 0.07 V higher, and PSP takes Newton steps without limiting. Dropping the tail and mirror nodesets made every corner fail (1,100 to 1,300 iterations). Each corner now has its own nodesets (benches/nodesets/, the slow_cold and fast_hot files generated from a solution of the nominal part by benches/gen_nodesets.py), and benches/nodesets.spice picks them by the supply that the corner sets, since a deck cannot read its temperature when it is parsed. The first reading then took 23 iterations at fast_hot and no stepping (`signoff sim signoff/spottrim_ina.toml trim --corner fast_hot --samples 2`, on the tree that became commit 9e291f8).

Benches: the decks' operating points stepped under KLU from good nodesets
--------------------------------------------------------------------------

After the corner nodesets were in, the supply deck still stepped at slow_cold (1,053 iterations for its operating point), the function deck at tt (1,213) and the loop deck at slow_cold at each of its six AC analyses. The same decks under the default solver took 20 to 40 iterations with no stepping, as the KLU entry above found for the tester. The decks whose operating point counts (function, settle, supply, loop, cmrr_ac) now use the default solver. Their transients cost about the same: the function deck at tt took 50 s of CPU under KLU, with 1,190 iterations of stepping, and 53 s under the default solver. The start-up deck starts from zero with uic and keeps KLU.

Benches: the staircase and the edges started away from the nodesets
-------------------------------------------------------------------

The function deck's operating point is at VD = -100 mV and the settle deck's at -50 mV, where OUT sits 1.0 and 0.5 V below the nodesets and the first-stage outputs 0.5 and 0.25 V, so both stepped. The fixture's nodesets take a parameter start_vd, and the nodes that follow VD (OUT, A1OUT, A2OUT and the three tails) move with it by the gains that the typical corner's solutions show; the two decks set it after including the fixture.

Benches: the DC sweep of the code stepped at fifteen codes
----------------------------------------------------------

The dac bench was first one DC sweep of the code in the tester's process. In the whole amplifier its points took about 60 Newton iterations each, and at 15 of the 127 steps Newton failed and ngspice fell back to gmin stepping: 28,533 iterations and 179 s at tt for one sample. A larger itl2 (200 or 500) or half-code steps made it worse (37 to 67 steppings). An operating point at each code from the nodesets takes 21 iterations, so the bench reads each code by its own op in the same process: 2,688 and 2,976 iterations for the two samples at tt (`signoff sim signoff/spottrim_ina.toml dac --corner tt --samples 2`, on the tree that became commit 9e291f8), about 50 s of CPU a sample.

Benches: the DC common-mode sweep started 250 mV away
-----------------------------------------------------

The cmrr_ac deck's DC slope came from one sweep of the common mode from -0.25 to +0.25 V, whose first point is a fresh operating point 250 mV from the nodesets: each sample stepped once (26 steppings over 10 samples at fast_hot). It is now two sweeps out from VDD/2 in 50 mV steps, and the bench took 11.7 s at fast_hot instead of 23.5 s.

DAC reference: VBDAC 5.6 us late on the extracted array
-------------------------------------------------------

With 1.25 uA into a diode of 128 units, VBDAC came within 1 mV of its final value 4.8 us after IBIAS arrived at slow_cold on the schematics, and 5.6 us once the extracted DAC's 2.4 pF of wiring was on the line (the whole .ci/run on a clean clone of commit 9e291f8), against 5 us. After the start-up path lets go at 80 % of the final current, the rest settles with the time constant of the line's capacitance over the diode's gm, and both the charge and the gm scale with the reference current. The diode is now 256 units in parallel with 2.5 uA from a 4u/8u sink, the same current a unit, so the step and the matching stay: VBDAC settled in 2.2, 4.2 and 3.1 us at tt, slow_cold and fast_hot (`signoff sim signoff/spottrim_ina.toml startup` at each corner), and the project's own row vbdac_settle holds it to 5 us. It costs 1.25 uA of supply and 2,560 um2 of gate in the bias block.

Model bench: a DC sweep of the code took 457 s at tt
----------------------------------------------------

The first block simulation of A1 with its DAC swept the code from -64 to +63 through the code decoder in one DC sweep. Each step moves a switch gate across its whole swing, and 69 of the 128 points fell back to gmin stepping, so the sweep took 457 s at tt. The block now reads code 0 and the seven single-bit codes as operating points, with the TRIM pins as sources, from nodesets taken from the block's own first solution (about 47 Newton iterations an operating point). The model's curve is the sum of the bit weights, as its equation says, and the whole A1 block takes about 30 s.

Model bench: an open-loop slew band that the output starts inside
-----------------------------------------------------------------

A3's slew was first read between VDD/2 - 0.3 V and VDD/2 + 0.3 V, but the open-loop step starts at VDD/2, so the output never crossed the lower level and the bench stopped. The rate is now read from 0.2 V to 0.8 V away from VDD/2 in the direction of the step, on each edge.

Model: a second pole from a loop margin above 90 deg
----------------------------------------------------

The first settling model took each loop's second pole from its phase margin, p2 = fc tan(PM). The capacitor across RF adds phase lead to the differential loop, whose margin reads 123 to 134 deg, so tan(PM) was negative and the step response ran away. Each op-amp is now an integrator at its own unity crossover with its own second pole (from its own margin under load, 60 to 65 deg), placed inside the feedback network with its capacitors, and the loops' crossovers follow from that. At tt the model settles in 1.42 us.

Model bench: an emulated offset 0.22 LSB from a tie
---------------------------------------------------

The first rule put each emulated offset 0.2 LSB from the chosen code's correction. Where the step to the neighbour on that side is short (across the sign bit's carry in a unit test with a 170 uV step against a 200 uV LSB), that left 0.22 LSB to the tie. The shift is now limited so that 0.3 LSB stays to the tie on that side, and the bench stops if any offset comes within 0.25 LSB.

Trim register: a write that followed tst_code after tst_we fell
---------------------------------------------------------------

The first register loaded tst_code on every edge while the synchronised tst_we was high, which lasts two edges after tst_we itself falls. A tester that moves tst_code as soon as tst_we falls then put its next code on the DAC without a write. The self-checking bench, which changes tst_code 0.1 ns after each strobe falls, counted 634 failures. A write now takes tst_code once, on the synchronised rise of tst_we, at the cost of one flop. tst_we must therefore be high for at least three clock periods and rise after tst_mode.

Start-up bench: Icarus runs once in an ngspice process
------------------------------------------------------

The start-up bench ran its three codes as three transients in one process. Under d_cosim the second transient printed "This VVP simulation has already run and can not be reused" and the register's outputs stayed at 0. The three codes are now three amplifiers in one transient, each with its own register behind one d_cosim instance (one input and one output vector). KLU then found the matrix singular at the register's first edges, and a 1 Tohm shunt on every node (`rshunt`) fixed it. At tt the shunt moves the final OUT - REF by 13 uV. The stress file keeps only the nodes outside the models (`save all nointernals`), 184 MB where the three runs wrote about 1 GB each.

Model sweeps: the input op-amps' blocks drew the same mismatch
--------------------------------------------------------------

A1's and A2's block decks hold the same op-amp devices in the same order, so one sample's seed gives both the same draws, and the first yield sweep read an offset sigma before trim of 79 uV from three samples where the amplifier reads about 2.4 mV. The yield sweep now takes each op-amp's own spread over the samples and draws A1, A2 and A3 independently for each part, as they are on the die. In the drift sweep the two cancel within a sample, so it shows the correction's drift and A3's, and the drift bench on the whole amplifier gives the rest.

Model sweeps: a pivot warning stopped three samples
---------------------------------------------------

In the first yield sweep three of the 60 block runs stopped on the sparse solver's "Pivot for step ... not found", which it prints during gmin stepping before the operating point converges. The block runner now passes that warning, as the tester already passed rppd's vmax warning, and an operating point that does fail still stops the run through ngspice's own abort message.

Trim register: a stale code after the fuses were blown
------------------------------------------------------

The register latched the fuse code once after reset, and rb_sel read that latched copy. A tester that blew the fuses under test read back the old word, and leaving test mode put the stale code on the DAC until the next reset. A virgin part read as code 0 with no sign of it, and a sign fuse that failed to blow would have moved the offset by about 12.5 mV unseen. rb_sel now reads the fuse pins live, test mode clears the loaded flag so that leaving it takes the word again, and a programmed fuse and an even-parity fuse gate the code, with fuse_error raised and code 0 driven when either check fails.

Trim DAC: a cascode on the units did not restore the supply rejection
---------------------------------------------------------------------

The new psrr bench read 72.7 to 72.8 dB at codes +63 and -64 at every corner, against 114 dB at code 0, as the review had found. The review put the cause on the units, whose drains the switches pin near 1.3 V. A cascode on each bit's common node (one 1u/1u finger a unit, its gate from a unit diode over a cascode diode inside the DAC) held every unit's drain 7 mV below VBDAC, yet the worst figure went from 72.75 to 72.60 dB at tt on the schematic. Runs at code +63 with VDD moved from 3.3 to 3.4 V showed why. The 0.5u/40u units move by only about 0.04 %/V through their own drain, while the DAC reference's sink XMND, with VBDAC on its drain, moves Iu by 0.74 %/V, and A1's tail source and VBP's sink XMN1 move gm1 by 2.8 %/V. With both sinks ideal and A1's tail cascoded, code +63 read 113.6 dB. The cascode was not kept. The fix went into the bias block, whose DAC reference now follows gm1 with the supply as well as with temperature (next entries), and the row psrr_dc is met with the DAC as it was drawn.

DAC reference: the correction drifted with temperature (attempt 1 of the drift row)
------------------------------------------------------------------------------------

The drift row read 0.38 to 17.4 uV/C over its 5 samples at tt, growing with the trimmed code, because Iu was a fixed share of IBIAS while gm1 falls about as 1/T. The first fix took the DAC reference from a replica of A1's input stage with its gates 12 mV apart across two rppd units, fed by a 2u/8u NMOS mirrored from the IBIAS diode. The drift bench then read 0.12 to 1.23 uV/C over its 5 samples (`signoff sim signoff/spottrim_ina.toml drift --corner tt --samples 5`), which meets the row, but the correction at code +31 still moved 5.4 uV/C on the nominal part in a run of the tester outside the benches. The 2u/8u device does not mirror the 2u/2u input diode over temperature, so the string's current drifted by +660 ppm/K.

DAC reference: a mirror of another length and a lost difference current (attempt 2 of the drift row)
----------------------------------------------------------------------------------------------------

The string is now fed by one finger of the input diode itself (2u/2u, 5 uA), and a 210 ohm rhigh in series cancels rppd's +170 ppm/K. The first difference mirror was not cascoded, and the 110 mV between the two mirror rows' drains cost 40 % of ID1 - ID2, so both rows are now cascoded from VCASN. The correction at code +31 then moves -0.31 uV/C below 27 C and +0.27 uV/C above it, and the drift bench reads 0.08 to 1.63 uV/C over its 5 samples. Its worst sample (code -11) is the amplifier's own offset drift, and the correction gives about 0.1 uV/C of it. The whole run on commit bdd83c7, with the DAC redrawn, read 0.08 to 1.64 uV/C, so the row is met after this second attempt.

DAC reference: a start-up kick that overshot at fast_hot
--------------------------------------------------------

With the new reference the start-up comparator, a stack tied to IBIAS, would have released the pull-down between 46 % and 91 % of the units' final current over the corners, because Iu now follows gm1 and not IBIAS. The stack is now mirrored from the difference current, so it releases at 83 % to 85 % at every corner. The 10 uA pull-down then released early while IBIAS was still ramping, came back near the end of the ramp and overshot VBDAC by about 100 mV, so VBDAC took 5.42 us to settle at fast_hot against its 5 us row. The pull-down is now limited to 2.5 uA.

DAC reference: the protection divider of long devices did not bias
------------------------------------------------------------------

The divider that gates the cascodes before IBIAS arrives was first built of 0.5u/40u diodes, which carried 87 pA at slow_cold, far too little to charge the gates it drives. It is now four 4u/1u diodes, 1.6 uA at tt and 19 nA at slow_cold.

Benches: the start-up transient capped every step at 10 ns
----------------------------------------------------------

With the fourth amplifier in the start-up bench and the new bias block, the whole .ci/run took 21.6 min on 8 cores and 128.5 min of CPU, over both budgets. The start-up deck asked for `tran 10n 80u`, which also caps the step at 10 ns, so four amplifiers took at least 8,000 steps whatever happened. XSPICE's own trtol of 1 was not the cause: with trtol 4 the deck took 85 % of the CPU, and with 7 it stopped on a timestep too small in the late-bias amplifier. The step may now grow to 100 ns between events. At tt the deck took 158 s of CPU against 389 s, and the start times moved by at most 0.03 us (9.053 against 9.083 us for the slowest code, VBDAC settling 2.342 against 2.355 us, the late amplifier's HV stress unchanged at 2.865 V), from `signoff sim signoff/spottrim_ina.toml startup --corner tt` and the same deck with the old step. At slow_cold the slowest code started at 9.141 against 9.175 us, VBDAC settled 0.132 against 0.130 us after IBIAS, and the late amplifier started 3.869 against 3.879 us after its IBIAS, with its stress at 2.954 V either way.

Benches: the DAC's drawn dummies and switch fingers cost half of every simulation
----------------------------------------------------------------------------------

The extracted DAC held 507 devices: the 127 units, the 28 driver devices, 254 switch fingers (one 1u/1u finger a unit) and a ring of 98 dummy units. Every simulation of the whole amplifier evaluates each PSP instance at every Newton iteration, so the 352 devices that did nothing electrical cost about half of the CPU time of every bench, and CI ran over its budget. The switches need not match each other, so they are now drawn in fingers of up to 8 um, 18 a side. The units need dummies only along their 0.5 um sides, so the dummy columns were dropped and the dummy rows above and below kept. The extracted cell has 199 devices, and it shrank from 30,200 um2 to 20,894 um2. The first narrow switch row put bit 0's COM riser on a Metal3 track of the middle column, which LVS reported as COM0 joined to COM2, so the slices now start to the right of that column's channel.

The dac bench was run at tt on two samples before (commit e479f9c) and after (commit ac2edaa) with ``/usr/bin/time signoff sim signoff/spottrim_ina.toml dac --corner tt --samples 2 -j 2``:

=========================== ================== ==================
Figure                      before             after
=========================== ================== ==================
CPU time, both samples      151.5 s            73.5 s
Newton iterations           2,816 and 2,880    2,688 and 2,688
lsb_uv                      211.67 and 224.65  211.55 and 224.58
step_min_uv                 195.64 and 202.08  192.89 and 215.67
range_up_mv                 13.341 and 14.166  13.337 and 14.155
range_down_mv               13.541 and 14.364  13.530 and 14.367
=========================== ================== ==================

An iteration now costs 13.7 ms instead of 26.6 ms. The extracted devices are numbered anew, so each unit takes another mismatch draw, and the smallest step moves within its spread while the LSB and the ranges stay within 0.1 %.

Input op-amp: first low-noise cut missed the noise row at fast_hot (attempt 1 of the noise row)
-----------------------------------------------------------------------------------------------

The first cut for the input_noise row kept the op-amp's topology and changed its sizes: a 448u/1.4u pair (ng=64, 627 um2 a device) on a 20 uA tail, bottom devices of 40u/10u on 30 kohm of rppd each, a 30 uA second stage, and the gm replica of the bias block resized to match. The noise bench read 46.7, 41.8 and 52.6 nV/rtHz at tt, slow_cold and fast_hot (`signoff sim signoff/spottrim_ina.toml noise --corner CORNER --schematic`, on an uncommitted tree above commit eb6a508). At fast_hot each pair device still gave 20.5 nV/rtHz at the input, 17.8 of it flicker, against 4.9 for each bottom device, so the pair area was doubled.

Input op-amp: the degenerated load sat in triode at slow_cold (attempt 2 of the noise row)
-----------------------------------------------------------------------------------------

With the pair at 640u/2u (1280 um2 a device) and the same load, the noise bench read 40.2 nV/rtHz at tt and 45.8 at fast_hot (same command and tree). The row was met, but at slow_cold the 30 kohm drop left 0.147 V across M3 and M4 against a saturation voltage of 0.234 V, because the shared VCASN holds TRIMP near 0.53 V there. The degeneration went down to 20 kohm (four units) and the bottom devices to 80u/10u with ng=16, which keeps them about 0.1 V out of triode at slow_cold. That is the design in the op-amp note, and it reads 40.4, 35.4 and 46.0 nV/rtHz at tt, slow_cold and fast_hot (`signoff sim signoff/spottrim_ina.toml noise --corner CORNER --schematic`, commit 01c9bcc).

Input op-amp: the larger pair cost 20 deg of phase margin
---------------------------------------------------------

The 1280 um2 pair puts about 1.3 pF on INN and a drain capacitance of some tenths of a pF on the mirror node, whose degenerated bottom devices present only about 30 uS. With CF at 1 pF and CC at 1.5 pF the follower loop read 53.7 deg at tt, and shrinking CC to raise the crossover did not help, because the current buffer's pole pair, now fed by a 30 uA second stage, lies in the way. Between 0.3 and 3 MHz the loop lost about 25 deg to the feedback factor stepping from 1 to CF/(CF + CINN) and about 10 deg to the mirror's pole and zero. CF went to 2.5 pF on both sides, which moves that lag below the crossover, and CC to 2 pF. The loop bench reads 69.3, 72.2 and 60.9 deg at tt, slow_cold and fast_hot, and the 1 V step settles in 1.89 to 2.40 us against 3 us.

Input op-amp: a zero in series with CC broke the amplifier's model
------------------------------------------------------------------

A 5 kohm rppd unit in series with CC gave 82 to 89 deg of loop margin with CF at 1.5 pF, and two units in parallel gave 65 deg at fast_hot with CF at 2 pF. In both cases the op-amp's own phase at its unity crossing, under the gain network with INN held at AC ground, rose above -90 deg at some corner (94.4 deg of own margin at tt with 2.5 kohm), and the model bench stopped with "an op-amp's own phase margin ... leaves no second pole below its crossover", so model_residual went unmeasured. The model represents each op-amp as an integrator with one further pole. The zero was removed, and the phase is recovered through CF instead (above).

Bias block: the supply rejection fell to 91 dB at slow_cold with the larger replica
-----------------------------------------------------------------------------------

With the replica resized to the new pair and tail, its difference current rose from 1.3 to 2.9 uA. XMC and XMD, both 10 um long, then ran at about 0.45 V of overdrive with 0.47 V across them, and psrr_dc read 91.3 dB at code -64 at slow_cold against 109.7 dB before. XMC, XMD and their cascodes were widened to hold the old current density, and the start-up stack was scaled with XMC. The row reads 109.7 dB at slow_cold and 113.6 and 117.5 dB at tt and fast_hot.

Bias block: the model missed the trimmed offset at negative codes
----------------------------------------------------------------

model_residual read -61.9 uV at tt. The transistor search found the same codes as the model, but every negative code sat about 60 uV above the model's prediction. The pair runs in weak inversion, where the input difference that balances a current imbalance grows as atanh of the imbalance over the tail current, and the DAC's full scale (127 units of 22.6 nA) was 14 % of the 20 uA tail. The model sums single-bit weights, and the cubic term of that atanh makes code 63 come out 63.6 uV larger than the sum of its bits. At 1.2 times the difference current instead of twice it the residual read -13.0, -25.7 and -6.4 uV at tt, slow_cold and fast_hot, but the step came within 10 % of its 100 uV floor at fast_hot over ten samples (109.5 uV). The DAC reference now takes 1.25 times the difference current, which gives a step of 114 to 157 uV over the corners and ten samples and a residual within 30 uV.

Input op-amp: late bias left M6 with 3.19 V from gate to drain
---------------------------------------------------------------

In the start-up bench's late-bias case (VDD at 3.6 V, IBIAS 20 us later) the stress figure rose from 2.87 V to 3.19 V at tt, on A2's M6. Without C1 the ramp left OUT1 near 1 V, where nothing pulls it down while VCASN is low, so M5 held OUT at VSS while VBP sat near VDD. A 0.3 pF MIM from OUT1 to VSS keeps OUT1 near ground during the ramp, and the figure is back to 2.87 V at every corner.

Benches: the degenerated loads needed their first-stage outputs in the nodesets
-------------------------------------------------------------------------------

With the new op-amp the first operating point at tt took about 1,770 iterations of gmin stepping from the hand-written nodesets, although every node that they set was within 10 mV of the solution. OUT1 of A1 and A2 alone brought it back to 21 iterations, so the nodesets now set them.

Input op-amp: M4C left saturation at fast_hot
---------------------------------------------

With M5 at 12u/1u the 30 uA second stage held OUT1 only 0.08 V above TRIMN at fast_hot, against a saturation voltage of 0.14 V for M4C, so the first stage lost the cascode's output resistance at that corner although every row was met. M5 is now 6u/1.5u, which holds OUT1 0.26 V above TRIMN at fast_hot. With the inputs at VDD/2 + 0.25 V and the output that swings up at its highest (2.55 V), M4C still comes 12 mV into triode at fast_hot, because the network then takes about 10 uA of M5's current and lowers OUT1. The narrower M5 cost 5 deg of loop margin at tt and slow_cold, and the loop bench now reads 64.5, 67.3 and 61.1 deg at tt, slow_cold and fast_hot (`signoff sim signoff/spottrim_ina.toml loop --corner CORNER --schematic`, commit 01c9bcc).

Input op-amp layout: a failed script left the old cell in place
---------------------------------------------------------------

Magic exits with status 0 when a layout script stops on a Tcl error, and the Makefile's `test -s` then passes on the GDS of the previous build. While the script was being restructured, DRC passed on the old cell after the new script had stopped on a variable name clash. The Makefile now removes the old GDS before Magic runs, and a script that stops writes none, so `test -s` fails.

Input op-amp layout: Magic refused a second identical generator cell
--------------------------------------------------------------------

The script generates every device at one spot and moves it afterwards. The second rppd of the degeneration pair, identical to the first, stopped the script with "Can't place a cell on an exact copy of itself". Each generated cell is now parked at its own spot below the layout until it is placed.

Input op-amp layout: M5 left off OUT at ten times the pair area
---------------------------------------------------------------

With the pair at 35u/2.8u fingers the TAIL well reaches higher than the whole NMOS column, so M5 sat below the bottom of the OUT riser, and LVS found M5's drain on a net of its own. OUT now crosses from M5 on Metal4 no lower than the lower M6 row, on a Metal3 stub from M5, so the crossing never runs over the pair. The same cell had a Metal4 notch (M4.b) where a track in the MIM band ended 5 nm inside its via's pad, and the tracks now take the pad's extent.

Input op-amp layout: rppd without EXTBlock
------------------------------------------

The degeneration resistors came out of Magic without EXTBlock (111/0), and LVS found no rppd in the layout. The script now sets the mask hint MASKHINTS_EXTBLOCK in microns over the resistors. One block for each resistor left 0.24 um between the blocks against EXTB.b's 0.31 um, so one block now covers both.

Output op-amp: the class-AB cut lost its margin to the load mirror
------------------------------------------------------------------

The first class-AB A3 sank the class-AB control's current through a load mirror of four to one at L = 5 um. Four fifths of the signal then passed the mirror, whose pole sat near 12 MHz, and the loop bench read 30 deg of phase margin at tt. With the mirror at L = 2.5 um and the pair cut from 80u to 20u (less capacitance on INN and INP) the margin came back to 71 deg.

Output op-amp: the sampling kick left a 60 ns tail on OUT
---------------------------------------------------------

With a fast class-AB output the acquisition bench still read 0.28 to 0.39 us, because OUT crept back to its value with R2 C2's 60 ns time constant after the amplifier had restored INN. The divider at INN (R1 and R2 with 0.6 pF across R2) was not compensated, since only 0.2 pF of gate and wire loaded INN, so every fast excursion of OUT left a charge on C2. A 0.38 pF MIM from INN to VSS compensates the divider, and the acquisition time fell to 0.14 to 0.19 us at the three corners.

Output op-amp: a four-to-one load mirror broke the supply rejection
-------------------------------------------------------------------

The cut with the four-to-one mirror met the acquisition row, but the psrr bench read 70.0 to 72.0 dB at DC against the 90 dB row, where the class-A A3 had given 110 dB. The tail current moves with VDD through M0's output conductance, and the mirror returns four times M1's share of that change against M2's single share, while MTOP's current, whose drain follows VDD, does not move at all. The mirror is now two to three, which leaves a quarter of the change, and M0 and MTOP are 8 um long. The psrr bench reads 92 to 95 dB.

Output op-amp: MN saw 3.4 V before IBIAS arrived
------------------------------------------------

In the start-up bench's late-bias amplifier at fast_hot, GATEP sank on leakage through the floating pair before IBIAS arrived, the 64u output PMOS lifted OUT to 3.6 V, and MN's gate-drain voltage reached 3.40 V with FIRST near 0.2 V. A VDD/4 divider with a follower that held FIRST up cured fast_hot but moved the stress to MP and M4 at tt and slow_cold, so it was taken out again. With MP halved to 32u the late-bias amplifier reads 3.20 V at fast_hot and 3.25 V at tt. At slow_cold the bench still reads 3.40 V on A2's devices, with A2's output at the rail while IBIAS arrives, and that is open.

Benches: the acquisition post took the smaller excursion below 0.2 V
--------------------------------------------------------------------

The first acquisition post printed -1207 mV for the case with OUT at REF - 1 V, where OUT came within 205 mV of 0.2 V. It took the smallest distance of OUT below 0.2 V over the window instead of the largest. The tests now include excursions past either rail with a known answer.

Input op-amp layout: CC clipped to 30 um by the generator
---------------------------------------------------------

Magic's cap_cmim generator limits each side to 30 um (wmax, lmax) and only prints a warning, so the 36.5 um CC came out of the extraction as a 30 um by 30 um plate (1.35 pF against 2.0 pF). The script now passes the cell's own size as wmax and lmax, and KLayout's deck accepts the 36.5 um plate. Splitting CC into parallel plates would not work, because netgen adds their perimeters as well as their areas.

Input op-amp layout: n-well ties too far from the middle of the pair
--------------------------------------------------------------------

With eight pair rows of 22 fingers (52 um) in one TAIL well and ties only in the ring, the middle of the rows lay 26 um from a tie (LU.a). An n+ tie strip now runs between every two rows, joined to the ring, which also gives every row the same neighbours.

Input op-amp layout: rppd heads left without a cut
--------------------------------------------------

The via areas on the first head of each rppd string were drawn 0.18 um tall, below the via size, so Magic placed no cut and LVS found S3 and S4 open between the load and the resistors. The head vias are now 0.26 um tall, as on the heads that were already connected.

Input op-amp layout: TRIMN riser short of the cascode track
-----------------------------------------------------------

Once CC moved down over the rppd row, its bottom-plate contact lay below the cascodes, and the TRIMN riser, which ended at that contact, no longer reached M4C's source track. LVS found M4C's source on the TRIMN port and M4's drains with CC on a net of their own. The riser now runs to whichever of the two lies higher.

Input op-amp layout: a Metal2 notch between two MIR wires
---------------------------------------------------------

The MIR bar from the lowest load group came 0.125 um above a pair row's MIR rail, both ending at MIR's riser, and the 5 nm overhang of the via pads on the riser made notches on Metal2 and Metal3 (M2.b, M3.b). MIR now also runs on Metal2 along its riser from the lowest pair rail to the highest load bar, and the four risers are drawn as wide as their via pads.

Input op-amp layout: a load unit with its source left open
----------------------------------------------------------

With the load cross-coupled, S3 and S4 each need a second riser over the right-hand units, joined to the first on Metal4 across the top load row. The right-hand S4 riser ended at its jumper, 0.9 um below the source via of the top row's M4 unit, and LVS found one NMOS more than the schematic, with a source of its own. Each riser now runs at least to its highest via.

Output op-amp: flicker noise of the class-AB cut
------------------------------------------------

The class-AB A3 with a 20u/1u pair and a 2u/2.5u and 3u/2.5u load (5 and 7.5 um2) raised the amplifier's input noise to 65.5, 57.3 and 74.0 nV/rtHz at tt, slow_cold and fast_hot against the row's 50. Referred to the amplifier's input, A3 alone gave 55 nV/rtHz at tt, almost all flicker noise of M3 (35.0), M4 (28.7), M1 and M2 (21.9 each). The load's flicker noise reaches the input through gm3/gm1, and the load ran at 0.33 V of overdrive, so its gm was 0.44 of gm1. Three attempts followed, each read with the noise bench's own tester deck and the loop bench on the same tree.

- Attempt 1. The pair went to 64u/1.5u (96 um2) and M3 and M4 to 8u/2.5u and 12u/2.5u on three and two rppd units of 19 kohm, which replace about 0.22 V of overdrive with a drop across the resistors. The input noise read 38.9, 34.0 and 44.6 nV/rtHz at tt, slow_cold and fast_hot, but A3's loop fell to 56.0 deg at tt and 52.9 deg at fast_hot. The pair alone and the degenerated load alone each cost about 8 deg. The degenerated mirror node has only about 12 uS against the gate capacitance of the larger load and the drain of the larger M1, so its pole came down to about 25 MHz, and the larger pair raised gm1 and the crossover.
- Attempt 2. The pair went back to 40u/1.5u and the load to 4.8u/1.5u and 7.2u/1.5u, with CIN at 0.34 pF for the added gate capacitance. A3's loop read 65.3 deg at tt and 62.4 deg at fast_hot, and the input noise 42.3, 36.7 and 48.9 nV/rtHz, which left only 1.1 nV/rtHz at fast_hot.
- Attempt 3. The tail went to 11.6 uA (M0 eight fingers of 24u, MTOP two), the floating pair to 3u/1u so that its share of the stacks' current holds, and R3 and R4 to two thirds, so that the load's voltages stay where they were while the mirror node's conductance grows by half. The extra 5 uA of supply current raised the mirror's pole and gm1 together, and the phase margin came back by about 5 deg. The pair went to 56u/1.5u and the load to 9.6u/2u and 14.4u/2u, and CC to 1.0 pF for the larger Gm. The noise bench reads 39.7, 34.7 and 45.5 nV/rtHz (`signoff sim signoff/spottrim_ina.toml noise --corner CORNER`, commit 806066c), with A3 at 17.3 nV/rtHz at tt and 20.2 nV/rtHz at fast_hot. With CIN at 0.18 pF (next entry) A3's loop reads 66.1, 67.0 and 63.7 deg at tt, slow_cold and fast_hot.

Output op-amp: CIN tuned for the larger pair
--------------------------------------------

With the acquisition bench's first step moved to the operating point, so that OUT has settled before the switch closes, the kick still left a tail of 2 to 3 mV on OUT with a time constant near 50 ns, as the uncompensated divider had done before CIN was added. The A3 of commit 10bc9d5 read 0.263 us in that case at tt. The larger pair puts about 0.1 pF more of M1's gate on INN, so the 0.38 pF CIN over-compensated the R1 R2 divider further. A scan of CIN at tt on the final sizes gave the worse of the two cases below.

======================  =====  =====  =====  =====  =====  =====  =====
CIN (pF)                0.43   0.36   0.27   0.22   0.18   0.15   0.10
worse case (us)         0.269  0.259  0.231  0.177  0.154  0.177  0.220
======================  =====  =====  =====  =====  =====  =====  =====

CIN is now 0.18 pF (11u by 11u), which reads 0.154 and 0.146 us at tt.

Acquisition bench: OUT still settling when the switch closes
------------------------------------------------------------

The acquisition bench steps Vd at 0.2 us and closes the switch at 1.5 us, on the assumption that OUT has settled by then. Since the input op-amps' CF went to 2.5 pF the amplifier's step takes 2.09 us to settle within 1 mV at tt, and OUT is still 16 mV short of its final value when the switch closes, so the bench reads about 0.79 us for that case whatever A3 does. The A3 of commit 10bc9d5 reads 0.790 us there and 0.263 us with the first step moved to the operating point. At slow_cold OUT still moves by 0.26 mV over the last microsecond of that case's window, so the post stops, with either A3. Each switch now closes about 5 us after its step (5 us and 14 us, against steps at 0.2 and 8.1 us), and the post fails unless OUT sits within 1 mV of its settled value just before the switch closes, so a bench whose timing no longer suits the amplifier stops instead of reading the amplifier's own step. The bench then read 0.154, 0.135 and 0.197 us at tt, slow_cold and fast_hot (`signoff sim signoff/spottrim_ina.toml acquire --corner X`, on the tree that became commit 538322b, before its 4 ns step ceiling; with the ceiling, 0.155 us at tt).

Output op-amp: CIN on one input cost the CMRR at high frequency
---------------------------------------------------------------

With CIN (0.18 pF from INN to VSS) on A3's inverting input alone, a common-mode input reached INN and INP through dividers with different capacitance to ground, and the cmrr_ac bench read 63.0 to 66.1 dB at 100 kHz and 36.5 to 38.4 dB at 1 MHz over its 10 samples at tt (the whole .ci/run on a clean clone of commit 4863296). CINP, a copy of CIN from INP to VSS, balances the two dividers, since C2 and C4 are equal. The nominal part then reads 106.1 dB at 100 kHz and 66.2 dB at 1 MHz, A3's loop 66.7 deg and the acquisition 0.167 us at tt (`signoff sim signoff/spottrim_ina.toml cmrr_ac`, `loop` and `acquire` at tt with `--samples 0` on the tree that became commit 914fe87).

Model bench: the input op-amp block's common-mode ends at slow_cold
---------------------------------------------------------------------

In the same whole run the model bench stopped at slow_cold. A1's block read its common-mode gain from operating points at VDD/2 and 0.25 V either side, each from the nodesets of its solution at VDD/2, and at 1.75 V the op failed dynamic gmin, true gmin and source stepping alike and ended as a transient op, which the block runner refuses. Each end is now the last point of a DC sweep out from VDD/2 in 50 mV steps. The block's first op also starts from the amplifier's corner nodesets, written under the block's names by benches/gen_nodesets.py, in place of the simulator's default start. model_residual then read -29.1 uV at slow_cold and -14.7 uV at tt (`signoff sim signoff/spottrim_ina.toml model` at each corner, same tree).

Benches: the whole run over its CPU budget
------------------------------------------

The drawn low-noise op-amp holds each finger as its own device in the extracted netlist, 246 MOS devices for each of A1 and A2, and every bench of the amplifier costs more an iteration. The whole .ci/run on a clean clone of commit ad612ce took 14 min 8 s on 8 cores and 100.2 min of CPU (user 98.3, system 1.9), over the 100 min budget. The function deck's step ceiling was 5 ns over its 27 us staircase, and it is now 25 ns, since the figure is read where each step has settled: the error at tt and fast_hot and the HV stress read the same to 0.02 uV, and the deck's CPU fell from about 90 to 52 s a corner. The start-up transient ran to 80 us, and every amplifier, the late-bias one included, is still within 0.1 mV over the last 10 us of a 60 us run, which gave the same figures at tt to the last printed digit. The whole .ci/run on a clean clone of commit 3267890 then took 14 min 12 s and 101.4 min of CPU (user 99.7, system 1.7) with the same circuits and benches as commit 947e675 (97.6 min), so the run-to-run spread alone crosses the budget. The settle deck's step ceiling went from 2 ns to 10 ns, which moved the settling time by under 1 ns at tt and slow_cold and cut its CPU from about 74 to 27 s a corner, and the function deck's from 25 to 50 ns. A 10 ns ceiling on the acquire deck moved its first case by 11 ns at fast_hot and was not kept. Wider pair fingers (20 um in place of 8 um) would halve the pair's devices, but the drawing then failed DRC and LVS, and was left for the next revision of the cell.

Crossings: no operating point at ff, 3.6 V, -40 C
--------------------------------------------------

`make crossings` on commit e299752 stopped on the staircase at ff_3v6_m40c: the amplifier's operating point failed every stepping method and the transient fallback, with singular-matrix warnings on internal nodes of the extracted A1. The decks pick their nodesets by the supply, so this crossing starts from fast_hot's values at 105 C. The op-amp alone converges at the same crossing (65.0 deg). This is open, and is listed in the datasheet under Corners at the crossings: the nodesets must follow the temperature as well as the supply, or the crossing needs a corner file of its own.
