=====================
KAKRA design review
=====================

1 Result
========

The plan of the mixer was reviewed against the specification before any
design work, by reading and hand arithmetic from the kit's model cards. The
table below gives each fault that the review showed with a failing case, its
severity, the fix now in the design and the row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - tt, mid code. The budget left out RE (7.13 ohm x 4/Nx) and the knee
       IKF (9 mA x Nx/4). With a Nx 4 transconductor and a Nx 2 buffer the
       mid-code gain came to about 3 dB.
     - serious
     - Budget from the kit's card. Transconductor Nx 8 a side as four Nx 2
       instances, Re 50 ohm, buffer Nx 8 at 3.5 mA, RL 560 ohm, I_q 1.7 mA.
     - function_typical and function_corners (conv.cg_db). The conv bench
       prints the operating point.
   * - 2
     - tt, 10 mismatch samples. The kit draws one 10 % area mismatch per
       npn13G2 instance, so one instance a gm device gave about 195 uA of
       imbalance and -32 to -35 dBm of LO leakage.
     - serious
     - Matched bipolars are repeated instances (four a gm side, two a quad
       device). C_IF of 0.5 pF a side.
     - lo_leakage (conv, 10 samples at tt)
   * - 3
     - ff, res bcs, -40 C, 3.6 V. The load drop follows the sheet resistance,
       and an LO common mode of (vdd + V_BE)/2 put the quad at 1.53 V.
     - serious
     - LO common mode from a chain that replicates V_RL - V_Re with rppd
       and mirrored iref, so both stacked devices split the rest equally.
     - vce_max (vce, 3.6 V, -40 and 85 C, every corner). Crossings run,
       still open.
   * - 4
     - Any corner at 3.6 V with a trim bit set. The pin drove the HV NMOS
       gate to 3.6 V, above its 3.3 V rating.
     - serious
     - An rppd divider of 0.85 on each pin. Switches at L 0.6 um, sized at
       2.55 V on the slow corner.
     - vgs_max project row (vce bench at code 15)
   * - 5
     - CI time. About 70 transients of up to 3 minutes gave 200 to 600
       CPU-minutes.
     - serious
     - Tones on a 100 MHz grid, 10 ns window after 5 ns, 1 ps step. Faults
       aimed at short benches, mismatch at tt only.
     - README, section 6, records each bench's CPU time and the wall time
       of the whole run.
   * - 6
     - Slow HBT, 85 C. The gm base current (16 uA at beta 384) through the
       bias diode fed with 100 uA lowered I_gm by 9 % and I_q by 19 %.
     - moderate
     - The gm bias diode is fed with 400 uA. I_q is budgeted at 5 %.
     - conv prints op_gm_ma, op_inj_ma and iq_ma. vce_max at 85 C on the
       slow corner.
   * - 7
     - ff. A follower at 3.0 mA into 50 ohm set an IIP3 near -3 dBm.
     - moderate
     - Buffer Nx 8 at 3.5 mA, cascade budget about -1.7 dBm.
     - iip3 (model), still open. A transistor two-tone make target is
       planned with the model.
   * - 8
     - tt. The LO pulls the quad emitter node down at about 12.5 V/ns and
       only I_q discharges it. At 1.4 mA and a 0.3 V overdrive PMOS the
       node was 90 to 140 fF and the quad cut off before each crossing.
     - moderate
     - I_q 1.7 mA, emitter node under 100 fF, injection PMOS at an
       overdrive above 0.6 V (1.2 V in the design).
     - quad_current_min project row (conv.iq_min_ma)
   * - 9
     - tt. With 0.5 pF unit capacitors and the off switches' drain
       capacitance the trim range was +2.16/-1.46 dB.
     - moderate
     - Unit capacitor 1 pF, pull-downs of 500 kohm, gain-versus-code
       equation from the branch admittances at 100 MHz, out-of-range parts
       reported.
     - conversion_gain_trimmed (trim bench) and the trim procedure's tests
       (tests/test_trim.py)
   * - 10
     - Any corner. .noise runs at the operating point, and the LO pins are
       AC-coupled, so a DC level on them never switches the quad.
     - moderate
     - The noise bench builds the block chain and feeds each quad base
       through its own rppd feed with a DC offset of 0.2 V (switched) or
       0 V (balanced).
     - noise_figure_dsb (noise bench), which prints each term

2 Temperature-drift change
==========================

The change that gives the load a temperature coefficient (rsil in RL and in
the LO common-mode chain, three gm bias diodes fed 1.0 mA, L 4 um mirrors on
the iref line) was reviewed against the specification and a written plan of
the change before it was built in. The review worked by hand from the plan's
figures and checked three numbers with small runs of the kit's models (load
resistors over temperature, one transconductor device against Vce, the
buffer sink at L 4 um). It found the two faults below and nothing serious.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - ff, 3.6 V, -40 C. With a 40 % rsil load and a 55 % rsil LO
       common-mode chain, the chain's drop falls faster than V_RL - V_Re
       when cold, so the emitter node rises instead of falling, and a quad
       current 3 sigma low would take the quad to about 1.47 V.
     - minor
     - The chain's rsil share follows the load's. The load was then made
       49 % rsil, for which the tracking share is about 55 %, and the chain
       kept 55 %. Extracted core: 1.433 V at ff, 3.6 V, -40 C.
     - vce_max (vce bench, 3.6 V, both temperature ends, every corner) and
       the crossings run
   * - 12
     - Any corner. The plan gave no width for the load's rsil, and the
       kit rates rsil at 2 mA per um of width, so the 0.5 um default
       allows 1.0 mA against 1.7 to 1.8 mA.
     - minor
     - The load's rsil is drawn 2 um wide (4 mA rating). The chain's rsil
       carries under 0.2 mA at 0.5 um.
     - Read from the schematic. No bench checks current density.

3 Faults found while building
=============================

These faults were found by simulation during the drift, mismatch and layout
work rather than by a review. Each is written as the review rows are.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - tt, 85 C. The gain-versus-code equation held RL at its 27 C value,
       and the rsil load moves 9 % from there, so the load bench read an
       equation error of 0.104 dB against 0.1 dB.
     - moderate
     - The equation takes RL and the unit resistance at the bench's
       temperature. At most 0.065 dB over the corners and both ends.
     - trim_equation project row (load bench)
   * - 14
     - slow, -40 C. A buffer sink that rises with temperature carried about
       2.5 mA, the follower clipped, and a transistor two-tone read an IIP3
       of -4.5 dBm against -1.2 dBm with a fixed sink.
     - serious
     - Dropped. The buffer sinks stay fixed at 3.5 mA and the load carries
       the temperature compensation.
     - iip3 (model), still open. The two-tone make target comes with the
       model.
   * - 15
     - tt, mismatch run. The extraction merges the two instances of each
       quad device into one, which the kit then gives one area draw, so the
       quad's mismatch is overstated and the worst LO leakage moved from
       -49.0 to -43.6 dBm.
     - minor
     - None in the design. The row still holds by 8.6 dB.
     - lo_leakage (conv bench, 10 samples at tt)
   * - 16
     - tt, mismatch run. The conv bench starts from an operating point with
       the LO still, and the trim units then settle with a time constant
       near 17 ns, so a 5 to 15 ns window reads the gain of a mismatch
       sample up to 1.7 dB off.
     - minor
     - None in the bench. No row judges the gain over mismatch samples, and
       the design notes give the sigma from a 55 ns run.
     - Recorded in the design notes, section 2.
