KAKRA load: IF load impedance against trim code at the IF
* ============================================================================
* load.sp        load and trim array testbench
* ============================================================================

* The quad drives the load as a current source, so the two sides are fed
* opposite AC currents and the node impedance is read at every code. The
* trim array sits between the two sides and sees only the differential
* drive. The buffer is the load's next stage and stays connected.

* supply and reference
Vdd   vdd 0 {vdd}
Iref  vdd iref 100u
XMREF iref iref 0 0 sg13_hv_nmos w=16u l=4u ng=8 as=3.4p ad=3.4p ps=22.8u pd=22.8u

* quad collector current, DC as the quad, AC differential
Iqp   load_p 0 dc 1.57m ac 1
Iqn   load_n 0 dc 1.57m ac 1 180

* IF load
Rif   if_p if_n 50

* trim pins
Vt0   tset0 0 0
Vt1   tset1 0 0
Vt2   tset2 0 0
Vt3   tset3 0 0
Rt0   tset0 trim0 1k
Rt1   tset1 trim1 1k
Rt2   tset2 trim2 1k
Rt3   tset3 trim3 1k

* IF mode pin, 0 V for the 100 MHz IF and vdd for the 1 GHz IF
Vsel  selset 0 {ifsel_v}
Rsel  selset ifsel 1k

XLOAD load_p load_n trim0 trim1 trim2 trim3 ifsel vdd 0 kakra_load
XBUF  load_p load_n if_p if_n iref vdd 0 kakra_ifbuf

.param if_mhz=100
.param ifsel_v={if_mhz == 1000 ? vdd : 0}
.csparam if_mhz_run={if_mhz}

* process of the corner, for the load equation
.csparam sheet_rppd={rsh_rppd}
.csparam sheet_rsil={rsh_rsil}
.csparam sheet_rhigh={rsh_rhigh}
.csparam cmim_scale={cap_cpara}

.control
set num_threads=1

* IF mode
* Only the 100 MHz and 1 GHz IFs are built, so another mode stops the run.
if (if_mhz_run ne 100) and (if_mhz_run ne 1000)
  echo "Error: IF of $&if_mhz_run MHz asked for, only 100 and 1000 MHz are built"
  quit 1
end
echo "bench_if_mhz = $&if_mhz_run"
echo "sheet_rppd = $&sheet_rppd"
echo "sheet_rsil = $&sheet_rsil"
echo "sheet_rhigh = $&sheet_rhigh"
echo "cmim_scale = $&cmim_scale"
op
setplot const
let supply = op1.v(vdd)
let f_if = if_mhz_run*1e6
echo "code impedance_ohm buffer_gain" > load_z.txt
let code = 0
while code < 16
  let level0 = supply*(code - 2*floor(code/2))
  let level1 = supply*(floor(code/2) - 2*floor(code/4))
  let level2 = supply*(floor(code/4) - 2*floor(code/8))
  let level3 = supply*floor(code/8)
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  alter vt3 dc = $&level3
  ac lin 1 $&const.f_if $&const.f_if
  let impedance = mag(v(load_p))
  let buffer = mag(v(if_p) - v(if_n))/mag(v(load_p) - v(load_n))
  echo "$&const.code $&impedance $&buffer" >> load_z.txt
  setplot const
  let code = code + 1
end

* IF response at mid code, quad current to the IF port
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = $&supply
ac dec 20 10e6 5e9
set wr_singlescale
set wr_vecnames
let transfer_ohm = mag(v(if_p) - v(if_n))
wrdata load_sweep.txt transfer_ohm
.endc

.end
