* ============================================================================
* kakra_gm.spice        degenerated npn13G2 pair on the tail source
* ============================================================================

.subckt kakra_gm base_p base_n col_p col_n tail gnd

* Each side is four Nx 2 instances, so four independent area draws average
* the LO-leaking DC imbalance. The kit's internal emitter resistance RE is
* 14.3 ohm an instance, 3.6 ohm a side. Every Re returns to the tail, which
* the differential RF sees as a virtual ground.

* side p, 0.75 mA an instance
XQ1A col_p base_p em_p1 gnd npn13G2 Nx=2
XQ1B col_p base_p em_p2 gnd npn13G2 Nx=2
XQ1C col_p base_p em_p3 gnd npn13G2 Nx=2
XQ1D col_p base_p em_p4 gnd npn13G2 Nx=2
XR1A em_p1 tail gnd rppd w=2u l=1.28u             $ 200 ohm, Re 50 ohm a side
XR1B em_p2 tail gnd rppd w=2u l=1.28u
XR1C em_p3 tail gnd rppd w=2u l=1.28u
XR1D em_p4 tail gnd rppd w=2u l=1.28u

* side n
XQ2A col_n base_n em_n1 gnd npn13G2 Nx=2
XQ2B col_n base_n em_n2 gnd npn13G2 Nx=2
XQ2C col_n base_n em_n3 gnd npn13G2 Nx=2
XQ2D col_n base_n em_n4 gnd npn13G2 Nx=2
XR2A em_n1 tail gnd rppd w=2u l=1.28u
XR2B em_n2 tail gnd rppd w=2u l=1.28u
XR2C em_n3 tail gnd rppd w=2u l=1.28u
XR2D em_n4 tail gnd rppd w=2u l=1.28u

.ends kakra_gm
