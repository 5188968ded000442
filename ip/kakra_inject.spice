* ============================================================================
* kakra_inject.spice    PMOS current injection into the quad emitters
* ============================================================================

.subckt kakra_inject gate inj_p inj_n vdd gnd

* 1.3 mA a side at 1.2 V overdrive, so the drain adds little to the emitter
* node. Thirteen 2 um fingers match the bias replica finger for finger.
XM1 inj_p gate src_p vdd sg13_hv_pmos w=26u l=0.5u ng=13 as=5.24p ad=5.24p ps=33.24u pd=33.24u
XM2 inj_n gate src_n vdd sg13_hv_pmos w=26u l=0.5u ng=13 as=5.24p ad=5.24p ps=33.24u pd=33.24u

* source degeneration, 0.48 V
XR1 vdd src_p gnd rppd w=2u l=2.6u          $ 370 ohm, lowers noise and mismatch
XR2 vdd src_n gnd rppd w=2u l=2.6u

.ends kakra_inject
