* ============================================================================
* kakra_core.spice      transconductor, injection pair and quad
* ============================================================================

.subckt kakra_core base_p base_n lo_p lo_n if_p if_n vgp vdd gnd

XGM base_p base_n em_p em_n gnd kakra_gm
XINJ vgp em_p em_n vdd gnd kakra_inject
XQUAD em_p em_n lo_p lo_n if_p if_n gnd kakra_quad

* estimated wire loads
XW1 em_p gnd cparasitic c=15f                    $ emitter node, inside the 100 fF budget
XW2 em_n gnd cparasitic c=15f
XW3 base_p gnd cparasitic c=8f
XW4 base_n gnd cparasitic c=8f
XW5 lo_p gnd cparasitic c=8f
XW6 lo_n gnd cparasitic c=8f
XW7 if_p gnd cparasitic c=8f
XW8 if_n gnd cparasitic c=8f

.ends kakra_core
