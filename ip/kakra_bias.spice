* ============================================================================
* kakra_bias.spice      mirrors from iref and the LO common mode
* ============================================================================

.subckt kakra_bias iref vbgm vgp locm vdd gnd

* reference, 2 units of 50 uA
XMN0 iref iref gnd gnd sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XCN iref gnd cap_cmim w=25.8u l=25.8u             $ 1 pF

* gm base bias
* The diode matches one gm instance in current density and RE drop, and is
* fed 400 uA so that the gm base current moves I_gm little.
XMN1 pfeed iref gnd gnd sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMP0 pfeed pfeed vdd vdd sg13_hv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMP1 vbgm pfeed vdd vdd sg13_hv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XQB vbgm vbgm eb gnd npn13G2 Nx=1
XRB eb gnd gnd rppd w=2u l=2.6u                  $ 375 ohm, 7.5 x Re
XCB vbgm gnd cap_cmim w=36.5u l=36.5u            $ 2 pF

* injection gate, a 1/13 replica of one PMOS
XMN2 vgp iref gnd gnd sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMPI vgp vgp srci vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRPI vdd srci gnd rppd w=0.5u l=10.2u            $ 5.35 kohm, 13 x 370 ohm less the replica's higher Vds
XCP vgp vdd cap_cmim w=36.5u l=36.5u             $ 2 pF

* LO common mode
* The chain gives (vdd + 2 V_BE - I_sink R)/2. I_sink R replicates
* V_RL - V_Re from rppd and iref, so the gm and quad split the remainder
* equally at any supply, sheet resistance or current.
XRX1 vdd locm gnd rppd w=1u l=19u                $ 5 kohm
XQL1 locm locm lm1 gnd npn13G2 Nx=1
XRX2 lm1 lm2 gnd rppd w=1u l=19u
XQL2 lm2 lm2 gnd gnd npn13G2 Nx=1
XMN3 locm iref gnd gnd sg13_hv_nmos w=6u l=1u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XCL locm gnd cap_cmim w=36.5u l=36.5u            $ 2 pF

.ends kakra_bias
