* ============================================================================
* kakra_quad.spice      npn13G2 switching quad
* ============================================================================

.subckt kakra_quad em_p em_n lo_p lo_n if_p if_n gnd

* Each device is two Nx 1 instances, 0.79 mA mean and 1.57 mA peak, well
* under the 2.25 mA knee of one instance.

* pair on em_p
XQ3A if_p lo_p em_p gnd npn13G2 Nx=1
XQ3B if_p lo_p em_p gnd npn13G2 Nx=1
XQ4A if_n lo_n em_p gnd npn13G2 Nx=1
XQ4B if_n lo_n em_p gnd npn13G2 Nx=1

* pair on em_n
XQ5A if_p lo_n em_n gnd npn13G2 Nx=1
XQ5B if_p lo_n em_n gnd npn13G2 Nx=1
XQ6A if_n lo_p em_n gnd npn13G2 Nx=1
XQ6B if_n lo_p em_n gnd npn13G2 Nx=1

.ends kakra_quad
