* ============================================================================
* kakra_rfin.spice      RF input network, DC block, coil and shunt match
* ============================================================================

.subckt kakra_rfin rf_p rf_n base_p base_n vbias gnd

* DC blocks
XC1 rf_p blk_p cap_cmim w=36.5u l=36.5u          $ 2 pF, 6.5 ohm at 12.2 GHz
XC2 rf_n blk_n cap_cmim w=36.5u l=36.5u

* input coil, Q 10 at 12.2 GHz
* The kit has no inductor model, so the coil is a lumped L with its loss as a
* series resistor (omega L / 10).
L1 blk_p coil_p 120p                             $ cancels the DC block and base capacitance
R1 coil_p base_p 0.92                            $ 2 pi 12.2G x 120p / 10
L2 blk_n coil_n 120p
R2 coil_n base_n 0.92

* shunt match to the base bias centre tap
XR3 base_p vbias gnd rppd w=8u l=0.5u            $ 25 ohm, 50 ohm differential
XR4 base_n vbias gnd rppd w=8u l=0.5u

.ends kakra_rfin
