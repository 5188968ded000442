KAKRA model: the fitted Verilog-A model across the band, two-tone, code and noise
* ============================================================================
* model.sp       Verilog-A model testbench
* ============================================================================

* The model card is written by the fit into the run folder.
.include kakra_fitted.mod

* supply and reference
Vdd   vdd 0 {vdd}
Iref  vdd iref 100u

* RF, two tones in series, EMF per side
Vrfp1 rfs_p  rfs_p1 dc 0 ac 1     sin(0  3.162m 12.2G)
Vrfp2 rfs_p1 0      dc 0          sin(0  0      12.22G)
Vrfn1 rfs_n  rfs_n1 dc 0 ac 1 180 sin(0 -3.162m 12.2G)
Vrfn2 rfs_n1 0      dc 0          sin(0  0      12.22G)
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
Rt0   tset0 trim0 1k noisy=0
Rt1   tset1 trim1 1k noisy=0
Rt2   tset2 trim2 1k noisy=0
Rt3   tset3 trim3 1k noisy=0

* IF mode pin, 0 V for the 100 MHz IF and vdd for the 1 GHz IF
Vsel  selset 0 {ifsel_v}
Rsel  selset ifsel 1k noisy=0

NMIX rf_p rf_n lo_p lo_n if_p if_n trim0 trim1 trim2 trim3 ifsel iref vdd 0 kakra_fitted

.options method=gear reltol=1e-4

.param if_mhz=100
.param ifsel_v={if_mhz == 1000 ? vdd : 0}
.csparam if_hz={if_mhz*1e6}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(vdd)

* conversion gain across the band, -40 dBm
foreach mhz 11700 11900 12200 12500 12700
  let f_rf = $mhz*1e6
  let f_lo = f_rf - const.if_hz
  alter @vrfp1[sin] = [ 0  3.162m $&f_rf ]
  alter @vrfn1[sin] = [ 0 -3.162m $&f_rf ]
  alter @vlop[sin] = [ 0  0.1778 $&f_lo ]
  alter @vlon[sin] = [ 0 -0.1778 $&f_lo ]
  tran 1p 15n 0 1p
  wrdata model_band_{$mhz}.dat v(if_p) v(if_n)
  destroy
end

* two tones 20 MHz apart, EMF per side and tone
* Every tone and the LO sit on a 20 MHz grid, so the 50 ns window holds
* whole cycles of each in both IF modes.
* The trim branches settle with up to 18 ns after the tones start, and their
* skirt reaches the IM3 bins, so the window is 100 to 150 ns.
foreach mhz 11700 11900 12200 12500 12700
  foreach level 10m 17.8m 31.6m
    let f_rf = $mhz*1e6
    let f_two = f_rf + 20e6
    let f_lo = f_rf - const.if_hz
    alter @vrfp1[sin] = [ 0  $level $&f_rf ]
    alter @vrfn1[sin] = [ 0 -$level $&f_rf ]
    alter @vrfp2[sin] = [ 0  $level $&f_two ]
    alter @vrfn2[sin] = [ 0 -$level $&f_two ]
    alter @vlop[sin] = [ 0  0.1778 $&f_lo ]
    alter @vlon[sin] = [ 0 -0.1778 $&f_lo ]
    tran 1p 150n 99n 1p
    wrdata model_twotone_{$mhz}_{$level}.dat v(if_p) v(if_n)
    destroy
  end
end

* gain step against code, LO held by a DC level
alter vlop dc = 0.5
alter vlon dc = -0.5
destroy all
op
let supply_now = v(vdd)
set supply = "$&supply_now"
setplot const
echo "code gain" > model_steps.txt
let code = 0
while code < 16
  let level0 = $supply*(code - 2*floor(code/2))
  let level1 = $supply*(floor(code/2) - 2*floor(code/4))
  let level2 = $supply*(floor(code/4) - 2*floor(code/8))
  let level3 = $supply*floor(code/8)
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  alter vt3 dc = $&level3
  ac lin 1 $&const.if_hz $&const.if_hz
  let gain = mag(v(if_p) - v(if_n))
  echo "$&const.code $&gain" >> model_steps.txt
  setplot const
  let code = code + 1
end

* noise at mid code, LO held
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = $supply
destroy all
save all
noise v(if_p,if_n) vrfp1 lin 1 $&const.if_hz $&const.if_hz 1
setplot noise1
print all > model_noise.txt
.endc

.end
