KAKRA s11: differential input match over 11.7 to 12.7 GHz
* ============================================================================
* s11.sp         RF input match, LO held at DC
* ============================================================================

.include $ROOT/ip/kakra_core.spice
.include $ROOT/ip/kakra_mixer.spice

* supply and reference
Vdd   vdd 0 {vdd}
Iref  vdd iref 100u

* differential RF port, 50 ohm
* The pins float at DC behind the internal blocks, so the port is referred
* to ground through 1 Mohm.
Vport rf_p rf_n dc 0 ac 1 portnum 1 z0 50
Rdcp  rf_p 0 1meg
Rdcn  rf_n 0 1meg

* LO port terminated, no drive
Rlop  lo_p 0 25
Rlon  lo_n 0 25

* IF port, the 50 ohm load
* ngspice's sp analysis needs two ports, and this one is the IF load.
Vifp  if_p if_n dc 0 ac 0 portnum 2 z0 50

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
sp lin 21 11.7G 12.7G
let s11_db = db(s_1_1)
let s11_max = vecmax(s11_db)
let s11_min = vecmin(s11_db)
echo "s11_max_db = $&s11_max"
echo "s11_best_db = $&s11_min"
print s11_db
.endc

.end
