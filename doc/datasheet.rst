=========================================================
KAKRA Ku-band downconversion mixer, IHP SG13G2, datasheet
=========================================================

1 Description
=============

KAKRA is a double-balanced downconversion mixer macro for the receiver chip
of a satellite-TV LNB. It converts the 11.7 to 12.7 GHz downlink with
low-side LO injection to a 100 MHz IF, or to a 1 GHz IF when its ifsel pin
is high. Its conversion gain is trimmed in production to 8 dB by a 4-bit
load array in either mode, so that the LNB's gain plan holds from part to
part.

The mixer is a Gilbert cell built around current injection. An
rppd-degenerated npn13G2 pair on a 6.0 mA tail source converts the RF
voltage to current at 3.0 mA a side. A pair of sg13_hv PMOS sources
injects 1.3 mA a side into the emitter nodes of the switching quad, so the
quad and its loads carry only 1.7 mA a side. The loads can then be large without eating headroom, which
is where the gain comes from. Half of each load and half of each input
shunt are rsil, whose positive temperature coefficient holds the gain
within about 0.5 dB from -40 to 85 C. An emitter follower a side drives
the 50 ohm IF load, and an HV NMOS pull-down under each follower, driven
from the opposite side, takes the load current, so the follower's current
stays nearly still and the buffer adds little distortion.

The LO common mode and the transconductor's base are referred down from
vdd through a replica of the load drop, which holds the collector-base
voltage of the quad and of the transconductor. The tail source below the
pair takes the rest of the supply, so at 3.6 V no npn13G2 of the mixer
sees more than 1.27 V of Vce in any of the ten fixed-seed mismatch
samples.

In the 1 GHz mode C_IF and a mode branch beside it are switched out of the
IF node. A 600 ohm resistor in front of each follower base then makes the
second pole that keeps the LO off the IF port, and the mode branch, which
is in only at 100 MHz, brings the two modes to about the same gain.

::

                 vdd ────────┬──────────────────┬──────────────┐
                             │ RL + trim array  │ V_BE multiplier
  rf_p/n ─► RF input ─► transconductor ─► quad ─► IF node ─► filter ─► follower ─► if_p/n
  (DC block, coil,      (Re)  │           ▲  ▲    (C_IF and            + cross-    50 ohm
   shunt match)               │           │  │     mode branch,         driven
                             tail         │  │     switched)            pull-down
                              │           │  └── PMOS injection, 1.3 mA a side
  lo_p/n ─► LO coupling ──────┼───────────┘
  iref ─► bias: tail source, PMOS gate, LO common mode and gm base from vdd, buffer replica
  trim0..3 ─► gate dividers ─► trim switches
  ifsel ─► divider ─► mode inverter ─► C_IF and mode-branch switches

The transconductor, injection pair and quad form the drawn core
(66.6 x 39.2 um), whose tail pin leads the pair's current to the tail
source. The input coil, loads, trim array, buffer and bias stay
schematic, as the specification places them outside the core. A Verilog-A
model of the whole macro (section 6) gives gain, third-order intercept and
noise for system simulation in either mode.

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
   * - ifsel
     - static input
     - 0 V or open for the 100 MHz IF, vdd for the 1 GHz IF
   * - iref
     - input
     - 100 uA sunk from a source on vdd, pin at about 1.3 V
   * - vdd, gnd
     - supply
     - 3.0 to 3.6 V

The ifsel and trim pins each see a divider of 100 kohm to ground and draw
no more than 36 uA at 3.6 V.

2.1 Drawn core
--------------

The drawn core is ``kakra_core``, with the pins below. Its layout is built
by ``make layout`` from ``layout/kakra_core.tcl``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Net in the macro
     - Level
   * - base_p, base_n
     - transconductor bases, from the RF input
     - DC vbgm, 1.46 to 2.27 V
   * - lo_p, lo_n
     - quad bases, from the LO coupling
     - DC locm, about 0.2 V above the load nodes
   * - if_p, if_n
     - quad collectors, the load nodes
     - vdd - V_RL, 1.8 to 2.8 V
   * - vgp
     - injection PMOS gates
     - from the bias replica
   * - tail
     - the Re returns, to the tail source
     - 6.0 mA, 0.46 to 1.36 V
   * - vdd, gnd
     - supply
     -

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
     - RF minus the IF (100 MHz or 1 GHz), -5 dBm available from 50 ohm
       differential
   * - IF load
     - 50 ohm differential
   * - Reference current
     - 100 uA
   * - Trim code and mode
     - set once, the code at 27 C and 3.3 V in the mode of use, then held

The corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, resistors,
capacitors and HBT wcs) and fast (ff, 3.6 V, 85 C, bcs).

4 Electrical characteristics
============================

The two tables below give every figure of the specification at the three
corners, the first in the 100 MHz mode and the second in the 1 GHz mode,
with the project's headroom rows. The source column says where each figure
comes from. "Extracted" means the drawn core from its Magic extraction
(wiring capacitance) with the other blocks as schematics. The sign-off
labels these rows "schematic" because those other blocks have no layout.
"Model" means the Verilog-A model fitted at that corner. Every figure is
before trim at mid code 8, except where the trim column says after. Every
figure is from run U2, ``make model`` and ``signoff run`` of
signoff/kakra.toml and signoff/kakra_core.toml on the circuits of commit
2552ba8, which are those of this datasheet.

The table below is the 100 MHz mode.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
     - Source, trim
   * - Conversion gain at 12.2 GHz, mid code (dB)
     - 6.5 to 9.5 at tt, 5 to 11
     - 8.26
     - 8.06
     - 8.18
     - extracted, before
   * - Conversion gain at 12.2 GHz, -40 C (dB)
     - 7 to 9
     - 7.97
     - 8.06
     - 8.05
     - extracted, after
   * - Conversion gain at 12.2 GHz, 85 C (dB)
     - 7 to 9
     - 7.74
     - 7.68
     - 7.84
     - extracted, after
   * - Trim code chosen at 27 C and 3.3 V
     - 
     - 10
     - 8
     - 10
     - extracted
   * - Gain flatness, 11.7 to 12.7 GHz (dB)
     - at most 1.5, stretch 0.8
     - 0.047
     - 0.053
     - 0.042
     - extracted, before
   * - Highest S11 in band (dB)
     - at most -8
     - -12.6
     - -12.9
     - -13.0
     - extracted
   * - DSB noise figure, estimate from .noise (dB)
     - at most 20
     - 14.78
     - 15.29
     - 14.38
     - extracted, before
   * - IIP3, lowest over the band (dBm)
     - at least -6, stretch 0
     - +1.94
     - +2.66
     - +1.14
     - model, before
   * - Model against transistor gain at 12.2 GHz (dB)
     - at most 0.5
     - 0.042
     - 0.058
     - 0.025
     - model and extracted, before
   * - LO leakage at the IF port, worst of 10 mismatch samples (dBm)
     - at most -35
     - -50.9
     - 
     - 
     - extracted, before
   * - Supply power at 3.3 V (mW)
     - at most 50
     - 45.71
     - 
     - 
     - extracted
   * - Highest npn13G2 Vce at 3.6 V, -40 and 85 C (V)
     - at most 1.5
     - 1.047
     - 1.126
     - 1.037
     - extracted, code 15
   * - Highest sg13_hv Vgs at 3.6 V (V)
     - at most 3.3
     - 3.065
     - 3.065
     - 3.064
     - extracted, code 15
   * - Lowest quad pair current (mA)
     - above 0.1
     - 1.04
     - 0.93
     - 1.13
     - extracted, before
   * - Lowest npn13G2 Vce over the LO period, 3.0 and 3.6 V (V)
     - at least 0.35
     - 0.454
     - 0.448
     - 0.437
     - extracted, code 15
   * - Tail Vds less vdss over the LO period, 3.0 V (V)
     - at least 0
     - 0.305
     - 0.200
     - 0.402
     - extracted, code 15
   * - Injection Vsd less vdss over the LO period (V)
     - at least 0
     - 0.361
     - 0.465
     - 0.274
   * - Bias current sources' Vds less vdss (V)
     - at least 0
     - 0.314
     - 0.159
     - 0.467
     - extracted, code 15
   * - Trim array against the gain-versus-code equation (dB)
     - at most 0.1
     - 0.004
     - 0.011
     - 0.020
     - schematic load and buffer
   * - Buffer loop return ratio, largest over 1 MHz to 30 GHz
     - at most 0.5
     - 0.179
     - 0.188
     - 0.165
     - schematic buffer

The table below is the 1 GHz mode.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
     - Source, trim
   * - Conversion gain at 12.2 GHz, mid code (dB)
     - 6.5 to 9.5 at tt, 5 to 11
     - 8.15
     - 7.61
     - 8.37
     - extracted, before
   * - Conversion gain at 12.2 GHz, -40 C (dB)
     - 7 to 9
     - 8.16
     - 8.15
     - 8.24
     - extracted, after
   * - Conversion gain at 12.2 GHz, 85 C (dB)
     - 7 to 9
     - 7.67
     - 7.41
     - 7.86
     - extracted, after
   * - Trim code chosen at 27 C and 3.3 V
     - 
     - 9
     - 5
     - 11
     - extracted
   * - Gain flatness, 11.7 to 12.7 GHz (dB)
     - at most 1.5, stretch 0.8
     - 0.043
     - 0.049
     - 0.038
     - extracted, before
   * - Highest S11 in band (dB)
     - at most -8
     - -12.6
     - -12.9
     - -13.0
     - extracted
   * - DSB noise figure, estimate from .noise (dB)
     - at most 20
     - 14.67
     - 15.22
     - 14.25
     - extracted, before
   * - IIP3, lowest over the band (dBm)
     - at least -6, stretch 0
     - +1.47
     - +2.32
     - +0.56
     - model, before
   * - Model against transistor gain at 12.2 GHz (dB)
     - at most 0.5
     - 0.082
     - 0.099
     - 0.069
     - model and extracted, before
   * - LO leakage at the IF port, worst of 10 mismatch samples (dBm)
     - at most -35
     - -45.3
     - 
     - 
     - extracted, before
   * - Supply power at 3.3 V (mW)
     - at most 50
     - 45.77
     - 
     - 
     - extracted
   * - Highest npn13G2 Vce at 3.6 V, -40 and 85 C (V)
     - at most 1.5
     - 1.048
     - 1.132
     - 1.037
     - extracted, code 15
   * - Lowest quad pair current (mA)
     - 
     - 1.08
     - 0.98
     - 1.17
     - extracted, before
   * - Lowest npn13G2 Vce over the LO period, 3.0 and 3.6 V (V)
     - at least 0.35
     - 0.449
     - 0.447
     - 0.432
   * - Injection Vsd less vdss over the LO period (V)
     - at least 0
     - 0.360
     - 0.465
     - 0.274
     - extracted, code 15
   * - Trim array against the gain-versus-code equation (dB)
     - at most 0.1
     - 0.002
     - 0.026
     - 0.006
     - schematic load and buffer
   * - Buffer loop return ratio, largest over 1 MHz to 30 GHz
     - at most 0.5
     - 0.189
     - 0.198
     - 0.175
     - schematic buffer

The noise figure is an estimate, because ngspice has no periodic noise
analysis. It is built from .noise runs with the quad held by a DC offset
at its bases and weighted by the share of the LO period spent in
transition. The LO leakage row is judged at tt on ten fixed-seed mismatch
samples. Supply power is 40.1 mW at the slow corner (3.0 V) and 50.4 mW
at the fast corner (3.6 V), where the specification sets no limit. The
headroom rows run at 3.0 and 3.6 V and both temperature ends, and their
worst case at each corner is given (section 4.3). The transistor two-tone
at tt is given in section 6.2.

4.1 Every part
--------------

The specification holds for each part, so the Vce and trimmed-gain rows
also run over the ten fixed-seed mismatch samples. The table gives the
range over the samples. The 100 MHz Vce figures and the tt trimmed gains
at 100 MHz are from run U2. The locked rows of the 1 GHz mode and the
trimmed-gain rows at slow and fast do not run over samples, and those
figures are from runs Q1 (the vce bench over the samples at every corner
in the 1 GHz mode), Q2 (the trim bench over the samples at slow and fast
in both modes) and Q3 (the trim bench at tt in the 1 GHz mode),
``signoff sim`` on the circuits of run U2.

.. list-table::
   :header-rows: 1

   * - Figure over the 10 samples
     - Limit
     - 100 MHz
     - 1 GHz
   * - Highest npn13G2 Vce, 3.6 V, -40 C, tt, slow, fast (V)
     - at most 1.5
     - 1.068, 1.086, 1.053
     - 1.068, 1.086, 1.053
   * - Highest npn13G2 Vce, 3.6 V, 85 C, tt, slow, fast (V)
     - at most 1.5
     - 1.140, 1.267, 1.009
     - 1.146, 1.272, 1.016
   * - Lowest npn13G2 Vce over the LO period, 3.6 V, worst corner (V)
     - at least 0.35
     - 0.370, fast, 85 C
     - 0.366, fast, 85 C
   * - Trimmed gain, -40 and 85 C, tt (dB)
     - 7 to 9
     - 7.73 to 8.13
     - 7.59 to 8.25
   * - Trimmed gain, -40 and 85 C, slow (dB)
     - 7 to 9
     - 7.54 to 8.07
     - 7.33 to 8.25
   * - Trimmed gain, -40 and 85 C, fast (dB)
     - 7 to 9
     - 7.85 to 8.22
     - 7.75 to 8.29
   * - Trim codes chosen, tt, slow, fast
     -
     - 8 to 10, 7 to 9, 8 to 10
     - 8 and 9, 4 and 5, 10 and 11

With the LO absent, as at power-up, each quad pair splits its current in
the ratio of its two devices' areas, so one load node of a part can sit up
to about 0.2 V above the other. The buffer steers part of that offset as
DC through the IF load. Each follower's collector diode tracks the
follower's V_BE, so the follower's Vce stays near the load drop less
0.15 V whatever share of the offset current it carries, and the followers
hold the highest Vce of every sample at slow and 85 C.

4.2 IF buffer
-------------

Each side is a 600 ohm base resistor, an npn13G2 follower (Nx 8) and an
HV NMOS pull-down (58 fingers, L 0.45 um) whose gate is driven through
2 pF and 200 ohm from the opposite follower's emitter. The follower's
collector is fed by an npn13G2 of its own size wired as a V_BE multiplier
(753 ohm and 4.36 kohm), which drops 1.17 V_BE, so the follower's Vce sits
about 0.15 V under the load drop whatever share of an offset current it
carries. The followers drive the pins directly. The pull-down gates come
from a four-finger replica at 100 uA over a 1.5 kohm rsil, so the
pull-down current rises with temperature. The model fit gives an output
resistance of 15.8 ohm a side at tt. The IF port is DC coupled. A mismatch
offset between the load nodes drives DC through the load, which an
application that AC-couples the port does not see. The cross-coupling
closes a loop whose return ratio stays below 0.20 at every corner in both
modes, so it cannot oscillate.

IIP3 is set by the quad with the loads and buffer (+2.44 dBm referred to
the input at tt and 100 MHz, +1.88 dBm at 1 GHz) more than by the
transconductor (+12.4 dBm). The model meets the 0 dBm stretch target at
every corner in both modes, by 0.56 dB at fast in the 1 GHz mode.

4.3 Operating point and headroom
--------------------------------

The transconductor sits on a tail source of eight sg13_hv_nmos units
(6.0 mA), and the LO common mode and the transconductor's base are
referred down from vdd through a chain of RL's resistor mix. The quad's
and transconductor's Vce then follow V_BE, not the supply, and the tail's
drop takes what the supply leaves. The table below gives the operating
point with the LO still at the binding points (bias bench, run U2
circuits, extracted core, mid code, no mismatch).

.. list-table::
   :header-rows: 1

   * - Figure (V)
     - slow, -40 C, 3.0 V
     - slow, 85 C, 3.0 V
     - fast, -40 C, 3.6 V
     - tt, 27 C, 3.3 V
   * - Load drop V_RL
     - 0.963
     - 1.204
     - 0.816
     - 1.009
   * - Quad Vce
     - 0.782
     - 0.677
     - 0.738
     - 0.682
   * - Transconductor Vce
     - 0.631
     - 0.452
     - 0.668
     - 0.561
   * - Tail node
     - 0.465
     - 0.508
     - 1.236
     - 0.896
   * - Follower Vce
     - 0.811
     - 1.069
     - 0.666
     - 0.868

The table below gives the device stress and headroom at both supply ends,
from the vce bench of run U2 (code 15, RF and LO running, the LO absent at
the start of the run, 100 MHz mode, no mismatch). The highest Vce takes
the whole run and the others the LO period. The highest Vce is a follower
or collector diode in every case, and the quad and transconductor stay
at or under 0.82 V.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Highest Vce, 3.0 / 3.6 V
     - Lowest Vce, 3.0 / 3.6 V
     - Tail Vds less vdss, 3.0 / 3.6 V
     - Injection Vsd less vdss, 3.0 / 3.6 V
   * - tt, -40 C
     - 1.045 / 1.047
     - 0.614 / 0.582
     - 0.306 / 0.891
     - 0.432 / 0.414
   * - tt, 85 C
     - 0.973 / 1.010
     - 0.480 / 0.454
     - 0.345 / 0.931
     - 0.380 / 0.361
   * - slow, -40 C
     - 1.057 / 1.061
     - 0.628 / 0.592
     - 0.203 / 0.787
     - 0.491 / 0.471
   * - slow, 85 C
     - 1.082 / 1.126
     - 0.451 / 0.448
     - 0.200 / 0.783
     - 0.488 / 0.465
   * - fast, -40 C
     - 1.034 / 1.037
     - 0.607 / 0.579
     - 0.402 / 0.989
     - 0.379 / 0.362
   * - fast, 85 C
     - 0.908 / 0.912
     - 0.465 / 0.437
     - 0.473 / 1.060
     - 0.292 / 0.274

The lowest Vce is held to 0.35 V, where the npn13G2 at the quad's peak
density keeps its ft within about 17 % of its 1 V value. The tail,
injection and bias current sources are held in saturation, Vds less the
kit's saturation voltage vdss of at least 0 V.

5 Trim procedure
================

The gain is trimmed once at 27 C and 3.3 V in the mode in which the part is
used, and the code is then held over supply and temperature. A part used in
both modes needs a code for each. The procedure is product code in
``kakra/trim.py``:

1. Program mid code 8 and measure the conversion gain at 12.2 GHz.
2. Predict the gain at every code from the measured gain and the model's
   gain step in that mode, and program the code nearest 8 dB.
3. Measure again. A reading within half a step of 8 dB ends the trim.
4. Otherwise predict again from the new reading, and move at most two
   more codes before reporting the nearest reading.

A part whose 8 dB lies beyond codes 0 to 15 is reported as out of range,
never clamped. A reading that is missing, not a number, not finite or
outside -20 to 40 dB is refused, and no code is picked from it.

The gain step is that of the load network in the Verilog-A model,
evaluated at the mode's IF. Each side of the IF load is RL, the node's
fixed capacitance, the buffer input behind its 600 ohm filter resistor,
the mode branch (C_IF beside 3 pF and 1.1 kohm, on a switch that is on in
the 100 MHz mode only) and four binary-weighted branches of units, each
0.35 pF toward the node and then 14.1 kohm with a 9 fF phase cap across
it, ending on an sg13_hv NMOS switch. The phase cap gives an on unit the
IF node's own phase at 1 GHz, so that the steps hold at every resistor
corner. The Python procedure and the Verilog-A model read one parameter
file, ``model/kakra_load.vams``, with the kit's typical values, fitted
drain and inner-node capacitances and quadratic fits of the resistors to
the kit models about 27 C. The steps at 27 C from the gain-versus-code
equation are given below, relative to code 8.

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
   * - Gain step at 100 MHz (dB)
     - +1.50
     - +1.11
     - +0.72
     - +0.36
     - 0
     - -0.34
     - -0.66
     - -0.98
     - -1.13
   * - Gain step at 1 GHz (dB)
     - +1.68
     - +1.24
     - +0.81
     - +0.40
     - 0
     - -0.37
     - -0.73
     - -1.07
     - -1.23

The first prediction from mid code sets the trim range. Its code 0 end lies
half the step from code 0 to code 1 beyond the gain at code 0, and its code
15 end half the step from code 14 to code 15 beyond the gain at code 15. A
part whose steps follow the equation is therefore trimmed when it reads
6.39647 to 9.20092 dB at mid code in the 100 MHz mode, and 6.21681 to
9.30214 dB in the 1 GHz mode, and is out of range otherwise. With readings
given to 0.001 dB, 6.397 and 9.200 dB are the last readings that trim at
100 MHz. These edges are computed by ``make test`` from the
gain-versus-code equation with the load parameters at 27 C (model, before
trim). Within the range the part trims to within half a step of 8 dB,
which is at most 0.12 dB.

5.1 Production entry point
--------------------------

``python3 -m kakra.lot LOTFILE --if-mhz MODE`` trims a lot from a file of
tester readings taken in one mode, where MODE is 100 or 1000 and selects
that mode's gain steps. The option is required, and a missing or unknown
mode trims nothing and exits with status 2. The file is CSV with the header line ``part,code,gain_db`` and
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
It is 2 when the mode is missing or unknown, when the lot file cannot be
read, has a wrong header or holds no reading, and when the output is the
lot file or cannot be written.

6 Verilog-A model
=================

``model/kakra_mixer.va`` models the whole macro with the pins of
``kakra_mixer``, ifsel included. ``make model`` compiles it with OpenVAF into
``build/model/kakra_mixer.osdi``, which ngspice loads with ``pre_osdi``.
The model uses continuous-time constructs only. Its equations are:

- RF input: a resistance r_in across rf_p and rf_n.
- Transconductor: the RF voltage through one pole at rf_pole, plus a white
  input noise voltage of 4kT r_noise, gives a current
  gm1 x - gm3 x^3 a side.
- Quad: that current times tanh(v_LO / v_switch) enters the loads, scaled
  by load_scale, the ratio of the simulated load at mid code to the load
  equation. The LO pins see r_lo.
- Load: on each side RL and the node capacitance, the mode branch
  switched by a mode bit decoded from ifsel, the four trim branches
  decoded from the trim pins and the filter resistor to the buffer input,
  with the parameters of the shared load file, the resistors drifting with
  temperature and scaled to the corner's sheet resistance on the fitted
  card.
- Buffer: an open-circuit gain buffer_gain and a third-order term
  buffer_cubic on the differential voltage at the buffer input, through
  r_out a side to the IF pins, at a DC level v_out.
- Supply and reference: i_supply from vdd and r_iref at iref.

6.1 Fit
-------

The ``model`` bench fits the model at each corner and in each mode from
two block benches run on the same netlists as every other row, with the
core extracted. The quad bench runs at the mode's IF and LO.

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
transistors for comparison. The fitted parameters of run U2 are given below,
100 MHz mode first and 1 GHz mode second in each cell.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - r_in (ohm)
     - 76.3
     - 75.3
     - 74.7
   * - rf_pole (GHz)
     - 1000
     - 275, 271
     - 1000
   * - gm1 (mS)
     - 7.776
     - 7.354
     - 8.229
   * - gm3 (mA/V^3)
     - 4.10
     - 3.24
     - 5.07
   * - r_noise (ohm)
     - 529, 516
     - 593, 583
     - 474, 460
   * - r_lo (ohm)
     - 3346, 3428
     - 3390, 3502
     - 3260, 3317
   * - v_switch (mV)
     - 133.4, 147.2
     - 131.3, 146.7
     - 135.4, 147.4
   * - quad efficiency
     - 0.5926, 0.5823
     - 0.5941, 0.5828
     - 0.5911, 0.5821
   * - load per side at code 8 (ohm)
     - 323.2, 328.9
     - 329.2, 324.0
     - 312.1, 326.8
   * - load_scale
     - 0.997, 0.958
     - 0.991, 0.936
     - 1.003, 0.980
   * - buffer_gain
     - 1.187, 1.196
     - 1.199, 1.210
     - 1.174, 1.179
   * - buffer_cubic (1/V^2)
     - 0.719, 0.838
     - 0.670, 0.819
     - 0.837, 0.938
   * - r_out (ohm)
     - 15.84, 16.40
     - 15.53, 16.26
     - 16.17, 16.56

An rf_pole of 1000 GHz stands for no pole: the transconductor's gain does
not fall across the band at that corner.

6.2 Agreement with the transistors
----------------------------------

The model and the transistors are compared at each corner in the table
below (run U2), 100 MHz mode first and 1 GHz mode second in each cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Source
   * - Conversion gain at 12.2 GHz, model (dB)
     - 8.22, 8.07
     - 8.00, 7.51
     - 8.16, 8.30
     - model, before
   * - Conversion gain at 12.2 GHz, transistors (dB)
     - 8.26, 8.15
     - 8.06, 7.61
     - 8.18, 8.37
     - extracted, before
   * - Magnitude of model minus transistors (dB)
     - 0.042, 0.082
     - 0.058, 0.099
     - 0.025, 0.069
     - model and extracted
   * - Model flatness, 11.7 to 12.7 GHz (dB)
     - 0.002, 0.011
     - 0.001, 0.008
     - 0.001, 0.007
     - model, before
   * - DSB noise figure, model and transistor estimate (dB)
     - 14.78, 14.67
     - 15.29, 15.22
     - 14.38, 14.25
     - model and extracted, before
   * - IIP3 at 12.2 GHz, model (dBm)
     - +1.95, +1.48
     - +2.66, +2.32
     - +1.15, +0.57
     - model, before
   * - IIP3 predicted by the fit (dBm)
     - +2.02, +1.51
     - +2.75, +2.35
     - +1.22, +0.60
     - fit
   * - IM3 slope of the model two-tone (dB/dB)
     - 2.99, 3.00 to 3.01
     - 2.98 to 2.99, 3.00 to 3.01
     - 2.99, 3.00 to 3.02
     - model

The model's gain step over codes 0 to 15 differs from the Python equation,
in the same mode and process, by less than 2e-5 dB, which shows that both
use the same load. The model's two-tone uses tones 20 MHz apart at 30, 25
and 20 dB below the cascade IIP3 that the fit predicts, with a 50 ns window
after 100 ns of settling, because the trim branches settle slowly after
the tones start and their start-up skirt would reach the IM3 bins. A part
with a low IF level puts its lowest IM3 reading on ngspice's floor, near
-110 dBm at the IF port, so when the IM3 slope misses 3 +- 0.5 the bench
moves the tones 5 dB up and runs again, twice at most. Every run of run U2
passed at the first levels. The transistor two-tone at tt (``make
twotone``, outside CI, 100 MHz mode only, run W2 on the circuits of run
U2, tones 20 MHz apart at -30, -25 and -20 dBm) reads +1.66 dBm with an
IM3 slope of 3.09, 0.29 dB under the model's +1.95 dBm at 12.2 GHz.

7 Typical curves
================

The plots are drawn by ``doc/plots.py`` (``make plots``) from the outputs
of run U2, with the core extracted. All but the IF plot are of the 100 MHz
mode.

.. figure:: cg_frequency.png

   Conversion gain against RF frequency, mid code, before trim.

.. figure:: cg_if.png

   Conversion gain against IF frequency at tt in both modes, mid code,
   before trim. Each curve is the load bench's response from the quad
   current to the IF port, scaled through the conv bench's gain at the
   mode's IF (marked). The rise below 100 MHz is the trim units' caps
   opening.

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
   at the ends, the gm pair alternates its two sides and the injection
   pair is ABBA with dummy fingers.
