* ============================================================================
* kakra_ifbuf.spice     emitter-follower IF buffer into 50 ohm
* ============================================================================

.subckt kakra_ifbuf in_p in_n out_p out_n vbn vdd gnd

* followers, r_out about 12 ohm at 3.5 mA
XQ7 col_p in_p out_p gnd npn13G2 Nx=8
XQ8 col_n in_n out_n gnd npn13G2 Nx=8

* collector drop keeps Vce near 1.2 V whatever vdd
XRC1 vdd col_p gnd rppd w=4u l=2.36u             $ 170 ohm, 0.6 V
XRC2 vdd col_n gnd rppd w=4u l=2.36u
XCC1 col_p gnd cap_cmim w=36.5u l=36.5u          $ 2 pF bypass
XCC2 col_n gnd cap_cmim w=36.5u l=36.5u

* sinks, 70 units of the bias reference
XM7 out_p vbn gnd gnd sg13_hv_nmos w=140u l=1u ng=70 as=27.2p ad=26.6p ps=171.2u pd=166.6u
XM8 out_n vbn gnd gnd sg13_hv_nmos w=140u l=1u ng=70 as=27.2p ad=26.6p ps=171.2u pd=166.6u

.ends kakra_ifbuf
