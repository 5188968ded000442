KAKRA conv: conversion gain, LO leakage, power and quad current at 12.2 GHz
* ============================================================================
* conv.sp        conversion testbench, mid code, 12.2 GHz
* ============================================================================

.include $ROOT/ip/kakra_core.spice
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
Vlop  los_p 0 sin(0  0.1778 {12.2e9 - if_mhz*1e6})
Vlon  los_n 0 sin(0 -0.1778 {12.2e9 - if_mhz*1e6})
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

* IF mode pin, 0 V for the 100 MHz IF and vdd for the 1 GHz IF
Vsel  selset 0 {ifsel_v}
Rsel  selset ifsel 1k

XDUT rf_p rf_n lo_p lo_n if_p if_n trim0 trim1 trim2 trim3 ifsel iref vdd 0 kakra_mixer

.options method=gear reltol=1e-4

.param if_mhz=100
.param ifsel_v={if_mhz == 1000 ? vdd : 0}

.control
set num_threads=1

* operating point
op
let em_v = v(xdut.xcore.em_p)
let load_v = v(xdut.load_p)
let locm_v = v(xdut.locm)
echo "op_em_v = $&em_v"
echo "op_load_v = $&load_v"
echo "op_locm_v = $&locm_v"

* conversion
save v(if_p) v(if_n) v(vdd) i(vdd) v(xdut.base_p) v(xdut.base_n) v(xdut.load_p) v(xdut.load_n)
tran 1p 15n 0 1p
set wr_singlescale
set wr_vecnames
wrdata conv.dat v(if_p) v(if_n) v(vdd) i(vdd) v(xdut.base_p) v(xdut.base_n) v(xdut.load_p) v(xdut.load_n)
.endc

.end
