* ============================================================================
* kakra_core.spice      transconductor, injection pair and quad
* ============================================================================

.subckt kakra_core base_p base_n lo_p lo_n if_p if_n vgp tail vdd gnd

XGM base_p base_n em_p em_n tail gnd kakra_gm
XINJ vgp em_p em_n vdd gnd kakra_inject
XQUAD em_p em_n lo_p lo_n if_p if_n gnd kakra_quad

.ends kakra_core
