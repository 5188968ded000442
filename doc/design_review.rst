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

4 Per-part rows and the IF buffer, plan
=======================================

The plan for the per-part rows, the IF buffer and the 1 GHz IF was
reviewed before design work (KAKRA design review, "Review of the plan for
per-part rows, the IF buffer and the 1 GHz IF"). The rows below restate the
findings that bear on the buffer, with the review's own numbers. Finding 12
of that review belongs to the 1 GHz IF and is row 39 of section 7. Run V, named
in the rows, is the verification run of the design notes, section 8.4.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - Review finding 11. fast, 3.6 V, 85 C. An npn13G2 pull-down at the IF
       output sees about 1.9 V, and as it must be AC-coupled it cannot stop
       the offset from steering DC between the followers.
     - serious
     - The pull-downs are sg13_hv_nmos (Vds up to about 2.1 V). A diode of
       the follower's size feeds each follower's collector, so its Vce is
       about V_RL at any current.
     - vce_max and vce_max_mismatch (vce bench, 3.6 V, both ends, every
       corner, 10 samples). Run V: worst buffer npn13G2 1.265 V.
   * - 18
     - Review finding 13. fast, -40 C, 3.6 V. Re-centring the gain through
       RL would lift the stacked devices' Vce through the LO common-mode
       replica.
     - serious
     - RL is unchanged. The gain is set in the buffer by 4.5 ohm of series
       output resistance and a pull-down gm below the load conductance.
     - function_typical, conversion_gain_trimmed, vce_max
   * - 19
     - Review finding 14. The per-part and 1 GHz rows add about 290
       transients, and settling by longer transients would take the spec
       phase to 31 to 45 minutes.
     - serious
     - One 2 ns settling run before each measured run, and the trim units
       started at the switched DC. The per-part trimmed gain runs at tt
       only.
     - Wall time of the clean-clone CI run, in the README.
   * - 20
     - Review finding 15. slow, 85 C. A sample trimmed to the low edge of
       the half step would read about 7.44 dB, so a 0.5 dB per-part margin
       was out of reach.
     - serious
     - Aim of 0.4 dB. The new buffer loses 0.66 dB from -40 to 85 C
       against 0.75 dB.
     - conversion_gain_trimmed_mismatch. Run V at all three corners: least
       margin 0.50 dB (slow, 85 C, sample 10).

5 IF buffer change
==================

The buffer change (collector diodes, cross-driven HV NMOS pull-downs and
their replica bias, series output units) was reviewed before it was built,
by a reviewer who got the specification and the written plan only and
worked by hand and with scratch circuits of the kit's devices (buffer alone,
schematic).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - tt, 3.3 V. The plan's mirror ratio of 80 runs at 87.9, because the
       replica's Vds is 0.92 V and the pull-down's 1.51 V at L 0.45 um, so
       power would reach 50.1 mW. The current also moves with supply.
     - serious
     - The finger count is set from the simulated current (section 6.13 of
       the design notes): 47.76 mW at tt. The supply dependence is kept,
       as power is held at 3.3 V only.
     - power (conv bench, tt)
   * - 22
     - tt, slow and fast, -40 to 85 C. With the replica at the pull-down's
       density the current is flat over temperature and the buffer drifts
       more than the first one (0.93 against 0.84 dB in the review's runs).
     - moderate
     - A 6 kohm rsil under the replica makes the pull-down current rise
       with temperature. Buffer term 0.66 dB against 0.75 dB.
     - conversion_gain_trimmed and conversion_gain_trimmed_mismatch (trim
       bench, both ends)
   * - 23
     - Two-tone. The AC-coupled gates settle with about 110 ns, and a
       200 ns window started at the operating point holds a floor near
       -91 dBc, which the plan's IM3 figures had read as IM3.
     - moderate
     - The gate resistors are 20 kohm (44 ns). The transistor two-tone
       settles 100 ns and its levels were raised to -30 to -20 dBm, where
       the IM3 slope is 3.00.
     - make twotone at tt, recorded in the design notes (section 8.4)
   * - 24
     - Vce with the LO running. A 10 ns run from the LO-still point covers
       only half of the offset's move to its running value, so a device
       on the side that rises as the offset closes is under-reported by
       about 33 mV.
     - moderate
     - None. The side that the offset lifts with the LO still is the
       highest at the start and falls as the offset closes, and each
       device's Vce follows its collector side, so the maximum over all
       devices is taken at the LO-still start.
     - vce_max_mismatch. Run V, read from each of the 60 waveforms: the
       worst device is a transconductor device in 32 runs and a quad device
       on the side lifted at the start in the other 28.
   * - 25
     - Loop. The return ratio rises with frequency, to 0.32 near 12.6 GHz
       with a 1 nH, 80 fF pin, and a step-overshoot row could not fail.
     - minor
     - A loop bench takes the return ratio from voltage and current
       injections, differential and common mode, 1 MHz to 30 GHz, with the
       pin model. Project row buffer_loop_gain at most 0.5.
     - buffer_loop_gain (loop bench, every corner). 0.161 at tt.
   * - 26
     - Settling. The formula for the switched DC leaves out the followers'
       base currents, about 2 mV of differential error.
     - minor
     - The IF tone is read with its drift fitted (design notes section 9).
       Scratch runs to 30 ns on three samples agree within 0.05 dB between
       the first and a later window.
     - conversion_gain_trimmed_mismatch; the scratch runs in the design
       notes
   * - 27
     - CI time. Checking the trimmed margin at both ends on every part
       needs 120 runs, not 60.
     - minor
     - The per-part trimmed-gain row runs at tt only (20 trim runs). The
       other corners' samples were run once, outside CI.
     - Wall time of the clean-clone CI run, in the README.

6 Findings on the first release
===============================

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - slow, 85 C, 3.6 V, sample 7. The followers' Vce reached 1.84 V with
       the LO still (16 of 60 values over 1.5 V).
     - serious
     - New buffer (rows 17 to 25). The quad then read 1.512 V at fast,
       -40 C, and the LO common-mode chain was lowered by 8 %.
     - vce_max_mismatch. Run V: 1.483 V worst.
   * - 29
     - IIP3 stretch row missed at every corner (-1.58 dBm at fast).
     - moderate
     - New buffer. Model +4.21, +4.89 and +3.54 dBm.
     - iip3_stretch (model bench); make twotone +3.49 dBm at tt
   * - 30
     - fast, 85 C, 3.0 V, 10 samples. cg_db spread from 6.29 to 9.39 dB
       because the trim units were still settling.
     - moderate
     - Settled start and a drift-fitted IF tone.
     - conversion_gain_trimmed_mismatch; tests/test_conv_bench.py and
       tests/test_spectrum.py
   * - 31
     - The lot command wrote its results over the tester readings when
       given the same file as output.
     - moderate
     - Refused after resolving links, written by rename.
     - tests/test_lot.py
   * - 32
     - The datasheet gave 5.7 to 9.6 dB as the trimmable mid-code range,
       and the command trims 5.72 to 9.62 dB.
     - minor
     - The datasheet gives 5.718 to 9.616 dB from the equation.
     - tests/test_lot.py and tests/test_trim.py, both edges
   * - 33
     - One non-UTF-8 byte in one part's name refused the whole lot.
     - moderate
     - Reported as that part's error with its line, and the rest trimmed.
     - tests/test_lot.py with tests/cases/lot_bad_byte.csv
   * - 34
     - kakra.trim and kakra.lot imported each other.
     - minor
     - The lot command runs as ``python3 -m kakra.lot``.
     - tests/test_trim.py
   * - 35
     - Ten floating nodes in the core's extraction.
     - minor
     - They are the rppd bodies, which the kit's extraction always writes
       as nodes of their own. Left as they are (design notes section 7).
     - Read from the extraction of the core sign-off run.
   * - 36
     - lo_p carried 8.0 fF and lo_n 2.9 fF of wiring.
     - minor
     - LO lines drawn alike: 5.68 and 5.65 fF.
     - Core sign-off run (signoff/kakra_core.toml)
   * - 37
     - The noise estimate's lo_source term (about 4e-8 ohm) was not shown
       to follow mismatch.
     - minor
     - None needed. Over ten samples it rises to 6.55 ohm of about 450.
     - Scratch noise run in the design notes, section 7
   * - 38
     - The layout plot had no title, and the README did not open with the
       IP and its results.
     - minor
     - Titled plot, README rewritten.
     - Read.

7 Second IF option
==================

The plan for the 1 GHz IF option (the ifsel pin, the switched C_IF and
mode branch, the cut trim switches, the LO filter and the gain
re-centring) was reviewed before it was built, by one reviewer who had
the specification and the plan only. The reviewer worked on decks of the
kit's devices with ideal resistors and bias, checked against the plan's
own figures. Row 39 restates finding 12 of the review of section 4, and
rows 40 to 45 the findings of this review. Row 46 was found while building.
Run S is the sign-off run of the design notes, section 11.5.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - Finding 12 of the review of section 4. tt, 1 GHz IF, mid code. The
       off trim branches and the IF pole without C_IF take the mid-code
       gain to about 6.6 dB, code 0 reaches only about 7.4 dB, and no code
       gives 8 dB.
     - serious
     - Trim switches cut 2.5 times to the 2 % on-resistance limit, units
       of 0.35 pF toward the node then 10.5 kohm, a mode branch that takes
       the 100 MHz gain down to the 1 GHz gain, and the gain re-centred in
       both modes (no series output resistors, input shunt 39 ohm).
     - if1g_function_typical, if1g_function_corners and
       if1g_conversion_gain_trimmed in run S; the load bench's trim range
       in both modes (design notes, section 11.2).
   * - 40
     - fast, -40 C, 3.6 V, 1 GHz mode. Without C_IF the LO ripple on the IF
       node grows from 27 to 121 mV peak to peak and would lift the quad's
       peak Vce by 53 mV, over 1.5 V if the quad holds the worst figure.
     - serious
     - None needed in the circuit. The transconductor, not the quad, holds
       the highest Vce in both modes, in every sample at fast and -40 C
       (1.476 V in the 1 GHz mode, run P, against 1.475 V at 100 MHz,
       run S).
     - if1g_vce_max in run S, and run P, the vce bench over the ten
       samples at every corner in the 1 GHz mode (design notes, section
       11.3), whose post names the device.
   * - 41
     - 1 GHz mode, lowest LO (10.7 GHz, RF 11.7 GHz). The LO leakage is
       quoted at 11.2 GHz only, and the reviewer's deck reads -34.9 dBm at
       the band edge.
     - moderate
     - The filter and the cmim plates together give the IF node enough
       rejection. The worst sample reads 0.6 dB higher at RF 11.7 GHz than
       at 12.2 GHz.
     - if1g_lo_leakage in run S, and scratch conv runs of the worst
       samples at RF 11.7 and 12.7 GHz (design notes, section 11.2).
   * - 42
     - The 1.5 kohm filter divides against a follower input resistance
       that falls from 77 to 24.5 kohm from -40 to 85 C, so it loses up to
       0.87 dB at 100 MHz, which a model of the filter as a pole misses.
     - moderate
     - Filter cut to 600 ohm. The model's buffer input carries a fitted
       conductance beside its capacitance, and the buffer gain is fitted
       at each corner behind the filter.
     - model_agreement and if1g_model_agreement in run S.
   * - 43
     - The return ratio of the buffer loop peaks at 3 to 8 GHz with the
       filter, and at 0.33 with the pins unloaded.
     - minor
     - 200 ohm gate resistors on the pull-downs. The loop bench sweeps to
       30 GHz with the pad and bond wire on each pin in both modes.
     - buffer_loop_gain and if1g_buffer_loop_gain in run S.
   * - 44
     - The input shunt from 25 to 28 ohm gives at most +0.48 dB, not the
       plan's +1.0 dB.
     - minor
     - The re-centring was set from simulated gain. The shunt is 39 ohm,
       half of it rsil (design notes, section 6.23).
     - function_typical, if1g_function_typical and input_match in run S.
   * - 45
     - The cmim bottom plates of C_IF and the mode branch are neither
       budgeted nor simulated, about 56 fF a side.
     - minor
     - Every bottom plate that does not face a supply carries an estimated
       load from the kit's rfcmim formulas, and faces away from the IF node
       where that loads it least.
     - The load bench's trim range in both modes in run S.
   * - 46
     - Found while building. The trim units' own bottom plates, behind the
       unit resistors, make an off branch conduct almost as much as an on
       one at 1 GHz. The 1 GHz trim range fell to +0.37 and -0.31 dB.
     - serious
     - Units turned round (cap toward the node) and cut to 0.35 pF, pull-
       downs on the inner nodes (design notes, section 6.22).
     - trim_equation and if1g_trim_equation, and the load bench's trim
       range, in run S.

8 Tail source
=============

The second release moves the transconductor onto a tail source and refers
the LO common mode and the gm base down from vdd (design notes, section
12). The architecture's own review of that plan gave four findings, which
rows 47 to 50 restate. The project's plan was then reviewed before it was
built by one reviewer who had the specification and the plan only, and who
simulated the plan's block netlists with a quad, loads and followers of
its own (rows 51 to 61). A revision of the plan, made after scratch runs
of the whole mixer, was reviewed the same way by a second reviewer (rows
62 to 66). Rows 67 to 71 were found while building. Run U2 is the
sign-off run of the design notes, section 12.7, with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 47
     - Architecture review, finding 16. slow, 3.0 V, 85 C, resistors wcs.
       RL's rsil rises when hot, so V_RL reaches 1.27 to 1.33 V, and with
       Vce targets of 0.70 V the tail would keep only 0.03 to 0.17 V.
     - serious
     - The quad's and transconductor's collector-base voltages are held by
       a chain of RL's resistor mix, so their Vce follows V_BE. The tail
       units are sized at ss and 85 C (vdss 0.21 V) with the base-current
       drop of the level shift in the budget. The tail keeps 0.51 V there.
     - tail_saturation (vce bench, 3.0 V, both ends, every corner), 0.20 V
       of margin over vdss in run U2
   * - 48
     - Architecture review, finding 17. slow, 3.6 V, 85 C, LO absent, worst
       sample. The collector diode holds each follower's Vce near V_RL,
       about 1.27 V, and the quad's offset lifts the worst sample to about
       1.42 V, over the 1.35 V goal.
     - serious
     - Each collector diode is a V_BE multiplier that drops 1.17 V_BE, so
       the follower's Vce is about 0.15 V under V_RL (row 68 gives why not
       a series resistor). RL is unchanged.
     - vce_max_mismatch (3.6 V, both ends, every corner, 10 samples, the
       LO absent at the start of each run), and the 1 GHz scratch run Q1
   * - 49
     - Architecture review, finding 18. fast, -40 C. With the emitter node
       referred down from vdd the injection PMOS keeps a Vsd of about
       0.94 V against its 1.2 V overdrive and would leave saturation at
       every LO peak.
     - serious
     - The source drop falls from 0.48 to 0.33 V (250 ohm), which the
       finding allows, and the PMOS keeps its 1.2 V overdrive for noise
       (row 67). The kit's PSP saturation voltage of the 0.5 um device is
       0.75 V at fast, -40 C, not its overdrive, because the channel is
       velocity-saturated.
     - inject_saturation (3.0 and 3.6 V, both ends, every corner, over the
       LO period) and quad_current_min
   * - 50
     - Architecture review, finding 19. fast, -40 C, 3.6 V. RL is about
       470 ohm, so V_RL is 0.83 V and the tail takes about 1.21 V.
     - minor
     - The tail is sg13_hv_nmos, so its drop joins no Vce row. Its Vgs is
       held by vgs_max.
     - vgs_max; the tail node reads 1.24 V at fast, -40 C, 3.6 V (bias
       bench on the circuits of run U2)
   * - 51
     - The plan's headroom bench, 132 runs a mode, would take CI past its
       25 minute aim.
     - serious
     - The headroom figures are printed by the vce bench, whose 3.6 V runs
       the locked Vce rows already make. Only 3.0 V runs and the ten 1 GHz
       samples at fast, 85 C are new, and the vce transient was cut from
       10 to 4 ns.
     - README, section 6, records the wall time of run U2 and of the
       clean-clone CI run
   * - 52
     - The planted fault (diode on locm) moved vbgm by (I_c + I_d) R_b,
       about 0.5 V, and would fail the gain and quad-current rows as well,
       so it showed nothing of the new row.
     - minor
     - The fault hangs the diode from lb, between R_b's rppd and rsil
       halves. It moves the tail by 0.25 to 0.3 V and the gain by under
       0.1 dB, and only tail_saturation catches it.
     - [[fault]] level_shift_wrong_tap, caught in run U2
   * - 53
     - slow, 85 C, 3.0 V. The gm base current is 20 uA (beta 300 at hbt
       wcs), not 13 uA, so the base-current drop on the tail node is about
       55 mV.
     - minor
     - Hand budget corrected. The simulated margins already held it.
     - tail_saturation
   * - 54
     - The chain's rppd lengths were sized without their head resistance,
       so each drew 4 to 8 % above its label.
     - minor
     - Relabelled with the drawn values (738 + 718 and 599 + 577 ohm).
       Their rppd shares stay at RL's.
     - Read from the netlist; the operating point in the design notes,
       section 12.2
   * - 55
     - slow, 85 C, 3.0 V. The injection replica's NMOS sink had the
       smallest margin of any bias device (0.14 V) and no row.
     - minor
     - The sink is now a copy of the tail reference (row 64), and every
       MOS current source of the bias block has a row.
     - bias_saturation and if1g_bias_saturation
   * - 56
     - quad_current_min was taken for an average and said not to guard the
       emitter-node capacitance.
     - minor
     - None needed. The row takes the lowest instantaneous current over
       the LO period, and it fell from 1.28 to 1.13 mA when 5 um fingers
       loaded the node (scratch conv runs). The extracted wiring on em_p
       and em_n is 31.0 and 30.9 fF, as in the first release.
     - quad_current_min; core sign-off run
   * - 57
     - tt, 27 C. On the real tail source the transconductor's third-order
       coefficient is 17 % larger than with grounded Re, about 0.8 dB off
       its intercept.
     - minor
     - The model's transconductor bench sits on the real tail. The 1 dB
       lost on the transconductor's intercept is won back in the buffer,
       whose pull-downs return to 58 fingers (row 70).
     - iip3 and iip3_stretch in both modes
   * - 58
     - Stale comments on kakra_gm (RE) and kakra_inject (2 um fingers,
       overdrive).
     - minor
     - kakra_gm names the kit's internal RE. kakra_inject was rewritten.
     - Read.
   * - 59
     - fast, 85 C, 3.6 V, ten seeds of the reviewer's bench. The lowest
       quad Vce falls from 0.417 to 0.383 V with mismatch.
     - risk
     - None needed. The Vce floor runs over the samples at 3.6 V.
     - vce_min_mismatch; 0.370 V worst in run U2 (fast, 85 C, sample 1)
   * - 60
     - 1 GHz mode. Without C_IF the load-node ripple sets the quad's
       lowest Vce, 0.31 V with no load capacitance on the reviewer's
       bench.
     - risk
     - The real node holds the ripple. The lowest Vce is 0.43 V without
       mismatch and 0.37 V in the worst sample.
     - if1g_vce_min and if1g_vce_min_mismatch (fast, 85 C, 3.6 V, ten
       samples)
   * - 61
     - ff MOS and hbt bcs with wcs resistors, 85 C, 3.6 V. The quad's DC
       Vce is 25 mV lower than at the fast corner.
     - risk
     - None needed.
     - make crossings, run X2 (design notes, section 12.6)
   * - 62
     - Revised plan. vce_min_mismatch ran at 100 MHz only. With 30 fF of
       load-node capacitance the reviewer's 1 GHz bench read 0.349 V in one
       seed.
     - minor
     - if1g_vce_min_mismatch over ten samples at fast, 85 C, 3.6 V.
     - if1g_vce_min_mismatch
   * - 63
     - The revision said an R_a drawn 35 % long is not caught. Drawn long
       in both halves it is caught at slow, 85 C.
     - minor
     - The design notes record that only the rppd half was lengthened.
       The fault on lb stays.
     - Read.
   * - 64
     - Revised plan. The 1 GHz gains of the plan and the revision
       disagreed (8.22 and 7.76 dB for the same design).
     - minor
     - The plan's 8.22 dB was taken before the series collector resistor
       went in, the 7.76 dB with it. Both variants were rerun on one
       bench (design notes, section 6.29).
     - Scratch conv runs at tt, schematic core
   * - 65
     - Stale labels on the chain and replica resistors, and a collector
       comment that held only while the follower carries well over the
       divider's 0.2 mA.
     - minor
     - Labels set to the drawn values. The comment names the condition.
     - Read.
   * - 66
     - Power-up below 3.0 V in 200 ns ramps. The gm and quad pass 1.5 V of
       Vce for a moment (the quad 1.70 V), as they did in the first
       release.
     - noted
     - None. The specification holds the 1.5 V limit at 3.6 V, inside the
       supply range, and no row covers a ramp.
     - Not covered.
   * - 67
     - Found while building. Injection fingers of 5 um (overdrive 0.75 V)
       doubled the injection noise, because at 12 GHz the source node's
       capacitance shunts the source resistor and the channel noise
       follows gm. A 550 ohm source resistor did not help.
     - moderate
     - Fingers back to 2 um at 1.2 V overdrive, with the source drop cut
       instead (row 49, design notes, section 6.28).
     - noise_figure_dsb and inject_saturation
   * - 68
     - Found while building. A 40 ohm series rppd in each follower
       collector cost 0.26 dB of buffer gain at 1 GHz.
     - moderate
     - V_BE multiplier (design notes, section 6.29).
     - if1g_function_typical and if1g_conversion_gain_trimmed
   * - 69
     - Found while building. slow, 85 C, 3.0 V. The injection replica's
       L 4 um sink, at Vds = vgp, sat in its knee (vdss 0.49 to 0.60 V) and
       held I_inj up to 13 % low, which lifted I_q and V_RL where the tail
       has least room.
     - moderate
     - The sink is a copy of the tail reference unit (L 1 um), so I_inj and
       the tail share one mirror chain and one Vds swing.
     - bias_saturation; I_inj within 1.28 to 1.32 mA over ten samples at
       tt (scratch conv run)
   * - 70
     - Found while building. fast, 1 GHz. With the tail the model IIP3 fell
       to +0.01 dBm against the 0 dBm stretch row.
     - moderate
     - Pull-downs back to 58 fingers, 1.1 mW of the 2.4 mW that the tail
       design saved at tt.
     - iip3_stretch and if1g_iip3_stretch
   * - 71
     - Found while building. An ngspice note written to stderr landed
       inside an echoed figure of the model bench's settling run, so the
       planted buffer fault crashed the bench at slow instead of failing
       its row.
     - moderate
     - Command benches keep ngspice's stderr in a file of its own
       (design notes, section 6.31).
     - [[fault]] buffer_pulldown_tenth, caught in run U2
   * - 72
     - Found after the third release landed. The datasheet and README kept
       run U2's figures and circuit values after the differential trim
       array.
     - moderate
     - Documents retaken from run V1, with the 1 GHz trim range caveat.
     - run V1
