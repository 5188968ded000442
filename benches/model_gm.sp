KAKRA model_gm: transconductor gain, third order and input match, quad held on
* ============================================================================
* model_gm.sp    transconductor testbench for the model fit
* ============================================================================

* The quad is held on by a DC offset at its bases, as in the noise bench, so
* it stays the transconductor's load. The first run puts three small tones
* across the band at once. The later runs sweep the 12.2 GHz tone alone.

.include $ROOT/ip/kakra_core.spice

* supply and reference
Vdd   vdd 0 {vdd}
Iref  vdd iref 100u

* RF tones in series, -40 dBm available each from 50 ohm differential
Vrfp1 rfs_p  rfs_p1 sin(0  3.162m 12.2G)
Vrfp2 rfs_p1 rfs_p2 sin(0  3.162m 11.7G)
Vrfp3 rfs_p2 0      sin(0  3.162m 12.7G)
Vrfn1 rfs_n  rfs_n1 sin(0 -3.162m 12.2G)
Vrfn2 rfs_n1 rfs_n2 sin(0 -3.162m 11.7G)
Vrfn3 rfs_n2 0      sin(0 -3.162m 12.7G)
Rrfp  rfs_p rf_p 25
Rrfn  rfs_n rf_n 25

* LO source terminations, no LO
Rlop  lo_p 0 25
Rlon  lo_n 0 25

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

* block chain, each quad base fed by its own half of the LO coupling
XRFIN  rf_p rf_n base_p base_n vbgm 0 kakra_rfin
XLOINP lo_p lo_spare_n quad_p quad_spare_n locm_p 0 kakra_loin
XLOINN lo_spare_p lo_n quad_spare_p quad_n locm_n 0 kakra_loin
XCORE  base_p base_n quad_p quad_n load_p load_n vgp tail vdd 0 kakra_core
* IF mode pin, 0 V for the 100 MHz IF and vdd for the 1 GHz IF
Vsel  selset 0 {ifsel_v}
Rsel  selset ifsel 1k

XLOAD  load_p load_n trim0 trim1 trim2 trim3 ifsel vdd 0 kakra_load
XBUF   load_p load_n if_p if_n iref vdd 0 kakra_ifbuf
XBIAS  iref vbgm vgp locm tail vdd 0 kakra_bias
Rsparep lo_spare_p 0 25
Rsparen lo_spare_n 0 25

* quad held on, 0.2 V differential at its bases
Voffp locm_p locm dc 0.1
Voffn locm locm_n dc 0.1

* wire loads of the top level
XW1 rf_p 0 cparasitic c=20f
XW2 rf_n 0 cparasitic c=20f
XW3 load_p 0 cparasitic c=25f
XW4 load_n 0 cparasitic c=25f
XW5 if_p 0 cparasitic c=20f
XW6 if_n 0 cparasitic c=20f
XW7 tail 0 cparasitic c=30f

.options method=gear reltol=1e-4

.param if_mhz=100
.param ifsel_v={if_mhz == 1000 ? vdd : 0}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n)

* small signal across the band
tran 1p 12n 0 1p
wrdata gm_band.dat v(rf_p) v(rf_n) gm_p gm_n
destroy

* large signal at 12.2 GHz, EMF amplitude per side
alter @vrfp2[sin] = [ 0 0 11.7G ]
alter @vrfn2[sin] = [ 0 0 11.7G ]
alter @vrfp3[sin] = [ 0 0 12.7G ]
alter @vrfn3[sin] = [ 0 0 12.7G ]
foreach level 100m 178m 316m
  alter @vrfp1[sin] = [ 0  $level 12.2G ]
  alter @vrfn1[sin] = [ 0 -$level 12.2G ]
  tran 1p 12n 0 1p
  wrdata gm_{$level}.dat v(rf_p) v(rf_n) gm_p gm_n
  destroy
end
.endc

.end
