* ============================================================================
* kakra_inject.spice    PMOS current injection into the quad emitters
* ============================================================================

.subckt kakra_inject gate inj_p inj_n vdd gnd

* 1.3 mA a side at about 1.0 V overdrive. Thirteen 3 um fingers match the
* bias replica finger for finger. A lower overdrive would leave more Vsd in
* hand, but at 12 GHz the source node's capacitance shunts the 370 ohm, so
* the channel noise that the quad folds down grows with the PMOS gm.
XM1 inj_p gate src_p vdd sg13_hv_pmos w=39u l=0.5u ng=13 as=7.87p ad=7.87p ps=46.24u pd=46.24u
XM2 inj_n gate src_n vdd sg13_hv_pmos w=39u l=0.5u ng=13 as=7.87p ad=7.87p ps=46.24u pd=46.24u

* source degeneration, 0.48 V
XR1 vdd src_p gnd rppd w=2u l=2.6u          $ 370 ohm, lowers the mismatch
XR2 vdd src_n gnd rppd w=2u l=2.6u

.ends kakra_inject
