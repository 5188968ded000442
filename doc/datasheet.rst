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
injects 1.43 mA a side into the emitter nodes of the switching quad, so
the quad and its 637 ohm loads carry only 1.57 mA a side. The loads can
then be large without eating headroom, which is where the gain comes from.
The input is matched by a 25 ohm shunt a side. Half of each load and half
of each shunt are rsil, whose positive temperature coefficient holds the
trimmed gain within 0.46 dB from -40 to 85 C in the 100 MHz mode and
within 0.78 dB in the 1 GHz mode (run V1, section 4). An emitter follower
a side drives the 50 ohm IF load, and an HV NMOS pull-down under each
follower, driven from the opposite side, takes the load current, so the
follower's current stays nearly still and the buffer adds little
distortion.

The LO common mode and the transconductor's base are referred down from
vdd through a replica of the load drop, which holds the collector-base
voltage of the quad and of the transconductor. The tail source below the
pair takes the rest of the supply, so at 3.6 V no npn13G2 of the mixer
sees more than 1.25 V of Vce in any of the ten fixed-seed mismatch
samples of the 100 MHz mode (run V1, section 4.1).

The trim array is differential. Each of its four binary-weighted bits is
an rppd resistor from each load node to a midpoint, with one sg13_hv PMOS
switch between the two midpoints. The midpoints sit at the differential
IF's virtual ground and at the load nodes' common level, so no branch
needs a series capacitor. C_IF (0.5 pF a side) and a mode branch (2.5 kohm
a side) are also joined at midpoints by a switch, and both are out of the
IF node in the 1 GHz mode. A 1.9 kohm resistor in front of each follower
base then makes the second pole that keeps the LO off the IF port, and the
mode branch, which is in only at 100 MHz, brings the two modes to about
the same gain.

::

                 vdd ────────┬──────────────────┬──────────────┐
                             │ RL + trim array  │ V_BE multiplier
  rf_p/n ─► RF input ─► transconductor ─► quad ─► IF node ─► filter ─► follower ─► if_p/n
  (DC block, coil,      (Re)  │           ▲  ▲    (C_IF and            + cross-    50 ohm
   shunt match)               │           │  │     mode branch,         driven
                             tail         │  │     switched)            pull-down
                              │           │  └── PMOS injection, 1.43 mA a side
  lo_p/n ─► LO coupling ──────┼───────────┘
  iref ─► bias: tail source, PMOS gate, LO common mode and gm base from vdd, buffer replica
  trim0..3 ─► gate dividers ─► trim switches
  ifsel ─► divider ─► mode inverter ─► C_IF and mode-branch switches

The transconductor, injection pair and quad form the drawn core
(66.6 x 40.1 um), whose tail pin leads the pair's current to the tail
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
     - DC 1.44 V at tt, 1.12 to 1.80 V at the corners, drives 50 ohm
       differential
   * - trim0 to trim3
     - static input
     - 0 V or vdd, trim0 is the LSB, code 0 gives the highest gain
   * - ifsel
     - static input
     - 0 V or open for the 100 MHz IF, vdd for the 1 GHz IF
   * - iref
     - input
     - 100 uA sunk from a source on vdd, pin at 1.28 to 1.35 V
   * - vdd, gnd
     - supply
     - 3.0 to 3.6 V

The IF and iref levels are the model fit's v_out and r_iref at 100 uA
(run V1, section 6.1). The ifsel and trim pins each see a divider of
100 kohm to ground and draw no more than 36 uA at 3.6 V.

2.1 Drawn core
--------------

The drawn core is ``kakra_core``, with the pins below. Its layout is built
by ``make layout`` from ``layout/kakra_core.tcl``. The levels are the conv
bench's operating point (LO at rest, mid code) at the three corners of
run V1.

.. list-table::
   :header-rows: 1

   * - Pin
     - Net in the macro
     - Level
   * - base_p, base_n
     - transconductor bases, from the RF input
     - DC vbgm, from the bias block
   * - lo_p, lo_n
     - quad bases, from the LO coupling
     - DC locm, 0.09 to 0.16 V above the load nodes
   * - if_p, if_n
     - quad collectors, the load nodes
     - vdd - V_RL, 2.03 to 2.58 V
   * - vgp
     - injection PMOS gates
     - from the bias replica
   * - tail
     - the Re returns, to the tail source
     - 5.82 to 6.19 mA (6.03 mA at tt)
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
with the project's own rows. The source column says where each figure
comes from. "Extracted" means the drawn core from its Magic extraction
(wiring capacitance) with the other blocks as schematics. The sign-off
labels these rows "schematic" because those other blocks have no layout.
"Model" means the Verilog-A model fitted at that corner. Every figure is
before trim at mid code 8, except where the trim column says after. Every
figure is from run V1, ``make layout model`` and ``signoff run`` of
signoff/kakra.toml and signoff/kakra_core.toml on commit dc4a0c1, whose
circuits are those of this datasheet. The kakra configuration ended
SIGNOFF OPEN, with every row of the specification met and two project
rows unmet, and kakra_core ended SIGNOFF PASS.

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
     - 8.19
     - 8.06
     - 8.05
     - extracted, before
   * - Conversion gain at 12.2 GHz, -40 C (dB)
     - 7 to 9
     - 8.00
     - 8.06
     - 8.06
     - extracted, after
   * - Conversion gain at 12.2 GHz, 85 C (dB)
     - 7 to 9
     - 7.83
     - 7.60
     - 8.05
     - extracted, after
   * - Trim code chosen at 27 C and 3.3 V
     -
     - 9
     - 8
     - 8
     - extracted
   * - Gain flatness, 11.7 to 12.7 GHz (dB)
     - at most 1.5, stretch 0.8
     - 0.058
     - 0.064
     - 0.052
     - extracted, before
   * - Highest S11 in band (dB)
     - at most -8
     - -29.3
     - -32.9
     - -27.8
     - extracted
   * - DSB noise figure, estimate from .noise (dB)
     - at most 20
     - 16.98
     - 17.57
     - 16.56
     - extracted, before
   * - IIP3, lowest over the band (dBm)
     - at least -6, stretch 0
     - +2.13
     - +2.73
     - +1.39
     - model, before
   * - Model against transistor gain at 12.2 GHz (dB)
     - at most 0.5
     - 0.073
     - 0.081
     - 0.066
     - model and extracted, before
   * - LO leakage at the IF port, worst of 10 mismatch samples (dBm)
     - at most -35
     - -51.7
     -
     -
     - extracted, before
   * - Supply power at 3.3 V (mW)
     - at most 50
     - 45.81
     -
     -
     - extracted
   * - Highest npn13G2 Vce at 3.6 V, -40 and 85 C (V)
     - at most 1.5
     - 1.047
     - 1.171
     - 1.037
     - extracted, code 15
   * - Highest sg13_hv Vgs at 3.6 V (V)
     - at most 3.3
     - 3.233
     - 3.236
     - 3.228
     - extracted, code 15
   * - Highest sg13_hv Vgd at 3.6 V, biased and iref open (V)
     - at most 3.3, not met
     - 3.60
     - 3.60
     - 3.60
     - extracted, codes 0 and 15
   * - Lowest quad pair current (mA)
     - above 0.1
     - 0.92
     - 0.82
     - 1.00
     - extracted, before
   * - Lowest npn13G2 Vce over the LO period, 3.0 and 3.6 V (V)
     - at least 0.35
     - 0.439
     - 0.409
     - 0.420
     - extracted, code 15
   * - Tail Vds less vdss over the LO period, 3.0 V (V)
     - at least 0
     - 0.306
     - 0.202
     - 0.402
     - extracted, code 15
   * - Injection Vsd less vdss over the LO period (V)
     - at least 0
     - 0.317
     - 0.420
     - 0.232
     - extracted, code 15
   * - Bias current sources' Vds less vdss (V)
     - at least 0
     - 0.203
     - 0.049
     - 0.362
     - extracted, code 15
   * - Trim array against the gain-versus-code equation (dB)
     - at most 0.1
     - 0.0004
     - 0.022
     - 0.018
     - schematic load and buffer
   * - Buffer loop return ratio, largest over 1 MHz to 30 GHz
     - at most 0.5
     - 0.335
     - 0.350
     - 0.307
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
     - 8.18
     - 7.72
     - 8.33
     - extracted, before
   * - Conversion gain at 12.2 GHz, -40 C (dB)
     - 7 to 9
     - 8.18
     - 8.24
     - 8.20
     - extracted, after
   * - Conversion gain at 12.2 GHz, 85 C (dB)
     - 7 to 9
     - 7.77
     - 7.46
     - 7.98
     - extracted, after
   * - Trim code chosen at 27 C and 3.3 V
     -
     - 9
     - 5
     - 10
     - extracted
   * - Gain flatness, 11.7 to 12.7 GHz (dB)
     - at most 1.5, stretch 0.8
     - 0.057
     - 0.062
     - 0.051
     - extracted, before
   * - Highest S11 in band (dB)
     - at most -8
     - -29.3
     - -32.9
     - -27.8
     - extracted
   * - DSB noise figure, estimate from .noise (dB)
     - at most 20
     - 16.74
     - 17.35
     - 16.29
     - extracted, before
   * - IIP3, lowest over the band (dBm)
     - at least -6, stretch 0
     - +1.13
     - +1.77
     - +0.37
     - model, before
   * - Model against transistor gain at 12.2 GHz (dB)
     - at most 0.5
     - 0.079
     - 0.089
     - 0.070
     - model and extracted, before
   * - LO leakage at the IF port, worst of 10 mismatch samples (dBm)
     - at most -35
     - -42.7
     -
     -
     - extracted, before
   * - Supply power at 3.3 V (mW)
     - at most 50
     - 45.81
     -
     -
     - extracted
   * - Highest npn13G2 Vce at 3.6 V, -40 and 85 C (V)
     - at most 1.5
     - 1.048
     - 1.174
     - 1.037
     - extracted, code 15
   * - Lowest quad pair current (mA)
     -
     - 0.96
     - 0.86
     - 1.04
     - extracted, before
   * - Lowest npn13G2 Vce over the LO period, 3.0 and 3.6 V (V)
     - at least 0.35
     - 0.434
     - 0.408
     - 0.415
     - extracted, code 15
   * - Tail Vds less vdss over the LO period, 3.0 V (V)
     - at least 0
     - 0.306
     - 0.202
     - 0.402
     - extracted, code 15
   * - Injection Vsd less vdss over the LO period (V)
     - at least 0
     - 0.316
     - 0.419
     - 0.231
     - extracted, code 15
   * - Bias current sources' Vds less vdss (V)
     - at least 0
     - 0.203
     - 0.049
     - 0.362
     - extracted, code 15
   * - Trim array against the gain-versus-code equation (dB)
     - at most 0.1
     - 0.002
     - 0.048
     - 0.036
     - schematic load and buffer
   * - Buffer loop return ratio, largest over 1 MHz to 30 GHz
     - at most 0.5
     - 0.338
     - 0.352
     - 0.310
     - schematic buffer
   * - IF node pole with the core, lowest of codes 0, 8 and 15 (GHz)
     - at least 2, not met
     - 1.48
     - 1.42
     - 1.58
     - extracted

The noise figure is an estimate, because ngspice has no periodic noise
analysis. It is built from .noise runs with the quad held by a DC offset
at its bases and weighted by the share of the LO period spent in
transition. The LO leakage row is judged at tt on ten fixed-seed mismatch
samples, and sample 2 is the worst in both modes. Supply power is 40.17 mW
at the slow corner (3.0 V) and 50.58 mW at the fast corner (3.6 V), where
the specification sets no limit. The headroom rows run at 3.0 and 3.6 V
and both temperature ends, and their worst case at each corner is given
(section 4.3). The trim equation row is judged on the load and buffer
alone, and section 5 says how the whole macro departs from the equation in
the 1 GHz mode.

Two project rows are not met, and both stand in ``signoff/pending``. With
iref open, the bias block's LO common-mode sink has its gate at 0 V and
its drain at vdd, so its gate-drain voltage equals the supply. In the
1 GHz mode the IF node's pole lies at 1.42 to 1.58 GHz at code 0, under
the project's 2 GHz, because the off trim branches, the off mode branch,
the buffer input and the quad collectors load the node.

4.1 Every part
--------------

The specification holds for each part, so the Vce and trimmed-gain rows
also run over the ten fixed-seed mismatch samples. The table gives the
range over the samples, from run V1. The sign-off runs the 1 GHz mode's
highest Vce and every trimmed-gain row but that at tt and 100 MHz without
mismatch, and no run of this release has taken those rows over the
samples, so their cells are left empty.

.. list-table::
   :header-rows: 1

   * - Figure over the 10 samples
     - Limit
     - 100 MHz
     - 1 GHz
   * - Highest npn13G2 Vce, 3.6 V, -40 C, tt, slow, fast (V)
     - at most 1.5
     - 1.067, 1.084, 1.053
     -
   * - Highest npn13G2 Vce, 3.6 V, 85 C, tt, slow, fast (V)
     - at most 1.5
     - 1.112, 1.243, 0.982
     -
   * - Lowest npn13G2 Vce over the LO period, 3.6 V, worst corner (V)
     - at least 0.35
     - 0.380, slow, 85 C
     - 0.380, fast, 85 C
   * - Trimmed gain, -40 and 85 C, tt (dB)
     - 7 to 9
     - 7.76 to 8.09
     -
   * - Trim codes chosen, tt
     -
     - 8 and 9
     -

With the LO absent, as at power-up, each quad pair splits its current in
the ratio of its two devices' areas, so the two load nodes of a part sit
apart by a mismatch offset. The buffer steers part of that offset as DC
through the IF load. Each follower's collector diode tracks the follower's
V_BE, so the follower's Vce stays near the load drop less 0.15 V whatever
share of the offset current it carries. In every vce run of run V1, with
and without mismatch, the highest Vce is that of a follower or of its
collector diode.

4.2 IF buffer
-------------

Each side is a 1.9 kohm base resistor, an npn13G2 follower (Nx 8) and an
HV NMOS pull-down (58 fingers, L 0.45 um) whose gate is driven through
2 pF and 200 ohm from the opposite follower's emitter. The follower's
collector is fed by an npn13G2 of its own size wired as a V_BE multiplier
(753 ohm and 4.36 kohm), which drops 1.17 V_BE, so the follower's Vce sits
about 0.15 V under the load drop whatever share of an offset current it
carries. The followers drive the pins directly. The pull-down gates come
from a four-finger replica at 100 uA over a 1.5 kohm rsil, so the
pull-down current rises with temperature. The model fit gives an output
resistance of 18.5 ohm a side at tt in the 100 MHz mode and 23.5 ohm in
the 1 GHz mode (run V1). The IF port is DC coupled. A mismatch offset
between the load nodes drives DC through the load, which an application
that AC-couples the port does not see. The cross-coupling closes a loop
whose return ratio stays below 0.36 at every corner in both modes (run
V1), so it cannot oscillate.

IIP3 is set by the quad with the loads and buffer (+2.49 dBm referred to
the input at tt and 100 MHz, +1.38 dBm at 1 GHz) more than by the
transconductor (+14.6 dBm), as the fit of run V1 splits it. The model
meets the 0 dBm stretch target at every corner in both modes, by 0.37 dB
at fast in the 1 GHz mode.

4.3 Operating point and headroom
--------------------------------

The transconductor sits on a tail source of eight sg13_hv_nmos units
(6.0 mA), and the LO common mode and the transconductor's base are
referred down from vdd through a chain of RL's resistor mix. The quad's
and transconductor's Vce then follow V_BE, not the supply, and the tail's
drop takes what the supply leaves. The table below gives the operating
point at each corner's own supply and temperature, from the conv bench of
run V1 (extracted core, mid code, 100 MHz mode, no mismatch). The
voltages and the first two currents are at rest, before the LO starts,
and the quad pair current is the mean over the LO period.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 C, 3.3 V
     - slow, -40 C, 3.0 V
     - fast, 85 C, 3.6 V
   * - Load node (V)
     - 2.283
     - 2.029
     - 2.584
   * - Load drop V_RL (V)
     - 1.017
     - 0.971
     - 1.016
   * - Quad emitter node (V)
     - 1.575
     - 1.221
     - 1.969
   * - LO common mode (V)
     - 2.415
     - 2.124
     - 2.748
   * - Transconductor current a side (mA)
     - 3.01
     - 2.91
     - 3.09
   * - Injection current a side (mA)
     - 1.42
     - 1.39
     - 1.44
   * - Quad pair current, mean (mA)
     - 1.60
     - 1.53
     - 1.66

The table below gives the device stress and headroom at both supply ends,
from the vce bench of run V1 (code 15, RF and LO running, the LO absent at
the start of the run, 100 MHz mode, no mismatch). The highest Vce takes
the whole run and the others the LO period. The highest Vce is a follower
or its collector diode in every case.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Highest Vce, 3.0 / 3.6 V
     - Lowest Vce, 3.0 / 3.6 V
     - Tail Vds less vdss, 3.0 / 3.6 V
     - Injection Vsd less vdss, 3.0 / 3.6 V
     - Bias sources' Vds less vdss, 3.0 / 3.6 V
   * - tt, -40 C
     - 1.044 / 1.047
     - 0.596 / 0.564
     - 0.306 / 0.892
     - 0.393 / 0.372
     - 0.381 / 0.936
   * - tt, 85 C
     - 1.009 / 1.045
     - 0.445 / 0.439
     - 0.346 / 0.932
     - 0.341 / 0.317
     - 0.203 / 0.753
   * - slow, -40 C
     - 1.057 / 1.060
     - 0.597 / 0.575
     - 0.204 / 0.788
     - 0.452 / 0.427
     - 0.224 / 0.772
   * - slow, 85 C
     - 1.133 / 1.171
     - 0.411 / 0.409
     - 0.202 / 0.785
     - 0.455 / 0.420
     - 0.049 / 0.579
   * - fast, -40 C
     - 1.034 / 1.037
     - 0.589 / 0.561
     - 0.402 / 0.989
     - 0.341 / 0.321
     - 0.535 / 1.094
   * - fast, 85 C
     - 0.908 / 0.922
     - 0.448 / 0.420
     - 0.473 / 1.061
     - 0.253 / 0.232
     - 0.362 / 0.919

The lowest Vce is held to 0.35 V, where the npn13G2 at the quad's peak
density keeps its ft within about 17 % of its 1 V value. The tail,
injection and bias current sources are held in saturation, Vds less the
kit's saturation voltage vdss of at least 0 V. The bias sources' margin is
least at slow, 85 C and 3.0 V.

5 Trim procedure
================

The gain is trimmed once at 27 C and 3.3 V in the mode in which the part is
used, and the code is then held over supply and temperature. A part used in
both modes needs a code for each. The procedure is product code in
``kakra/trim.py``:

1. Program mid code 8 and measure the conversion gain at 12.2 GHz.
2. Predict the gain at every code from the measured gain and the model's
   gain step in that mode, and program the code nearest 8 dB.
3. Measure again. The model's steps are scaled by the part's own slope
   between mid code and this code, and a reading within half a scaled
   step of 8 dB ends the trim.
4. Otherwise predict again from the new reading with the scaled steps, and
   move at most two more codes before reporting the nearest reading.

A part whose 8 dB lies beyond codes 0 to 15 is reported as out of range,
never clamped. A reading that is missing, not a number, not finite or
outside -20 to 40 dB is refused, and no code is picked from it.

The gain step is that of the load network in the Verilog-A model,
evaluated at the mode's IF. Each side of the IF load is RL (637 ohm, half
of it rsil), the node's fixed capacitance and the buffer input behind its
1.9 kohm filter resistor. Between the two sides sit C_IF (0.5 pF a side)
and the mode branch (2.5 kohm a side), both switched in for the 100 MHz
mode only, and the four binary-weighted trim bits of 17.0, 8.5, 4.24 and
2.12 kohm a side. Each bit runs from each load node to a midpoint, and an
sg13_hv PMOS switch of 7, 14, 28 or 56 um at L 0.4 um joins its two
midpoints. An on bit loads the IF with its resistors and the switch's
on-resistance, and an off bit only with the small capacitance of its
midpoints. The Python procedure and the Verilog-A model read one
parameter file, ``model/kakra_load.vams``, with the kit's typical values,
fitted node, buffer-input and off-switch capacitances, fits of the
switches' on-resistance against temperature and supply, and quadratic fits
of the resistors to the kit models about 27 C. The steps at 27 C from the
gain-versus-code equation (model, typical parameters, 3.3 V) are given
below, relative to code 8.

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
     - +1.74
     - +1.28
     - +0.83
     - +0.41
     - 0
     - -0.39
     - -0.76
     - -1.12
     - -1.29
   * - Gain step at 1 GHz (dB)
     - +1.62
     - +1.21
     - +0.79
     - +0.40
     - 0
     - -0.37
     - -0.74
     - -1.08
     - -1.22

The equation is fitted on the load and buffer alone, and against the load
bench it holds within the 0.1 dB of the trim equation row at every corner
in both modes (section 4). The load bench has neither the wire loads of
the macro's load nodes nor the core's collectors, and on the whole macro
in the 1 GHz mode the equation's steps exceed the macro's by more than the
0.1 dB that the row allows, which fails at code 0. In run V1 the trim
bench read the macro's step from code 8 to the chosen code at 0.85 of the
equation's at tt (code 9) and slow (code 5) and 0.93 at fast (code 10) in
the 1 GHz mode, and at 1.00 at tt (code 9) in the 100 MHz mode.

The first prediction from mid code sets the trim range. Its code 0 end lies
half the step from code 0 to code 1 beyond the gain at code 0, and its code
15 end half the step from code 14 to code 15 beyond the gain at code 15. In
the 100 MHz mode a part whose steps follow the equation is therefore
trimmed when it reads 6.13855 to 9.37388 dB at mid code, and is out of
range otherwise. With readings given to 0.001 dB, 6.139 and 9.373 dB are
the last readings that trim. Within that range the part trims to within
half a step of 8 dB, which is at most 0.12 dB. These edges are computed by
``make test`` from the gain-versus-code equation with the load parameters
at 27 C (model, before trim).

In the 1 GHz mode the first prediction's range is 6.30322 to 9.29233 dB at
mid code, computed the same way. The macro's steps there are smaller than
the equation's, so a part that reads near either end of that range can
reach code 0 or 15 still short of 8 dB, and is then reported as out of
range after its second reading.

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
- Load: on each side RL, the node capacitance and the filter resistor to
  the buffer input. Between the sides, C_IF and the mode branch switched
  by a mode bit decoded from ifsel, and the four trim branches, each a
  resistor a side to its midpoints with a switch between them, decoded
  from the trim pins. The parameters come from the shared load file, with
  the resistors drifting with temperature and scaled to the corner's sheet
  resistance on the fitted card, and the switches' on-resistance following
  temperature and supply.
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
transistors for comparison. The fitted parameters of run V1 are given
below, 100 MHz mode first and 1 GHz mode second in each cell, or once
where the two agree to the digits shown.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - r_in (ohm)
     - 51.2
     - 50.7
     - 49.9
   * - rf_pole (GHz)
     - 174, 169
     - 133, 131
     - 363, 331
   * - gm1 (mS)
     - 7.595, 7.596
     - 7.179, 7.180
     - 8.036, 8.037
   * - gm3 (mA/V^3)
     - 3.45
     - 2.65
     - 4.33, 4.36
   * - r_noise (ohm)
     - 626, 590
     - 712, 677
     - 552, 519
   * - r_lo (ohm)
     - 3357, 3444
     - 3397, 3515
     - 3268, 3331
   * - v_switch (mV)
     - 136.8, 144.2
     - 134.3, 143.0
     - 139.2, 145.1
   * - quad efficiency
     - 0.5902, 0.5847
     - 0.5920, 0.5856
     - 0.5884, 0.5839
   * - load per side at code 8 (ohm)
     - 409.5, 440.9
     - 420.8, 444.3
     - 389.0, 426.2
   * - load_scale
     - 0.999, 0.975
     - 1.000, 0.963
     - 1.002, 0.986
   * - buffer_gain
     - 1.264, 1.325
     - 1.284, 1.360
     - 1.234, 1.279
   * - buffer_cubic (1/V^2)
     - 0.773, 0.925
     - 0.740, 0.926
     - 0.901, 1.032
   * - r_out (ohm)
     - 18.55, 23.54
     - 18.29, 24.60
     - 18.02, 21.79

6.2 Agreement with the transistors
----------------------------------

The model and the transistors are compared at each corner in the table
below (run V1), 100 MHz mode first and 1 GHz mode second in each cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Source
   * - Conversion gain at 12.2 GHz, model (dB)
     - 8.12, 8.10
     - 7.98, 7.63
     - 7.98, 8.26
     - model, before
   * - Conversion gain at 12.2 GHz, transistors (dB)
     - 8.19, 8.18
     - 8.06, 7.72
     - 8.05, 8.33
     - extracted, before
   * - Magnitude of model minus transistors (dB)
     - 0.073, 0.079
     - 0.081, 0.089
     - 0.066, 0.070
     - model and extracted
   * - Model flatness, 11.7 to 12.7 GHz (dB)
     - 0.003, 0.001
     - 0.006, 0.003
     - 0.000, 0.001
     - model, before
   * - DSB noise figure, model and transistor estimate (dB)
     - 16.98, 16.74
     - 17.57, 17.35
     - 16.56, 16.29
     - model and extracted, before
   * - IIP3 at 12.2 GHz, model (dBm)
     - +2.13, +1.15
     - +2.73, +1.78
     - +1.39, +0.38
     - model, before
   * - IIP3 predicted by the fit (dBm)
     - +2.23, +1.18
     - +2.83, +1.81
     - +1.49, +0.42
     - fit
   * - IM3 slope of the model two-tone (dB/dB)
     - 2.98, 3.01 to 3.02
     - 2.98, 3.01 to 3.03
     - 2.98 to 2.99, 3.01 to 3.02
     - model

The model's gain step over codes 0 to 15 differs from the Python equation,
in the same mode and process, by less than 2e-5 dB, which shows that both
use the same load. The model's two-tone uses tones 20 MHz apart at 30, 25
and 20 dB below the cascade IIP3 that the fit predicts, with a 50 ns window
after 100 ns of settling, because the trim branches settle slowly after
the tones start and their start-up skirt would reach the IM3 bins. A part
with a low IF level puts its lowest IM3 reading on ngspice's floor, near
-110 dBm at the IF port, so when the IM3 slope misses 3 +- 0.5 the bench
moves the tones 5 dB up and runs again, twice at most. Every run of run V1
passed at the first levels. The transistor two-tone at tt (``make
twotone``, outside CI) has not been run on the circuits of this datasheet,
so no transistor IIP3 is given.

7 Typical curves
================

The plots are drawn by ``doc/plots.py`` (``make plots``) from the outputs
of run V1, with the core extracted. All but the IF plot are of the 100 MHz
mode.

.. figure:: cg_frequency.png

   Conversion gain against RF frequency, mid code, before trim.

.. figure:: cg_if.png

   Conversion gain against IF frequency at tt in both modes, mid code,
   before trim. Each curve is the load bench's response from the quad
   current to the IF port, scaled through the conv bench's gain at the
   mode's IF (marked). The response is flat at low frequencies, as no
   trim branch carries a series capacitor.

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
