* ============================================================================
* kakra_inject.spice    PMOS current injection into the quad emitters
* ============================================================================

.subckt kakra_inject gate inj_p inj_n vdd gnd

* 1.43 mA a side at a high overdrive, so the drain adds little to the
* emitter node. Thirteen 2 um fingers match the bias replica finger for
* finger. The overdrive stays high because at 12 GHz the source node's
* capacitance shunts the source resistor, so the channel noise that the
* quad folds down follows the PMOS gm. The Vsd the PMOS needs is kept
* instead by the small source drop.
XM1 inj_p gate src_p vdd sg13_hv_pmos w=26u l=0.5u ng=13 as=5.24p ad=5.24p ps=33.24u pd=33.24u
XM2 inj_n gate src_n vdd sg13_hv_pmos w=26u l=0.5u ng=13 as=5.24p ad=5.24p ps=33.24u pd=33.24u

* source degeneration, 0.36 V
XR1 vdd src_p gnd rppd w=2u l=1.65u         $ 250 ohm, sets the injection mismatch
XR2 vdd src_n gnd rppd w=2u l=1.65u

.ends kakra_inject
