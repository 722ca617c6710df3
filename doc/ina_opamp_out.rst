ina_opamp_out
=============

A3 is the unity-gain difference stage of the amplifier and drives the ADC's
5 pF sampling capacitor. It is a two-stage amplifier with a PMOS input pair,
a cascoded NMOS load whose bottom devices stand on rppd resistors, and a
class-AB output stage. CC is returned from OUT to the source of the
output-side cascode (the Ahuja node), so the right-half-plane zero is removed
without a nulling resistor. The output devices are driven in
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
first-stage output FIRST is MN's gate. MTOP feeds 2.9 uA into GATEP, MP's
gate, and that current crosses the floating pair (MABN and MABP in parallel)
into FIRST, where M4C takes it down to the Ahuja node. M4 is three units to
M3's two, so it sinks M2's share of the tail and MTOP's current together, and
the stage has no systematic offset as long as MTOP carries a quarter of the
tail. M0 and MTOP are one structure of ten 24 um fingers at L = 8 um.

A rise at INP lowers M2's current, FIRST falls and takes GATEP with it through
the floating pair, so MN turns down, MP turns up and OUT rises. The floating
pair keeps

.. math::

   V_{GS}(M_N) + V_{GS}(M_{ABN}) = V_{GS}(M_{RN}) + V_{GS}(M_{RNC})

and the same sum on the PMOS side. MRN and MRP are an eighth of MN and MP,
and MRNC and MRPC are 4/3 of MABN and MABP. The pair carries 1.3 to 1.7 uA a side
against the stacks' 2.5 uA, a little over half, so both output devices carry
about ten times the stack's current at rest (25 uA). Under a
large signal one output device turns fully on while the pair keeps a small
current in the other. MCLAMP, a follower from VDD with its gate on PSTACK, is
off at rest and stops GATEP about 0.9 V below its rest level, which bounds MP's
current after a kick and lets MTOP turn MP off again before OUT overshoots.

The input network around A3 carries a 0.6 pF MIM across R2 and across R4.
CIN (0.18 pF from INN to VSS) tops up INN's capacitance to ground, most of
which is M1's gate, so that the R1 R2 divider is compensated and a fast
excursion of OUT leaves no charge on C2 to come back with R2 C2's 60 ns time
constant. CIN must follow any change of the pair's size. CINP, a copy of CIN
from INP to VSS, keeps the two inputs' dividers equal for a common-mode input,
since C2 and C4 are equal. With CIN alone the amplifier's CMRR fell to 36.5 to
38.4 dB at 1 MHz (cmrr_ac bench, 10 samples at tt), and with CINP the whole
run reads 54.2 dB or more there (datasheet, Common-mode rejection).

Devices
-------

=========  ==================================  =========================================
device     size                                reason
=========  ==================================  =========================================
M0         pmos 192u/8u, ng=8                  tail, 11.6 uA; long for supply rejection
M1, M2     pmos 56u/1.5u, ng=8, well on TAIL   84 um2 for flicker noise, near weak inversion
M3C        nmos 20u/0.5u, ng=4                 diode-side cascode
M4C        nmos 30u/0.5u, ng=6                 1.5 times M3C, gmc about 240 uS
M3         nmos 9.6u/2u, ng=2                  two units, source on R3
M4         nmos 14.4u/2u, ng=3                 three units, source on R4
R3         rppd 1u/49u, three in series        38 kohm, 0.22 V at tt
R4         rppd 1u/49u, two in series          25 kohm, as the mirror ratio
MTOP       pmos 48u/8u, ng=2                   two fingers of M0, 2.9 uA into GATEP
MABN       nmos 3u/1u                          floating pair, 3/4 of MRNC
MABP       pmos 3u/1u, well on VDD             floating pair, 3/4 of MRPC
MBN, MBP   pmos 4u/1u, nmos 1u/2u              2.5 uA into each replica stack
MRNC, MRN  nmos 4u/1u, nmos 1u/2u              replica of MABN and of MN
MRPC, MRP  pmos 4u/1u, pmos 4u/1u              replica of MABP and of MP
MN         nmos 8u/2u, ng=8                    25 uA at 0.35 V overdrive, FIRST near 0.9 V
MP         pmos 32u/1u, ng=8                   25 uA, moderate inversion, small GATEP load
MCLAMP     nmos 32u/1u, ng=8                   limits GATEP's fall after a kick
CC         cap_cmim 25.9u x 25.9u              1.0 pF
CIN        cap_cmim 11u x 11u                  0.18 pF, INN to VSS
CINP       cap_cmim 11u x 11u                  0.18 pF, INP to VSS, as CIN
=========  ==================================  =========================================

R3 and R4 in this note are A3's own degeneration strings (XR3A to XR4B),
not the network's resistors of the same names. The drop across them takes the
place of overdrive in M3 and M4, so MIRROR sits a little higher than with the
undegenerated load (0.91 V against 0.84 V at fast_hot) and M3C keeps its
margin. At slow_cold MIRROR_LOW, which VCASN sets, is 0.53 V, and the 0.23 V
drop leaves M3 0.30 V against 0.16 V of saturation voltage.

MN's overdrive sets FIRST's rest level, which must stay above M4C's
saturation. At fast_hot FIRST rests at 0.87 V and the Ahuja node at 0.66 V,
which leaves M4C 0.22 V against 0.14 V of saturation voltage, and M3C 0.26 V
against 0.14 V. These and M3 at slow_cold are the tightest margins of the
stage.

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
crossover of 7 to 8 MHz.

==========================  =======  =========  ========
operating point (noise OP)  tt       slow_cold  fast_hot
==========================  =======  =========  ========
gm1 (uS)                    83       94         72
Gm = 1.25 gm1 (uS)          103      118        90
gmc = gm + gmb, M4C (uS)    240      279        205
gmII (uS)                   335      369        295
gmc / Gm                    2.3      2.4        2.3
C1 (pF, estimate)           0.25     0.25       0.25
zeta                        0.58     0.60       0.57
f0 = w0/2pi (MHz)           39       44         34
zero gmc/(2pi CC) (MHz)     38       44         32
==========================  =======  =========  ========

The rule gmc >= 2 beta Gm holds with beta up to 1.1. The pole pair sits about
five times above the crossover at every corner.

The mirror adds a pole and a zero on the mirror side's share of Gm (three
fifths). With the load degenerated, MIRROR sees only gm3/(1 + (gm3 + gmb3) R3), about
15 uS at tt, against the load's gates and M1's drain, so that pole sits near
the pole pair and costs several degrees. The 1.5 times larger tail raised this
conductance together with gm1, which is why the tail is 11.6 uA and not 7.7 uA.

Supply rejection
----------------

The tail current moves with VDD through M0's output conductance, because
TAIL follows the input and not the supply. The mirror returns 1.5 times M1's
share of that change against M2's single share, and MTOP's current does not
move, since its drain GATEP follows VDD. A quarter of the change therefore
reaches FIRST. A four-to-one mirror with MTOP at 1.5 times the tail left 70 to
72 dB at DC, and the two-to-three mirror with M0 and MTOP at L = 8 um gives 94
to 96 dB. R3 and R4 are three and two units of one rppd, so they keep the
mirror's ratio. Any change to the mirror ratio, to the resistors or to MTOP's
share must be checked on the psrr bench.

Noise
-----

The load's flicker noise reaches A3's input through gm3/gm1. The drop across
R3 and R4 divides the bottom devices' gm by 1 + (gm3 + gmb3) R3, about 3.9,
and the pair runs near weak inversion at 5.8 uA a side, so the load's gm is
0.19 of gm1 where the undegenerated 5 um2 load had 0.44. Each resistor adds
sqrt(4kT/R) times gm3 R/(1 + gm3 R). A3's own noise reaches the amplifier's
input at its noise gain of 2 over the gain of 10.

The contributions below are from `.noise` at 1 kHz at tt, with the gain of 10
divided out, referred to the amplifier's input. They come from the noise
bench's own tester deck (`signoff sim signoff/spottrim_ina.toml noise --corner
tt`, commit 806066c, A1, A2 and the DAC extracted), run again with a
points-per-summary argument. Contributions add as squares.

.. list-table::
   :header-rows: 1

   * - generator
     - nV/rtHz at the amplifier's input
     - of which
   * - M1, M2 (each)
     - 10.4
     - flicker 10.0
   * - M3
     - 6.9
     - flicker 6.9
   * - M4
     - 5.7
     - flicker 5.6
   * - R3 (three units), R4 (two units)
     - 1.5, 1.3
     - thermal
   * - MTOP
     - 1.9
     - flicker 1.4
   * - M0 and every other device
     - below 1
     -
   * - A3 in all
     - 17.3
     -

==========================  ======  =========  ========
noise bench (nV/rtHz)       tt      slow_cold  fast_hot
==========================  ======  =========  ========
A3 alone, at the input      17.3    14.9       20.2
input_noise                 39.7    34.7       45.5
==========================  ======  =========  ========

The undegenerated 20u/1u pair and 5 um2 load gave A3 55 nV/rtHz at tt and
an input_noise of 65.5, 57.3 and 74.0 nV/rtHz.

Quiescent current
-----------------

The acquire bench prints a3_quiescent_ua, the drain current of MN at the
operating point with VD at 0, so OUT rests at REF and the network draws nothing
from OUT. The probe names the schematic device, so it must follow MN once A3 is
drawn.

=============================  ======  =========  ========
                               tt      slow_cold  fast_hot
=============================  ======  =========  ========
a3_quiescent_ua                24.6    23.6       25.2
A3's supply current (uA)       44.3    42.6       45.5
macro, supply bench (uA)       194.5   191.2      202.6
=============================  ======  =========  ========

A3's supply current is the sum of M0, MTOP, MBN, MBP and MP at the noise
bench's operating point. The macro's figure is the supply bench's idd_ua.

Results
-------

Every figure below is from `signoff sim signoff/spottrim_ina.toml BENCH
--corner CORNER` on the tree of commit 806066c, with A1, A2 and the DAC
extracted and A3, the bias block and the network from their schematics.

The loop bench breaks A3's loop at its inverting input and takes the
Middlebrook loop gain from 10 Hz to 1 GHz at 40 points a decade.

==============================  ========  =========  ========
loop bench, OUT at VDD/2        tt        slow_cold  fast_hot
==============================  ========  =========  ========
unity crossings up to 1 GHz     1         1          1
crossover (MHz)                 7.37      7.83       6.91
phase margin (deg)              66.1      67.0       63.7
gain margin (dB)                16.1      16.7       15.4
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

Note that the amplifier's 1 V step now takes 1.8 to 2.4 us to settle, and the
bench's first case closes the switch 1.3 us after Vd steps, while OUT is still
some millivolts short of its final value. That case therefore reads the
amplifier's settling rather than A3's, and at slow_cold OUT still moves by more
than 0.1 mV in the last microsecond of the window, so the post stops. The
second line below is the same bench with the first step moved to the operating
point (VD starting at 0.1 V), which leaves A3's own recovery.

=====================================  ======  =========  ========
acquire bench                          tt      slow_cold  fast_hot
=====================================  ======  =========  ========
from 0 V, OUT at REF + 1 V (us)        0.792   stopped    0.547
same, settled before the switch (us)   0.154   0.135      0.153
from VDD, OUT at REF - 1 V (us)        0.146   0.187      0.198
past_swing_mv, worse case (mV)         -400    -224       -559
=====================================  ======  =========  ========

.. figure:: plots/acquire.png

   OUT after the sampling switch closes, from the runs of the class-AB A3
   before its noise work (commit 70f016e).

The settle bench moves Vd from -50 to +50 mV and back (1 V steps at OUT) and
reads the time until OUT stays within 1 mV.

=========================  ========  =========  ========
settle bench               tt        slow_cold  fast_hot
=========================  ========  =========  ========
rising (us)                2.092     2.368      1.844
falling (us)               2.093     2.369      1.846
=========================  ========  =========  ========

======================================  ========  =========  ========
other rows                              tt        slow_cold  fast_hot
======================================  ========  =========  ========
function, error (mV)                    0.97      0.80       1.23
gain_error (%)                          -0.045    -0.035     -0.062
psrr_dc, worst code (dB)                95.8      93.9       95.9
startup (us)                            9.39      9.60       9.21
vbdac_settle (us)                       3.52      1.27       4.66
cmrr, worst of 10 samples (dB)          79.7      78.1       80.8
cmrr_correction_down, worst (dB)        81.7      80.0       82.8
======================================  ========  =========  ========

cmrr_correction_up is the cmrr row's worst sample at every corner. The
cmrr_ac bench at tt reads 84.5 dB at 50 Hz and 84.5 dB at 1 kHz (worst of 10
samples), and the model bench's residual is -14.7 uV at tt.

Input range at slow_cold
------------------------

The pair runs at 5.6 uA a device at slow_cold, near weak inversion, and needs
0.83 V of gate-source voltage, against 0.84 V for the 20u/1u pair at 3.7 uA.
The staircase at slow_cold with the common mode at VDD/2 + 0.25 V (`signoff sim
signoff/spottrim_ina.toml function --corner slow_cold --at common_offset=0.25`),
where A3's input reaches 1.875 V at Vd = +100 mV, lands within 0.78 mV of
10 Vd + REF.

Device stress
-------------

The function and start-up benches print the largest abs(VGS) and abs(VGD) on
any HV device. At the corner's own supply the function bench reads 2.70 V at
fast_hot. In the start-up bench's late-bias amplifier at 3.6 V the figures are
3.04 V at tt, 3.07 V at slow_cold and 2.98 V at fast_hot, against the kit's 3.3 V.

Offset
------

From the kit's coefficients the pair (84 um2 a device) gives 0.49 mV a device,
0.69 mV for the pair. M3 and M4 (19.2 and 28.8 um2) differ by 2.1 mV in
threshold, which reaches the input through the degenerated gm4/(1 + gm4 R4)
over Gm, 0.27, as 0.55 mV. M0 and MTOP add 0.1 mV. A3's own offset is about
0.9 mV sigma, 0.18 mV referred to the amplifier's input at its noise gain over
G, against 0.52 mV for the undegenerated class-AB A3. This figure is computed,
not simulated. It leaves out R3 and R4, whose rppd draw was not checked for
its scaling with area. A 1 % mismatch between them would add 0.4 mV at A3's
input.

Not covered
-----------

- No extracted layout of A3 and no stress sweep of OUT over 0 to VDD were run
  on this block. The rppd strings of R3 and R4 (five units of 1u by 49u) and
  the larger pair add to the area the layout must find.
- The acquisition bench's first case reads the amplifier's settling (Results)
  and stops at slow_cold. This is open.
- The quiescent-current probe reads a schematic device and will not run on an
  extracted A3 as it stands.
