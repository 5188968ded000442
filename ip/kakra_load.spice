* ============================================================================
* kakra_load.spice      IF loads with the AC-coupled 4-bit trim array
* ============================================================================

.subckt kakra_load if_p if_n trim0 trim1 trim2 trim3 ifsel vdd gnd

* loads, 589 ohm and 1.0 V at 1.7 mA and 27 C
* Half of RL is rsil, so RL rises 21 % from -40 to 85 C and the load
* cancels most of the buffer's and transconductor's loss of gain. The rsil
* is 2 um wide for its 2 mA/um current rating.
XRL1 vdd rl_p gnd rppd w=2u l=2.04u              $ 299 ohm
XRS1 rl_p if_p gnd rsil w=2u l=82.4u             $ 290 ohm
XRL2 vdd rl_n gnd rppd w=2u l=2.04u
XRS2 rl_n if_n gnd rsil w=2u l=82.4u

* C_IF and the mode branch, on in the 100 MHz mode
* C_IF shunts the LO. The mode branch takes the 100 MHz gain down to that
* of the 1 GHz mode, where C_IF and the branch are off.
XC1 if_p cif_p cap_cmim w=18.2u l=18.2u          $ 0.5 pF
XC2 if_n cif_n cap_cmim w=18.2u l=18.2u
XCM1 if_p mode_p cap_cmim w=44.7u l=44.7u        $ 3 pF
XCM2 if_n mode_n cap_cmim w=44.7u l=44.7u
XRM1 mode_p cif_p gnd rppd w=0.5u l=1.9u          $ 1.1 kohm, with C_M 0.6 dB off the 100 MHz gain
XRM2 mode_n cif_n gnd rppd w=0.5u l=1.9u
XMC1 cif_p mode_gate gnd gnd sg13_hv_nmos w=51.2u l=0.6u ng=8 as=11.65p ad=9.728p ps=67.64u pd=54.24u $ 40 ohm, 24 fF off
XMC2 cif_n mode_gate gnd gnd sg13_hv_nmos w=51.2u l=0.6u ng=8 as=11.65p ad=9.728p ps=67.64u pd=54.24u
XPC1 cif_p gnd gnd rhigh w=0.5u l=40u            $ 130 kohm, short for its own capacitance
XPC2 cif_n gnd gnd rhigh w=0.5u l=40u

* estimated bottom-plate loads of C_IF and the mode branch
* The kit's cmim model leaves the bottom plate's substrate capacitance to
* extraction. Values from the kit's rfcmim formulas, every bottom plate
* turned away from the IF node.
XWC1 cif_p gnd cparasitic c=5.6f
XWC2 cif_n gnd cparasitic c=5.6f
XWM1 mode_p gnd cparasitic c=16.7f
XWM2 mode_n gnd cparasitic c=16.7f

* mode gate, 0.85 vdd in the 100 MHz mode and near 0 V in the 1 GHz mode
* The pin's divider pulls a floating ifsel to the 100 MHz mode.
XRTS ifsel sel_gate gnd rppd w=0.5u l=29u        $ 15 kohm
XRBS sel_gate gnd gnd rppd w=0.5u l=166u         $ 85 kohm
XMI mode_gate sel_gate gnd gnd sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU vdd mode_gate gnd rhigh w=0.5u l=51u         $ 150 kohm, 22 uA in the 1 GHz mode
XRD mode_gate gnd gnd rhigh w=0.5u l=289u        $ 850 kohm

* gate dividers, 0.85 of the pin
* The HV NMOS is rated 3.3 V gate-source, so the gates see 2.55 to 3.06 V.
XRT0 trim0 gate0 gnd rppd w=0.5u l=29u           $ 15 kohm
XRB0 gate0 gnd gnd rppd w=0.5u l=166u            $ 85 kohm
XRT1 trim1 gate1 gnd rppd w=0.5u l=29u
XRB1 gate1 gnd gnd rppd w=0.5u l=166u
XRT2 trim2 gate2 gnd rppd w=0.5u l=29u
XRB2 gate2 gnd gnd rppd w=0.5u l=166u
XRT3 trim3 gate3 gnd rppd w=0.5u l=29u
XRB3 gate3 gnd gnd rppd w=0.5u l=166u

* trim array, side p
XAP if_p gate0 gate1 gate2 gate3 gnd kakra_trim_side
* trim array, side n
XAN if_n gate0 gate1 gate2 gate3 gnd kakra_trim_side

.ends kakra_load

* ----------------------------------------------------------------------------
* one side of the array: branches of 1, 2, 4 and 8 units
* ----------------------------------------------------------------------------

.subckt kakra_trim_side node gate0 gate1 gate2 gate3 gnd

* bit 0
XU0A node m0 u0 gnd kakra_trim_unit
XM0 u0 gate0 gnd gnd sg13_hv_nmos w=6.4u l=0.6u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u $ 1.5 % of the branch at slow, -40 C
XP0 m0 gnd gnd rhigh w=0.5u l=40u               $ 130 kohm, defines the off branch; short for its own capacitance

* bit 1
XU1A node m1 u1 gnd kakra_trim_unit
XU1B node m1 u1 gnd kakra_trim_unit
XM1 u1 gate1 gnd gnd sg13_hv_nmos w=12.8u l=0.6u ng=2 as=4.352p ad=2.432p ps=26.96u pd=13.56u
XP1 m1 gnd gnd rhigh w=0.5u l=40u

* bit 2
XU2A node m2 u2 gnd kakra_trim_unit
XU2B node m2 u2 gnd kakra_trim_unit
XU2C node m2 u2 gnd kakra_trim_unit
XU2D node m2 u2 gnd kakra_trim_unit
XM2 u2 gate2 gnd gnd sg13_hv_nmos w=25.6u l=0.6u ng=4 as=6.784p ad=4.864p ps=40.52u pd=27.12u
XP2 m2 gnd gnd rhigh w=0.5u l=40u

* bit 3
XU3A node m3 u3 gnd kakra_trim_unit
XU3B node m3 u3 gnd kakra_trim_unit
XU3C node m3 u3 gnd kakra_trim_unit
XU3D node m3 u3 gnd kakra_trim_unit
XU3E node m3 u3 gnd kakra_trim_unit
XU3F node m3 u3 gnd kakra_trim_unit
XU3G node m3 u3 gnd kakra_trim_unit
XU3H node m3 u3 gnd kakra_trim_unit
XM3 u3 gate3 gnd gnd sg13_hv_nmos w=51.2u l=0.6u ng=8 as=11.65p ad=9.728p ps=67.64u pd=54.24u
XP3 m3 gnd gnd rhigh w=0.5u l=40u

.ends kakra_trim_side

* ----------------------------------------------------------------------------
* trim unit: 0.35 pF in series with 14.1 kohm and its phase cap
* ----------------------------------------------------------------------------

* The cap faces the IF node, so its bottom plate's substrate load sits in
* front of the resistor. Behind the resistor it would load an off branch
* almost as much as an on one at 1 GHz, and the 1 GHz steps would vanish.
* The phase cap across the resistor gives an on unit the IF node's own
* ratio of susceptance to conductance at 1 GHz. Every code then has the
* same phase, so a resistor corner scales every code's admittance alike
* and the steps do not move with it.
.subckt kakra_trim_unit node mid switch gnd
XC1 node mid cap_cmim w=15.2u l=15.2u            $ 0.35 pF, 4.5 kohm at 100 MHz
XR1 mid switch gnd rppd w=0.5u l=27.5u           $ 14.1 kohm, 1 GHz trim range +1.7 dB
XCP mid switch cap_cmim w=2.4u l=2.4u            $ 9 fF, the node's phase at 1 GHz
XW1 mid gnd cparasitic c=4.6f                    $ estimated bottom-plate load
XW2 switch gnd cparasitic c=1.1f                 $ estimated bottom-plate load of the phase cap
.ends kakra_trim_unit
