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

The KAKRA datasheet ([doc/datasheet.rst](doc/datasheet.rst)) gives every figure of
the specification at the tt, slow and fast corners, each marked extracted,
schematic or model and before or after trim, with the run that made it. It
also describes the trim procedure, the lot file of the production trim and
the Verilog-A model with its fitted parameters, and shows the typical
curves.

Both sign-off configurations end in SIGNOFF PASS in the clean-clone CI run
of commit fa36dba (`bash .ci/run`). Every binding row is met at every corner,
the drawn core passes the kit's DRC with zero errors and matches its
schematic in LVS, and the three planted faults (trim dividers swapped, one
quad collector row on the wrong IF side, IF buffer sinks a tenth as wide)
are caught. The stretch row for IIP3 (0 dBm) is missed at every corner,
which the datasheet explains, and the flatness stretch row is met. Parts
not built yet are listed in `signoff/pending`, which CI prints. The drift
split, the mismatch figures, the crossings and the design failures are in
`doc/design_notes.rst`.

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
a lot runs with `python3 -m kakra.trim LOTFILE`, whose file format is given
in the datasheet.

## 6 Benches

Every transient uses tones on a 100 MHz grid, a 10 ns window after 5 ns of
settling and a 1 ps maximum step. The two-tone runs put their tones on a
20 MHz grid and use a 50 ns window after 100 ns of settling. The times below
are the wall times of `signoff sim` for one bench at tt, with the extracted
core, on the design machine with nothing else running, except where the
table says otherwise. Each ngspice run uses one core, and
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
| model | command, transconductor and quad benches, noise and conv decks, fit, Verilog-A runs | iip3_min_dbm, cg_error_db, fitted parameters | 193 s for tt, slow and fast side by side |
| twotone | command, three 150 ns two-tone transients on the transistors, outside CI | iip3_dbm | 181 s, levels side by side |

The clean-clone CI run of commit fa36dba took 7 min 46 s on 8 cores
(33.9 CPU-minutes), with the tests, both configurations, the layout and
model builds, the three planted faults and the ten mismatch samples
included.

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
