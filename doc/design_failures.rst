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
