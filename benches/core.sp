KAKRA core: conversion gain at 12.2 GHz with the drawn core extracted
* ============================================================================
* core.sp        conversion testbench of the mixer around the extracted core
* ============================================================================

* kakra_core comes from the layout; the other blocks are schematics.
.include $ROOT/ip/kakra_rfin.spice
.include $ROOT/ip/kakra_loin.spice
.include $ROOT/ip/kakra_load.spice
.include $ROOT/ip/kakra_ifbuf.spice
.include $ROOT/ip/kakra_bias.spice
.include $ROOT/ip/kakra_mixer.spice

* supply and reference
Vdd   vdd 0 {vdd}
Iref  vdd iref 100u

* RF, -40 dBm available from 50 ohm differential
Vrfp  rfs_p 0 sin(0  3.162m 12.2G)
Vrfn  rfs_n 0 sin(0 -3.162m 12.2G)
Rrfp  rfs_p rf_p 25
Rrfn  rfs_n rf_n 25

* LO, -5 dBm available from 50 ohm differential
Vlop  los_p 0 sin(0  0.1778 12.1G)
Vlon  los_n 0 sin(0 -0.1778 12.1G)
Rlop  los_p lo_p 25
Rlon  los_n lo_n 25

* IF load
Rif   if_p if_n 50

* trim pins, mid code 8
Vt0   tset0 0 0
Vt1   tset1 0 0
Vt2   tset2 0 0
Vt3   tset3 0 {vdd}
Rt0   tset0 trim0 1k
Rt1   tset1 trim1 1k
Rt2   tset2 trim2 1k
Rt3   tset3 trim3 1k

* IF mode pin, 100 MHz IF
Rsel  ifsel 0 1k

XDUT rf_p rf_n lo_p lo_n if_p if_n trim0 trim1 trim2 trim3 ifsel iref vdd 0 kakra_mixer

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(if_p) v(if_n)
tran 1p 15n 0 1p
set wr_singlescale
set wr_vecnames
wrdata core.dat v(if_p) v(if_n)
.endc

.end
