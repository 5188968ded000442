* ============================================================================
* kakra_loin.spice      LO coupling to the quad bases
* ============================================================================

.subckt kakra_loin lo_p lo_n quad_p quad_n locm gnd

* DC blocks, bottom plates on the pins
XC1 quad_p lo_p cap_cmim w=25.8u l=25.8u         $ 1 pF, 13 ohm at 12.1 GHz
XC2 quad_n lo_n cap_cmim w=25.8u l=25.8u
XW1 lo_p gnd cparasitic c=8.4f                   $ estimated bottom-plate load
XW2 lo_n gnd cparasitic c=8.4f

* common-mode feed
XR1 locm quad_p gnd rppd w=0.5u l=3.6u           $ 2 kohm, light load on the LO, 2 mV base-current drop
XR2 locm quad_n gnd rppd w=0.5u l=3.6u

.ends kakra_loin
