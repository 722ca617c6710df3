ina_opamp_out
=============

A3 is the unity-gain difference stage of the amplifier. It is a two-stage
Miller amplifier with a PMOS input pair, a cascoded NMOS load and an NMOS
common-source output stage. CC is returned from OUT to the source of the
output-side cascode (the Ahuja node), so the right-half-plane zero is removed
without a nulling resistor. A small MIM at the first-stage output damps the
pole pair that the cascode current buffer makes.

Ports
-----

======  =========================================================
port    use
======  =========================================================
VDD     supply, 3.0 to 3.6 V
VSS     ground
INP     non-inverting input (A3INP, middle of R3 and R4)
INN     inverting input (A3INN, middle of R1 and R2)
OUT     output to the ADC's 5 pF sampling capacitor
VBP     PMOS current-source gate line from ina_bias
VCASN   NMOS cascode gate line from ina_bias
======  =========================================================

Devices
-------

=======  ===============================  ==================================
device   size                             reason
=======  ===============================  ==================================
M0       pmos 32u/1u, ng=8                tail, 20 uA from VBP
M1, M2   pmos 80u/1u, ng=8, well on TAIL  near weak inversion, input headroom
M3C/M4C  nmos 20u/0.5u, ng=4              gmc about 250 uS at 10 uA
M3, M4   nmos 6u/5u                       30 um2, overdrive 0.35 V
M5       nmos 60u/5u, ng=10               ten copies of M4, 100 uA
M6       pmos 160u/1u, ng=40              100 uA from VBP
CC       cap_cmim 44u x 44u               2.9 pF
C1       cap_cmim 20u x 20u               0.6 pF, first-stage output to VSS
=======  ===============================  ==================================

M1's gate is INN on the mirror side and M2's gate INP on the output side. A
rise at INP lowers M2's current, so the first-stage output falls, M5 turns
down and OUT rises. M5 is exactly ten copies of M4 and carries ten times its
current, so the first-stage output rests at M4's gate voltage and the stage
has no systematic offset. The load runs at a high overdrive because VCASN
(1.34 to 1.39 V) leaves the cascode source near 0.5 to 0.65 V. With M3 and M4
at 0.35 V overdrive the first-stage output sits 0.95 to 1.09 V above VSS and
the cascodes keep at least 0.3 V across them (fast_hot, the tightest case).

The network around A3 carries a 0.6 pF MIM (cap_cmim 20u x 20u) across R2 and
across R4. These two capacitors are part of the loop and must stay matched.
They give a closed-loop pole at R2 C2 (60 ns at tt), which the settling
figures below include. A 1 pF pair made the settling time 0.89 us at
slow_cold against 0.57 us with 0.6 pF, with no useful gain in margin.

Sizing
------

We start from the two-pole rule with PM = 60 deg, K = tan(PM) = 1.73 and
CL = 5.3 pF (the 5 pF load, the network and the output drains). At tt,
gm1 = 158 uS and gmII = 490 uS give CC = (gm1/2gmII) K CL = 1.5 pF and
WGBW = gm1/CC near 17 MHz. That crossover is three times the 4 to 6 MHz
target, so CC is set by the crossover instead. The feedback factor is 0.5 at
DC and rises through the R2 C2 zero (2.7 MHz) towards C2/(C2 + Cin), about 0.7
with 0.2 pF of gate and 0.05 pF of wire at INN. With beta near 0.6 at the
crossover, CC = 2.9 pF places it at 4 to 5 MHz.

The current buffer then gives, above the dominant pole,

.. math::

   A(s) = \frac{g_{m1}}{s C_C}
          \frac{1 + s C_C/g_{mc}}
               {1 + s C_1 (C_L + C_C)/(g_{mII} C_C) + s^2 C_1 C_L/(g_{mII} g_{mc})}

with w0 = sqrt(gmII gmc/(C1 CL)) and
zeta = ((CL + CC)/2CC) sqrt(gmc C1/(gmII CL)). The sizing rules are
gmc >= 2 beta gm1, zeta >= 0.5 and w0 at least twice the crossover. The
product w0 zeta = (gmc/2)(1/CC + 1/CL) is fixed by gmc, so the cascodes were
widened until it left room for both, and C1 then splits it between w0 and
zeta. C1 is M5's gate (0.9 pF), about 0.1 pF of drains and wire, and the
0.6 pF MIM. Without the MIM, zeta is 0.44.

==========================  =======  =========  ========
operating point (loop OP)   tt       slow_cold  fast_hot
==========================  =======  =========  ========
gm1 (uS)                    158      183        135
gmc = gm + gmb, M4C (uS)    253      293        214
gmII (uS)                   490      535        434
gmc / gm1                   1.60     1.60       1.59
C1 (pF, estimate)           1.6      1.6        1.6
zeta                        0.56     0.57       0.55
f0 = w0/2pi (MHz)           19       22         17
zero gmc/(2pi CC) (MHz)     14       16         12
==========================  =======  =========  ========

The rule gmc >= 2 beta gm1 holds with beta up to 0.8, which covers the
high-frequency feedback factor. The pole pair sits four times above the
crossover at every corner.

Results
-------

All figures come from schematic simulations in ngspice with the kit's
models and the corner headers. The bench places A3 in its own network: each
of R1 to R4 is 20 rppd units of 2u x 38u, 0.6 pF MIMs across R2 and R4, REF at
VDD/2 through 50 ohm, the 5 pF cap_cmim load on OUT, and 50 fF wire loads on
INP, INN and OUT. A1OUT and A2OUT are ideal sources. ina_bias supplies VBP and
VCASN from 10 uA.

The loop gain is measured by Middlebrook's double injection at INN, a series
voltage source in one copy of the bench and a shunt current source in a
second, identical copy, combined as T = (Tv Ti - 1)/(Tv + Ti + 2). Each copy
has its own bias block and REF resistor, because a shared node couples the
two injections. The sweep runs from 1 Hz to 1 GHz at 100 points a decade and
the phase margin is taken at every unity crossing.

==============================  ========  =========  ========
loop bench, OUT at VDD/2        tt        slow_cold  fast_hot
==============================  ========  =========  ========
unity crossings up to 1 GHz     1         1          1
crossover (MHz)                 4.64      5.11       4.18
phase margin (deg)              80.7      81.2       78.9
gain margin (dB)                13.7      13.5       14.6
largest loop gain above 2 fc    -5.4 dB   -5.3 dB    -5.7 dB
loop gain at DC (dB)            91.4      92.6       89.6
open-loop gain, T/beta (dB)     97.4      98.6       95.6
supply current, M0 + M6 (uA)    126.6     125.1      128.1
==============================  ========  =========  ========

The step bench drives A1OUT with a 10 ns edge, so INP steps by 0.5 V and OUT
by 1 V into 5 pF. The settling time runs from the start of the edge until
OUT stays within 1 mV of its final value. The full-scale case moves A1OUT and
A2OUT in antiphase by 0.5 V each, as the input amplifiers do at Vd = +100 mV.

=========================  =============  =========  =========  =========
step bench                 OUT (V)        tt         slow_cold  fast_hot
=========================  =============  =========  =========  =========
rising, A1OUT 1.0 to 2.0   REF-0.5..+0.5  0.487 us   0.566 us   0.412 us
falling, A1OUT 2.0 to 1.0  REF+0.5..-0.5  0.482 us   0.562 us   0.405 us
full scale, antiphase      REF..REF+1     0.486 us   0.565 us   0.410 us
slew rate, rising (V/us)                  5.2        4.8        6.4
overshoot (mV)                            0          0          0
=========================  =============  =========  =========  =========

Input range at slow_cold
------------------------

At ss, -40 C and VDD = 3.0 V the pair needs a gate-source voltage of 0.81 V at 10 uA and the
tail keeps its 8 fingers of 4u/1u. The headroom comes from the pair running
near weak inversion (W/L 80, gm/ID of 15 to 18 /V), not from a change to the tail.
A DC sweep of A1OUT with A2OUT = A1OUT -+ 1 V (OUT held at 2.5 V or 0.5 V,
reltol 1e-6) moves INP over 0.75 to 2.40 V. The error at OUT stays within
0.1 mV of its value at 1.2 V from 0.75 V up to 2.11 V of input.

At the full-scale point (inputs at 1.875 V, OUT at 2.5 V, slow_cold) the tail
keeps 0.31 V across it against 0.15 V of saturation voltage. The loop bench at
that point gives a crossover of 5.07 MHz, a phase margin of 80.5 deg, 13.5 dB
of gain margin and 97.6 dB of open-loop gain.

Device stress
-------------

The stress bench at fast_hot (VDD = 3.6 V) steps OUT by 2 V in both
directions between 0.8 and 2.8 V and takes the largest magnitude of each
voltage over the transient (V, magnitudes).

==========  ======  ======  ======
device      VGS     VGD     VDS
==========  ======  ======  ======
M0          0.71    0.95    1.66
M1, M2      0.62    1.70    1.80
M3C, M4C    0.96    0.96    0.58
M3, M4      1.18    0.58    0.79
M5          1.09    1.87    2.80
M6          0.71    2.10    2.80
==========  ======  ======  ======

The largest gate-source voltage is 1.18 V (M3 and M4 while the first stage slews) and the
largest gate-drain voltage is 2.10 V (M6 with OUT at 0.8 V), both inside the kit's 3.3 V.

Offset
------

From the kit's coefficients the pair (80 um2 a device) gives 0.50 mV a
device and the load (30 um2) 1.28 mV a device, scaled by gm3/gm1 = 0.31. A3's
own offset is then about 0.9 mV sigma, 0.18 mV referred to the amplifier's
input at its noise gain over G. This figure is computed, not simulated.

Not covered
-----------

- No mismatch samples, no extracted layout and no start-up ramp were run on
  this block.
- A1OUT and A2OUT are ideal sources in every bench. The loop with the real
  input amplifiers is left to the amplifier's own loop bench.
- The supply current is 125 to 128 uA against the 120 uA of the budget,
  because the bias line sets 2.6 uA a finger rather than 2.5 uA.
