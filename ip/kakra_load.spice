* ============================================================================
* kakra_load.spice      IF loads with the AC-coupled 4-bit trim array
* ============================================================================

.subckt kakra_load if_p if_n trim0 trim1 trim2 trim3 vdd gnd

* loads, 560 ohm and 0.95 V at 1.7 mA and 27 C
* Half of RL is rsil, so RL rises 21 % from -40 to 85 C and the load
* cancels most of the buffer's and transconductor's loss of gain. The rsil
* is 2 um wide for its 2 mA/um current rating.
XRL1 vdd rl_p gnd rppd w=2u l=1.93u              $ 285 ohm
XRS1 rl_p if_p gnd rsil w=2u l=78.3u             $ 275 ohm
XRL2 vdd rl_n gnd rppd w=2u l=1.93u
XRS2 rl_n if_n gnd rsil w=2u l=78.3u

* C_IF, shunts the LO and its leakage
XC1 if_p gnd cap_cmim w=18.2u l=18.2u            $ 0.5 pF
XC2 if_n gnd cap_cmim w=18.2u l=18.2u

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
XU0A node u0 gnd kakra_trim_unit
XM0 u0 gate0 gnd gnd sg13_hv_nmos w=16u l=0.6u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XP0 u0 gnd gnd rhigh w=0.5u l=170u              $ 500 kohm pull-down, defines the off drain

* bit 1
XU1A node u1 gnd kakra_trim_unit
XU1B node u1 gnd kakra_trim_unit
XM1 u1 gate1 gnd gnd sg13_hv_nmos w=32u l=0.6u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XP1 u1 gnd gnd rhigh w=0.5u l=170u

* bit 2
XU2A node u2 gnd kakra_trim_unit
XU2B node u2 gnd kakra_trim_unit
XU2C node u2 gnd kakra_trim_unit
XU2D node u2 gnd kakra_trim_unit
XM2 u2 gate2 gnd gnd sg13_hv_nmos w=64u l=0.6u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
XP2 u2 gnd gnd rhigh w=0.5u l=170u

* bit 3
XU3A node u3 gnd kakra_trim_unit
XU3B node u3 gnd kakra_trim_unit
XU3C node u3 gnd kakra_trim_unit
XU3D node u3 gnd kakra_trim_unit
XU3E node u3 gnd kakra_trim_unit
XU3F node u3 gnd kakra_trim_unit
XU3G node u3 gnd kakra_trim_unit
XU3H node u3 gnd kakra_trim_unit
XM3 u3 gate3 gnd gnd sg13_hv_nmos w=128u l=0.6u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u
XP3 u3 gnd gnd rhigh w=0.5u l=170u

.ends kakra_trim_side

* ----------------------------------------------------------------------------
* trim unit: 14.4 kohm in series with 1 pF
* ----------------------------------------------------------------------------

.subckt kakra_trim_unit node switch gnd
XR1 node mid gnd rppd w=0.5u l=27.9u             $ 14.4 kohm, 0.039 of RL's conductance
XC1 mid switch cap_cmim w=25.8u l=25.8u          $ 1 pF, 1.6 kohm at 100 MHz
.ends kakra_trim_unit
