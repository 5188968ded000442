* ============================================================================
* kakra_mixer.spice     KAKRA Ku-band downconversion mixer, top level
* ============================================================================

.subckt kakra_mixer rf_p rf_n lo_p lo_n if_p if_n trim0 trim1 trim2 trim3 ifsel iref vdd gnd

XRFIN rf_p rf_n base_p base_n vbgm gnd kakra_rfin
XLOIN lo_p lo_n quad_p quad_n locm gnd kakra_loin
XCORE base_p base_n quad_p quad_n load_p load_n vgp tail vdd gnd kakra_core
XLOAD load_p load_n trim0 trim1 trim2 trim3 ifsel vdd gnd kakra_load
XBUF load_p load_n if_p if_n iref vdd gnd kakra_ifbuf
XBIAS iref vbgm vgp locm tail vdd gnd kakra_bias

* estimated wire loads
XW1 rf_p gnd cparasitic c=20f                    $ pad to DC block
XW2 rf_n gnd cparasitic c=20f
XW3 load_p gnd cparasitic c=25f                  $ core to loads and buffer
XW4 load_n gnd cparasitic c=25f
XW5 if_p gnd cparasitic c=20f
XW6 if_n gnd cparasitic c=20f
XW7 tail gnd cparasitic c=30f                    $ core to tail source

.ends kakra_mixer
