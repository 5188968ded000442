# KAKRA

KAKRA is a trimmed Ku-band downconversion mixer macro on IHP SG13G2 for the
receiver chip of a satellite-TV LNB. It converts the 11.7 to 12.7 GHz downlink
to a 100 MHz IF with low-side LO injection, and its conversion gain is trimmed
in production to 8 dB by a 4-bit load array. The mixer is a double-balanced
Gilbert cell built around current injection. A pair of sg13_hv PMOS sources
feeds DC into the emitter nodes of the switching quad, so the npn13G2
transconductor runs at 3.0 mA a side for linearity while the quad and its
loads carry only 1.7 mA. The smaller load current lets the loads be large
without eating headroom, which is where the gain comes from. Half of each
load is rsil, whose positive temperature coefficient holds the gain within
about 0.6 dB from -40 to 85 C.

## 1 Block diagram

```
                 vdd ────────┬──────────────────┬─────────────┐
                             │ RL + trim array  │ Rc          │
  rf_p/n ─► kakra_rfin ─► kakra_gm ─► kakra_quad ─► IF node ─► kakra_ifbuf ─► if_p/n
  (DC block, coil,        (Re)        ▲   ▲        (C_IF)     (followers)    50 ohm
   shunt match)                       │   └── kakra_inject (1.3 mA a side)
  lo_p/n ─► kakra_loin ───────────────┘
  iref ─► kakra_bias: gm base, PMOS gate, buffer sinks, LO common mode
  trim0..3 ─► gate dividers ─► kakra_load switches
```

The circuits are hand-written SPICE, one block a file in `ip/`. `kakra_core`
holds the transconductor, injection pair and quad, and is drawn in Magic by
`layout/kakra_core.tcl`. `kakra_mixer` is the whole macro.

## 2 Ports

The top cell is `kakra_mixer rf_p rf_n lo_p lo_n if_p if_n trim0 trim1 trim2 trim3 iref vdd gnd`.

| pin | kind | level |
|---|---|---|
| rf_p, rf_n | input | AC-coupled, 50 ohm differential match |
| lo_p, lo_n | input | AC-coupled, -5 dBm, no match |
| if_p, if_n | output | DC about 1.45 V, drives 50 ohm differential |
| trim0..trim3 | static input | 0 V or vdd, trim0 is the LSB, code 0 gives the highest gain |
| iref | input | 100 uA sunk from a source on vdd, which must allow 1.45 V at the pin |
| vdd, gnd | supply | 3.0 to 3.6 V, -40 to 85 C |

## 3 Results

The table below gives every figure of the specification as measured by the
clean-clone CI run of commit 33d5e20 (`bash .ci/run`, 23 December 2026),
which runs `signoff run signoff/kakra.toml` and
`signoff run signoff/kakra_core.toml`. "Extracted core" means the drawn core
from its Magic extraction (wiring capacitance) with the coil, loads, trim
array, buffer and bias as schematics, which is how the specification keeps
them. The sign-off labels these rows "schematic" because those blocks have no
layout. All figures are before trim at mid code 8, except the trimmed gain
and the trim array row. Corners are tt (3.3 V, 27 C), slow (ss, 3.0 V,
-40 C, passives and HBT wcs) and fast (ff, 3.6 V, 85 C, bcs).

| figure | limit | tt | slow | fast | netlist, trim |
|---|---|---|---|---|---|
| conversion gain at 12.2 GHz (dB) | 6.5 to 9.5 at tt, 5 to 11 | 7.99 | 8.13 | 7.61 | extracted core, before trim |
| conversion gain, drawn core alone (core_function, dB) | 5 to 11 | 7.99 | 8.13 | 7.61 | extracted core, before trim |
| gain after trim, -40 C (dB) | 7 to 9 | 8.22 | 8.13 | 8.18 | extracted core, after trim |
| gain after trim, 85 C (dB) | 7 to 9 | 7.67 | 7.49 | 7.61 | extracted core, after trim |
| margin of the trimmed gain to 7 to 9 dB (dB) | | 0.67 | 0.49 | 0.61 | extracted core, after trim |
| trim code chosen at 27 C and 3.3 V | | 8 | 8 | 8 | extracted core |
| gain flatness, 11.7 to 12.7 GHz (dB) | at most 1.5 | 0.051 | 0.050 | 0.048 | extracted core, before trim |
| highest S11 in band (dB) | at most -8 | -33.7 | -25.5 | -30.0 | extracted core |
| DSB noise figure, estimate from .noise (dB) | at most 20 | 15.6 | 15.8 | 15.5 | extracted core, before trim |
| LO leakage at the IF port, worst of 10 mismatch samples (dBm) | at most -35 | -43.6 | | | extracted core, before trim |
| power at 3.3 V (mW) | at most 50 | 48.1 | | | extracted core |
| highest npn13G2 Vce at 3.6 V, -40 and 85 C (V) | at most 1.5 | 1.376 | 1.342 | 1.433 | extracted core |
| highest HV MOS Vgs at 3.6 V (V) | at most 3.3 | 3.03 | 3.03 | 3.03 | extracted core |
| lowest quad pair current (mA) | above 0.1 | 1.05 | 1.06 | 1.10 | extracted core |
| trim array against its gain-versus-code equation (dB) | at most 0.1 | 0.024 | 0.016 | 0.030 | schematic (load and buffer) |
| IIP3, from the model (dBm) | at least -6 | not built | | | |
| model against transistors (dB) | at most 0.5 | not built | | | |

The drawn core passes the kit's DRC with zero errors and matches its
schematic in LVS. Its emitter nodes carry 30.6 and 30.5 fF of extracted
wiring against the 100 fF budget. The planted faults (trim dividers swapped,
one quad collector row on the wrong IF side) are both caught. Rows not met
yet and parts not built yet are listed in `signoff/pending`, which CI
prints. The drift split, the mismatch figures and the crossings are in
`doc/design_notes.rst`.

## 4 Tools

The project needs `signoff`, the sign-off command installed on the design
machines. It judges every row of the specification from the project's
benches, and its last line is the verdict. Only a last line of SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

The other tools are ngspice with the IHP SG13G2 PDK under `$PDK_ROOT`, Magic,
netgen and KLayout with its Python (`$PYTHON_EXE`) for the layout, GNU make
and patch, and Python 3 with numpy, scipy, pytest and spicelib. `.ci/run`
installs the packages.

## 5 Use

The test command is `make check`. It runs the Python tests, builds the
layout, runs `signoff run` on `signoff/kakra.toml` and on
`signoff/kakra_core.toml`, then prints `signoff/pending`.

| target | what it does |
|---|---|
| `make check` | tests, layout, whole sign-off of both configurations and the open items |
| `make test` | Python tests only |
| `make layout` | the drawn core into `build/layout/` |
| `make sim` | conversion bench at tt, prints its figures |
| `make blocks` | bias and load benches at tt |
| `make crossings` | each block's shortest bench at every corner crossing, outside CI |

One bench at one corner runs with
`signoff sim signoff/kakra.toml BENCH --corner tt`.

## 6 Benches

Every transient uses tones on a 100 MHz grid, a 10 ns window after 5 ns of
settling and a 1 ps maximum step. The times below are the wall times of
`signoff sim` for one bench at tt, with the extracted core, on the design
machine with nothing else running. Each ngspice run uses one core, and
about 1.5 s of each time is the sign-off's own start-up.

| bench | kind | prints | time at tt |
|---|---|---|---|
| conv | command, 15 ns transient at 12.2 GHz, probes found in the netlist | cg_db, lo_leak_dbm, power_mw, iq_min_ma, gain split, operating point | 26 s |
| band | deck, five transients, 11.7 to 12.7 GHz | flatness_db, cg at each tone | 126 s |
| s11 | deck, sp analysis, LO held at DC | s11_max_db | 1.9 s |
| noise | deck, .noise on the block chain and one transient | nf_dsb_db and its terms | 24 s |
| vce | deck, 10 ns transient, code 15, both temperature ends | vce_max_v, vgs_max_v | 21 s for both ends |
| trim | command, trim procedure on the transistors, both temperature ends | cg_trimmed_db, trim_code | 44 s for both ends |
| load | deck, AC at 100 MHz at every code, load and buffer | trim steps, equation error, buffer gain | 1.8 s |
| bias | deck, operating point | every bias current, Vce of each stack | 1.8 s |
| core | deck in `signoff/kakra_core.toml`, 15 ns transient | cg_db | 23 s |

The whole CI run that made the results table took 4 min 10 s on 8 cores
(23.3 CPU-minutes), with both configurations, the layout build, both planted
faults and the ten mismatch samples included.

## 7 Files

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, plus `kakra_core` and `kakra_mixer` |
| `layout/` | Magic script of the drawn core and its two kit fix-up scripts |
| `benches/` | ngspice testbenches |
| `kakra/` | measurement, netlist roles, noise estimate and trim procedure in Python |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the locked limits and the open items |
| `crossings/` | the configuration of the passives-opposite corners, outside CI |
| `doc/` | design review and design notes |
