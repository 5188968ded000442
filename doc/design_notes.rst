====================
KAKRA design notes
====================

1 Bring-up failures
===================

Each failure met while bringing up the first-cut schematic is listed with
its cause and fix. Every figure here is from the schematic with estimated
wire loads, before trim at mid code 8, at tt unless a corner is named. The
run that made each is named beside it.

1.1 Injection current 7 % low
-----------------------------

In the first operating-point run (the bias bench's circuit), the injection
pair (26 um in four fingers) carried 1.21 mA against 1.30 mA. The gate replica was one 2 um finger, so the width per finger
differed, and the replica is diode-connected, so it runs at a higher Vds
than the pair. The pair was redrawn as thirteen 2 um fingers to match the
replica finger for finger, and the replica's source resistor was raised
from 13 x 370 ohm to 5.35 kohm to cover the Vds difference. The bias bench
now reads 1.30 mA.

1.2 Input coil far from resonance
---------------------------------

With the first coil of 190 pH the s11 bench read -18.4 dB at 12.7 GHz. The degenerated
transconductor's input capacitance is much smaller than assumed, so the coil
only has to cancel the 2 pF DC block and the pad wiring. A sweep of the s11 bench over 100 to 270 pH put the best match at 120 pH
(0.92 ohm for Q 10), which gives -34.4 dB at tt.

1.3 Resistor between iref and the mirror gate line
--------------------------------------------------

A 100 ohm rppd between the iref pin and the NMOS mirror gate line left the
pin node without a DC path but the current source, and ngspice reported a
singular matrix on the resistor's internal node. The resistor did nothing
useful and was removed. The pin now drives the gate line directly.

1.4 Bench failures
------------------

The band testbench wrote no files because ngspice reads ``$mhz.dat`` as a
variable named ``mhz.dat``. The name is now written ``band_{$mhz}.dat``.

ngspice's sp analysis needs at least two ports. The S11 testbench uses the
50 ohm IF load as its second port.

The noise testbench saved nothing from .noise after a ``save`` list meant for
the transient. The .noise runs now come first and the transient last.

2 Observations
==============

The gain falls by about 1.6 dB from -40 C to 85 C at every corner (8.94 to
7.33 dB at tt and code 8, trim bench of the first sign-off run). The trimmed
gain at the slow corner and 85 C is 7.04 dB against the 7 dB limit, so this
margin is small. The temperature coefficient has not been split into its
parts yet. The quad's switching sharpness and the transconductor's 1/gm both
scale with kT/q and are the likely main terms.

The gm bias diode is one npn13G2 instance, and the fixed-seed mismatch run
at tt shows a sigma of 3.3 % in I_gm and 4.7 % in I_q (op_gm_ma and iq_ma
over 10 samples of the conv bench). The I_q budget is 5 %, so this is to be
reduced with the corners and mismatch work.

At the slow corner (3.0 V, -40 C) the LO common-mode chain carries only
43 uA (bias bench), against 94 uA at tt. Its diodes then sit about 45 mV
below the quad's V_BE, so the quad emitter node is low and the split is
0.84 V (gm) against 0.92 V (quad). Both keep well clear of saturation, and
the Vce row is judged at 3.6 V, where the chain carries 156 uA at the fast
corner. The chain is to be checked again in the crossings run.
