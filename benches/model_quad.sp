KAKRA model_quad: quad conversion into the loads and buffer, RF current drive
* ============================================================================
* model_quad.sp  quad, load and buffer testbench for the model fit
* ============================================================================

* The RF signal current is driven straight into the quad emitter nodes, so
* the transconductor's own distortion stays out of this fit. Its devices stay
* in place, biased and terminated, and load those nodes as in the mixer.

.include $ROOT/ip/kakra_core.spice

* supply and reference
Vdd   vdd 0 {vdd}
Iref  vdd iref 100u

* RF input terminated, no RF
Rrfp  rf_p 0 25
Rrfn  rf_n 0 25

* LO, -5 dBm available from 50 ohm differential
Vlop  los_p 0 dc 0 sin(0  0.1778 {12.2e9 - if_mhz*1e6})
Vlon  los_n 0 dc 0 sin(0 -0.1778 {12.2e9 - if_mhz*1e6})
Rlop  los_p lo_p 25
Rlon  los_n lo_n 25

* RF current into the emitter nodes, amplitude per side
Iemp  0 xcore.em_p dc 0 sin(0  25u 12.2G)
Iemn  0 xcore.em_n dc 0 sin(0 -25u 12.2G)

* IF test current into the load nodes, AC only
Iacp  0 load_p dc 0 ac 0.5
Iacn  0 load_n dc 0 ac -0.5

* IF load
Rif   if_p if_n 50

* IF mode pin, 0 V for the 100 MHz IF and vdd for the 1 GHz IF
Vsel  selset 0 {ifsel_v}
Rsel  selset ifsel 1k

* trim pins, mid code 8
Vt0   tset0 0 0
Vt1   tset1 0 0
Vt2   tset2 0 0
Vt3   tset3 0 {vdd}
Rt0   tset0 trim0 1k
Rt1   tset1 trim1 1k
Rt2   tset2 trim2 1k
Rt3   tset3 trim3 1k

* block chain, quad collectors through ammeters
XRFIN  rf_p rf_n base_p base_n vbgm 0 kakra_rfin
XLOIN  lo_p lo_n quad_p quad_n locm 0 kakra_loin
XCORE  base_p base_n quad_p quad_n coll_p coll_n vgp tail vdd 0 kakra_core
Vcolp  load_p coll_p dc 0
Vcoln  load_n coll_n dc 0
XLOAD  load_p load_n trim0 trim1 trim2 trim3 ifsel vdd 0 kakra_load
XBUF   load_p load_n if_p if_n iref vdd 0 kakra_ifbuf
XBIAS  iref vbgm vgp locm tail vdd 0 kakra_bias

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
.csparam if_hz={if_mhz*1e6}

* process of the corner, for the load equation
.csparam sheet_rppd={rsh_rppd}
.csparam sheet_rsil={rsh_rsil}
.csparam sheet_rhigh={rsh_rhigh}
.csparam cmim_scale={cap_cpara}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "sheet_rppd = $&sheet_rppd"
echo "sheet_rsil = $&sheet_rsil"
echo "sheet_rhigh = $&sheet_rhigh"
echo "cmim_scale = $&cmim_scale"

* operating point
op
let supply_a = -i(vdd)
let out_v = v(if_p)
let iref_v = v(iref)
echo "op_supply_a = $&supply_a"
echo "op_out_v = $&out_v"
echo "op_iref_v = $&iref_v"

* buffer into 50 and 100 ohm at the IF
ac lin 1 $&const.if_hz $&const.if_hz
let buffer_50 = mag(v(if_p) - v(if_n))/mag(v(load_p) - v(load_n))
echo "ac_buffer_50 = $&buffer_50"
alter rif 100
ac lin 1 $&const.if_hz $&const.if_hz
let buffer_100 = mag(v(if_p) - v(if_n))/mag(v(load_p) - v(load_n))
echo "ac_buffer_100 = $&buffer_100"
alter rif 50

* conversion at the real LO swing, RF current per side
save v(if_p) v(if_n) v(load_p) v(load_n) i(vcolp) i(vcoln) v(lo_p) v(lo_n)
foreach level 25u 250u 450u
  alter @iemp[sin] = [ 0  $level 12.2G ]
  alter @iemn[sin] = [ 0 -$level 12.2G ]
  tran 1p 15n 0 1p
  wrdata quad_{$level}.dat v(if_p) v(if_n) v(load_p) v(load_n) i(vcolp) i(vcoln) v(lo_p) v(lo_n)
  destroy
end
.endc

.end
