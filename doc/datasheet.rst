=========================================================
KAKRA Ku-band downconversion mixer, IHP SG13G2, datasheet
=========================================================

1 Description
=============

KAKRA is a double-balanced downconversion mixer macro for the receiver chip
of a satellite-TV LNB. It converts the 11.7 to 12.7 GHz downlink to a
100 MHz IF with low-side LO injection, and its conversion gain is trimmed
in production to 8 dB by a 4-bit load array, so that the LNB's gain plan
holds from part to part.

The mixer is a Gilbert cell built around current injection. An
rppd-degenerated npn13G2 pair converts the RF voltage to current at 3.0 mA
a side. A pair of sg13_hv PMOS sources injects 1.3 mA a side into the
emitter nodes of the switching quad, so the quad and its loads carry only
1.7 mA a side. The loads can then be large without eating headroom, which
is where the gain comes from. Half of each load is rsil, whose positive
temperature coefficient holds the gain within about 0.4 dB from -40 to
85 C. An emitter follower a side drives the 50 ohm IF load, and an HV NMOS
pull-down under each follower, driven from the opposite side, takes the
load current, so the follower's current stays nearly still and the buffer
adds little distortion.

::

                 vdd ────────┬──────────────────┬─────────────┐
                             │ RL + trim array  │ diode       │
  rf_p/n ─► RF input ─► transconductor ─► quad ─► IF node ─► follower ─► if_p/n
  (DC block, coil,      (Re)              ▲  ▲    (C_IF)     + cross-    50 ohm
   shunt match)                           │  │               driven
                                          │  └── PMOS injection, 1.3 mA a side
  lo_p/n ─► LO coupling ──────────────────┘      pull-down
  iref ─► bias: gm base, PMOS gate, LO common mode, buffer replica
  trim0..3 ─► gate dividers ─► trim switches

The transconductor, injection pair and quad form the drawn core
(66.6 x 39 um). The input coil, loads, trim array, buffer and bias stay
schematic, as the specification places them outside the core. A Verilog-A
model of the whole macro (section 6) gives gain, third-order intercept and
noise for system simulation.

2 Pins
======

The macro is ``kakra_mixer``. Its pins are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Kind
     - Level
   * - rf_p, rf_n
     - input
     - AC-coupled, 50 ohm differential match
   * - lo_p, lo_n
     - input
     - AC-coupled, -5 dBm from 50 ohm differential, no match
   * - if_p, if_n
     - output
     - DC about 1.5 V, drives 50 ohm differential
   * - trim0 to trim3
     - static input
     - 0 V or vdd, trim0 is the LSB, code 0 gives the highest gain
   * - iref
     - input
     - 100 uA sunk from a source on vdd, pin at about 1.3 V
   * - vdd, gnd
     - supply
     - 3.0 to 3.6 V

3 Operating conditions
======================

Every figure of this datasheet holds within the conditions below.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 3.0 to 3.6 V
   * - Temperature
     - -40 to 85 C
   * - RF input
     - 11.7 to 12.7 GHz, -40 dBm available from 50 ohm differential
   * - LO input
     - RF minus 100 MHz, -5 dBm available from 50 ohm differential
   * - IF load
     - 50 ohm differential
   * - Reference current
     - 100 uA
   * - Trim code
     - set once at 27 C and 3.3 V, then held

The corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, resistors,
capacitors and HBT wcs) and fast (ff, 3.6 V, 85 C, bcs).

4 Electrical characteristics
============================

The table below gives every figure of the specification at the three
corners. The source column says where each figure comes from. "Extracted"
means the drawn core from its Magic extraction (wiring capacitance) with
the other blocks as schematics. The sign-off labels these rows
"schematic" because those other blocks have no layout. "Model" means the
Verilog-A model fitted at that corner. Every figure is before trim at mid
code 8, except where the trim column says after. The runs are:

- run F: ``signoff sim signoff/kakra.toml BENCH --corner tt,slow,fast`` of
  the model, band, s11, load and loop benches on commit 979e586;
- run V: ``signoff sim`` of the vce, trim, conv and noise benches at the
  three corners with 10 fixed-seed mismatch samples, on the tree of commit
  dc1da3f, whose circuits are those of this datasheet, with a scratch copy
  of the configuration that leaves out the rows of the 1 GHz IF option;
- run T: ``make twotone`` at tt on the tree of commit 37e5064.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
     - Source, trim, run
   * - Conversion gain at 12.2 GHz (dB)
     - 6.5 to 9.5 at tt, 5 to 11
     - 7.94
     - 8.01
     - 7.54
     - extracted, before, V
   * - Conversion gain at 12.2 GHz, -40 C (dB)
     - 7 to 9
     - 8.09
     - 8.01
     - 8.27
     - extracted, after, V
   * - Conversion gain at 12.2 GHz, 85 C (dB)
     - 7 to 9
     - 7.68
     - 7.57
     - 7.83
     - extracted, after, V
   * - Trim code chosen at 27 C and 3.3 V
     -
     - 8
     - 8
     - 7
     - extracted, V
   * - Gain flatness, 11.7 to 12.7 GHz (dB)
     - at most 1.5
     - 0.050
     - 0.049
     - 0.047
     - extracted, before, F
   * - Highest S11 in band (dB)
     - at most -8
     - -33.7
     - -25.5
     - -30.0
     - extracted, F
   * - DSB noise figure, estimate from .noise (dB)
     - at most 20
     - 15.67
     - 15.88
     - 15.52
     - extracted, before, V
   * - IIP3, lowest over the band (dBm)
     - at least -6, stretch 0
     - +4.19
     - +4.87
     - +3.50
     - model, before, F
   * - IIP3 at 12.2 GHz, two-tone (dBm)
     -
     - +3.49
     -
     -
     - extracted, before, T
   * - Model against transistor gain at 12.2 GHz (dB)
     - at most 0.5
     - 0.096
     - 0.108
     - 0.086
     - model and extracted, before, F
   * - LO leakage at the IF port, worst of 10 mismatch samples (dBm)
     - at most -35
     - -44.4
     - -45.5
     - -43.3
     - extracted, before, V
   * - Supply power at 3.3 V (mW)
     - at most 50
     - 47.76
     -
     -
     - extracted, V
   * - Highest npn13G2 Vce at 3.6 V, -40 and 85 C (V)
     - at most 1.5
     - 1.396
     - 1.322
     - 1.466
     - extracted, code 15, V
   * - Highest sg13_hv Vgs at 3.6 V (V)
     - at most 3.3
     - 3.03
     - 3.03
     - 3.03
     - extracted, V
   * - Lowest quad pair current (mA)
     - above 0.1
     - 1.07
     - 1.08
     - 1.12
     - extracted, before, V
   * - Trim array against the gain-versus-code equation (dB)
     - at most 0.1
     - 0.032
     - 0.022
     - 0.037
     - schematic load and buffer, F
   * - Buffer loop return ratio, largest over 1 MHz to 30 GHz
     - at most 0.5
     - 0.161
     - 0.166
     - 0.157
     - schematic buffer, F

The noise figure is an estimate, because ngspice has no periodic noise
analysis. It is built from .noise runs with the quad held by a DC offset
at its bases and weighted by the share of the LO period spent in
transition. The LO leakage row is judged at tt on ten fixed-seed mismatch
samples, and the slow and fast samples were run as a check. Supply power
is 42.3 mW at the slow corner (3.0 V) and 52.4 mW at the fast corner
(3.6 V), where the specification sets no limit.

4.1 Every part
--------------

The specification holds for each part, so the Vce and trimmed-gain rows
also run over the ten fixed-seed mismatch samples. The table gives the
worst sample at each corner (run V, extracted core). The trimmed-gain row
is judged at tt. The slow and fast samples were trimmed as a check of the
margin on every part.

.. list-table::
   :header-rows: 1

   * - Figure over the 10 samples
     - Limit
     - tt
     - slow
     - fast
   * - Highest npn13G2 Vce, 3.6 V, -40 C (V)
     - at most 1.5
     - 1.428
     - 1.401
     - 1.483
   * - Highest npn13G2 Vce, 3.6 V, 85 C (V)
     - at most 1.5
     - 1.400
     - 1.388
     - 1.428
   * - Trimmed gain at -40 C (dB)
     - 7 to 9
     - 8.05 to 8.26
     - 7.95 to 8.18
     - 8.16 to 8.37
   * - Trimmed gain at 85 C (dB)
     - 7 to 9
     - 7.64 to 7.88
     - 7.50 to 7.77
     - 7.69 to 7.94
   * - Trim codes chosen
     -
     - 7, 8
     - 7, 8
     - 6, 7

With the LO absent, as at power-up, each quad pair splits its current in
the ratio of its two devices' areas, so one load node of a part can sit up
to about 0.2 V above the other. The quad device on the raised side then
carries the highest Vce, and the buffer steers part of that offset as DC
through the IF load. Each follower's collector is fed by a diode of its own
size, so its Vce stays near the load drop (at most 1.27 V) whatever share of
the offset current it carries.

4.2 IF buffer
-------------

Each side is an npn13G2 follower (Nx 8) with a diode-connected npn13G2 on
its collector, an HV NMOS pull-down (58 fingers, L 0.45 um) whose gate is
coupled through 2 pF from the opposite follower's emitter, and 4.5 ohm of
series output resistance to the pin. At tt each side carries 3.43 mA, and
the pull-down current rises with temperature through a 6 kohm rsil under
its replica. The buffer loses 0.66 dB from -40 to 85 C. The model fit gives
an output resistance of 19.1 ohm a side at tt (run F). The IF port is DC
coupled. A mismatch offset between the load nodes drives DC through the
load, which an application that AC-couples the port does not see. The
cross-coupling closes a loop whose return ratio stays below 0.17 at every
corner, so it cannot oscillate.

IIP3 is set by the quad with the loads and buffer (+4.3 dBm referred to the
input at tt, run F) more than by the transconductor (+15.9 dBm). The model
meets the 0 dBm stretch target at every corner, and the transistor
two-tone at tt reads +3.49 dBm, 0.77 dB below the model at 12.2 GHz.

5 Trim procedure
================

The gain is trimmed once at 27 C and 3.3 V, and the code is then held over
supply and temperature. The procedure is product code in
``kakra/trim.py``:

1. Program mid code 8 and measure the conversion gain at 12.2 GHz.
2. Predict the gain at every code from the measured gain and the model's
   gain step, and program the code nearest 8 dB.
3. Measure again. A reading within half a step of 8 dB ends the trim.
4. Otherwise predict again from the new reading, and move at most two
   more codes before reporting the nearest reading.

A part whose 8 dB lies beyond codes 0 to 15 is reported as out of range,
never clamped. A reading that is missing, not a number, not finite or
outside -20 to 40 dB is refused, and no code is picked from it.

The gain step is that of the load network in the Verilog-A model. Each
side of the IF load is RL in parallel with C_IF, the buffer input and four
binary-weighted branches of rppd units in series with cmim, each ending on
an sg13_hv NMOS switch. The Python procedure and the Verilog-A model read
one parameter file, ``model/kakra_load.vams``, whose resistances follow
quadratic fits to the kit models about 27 C. The steps at 27 C from the
gain-versus-code equation are given below, relative to code 8.

.. list-table::
   :header-rows: 1

   * - Code
     - 0
     - 2
     - 4
     - 6
     - 8
     - 10
     - 12
     - 14
     - 15
   * - Gain step (dB)
     - +2.14
     - +1.56
     - +1.01
     - +0.50
     - 0
     - -0.46
     - -0.90
     - -1.32
     - -1.52

The first prediction from mid code sets the trim range. Its code 0 end lies
half the step from code 0 to code 1 beyond the gain at code 0, and its code
15 end half the step from code 14 to code 15 beyond the gain at code 15. A
part whose steps follow the equation is therefore trimmed when it reads
5.71761 to 9.61624 dB at mid code, and is out of range otherwise. With
readings given to 0.001 dB, 5.718 and 9.616 dB are the last readings that
trim, while 5.717 and 9.617 dB are out of range. These edges are computed
by ``make test`` from the gain-versus-code equation with the load
parameters at 27 C (model, before trim). Within the range the part trims
to within half a step of 8 dB, which is at most 0.15 dB.

5.1 Production entry point
--------------------------

``python3 -m kakra.lot LOTFILE`` trims a lot from a file of tester
readings. The file is CSV with the header line ``part,code,gain_db`` and
one reading a line, giving the part, the code at which the reading was
taken and the conversion gain in dB at 27 C and 3.3 V. Blank lines and
lines starting with ``#`` are ignored, and the order of lines has no
effect. Every part needs a reading at mid code 8.

The trim runs in passes. After each pass every part with status
``measure`` is read at the code given, the new line is added to the file,
and the file is run again. A part needs at most four readings. The command
prints one line a part and a last line with the count of each status, and
``--out FILE`` writes the same results as CSV (part, status, code,
gain_db, reason). Each part ends in one of the statuses below.

.. list-table::
   :header-rows: 1

   * - Status
     - Code
     - Gain
     - Meaning
   * - trimmed
     - code to program
     - reading at that code
     - the part is trimmed
   * - out_of_range
     -
     - last reading
     - 8 dB lies beyond codes 0 to 15
   * - measure
     - code to read next
     -
     - one more reading is needed
   * - error
     -
     -
     - the reason names the line and the fault

A part is an error when any of its lines has a missing, non-numeric,
non-finite or out-of-range gain, a code that is not an integer from 0 to
15, a code given twice, a wrong number of fields or a byte that is not
UTF-8, and when it has no reading at code 8. Such bytes are shown as
``\xNN`` in the part name and the reason. Every other part of the lot is
still trimmed. A line without a part name is reported with its line
number.

The results file is written under a temporary name in its own folder and
renamed when complete, so a failed write leaves any earlier results file
as it was. An output that is the lot file, whether by the same path,
another path, a symbolic link or a hard link, is refused before anything
is printed or written.

The exit status is 0 when no part or line has an error and 1 otherwise.
It is 2 when the lot file cannot be read, has a wrong header or holds no
reading, and when the output is the lot file or cannot be written.

6 Verilog-A model
=================

``model/kakra_mixer.va`` models the whole macro with the pins of
``kakra_mixer``. ``make model`` compiles it with OpenVAF into
``build/model/kakra_mixer.osdi``, which ngspice loads with ``pre_osdi``.
The model uses continuous-time constructs only. Its equations are:

- RF input: a resistance r_in across rf_p and rf_n.
- Transconductor: the RF voltage through one pole at rf_pole, plus a white
  input noise voltage of 4kT r_noise, gives a current
  gm1 x - gm3 x^3 a side.
- Quad: that current times tanh(v_LO / v_switch) enters the loads, scaled
  by load_scale, the ratio of the simulated load at mid code to the load
  equation. The LO pins see r_lo.
- Load: on each side RL with C_IF and the buffer input, and the four trim
  branches decoded from the trim pins, with the parameters of the shared
  load file and RL and the units drifting with temperature.
- Buffer: an open-circuit gain buffer_gain and a third-order term
  buffer_cubic on the differential load voltage, through r_out a side to
  the IF pins, at a DC level v_out.
- Supply and reference: i_supply from vdd and r_iref at iref.

6.1 Fit
-------

The ``model`` bench fits the model at each corner from two block benches
run on the same netlists as every other row, with the core extracted.

.. list-table::
   :header-rows: 1

   * - Bench
     - Drive
     - Parameters
   * - ``benches/model_gm.sp``
     - RF source, three tones at -40 dBm across the band, then 12.2 GHz at
       -10, -5 and 0 dBm, quad held on by 0.2 V at its bases
     - r_in, rf_pole, gm1, gm3 from the gm pair's collector currents
   * - ``benches/model_quad.sp``
     - RF current of 25, 250 and 450 uA a side into the quad emitter
       nodes at the real LO, no RF at the input
     - r_lo, v_switch, load_scale, buffer_gain, buffer_cubic, r_out, v_out,
       i_supply, r_iref
   * - ``benches/noise.sp``
     - as the noise row
     - r_noise, so that the model's DSB noise figure is the transistors'

The fit (``kakra/fit.py``) refers every gain to the source EMF, so the
model is exact at 12.2 GHz and mid code where the two benches are
exact. The bench then runs the model alone, and the conv deck on the
transistors for comparison. The fitted parameters of run F are given below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - r_in (ohm)
     - 51.3
     - 55.2
     - 47.6
   * - rf_pole (GHz)
     - 141
     - 126
     - 183
   * - gm1 (mS)
     - 7.587
     - 7.230
     - 7.972
   * - gm3 (mA/V^3)
     - 2.57
     - 1.90
     - 3.15
   * - r_noise (ohm)
     - 461
     - 519
     - 411
   * - r_lo (ohm)
     - 3565
     - 3635
     - 3433
   * - v_switch (mV)
     - 129.6
     - 127.8
     - 130.4
   * - quad efficiency
     - 0.5954
     - 0.5966
     - 0.5947
   * - load per side at code 8 (ohm)
     - 413.5
     - 419.4
     - 396.3
   * - load_scale
     - 0.9828
     - 1.0825
     - 0.8821
   * - buffer_gain
     - 1.1589
     - 1.1670
     - 1.1523
   * - buffer_cubic (1/V^2)
     - 0.400
     - 0.346
     - 0.497
   * - r_out (ohm)
     - 19.13
     - 19.24
     - 19.50

6.2 Agreement with the transistors
----------------------------------

The model and the transistors are compared at each corner in the table
below (run F).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Source
   * - Conversion gain at 12.2 GHz, model (dB)
     - 7.84
     - 7.90
     - 7.45
     - model, before
   * - Conversion gain at 12.2 GHz, transistors (dB)
     - 7.94
     - 8.01
     - 7.54
     - extracted, before
   * - Model minus transistors (dB)
     - -0.096
     - -0.108
     - -0.086
     - model and extracted
   * - Model flatness, 11.7 to 12.7 GHz (dB)
     - 0.010
     - 0.012
     - 0.008
     - model, before
   * - DSB noise figure, model (dB)
     - 15.67
     - 15.88
     - 15.52
     - model, before
   * - DSB noise figure, transistor estimate (dB)
     - 15.67
     - 15.88
     - 15.52
     - extracted, before
   * - IIP3 at 12.2 GHz, model (dBm)
     - +4.26
     - +4.92
     - +3.56
     - model, before
   * - IIP3 predicted by the fit (dBm)
     - +4.05
     - +4.70
     - +3.37
     - fit
   * - IM3 slope of the model two-tone (dB/dB)
     - 3.07 to 3.12
     - 3.09 to 3.15
     - 3.06 to 3.11
     - model

The model's gain step over codes 0 to 15 differs from the Python equation by
less than 2e-5 dB, which shows that both use the same load. The model's
two-tone uses tones 20 MHz apart at 30, 25 and 20 dB below the cascade IIP3
that the fit predicts, with a 50 ns window after 100 ns of settling, because
the trim branches settle with up to 18 ns and their start-up skirt would
reach the IM3 bins. The transistor two-tone of run T uses -30, -25 and -20
dBm a tone with the same window, and gives an IM3 slope of 3.00. At tt the
model reads +4.26 dBm at 12.2 GHz against +3.49 dBm on the
transistors, so the model is about 0.8 dB optimistic.

7 Typical curves
================

The plots are drawn by ``doc/plots.py`` (``make plots``) from the outputs
of run C, the clean-clone CI run of commit e05f18c, with the core
extracted. Run C gave the same worst figure as section 4 on every row that it judges.

.. figure:: cg_frequency.png

   Conversion gain against RF frequency, mid code, before trim.

.. figure:: cg_code.png

   Conversion gain against trim code at each corner's supply and
   temperature. Points are the conv bench's gain at code 8 plus the load
   bench's step, lines the gain-versus-code equation.

.. figure:: trim_temperature.png

   Gain after trim against temperature, code set at 27 C and 3.3 V.

.. figure:: noise_contributors.png

   Input-referred noise resistance of each group, an estimate from .noise,
   before trim.

.. figure:: core_layout.png

   The drawn core. The quad is a common-centroid cross-quad with dummies
   at the ends, the gm pair is interdigitated and the injection pair is
   ABBA with dummy fingers.
