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
temperature coefficient holds the gain within about 0.6 dB from -40 to
85 C. An emitter follower drives the 50 ohm IF load.

::

                 vdd ────────┬──────────────────┬─────────────┐
                             │ RL + trim array  │ Rc          │
  rf_p/n ─► RF input ─► transconductor ─► quad ─► IF node ─► follower ─► if_p/n
  (DC block, coil,      (Re)              ▲  ▲    (C_IF)                 50 ohm
   shunt match)                           │  └── PMOS injection, 1.3 mA a side
  lo_p/n ─► LO coupling ──────────────────┘
  iref ─► bias: gm base, PMOS gate, buffer sinks, LO common mode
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
Verilog-A model fitted at that corner. All figures come from run A, the sign-off run ``signoff run
signoff/kakra.toml`` of commit fa36dba made by ``bash .ci/run`` in a clean
clone, except the transistor two-tone, which comes from run B, ``make
twotone`` at tt on the working tree that became that commit, with the same
circuits and two-tone bench. Every figure is before trim at mid code 8,
except where the trim column says after.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
     - Source, trim
   * - Conversion gain at 12.2 GHz (dB)
     - 6.5 to 9.5 at tt, 5 to 11
     - 7.99
     - 8.13
     - 7.61
     - extracted, before
   * - Conversion gain at 12.2 GHz, -40 C (dB)
     - 7 to 9
     - 8.22
     - 8.13
     - 8.18
     - extracted, after
   * - Conversion gain at 12.2 GHz, 85 C (dB)
     - 7 to 9
     - 7.67
     - 7.49
     - 7.61
     - extracted, after
   * - Trim code chosen at 27 C and 3.3 V
     -
     - 8
     - 8
     - 8
     - extracted
   * - Gain flatness, 11.7 to 12.7 GHz (dB)
     - at most 1.5
     - 0.051
     - 0.050
     - 0.048
     - extracted, before
   * - Highest S11 in band (dB)
     - at most -8
     - -33.7
     - -25.5
     - -30.0
     - extracted
   * - DSB noise figure, estimate from .noise (dB)
     - at most 20
     - 15.6
     - 15.8
     - 15.5
     - extracted, before
   * - IIP3, lowest over the band (dBm)
     - at least -6
     - -1.47
     - -0.84
     - -1.58
     - model, before
   * - IIP3 at 12.2 GHz, two-tone (dBm)
     -
     - -1.01
     -
     -
     - extracted, before, run B
   * - Model against transistor gain at 12.2 GHz (dB)
     - at most 0.5
     - 0.085
     - 0.097
     - 0.075
     - model and extracted, before
   * - LO leakage at the IF port, worst of 10 mismatch samples (dBm)
     - at most -35
     - -43.6
     -
     -
     - extracted, before
   * - Supply power at 3.3 V (mW)
     - at most 50
     - 48.1
     -
     -
     - extracted
   * - Highest npn13G2 Vce at 3.6 V, -40 and 85 C (V)
     - at most 1.5
     - 1.376
     - 1.342
     - 1.433
     - extracted, code 15
   * - Highest sg13_hv Vgs at 3.6 V (V)
     - at most 3.3
     - 3.03
     - 3.03
     - 3.03
     - extracted
   * - Lowest quad pair current (mA)
     - above 0.1
     - 1.05
     - 1.06
     - 1.10
     - extracted, before
   * - Trim array against the gain-versus-code equation (dB)
     - at most 0.1
     - 0.024
     - 0.016
     - 0.030
     - schematic load and buffer

The noise figure is an estimate, because ngspice has no periodic noise
analysis. It is built from .noise runs with the quad held by a DC offset
at its bases and weighted by the share of the LO period spent in
transition. The LO leakage row is judged at tt on ten fixed-seed mismatch
samples. Supply power is 43.5 mW at the slow corner (3.0 V) and 52.9 mW at
the fast corner (3.6 V), where the specification sets no limit.

IIP3 reaches the 0 dBm stretch target at no corner. The limit is the IF
buffer, not the core. In the model's quad bench at tt, the buffer's gain
into 50 ohm falls by 0.41 dB between 25 and 450 uA of RF current a side,
while the quad's conversion efficiency falls by only 0.02 dB. Referred to
the RF input, the transconductor alone has an IIP3 of +15.8 dBm and the quad
with the loads and buffer -1.5 dBm. Each follower sinks 3.5 mA into the 25
ohm half of the IF load, and by hand estimate about 5 mA a side would be
needed for 0 dBm. That adds about 10 mW to the 48.1 mW already drawn at tt,
beyond the 50 mW limit, so the stretch row needs a buffer with an active
pull-down.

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
transistors for comparison. The fitted parameters of run A are given below.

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
     - 140
     - 125
     - 182
   * - gm1 (mS)
     - 7.588
     - 7.231
     - 7.972
   * - gm3 (mA/V^3)
     - 2.61
     - 1.93
     - 3.20
   * - r_noise (ohm)
     - 457
     - 515
     - 408
   * - r_lo (ohm)
     - 3560
     - 3633
     - 3429
   * - v_switch (mV)
     - 129.2
     - 127.3
     - 130.1
   * - quad efficiency
     - 0.5957
     - 0.5970
     - 0.5949
   * - load per side at code 8 (ohm)
     - 407.9
     - 412.7
     - 392.5
   * - load_scale
     - 0.9696
     - 1.0651
     - 0.8737
   * - buffer_gain
     - 1.0061
     - 1.0066
     - 1.0056
   * - buffer_cubic (1/V^2)
     - 1.378
     - 1.210
     - 1.475
   * - r_out (ohm)
     - 12.52
     - 11.99
     - 13.12

6.2 Agreement with the transistors
----------------------------------

The model and the transistors are compared at each corner in the table
below (run A).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Source
   * - Conversion gain at 12.2 GHz, model (dB)
     - 7.91
     - 8.03
     - 7.53
     - model, before
   * - Conversion gain at 12.2 GHz, transistors (dB)
     - 7.99
     - 8.13
     - 7.61
     - extracted, before
   * - Model minus transistors (dB)
     - -0.085
     - -0.097
     - -0.075
     - model and extracted
   * - Model flatness, 11.7 to 12.7 GHz (dB)
     - 0.010
     - 0.012
     - 0.008
     - model, before
   * - DSB noise figure, model (dB)
     - 15.64
     - 15.85
     - 15.49
     - model, before
   * - DSB noise figure, transistor estimate (dB)
     - 15.64
     - 15.85
     - 15.49
     - extracted, before
   * - IIP3 at 12.2 GHz, model (dBm)
     - -1.39
     - -0.73
     - -1.51
     - model, before
   * - IIP3 predicted by the fit (dBm)
     - -1.61
     - -1.04
     - -1.68
     - fit
   * - IM3 slope of the model two-tone (dB/dB)
     - 3.07 to 3.14
     - 3.10 to 3.19
     - 3.05 to 3.12
     - model

The model's gain step over codes 0 to 15 differs from the Python equation by
less than 2e-5 dB, which shows that both use the same load. The model's
two-tone uses tones 20 MHz apart at 30, 25 and 20 dB below the cascade IIP3
that the fit predicts, with a 50 ns window after 100 ns of settling, because
the trim branches settle with up to 18 ns and their start-up skirt would
reach the IM3 bins. The transistor two-tone of run B uses -35, -30 and -25
dBm a tone with the same window, and gives an IM3 slope of 3.06. At tt the
model reads -1.39 dBm at 12.2 GHz against -1.01 dBm on the transistors, so
the model is about 0.4 dB pessimistic.

7 Typical curves
================

The plots are drawn by ``doc/plots.py`` (``make plots``) from the outputs
of run A, with the core extracted.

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
