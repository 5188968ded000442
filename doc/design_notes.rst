====================
KAKRA design notes
====================

1 Temperature drift
===================

The first cut lost about 1.6 dB of conversion gain from -40 to 85 C at
every corner, and the trim code is set once at 27 C, so the trimmed gain at
the slow corner and 85 C came to 7.04 dB against the 7 dB limit. The drift
was split into the gain terms at the block boundaries, and the load was then
given a temperature coefficient that cancels most of it.

1.1 Split of the drift
----------------------

The conv bench prints five terms whose product is the conversion gain: the
input network (base voltage over the source EMF), the transconductor (RF
current into the quad over the base voltage), the quad (IF current out of
the quad over its RF current), the load (IF voltage over the quad's IF
current, both sides) and the buffer (IF port over load voltage). The table
below gives the loss of each term from -40 to 85 C at mid code, in dB, so
that a positive entry lowers the gain when hot.

The first-cut column is from a scratch run of the conv deck with these
probes added, on the first-cut schematic with estimated wire loads (commit
7269b94), at tt. The other columns are from
``signoff sim signoff/kakra.toml conv --corner C --samples 0 --at temp=-40,27,85``
on the present design with the core extracted, before trim.

.. list-table::
   :header-rows: 1

   * - term
     - first cut, tt
     - tt
     - slow
     - fast
   * - input network
     - 0.13
     - 0.13
     - 0.12
     - 0.15
   * - transconductor
     - 0.54
     - 0.56
     - 0.51
     - 0.59
   * - quad
     - 0.20
     - 0.22
     - 0.25
     - 0.20
   * - load at code 8
     - 0.00
     - -1.11
     - -0.94
     - -1.17
   * - buffer into 50 ohm
     - 0.74
     - 0.75
     - 0.71
     - 0.80
   * - total
     - 1.61
     - 0.55
     - 0.64
     - 0.58

The buffer and the transconductor dominate. Both follow kT/q, the buffer
through the follower's 1/gm against the 25 ohm it drives, and the
transconductor through 1/gm against Re. The load bench confirms the
buffer's share on its own (buffer_gain_db of -3.14 dB at -40 C and
-3.89 dB at 85 C, ``signoff sim signoff/kakra.toml load --corner tt --at temp=-40,27,85``).

1.2 Fix
-------

Half of each load resistor is now rsil (+3100 ppm/K) in series with rppd, so
RL rises from 503 to 611 ohm over the range and the load term of the split
from 758 to 862 ohm (tt). The drift at mid code is 0.55 dB at tt, 0.64 dB at slow and
0.58 dB at fast (table above). V_RL moves by about -0.09 and +0.09 V over
temperature, so the LO common-mode chain resistors are 55 % rsil as well and
the chain keeps the split between transconductor and quad. The
gain-versus-code equation of the trim procedure takes RL and the unit
resistance at the bench's temperature from quadratic fits to the kit's
models, because the units stay rppd while RL drifts.

Three other ways were tried and dropped.

- A buffer sink that rises with temperature. A degenerated HV NMOS mirror
  with an rhigh source resistor cancelled the buffer's drift (0.07 dB left
  at tt), but it carried only about 2.5 mA at slow and -40 C. The follower then
  clips where the load current reaches its sink, and a transistor two-tone
  at slow, -40 C and 3.0 V (scratch run, 50 ns window, tones 20 MHz apart,
  -25 dBm a tone) read an IIP3 of -4.5 dBm against -1.2 dBm with the fixed
  3.5 mA sink. Holding 3.5 mA at the cold end would have cost about
  3.2 mW at tt, which with the larger gm bias feed passes the 50 mW limit.
- Trim units of rppd and rsil, so that every code drifts alike. The rsil's
  own capacitance let the off units load the node, so the range shrank from
  +2.15/-1.51 dB to +1.73/-1.30 dB about mid code (load bench, scratch
  variant of the load block).
- rhigh in the degeneration Re. By hand estimate it would move the gain by
  about 0.3 dB at the res corners, and it would have changed the drawn
  core. It was not simulated.

Because the trim units stay rppd, the drift depends on the code set. The
design review of the change worked it out by hand as about 0.22 dB at code
0 and 0.66 dB at code 15 for a 40 % rsil load (tt). It was not simulated at
those codes. Every corner sets code 8 in the trim
bench, so the trimmed-gain row sees the mid-code drift.

1.3 Trimmed gain
----------------

The trim bench sets the code at 27 C and 3.3 V and then reads the gain with
the code held at both ends of the range (``signoff sim signoff/kakra.toml
trim --corner C --at temp=-40,85``, extracted core, after trim).

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - gain at 27 C (dB)
     - gain at -40 C (dB)
     - gain at 85 C (dB)
     - margin to 7 to 9 dB
   * - tt
     - 8
     - 7.99
     - 8.22
     - 7.67
     - 0.67
   * - slow
     - 8
     - 7.90
     - 8.13
     - 7.49
     - 0.49
   * - fast
     - 8
     - 7.91
     - 8.18
     - 7.61
     - 0.61

2 Mismatch
==========

The gm bias diode is now three npn13G2 Nx 1 instances fed 1.0 mA in all,
and every NMOS on the iref line runs at L 4 um. The ten-sample run at tt
(``signoff sim signoff/kakra.toml conv --corner tt --samples 10``,
extracted core, before trim, mid code) gives the figures below.

.. list-table::
   :header-rows: 1

   * - figure
     - first cut
     - now
   * - sigma of I_gm (op_gm_ma)
     - 3.3 %
     - 0.97 %
   * - sigma of I_inj (op_inj_ma)
     - 1.1 %
     - 0.77 %
   * - sigma of I_q (iq_ma)
     - 4.7 %
     - 1.8 %
   * - worst LO leakage at the IF port
     - -49.0 dBm
     - -43.6 dBm
   * - sigma of cg_db
     - 0.38 dB (fast, 85 C, 3.0 V)
     - 0.91 dB, see below

The ten-sample sigma of cg_db in the table is not a property of the mixer.
The trim units were still settling in the measurement window. Section 9
gives the cause and the settled benches that replaced it.

The LO leakage rose by about 5 dB against the first cut, although I_gm
matches better. The extraction merges the two Nx 1 instances of each quad
device into one Nx 2 device, and the kit draws one area mismatch per
instance, so every quad device now carries 10 % instead of 7 %. The
mismatch run therefore overstates the quad's share. The row holds with
8.6 dB to spare.

2.1 Offset between the load nodes
---------------------------------

With the LO still, as at power-up, each quad pair splits its current
between the two load nodes in the ratio of its two devices' emitter areas.
The extraction merges the two Nx 1 instances of each quad device, so each
device carries a single 10 % area draw, and the split is the main source of
offset between the load nodes. The figures below are from a scratch
operating-point run of sample 7 of
``signoff sim signoff/kakra.toml bias --corner slow --samples 10 --at vdd=3.6 --at temp=85``
(commit 5491bd6, the old buffer, extracted core).

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - Q3 and Q4 (em_p pair, to if_p and if_n)
     - 0.759 and 0.955 mA
   * - Q5 and Q6 (em_n pair, to if_p and if_n)
     - 0.738 and 0.865 mA
   * - quad current into if_p and if_n
     - 1.497 and 1.820 mA
   * - load resistance, side p and side n
     - 687 and 682 ohm
   * - load nodes apart
     - 214 mV
   * - old buffer followers
     - 6.12 and 0.88 mA

The loads match to 1 %, so the offset comes from the quad, mostly from Q4
against Q3. With the LO running, each device conducts for half the period
whatever its area, and the offset falls (85 mV in the sample 7 waveform of
the vce bench). The offset does not depend on the buffer. Its effect on the
buffer and on the quad's own Vce is handled in section 8.

3 Crossings
===========

Each block's shortest bench ran once at every crossing that the ranges
allow, with the core extracted and at mid code, by ``make crossings``
(crossings/kakra_crossings.toml holds the two passives-opposite corners,
outside CI). The table is from the run on the tree of commit 37e5064, with
the pull-down buffer. Power is held to 50 mW at 3.3 V only, so the power row's misses
at 3.6 V are recorded and are not faults.

.. list-table::
   :header-rows: 1

   * - case
     - cg (dB)
     - I_q low (mA)
     - highest Vce (V)
     - highest Vgs (V)
     - S11 (dB)
     - trim range (dB)
     - equation error (dB)
     - power (mW)
   * - ss, 3.6 V, -40 C
     - 8.14
     - 1.05
     - 1.322
     - 3.03
     - -25.5
     - +1.99/-1.42
     - 0.023
     - 53.1
   * - ss, 3.6 V, 85 C
     - 7.76
     - 1.06
     - 1.262
     - 3.03
     - -28.0
     - +2.22/-1.55
     - 0.047
     - 54.2
   * - ff, 3.0 V, 85 C
     - 7.36
     - 1.11
     - 1.040
     - 2.52
     - -29.9
     - +2.30/-1.59
     - 0.035
     - 41.9
   * - ff, 3.6 V, -40 C
     - 8.02
     - 1.08
     - 1.466
     - 3.03
     - -33.4
     - +2.03/-1.43
     - 0.049
     - 52.0
   * - ss MOS, res and cap bcs, hbt wcs, 3.0 V, -40 C
     - 6.73
     - 1.00
     - 1.132
     - 2.52
     - -31.2
     - +2.01/-1.43
     - 0.034
     - 39.7
   * - ff MOS, res and cap wcs, hbt bcs, 3.6 V, 85 C
     - 8.98
     - 1.15
     - 1.206
     - 3.03
     - -27.4
     - +2.27/-1.58
     - 0.024
     - 56.7

No block stopped working and no row other than power missed. The gm bias
diode stayed within 2 % of its current at tt (0.98 to 1.01 mA). The buffer
carried 2.88 mA (ss MOS with bcs passives, 3.0 V, -40 C) to 4.00 mA (ff MOS
with wcs passives, 3.6 V, 85 C) a side, because its pull-down current rises
with temperature and with the drain voltage. The lowest DC Vce was 0.90 V
on the transconductor (ff, 3.0 V, 85 C) and 0.76 V on a buffer follower (ss
MOS with bcs passives, 3.0 V, -40 C). The LO common-mode chain carried 76
to 152 uA.

4 Drawn core
============

The core (transconductor, injection pair and quad) is drawn by
layout/kakra_core.tcl and built by ``make layout``. It is 66.6 by 40.1 um.

.. list-table::
   :header-rows: 1

   * - block
     - arrangement
   * - transconductor
     - eight Nx 2 npn13G2 in one row, p and n alternating, each over its own
       200 ohm rppd, routing mirror-symmetric about the centre
   * - quad
     - 2 x 4 Nx 1 npn13G2 with a shorted dummy at each row end, each
       device's two instances on a diagonal about the centre (row 0 Q3A Q4A
       Q5A Q6A, row 1 Q6B Q5B Q4B Q3B), IF tracks between the rows
   * - injection pair
     - 26 single-finger 2 um PMOS, interleaved A B B A about the centre with
       a dummy at each end, drains and sources on swapped track pairs
   * - wiring
     - every p and n track pair swaps at the centre, so that both signal
       paths see the same length and neighbours
   * - LO lines
     - each LO net on Metal4 risers between the quad rows and one Metal3
       line, lo_p below row 0 and lo_n above row 1, both lines of the same
       length
   * - tail
     - a 2.0 um Metal2 bus through the eight rppd feet, centred on the
       pin at x = 0, so that both halves carry 3 mA over the same length.
       The rppd guard rings stay on the gnd bus. In the second release's
       extraction the bus carries 13.1 fF, almost all of it to ground

The extraction of the sign-off run of commit c9e789b
(``signoff run signoff/kakra_core.toml``) gives 31.0 fF of wiring on em_p
and 30.9 fF on em_n, against the 100 fF budget. About 7.4 fF of each is
em_p to em_n. The bases carry 10.3 fF each, the IF nets 4.5 fF each, lo_p
5.7 fF and lo_n 5.7 fF.

With the core extracted the mid-code gain at tt fell from 8.16 dB (core
schematic with no wire loads) to 7.99 dB (conv bench, before trim, with a
40 % rsil load in both runs).

4.1 LO lines
------------

The mirror about the centre exchanges em_p with em_n and if_p with if_n,
but it maps each LO net onto itself, lo_p on the outer quad columns and
lo_n on the middle ones. The first drawing joined the lo_n bases by a short
Metal1 line and led lo_p round the quad on Metal3 and Metal4, so lo_p
carried almost three times the wiring of lo_n. Both nets now take the same
kind of route. Each base is led out on Metal1 to a Metal4 riser, lo_p
beside the outer columns and lo_n inside the middle ones, and the risers of
a net are joined by one Metal3 line about 1 um from the emitter track
beyond it. The lo_n
line runs past its own risers to the length of the lo_p line, and it sits
0.13 um nearer its emitter track because four emitter risers cross the lo_p
line and none cross the lo_n line.

The table below compares the two drawings. The capacitances are from the
extraction and the gains from the core bench (extracted core, mid code,
before trim) of the sign-off runs of commit 5491bd6 (before) and c9e789b
(after). The LO leakage is from
``signoff sim signoff/kakra.toml conv --corner tt --samples 0`` on the same
two layouts (extracted core, before trim, no mismatch).

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - lo_p wiring (fF)
     - 7.98
     - 5.68
   * - lo_n wiring (fF)
     - 2.89
     - 5.65
   * - lo_p to lo_n (fF)
     - 0.19
     - 0.16
   * - em_p, em_n wiring (fF)
     - 30.6, 30.5
     - 31.0, 30.9
   * - if_p, if_n wiring (fF)
     - 4.3, 4.4
     - 4.5, 4.5
   * - core bench cg_db at tt (dB)
     - 7.994
     - 7.990
   * - core bench cg_db at slow (dB)
     - 8.132
     - 8.128
   * - core bench cg_db at fast (dB)
     - 7.606
     - 7.601
   * - LO leakage at the IF port, tt (dBm)
     - -84.5
     - -100.9

With mismatch the LO wiring makes no visible difference. The ten-sample run
(``signoff sim signoff/kakra.toml conv --corner tt --samples 10``, extracted
core of commit c9e789b, before trim) reads a worst LO leakage of -43.5 dBm,
against -43.6 dBm in section 2.

4.2 Current ratings
-------------------

Every track and via of the core that carries DC is sized for its current at
85 C by the DC current densities of the kit's technology LEF for SG13G2,
which gives them without a temperature. They are 1 mA/um
on Metal1, 2 mA/um on Metal2 to Metal5, 15 mA/um on TopMetal1, and 0.4 mA
a cut on Via1 to Via4. The LEF gives no figure for Cont. Every contact of
the core is inside a kit cell, and none is rated here. The core uses no
TopMetal.

The currents are the design's DC currents with margin, not measured ones:
6.0 mA of tail, 3.0 mA a side in the transconductor (0.75 mA an instance),
up to 1.5 mA a side of injection (about 1.43 mA at 85 C, 0.115 mA a finger)
and up to 1.7 mA a side in the quad. A switched quad pair can put its whole
side current through one device. The two instances of a device sit between
the same nets, so each instance leg and each row tap carries half of it,
0.85 mA. Along a track the current at each point is the sum of the feeds
and loads on one side of it. On the emitter tracks that sum is at most
0.75 mA (injection 1.3 to 1.5 mA, quad 1.5 to 1.7 mA). It would reach
about 1.7 mA only if one row tap took a whole side. The IF pins sit on
the upper IF track between the swaps (x = -1.6 and 1.6 um), so that the
track carries at most one instance's current on either side of a pin. Base
and LO lines carry base current only and are left at their drawn widths.

The table below lists each DC-carrying track and via with its largest
current. It was made by hand from the drawing and the LEF figures, and no
tool checked current density.

.. list-table::
   :header-rows: 1

   * - track or via
     - net
     - current (mA)
     - width or cuts
     - rating (mA)
     - passes
   * - tail bus, Metal2, each half
     - tail
     - 3.0
     - 2.0 um
     - 4.0
     - yes
   * - gm rppd heads, Via1 (kit cell)
     - xgm_em_*, tail
     - 0.75
     - 5 cuts
     - 2.0
     - yes
   * - gm emitter lead, Metal2
     - xgm_em_*
     - 0.75
     - 1.0 um
     - 2.0
     - yes
   * - gm collector strip at a leg, Metal1 (kit cell)
     - em_p, em_n
     - 0.375
     - 0.44 um
     - 0.44
     - yes
   * - gm collector leg, Via1
     - em_p, em_n
     - 0.375
     - 2 cuts
     - 0.8
     - yes
   * - gm collector leg, Metal2
     - em_p, em_n
     - 0.375
     - 0.3 um
     - 0.6
     - yes
   * - gm collector leg, Via2
     - em_p, em_n
     - 0.375
     - 2 cuts
     - 0.8
     - yes
   * - emitter tracks, Metal3
     - em_p, em_n
     - 0.75
     - 0.5 um
     - 1.0
     - yes
   * - emitter track swap, Metal2
     - em_p
     - 0.75
     - 0.45 um
     - 0.9
     - yes
   * - emitter track swap, Via2
     - em_p
     - 0.75
     - 3 cuts
     - 1.2
     - yes
   * - injection drain tracks, Metal3
     - em_p, em_n
     - 1.15
     - 0.7 um
     - 1.4
     - yes
   * - drain track swap, Metal4
     - em_p
     - 0.69
     - 0.5 um
     - 1.0
     - yes
   * - drain track swap, Via3
     - em_p
     - 0.69
     - 3 cuts
     - 1.2
     - yes
   * - drain drop to the emitter track, Metal4
     - em_p, em_n
     - 1.5
     - 0.8 um
     - 1.6
     - yes
   * - drain drop, Via3 at each end
     - em_p, em_n
     - 1.5
     - 4 cuts
     - 1.6
     - yes
   * - finger drain and source legs, Metal2
     - em, src
     - 0.115
     - 0.2 um
     - 0.4
     - yes
   * - finger legs, Via2
     - em, src
     - 0.115
     - 1 cut
     - 0.4
     - yes
   * - finger drain and source, Via1 (kit cell)
     - em, src
     - 0.115
     - 5 cuts
     - 2.0
     - yes
   * - source tracks, Metal3
     - xinj_src_p, xinj_src_n
     - 1.38
     - 0.8 um
     - 1.6
     - yes
   * - source track swap, Metal4
     - xinj_src_p
     - 0.69
     - 0.8 um
     - 1.6
     - yes
   * - source track swap, Via3
     - xinj_src_p
     - 0.69
     - 4 cuts
     - 1.6
     - yes
   * - source rppd leads, Metal2, both ends
     - src, vdd
     - 1.5
     - 0.8 um
     - 1.6
     - yes
   * - source rppd leads, Via2, both ends
     - src, vdd
     - 1.5
     - 4 cuts
     - 1.6
     - yes
   * - source rppd heads, Via1 (kit cell)
     - src, vdd
     - 1.5
     - 5 cuts
     - 2.0
     - yes
   * - vdd bus, Metal3, each half
     - vdd
     - 1.5
     - 1.6 um
     - 3.2
     - yes
   * - quad collector pad, Metal1
     - if_p, if_n
     - 0.85
     - 1.12 um
     - 1.12
     - yes
   * - quad collector strip outside the pad, Metal1 (kit cell)
     - if_p, if_n
     - 0.14
     - 0.24 um
     - 0.24
     - yes
   * - quad collector leg, Via1
     - if_p, if_n
     - 0.85
     - 3 cuts
     - 1.2
     - yes
   * - quad collector leg, Metal2
     - if_p, if_n
     - 0.85
     - 0.5 um
     - 1.0
     - yes
   * - quad collector leg, Via2
     - if_p, if_n
     - 0.85
     - 3 cuts
     - 1.2
     - yes
   * - IF tracks, Metal3
     - if_p, if_n
     - 0.85
     - 0.5 um
     - 1.0
     - yes
   * - IF track swaps, Metal2
     - if_p, if_n
     - 0.85
     - 0.45 um
     - 0.9
     - yes
   * - IF track swaps, Via2
     - if_p, if_n
     - 0.85
     - 3 cuts
     - 1.2
     - yes
   * - quad emitter joins, Metal2
     - em_p, em_n
     - 0.85
     - 0.6 um
     - 1.2
     - yes
   * - quad emitter taps, Via2 and Via3
     - em_p, em_n
     - 0.85
     - 3 cuts each
     - 1.2
     - yes
   * - quad emitter tap risers, Metal4
     - em_p, em_n
     - 0.85
     - 0.5 um
     - 1.0
     - yes

Before this sizing the tail bus was 1.5 um, every leg and swap had one cut,
the drain drop was one Via3 cut at 1.3 mA, the injection and source tracks
were 0.5 um, the source rppd leads 0.3 and 0.5 um and the vdd bus 0.8 um,
and the IF pins sat at the ends of the lower IF track, next to 1.7 mA of
track.

The sizing adds wiring capacitance, mostly on the emitter nodes. The table
below gives the whole wiring capacitance of each net, from the extraction
of ``signoff run signoff/kakra_core.toml`` on the unchanged drawing (run
D1) and on the sized drawing (run D2).

.. list-table::
   :header-rows: 1

   * - net
     - run D1 (fF)
     - run D2 (fF)
   * - if_p, if_n
     - 4.49, 4.51
     - 5.13, 5.30
   * - em_p, em_n
     - 31.00, 30.94
     - 32.84, 32.50
   * - lo_p, lo_n
     - 5.68, 5.65
     - 5.74, 5.74
   * - base_p, base_n
     - 10.33, 10.27
     - 10.32, 10.25
   * - if_p to if_n
     - 1.19
     - 1.50
   * - em_p to em_n
     - 7.38
     - 7.87

The injection tracks keep their 0.8 um gap and their outer edges, so that
the wider tracks add little em_p to em_n coupling and nothing to the LO
lines. The IF nets and the emitter nodes are less even than before (0.17
and 0.34 fF), because the swap's lower path, which now has three cuts at
each end, belongs to if_n at two of the three IF swaps and to em_p at the
single emitter swap.

The figures below are from
``signoff sim signoff/kakra.toml conv --corner tt --samples 0`` (extracted
core, before trim, no mismatch) on both drawings, and from the core bench
of the two sign-off runs. The operating point did not move.

.. list-table::
   :header-rows: 1

   * - figure
     - run D1
     - run D2
   * - cg_db at tt, 100 MHz IF (dB)
     - 8.265
     - 8.250
   * - cg_db at tt, 1 GHz IF (dB)
     - 8.149
     - 8.124
   * - LO leakage at the IF port at tt, 100 MHz IF (dBm)
     - -104.1
     - -84.3
   * - LO leakage at the IF port at tt, 1 GHz IF (dBm)
     - -100.5
     - -78.9
   * - gm, injection and quad current (mA)
     - 3.013, 1.301, 1.719
     - 3.013, 1.301, 1.719
   * - emitter node, load node (V)
     - 1.609, 2.291
     - 1.609, 2.291
   * - core bench cg_db at tt, slow, fast (dB)
     - 8.266, 8.062, 8.186
     - 8.252, 8.047, 8.172

The LO leakage without mismatch follows the new unevenness of the IF and
emitter nets. It stays far below the -35 dBm limit and below the worst
of ten mismatch samples at tt (-50.9 dBm), which were not run again.

5 Model
=======

The Verilog-A model is fitted at each corner from a transconductor bench
and a quad bench, and the two split the chain at the quad emitter nodes.
The transconductor bench reads the gm pair's own collector currents with
the quad held on, and the quad bench drives an RF current into the
emitter nodes with the gm pair still in place. The emitter-node capacitance
is then counted once, in the quad bench. Taking the quad's collector
current in the held-on state as the transconductor's output would count it
twice.

In the sign-off run of commit fa36dba the model reads 0.085, 0.097 and
0.075 dB below the extracted transistors at 12.2 GHz (tt, slow, fast,
before trim). The quad bench at tt shows where IIP3 is set. Between 25 and
450 uA of RF current a side the quad's efficiency falls by 0.02 dB and the
buffer's gain into 50 ohm by 0.41 dB, and the fitted intercepts, referred
to the RF input, are +15.8 dBm for the transconductor and -1.5 dBm for the
quad with the loads and buffer. The 0 dBm stretch row therefore waits on
the buffer. By hand estimate about 5 mA a side would reach 0 dBm, which
costs about 10 mW against the 1.9 mW left under the power limit at tt. No
such run was made.

6 Design failures
=================

Each failure met is listed with its cause and fix. The run that showed it
is named beside it.

6.1 Injection current 7 % low
-----------------------------

In the first operating-point run the injection pair (26 um in four fingers)
carried 1.21 mA against 1.30 mA. The gate replica was one 2 um finger, so
the width per finger differed, and the replica is diode-connected, so it
runs at a higher Vds than the pair. The pair was redrawn as thirteen 2 um
fingers and the replica's source resistor raised. The bias bench read
1.30 mA.

6.2 Input coil far from resonance
---------------------------------

With the first coil of 190 pH the s11 bench read -18.4 dB at 12.7 GHz. The
degenerated transconductor's input capacitance is much smaller than
assumed, so the coil only has to cancel the 2 pF DC block and the pad
wiring. A sweep of the s11 bench put the best match at 120 pH.

6.3 Resistor between iref and the mirror gate line
--------------------------------------------------

A 100 ohm rppd between the iref pin and the NMOS gate line left the pin
node with no DC path but the current source, and ngspice reported a
singular matrix. The resistor was removed.

6.4 Bench failures of the first cut
-----------------------------------

The band testbench wrote no files because ngspice reads ``$mhz.dat`` as a
variable named ``mhz.dat``. The name is written ``band_{$mhz}.dat``.
ngspice's sp analysis needs at least two ports, so the S11 testbench uses
the 50 ohm IF load as its second port. The noise testbench saved nothing
from .noise after a ``save`` list meant for the transient, so the .noise
runs come first.

6.5 Trim equation off at the temperature ends
---------------------------------------------

With the rsil load the load bench read an equation error of 0.098 dB at
-40 C and 0.104 dB at 85 C (tt), against 0.1 dB, because the equation held
RL at its 27 C value. The equation now takes RL and the unit resistance at
the bench's temperature. The error is at most 0.065 dB (slow, 85 C) over
``signoff sim signoff/kakra.toml load --corner C --at temp=-40,27,85``.

6.6 Core probes lost in the extraction
--------------------------------------

The extraction renumbers the core's devices and merges the two instances of
each quad device, so the conv bench's probes of ``xquad.xq3a`` and the
injection PMOS no longer existed, and the noise bench left the core's
devices unassigned. The conv bench is now a command bench that finds the
quad, transconductor and injection devices in the netlist by their
connections, and the noise bench groups the core's devices the same way.

6.7 Rawfile read stopped by the kernel
--------------------------------------

The vce bench writes every vector of the extracted mixer (941 vectors of
10,000 points). Reading all of them through spicelib used all free memory
and the post was killed. The post now reads only the nodes of the devices it
checks.

6.8 First DRC and LVS of the core
---------------------------------

The first DRC failed three rules: NW.e1 (nwell over the thick-oxide tap,
0.5 um against 0.62), pSD.b (gm and quad substrate rings 0.30 um apart
against 0.31) and M2.b (a 0.5 um source-resistor lead beside a PMOS source
lead). The nwell enclosure went to 0.7 um, the quad moved up 0.1 um and the
resistors moved out to x = +-21 um. LVS then could not tell the four
interchangeable gm emitter nets of a side apart, and each net was labelled
(xgm_em_p1 and so on, because Magic refuses "/" in a label). In the first
cut each track pair was 0.8 um apart and em_p carried 41 fF, 19 fF of it to
em_n. The pairs were spread to 1.3 to 1.85 um.

Magic's GDS writer reports 46 "parent and child disagree" warnings on pSD,
all where neighbouring npn13G2 substrate rings overlap because they are
shared. The kit's DRC deck and LVS are clean on the written GDS.

6.9 Two-tone start-up skirt
---------------------------

The first transistor two-tone used a 50 ns window after 5 ns of settling
and read an IIP3 of -2.31 dBm at tt, with an IM3 slope of 2.62 between -30
and -25 dBm. The trim branch that is on at mid code (about 1.8 kohm with
8 pF) starts with the tones and settles with about 18 ns, and its tail put
a skirt into the 80 and 140 MHz bins. With 100 ns of settling the same
levels read -1.01 dBm and a slope of 3.06 (``make twotone``, extracted
core, before trim). The model's two-tone carries the same trim branches
and uses the same window.

6.10 Model deck
---------------

The model deck's first runs printed no noise, because the ``save`` list of
the transients also held for .noise, and read no supply level for the code
sweep, because the operating point had saved no v(vdd). The .noise run now
follows ``save all``, and the sweep saves v(vdd). A transient started at
100 ns wrote its first point at 100.001 ns, outside the window, so the
output now starts at 99 ns.

6.11 Low-value rppd stops the transient
---------------------------------------

The first series output resistor was one rppd of 20 by 0.5 um (about
10 ohm). The conv bench's transient stopped at its first step ("timestep
too small" on the supply branch). With an ideal resistor it ran, and
every single rppd tried under about 60 ohm failed the same way (4 by
0.5 um, 8 by 1 um, 20 by 4 um), while units of 99 ohm and more ran. The
output resistor is now 22 units of 2 by 0.5 um in parallel a side.

6.12 Operating point with both load nodes held
----------------------------------------------

The first settled start held both load nodes with ``.ic``. In the ten-sample
trim run at tt, three of ten held runs at 85 C stopped ("Transient op
failed") although the plain operating point converged. Holding the nodes at
their own LO-still values failed as well, and so did ``.nodeset``, so the
fault is ngspice's forcing of those two low-impedance nodes, not the
values. The trim units' inner nodes are held instead, behind their
14.4 kohm, and every run converged.

6.13 Pull-down current 9 % over the mirror ratio
------------------------------------------------

With a 138-finger pull-down and a one-finger replica at 25 uA, the first
mixer run drew 49.87 mW. The pull-down carried 3.79 mA against the 3.47 mA
of the ratio, because its drain sits at about 1.5 V and the replica's at
0.93 V, and at L 0.45 um that difference moves the current. The finger
count was set from the simulated current, not from the ratio.

6.14 Ramp fit picking up the LO
-------------------------------

The first drift-tolerant tone reading fitted the IF tone with an offset and
a ramp only. The ramp is not orthogonal to the LO and RF feedthrough in the
window, and the post tests, with 2 mV of LO feedthrough on a 5 mV IF tone,
read the gain 0.02 to 0.03 dB low. The LO and RF tones are now fitted
beside it.

6.15 Loop gain of 4 from a one-sided injection
----------------------------------------------

The first loop bench injected a test voltage between each coupling cap and
its gate and read -v(cap)/v(gate), which gave 4.0. At 1 MHz the cap's
80 kohm is far above the gate's 20 kohm, so the reading was the impedance
ratio, not the loop. The loop is now broken on the emitter side and read
from a voltage and a current injection. On a test loop with a known return
ratio of 0.667 the pair of injections returns it exactly.

6.16 Quad past 1.5 V once the buffer was mended
-----------------------------------------------

Section 8.3.

6.17 Two-tone on ngspice's floor
--------------------------------

With the pull-down buffer, the transistor two-tone at -35, -30 and
-25 dBm read +3.20 dBm with an IM3 slope of 2.77. The IM3 at -35 dBm lay
75 dB under the fundamentals, about where reltol 1e-4 limits ngspice.
With the levels at -30, -25 and -20 dBm the slope is 3.00 and the intercept
+3.49 dBm.

6.18 Decks refused for the 1 GHz rows
-------------------------------------

Once the locked limits held the 1 GHz rows, ``signoff sim`` refused every
deck that did not read ``{if_mhz}``, so the design runs of the vce, noise,
load and bias benches stopped. Each deck now reads the mode through
``.csparam`` and stops with an error for any mode but 100 MHz, as the
command benches do, so those rows fail and stay listed as open.

6.19 The LO at the IF port with C_IF switched out
-------------------------------------------------

With C_IF simply taken out of the first release and the LO at 11.2 GHz,
the worst of the ten samples at tt read -28.8 dBm of LO at the IF port
against -35 dBm, and the mid-code gain at 1 GHz read 6.77 dB (scratch
conv runs of the sample decks of commit d214d3a, extracted core). In
sample 1 the two quad pairs carried 1.756 and 1.646 mA, an imbalance of
110 uA, mostly the transconductor's V_BE mismatch (3.7 mV between the
sides). The quad puts about 2/pi of that imbalance into each IF node as LO
current, and without C_IF the node holds only about 0.1 pF. The cure is
the second pole of section 11.1 behind the IF node.

6.20 Buffer loop lifted by the base resistors
---------------------------------------------

The first LO filter was 1.5 kohm in series with each follower base, with
the series output resistors removed. The buffer loop then read 0.47 in
the common mode at tt against the 0.5 limit, where it had read 0.16. The
base resistor makes the follower's output impedance inductive above a few
GHz, and the cross-coupled pull-downs see it. A 200 ohm resistor between
each coupling cap and its pull-down gate rolls the pull-down drive off near
3 GHz, which brought the loop to 0.27. The 600 ohm filter of the final
design reads under 0.2 (section 11.4).

6.21 One sample over 50 mW
--------------------------

With the series output resistors gone, sample 10 at tt read 50.44 mW and
the ten samples spread from 46.6 to 50.4 mW, against 47.78 mW without
mismatch. The pull-down gates of that sample sat at 1.135 V against
1.089 V in sample 7, so each pull-down carried 3.79 against 3.26 mA. Both
pull-downs take their gate from one replica finger of 1.45 by 0.45 um,
whose threshold mismatch moves both currents together. The replica is now
four fingers at 100 uA with a quarter of the rsil, which halves the
spread, and the pull-downs are 55 fingers instead of 58, which returns
about 1.2 mW. The samples then read 46.7 to 48.7 mW (scratch runs of the
conv bench at tt, ten samples, on the working tree before commit
8ff4219).

6.22 Trim steps lost to the cmim bottom plates at 1 GHz
-------------------------------------------------------

The kit's cap_cmim model has no bottom-plate capacitance, and the load's
caps stay schematic, so the first 1 GHz design had none. The kit's rfcmim
formulas give about 8.4 fF for a 1 pF plate. With that estimate on the
switch side of every trim unit (14.4 kohm, then 1 pF), an off branch at
1 GHz conducts almost as much as an on one, because the plate sits behind
the unit resistor. The scratch load bench at 1 GHz read a trim range of
+0.37 and -0.31 dB, and an LSB step of 0.00 dB. Turning the cap round does
not help with 1 pF, since the big cap ties both of its plates together at
1 GHz. The units are now 0.35 pF toward the IF node, then 10.5 kohm to the
switch, with the pull-down on the inner node. The plate and the pull-down
then load the IF node as a fixed capacitance, and the switch drain carries
only the switch's own few femtofarads, so an off branch stays nearly off.
The same load bench reads +1.52 and -1.24 dB at 1 GHz, with steps of 0.15
to 0.24 dB. The smaller cap gives each unit 4.5 kohm of reactance at
100 MHz, which the trim equation carries.

Before the pull-down moved, the 1 GHz LSB step was 0.057 dB. The 500 kohm
rhigh pull-down carries about 8 fF of its own at each end (the kit's r3
model), which doubled the drain capacitance of the smallest switch.

6.23 Drift doubled by the re-centring
-------------------------------------

The first balanced design lost 0.87 dB from -40 to 85 C at tt and 100 MHz,
against 0.40 dB before, and the trimmed gain at slow and 85 C read 7.37 dB
(7.25 dB in sample 7), and 7.16 dB in the 1 GHz mode (scratch trim runs on
the working tree before commit 8ff4219). The split at tt put 0.96 dB on
the buffer (0.66 dB before) and -0.92 dB on the load (-1.11 dB before).
Without the series output resistors the followers' 1/gm is a larger share
of the buffer's source, the filter resistor divides against a follower
input resistance that falls when hot, and the stronger units and the mode
branch are rppd, which does not drift, so RL's rsil compensates less. Half
of each input shunt is now rsil, which lifts the base drive by about
0.6 dB from -40 to 85 C. The 1 GHz mode still drifts more than the 100 MHz
mode, because its IF node's capacitance does not scale with RL.

6.24 Holding the trim units in the new order
--------------------------------------------

The settled start used to hold each unit's inner node, between its
resistor and its cap, at the load node's switched DC. With the cap now
toward the IF node, the inner node sits at 0 V, and the cap's charge is
what settles. The inner node is therefore held at minus the load node's
step from its LO-still value, so that the cap starts charged to the
switched DC. C_IF's own node is left unheld. Its switch holds it in the
100 MHz mode, and in the 1 GHz mode it draws no current worth settling.

6.25 Trim steps that moved with the resistor corner at 1 GHz
------------------------------------------------------------

With the units of section 6.22 the trim equation followed the load bench
within 0.009 dB at tt in the 1 GHz mode, but read 0.184 dB off at slow and
0.228 dB off at fast (run S, first recorded attempt at the
if1g_trim_equation row). The off branches gave the IF node about 250 fF
at 1 GHz, so the node's susceptance was 0.82 of its conductance at code 0
and 0.41 at code 15. Turning a unit on added conductance and took its off
capacitance away. A resistor corner scales the conductance and leaves the
susceptance, so it moved each code's admittance by a different share, and
the steps moved with it. A typical equation cannot follow that, and the
tester does not know the part's corner.

The fix gives every code the same phase. A cmim of 9 fF (2.4 um square) now
sits across each unit's resistor, so an on unit adds susceptance in the
node's own ratio to its conductance, and a corner then scales every code's
admittance alike. The caps widen the 1 GHz range, so the unit resistor
went from 10.5 to 14.1 kohm. The inner-node pull-downs went from 500 to
130 kohm (rhigh 40 um long instead of 170 um), which takes about 6 fF of
their own capacitance off each inner node. Scratch load runs at 27 C with
the process corners alone read step shifts of 0.22 dB at 1 GHz before,
and 0.005 to 0.019 dB with caps of 2.32 and 2.49 um square at this
resistor, between which the 2.4 um cap was placed. At 100 MHz the shifts fell from 0.06 to 0.02 dB. The fitted load
parameters were fitted again to the load bench's complex node impedance at
tt in both modes (magnitude within 0.002 dB and phase within 0.06 degree
at every code). The C_M node's capacitance is the bottom-plate estimate,
since a free fit drove it to zero.

With the 10.5 kohm units the caps took 0.9 dB off the 1 GHz load at mid
code (scratch load runs), and the 14.1 kohm units bring most of it back.
RL went from 560 to 589 ohm, which lifts both modes by about 0.2 dB, and
the mode branch from 2 pF and 1.6 kohm to 3 pF and 1.1 kohm, which takes
the 100 MHz mode back down. In run T the trim equation reads at most
0.031 dB in the 1 GHz mode (slow) and 0.020 dB at 100 MHz (fast), and the
row is met at the second recorded attempt.

6.26 Model two-tone on ngspice's floor
--------------------------------------

In run T the planted fault with a tenth of the buffer pull-downs was not
caught. The model bench stopped at tt and slow with an IM3 slope of 3.50
and 3.59, so the IIP3 row had no value there, and a row without a value is
not a failed row. The faulty part's gain is about 10 dB lower, so its
lowest IM3 reading at 30 dB below the predicted intercept sat at
-109 dBm at the IF port, on ngspice's floor near -110 dBm. The same
readings 5 dB higher follow slope 3 (-89, -74 and -59 dBm). The bench now
moves the tones 5 dB up and runs again when the slope misses, twice at
most, and prints the shift it used. A ``signoff sim`` of the model bench
on a copy with the fault applied then failed the IIP3 rows at every corner
in both modes (-13.0 to -12.0 dBm). Every run of the intact design passes
at the first levels.

6.27 Injection replica sink in its knee
---------------------------------------

At slow, 85 C and 3.0 V the first release's injection current read
1.133 mA against 1.315 mA at 3.6 V, so I_q rose by 8 % at the low supply
(conv bench, run T circuits). The PMOS gate replica's NMOS sink sits at
Vds = vgp, which falls to about 0.4 V there, and an L 4 um device at
100 uA has a kit vdss of 0.49 to 0.60 V. In the tail design the same 8 %
lands on V_RL, where the tail has the least room. The sink is now a copy
of the tail reference unit (L 1 um, 909 ohm source rppd) on the tail
reference line. It needs about 0.3 V, and I_inj then moves with the tail's
own Vds swing, 1.281 to 1.328 mA from 3.0 to 3.6 V at slow, 85 C (scratch
operating points, schematic core).

6.28 Injection noise with wider fingers
---------------------------------------

The first cut of the tail design widened the injection fingers from 2 to
5 um (overdrive 1.2 to about 0.75 V) to keep the PMOS in saturation at the
LO peaks. The noise bench's injection term then doubled, from 13.4 to
27.5 ohm at slow, and the DSB estimate rose from 15.24 to 15.37 dB
(schematic core). At 12 GHz the source node's capacitance shunts the
source resistor, so the channel noise that the quad folds down from
f_LO +- f_IF follows the PMOS gm, 2 I / V_ov, and not the degeneration. A
550 ohm source resistor read 28.6 ohm, and 3 um fingers 18.8 ohm. The
fingers are back at 2 um, and the Vsd is found instead by cutting the
source drop from 0.48 to 0.33 V (250 ohm), with the replica resistor at
3.3 kohm. The term is 13.9 ohm and the estimate 15.18 dB on the same bench,
and the lowest Vsd less vdss over the LO period is 0.27 V (fast, 85 C,
3.6 V). With a smaller source resistor the PMOS mismatch counts for more,
and the worst LO leakage of ten samples at tt is -50.9 dBm (100 MHz) and
-45.3 dBm (1 GHz) against -49.5 and -43.9 dBm with the 3 um fingers
(scratch conv runs, extracted core).

6.29 Follower collector resistor at 1 GHz
-----------------------------------------

The first fix for the followers' Vce was 40 ohm of rppd in series with
each collector diode, which drops about 0.14 V at 3.5 mA. In the 1 GHz
mode the mid-code gain at tt then fell from 8.22 to 7.76 dB, and the
buffer term from -3.15 to -3.43 dB (conv bench, schematic core, scratch
runs). The collector node is an AC ground only through the diode's few
ohms, and at 1 GHz the follower carries more of the signal current,
because the pull-down's drive is rolled off. A 6 pF bypass in place of
2 pF recovered 0.17 dB of the 0.46 dB. Each diode is now a V_BE multiplier
(753 ohm from vdd to its base, 4.36 kohm from its base to its emitter),
which drops 1.17 V_BE and keeps the diode's impedance. The 1 GHz gain is
then 8.20 dB. About 0.2 mA of each follower's current flows in the divider
instead of the diode, so the supply current does not change.

6.30 First planted faults for the tail
--------------------------------------

The first fault for the new part hung the level-shift diode from locm. It
lowers vbgm by (I_c + I_d) R_b, about 0.5 V, so the tail collapses at
slow and the gain and quad-current rows fail as well as the tail row,
which shows nothing of the new row. An R_a drawn 35 % long in its rppd half
only was then tried, and is not caught (tail margin 0.09 V at slow,
85 C, scratch run). The design review of the revised plan showed that
both halves drawn 35 % long are caught at slow, 85 C. The fault kept is
the diode hung from lb, between R_b's rppd and rsil halves, which moves
the tail by 0.25 to 0.3 V and the mid-code gain at tt by under 0.01 dB.

6.31 A figure split by an ngspice note
--------------------------------------

In the first sign-off run of the tail design the planted buffer fault was
not caught. Its model bench stopped at slow, because the log of the
settling run read ``settle_Note: Starting dynamic gmin stepping`` and
``v0_if_p = 2.04337`` on two lines. ngspice writes its notes to stderr
unbuffered and its echoes to stdout in blocks, and both went to one file,
so a note can land inside an echoed figure once a block fills. Command
benches now keep stderr in run.err beside run.log and look for errors in
both.

6.32 Saving a device parameter for every finger
-----------------------------------------------

ngspice saves no device parameter by wildcard (``save
@n.x1.xm*.nsg13_hv_nmos[vdss]`` gives an empty vector), and the extraction
renumbers the injection fingers, so a plain deck cannot save their vdss.
The vce bench is now a command that finds the fingers and the bias
block's current sources in the netlist, as the conv bench finds its
probes, and adds one save line before the transient.

6.33 IIP3 on the tail
---------------------

With the gm pair on a tail source its third-order coefficient rises, as
the design review expected (row 57 of the review table), and the
transconductor's fitted intercept fell from +12.5 to +11.5 dBm at fast.
The model IIP3 at fast read +0.54 and +0.01 dBm (100 MHz and 1 GHz, the
3 um design of the first sign-off run) against +0.65 and +0.15 dBm in
run T, so the 1 GHz stretch row held by 0.01 dB. The pull-downs are back
at 58 fingers, which the 55 of run T gave up to save 1.2 mW. Of the
2.4 mW that the tail design saved at tt they take 1.1 mW, and the model
IIP3 at fast is +1.14 and +0.56 dBm in run U2.

7 Observations
==============

The extraction holds ten nodes that reach no device terminal, and the
sign-off ties each to ground through 1e15 ohm. They are not metal. Each is
the body of one rppd (the unsalicided poly between its heads, GDS 128/0,
drawn by the kit's Magic generator), and each is named after the lower
left corner of that body. The eight nodes at y = -6.14 um are the bodies of
the gm emitter resistors (w 2 um, l 1.28 um), and the two at y = 27.195 um
are the bodies of the injection source resistors (l 1.65 um since the
second release, 2.6 um before, when they sat at y = 26.72 um) at x = -21
and 21 um.

The kit's Magic technology connects the rppd body layer to no other layer,
so that the two heads are not shorted, and the rppd line of the extracted
netlist names only the heads and the bulk. The body is therefore written as
a node of its own that keeps its capacitance. In the sign-off run of commit
c9e789b that is about 0.48 fF to ground and 0.09 fF to the emitter head for
a gm resistor, and 0.82 fF to ground and 0.14 fF each to vdd and the source
net for an injection resistor. A single
rppd from the same generator, alone in a scratch cell and extracted the
same way, gives the same floating body node.

The layout was not changed for them, because the body can be neither
removed nor connected by drawing. The kit's rppd model already places the
capacitance of the body and heads on the bulk terminal, split between the
two ends, so tying the extracted body to a head would count it twice. Left
floating, a gm resistor body adds about 0.08 fF in series to its emitter
head, about 160 kohm at 12.2 GHz against the 200 ohm resistor.

The LO common-mode chain carries the least current at 3.0 V (63 uA at ff
and 85 C, 66 uA at ss and -40 C with the passives opposite), where the
lowest DC Vce of either stacked device is still 0.86 V. These figures are
from the crossings run before the chain was lowered by 8 % (section 8.3).
In the run of section 3 the chain carries at least 76 uA.

The noise estimate's lo_source term is about 2e-8 ohm at tt without
mismatch, because with equal pair currents the LO's noise cancels at the
differential output. Over the ten samples it rises to between 0.04 and
6.55 ohm (sample 8), against a total of about 450 ohm, so the term does
not move the noise figure (``signoff sim build/scratch/design.toml noise
--corner tt --samples 10``, a scratch copy of the configuration without
the 1 GHz rows, commit 1a4c629 with the first buffer, extracted core).

8 IF buffer
===========

This section gives the buffer of the per-part release. Section 11.1 gives
the changes made to it for the 1 GHz IF option: the base resistors, the
gate resistors, the four-finger replica, 55 pull-down fingers and no series
output resistors.

The first buffer was an npn13G2 follower a side, Nx 8 at 3.5 mA, with a
170 ohm collector resistor and an HV NMOS sink. Its Vce was
V_RL + V_BE - I Rc, so the follower that the load offset starves (section
2.1) lost its collector drop: 1.84 V with the LO still in sample 7 at slow,
85 C, 3.6 V, and 16 of 60 per-part values over 1.5 V, all in the
followers. The follower's exponential also set the IIP3 at -1.5 dBm against
the 0 dBm stretch target, and only 1.9 mW was left under the power limit.

8.1 Options
-----------

The options were compared on a scratch bench of the buffer alone at tt
(input from 420 ohm a side at the load node's DC, 50 ohm differential load,
two tones of 10 mV a side at 95 and 105 MHz, IM3 from a 200 ns window).

.. list-table::
   :header-rows: 1

   * - buffer
     - gain at 100 MHz and 1.2 GHz (dB)
     - IM3 (dBc)
     - pull-down current over corners (mA)
     - outcome
   * - first buffer
     - -3.53, -3.54
     - -71.0
     - 3.5
     - Vce and IIP3 missed
   * - 5 mA a side (hand estimate)
     -
     - about +3 dB of IIP3
     -
     - about 10 mW over the power limit
   * - npn13G2 pull-down, 28 ohm emitter resistor, HV NMOS cascode, base
       AC-driven from the opposite side, Nx 1 replica at 25 uA
     - -3.59, -3.52
     - -87.6
     - 2.0 to 5.5
     - dropped, bias cannot hold
   * - HV NMOS pull-down, gate AC-coupled from the opposite IF node
     -
     -
     -
     - dropped, 0.23 pF of gate on the IF node
   * - HV NMOS pull-down, gate AC-coupled from the opposite emitter
     - -4.15, -4.19
     - -89.5
     - 2.97 to 3.61
     - chosen

The npn13G2 pull-down carries only about 96 mV on its emitter resistor. Its
replica runs at 1/17 of its current density, so the V_BE difference, which
follows temperature, and the resistor heads, which follow the resistor
corner, each moved the current by about 25 %. The base current (beta 290 to
2600 at Vce 0.9 V over corners and temperature) adds its own drop on any
bias resistor. The MOS pull-down draws no gate current and is mirrored from
a replica. Driven from the opposite IF node, its gate would load the node
that the 1 GHz IF option needs light. Driven from the opposite emitter, the
gate capacitance sits on a node of about 8 ohm, where it does no harm.

8.2 Design
----------

Each side has a follower (npn13G2 Nx 8) whose collector is fed by a
diode-connected npn13G2 Nx 8. The diode tracks the follower's V_BE at every
current, so the follower's Vce is about V_RL whatever share of the offset
current it carries. An HV NMOS pull-down (58 fingers of 1.45 um, L 0.45 um)
under each emitter has its gate coupled through 2 pF from the opposite
emitter. When one emitter rises the other falls, its pull-down takes less
current, and the rising follower's current stays nearly still, so its V_BE
no longer follows the signal. The pull-down gm (12.1 mS at tt) stays below
the load conductance, so the buffer's gain depends little on the MOS gm.

The gates are biased from a replica finger fed 25 uA, with a 6 kohm rsil
under its source. The rsil lifts the gates by about 0.15 V and makes the
pull-down current rise with temperature, which holds the follower's 1/gm
and the pull-down gm closer to constant. With the replica at the same
density as the pull-down, the buffer's loss from -40 to 85 C was 0.85 dB.
With the rsil it is 0.66 dB, against 0.75 dB for the first buffer. The
gain is set back by 22 rppd units of 99 ohm in parallel between each
emitter and its pin (4.5 ohm), which also back-terminate the line.

The figures below are from scratch runs of the conv bench in the whole
mixer at tt, ``signoff sim`` at -40, 27 and 85 C, extracted core, before
trim, mid code. The first row is the tree of commit 5491bd6 and the others
are working trees of the buffer branch before commit dc1da3f. The buffer
term is the IF port over the load nodes.

.. list-table::
   :header-rows: 1

   * - buffer
     - pull-down fingers
     - power at 27 C (mW)
     - gain at -40, 27, 85 C (dB)
     - buffer term at -40, 27, 85 C (dB)
   * - first buffer
     -
     - 48.15
     - 8.22, 7.99, 7.67
     - -3.09, -3.48, -3.84
   * - replica at the pull-down's density
     - 126
     - 47.95
     - 8.23, 7.99, 7.66
     - -3.18, -3.63, -4.03
   * - 6 kohm rsil under the replica, 22 output units
     - 58
     - 47.75
     - 8.09, 7.94, 7.69
     - -3.31, -3.65, -3.97

The gain of the whole mixer now falls by 0.40 dB from -40 to 85 C at tt,
against 0.55 dB with the first buffer.

8.3 Stack split
---------------

Once the followers no longer passed 1.5 V, the quad did. Sample 7 at fast,
-40 C, 3.6 V read 1.512 V on Q5 (the if_p side, which the offset lifts
with the LO still), while the transconductor's worst sample was 1.443 V.
The LO common-mode chain resistors were lowered by 8 % (2.6 to 2.4 kohm
rppd and 3.2 to 2.9 kohm rsil), which lifts the LO common mode by about
35 mV and moves that much Vce from the quad to the transconductor. The
same case then read 1.477 V on both.

8.4 Results
-----------

Run V below is ``signoff sim`` on the tree of commit dc1da3f, with a
scratch copy of the configuration that leaves out the 1 GHz rows (the
decks did not read the IF mode yet, and ``signoff sim`` refuses such a
deck for those rows). Corners, benches and rows are otherwise those of
``signoff/kakra.toml``. Extracted core, 10 fixed-seed samples.

.. list-table::
   :header-rows: 1

   * - figure (run V)
     - tt
     - slow
     - fast
   * - highest npn13G2 Vce, 3.6 V, -40 C, worst sample (V)
     - 1.428 quad
     - 1.401 quad
     - 1.483 transconductor
   * - highest npn13G2 Vce, 3.6 V, 85 C, worst sample (V)
     - 1.400 quad
     - 1.388 quad
     - 1.428 quad
   * - highest buffer npn13G2 Vce, any sample (V)
     - 1.147
     - 1.265
     - 1.021
   * - trimmed gain over the samples, -40 C (dB)
     - 8.05 to 8.26
     - 7.95 to 8.18
     - 8.16 to 8.37
   * - trimmed gain over the samples, 85 C (dB)
     - 7.64 to 7.88
     - 7.50 to 7.77
     - 7.69 to 7.94
   * - trim codes chosen
     - 7, 8
     - 7, 8
     - 6, 7

The trimmed-gain row runs its samples at tt, and the slow and fast columns
were run here to check the 0.4 dB margin on every part. The least margin
is 0.50 dB (slow, 85 C, sample 10).

IIP3 from the model bench (``signoff sim`` of the model bench at tt, slow and
fast, same tree) is +4.21, +4.89 and +3.54 dBm, lowest over the band, with
the transconductor alone at +15.9, +16.7 and +15.5 dBm referred to the
input. The model reads 0.096, 0.108 and 0.086 dB from the transistor gain.
The transistor two-tone at tt (``make twotone`` on the tree of commit 37e5064,
extracted core, before trim, tones 20 MHz apart at -30, -25 and -20 dBm)
reads +3.49 dBm with an IM3 slope of 3.00, 0.80 dB below the model's
+4.29 dBm at 12.2 GHz.

The conv bench over the same ten samples (run V) reads a worst LO leakage
of -44.4 dBm at tt, -45.5 dBm at slow and -43.3 dBm at fast, and a supply
power of 47.76 mW at tt without mismatch, against 48.15 mW for the first
buffer. The noise estimate at tt is 15.67 dB, with 3.5 ohm of it from the
buffer (3.05 ohm for the first buffer).

9 Settled benches
=================

The conv and trim benches start from an operating point at which the LO is
still. With mismatch the load nodes then sit apart by the offset of section
2.1, and when the LO starts the trim units (14.4 kohm and 1 pF, about
15 ns) move to the switched average slowly. In the 5 to 15 ns window this
tail read as gain: at fast, 85 C, 3.0 V the ten samples of the first
release spread from 6.29 to 9.39 dB.

Each run of the conv deck in the conv, trim and model benches is now
preceded by a 2 ns settling run with the RF off and the LO on. The loads
carry the quad's current and the trim units none, so the switched DC of a
load node is vdd - (vdd - V_0) I_f / I_0, with V_0 and I_0 at the LO-still
operating point and I_f the side's quad current averaged over 12 LO
periods. The measured run then starts with every trim unit's inner node at
that level. The trim bench settles once a temperature and supply, because
the code does not move the DC.

A residual tail of under 1 mV remains (the LO common-mode node and the bias
lines move by about 1 mV over 20 ns), and across one IF period a ramp of a
fraction of a millivolt still reads as a few percent of the IF tone. The
IF tone is therefore read by a least-squares fit of the tone with an
offset, a ramp and the LO and RF feedthrough. On samples 4, 7 and 10 at tt
(scratch runs of the conv decks to 30 ns), the 5 to 15 ns and 20 to 30 ns
windows agree within 0.05 dB, where the single-bin reading had differed by
up to 0.12 dB. Over the ten samples at tt the gain spreads from 7.91 to
8.07 dB (sigma 0.046 dB, ``signoff sim signoff/kakra.toml conv --corner tt
--samples 10`` on commit 1a4c629, old buffer). Each settling run costs
about an eighth of a measured run.

10 Buffer loop
==============

The cross-coupled pull-downs close a loop through the two emitters. For the
differential mode it is positive feedback and for the common mode negative.
The loop bench breaks it where each emitter drives its coupling cap and
takes the return ratio from a voltage and a current injection there
(Middlebrook), with 1 nH and 80 fF on each output for the pad, bond wire
and board. A return ratio below 1 in magnitude at every frequency cannot
make the loop oscillate, whatever its phase. The project row holds it to
0.5. At tt the largest magnitude from 1 MHz to 30 GHz is 0.141 in the
differential and 0.161 in the common mode (``signoff sim`` of the loop
bench at tt on the tree of commit 243d5d6). The first version injected a
voltage alone at the gate side, where the coupling cap's impedance is far
above the gate's at low frequencies, and read 4.0 (section 6.15).

11 Second IF option
===================

The static pin ifsel selects the IF. At 0 V the mixer converts to 100 MHz
as before. At vdd it converts to 1 GHz with the LO 1 GHz below the RF, and
it is trimmed in that mode. The pin reaches a small HV NMOS inverter
through the same 15 and 85 kohm divider as a trim pin, and the inverter's
rhigh load (150 and 850 kohm from vdd) gives a mode gate of 0.85 vdd in the
100 MHz mode and about 20 mV in the 1 GHz mode. A floating pin selects the
100 MHz mode. The mode gate drives one switch a side (eight fingers of
6.4 um, as bit 3), which grounds C_IF and the mode branch in the 100 MHz
mode and leaves them on their pull-down in the 1 GHz mode. The figures of
sections 11.1 to 11.4 are from run T (section 11.5) unless another run
is named. All are with the core extracted and before trim, except where
trimmed gain is given.

11.1 Design
-----------

The 1 GHz mode took five changes to the first release, each needed by one
of the budgets below.

- C_IF of 0.5 pF a side is switched out in the 1 GHz mode. The switch's
  own off capacitance, 24 fF, stays in series with it.
- The trim switches are cut 2.5 times, to 6.4 um fingers (1, 2, 4 and 8),
  which is 35 ohm for bit 3 at ss, -40 C and a 2.55 V gate, against 2 %
  of its branch when the units were 10.5 kohm. The units are 0.35 pF
  toward the IF node, then 14.1 kohm to the switch with a 9 fF phase cap
  across it, and a 130 kohm pull-down on the inner node (sections 6.22
  and 6.25).
- A 600 ohm rppd in series with each follower base makes a second pole
  with the follower's input, behind the IF node's own. A 200 ohm resistor
  in each pull-down gate keeps the buffer loop low (section 6.20).
- The gain is re-centred in both modes. The series output resistors are
  gone, and the input shunt is 39 ohm a side, half of it rsil
  (section 6.23).
- A mode branch of 3 pF and 1.1 kohm a side beside C_IF, on the same
  switch, takes the 100 MHz gain down toward the 1 GHz gain. Without the
  first branch (2 pF and 1.6 kohm) the 100 MHz mode read about 1.2 dB
  above the 1 GHz mode (scratch conv run at tt on the working tree before
  commit 8ff4219). RL is 589 ohm (section 6.25).

Every cmim bottom plate that faces neither a supply nor ground carries an
estimated substrate load from the kit's rfcmim formulas (4.6 fF for a unit,
5.6 fF for C_IF, 16.7 fF for the 3 pF mode cap, 12.9 fF for a 2 pF cap,
8.4 fF for a 1 pF LO block, 1.1 fF for a phase cap), and
faces away from the node that it would load most.

11.2 Budgets in the 1 GHz mode
------------------------------

The table below gives the four budgets of the 1 GHz mode as measured, with
the 100 MHz mode beside them.

.. list-table::
   :header-rows: 1

   * - budget
     - figure
     - 100 MHz
     - 1 GHz
   * - IF pole
     - load term of the gain split at tt, both sides (ohm)
     - 644.0
     - 646.2
   * - IF pole
     - buffer term at tt, filter included (dB)
     - -3.03
     - -3.17
   * - IF pole
     - flatness over 11.7 to 12.7 GHz, worst corner (dB)
     - 0.046
     - 0.041
   * - LO rejection
     - LO at the IF port, worst of 10 samples at tt (dBm)
     - -48.0
     - -42.3
   * - off trim branches
     - trim range at code 0 and code 15 against code 8, tt (dB)
     - +1.50, -1.12
     - +1.68, -1.23
   * - off trim branches
     - the same at slow and fast (dB)
     - +1.43, -1.08 and +1.55, -1.15
     - +1.64, -1.20 and +1.73, -1.26
   * - off trim branches
     - steps between codes, every corner (dB)
     - 0.14 to 0.21
     - 0.15 to 0.24
   * - trim centre
     - mid-code gain at 27 C and 3.3 V, tt, slow, fast (dB)
     - 8.17, 7.97, 8.15
     - 8.07, 7.37, 8.42

The trim range comes from the load bench, which runs at each corner's own
supply and temperature (slow at -40 C, fast at 85 C). The mid-code gains
are the trim bench's first readings. With C_IF simply taken out of the
first release, the LO at the IF port read -28.8 dBm (section 6.19). The
worst sample of the 1 GHz mode reads 0.6 dB higher at RF 11.7 GHz
(LO 10.7 GHz) than at 12.2 GHz, and 0.5 dB lower at 12.7 GHz (scratch conv
runs of samples 1 and 2 at tt on the working tree before commit 8ff4219,
without the final shunt).

11.3 Every part in the 1 GHz mode
---------------------------------

The locked 1 GHz rows hold the Vce and trimmed-gain rows at the corners
without mismatch. Two scratch configurations outside signoff/ ran the
1 GHz mode over the ten fixed-seed samples as well (run P2, section 11.5).

.. list-table::
   :header-rows: 1

   * - figure, 1 GHz mode, 10 samples
     - limit
     - worst
   * - highest npn13G2 Vce, 3.6 V, -40 and 85 C, every corner (V)
     - at most 1.5
     - 1.478, fast, -40 C, sample 3
   * - trimmed gain at -40 and 85 C, tt (dB)
     - 7 to 9
     - 7.56, 85 C, sample 4 (codes 7 and 8)
   * - trimmed gain at -40 and 85 C, slow (dB)
     - 7 to 9
     - 7.29, 85 C, sample 2 (codes 3 and 4, run P3)

At slow the samples read 7.07 to 7.31 dB at mid code in the 1 GHz mode,
under the 7.3 dB centre that the trim range was sized for, and trim to
8 dB with codes 3 and 4, so the range still has more than 0.5 dB to
spare. The transconductor, not the quad, holds the highest Vce in every sample at
fast and -40 C, in both modes. The quad's LO ripple grows without C_IF, as
the review expected, but it stays below the transconductor's figure.

11.4 Trim equation at the corners
---------------------------------

The trim equation is evaluated at the mode's IF from the load network of
the Verilog-A model, with the kit's typical resistor and cmim values and
the part's temperature. It follows the load bench within 0.020 dB at every
corner at 100 MHz and within 0.031 dB at 1 GHz. In run S, before the phase
caps, the 1 GHz mode read 0.228 dB at fast (section 6.25).

The buffer loop reads at most 0.173 at 100 MHz and 0.184 at 1 GHz (slow).
The lowest IIP3 is +0.65 dBm at 100 MHz and +0.15 dBm at 1 GHz (model,
fast), lower than the first release's +3.50 dBm because the input drive and
the buffer gain are higher. The 1 GHz figure meets the 0 dBm stretch row
by 0.15 dB only.

11.5 Runs
---------

Run S is ``make layout model`` and ``signoff run`` of signoff/kakra.toml
and signoff/kakra_core.toml on commit 8ff4219. It judged every row in both
modes. Its spec phase took 1165 s and its fault phase 519 s on 8 cores, and
kakra_core ended in SIGNOFF PASS. Run P is ``signoff sim`` of the vce bench
at tt, slow and fast and of the trim bench at tt, with scratch
configurations that hold one 1 GHz row each over ten samples, on the same
commit.

Run T is ``make model`` and ``signoff run`` of signoff/kakra.toml and
signoff/kakra_core.toml on the circuits of commit 3651260, before the
model bench's level retry (section 6.26), which changes no figure of the
intact design. Its spec phase took 1123 s and its fault phase 561 s on
8 cores, and kakra_core ended in SIGNOFF PASS. Run P2 repeats run P on the
same circuits. Run P3 is ``signoff sim`` of the trim bench at slow with a
scratch configuration that holds the 1 GHz trimmed-gain row over ten
samples at that corner.

12 Tail source
==============

In the first release the LO common-mode chain split vdd - V_RL - V_Re
evenly between the stacked transconductor and quad, so each took half of
the 0.6 V supply range, and the highest npn13G2 Vce at 3.6 V reached
1.478 V in the worst sample (transconductor, fast, -40 C, run P2). The
second release puts the supply range on a current source instead.

12.1 Design
-----------

The gm pair is a differential pair: each 200 ohm Re returns to the core's
new pin tail, and eight sg13_hv_nmos units (W 450 um, L 1 um, each over a
121 ohm rppd) sink the pair's 6.0 mA there. Their gate comes from a 1/60
replica fed 100 uA through an L 2 um PMOS mirror of an L 4 um NMOS on the
iref line. A tail at the iref line's L 4 um would need about 14,000 um
of width for the same saturation voltage.

The LO common mode and the gm base are referred down from vdd. A chain of
RL's rppd and rsil mix, R_a (738 + 718 ohm) and R_b (599 + 577 ohm), ends
at locm, where an L 4 um NMOS sinks I_c = 200 uA. Between R_a and R_b sits
xlev, from which a diode-connected npn13G2 drops one V_BE to vbgm, sunk by
I_d = 200 uA, and vbgm feeds the gm bases through the input shunts. With
V_BE the same in every device, the stack then reads:

- locm = vdd - (I_c + I_d) R_a - I_c R_b, about 0.2 V above the load node,
  so the quad's Vce is about V_BE - 0.2 V,
- the gm's collector-base voltage is held near -I_c R_b (with the diode's
  lower density and the gm base current), so its Vce follows V_BE too,
- the tail node, vbgm - V_BE - V_Re = vdd - (I_c + I_d) R_a - 2 V_BE -
  V_Re, takes the rest of the supply.

The chain follows RL over temperature and resistor corner. It does not
follow I_q, which the tail and injection mirrors set from iref. The
quad's and gm's base currents (11 and 20 uA at hbt wcs and 85 C) flow in
the chain and lower the tail node by about 55 mV there.

Three blocks changed with it. The injection PMOS keeps thirteen 2 um
fingers and its 1.2 V overdrive, and its source resistor falls from 370 to
250 ohm so that it keeps its Vsd (section 6.28). The PMOS gate replica is
sunk by a copy of the tail reference unit (section 6.27). Each follower's
collector diode is a V_BE multiplier that drops 1.17 V_BE (section 6.29),
and the pull-downs are back at 58 fingers (section 6.33). The old gm bias
diodes with their 1.0 mA feed and the old LO chain are gone.

12.2 Operating point
--------------------

The table below gives the stack at the three points of the architecture's
section 13 table and at tt. The DC rows are the bias bench's operating
point with the LO still, and the LO rows the vce bench's extremes over the
LO period (2 to 4 ns of a transient with the RF at -40 dBm and the LO at
-5 dBm). Both are ``signoff sim`` runs on the circuits of run U2,
extracted core, mid code (DC) and code 15 (vce bench), no mismatch.

.. list-table::
   :header-rows: 1

   * - Figure (V)
     - slow, -40 C, 3.0 V
     - slow, 85 C, 3.0 V
     - fast, -40 C, 3.6 V
     - tt, 27 C, 3.3 V
   * - V_RL
     - 0.963
     - 1.204
     - 0.816
     - 1.009
   * - quad Vce, DC
     - 0.782
     - 0.677
     - 0.738
     - 0.682
   * - transconductor Vce, DC
     - 0.631
     - 0.452
     - 0.668
     - 0.561
   * - V_Re
     - 0.159
     - 0.159
     - 0.142
     - 0.152
   * - tail node
     - 0.465
     - 0.508
     - 1.236
     - 0.896
   * - follower Vce, DC
     - 0.811
     - 1.069
     - 0.666
     - 0.868
   * - injection PMOS Vsd, DC
     - 1.403
     - 1.540
     - 1.251
     - 1.368
   * - lowest npn13G2 Vce over the LO period
     - 0.628
     - 0.451
     - 0.579
     -
   * - tail Vds less vdss, lowest
     - 0.203
     - 0.200
     - 0.989
     -
   * - injection Vsd less vdss, lowest
     - 0.491
     - 0.488
     - 0.362
     -

The highest npn13G2 Vce at 3.6 V is 1.126 V (a follower, slow, 85 C). The
collector diodes reach 1.05 V when cold, and the quad and transconductor
stay at or under 0.82 V (transconductor, fast, -40 C). The lowest Vce
over the LO period is the transconductor's at slow (0.448 V at 85 C and
3.6 V) and the quad's at its LO peak elsewhere, 0.437 V at fast, 85 C and
3.6 V, because the tail's output conductance lets I_q, and so V_RL, rise
by about 6 % from 3.0 to 3.6 V. The tail units carry 5.83 mA at
slow, -40 C and 3.0 V and 6.19 mA at fast, 85 C and 3.6 V.

12.3 Headroom rows
------------------

The vce bench prints four headroom figures over the LO period, and the
project rows of signoff/kakra.toml hold them at both supply ends, both
temperature ends and every corner, in both modes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Reason
   * - vce_min_v, lowest Vce of any npn13G2 but the dummies
     - at least 0.35 V
     - At the quad's peak density (0.85 mA an emitter stripe), hbt wcs and
       85 C, the kit's npn13G2 keeps its ft within about 17 % of its 1 V
       value down to 0.35 V (219 GHz at 1 V, 183 GHz at 0.35 V), and below
       about 0.3 V its ft collapses (151 GHz at 0.25 V). Its DC collector
       current at fixed base current holds within 1 % down to 0.27 V.
   * - tail_margin_v, lowest Vds less vdss of a tail unit
     - at least 0 V
     - vdss is the kit's PSP saturation voltage, saved for each unit.
   * - inject_margin_v, lowest Vsd less vdss of an injection finger
     - at least 0 V
     - as above
   * - bias_margin_v, lowest Vds less vdss of any other MOS current source
       of the bias block
     - at least 0 V
     - as above

The ft figures are from scratch AC runs of one npn13G2 Nx 1 with its base
fed by a current source and its collector held, reading |h21| at 12 GHz.
The Vce floor runs over the ten samples at 3.6 V, where the quad's is
lowest, at every corner in the 100 MHz mode and at fast, 85 C in the 1 GHz
mode, where the load-node ripple without C_IF lowers it.

12.4 Results against the first release
--------------------------------------

The table below compares each locked row's worst figure in run T (first
release) and run U2, both with the core extracted. Each figure is before
trim except the trimmed gains.

.. list-table::
   :header-rows: 1

   * - Row
     - 100 MHz, run T
     - 100 MHz, run U2
     - 1 GHz, run T
     - 1 GHz, run U2
   * - trimmed gain, worst corner (dB)
     - 7.55
     - 7.68
     - 7.34
     - 7.41
   * - trimmed gain, 10 samples at tt (dB)
     - 7.71
     - 7.73
     - 
     - 
   * - flatness (dB)
     - 0.046
     - 0.053
     - 0.041
     - 0.049
   * - S11 (dB)
     - -12.6
     - -12.6
     - -12.6
     - -12.6
   * - DSB noise figure estimate (dB)
     - 15.33
     - 15.29
     - 15.27
     - 15.22
   * - IIP3, model (dBm)
     - +0.65
     - +1.14
     - +0.15
     - +0.56
   * - LO leakage, 10 samples (dBm)
     - -48.0
     - -50.9
     - -42.3
     - -45.3
   * - power at 3.3 V (mW)
     - 47.04
     - 45.71
     - 47.10
     - 45.77
   * - highest Vce at 3.6 V (V)
     - 1.466
     - 1.126
     - 1.466
     - 1.132
   * - highest Vce, 10 samples at every corner (V)
     - 1.478
     - 1.267
     - 
     - 
   * - mid-code gain at tt (dB)
     - 8.17
     - 8.27
     - 8.07
     - 8.15
   * - model agreement (dB)
     - 0.055
     - 0.058
     - 0.095
     - 0.099
   * - buffer loop return ratio
     - 0.173
     - 0.188
     - 0.184
     - 0.198

Most rows gained margin. Four lost a little: flatness by 0.007 dB, model
agreement by 0.004 dB, the loop by 0.015 and the mid-code gain at tt,
which moved 0.1 dB further from the middle of its 6.5 to 9.5 dB window,
because the pull-downs at 58 fingers lift the buffer's gain with its
IIP3. The lowest quad pair current fell from 1.06 to 0.93 mA against its
0.1 mA floor.

12.5 Every part
---------------

The locked Vce and trimmed-gain rows run over the ten fixed-seed samples
at every corner and at tt respectively, in the 100 MHz mode. Runs Q1, Q2
and Q3 held the rest of the issue's per-part goals with ``signoff sim``
on the circuits of run U2: the vce bench over the samples at every corner
in the 1 GHz mode (Q1), and the trim bench over the samples at slow and
fast in both modes (Q2) and at tt in the 1 GHz mode (Q3). All are with
the core extracted, and the gains are after trim.

.. list-table::
   :header-rows: 1

   * - Figure over the ten samples
     - Goal
     - 100 MHz
     - 1 GHz
   * - highest npn13G2 Vce at 3.6 V, every corner (V)
     - at most 1.35
     - 1.267, slow, 85 C, sample 1 (run U2)
     - 1.272, slow, 85 C, sample 1 (run Q1)
   * - lowest npn13G2 Vce over the LO period at 3.6 V (V)
     - at least 0.35
     - 0.370, fast, 85 C, sample 1 (run U2)
     - 0.366, fast, 85 C, sample 1 (run U2), 0.375 at tt (run Q1)
   * - trimmed gain, tt, -40 and 85 C (dB)
     - no lower than the first release's 7.71 and 7.56
     - 7.73 to 8.13 (run U2)
     - 7.59 to 8.25 (run Q3)
   * - trimmed gain, slow, -40 and 85 C (dB)
     - no lower than the first release's 7.29 (1 GHz)
     - 7.54 to 8.07 (run Q2)
     - 7.33 to 8.25 (run Q2)
   * - trimmed gain, fast, -40 and 85 C (dB)
     -
     - 7.85 to 8.22 (run Q2)
     - 7.75 to 8.29 (run Q2)
   * - trim codes chosen, tt, slow, fast
     -
     - 8 to 10, 7 to 9, 8 to 10
     - 8 and 9, 4 and 5, 10 and 11

At slow and 85 C the highest Vce of every sample is a follower's, with
the LO absent at the start of the run, and the worst sample is the one
whose quad offset lifts that follower's load node (sample 1 in both
modes). The worst trimmed gain of all, 7.33 dB, is the 1 GHz mode at slow
and 85 C in sample 5, whose mid-code gain read 7.20 dB and trimmed with
code 4. The
slow corner's drift from 27 to 85 C in the 1 GHz mode is 0.57 dB.

12.6 Crossings
--------------

Each block's shortest bench ran once at every crossing that the ranges
allow (run X2, ``make crossings`` on the circuits of run U2, extracted
core, mid code for conv, code 15 for vce, 100 MHz mode). No block stopped
working and no row missed but power, which the specification holds at
3.3 V only.

.. list-table::
   :header-rows: 1

   * - case
     - cg (dB)
     - I_q low (mA)
     - highest Vce (V)
     - lowest Vce (V)
     - tail, injection Vds less vdss (V)
     - S11 (dB)
     - trim range (dB)
     - power (mW)
   * - ss, 3.6 V, -40 C
     - 8.21
     - 1.01
     - 1.061
     - 0.592
     - 0.787, 0.471
     - -12.9
     - +1.43/-1.08
     - 50.7
   * - ss, 3.6 V, 85 C
     - 7.89
     - 1.06
     - 1.126
     - 0.448
     - 0.783, 0.465
     - -10.1
     - +1.54/-1.15
     - 52.3
   * - ff, 3.0 V, 85 C
     - 7.98
     - 1.07
     - 0.908
     - 0.465
     - 0.473, 0.292
     - -13.0
     - +1.55/-1.15
     - 40.1
   * - ff, 3.6 V, -40 C
     - 8.37
     - 1.07
     - 1.037
     - 0.579
     - 0.989, 0.362
     - -17.1
     - +1.42/-1.07
     - 49.7
   * - ss MOS, res and cap bcs, hbt wcs, 3.0 V, -40 C
     - 6.87
     - 0.96
     - 1.053
     - 0.623
     - 0.361, 0.391
     - -17.0
     - +1.41/-1.06
     - 37.7
   * - ff MOS, res and cap wcs, hbt bcs, 3.6 V, 85 C
     - 9.47
     - 1.10
     - 1.134
     - 0.402
     - 0.868, 0.416
     - -10.0
     - +1.57/-1.17
     - 54.5

The lowest Vce of all is at ff MOS with wcs resistors, 85 C and 3.6 V:
0.402 V, 35 mV under the fast corner's, because the wcs resistors lift
V_RL (the design review's row 61). The highest mid-code gain, 9.47 dB,
is there too, and it still trims. S11 is -10.0 dB at the hot end with wcs
resistors, where the input shunt's rsil half has risen, against the
limit of -8 dB. The trim equation error stayed under 0.03 dB in every
case.

12.7 Runs and CI time
---------------------

The runs behind the figures of this section are listed below. Every one
is on the extracted core of the redrawn layout.

.. list-table::
   :header-rows: 1

   * - Run
     - What was run
   * - U
     - ``make model`` and ``signoff run`` of both configurations on
       commit 341f4e2 (3 um injection fingers, 55 pull-down fingers, vce
       bench 6 ns). Every row met, spec phase 1022 s. The planted buffer
       fault was not caught (section 6.31).
   * - U2
     - the same on commit 2552ba8, the circuits of this release. Every row
       met in both modes, all four faults caught, both configurations
       SIGNOFF PASS. Spec phase 1176 s and faults 624 s on 8 cores, with
       run X2 sharing the machine for its first 8 minutes.
   * - Q1, Q2, Q3
     - ``signoff sim`` of the vce bench over ten samples at every corner
       in the 1 GHz mode (Q1), and of the trim bench over ten samples at
       slow and fast in both modes (Q2) and at tt in the 1 GHz mode (Q3),
       on the circuits of run U2
   * - X2
     - ``make crossings`` on the circuits of run U2, 7 min 41 s
   * - W2
     - ``make twotone`` on the circuits of run U2, +1.66 dBm at tt
   * - C4
     - ``bash .ci/run`` on a clean clone of commit 6a5f633 with an empty
       HOME: 23 min 20 s on 8 cores, spec phase 992 s, faults 302 s, both
       configurations SIGNOFF PASS, every figure as in run U2

CI aims at 25 minutes on 8 cores, and run C2 of the first release took
25 min 40 s. The tail's rows need runs at 3.0 V besides the locked Vce
rows' runs at 3.6 V, and the new planted fault adds a fourth fault. Three
steps were taken against that. First, the headroom figures came into the
vce bench, whose 3.6 V runs the locked rows already make, instead of a
bench of their own (132 runs a mode in the plan). Second, the vce
transient was cut from 10 ns to 6 and then 4 ns, with the LO window from
2 ns, which read the same figures within 3 mV (scratch runs at every
corner). Third, the model bench runs its four block benches side by side
(commit 2f5c90f, same figures at tt to the last digit). In run U the
weak-buffer fault's fast corner started only when its slow corner had
ended, so its three model benches took two model-bench lengths, and the
block benches were 250 of the 320 s of each. The fault phase fell from
498 s in run U to 302 s in run C4, and the whole CI run came to
23 min 20 s, within the 25 minute aim.

13 Third release: the IF node without series capacitors
=======================================================

13.1 State of this release
--------------------------

The trim array is now differential. Each bit is an rppd resistor from each
load node to a midpoint, and one sg13_hv_pmos switch joins the two
midpoints, so no branch carries a series capacitor. C_IF and the mode
branch are built the same way. The input shunt is 25 ohm a side (12.6 ohm
rppd and 12.5 ohm rsil), the injection 1.43 mA a side, RL 637 ohm and the
base filter 1.9 kohm. The whole sign-off of this tree was not run before
it was committed, so no figure below is a sign-off figure. Every figure is
from a scratch `signoff sim` run at one corner, schematic blocks with the
extracted core, before trim. Run V1 is the sign-off run of these circuits
(commit dc4a0c1), and the KAKRA datasheet, section 4, gives its figures.

The following table gives the scratch figures of the design runs.

=====================================================  ===================  ===================
figure                                                 100 MHz              1 GHz
=====================================================  ===================  ===================
mid-code gain, tt (conv)                               8.20 dB              8.20 dB
LO leakage, worst of 10 samples at tt (conv)           -51.8 dBm            -42.7 dBm
power, tt (conv)                                       45.78 mW             45.79 mW
code 0 over mid code, load bench, slow at 85 C, 3.0 V  +1.72 dB             +1.48 dB
trim equation error, load bench, tt, slow and fast     0.022 dB at most     0.048 dB at most
IF node pole with the core, tt (noise bench)                                1.48 GHz at code 0
lowest npn13G2 Vce, fast, 85 C, 3.6 V (vce)            0.382 V              0.376 V
DSB noise figure estimate, tt (noise)                  16.98 dB             16.74 dB
=====================================================  ===================  ===================

13.2 Attempts on the 1 GHz node pole
------------------------------------

The node was measured with a per-side admittance run of the load bench
circuit without the core, at tt in the 1 GHz mode, code 0.

1. The first array (units of 27.5 kohm, 40 um MSB switch, mode branch and
   C_IF switched to ground as before) held 121 fF a side: 47 fF in the off
   mode branch, 31 fF in the buffer input and 30 fF in the off array.
2. C_IF and the mode branch moved to midpoint switches, with a smaller C_IF
   switch and binary single resistors a bit: 98 fF a side.
3. With the core, its wire estimate and the quad collectors the noise
   bench reads 1.48 GHz at code 0, against the 2 GHz goal. A switch driver
   that takes its low level from the bias (gate at 0 V when biased, off
   when iref is open) would cut the switches' width by about a third, about
   16 fF a side by estimate. It needs a new bias path and was not built.

13.3 Attempts on the 1 GHz LO leakage
-------------------------------------

Sample 2 at tt, 1 GHz mode: 1.9 kohm base filter -42.7 dBm (mid-code gain
8.20 dB); 9 fF across the follower bases -46.5 dBm but 7.20 dB of gain;
2.4 kohm filter -44.5 dBm at 7.80 dB. The 1.9 kohm filter was kept, and the
-45 dBm goal is missed by 2.3 dB.

13.4 Design failures of this release
------------------------------------

The load bench drove only load_p, which measures about half the step of a
switch at the differential virtual ground. It now drives both sides in
antiphase. The trim procedure stopped one code from the nearest on a part
20 % flatter than the model, because its stop test used the model's step;
the stop test and the next pick now scale the model's steps by the part's
measured slope. The first inverters pulled their outputs to vdd, which put
3.6 V from gate to drain on the inverter NMOS with a pin low; their high
level is now 0.85 vdd.

The load fit's test of reproducing its tables to one part in 1e9 failed on
a machine whose BLAS used AVX-512 kernels, because at scipy's default
tolerances the fit stopped a few parts in 1e9 from the minimum, at a point
that depended on the kernel. The fit now runs with tolerances of 1e-12,
and the test passes with the SkylakeX, Haswell, Zen and Sandybridge
kernels (``OPENBLAS_CORETYPE``). The committed load parameters were not
refitted.
