====================
KAKRA design notes
====================

1 Bring-up failures
===================

Each failure met while bringing up the first-cut schematic is listed with
its cause and fix. Figures are from the schematic at tt unless a corner is
named.

1.1 Injection current 7 % low
-----------------------------

The first injection pair (26 um in four fingers) carried 1.21 mA against
1.30 mA. The gate replica was one 2 um finger, so the width per finger
differed, and the replica is diode-connected, so it runs at a higher Vds
than the pair. The pair was redrawn as thirteen 2 um fingers to match the
replica finger for finger, and the replica's source resistor was raised
from 13 x 370 ohm to 5.35 kohm to cover the Vds difference. The pair now
carries 1.30 mA.

1.2 Input coil far from resonance
---------------------------------

The first coil of 190 pH gave an S11 of -18.4 dB at 12.7 GHz. The degenerated
transconductor's input capacitance is much smaller than assumed, so the coil
only has to cancel the 2 pF DC block and the pad wiring. A sweep put the best
match at 120 pH (0.92 ohm for Q 10), which gives -34.4 dB at tt.

1.3 Resistor between iref and the mirror gate line
--------------------------------------------------

A 100 ohm rppd between the iref pin and the NMOS mirror gate line left the
pin node without a DC path but the current source, and ngspice reported a
singular matrix on the resistor's internal node. The resistor did nothing
useful and was removed. The pin now drives the gate line directly.

1.4 Bench failures
------------------

The band testbench wrote no files because ngspice reads `$mhz.dat` as a
variable named `mhz.dat`. The name is now written `band_{$mhz}.dat`.

ngspice's sp analysis needs at least two ports. The S11 testbench uses the
50 ohm IF load as its second port.

The noise testbench saved nothing from .noise after a `save` list meant for
the transient. The .noise runs now come first and the transient last.

2 Observations
==============

The gain falls by about 1.6 dB from -40 C to 85 C at every corner (8.94 to
7.33 dB at tt, mid code). The trimmed gain at the slow corner and 85 C is
7.04 dB against the 7 dB limit, so this margin is small. The source of the
temperature coefficient has not been split into its parts yet.

The gm bias diode is one npn13G2 instance, and the fixed-seed mismatch run
at tt shows a sigma of 3.3 % in I_gm and 4.7 % in I_q (op_gm_ma and iq_ma
over 10 samples). The I_q budget is 5 %, so this is to be reduced with the
corners and mismatch work.
