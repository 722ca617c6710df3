ina_trim_dac
============

Design
------

The trim DAC steers 127 PMOS unit currents into the sources of A1's load
cascodes. Every unit is one ``sg13_hv_pmos w=0.5u l=40u`` from VDD with its
gate on VBDAC and its n-well on VDD, the same device as each of the 256 units
of the VBDAC reference in ina_bias. Each unit is its own instance, so it draws
its own mismatch.

The units of bit k (2^k of them) share a common node ``COMk`` and one pair of
PMOS switches to IOUTP and IOUTN. Bits 0 to 5 go to IOUTP when TRIMk is high.
Bit 6 goes the other way, to IOUTN when TRIM6 is high. With the code c read as
the two's complement of TRIM6..TRIM0:

* IOUTP - IOUTN = (2c + 1) Iu, from -127 Iu at c = -64 to +127 Iu at c = +63
* IOUTP + IOUTN = 127 Iu at every code, so A1's load never sees a
  common-mode change

Each switch gate is driven by two HV inverters in series on VDDD, so every
bit has a true and a complementary gate and no gate in the block sees more
than VDDD. There is no level shifter and no latch. This works because of
where the common node sits. The on switch has its gate at 0 V, so COMk settles
one ``|VGS|`` above ground. The switch wells are tied to VDD, and the body effect
puts that ``|VGS|`` at 1.24 to 1.34 V, well above the 0.3 to 0.7 V of the
outputs. The on switch is then saturated whatever the output voltage, and the
off switch has its gate at VDDD within 0.1 V of its source (or above it),
about 1.2 V short of the on state.

The switches are scaled with their bit, 1 um of W per unit at L = 1 um, so
every bit runs at the same current density and every unit stack sees nearly
the same drain voltage. They are drawn in fingers of at most 8 um: bits 0 to 3
have one finger of 1, 2, 4 and 8 um, and bits 4, 5 and 6 have two, four and
eight fingers of 8 um, 18 fingers a side in all. A switch only passes its
bit's current on to an output, so the switches need not match each other, and
the fingers can be as wide as the layout allows. The extracted netlist keeps
every finger as a device, and the first drawing, one 1u/1u finger a unit, put
254 switch devices into every simulation of the whole amplifier. With the
wider fingers, bit 0's single 1 um finger holds COM0 2.2 mV above the common
nodes of bits 3 to 6 at tt, and the systematic error at any code stays below
1e-5 Iu (the dac_cell testbench on the schematic, nominal models at tt).

Ports
-----

=========== ================= ==========================================
Port        Level             Use
=========== ================= ==========================================
VDD         3.0 to 3.6 V      unit sources and switch wells
VDDD        1.08 to 1.32 V    switch drivers only
VSS         0 V               drivers
VBDAC       VDD - 1.00 V to   unit gate line from ina_bias
            VDD - 0.73 V
TRIM0..6    0 or VDDD         code bits from core logic, TRIM6 is the sign
IOUTP       0.3 to 0.7 V      to the source of A1's mirror-side cascode
IOUTN       0.3 to 0.7 V      to the source of A1's output-side cascode
=========== ================= ==========================================

Layout
------

The cell is drawn by ``layout/ina_trim_dac.tcl`` from the kit's Magic device
generators, and every bench simulates its extracted netlist (capacitance
only). It measures 143 um by 146 um (20,894 um2).

* The units sit in 3 columns by 45 rows at 45 um by 2.4 um, with a row of
  dummy units above and below the inner 3 by 43. The dummies have gate, drain
  and source on VDD, so LVS drops them, but the extracted netlist keeps them.
* The inner slots pair up point-symmetrically about the centre slot, which
  holds the odd unit of bit 0. Every other bit fills whole pairs, spread
  evenly over the array, so the centroid of every bit is the array's centre.
* Each unit's drain is jogged on Metal2 to its bit's COM track (Metal3) in
  the channel to the left of its column. The tracks join seven COM lines
  under the array.
* An n+ tie strip runs between every two rows of units, so that the middle of
  every 40 um gate is within 20 um of a well tie (LU.a) and every unit sees the
  same neighbours.
* The switch row and the two inverters of each bit are placed in one slice per
  bit under the array. The switches share the array's n-well on VDD. The
  driver PMOS sit in a well of their own on VDDD, and the driver NMOS next to
  a substrate tie on VSS. A p+ ring on VSS surrounds the cell.

A unit is 0.5 um wide and 40 um long, so its matching depends on its long
sides, which face the rows above and below 1.9 um away. The dummy rows give
the top and bottom rows of units the same neighbours as every other row. The
ends of a unit face the next column across a 4.3 um channel, and a few nm of
end effect on a 40 um gate is negligible, so the array has no dummy columns.
The first drawing had a full ring of 98 dummies, and each of them was a
device in every simulation of the whole amplifier. The 8 dummies that remain
(the two rows of three and the two spare slots inside the common-centroid
block) cost little.

The extracted wiring loads and the whole load on VBDAC (an AC run at tt) are:

=============================== ============
Node                            Load
=============================== ============
VBDAC, wiring                   1.75 pF
VBDAC, all (AC at code 0)       10.1 pF
IOUTP, wiring                   27 fF
IOUTN, wiring                   26 fF
all wiring                      2.22 pF
=============================== ============

The AC figures were read on the first drawing. Its dummies had their gates on
VDD, as now, and the VBDAC wiring of the two drawings differs by 1 fF.

Nearly all of the VBDAC wiring load (1.74 pF) goes to VDD, and most of it is
the gate poly beside the channels, which the two gate contacts of each unit
need. The whole VBDAC load is 9.9 pF at slow_cold and 10.3 pF at fast_hot.

Verification
------------

The testbench holds IOUTP and IOUTN with voltage sources, includes ina_bias
fed with 10 uA into IBIAS, and steps the code from -64 to +63 with ``alter``
on the TRIM sources, one operating point per code in one ngspice process.
A last operating point is taken with VDDD and every TRIM pin at 0 V. The deck
must use ``.option reltol=1e-6`` and the KLU solver (``.option klu``). With
the default sparse solver each of the 129 operating points takes about 35 s
instead of 0.6 s, because about 300 gmin-stepping iterations on the 540 PSP
devices of the first drawing are needed at these currents.

Iu below is the least-squares slope of IOUTP - IOUTN against (2c + 1). The
error is the largest distance of the difference from (2c + 1) Iu over all 128
codes. These figures were read with the first bias block, whose DAC reference
was a fixed share of IBIAS. The reference now follows gm1 (see the bias
block's note), so Iu reads 11.0 nA at tt, 14.0 nA at slow_cold and 8.45 nA at
fast_hot, and the array's linearity figures were not read again outside the
dac_cell bench.

============================ ============== ============== ==============
Figure (outputs at 0.3 V)    tt             slow_cold      fast_hot
============================ ============== ============== ==============
vddd                         1.20 V         1.08 V         1.32 V
VBDAC                        2.448 V        2.062 V        2.852 V
Iu                           9.101 nA       8.357 nA       9.822 nA
monotonic                    yes            yes            yes
largest error                0.0006 Iu      0.0005 Iu      0.0005 Iu
largest DNL                  0.0005 LSB     0.0004 LSB     0.0006 LSB
sum against 127 Iu           +5e-6          +4e-6          +3.3e-4
COMk (every bit)             1.302 V        1.339 V        1.243 V
COMk with VDDD at 0 V        1.283 V        1.324 V        1.219 V
code with VDDD at 0 V        -0.50          -0.50          -0.50
============================ ============== ============== ==============

The same sweep was run with both outputs at 0.7 V and with the outputs 0.4 V
apart in both directions (0.3 V and 0.7 V). Every case is monotonic at every
corner. The figures move as follows:

* The common nodes rise by at most 1 mV between 0.3 V and 0.7 V on the
  outputs.
* Full scale (127 Iu on one output) moves by 0.29 pA at tt, 0.22 pA at
  slow_cold and 18 pA at fast_hot between 0.3 V and 0.7 V. The fast_hot
  figure is junction leakage, not channel conductance.
* With the outputs 0.4 V apart the largest error is 0.0006 Iu at tt,
  0.0005 Iu at slow_cold and 0.0027 Iu at fast_hot.
* With VDDD at 0 V and the outputs 0.4 V apart, the difference sits at code
  +0.47 (tt), +0.57 (slow_cold) and +0.40 (fast_hot) instead of -0.5, and
  mirrored when the outputs are swapped. The two saturated switches of a pair
  split each unit to within about one code.

Drawn cell
~~~~~~~~~~

The drawn cell has a configuration of its own (``signoff/ina_trim_dac.toml``)
with one row, the smallest step of IOUTP - IOUTN between adjacent codes
(``dac_cell.step_min_na``, at least 0 nA, 10 mismatch samples). Its testbench
(``benches/dac_cell.sp``) holds IOUTP and IOUTN at A1's TRIMP and TRIMN
voltages at tt (0.584 V and 0.586 V), feeds VBDAC from ina_bias with 10 uA
into IBIAS, and sweeps the code from -64 to 63 in one DC sweep through the
code decoder. The step is signed along rising code, so a step the wrong way is
negative. TRIMP and TRIMN sit 0.06 V lower at slow_cold and 0.08 V higher at
fast_hot, and moving both outputs from 0.53 V to 0.66 V changes IOUTP - IOUTN
by less than 0.2 pA at any code, so the tt voltages serve every corner.

================================ =============== =============== ===============
Figure (10 samples)              tt              slow_cold       fast_hot
================================ =============== =============== ===============
mean step                        19.4 to 23.6 nA 24.6 to 30.3 nA 15.0 to 18.2 nA
smallest step                    17.7 to 22.9 nA 22.6 to 29.4 nA 13.8 to 17.6 nA
================================ =============== =============== ===============

The smallest step falls at the major carry (code -1 to 0) in 11 of the 30
samples, and at the carry into one of bits 1 to 5 in the others. The locked
row lists no corners, so signoff samples it at tt only; the project's own row
dac_cell_monotonic_extremes holds the same figure at slow_cold and fast_hot
over 10 samples. In ``signoff run signoff/ina_trim_dac.toml -j 3`` on commit
ac2edaa (SIGNOFF PASS, DRC and LVS passed), the run that made the table above,
the smallest step was 17.7 nA at tt (sample 4) and 13.8 nA over the two
extreme corners (fast_hot, sample 4), and the extracted cell carries 2,222 fF
of wiring capacitance in 247 capacitors over its 20,894 um2. The same bench on
the drawing before it, with the dummy ring and one switch finger a unit, gave
19.4 to 23.6 nA and 17.2 to 23.0 nA at tt (``signoff sim
signoff/ina_trim_dac.toml dac_cell --corner tt`` on commit e479f9c), so the
redraw leaves the steps where they were. The spread of the mean step comes
from the DAC reference, which now follows gm1. The whole runs on commits
d0f32b6 and 9e291f8, with the earlier references, gave 14.7 nA and 14.1 nA at
tt and 13.6 nA and 13.0 nA over the extreme corners.

Mismatch
--------

Ten seeds (1 to 10) at tt with the outputs at 0.3 V, all 128 codes each, with
the mismatch corner of the PDK. The DNL uses the average step of each sample
as its LSB (2 Iu). Codes -33 to -32 and 31 to 32 are the same transition of
bits 0 to 5, so they share a column.

======================= ========== ========== ==========
Figure                  mean       sigma      worst
======================= ========== ========== ==========
DNL, -1 to 0            +0.044     0.105      +0.204 LSB
DNL, 31 to 32           +0.030     0.077      +0.144 LSB
largest DNL, any code                         0.204 LSB
largest INL                                   0.115 LSB
Iu                      9.12 nA    0.20 nA
code with VDDD at 0 V                         -0.81 to +0.38
======================= ========== ========== ==========

Every sample is monotonic. The DNL sigma at the major carry is sqrt(127)
times the unit sigma, which puts the unit at about 0.93 % in current. The
2.2 % spread of Iu comes mostly from the reference stack in ina_bias and moves
only the LSB.

Leakage and stress
------------------

At fast_hot the channel of an off switch carries about 4e-22 A (operating
point listing of the bit 0 switch). The leakage that shows is the n-well
junction of the switch drains, 177 to 201 pA from VDD into each bus. It is
the same at every code and on both buses, so it adds 3.3e-4 to the sum and
cancels in the difference, except for the 0.002 Iu that the 0.4 V difference
in reverse bias leaves when the outputs sit apart. The wider switch fingers
did not change it. A DC sweep of the dac_cell testbench with the nominal
fast_hot models read 183.2 pA on each bus on the first drawing and 183.8 pA
on the present one.

The largest voltages across any DAC device at fast_hot over all 128 codes and
the VDDD-absent case are ``|VGS|`` = 1.32 V (driver inputs), ``|VGD|`` = 1.63 V and
``|VDS|`` = 2.28 V (the bottom device of a unit stack), all inside the 3.3 V
rating. Note that a switch with its gate low sees up to 3.6 V from gate to
n-well. Its channel is inverted at the common node (1.2 V or more) whenever
the gate is low and VDD is up, so the oxide carries the 1.24 V of its VGS.

Supply
------

The block draws 127 Iu from VDD, 1.16 uA at tt, plus the junction leakage
above. The drivers draw only leakage from VDDD because the code is static.

Supply rejection
----------------

A trimmed amplifier rejects VDD as well as the correction (OUT - REF)/10 =
(2c + 1) Iu/gm1 holds its ratio to the offset it cancels. The psrr bench
(``benches/psrr.sp``) measures it on the whole amplifier at codes 0, +33, -33,
+63 and -64, with AC from VDD and from VDDD from 10 Hz to 10 MHz and a DC
slope over the corner's supply +-0.3 V, and the datasheet gives the figures of
the whole run (Trim over temperature, bias and supply).

With the first bias block the end codes read 72.7 to 72.8 dB at 10 Hz at every
corner, against 114 dB at code 0 (the psrr bench on commit a48b130). The cause
was not in this block:

* Each unit carries about 10 nA at l = 40 um in weak inversion, so its own
  output conductance moves Iu by less than 0.05 %/V of VDD, although its
  drain is held near 1.3 V by the switches.
* VBDAC's reference current moved by 0.74 %/V (the NMOS sink in the bias
  block had VBDAC on its drain), and Iu followed it.
* A1's tail current moves by 3.9 %/V and gm1 by 2.8 %/V (the tail source
  sees VDD on its source and a fixed tail voltage, and VBP's sink had VBP on
  its drain).

The bias block now takes VBDAC from a replica of A1's input stage, fed from
VBP like A1's own tail, so Iu moves with VDD as gm1 does. The end codes then
read 109.6 to 123.7 dB at 10 Hz, and the row psrr_dc (at least 90 dB) is met
with this block as drawn.

A PMOS cascode on each bit's common node, biased two ``|VGS|`` below VDD by a
unit-and-cascode diode stack inside the block, was tried first on the
schematic. It held every unit's drain within 10 mV of VBDAC at any supply,
but the 10 Hz figure went from 72.75 dB to 72.60 dB at tt, and the figures at
100 kHz and 1 MHz fell by 1 to 1.5 dB from the bias line's coupling to VDD. It
was not kept.
