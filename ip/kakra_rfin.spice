* ============================================================================
* kakra_rfin.spice      RF input network, DC block, coil and shunt match
* ============================================================================

.subckt kakra_rfin rf_p rf_n base_p base_n vbias gnd

* DC blocks, bottom plates on the pins
XC1 blk_p rf_p cap_cmim w=36.5u l=36.5u          $ 2 pF, 6.5 ohm at 12.2 GHz
XC2 blk_n rf_n cap_cmim w=36.5u l=36.5u
XW1 rf_p gnd cparasitic c=12.9f                  $ estimated bottom-plate load
XW2 rf_n gnd cparasitic c=12.9f

* input coil, Q 10 at 12.2 GHz
* The kit has no inductor model, so the coil is a lumped L with its loss as a
* series resistor (omega L / 10).
L1 blk_p coil_p 120p                             $ cancels the DC block and base capacitance
R1 coil_p base_p 0.92                            $ 2 pi 12.2G x 120p / 10
L2 blk_n coil_n 120p
R2 coil_n base_n 0.92

* shunt match to the base bias centre tap, 25 ohm a side
* Half of each shunt is rsil, whose rise with temperature lifts the base
* drive by about 0.6 dB from -40 to 85 C against the followers' and
* transconductor's loss.
XR3 base_p sh_p gnd rppd w=18u l=0.6u            $ 12.6 ohm
XR5 sh_p vbias gnd rsil w=8u l=13u               $ 12.5 ohm
XR4 base_n sh_n gnd rppd w=18u l=0.6u
XR6 sh_n vbias gnd rsil w=8u l=13u

.ends kakra_rfin
