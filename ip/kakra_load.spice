* ============================================================================
* kakra_load.spice      IF loads with the differential 4-bit trim array
* ============================================================================

.subckt kakra_load if_p if_n trim0 trim1 trim2 trim3 ifsel vdd gnd

* loads, 637 ohm and 1.0 V at 1.57 mA and 27 C
* Half of RL is rsil, so RL rises 21 % from -40 to 85 C and the load
* cancels most of the buffer's and transconductor's loss of gain. The rsil
* is 2 um wide for its 2 mA/um current rating.
XRL1 vdd rl_p gnd rppd w=2u l=2.24u              $ 324 ohm
XRS1 rl_p if_p gnd rsil w=2u l=89.1u             $ 313 ohm
XRL2 vdd rl_n gnd rppd w=2u l=2.24u
XRS2 rl_n if_n gnd rsil w=2u l=89.1u

* C_IF and the mode branch, on in the 100 MHz mode
* Both sit between the two sides with their switches at the midpoint, as
* the trim array does, so the off state loads each node only through a
* small junction. C_IF shunts the LO. The mode branch takes the 100 MHz
* gain down to that of the 1 GHz mode.
XC1 if_p cif_p cap_cmim w=18.2u l=18.2u          $ 0.5 pF, 28 ohm at the LO
XC2 if_n cif_n cap_cmim w=18.2u l=18.2u
XMC cif_p mode_gate cif_n gnd sg13_hv_nmos w=12.8u l=0.6u ng=2 as=4.352p ad=2.432p ps=26.96u pd=13.56u $ 160 ohm, 80 ohm a side
XPC1 cif_p gnd gnd rhigh w=0.5u l=40u            $ 130 kohm, short for its own capacitance
XPC2 cif_n gnd gnd rhigh w=0.5u l=40u
XWC1 cif_p gnd cparasitic c=5.6f                 $ estimated bottom-plate load
XWC2 cif_n gnd cparasitic c=5.6f
XRMP if_p midm_p gnd rppd w=0.5u l=4.85u         $ 2.5 kohm a side
XRMN if_n midm_n gnd rppd w=0.5u l=4.85u
XMM midm_p mode_switch midm_n vdd sg13_hv_pmos w=24u l=0.4u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* mode gates
* mode_gate is 0.85 vdd in the 100 MHz mode and near 0 V in the 1 GHz
* mode. The pin's divider pulls a floating ifsel to the 100 MHz mode.
XRTS ifsel sel_gate gnd rppd w=0.5u l=29u        $ 15 kohm
XRBS sel_gate gnd gnd rppd w=0.5u l=166u         $ 85 kohm
XMI mode_gate sel_gate gnd gnd sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU vdd mode_gate gnd rhigh w=0.5u l=51u         $ 150 kohm, 22 uA in the 1 GHz mode
XRD mode_gate gnd gnd rhigh w=0.5u l=289u        $ 850 kohm
XMJ mode_switch mode_gate mode_source gnd sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRJU vdd mode_switch gnd rhigh w=0.5u l=51u      $ 150 kohm
XRJD mode_switch gnd gnd rhigh w=0.5u l=289u     $ 850 kohm
XRJS mode_source gnd gnd rhigh w=0.5u l=5.6u     $ 16.5 kohm, low level 0.1 vdd

* trim pins to switch gates
XB0 trim0 switch0 vdd gnd kakra_trim_driver
XB1 trim1 switch1 vdd gnd kakra_trim_driver
XB2 trim2 switch2 vdd gnd kakra_trim_driver
XB3 trim3 switch3 vdd gnd kakra_trim_driver

* trim array, load_p to load_n, switch at the midpoint
* The midpoint is the differential IF's virtual ground and sits at the load
* nodes' common level, so no branch needs a series capacitor.
XR0P if_p mid0_p gnd rppd w=0.5u l=33.14u        $ 17.0 kohm a side
XR0N if_n mid0_n gnd rppd w=0.5u l=33.14u
XM0 mid0_p switch0 mid0_n vdd sg13_hv_pmos w=7u l=0.4u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XR1P if_p mid1_p gnd rppd w=0.5u l=16.43u        $ 8.5 kohm
XR1N if_n mid1_n gnd rppd w=0.5u l=16.43u
XM1 mid1_p switch1 mid1_n vdd sg13_hv_pmos w=14u l=0.4u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
XR2P if_p mid2_p gnd rppd w=0.5u l=8.08u         $ 4.24 kohm
XR2N if_n mid2_n gnd rppd w=0.5u l=8.08u
XM2 mid2_p switch2 mid2_n vdd sg13_hv_pmos w=28u l=0.4u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u
XR3P if_p mid3_p gnd rppd w=0.5u l=3.9u          $ 2.12 kohm
XR3N if_n mid3_n gnd rppd w=0.5u l=3.9u
XM3 mid3_p switch3 mid3_n vdd sg13_hv_pmos w=56u l=0.4u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u $ 10 % of its branch at ss, 3.0 V, 85 C

.ends kakra_load

* ----------------------------------------------------------------------------
* switch driver: pin divider and inverter, low level 0.1 vdd
* ----------------------------------------------------------------------------

* The low level keeps a PMOS under its 3.3 V gate rating when the core is
* unbiased and its load nodes sit at vdd. The high level of 0.85 vdd keeps
* the inverter's gate-drain voltage under the same rating. A floating pin
* leaves the gate high, so the branch is off and the pin reads as code 0.
.subckt kakra_trim_driver pin switch vdd gnd
XRT pin gate gnd rppd w=0.5u l=29u               $ 15 kohm
XRB gate gnd gnd rppd w=0.5u l=166u              $ 85 kohm, 0.85 of the pin
XMI switch gate source gnd sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRU vdd switch gnd rhigh w=0.5u l=51u            $ 150 kohm
XRD switch gnd gnd rhigh w=0.5u l=289u           $ 850 kohm, high level 0.85 vdd
XRS source gnd gnd rhigh w=0.5u l=5.6u           $ 16.5 kohm, low level 0.1 vdd
.ends kakra_trim_driver
