# KAKRA

KAKRA is a trimmed Ku-band downconversion mixer macro on IHP SG13G2 for the
receiver chip of a satellite-TV LNB. It converts the 11.7 to 12.7 GHz downlink
to a 100 MHz IF with low-side LO injection, and its conversion gain is trimmed
in production to 8 dB by a 4-bit load array. The mixer is a double-balanced
Gilbert cell built around current injection. A pair of sg13_hv PMOS sources
feeds DC into the emitter nodes of the switching quad, so the npn13G2
transconductor runs at 3.0 mA a side for linearity while the quad and its
loads carry only 1.7 mA. The smaller load current lets the rppd loads be large
without eating headroom, which is where the gain comes from.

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
holds the transconductor, injection pair and quad with estimated wire loads,
and `kakra_mixer` is the whole macro.

## 2 Ports

The top cell is `kakra_mixer rf_p rf_n lo_p lo_n if_p if_n trim0 trim1 trim2 trim3 iref vdd gnd`.

| pin | kind | level |
|---|---|---|
| rf_p, rf_n | input | AC-coupled, 50 ohm differential match |
| lo_p, lo_n | input | AC-coupled, -5 dBm, no match |
| if_p, if_n | output | DC about 1.45 V, drives 50 ohm differential |
| trim0..trim3 | static input | 0 V or vdd, trim0 is the LSB, code 0 gives the highest gain |
| iref | input | 100 uA sunk from a source on vdd |
| vdd, gnd | supply | 3.0 to 3.6 V, -40 to 85 C |

## 3 Results

The table below gives every figure of the specification as measured by the
sign-off run `signoff run signoff/kakra.toml` on the first-cut schematic
(23 December 2026). Every figure is from the schematic with estimated wire
loads, since no layout is drawn yet. All figures are before trim, at mid code
8, except the trimmed gain and the trim array row, which covers codes 0 to 15. Corners are tt (3.3 V, 27 C), slow (ss, 3.0 V,
-40 C, passives and HBT wcs) and fast (ff, 3.6 V, 85 C, bcs).

| figure | limit | tt | slow | fast | netlist, trim |
|---|---|---|---|---|---|
| conversion gain at 12.2 GHz (dB) | 6.5 to 9.5 at tt, 5 to 11 | 8.10 | 8.72 | 7.43 | schematic, before trim |
| gain after trim, -40 C (dB) | 7 to 9 | 8.94 | 8.72 | 8.82 | schematic, after trim |
| gain after trim, 85 C (dB) | 7 to 9 | 7.33 | 7.04 | 7.20 | schematic, after trim |
| trim code chosen at 27 C and 3.3 V | | 8 | 8 | 9 | schematic |
| gain flatness, 11.7 to 12.7 GHz (dB) | at most 1.5 | 0.028 | 0.029 | 0.023 | schematic, before trim |
| highest S11 in band (dB) | at most -8 | -34.4 | -25.6 | -30.7 | schematic |
| DSB noise figure, estimate from .noise (dB) | at most 20 | 15.6 | 15.8 | 15.5 | schematic, before trim |
| LO leakage at the IF port, worst of 10 mismatch samples (dBm) | at most -35 | -49.0 | | | schematic, before trim |
| power at 3.3 V (mW) | at most 50 | 46.5 | | | schematic |
| highest npn13G2 Vce at 3.6 V, -40 and 85 C (V) | at most 1.5 | 1.36 | 1.34 | 1.42 | schematic |
| highest HV MOS Vgs at 3.6 V (V) | at most 3.3 | 3.03 | 3.03 | 3.03 | schematic |
| lowest quad pair current (mA) | above 0.1 | 1.16 | 1.13 | 1.26 | schematic |
| trim array against its gain-versus-code equation (dB) | at most 0.1 | 0.026 | 0.022 | 0.056 | schematic |
| IIP3, from the model (dBm) | at least -6 | not built | | | |
| model against transistors (dB) | at most 0.5 | not built | | | |

Rows not met yet and parts not built yet are listed in `signoff/pending`,
which CI prints.

## 4 Tools

The project needs `signoff`, the sign-off command installed on the design
machines. It judges every row of the specification from the project's
benches, and its last line is the verdict. Only a last line of SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

The other tools are ngspice with the IHP SG13G2 PDK under `$PDK_ROOT`, GNU
make and patch, and Python 3 with numpy, scipy and pytest. `.ci/run`
installs the packages.

## 5 Use

The test command is `make check`. It runs the Python tests, then
`signoff run signoff/kakra.toml`, then prints `signoff/pending`.

| target | what it does |
|---|---|
| `make check` | tests, whole sign-off and the open items |
| `make test` | Python tests only |
| `make sim` | conversion bench at tt, prints its figures |
| `make blocks` | bias and load benches at tt |

One bench at one corner runs with
`signoff sim signoff/kakra.toml BENCH --corner tt`.

## 6 Benches

Every transient uses tones on a 100 MHz grid, a 10 ns window after 5 ns of
settling and a 1 ps maximum step. The CPU times below are ngspice's own, at
tt on one core of the design machine, for the schematic.

| bench | kind | prints | CPU time at tt |
|---|---|---|---|
| conv | deck, 15 ns transient at 12.2 GHz | cg_db, lo_leak_dbm, power_mw, iq_min_ma, iq_ma, operating point | 13 s |
| band | deck, five transients, 11.7 to 12.7 GHz | flatness_db, cg at each tone | 52 s |
| s11 | deck, sp analysis, LO held at DC | s11_max_db | 0.2 s |
| noise | deck, .noise on the block chain and one transient | nf_dsb_db and its terms | 11 s |
| vce | deck, 10 ns transient, code 15 | vce_max_v, vgs_max_v | 7 s |
| trim | command, trim procedure on the transistors | cg_trimmed_db, trim_code | 26 to 52 s |
| load | deck, AC at 100 MHz at every code, load and buffer | trim steps, equation error, buffer gain | 0.5 s |
| bias | deck, operating point | every bias current, Vce of each stack | 0.2 s |

The whole sign-off run that made the results table took 1 min 42 s on 8
cores (10.8 CPU-minutes), with the planted fault and the ten mismatch samples
included.

## 7 Files

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, plus `kakra_core` and `kakra_mixer` |
| `benches/` | ngspice testbenches |
| `kakra/` | measurement, noise estimate and trim procedure in Python |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | design review and design notes |
