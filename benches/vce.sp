KAKRA vce: device stress of every npn13G2 and HV MOS under drive
* ============================================================================
* vce.sp         device stress testbench, 4 ns under RF and LO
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

* trim pins, code 15
* Every switch is on, so its gate sees the highest divided pin voltage.
Vt0   tset0 0 {vdd}
Vt1   tset1 0 {vdd}
Vt2   tset2 0 {vdd}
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
.csparam if_mhz_run={if_mhz}

.control
set num_threads=1

* IF mode
* Only the 100 MHz and 1 GHz IFs are built, so another mode stops the run.
if (if_mhz_run ne 100) and (if_mhz_run ne 1000)
  echo "Error: IF of $&if_mhz_run MHz asked for, only 100 and 1000 MHz are built"
  quit 1
end
echo "bench_if_mhz = $&if_mhz_run"
listing e > flat.txt
tran 1p 4n 0 1p
write vce.raw
.endc

.end
