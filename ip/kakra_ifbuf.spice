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

* sinks, 35 times the bias reference, 3.5 mA
XM7 out_p vbn gnd gnd sg13_hv_nmos w=560u l=4u ng=280 as=106.6p ad=106.4p ps=666u pd=666u
XM8 out_n vbn gnd gnd sg13_hv_nmos w=560u l=4u ng=280 as=106.6p ad=106.4p ps=666u pd=666u

.ends kakra_ifbuf
