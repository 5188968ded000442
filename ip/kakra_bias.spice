* ============================================================================
* kakra_bias.spice      mirrors from iref and the LO common mode
* ============================================================================

.subckt kakra_bias iref vbgm vgp locm vdd gnd

* reference, 100 uA
* Every NMOS on the iref line is drawn at L 4 um and the same W/L, so that
* Vt mismatch stays near 1 mV and no mirror ratio depends on L.
XMN0 iref iref gnd gnd sg13_hv_nmos w=16u l=4u ng=8 as=3.4p ad=3.4p ps=22.8u pd=22.8u
XCN iref gnd cap_cmim w=25.8u l=25.8u             $ 1 pF

* gm base bias
* Three diode instances average three area draws. Each carries 333 uA,
* near the transconductor's 375 uA per emitter unit, and the 1.0 mA feed
* keeps the gm base current from moving I_gm.
XMN1 pfeed iref gnd gnd sg13_hv_nmos w=16u l=4u ng=8 as=3.4p ad=3.4p ps=22.8u pd=22.8u
XMP0 pfeed pfeed vdd vdd sg13_hv_pmos w=16u l=2u ng=4 as=3.4p ad=3.4p ps=20.8u pd=20.8u
XMP1 vbgm pfeed vdd vdd sg13_hv_pmos w=160u l=2u ng=40 as=34p ad=34p ps=208u pd=208u
XQB1 vbgm vbgm eb1 gnd npn13G2 Nx=1
XQB2 vbgm vbgm eb2 gnd npn13G2 Nx=1
XQB3 vbgm vbgm eb3 gnd npn13G2 Nx=1
XRB1 eb1 gnd gnd rppd w=2u l=3.35u                $ 470 ohm, the Re drop at 333 uA
XRB2 eb2 gnd gnd rppd w=2u l=3.35u
XRB3 eb3 gnd gnd rppd w=2u l=3.35u
XCB vbgm gnd cap_cmim w=36.5u l=36.5u            $ 2 pF

* injection gate, a 1/13 replica of one PMOS
XMN2 vgp iref gnd gnd sg13_hv_nmos w=16u l=4u ng=8 as=3.4p ad=3.4p ps=22.8u pd=22.8u
XMPI vgp vgp srci vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRPI vdd srci gnd rppd w=0.5u l=9.8u             $ 5.1 kohm, 13 x 370 ohm less the replica's higher Vds
XCP vgp vdd cap_cmim w=36.5u l=36.5u             $ 2 pF

* LO common mode
* The chain gives (vdd + 2 V_BE - I_sink R)/2. I_sink R replicates
* V_RL - V_Re, so the gm and quad split the remainder evenly at any supply,
* sheet resistance or current. R is 55 % rsil, the share that follows
* V_RL - V_Re over temperature. It is set 6 % above the first cut's
* 5 kohm, so that the gm and quad reach about the same highest Vce at 3.6 V
* and -40 C in the worst mismatch sample. The quad needs the extra room,
* because with the LO still its area mismatch lifts one load node.
XRX1 vdd lx1 gnd rppd w=1u l=8.93u               $ 2.4 kohm
XRY1 lx1 locm gnd rsil w=0.5u l=217u             $ 2.9 kohm
XQL1 locm locm lm1 gnd npn13G2 Nx=1
XRX2 lm1 lx2 gnd rppd w=1u l=8.93u
XRY2 lx2 lm2 gnd rsil w=0.5u l=217u
XQL2 lm2 lm2 gnd gnd npn13G2 Nx=1
XMN3 locm iref gnd gnd sg13_hv_nmos w=24u l=4u ng=12 as=5.1p ad=5.1p ps=34.2u pd=34.2u
XCL locm gnd cap_cmim w=36.5u l=36.5u            $ 2 pF

.ends kakra_bias
