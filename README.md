# KAKRA

KAKRA is a trimmed Ku-band downconversion mixer macro on IHP SG13G2 for the
receiver chip of a satellite-TV LNB. It converts the 11.7 to 12.7 GHz
downlink with low-side LO injection to a 100 MHz IF, or to a 1 GHz IF when
its ifsel pin is high, and its conversion gain is trimmed in production to
8 dB by a 4-bit load array in either mode. The mixer is a double-balanced
Gilbert cell built around current injection. A pair of sg13_hv PMOS sources
feeds 1.43 mA a side into the emitter nodes of the switching quad, so the
npn13G2 transconductor runs at 3.0 mA a side for linearity while the quad
and its 637 ohm loads carry only 1.57 mA. The transconductor sits on a
6.0 mA tail source, and the LO common mode and its base are referred down
from vdd, so the tail takes the supply range and no npn13G2 sees more than
1.25 V of Vce at 3.6 V in any 100 MHz mismatch sample of run V1. The smaller
load current lets the loads be large without eating headroom, which is
where the gain comes from. The trim array is differential. Each bit is an
rppd resistor from each load node to a midpoint, with an sg13_hv PMOS
switch between the two midpoints, so no branch needs a series capacitor.
The IF buffer is a follower a side whose load current is taken by an HV
NMOS pull-down driven from the opposite side, so the follower's current
stays nearly still. In the 1 GHz mode the IF node's C_IF and mode branch
are switched out, and a 1.9 kohm resistor in front of each follower base
adds the second pole that keeps the LO off the IF port.

## 1 Block diagram

```
                 vdd ────────┬──────────────────┬──────────────┐
                             │ RL + trim array  │ V_BE multiplier
  rf_p/n ─► kakra_rfin ─► kakra_gm ─► kakra_quad ─► IF node ─► kakra_ifbuf ─► if_p/n
  (DC block, coil,        (Re)  │     ▲   ▲        (C_IF and  (base filter,   50 ohm
   shunt match)                 │     │   └── kakra_inject      mode branch,  followers,
                               tail   │      (1.43 mA a side)   switched)     cross-driven
  lo_p/n ─► kakra_loin ─────────┼─────┘                                       pull-downs)
  iref ─► kakra_bias: tail source (6.0 mA), PMOS gate, and locm and vbgm referred
          down from vdd through replicas of the load drop; iref line to the buffer
  trim0..3 ─► gate dividers ─► kakra_load switches
  ifsel ─► divider ─► mode inverter ─► C_IF and mode-branch switches
```

The circuits are hand-written SPICE, one block a file in `ip/`. `kakra_core`
holds the transconductor, injection pair and quad, and is drawn in Magic by
`layout/kakra_core.tcl`. Its pins are `base_p base_n lo_p lo_n if_p if_n
vgp tail vdd gnd`, where tail carries the pair's 6.0 mA to the tail
source in `kakra_bias`. `kakra_mixer` is the whole macro.

## 2 Ports

The top cell is `kakra_mixer rf_p rf_n lo_p lo_n if_p if_n trim0 trim1 trim2 trim3 ifsel iref vdd gnd`.

| pin | kind | level |
|---|---|---|
| rf_p, rf_n | input | AC-coupled, 50 ohm differential match |
| lo_p, lo_n | input | AC-coupled, -5 dBm, no match, RF minus the IF |
| if_p, if_n | output | DC 1.12 to 1.80 V, drives 50 ohm differential |
| trim0..trim3 | static input | 0 V or vdd, trim0 is the LSB, code 0 gives the highest gain |
| ifsel | static input | 0 V or open for the 100 MHz IF, vdd for the 1 GHz IF |
| iref | input | 100 uA sunk from a source on vdd, which must allow 1.45 V at the pin |
| vdd, gnd | supply | 3.0 to 3.6 V, -40 to 85 C |

## 3 Results

Every row of the specification is listed below in both modes, with its
limit and its worst figure over the corners (tt 3.3 V 27 C, slow ss 3.0 V
-40 C, fast ff 3.6 V 85 C), and the project's own rows after them.
"Extracted" means the drawn core from its extraction with the other blocks
as schematics. Every figure is from run V1, `make layout model` and
`signoff run` of both configurations on commit dc4a0c1, whose circuits are
those of this tree. The sign-off runs the 1 GHz mode's highest Vce and
every trimmed-gain row but that at tt and 100 MHz without mismatch, and no
run of this tree has taken those rows over the samples, so their cells are
left empty.

| row | limit | 100 MHz, worst, where | 1 GHz, worst, where | source | trim |
|---|---|---|---|---|---|
| conversion gain at 12.2 GHz, trimmed, -40 and 85 C | 7 to 9 dB | 7.60 dB, slow 85 C | 7.46 dB, slow 85 C | extracted | after |
| the same, each of 10 samples at tt | 7 to 9 dB | 7.76 dB, 85 C, sample 4 | | extracted | after |
| gain flatness 11.7 to 12.7 GHz | at most 1.5 dB | 0.064 dB, slow | 0.062 dB, slow | extracted | before |
| S11 across the band | at most -8 dB | -27.8 dB, fast | -27.8 dB, fast | extracted | |
| DSB noise figure (estimate from .noise) | at most 20 dB | 17.57 dB, slow | 17.35 dB, slow | extracted | before |
| IIP3, lowest over the band | at least -6 dBm | +1.39 dBm, fast | +0.37 dBm, fast | model | before |
| LO leakage at the IF port, 10 samples at tt | at most -35 dBm | -51.7 dBm, sample 2 | -42.7 dBm, sample 2 | extracted | before |
| power at 3.3 V, tt | at most 50 mW | 45.81 mW | 45.81 mW | extracted | before |
| highest npn13G2 Vce at 3.6 V, -40 and 85 C | at most 1.5 V | 1.171 V, slow 85 C | 1.174 V, slow 85 C | extracted | code 15 |
| the same, each of 10 samples at every corner | at most 1.5 V | 1.243 V, slow 85 C, sample 4 | | extracted | code 15 |
| gain at mid code, tt | 6.5 to 9.5 dB | 8.19 dB | 8.18 dB | extracted | before |
| gain at mid code, every corner | 5 to 11 dB | 8.05 to 8.19 dB | 7.72 to 8.33 dB | extracted | before |
| model against transistors at 12.2 GHz | at most 0.5 dB | 0.081 dB, slow | 0.089 dB, slow | model and extracted | before |
| stretch: flatness | at most 0.8 dB | 0.064 dB, slow | 0.062 dB, slow | extracted | before |
| stretch: IIP3 | at least 0 dBm | +1.39 dBm, fast | +0.37 dBm, fast | model | before |
| buffer loop return ratio | at most 0.5 | 0.350, slow | 0.352, slow | schematic buffer | |
| project: highest sg13_hv Vgs at 3.6 V | at most 3.3 V | 3.236 V, slow -40 C | | extracted | code 15 |
| project: highest sg13_hv Vgd at 3.6 V, biased and iref open | at most 3.3 V | 3.60 V, every corner, **unmet** | | extracted | codes 0 and 15 |
| project: 1 GHz IF node pole, codes 0, 8 and 15 | at least 2 GHz | | 1.42 GHz, slow, code 0, **unmet** | extracted | |
| project: lowest quad pair current | at least 0.1 mA | 0.82 mA, slow | | extracted | before |
| project: trim equation error | at most 0.1 dB | 0.022 dB, slow | 0.048 dB, slow | schematic load and buffer | |
| project: lowest npn13G2 Vce over the LO period, 3.0 and 3.6 V | at least 0.35 V | 0.409 V, slow 85 C 3.6 V | 0.408 V, slow 85 C 3.6 V | extracted | code 15 |
| the same at 3.6 V, 10 samples (1 GHz: fast, 85 C) | at least 0.35 V | 0.380 V, slow 85 C, sample 2 | 0.380 V, fast 85 C, sample 4 | extracted | code 15 |
| project: tail Vds less vdss over the LO period, 3.0 V | at least 0 V | 0.202 V, slow 85 C | 0.202 V, slow 85 C | extracted | code 15 |
| project: injection Vsd less vdss over the LO period | at least 0 V | 0.232 V, fast 85 C 3.6 V | 0.231 V, fast 85 C 3.6 V | extracted | code 15 |
| project: bias current sources' Vds less vdss | at least 0 V | 0.049 V, slow 85 C 3.0 V | 0.049 V, slow 85 C 3.0 V | extracted | code 15 |
| core alone, gain at mid code (kakra_core.toml) | 5 to 11 dB | 8.05 to 8.19 dB | | extracted | before |

Every row of the specification is met in both modes. Two project rows are
unmet, and CI prints both from `signoff/pending`:

- `kakra:spec:vgd_max`: with iref open, the bias block's LO common-mode
  sink has its gate at 0 V and its drain at vdd, so it sees the whole
  supply from gate to drain.
- `kakra:spec:if1g_if_pole`: in the 1 GHz mode the off trim branches, the
  off mode branch, the buffer input and the quad collectors hold the IF
  node's pole at code 0 to 1.42 GHz (slow), 1.48 GHz (tt) and 1.58 GHz
  (fast).

The `kakra` configuration therefore ends SIGNOFF OPEN, and `kakra_core`
ends SIGNOFF PASS. The trim equation row is judged on the load and buffer
alone. On the whole macro in the 1 GHz mode the equation's steps exceed
the macro's by more than that row's 0.1 dB at code 0, as the KAKRA
datasheet says in section 5, where the trim range and its 0.12 dB promise
are given for the 100 MHz mode.

The KAKRA datasheet gives every figure at each corner in both modes, the
per-part tables, the operating point and headroom, the trim procedure, the
lot file and the Verilog-A model. The KAKRA design notes hold the tail
source and its budgets, the budgets of the 1 GHz mode, the drift split,
the mismatch and offset figures, the crossings, the buffer options and
every design failure met, and the KAKRA design review the review findings
with the run that covers each.

## 4 Tools

The project needs `signoff`, the sign-off command installed on the design
machines. It judges every row of the specification from the project's
benches, and its last line is the verdict. Only a last line of SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

The other tools are ngspice with the IHP SG13G2 PDK under `$PDK_ROOT`,
OpenVAF for the Verilog-A model, Magic, netgen and KLayout with its Python
(`$PYTHON_EXE`) for the layout, GNU make and patch, and Python 3 with numpy,
scipy, pytest and spicelib. `.ci/run` installs the packages. `make plots`
also needs matplotlib, which CI does not run.

## 5 Use

The test command is `make check`. It runs the Python tests, builds the
layout and the model, runs `signoff run` on `signoff/kakra.toml` and on
`signoff/kakra_core.toml`, then prints `signoff/pending`.

| target | what it does |
|---|---|
| `make check` | tests, layout, model, whole sign-off of both configurations and the open items |
| `make test` | Python tests only |
| `make layout` | the drawn core into `build/layout/` |
| `make model` | the Verilog-A model compiled into `build/model/` |
| `make sim` | conversion bench at tt, prints its figures |
| `make blocks` | bias and load benches at tt |
| `make twotone` | two-tone IIP3 on the transistors at tt, outside CI |
| `make plots` | the datasheet's plots from the last sign-off run, outside CI |
| `make crossings` | each block's shortest bench at every corner crossing, outside CI |

One bench at one corner runs with
`signoff sim signoff/kakra.toml BENCH --corner tt`. The production trim of
a lot runs with `python3 -m kakra.lot LOTFILE --if-mhz 100` (or 1000 for
a lot read in the 1 GHz mode), whose file format is given in the datasheet.

## 6 Benches

Every transient uses tones on a 100 MHz grid, a 10 ns window after 5 ns of
settling and a 1 ps maximum step, and starts from the operating point with
the LO at rest. The IF tone is read with an offset, a ramp and the LO and
RF feedthrough fitted beside it. The two-tone runs put their tones on a
20 MHz grid and use a 50 ns window after 100 ns of settling. Every bench
takes the IF mode from `if_mhz` (decks) or `SIGNOFF_IF_MHZ` (commands),
100 unless a row sets 1000. From it the bench drives ifsel through 1 kohm,
puts the LO one IF below the RF and reads the IF tone at the mode's IF.
Any other mode stops the bench with an error, and the two-tone bench runs
the 100 MHz mode only. The times below are those of each bench's tt run in
the 100 MHz mode within run V1, from the first to the last file written in
its run folder, with the sign-off running eight ngspice runs side by side
on 8 cores. Each ngspice run uses one core.

| bench | kind | prints | time at tt |
|---|---|---|---|
| conv | command, 15 ns transient at 12.2 GHz, probes found in the netlist | cg_db, lo_leak_dbm, power_mw, iq_min_ma, gain split, operating point | 31 s |
| band | deck, five transients, 11.7 to 12.7 GHz | flatness_db, cg at each tone | 214 s |
| s11 | deck, sp analysis, LO held at DC | s11_max_db | 0.6 s |
| noise | deck, .noise on the block chain, one transient, IF node impedance at codes 0, 8 and 15 | nf_dsb_db and its terms, if_pole_ghz | 45 s |
| vce | command, 4 ns transient, code 15, vdss saved for the tail, injection and bias current sources found in the netlist, and unbiased runs (iref open) at codes 0 and 15 | vce_max_v, vgs_max_v, vgd_max_v, and over the LO period vce_min_v, tail_margin_v, inject_margin_v, bias_margin_v | 10 s a run |
| trim | command, trim procedure on the transistors at 27 C and 3.3 V, then the code held at one temperature end | cg_trimmed_db, trim_code | 86 s a temperature end |
| load | deck, AC at the IF at every code, load and buffer, and the IF response at mid code | trim steps, equation error, buffer gain | 1.2 s |
| bias | deck, operating point | every bias current, Vce of each stack | not run by the sign-off |
| loop | command, AC return ratio of the buffer's pull-down loop, broken at the emitters | loop_gain_max, differential and common mode | 0.4 s |
| core | deck in `signoff/kakra_core.toml`, 15 ns transient | cg_db | 43 s |
| model | command, transconductor and quad benches, noise and conv decks, fit, Verilog-A runs | iip3_min_dbm, cg_error_db, fitted parameters | 185 s |
| twotone | command, three 150 ns two-tone transients on the transistors at -30, -25 and -20 dBm, outside CI | iip3_dbm | not run on this tree |

Run V1, `make layout model` and `signoff run` of both configurations on
commit dc4a0c1 on 8 cores with the machine to itself, took 862 s for the
spec phase of `kakra` (every row of the specification met in both modes,
two project rows unmet) and 370 s for the five planted faults, all
caught, and used 7,712 s of CPU time in all. `kakra` ended SIGNOFF OPEN.
`kakra_core` took 54 s and ended SIGNOFF PASS.

Run C5, the clean-clone CI run of commit 2de6844 (`bash .ci/run` with an
empty HOME, the circuits of run V1), took 29 min on 8 cores. It ran the
634 tests, the layout and model builds and both sign-off configurations
(spec phase 1210 s, planted faults 383 s with all five caught), gave the
same figure as run V1 on every one of the 2,044 values that the benches
printed, and ended SIGNOFF OPEN for `kakra` and SIGNOFF PASS for
`kakra_core`. The later commits change only documents.

## 7 Files

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, plus `kakra_core` and `kakra_mixer` |
| `layout/` | Magic script of the drawn core and its two kit fix-up scripts |
| `benches/` | ngspice testbenches |
| `kakra/` | measurement, netlist roles, noise estimate, model fit and trim procedure in Python |
| `model/` | Verilog-A model and the load parameter file it shares with the trim procedure |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the locked limits and the open items |
| `crossings/` | the configuration of the passives-opposite corners, outside CI |
| `doc/` | datasheet, its plots and their generator, design review and design notes |
