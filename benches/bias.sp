KAKRA bias: operating point of every bias branch, no drive
* ============================================================================
* bias.sp        operating point testbench
* ============================================================================

.include $ROOT/ip/kakra_core.spice
.include $ROOT/ip/kakra_mixer.spice

* supply and reference
Vdd   vdd 0 {vdd}
Iref  vdd iref 100u

* ports terminated, no drive
Rrfp  rf_p 0 25
Rrfn  rf_n 0 25
Rlop  lo_p 0 25
Rlon  lo_n 0 25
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
op

* currents
* The core's own currents come from the conv bench, which finds its devices
* in the extracted netlist.
let tail_ma = 1000*(@n.xdut.xbias.xmt1.nsg13_hv_nmos[ids] + @n.xdut.xbias.xmt2.nsg13_hv_nmos[ids] + @n.xdut.xbias.xmt3.nsg13_hv_nmos[ids] + @n.xdut.xbias.xmt4.nsg13_hv_nmos[ids] + @n.xdut.xbias.xmt5.nsg13_hv_nmos[ids] + @n.xdut.xbias.xmt6.nsg13_hv_nmos[ids] + @n.xdut.xbias.xmt7.nsg13_hv_nmos[ids] + @n.xdut.xbias.xmt8.nsg13_hv_nmos[ids])
let level_ma = 1000*@q.xdut.xbias.xqd.qnpn13g2[ic]
let buffer_ma = 1000*@q.xdut.xbuf.xq7.qnpn13g2[ic]
let supply_ma = -1000*i(vdd)
echo "bias_tail_ma = $&tail_ma"
echo "bias_level_ma = $&level_ma"
echo "bias_buffer_ma = $&buffer_ma"
echo "bias_supply_ma = $&supply_ma"

* voltages
let vbgm = v(xdut.vbgm)
let vgp = v(xdut.vgp)
let locm = v(xdut.locm)
let tail = v(xdut.tail)
let load = v(xdut.load_p)
let vce_gm = v(xdut.xcore.em_p) - v(xdut.xcore.xgm_em_p1)
let vce_quad = v(xdut.load_p) - v(xdut.xcore.em_p)
let vce_buffer = v(xdut.xbuf.col_p) - v(if_p)
let vsd_inject = v(xdut.xcore.xinj_src_p) - v(xdut.xcore.em_p)
echo "bias_vbgm_v = $&vbgm"
echo "bias_vgp_v = $&vgp"
echo "bias_locm_v = $&locm"
echo "bias_tail_v = $&tail"
echo "bias_load_v = $&load"
echo "bias_vce_gm_v = $&vce_gm"
echo "bias_vce_quad_v = $&vce_quad"
echo "bias_vce_buffer_v = $&vce_buffer"
echo "bias_vsd_inject_v = $&vsd_inject"
.endc

.end
