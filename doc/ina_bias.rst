ina_bias
========

Design
------

The bias block takes 10 uA into IBIAS and gives the op-amps their PMOS current
reference (VBP, 2.5 uA a 4u/1u finger) and the loads' cascode bias (VCASN),
and the trim DAC its unit gate line (VBDAC). The first two are plain mirrors
of IBIAS. VBDAC is where the trim's accuracy over temperature, bias and supply
is set.

The DAC's correction is N Iu / gm1 for N units. With Iu a fixed share of
IBIAS and A1's pair near weak inversion, the correction grew with absolute
temperature, about 3.1 uV/C for each mV. We now take the DAC reference from a
replica of A1's input stage whose gates sit a small voltage apart:

* The replica is A1's stage again (tail of eight 4u/1u fingers from VBP, pair
  of 640u/2u with ng=80 and the wells on the common source), with a PMOS in
  triode between tail and pair that keeps the tail's drain up while IBIAS is
  absent. Any change to A1's pair or tail is made here too.
* The gate difference is 5 uA from one finger of the IBIAS input diode through
  two 5 kohm rppd units of the gain network in parallel and a 210 ohm rhigh,
  about 14 mV at tt. The rhigh's negative coefficient cancels rppd's
  +170 ppm/K.
* Cascoded NMOS mirrors take the difference of the replica's drain currents,
  gm1 times IBIAS R (about 2.9 uA), and XMD sinks 1.25 times that from the
  diode of 256 DAC units (XMPD), about 14 nA a unit.

The correction is then N (gm_rep / gm1) IBIAS R times a mirror ratio. The
replica's gm follows gm1 over temperature, process and supply, because its
tail comes from VBP and its gates sit at a fixed voltage, as A1's do. The
correction therefore follows IBIAS R and nothing else.

IBIAS R is constant when IBIAS is a bandgap voltage over an rppd resistor,
and the trim assumes such a source. A part trimmed at 10 uA moves with IBIAS
in proportion to its correction, about 300 uV at 6 mV of correction for a 5 %
change.

Note that the current into XMPD itself moves about 2 %/V with VDD. That is
intended, because gm1 moves the same way, and holding the reference constant
would leave the 73 dB supply rejection at the end codes that the first bias
block gave.

Protection
----------

A diode divider from VDD (one PMOS and three NMOS diodes of 4u/1u) gives VH,
VM and VL near 3/4, 1/2 and 1/4 of VDD before IBIAS arrives. VH gates the
cascodes on VBP's sink, on the reference sink and on the start-up pull-down,
and VL gates PMOS guards on the cascode bias and on the replica's gate string.
With IBIAS 20 us after VDD at 3.6 V, the first bias block put 3.2 to 3.3 V on
the gates of seven devices (XMKP among them). The start-up bench's late-bias
amplifier now reads the figures of the datasheet's power-up section.

The divider draws 1.6 uA at tt and only 19 nA at slow_cold, where its nodes
are slow but carry only gate charge.

Start-up
--------

VBDAC hangs on the gates of about 10 pF of unit array. A replica of 8 units
is compared with a share of the replica's difference current (four 1.25u/22.5u
NMOS in series, 1/28.8 of XMC's W/L). Until the 8 units carry about 84 % of
their final current, VPULL stays low and a pull-down of 2.5 uA (a quarter of
IBIAS) draws VBDAC down. A clamp (XMKF) holds VPULL's low level near VM less a
threshold, so the switch XMKP never sees the whole supply.

The release point follows the DAC's current at every corner, because both
come from the replica. A threshold taken from IBIAS directly would have
released between 46 % and 91 % of the final current across the corners.

Mirror ratio
------------

The low-noise A1 has about twice the gm of the first one, so the replica's difference current doubled with it. XMC, XMD and their cascodes keep the current density of XMB, which holds them in saturation at slow_cold. With the full difference current into XMD (twice XMC, as before) the trim step rose to 215 uV, and the DAC's full scale reached 14 % of A1's 20 uA tail. A1's pair, near weak inversion, then bends the correction as atanh of that share, so the sum of single-bit weights that the model uses fell 64 uV short of code 63. XMD is therefore 1.25 times XMC. The step is 114 to 157 uV over the corners and ten samples, the range at least 7.2 mV each way, and the model's residual stays within 30 uV. VBDAC settles more slowly with the smaller unit current, 3.4 us at fast_hot against the 5 us row.

Figures
-------

The drift, supply-rejection, start-up and supply-current figures of the
amplifier are in the datasheet, from the whole run. The figures below are
from operating points of the nominal part in the noise bench's deck
(`signoff sim signoff/spottrim_ina.toml noise --corner CORNER --schematic`,
on commit 5f4c9c5).

=============================================== ==================================
Figure                                          Value
=============================================== ==================================
replica difference current (XMC)                2.89, 3.87, 2.13 uA
                                                (tt, slow_cold, fast_hot)
current into XMPD                               3.61, 4.84, 2.67 uA
                                                (tt, slow_cold, fast_hot)
VBP's current                                   10.17 uA at tt
block supply current                            46 uA at tt
=============================================== ==================================

The drift bench reads 0.04 to 0.89 uV/C over its five samples at tt with the
new replica (`signoff sim signoff/spottrim_ina.toml drift --corner tt
--samples 5 --schematic`).
