KAKRA noise: DSB noise figure estimate on the block chain
* ============================================================================
* noise.sp       noise testbench, quad held by a DC offset
* ============================================================================

* The LO pins are AC-coupled, so a DC level there never switches the quad.
* The chain is therefore built here from its blocks, with each quad base fed
* by its own half of the LO coupling, and the feed common mode moved by a DC
* offset. Offset zero with the LO tones on is the mixer itself, which gives
* the conversion gain and the LO amplitude at the quad bases.

.include $ROOT/ip/kakra_core.spice

* supply and reference
Vdd   vdd 0 {vdd}
Iref  vdd iref 100u

* RF, -40 dBm available from 50 ohm differential
Vrfp  rfs_p 0 dc 0 ac 1 sin(0  3.162m 12.2G)
Vrfn  rfs_n 0 dc 0 sin(0 -3.162m 12.2G)
Rrfp  rfs_p rf_p 25
Rrfn  rfs_n rf_n 25

* LO, -5 dBm available from 50 ohm differential
Vlop  los_p 0 dc 0 sin(0  0.1778 {12.2e9 - if_mhz*1e6})
Vlon  los_n 0 dc 0 sin(0 -0.1778 {12.2e9 - if_mhz*1e6})
Rlop  los_p lo_p 25
Rlon  los_n lo_n 25

* IF load, noiseless as the instrument's own noise is no part of the mixer
Rif   if_p if_n 50 noisy=0

* trim pins, mid code 8
Vt0   tset0 0 0
Vt1   tset1 0 0
Vt2   tset2 0 0
Vt3   tset3 0 {vdd}
Rt0   tset0 trim0 1k
Rt1   tset1 trim1 1k
Rt2   tset2 trim2 1k
Rt3   tset3 trim3 1k

* block chain, as in the top level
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

* unused halves of the LO coupling, terminated as the LO source
Rsparep lo_spare_p 0 25 noisy=0
Rsparen lo_spare_n 0 25 noisy=0

* IF node drive for its pole, off but in the pole runs
Ipolep load_p 0 dc 0 ac 0
Ipolen load_n 0 dc 0 ac 0 180

* quad base offset, half on each side
Voffp locm_p locm dc 0
Voffn locm locm_n dc 0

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
.csparam if_mhz_run={if_mhz}
.csparam vdd_run={vdd}

.control
set num_threads=1

* IF mode
* Only the 100 MHz and 1 GHz IFs are built, so another mode stops the run.
if (if_mhz_run ne 100) and (if_mhz_run ne 1000)
  echo "Error: IF of $&if_mhz_run MHz asked for, only 100 and 1000 MHz are built"
  quit 1
end
echo "bench_if_mhz = $&if_mhz_run"
set wr_singlescale
set wr_vecnames

* IF and the two RF sidebands of the LO
let f_if = if_mhz_run*1e6
let f_lsb = 12.2e9 - 2*f_if
let f_usb = 12.2e9

* switched run, 0.2 V differential at the quad bases
alter voffp dc = 0.1
alter voffn dc = 0.1
noise v(if_p,if_n) vrfp lin 1 $&const.f_if $&const.f_if 1
setplot noise1
print all > noise_switched_if.txt
destroy all
noise v(load_p,load_n) vrfp lin 1 $&const.f_lsb $&const.f_lsb 1
setplot noise1
print all > noise_switched_lsb.txt
destroy all
noise v(load_p,load_n) vrfp lin 1 $&const.f_usb $&const.f_usb 1
setplot noise1
print all > noise_switched_usb.txt
destroy all

* IF node impedance with the quad switched, codes 0, 8 and 15
alter @ipolep[acmag] = 1
alter @ipolen[acmag] = 1
alter vt3 dc = 0
ac dec 40 10e6 10e9
wrdata node_code00.txt mag(v(load_p)-v(load_n))
destroy all
alter vt3 dc = $&vdd_run
ac dec 40 10e6 10e9
wrdata node_code08.txt mag(v(load_p)-v(load_n))
destroy all
alter vt0 dc = $&vdd_run
alter vt1 dc = $&vdd_run
alter vt2 dc = $&vdd_run
ac dec 40 10e6 10e9
wrdata node_code15.txt mag(v(load_p)-v(load_n))
destroy all
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter @ipolep[acmag] = 0
alter @ipolen[acmag] = 0

* balanced run
alter voffp dc = 0
alter voffn dc = 0
noise v(if_p,if_n) vrfp lin 1 $&const.f_if $&const.f_if 1
setplot noise1
print all > noise_balanced_if.txt
destroy all

* mixer run, balanced feeds
save v(if_p) v(if_n) v(quad_p) v(quad_n)
tran 1p 15n 0 1p
wrdata noise_tran.dat v(if_p) v(if_n) v(quad_p) v(quad_n)
.endc

.end
