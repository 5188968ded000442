KAKRA twotone: fundamental and third-order products of two RF tones
* ============================================================================
* twotone.sp     two-tone intermodulation testbench, mid code
* ============================================================================

.include $ROOT/ip/kakra_core.spice
.include $ROOT/ip/kakra_mixer.spice

* supply and reference
Vdd   vdd 0 {vdd}
Iref  vdd iref 100u

* RF, two tones 20 MHz apart from 50 ohm differential
* tone_v is the peak of each tone on each side, half the differential EMF,
* and is set for every input level by the bench (17.78m is -25 dBm a tone).
.param tone_v = 17.78m
Vrap  rfs_p rfa_p sin(0 {tone_v} 12.2G)
Vrbp  rfa_p 0     sin(0 {tone_v} 12.22G)
Vran  rfs_n rfa_n sin(0 {-tone_v} 12.2G)
Vrbn  rfa_n 0     sin(0 {-tone_v} 12.22G)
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

* every tone on a 20 MHz grid, 50 ns window after 100 ns
* The trim branch that is on at mid code (1.8 kohm, 8 pF) rings down with a
* time constant near 18 ns when the tones start. Its tail leaks into the IM3
* bins, so the window starts at 100 ns instead of the usual 5 ns.
save v(if_p) v(if_n)
tran 1p 150n 0 1p
set wr_singlescale
set wr_vecnames
wrdata twotone.dat v(if_p) v(if_n)
.endc

.end
