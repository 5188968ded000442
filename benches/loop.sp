KAKRA loop: return ratio of the IF buffer's cross-coupled pull-downs
* ============================================================================
* loop.sp        buffer loop broken at the emitters, AC
* ============================================================================

* The loop is broken where each emitter drives its coupling cap, and the
* return ratio is taken from a voltage and a current injection there
* (Middlebrook), because the cap and gate load the emitter at high
* frequencies. The broken copy of the buffer is written by the bench from
* the netlist under test.

.include $ROOT/ip/kakra_load.spice
.include kakra_ifbuf_loop.spice

* supply and reference
Vdd   vdd 0 {vdd}
Iref  vdd iref 100u
XMREF iref iref 0 0 sg13_hv_nmos w=16u l=4u ng=8 as=3.4p ad=3.4p ps=22.8u pd=22.8u

* quad collector current
Iqp   load_p 0 1.7m
Iqn   load_n 0 1.7m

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

XLOAD load_p load_n trim0 trim1 trim2 trim3 ifsel vdd 0 kakra_load
XBUF  load_p load_n if_p if_n iref vdd 0 cap_p cap_n kakra_ifbuf_loop

* loop breaks, cap side against emitter side
* The emitters are the buffer's outputs, if_p and if_n.
Vbp   cap_p if_p dc 0 ac 1
Vbn   cap_n if_n dc 0 ac 1
Iip   0 cap_p dc 0 ac 0
Iin   0 cap_n dc 0 ac 0

* output path and IF load
* 1 nH and 80 fF a side stand for the pad, bond wire and board.
Lop   if_p pin_p 1n
Lon   if_n pin_n 1n
Cop   pin_p 0 80f
Con   pin_n 0 80f
Rif   pin_p pin_n 50

.param if_mhz=100
.param ifsel_v={if_mhz == 1000 ? vdd : 0}

.control
set num_threads=1
op

* differential mode, then common mode
* Each mode takes a voltage run (T_v = -v(em)/v(cap)) and a current run
* (T_i = i(em)/i(cap)), and T = (T_v T_i - 1)/(T_v + T_i + 2).
foreach sign -1 1
  alter vbp ac = 1
  alter vbn ac = $sign
  alter iip ac = 0
  alter iin ac = 0
  ac dec 40 1e6 30e9
  let voltage = -v(if_p)/v(cap_p)
  set voltage_plot = $curplot
  alter vbp ac = 0
  alter vbn ac = 0
  alter iip ac = 1
  alter iin ac = $sign
  ac dec 40 1e6 30e9
  let driver = i(vbp)
  let current = driver/(1 - driver)
  let voltage = {$voltage_plot}.voltage
  let ratio = mag((voltage*current - 1)/(voltage + current + 2))
  meas ac ratio_max max ratio
  if $sign < 0
    echo "loop_gain_dm_max = $&ratio_max"
  else
    echo "loop_gain_cm_max = $&ratio_max"
  end
end
.endc

.end
