ina_opamp_out
=============

A3 is the unity-gain difference stage of the amplifier and drives the ADC's
5 pF sampling capacitor. It is a two-stage amplifier with a PMOS input pair,
a cascoded NMOS load and a class-AB output stage. CC is returned from OUT to
the source of the output-side cascode (the Ahuja node), so the right-half-plane
zero is removed without a nulling resistor. The output devices are driven in
the Monticelli manner: a floating pair between their gates holds the two gates
a translinear step apart, and two replica stacks set the step so that the
quiescent current holds over the corners.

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

Operation
---------

M1's gate is INN on the mirror side and M2's gate INP on the output side. The
first-stage output FIRST is MN's gate. MTOP feeds 1.9 uA into GATEP, MP's
gate, and that current crosses the floating pair (MABN and MABP in parallel)
into FIRST, where M4C takes it down to the Ahuja node. M4 is three units to
M3's two, so it sinks M2's share of the tail and MTOP's current together, and
the stage has no systematic offset as long as MTOP carries a quarter of the
tail. M0 and MTOP are one structure of five fingers at L = 8 um.

A rise at INP lowers M2's current, FIRST falls and takes GATEP with it through
the floating pair, so MN turns down, MP turns up and OUT rises. The floating
pair keeps

.. math::

   V_{GS}(M_N) + V_{GS}(M_{ABN}) = V_{GS}(M_{RN}) + V_{GS}(M_{RNC})

and the same sum on the PMOS side. MRN and MRP are an eighth of MN and MP,
and MRNC and MRPC are twice MABN and MABP. The pair carries 0.9 to 1.1 uA a side
against the stacks' 2.5 uA, a little under half, so both output devices carry
about ten times the stack's current at rest (25 uA). Under a
large signal one output device turns fully on while the pair keeps a small
current in the other. MCLAMP, a follower from VDD with its gate on PSTACK, is
off at rest and stops GATEP about 0.9 V below its rest level, which bounds MP's
current after a kick and lets MTOP turn MP off again before OUT overshoots.

The input network around A3 carries a 0.6 pF MIM across R2 and across R4.
CIN (0.38 pF from INN to VSS) brings INN's capacitance to about that of C2, so
the R1 R2 divider is compensated and a fast excursion of OUT leaves no charge
on C2 to come back with R2 C2's 60 ns time constant. Without CIN the
acquisition times were 0.28 to 0.39 us.

Devices
-------

=========  ==================================  =========================================
device     size                                reason
=========  ==================================  =========================================
M0         pmos 128u/8u, ng=4                  tail, 7.7 uA; long for supply rejection
M1, M2     pmos 20u/1u, ng=4, well on TAIL     near weak inversion, input headroom
M3C        nmos 20u/0.5u, ng=4                 diode-side cascode
M4C        nmos 30u/0.5u, ng=6                 1.5 times M3C, gmc about 170 uS
M3         nmos 2u/2.5u, ng=2                  0.33 V overdrive, mirror pole near 60 MHz
M4         nmos 3u/2.5u, ng=3                  three units of M3's two
MTOP       pmos 32u/8u                         one finger of M0, 1.9 uA into GATEP
MABN       nmos 2u/1u                          floating pair, half of MRNC
MABP       pmos 2u/1u, well on VDD             floating pair, half of MRPC
MBN, MBP   pmos 4u/1u, nmos 1u/2u              2.5 uA into each replica stack
MRNC, MRN  nmos 4u/1u, nmos 1u/2u              replica of MABN and of MN
MRPC, MRP  pmos 4u/1u, pmos 4u/1u              replica of MABP and of MP
MN         nmos 8u/2u, ng=8                    25 uA at 0.35 V overdrive, FIRST near 0.9 V
MP         pmos 32u/1u, ng=8                   25 uA, moderate inversion, small GATEP load
MCLAMP     nmos 32u/1u, ng=8                   limits GATEP's fall after a kick
CC         cap_cmim 21.9u x 21.9u              0.72 pF
CIN        cap_cmim 16u x 16u                  0.38 pF, INN to VSS
=========  ==================================  =========================================

MN's overdrive sets FIRST's rest level, which must stay above M4C's
saturation. At fast_hot FIRST rests at 0.88 V and the Ahuja node at 0.68 V,
which leaves M4C 0.20 V against 0.14 V of saturation voltage, and M3C 0.17 V
against 0.14 V. These are the tightest margins of the stage.

Sizing
------

The current buffer gives, above the dominant pole,

.. math::

   A(s) = \frac{G_m}{s C_C}
          \frac{1 + s C_C/g_{mc}}
               {1 + s C_1 (C_L + C_C)/(g_{mII} C_C) + s^2 C_1 C_L/(g_{mII} g_{mc})}

with Gm = 1.25 gm1 (M2's share plus 1.5 times M1's through the mirror),
gmII = gm(MN) + gm(MP), w0 = sqrt(gmII gmc/(C1 CL)) and
zeta = ((CL + CC)/2CC) sqrt(gmc C1/(gmII CL)). C1 is FIRST and GATEP together
(MN's and MP's gates, the drains and the pair), about 0.25 pF by estimate, since
the pair ties GATEP to FIRST well above the crossover. CL is 5.3 pF. The rules
are gmc >= 2 beta Gm, zeta >= 0.5 and w0 at least twice the crossover. With
CIN the feedback factor stays near 0.5 at the crossover, and CC was set for a
crossover of 6 to 7 MHz.

==========================  =======  =========  ========
operating point (loop OP)   tt       slow_cold  fast_hot
==========================  =======  =========  ========
gm1 (uS)                    52       59         46
Gm = 1.25 gm1 (uS)          65       74         57
gmc = gm + gmb, M4C (uS)    172      203        146
gmII (uS)                   339      376        297
gmc / Gm                    2.6      2.8        2.6
C1 (pF, estimate)           0.25     0.25       0.25
zeta                        0.65     0.67       0.64
f0 = w0/2pi (MHz)           34       38         29
zero gmc/(2pi CC) (MHz)     38       45         32
==========================  =======  =========  ========

The rule gmc >= 2 beta Gm holds with beta up to 1.3. The pole pair sits four
to five times above the crossover at every corner.

Supply rejection
----------------

The tail current moves with VDD through M0's output conductance, because
TAIL follows the input and not the supply. The mirror returns 1.5 times M1's
share of that change against M2's single share, and MTOP's current does not
move, since its drain GATEP follows VDD. A quarter of the change therefore
reaches FIRST. A four-to-one mirror with MTOP at 1.5 times the tail left 70 to
72 dB at DC, and the two-to-three mirror with M0 and MTOP at L = 8 um gives 92
to 95 dB. Any change to the mirror ratio or to MTOP's share must be checked on
the psrr bench.

Quiescent current
-----------------

The acquire bench prints a3_quiescent_ua, the drain current of MN at the
operating point with VD at 0, so OUT rests at REF and the network draws nothing
from OUT. The probe names the schematic device, so it must follow MN once A3 is
drawn.

=============================  ======  =========  ========
                               tt      slow_cold  fast_hot
=============================  ======  =========  ========
a3_quiescent_ua                25.1    24.3       25.6
A3's supply current (uA)       39.9    38.6       40.9
macro, supply bench (uA)       317.3   312.1      326.7
=============================  ======  =========  ========

A3's supply current is the sum of M0, MTOP, MBN, MBP and MP from the same
operating point, taken from a deck of A3 alone with ina_bias and the network.
The macro's figure is the supply bench's idd_ua.

Results
-------

Every figure below is from `signoff sim signoff/spottrim_ina.toml BENCH
--corner CORNER` on the tree of commit 70f016e, with A1, A2 and the DAC
extracted and A3, the bias block and the network from their schematics.

The loop bench breaks A3's loop at its inverting input and takes the
Middlebrook loop gain from 10 Hz to 1 GHz at 40 points a decade.

==============================  ========  =========  ========
loop bench, OUT at VDD/2        tt        slow_cold  fast_hot
==============================  ========  =========  ========
unity crossings up to 1 GHz     1         1          1
crossover (MHz)                 6.78      7.09       6.45
phase margin (deg)              71.7      73.4       68.8
gain margin (dB)                16.7      16.9       16.3
loop gain at 10 Hz (dB)         83.9      86.0       81.3
==============================  ========  =========  ========

The acquire bench switches a 5 pF cap_cmim onto OUT through 200 ohm with the
fixture's 5 pF and 100 fF of wire already on OUT. The switch is a 200 ohm
resistor in series with an ngspice switch whose resistance moves from 1e12 to
1e-3 ohm over about 1.6 ns of a 2 ns control edge. In the first case the
capacitor is reset to 0 V and OUT sits at REF + 1 V (closing at 1.5 us), in the
second it is reset to VDD and OUT sits at REF - 1 V (closing at 7 us). The
acquisition time runs from the control's midpoint until OUT stays within 1 mV
of its settled value, which is OUT at the end of the case's window, once OUT
has moved less than 0.1 mV over the last 1 us. past_swing_mv is how far OUT
goes below 0.2 V or above VDD - 0.2 V after the switch closes. A negative value
is the margin left inside that range.

=====================================  ======  =========  ========
acquire bench                          tt      slow_cold  fast_hot
=====================================  ======  =========  ========
from 0 V, OUT at REF + 1 V (us)        0.217   0.195      0.219
from VDD, OUT at REF - 1 V (us)        0.112   0.120      0.174
acquire_us, worse case (us)            0.217   0.195      0.219
past_swing_mv, worse case (mV)         -302    -152       -493
=====================================  ======  =========  ========

.. figure:: plots/acquire.png

   OUT after the sampling switch closes, from the acquire runs above.

The class-A A3 took 0.33 to 0.54 us and overshot to 2.86 V at slow_cold.

The settle bench moves Vd from -50 to +50 mV and back (1 V steps at OUT) and
reads the time until OUT stays within 1 mV.

=========================  ========  =========  ========
settle bench               tt        slow_cold  fast_hot
=========================  ========  =========  ========
rising (us)                1.352     1.448      1.278
falling (us)               1.352     1.448      1.278
=========================  ========  =========  ========

Input range at slow_cold
------------------------

The pair runs at 3.9 uA a device, near weak inversion, and needs 0.84 V of
gate-source voltage at slow_cold against 0.81 V for the earlier 80u pair at
10 uA. The
staircase at slow_cold with the common mode at VDD/2 + 0.25 V (`signoff sim
signoff/spottrim_ina.toml function --corner slow_cold --at common_offset=0.25`),
where A3's input reaches 1.875 V at Vd = +100 mV, lands within 1.42 mV of
10 Vd + REF.

Device stress
-------------

The function and start-up benches print the largest abs(VGS) and abs(VGD) on
any HV device. At the corner's own supply the function bench reads 2.70 V at
fast_hot. In the start-up bench's late-bias amplifier at 3.6 V the figures are
3.25 V at tt (A2's devices) and 3.20 V at fast_hot (A3's M1), against the
kit's 3.3 V. At
slow_cold the start-up bench reads 3.37 V in the bias block's kick stack
(XMKS2, XMKS3 of the p63 amplifier) and 3.40 V on A2's devices in the
late-bias amplifier. The stack's inner nodes reach 4.0 to 4.7 V at 5.7 us,
while VDD is at 1.7 V, which no supply in the circuit can drive, so that figure
is not a device voltage. A2's output is at the rail at 22 us while IBIAS
arrives. Both are open (Not covered).

Offset
------

From the kit's coefficients the pair (20 um2 a device) gives 1.0 mV a device,
1.42 mV for the pair. M3 and M4 (5 and 7.5 um2) differ by 4.0 mV in threshold,
which is 2.2 mV at the input through gm4/Gm. M0 and MTOP add 0.1 mV. A3's own
offset is about 2.6 mV sigma, 0.52 mV referred to the amplifier's input at its
noise gain over G, against 0.18 mV for the class-A A3. The offset budget of
the amplifier moves from 1.3 to 1.6 mV to 1.4 to 1.7 mV, still inside the
trim's +-9.4 mV. This figure is computed, not simulated.

Not covered
-----------

- No mismatch samples, no extracted layout of A3 and no stress sweep of OUT
  over 0 to VDD were run on this block.
- The start-up bench's HV stress at slow_cold reads 3.37 and 3.40 V (Device
  stress). The first is an artefact of the bias block's floating stack. The
  second has not been traced past A2's output reaching the rail.
- The quiescent-current probe reads a schematic device and will not run on an
  extracted A3 as it stands.
