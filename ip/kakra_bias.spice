* ============================================================================
* kakra_bias.spice      mirrors from iref, tail source and vdd-referred levels
* ============================================================================

.subckt kakra_bias iref vbgm vgp locm tail vdd gnd

* reference, 100 uA
* Every NMOS on the iref line is drawn at L 4 um and the same W/L, so that
* Vt mismatch stays near 1 mV and no mirror ratio depends on L.
XMN0 iref iref gnd gnd sg13_hv_nmos w=16u l=4u ng=8 as=3.4p ad=3.4p ps=22.8u pd=22.8u
XCN iref gnd cap_cmim w=25.8u l=25.8u             $ 1 pF

* tail reference line, 100 uA into a 1/60 replica of the tail
* The tail is drawn at L 1 um, because at the iref line's L 4 um the same
* saturation voltage would take about 14,000 um of width.
XMN1 pfeed iref gnd gnd sg13_hv_nmos w=16u l=4u ng=8 as=3.4p ad=3.4p ps=22.8u pd=22.8u
XMP0 pfeed pfeed vdd vdd sg13_hv_pmos w=16u l=2u ng=4 as=3.4p ad=3.4p ps=20.8u pd=20.8u
XMP1 vgt pfeed vdd vdd sg13_hv_pmos w=16u l=2u ng=4 as=3.4p ad=3.4p ps=20.8u pd=20.8u
XMTR vgt vgt str gnd sg13_hv_nmos w=60u l=1u ng=6 as=12.6p ad=12.6p ps=84u pd=84u
XRTR str gnd gnd rppd w=1u l=3.265u              $ 909 ohm, 7.5 tail-unit resistors
XCT vgt gnd cap_cmim w=36.5u l=36.5u             $ 2 pF

* tail, 6.0 mA in eight units
* The drain takes what the supply leaves above the stack, 0.46 V at slow
* and 3.0 V, 1.24 V at fast, -40 C and 3.6 V. The source resistors double
* the units' output resistance.
XMT1 tail vgt st1 gnd sg13_hv_nmos w=450u l=1u ng=45 as=94p ad=94p ps=630u pd=630u
XMT2 tail vgt st2 gnd sg13_hv_nmos w=450u l=1u ng=45 as=94p ad=94p ps=630u pd=630u
XMT3 tail vgt st3 gnd sg13_hv_nmos w=450u l=1u ng=45 as=94p ad=94p ps=630u pd=630u
XMT4 tail vgt st4 gnd sg13_hv_nmos w=450u l=1u ng=45 as=94p ad=94p ps=630u pd=630u
XMT5 tail vgt st5 gnd sg13_hv_nmos w=450u l=1u ng=45 as=94p ad=94p ps=630u pd=630u
XMT6 tail vgt st6 gnd sg13_hv_nmos w=450u l=1u ng=45 as=94p ad=94p ps=630u pd=630u
XMT7 tail vgt st7 gnd sg13_hv_nmos w=450u l=1u ng=45 as=94p ad=94p ps=630u pd=630u
XMT8 tail vgt st8 gnd sg13_hv_nmos w=450u l=1u ng=45 as=94p ad=94p ps=630u pd=630u
XRT1 st1 gnd gnd rppd w=4u l=1.6u                $ 121 ohm
XRT2 st2 gnd gnd rppd w=4u l=1.6u
XRT3 st3 gnd gnd rppd w=4u l=1.6u
XRT4 st4 gnd gnd rppd w=4u l=1.6u
XRT5 st5 gnd gnd rppd w=4u l=1.6u
XRT6 st6 gnd gnd rppd w=4u l=1.6u
XRT7 st7 gnd gnd rppd w=4u l=1.6u
XRT8 st8 gnd gnd rppd w=4u l=1.6u

* injection gate, a 1/13 replica of one PMOS
* The replica's sink is 1.1 copies of the tail reference, for 1.43 mA a
* side. I_inj and the tail then share one mirror chain and one Vds swing
* with vdd, so I_q follows the tail in proportion, and the sink keeps out
* of its knee where vgp is lowest (slow, 85 C, 3.0 V).
XMN2 vgp vgt sti gnd sg13_hv_nmos w=66u l=1u ng=6 as=13.86p ad=13.86p ps=92u pd=92u
XRN2 sti gnd gnd rppd w=1u l=2.925u              $ 826 ohm
XMPI vgp vgp srci vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRPI vdd srci gnd rppd w=0.5u l=6.3u             $ 3.3 kohm, 13 x 250 ohm, the replica's higher Vds included
XCP vgp vdd cap_cmim w=36.5u l=36.5u             $ 2 pF

* LO common mode and gm base, referred down from vdd
* R_a and R_b take RL's mix of rppd and rsil, so both levels follow the
* load node over temperature and resistor corner. locm sits about 0.2 V
* above the load node, and xlev a further I_c R_b above locm. The diode
* drops vbgm one V_BE below xlev, which holds the gm's collector-base
* voltage near -I_c R_b and leaves the rest of the supply to the tail.
XRA1 vdd la gnd rppd w=1u l=2.6u                 $ 738 ohm
XRA2 la xlev gnd rsil w=0.5u l=52u               $ 718 ohm
XRB1 xlev lb gnd rppd w=1u l=2.41u               $ 700 ohm
XRB2 lb locm gnd rsil w=0.5u l=48.6u             $ 676 ohm
XMN3 locm iref gnd gnd sg13_hv_nmos w=32u l=4u ng=16 as=6.8p ad=6.8p ps=45.6u pd=45.6u $ I_c, 200 uA
XCL locm gnd cap_cmim w=36.5u l=36.5u            $ 2 pF
XQD xlev xlev vbgm gnd npn13G2 Nx=1
XMN4 vbgm iref gnd gnd sg13_hv_nmos w=32u l=4u ng=16 as=6.8p ad=6.8p ps=45.6u pd=45.6u $ I_d, 200 uA
XCB vbgm gnd cap_cmim w=36.5u l=36.5u            $ 2 pF

.ends kakra_bias
