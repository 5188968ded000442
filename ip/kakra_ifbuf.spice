* ============================================================================
* kakra_ifbuf.spice     IF buffer into 50 ohm, followers with active pull-downs
* ============================================================================

.subckt kakra_ifbuf in_p in_n em_p em_n vbn vdd gnd

* LO filter, second pole with the follower's input
* Each base resistor and the follower's input capacitance make a pole
* behind the IF node's own. With C_IF switched out in the 1 GHz mode, the
* two poles together keep the LO at the pins under the limit.
XRF1 in_p base_p gnd rppd w=1u l=7.3u           $ 1.9 kohm
XRF2 in_n base_n gnd rppd w=1u l=7.3u

* followers, driving the pins
XQ7 col_p base_p em_p gnd npn13G2 Nx=8
XQ8 col_n base_n em_n gnd npn13G2 Nx=8

* collector diodes, each a V_BE multiplier
* The diode tracks the follower's V_BE, so a mismatch offset that steers DC
* from one side to the other cannot lift the starved follower's Vce while
* the follower carries well over the divider's 0.2 mA. The divider makes
* the diode drop 1.17 V_BE, which sets the follower's Vce about 0.15 V
* under V_RL and keeps the collector node at the diode's few ohms. A series
* resistor for the same drop cost 0.26 dB of gain at 1 GHz.
XD7 vdd vm_p col_p gnd npn13G2 Nx=8
XD8 vdd vm_n col_n gnd npn13G2 Nx=8
XRM7 vdd vm_p gnd rppd w=1u l=2.66u              $ 753 ohm
XRE7 vm_p col_p gnd rppd w=1u l=16.7u            $ 4.36 kohm, 200 uA
XRM8 vdd vm_n gnd rppd w=1u l=2.66u
XRE8 vm_n col_n gnd rppd w=1u l=16.7u
XCC1 col_p gnd cap_cmim w=36.5u l=36.5u          $ 2 pF
XCC2 col_n gnd cap_cmim w=36.5u l=36.5u

* pull-downs, each gate driven from the opposite emitter
* The pull-down takes the swing of the load current, so the follower's
* current and V_BE stay nearly still. Its gm is kept below the load's
* conductance, which keeps the buffer's gain off the MOS gm.
* The base resistors make each follower's output inductive above a few
* GHz, which lifts the loop through the pull-downs. The 200 ohm gate
* resistors roll the pull-down drive off near 3 GHz to keep that loop low.
XM9 em_p gate_p gnd gnd sg13_hv_nmos w=84.1u l=0.45u ng=58 as=16.0p ad=16.0p ps=100u pd=100u
XM10 em_n gate_n gnd gnd sg13_hv_nmos w=84.1u l=0.45u ng=58 as=16.0p ad=16.0p ps=100u pd=100u
XCG1 em_n drive_p cap_cmim w=36.5u l=36.5u       $ 2 pF
XCG2 em_p drive_n cap_cmim w=36.5u l=36.5u
XRD1 drive_p gate_p gnd rppd w=1u l=0.77u        $ 200 ohm, see below
XRD2 drive_n gate_n gnd rppd w=1u l=0.77u
XWD1 drive_p gnd cparasitic c=12.9f              $ estimated bottom-plate load
XWD2 drive_n gnd cparasitic c=12.9f
XRG1 gate_p vgn gnd rhigh w=0.5u l=6u            $ 20 kohm, 44 ns with the gate
XRG2 gate_n vgn gnd rhigh w=0.5u l=6u

* pull-down bias, 100 uA into four fingers of the pull-down
* The rsil under the replica lifts the pull-down gates by about 0.15 V, and
* its +3100 ppm/K makes the pull-down current rise with temperature. The
* followers' 1/gm and the pull-down gm then drift less, which keeps the
* buffer's gain loss from -40 to 85 C under the old follower's 0.75 dB.
* Four replica fingers rather than one halve the pull-down current's
* mismatch spread, which moves supply power from part to part.
XMB1 pmir vbn gnd gnd sg13_hv_nmos w=16u l=4u ng=8 as=3.4p ad=3.4p ps=22.8u pd=22.8u
XMB2 pmir pmir vdd vdd sg13_hv_pmos w=16u l=2u ng=4 as=3.4p ad=3.4p ps=20.8u pd=20.8u
XMB3 vgn pmir vdd vdd sg13_hv_pmos w=16u l=2u ng=4 as=3.4p ad=3.4p ps=20.8u pd=20.8u
XMR vgn vgn srep gnd sg13_hv_nmos w=5.8u l=0.45u ng=4 as=1.537p ad=1.102p ps=10.82u pd=7.32u
XRR srep gnd gnd rsil w=0.5u l=107.5u            $ 1.5 kohm
XCB vgn gnd cap_cmim w=25.8u l=25.8u             $ 1 pF

.ends kakra_ifbuf
