* ============================================================================
* kakra_ifbuf.spice     IF buffer into 50 ohm, followers with active pull-downs
* ============================================================================

.subckt kakra_ifbuf in_p in_n out_p out_n vbn vdd gnd

* followers
XQ7 col_p in_p em_p gnd npn13G2 Nx=8
XQ8 col_n in_n em_n gnd npn13G2 Nx=8

* collector diodes
* A diode of the follower's size holds the follower's Vce near V_RL
* whatever its current, so a mismatch offset that steers DC from one side
* to the other cannot lift the starved follower past 1.5 V.
XD7 vdd vdd col_p gnd npn13G2 Nx=8
XD8 vdd vdd col_n gnd npn13G2 Nx=8
XCC1 col_p gnd cap_cmim w=36.5u l=36.5u          $ 2 pF
XCC2 col_n gnd cap_cmim w=36.5u l=36.5u

* series outputs, gain and back-termination
* Repeated units because a single rppd under about 60 ohm stops ngspice's
* transient at its first step.
XRSPA em_p out_p gnd rppd w=2u l=0.5u           $ 99 ohm, 22 in parallel: 4.5 ohm
XRSPB em_p out_p gnd rppd w=2u l=0.5u
XRSPC em_p out_p gnd rppd w=2u l=0.5u
XRSPD em_p out_p gnd rppd w=2u l=0.5u
XRSPE em_p out_p gnd rppd w=2u l=0.5u
XRSPF em_p out_p gnd rppd w=2u l=0.5u
XRSPG em_p out_p gnd rppd w=2u l=0.5u
XRSPH em_p out_p gnd rppd w=2u l=0.5u
XRSPI em_p out_p gnd rppd w=2u l=0.5u
XRSPJ em_p out_p gnd rppd w=2u l=0.5u
XRSPK em_p out_p gnd rppd w=2u l=0.5u
XRSPL em_p out_p gnd rppd w=2u l=0.5u
XRSPM em_p out_p gnd rppd w=2u l=0.5u
XRSPN em_p out_p gnd rppd w=2u l=0.5u
XRSPO em_p out_p gnd rppd w=2u l=0.5u
XRSPP em_p out_p gnd rppd w=2u l=0.5u
XRSPQ em_p out_p gnd rppd w=2u l=0.5u
XRSPR em_p out_p gnd rppd w=2u l=0.5u
XRSPS em_p out_p gnd rppd w=2u l=0.5u
XRSPT em_p out_p gnd rppd w=2u l=0.5u
XRSPU em_p out_p gnd rppd w=2u l=0.5u
XRSPV em_p out_p gnd rppd w=2u l=0.5u
XRSNA em_n out_n gnd rppd w=2u l=0.5u           $ 99 ohm, 22 in parallel: 4.5 ohm
XRSNB em_n out_n gnd rppd w=2u l=0.5u
XRSNC em_n out_n gnd rppd w=2u l=0.5u
XRSND em_n out_n gnd rppd w=2u l=0.5u
XRSNE em_n out_n gnd rppd w=2u l=0.5u
XRSNF em_n out_n gnd rppd w=2u l=0.5u
XRSNG em_n out_n gnd rppd w=2u l=0.5u
XRSNH em_n out_n gnd rppd w=2u l=0.5u
XRSNI em_n out_n gnd rppd w=2u l=0.5u
XRSNJ em_n out_n gnd rppd w=2u l=0.5u
XRSNK em_n out_n gnd rppd w=2u l=0.5u
XRSNL em_n out_n gnd rppd w=2u l=0.5u
XRSNM em_n out_n gnd rppd w=2u l=0.5u
XRSNN em_n out_n gnd rppd w=2u l=0.5u
XRSNO em_n out_n gnd rppd w=2u l=0.5u
XRSNP em_n out_n gnd rppd w=2u l=0.5u
XRSNQ em_n out_n gnd rppd w=2u l=0.5u
XRSNR em_n out_n gnd rppd w=2u l=0.5u
XRSNS em_n out_n gnd rppd w=2u l=0.5u
XRSNT em_n out_n gnd rppd w=2u l=0.5u
XRSNU em_n out_n gnd rppd w=2u l=0.5u
XRSNV em_n out_n gnd rppd w=2u l=0.5u

* pull-downs, each gate driven from the opposite emitter
* The pull-down takes the swing of the load current, so the follower's
* current and V_BE stay nearly still. Its gm is kept below the load's
* conductance, which keeps the buffer's gain off the MOS gm.
XM9 em_p gate_p gnd gnd sg13_hv_nmos w=84.1u l=0.45u ng=58 as=16p ad=16p ps=100u pd=100u
XM10 em_n gate_n gnd gnd sg13_hv_nmos w=84.1u l=0.45u ng=58 as=16p ad=16p ps=100u pd=100u
XCG1 em_n gate_p cap_cmim w=36.5u l=36.5u        $ 2 pF
XCG2 em_p gate_n cap_cmim w=36.5u l=36.5u
XRG1 gate_p vgn gnd rhigh w=0.5u l=6u            $ 20 kohm, 44 ns with the gate
XRG2 gate_n vgn gnd rhigh w=0.5u l=6u

* pull-down bias, 25 uA into one finger of the pull-down
* The rsil under the replica lifts the pull-down gates by about 0.15 V, and
* its +3100 ppm/K makes the pull-down current rise with temperature. The
* followers' 1/gm and the pull-down gm then drift less, which keeps the
* buffer's gain loss from -40 to 85 C under the old follower's 0.75 dB.
XMB1 pmir vbn gnd gnd sg13_hv_nmos w=4u l=4u ng=2 as=0.85p ad=0.85p ps=5.7u pd=5.7u
XMB2 pmir pmir vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB3 vgn pmir vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMR vgn vgn srep gnd sg13_hv_nmos w=1.45u l=0.45u ng=1 as=0.28p ad=0.28p ps=1.73u pd=1.73u
XRR srep gnd gnd rsil w=0.5u l=430u              $ 6 kohm
XCB vgn gnd cap_cmim w=25.8u l=25.8u             $ 1 pF

.ends kakra_ifbuf
