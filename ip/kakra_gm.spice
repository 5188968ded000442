* ============================================================================
* kakra_gm.spice        degenerated npn13G2 transconductor pair
* ============================================================================

.subckt kakra_gm base_p base_n col_p col_n gnd

* Each side is four Nx 2 instances, so four independent area draws average
* the LO-leaking DC imbalance. RE is 14.3 ohm per instance, 3.6 ohm per side.

* side p, 0.75 mA an instance
XQ1A col_p base_p em_p1 gnd npn13G2 Nx=2
XQ1B col_p base_p em_p2 gnd npn13G2 Nx=2
XQ1C col_p base_p em_p3 gnd npn13G2 Nx=2
XQ1D col_p base_p em_p4 gnd npn13G2 Nx=2
XR1A em_p1 gnd gnd rppd w=2u l=1.28u             $ 200 ohm, Re 50 ohm a side
XR1B em_p2 gnd gnd rppd w=2u l=1.28u
XR1C em_p3 gnd gnd rppd w=2u l=1.28u
XR1D em_p4 gnd gnd rppd w=2u l=1.28u

* side n
XQ2A col_n base_n em_n1 gnd npn13G2 Nx=2
XQ2B col_n base_n em_n2 gnd npn13G2 Nx=2
XQ2C col_n base_n em_n3 gnd npn13G2 Nx=2
XQ2D col_n base_n em_n4 gnd npn13G2 Nx=2
XR2A em_n1 gnd gnd rppd w=2u l=1.28u
XR2B em_n2 gnd gnd rppd w=2u l=1.28u
XR2C em_n3 gnd gnd rppd w=2u l=1.28u
XR2D em_n4 gnd gnd rppd w=2u l=1.28u

.ends kakra_gm
