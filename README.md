# RIEL

RIEL sizes, draws and signs off a Lewis-Gray dynamic comparator with a full-swing level shifter on open PDKs. The comparator compares a differential input with a differential reference at a low supply (VDDL) and lifts its decision to the core-logic supply (VDDH). The sky130 block runs at 1.2 V into 1.8 V. The ihp-sg13g2 block (0.9 V into 1.2 V) and a 31-comparator flash front end built from the comparator come later.

RIEL is written in Tcl. It drives ngspice for its benches, Magic for its layouts, and the machine's sign-off command `signoff` for DRC, LVS, extraction and the specification table.

## 1. Use

The two commands below are run from the repository root.

| Command | Action |
|---------|--------|
| `make` | sizes the sky130 block from the committed characterisation (`bin/riel size sky130 --views`, which rewrites `cells/sky130/lg_comparator.spice` and `layout/sky130/params.tcl`), checks the netlist, draws the layout into `build/sky130/lg_comparator.gds`, runs the decision, energy, balance and offset benches on the schematic at tt (the offset bench with its 40 mismatch samples too) through `signoff sim`, and prints the figure of every row that they serve from the `spec/values.csv` that it writes. A row without a value fails the step |
| `make test` | runs the unit tests (`make unit`), draws the layout, rebuilds RIEL's views into `build/sky130/riel/` (`make rebuilt`) for the sign-off's `[[rebuilt]]` check, then `signoff run` on every configuration in `signoff/` and the capacitance match of the netlist it extracted (`benches/capacitance_match.tcl`), then prints `signoff/pending` |

`make size`, `make rebuilt`, `make layout`, `make unit` and `make datasheet` run the single steps. `bin/riel size KIT` sizes a kit in full, at every corner, and also writes its sizing report `doc/sizing_KIT.rst` (about 3 minutes on 4 cores for sky130), `--fixed` predicts the starting sizes of `kits/KIT/sizing.tcl` without resizing, and `--out FOLDER` writes the views and report under another folder. `make unit` runs every tcltest file in `tests/` in its own tclsh, two at a time (`tclsh tests/all.tcl -jobs N` sets the count), the files that run whole benches first (`-first` names them), and ends with the line 'N passed, N failed'. A file that raises an error while loading counts as failed. `tests/misses.txt` lists failing cases that stay in with their reasons. They are printed as listed misses and do not fail the run, and a listed case that passes fails it until it is taken off the list. `.ci/run` installs the packages it needs and calls `make test`, which it stops, and fails, at the 60 minutes that the specification gives CI. `make test` prints the wall time of each stage (`ci-stage` lines).

## 2. Tools

The tools in the following table must be on the PATH. Only `signoff` judges the design, and only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`.

| Tool | Version used | Role |
|------|--------------|------|
| signoff | installed on the machine | sign-off: DRC (KLayout deck and Magic full rules), LVS (Magic and netgen), extraction, benches against the specification |
| ngspice | 45, with XSPICE | benches |
| Magic | 8.3 | layout generation, extraction inside signoff |
| netgen | 1.5 | LVS inside signoff |
| KLayout | 0.30 | DRC inside signoff |
| tclsh | 8.6, with tcllib | RIEL, benches, unit tests (tcltest) |
| GNU make, patch | Debian packages | build, planted test cases |

The PDK is found through `PDK_ROOT`, which must hold `sky130A`.

## 3. Block

The pins of `lg_comparator` are listed in the following table.

| Pin | Domain | Description |
|-----|--------|-------------|
| inp, inn | analog | differential input, each terminal 0 to 0.4 V, from low and equal source resistance (datasheet, section 4) |
| refp, refn | analog | differential reference, each terminal 0 to 0.4 V, from low and equal source resistance (datasheet, section 4) |
| clk | VDDL | high resets, low regenerates (2.0 ns at 250 MS/s) |
| q, qb | VDDH | decision and its complement, q high when inp - inn > refp - refn |
| vddl | supply | comparator supply |
| vddh | supply | level shifter output supply |
| vss | ground | ground and substrate |

The schematic is `cells/sky130/lg_comparator.spice` and the layout generator is `layout/lg_comparator.tcl` with `layout/sky130/params.tcl`. The specification is the locked `signoff/comparator_sky130.limits.toml`, and the figures not yet met are in `signoff/pending`. The design and its open points are described in `doc/`.

## 4. Status

The sky130 block is clean in DRC and LVS and is extracted by `signoff`. Its loop tails are driven by the integration nodes DA and DB, so the loop decides after the first stage has given its gain. Sign-off takes the 40 mismatch samples of the offset sigma rows at tt, ss_cold, ss_hot and ff_hot, and the table below gives the sigma after extraction at every corner (mV, `.ci/run` on commit 02dcdcd, ff_cold from `signoff sim ... offset --corner ff_cold --samples 40` on the same commit). The top tap misses its 5 mV row at ss_cold and ss_hot, where the input devices set its offset, and every other sigma figure is met.

| Corner | centre | top | bottom |
|--------|--------|-----|--------|
| tt | 2.81 | 4.39 | 3.37 |
| ss_cold | 2.76 | 5.14 (missed) | 4.00 |
| ss_hot | 3.21 | 5.09 (missed) | 3.68 |
| ff_cold | 2.59 | 3.98 | 3.07 |
| ff_hot | 3.67 | 4.82 | 4.13 |

Its figures at every corner, on the schematic and after extraction, are in `doc/comparator_sky130.rst`, the study that chose the decision path is in `doc/decision_path.rst`, and the review findings with the checks that cover them are in `doc/design_review.rst`. The sign-off configuration plants four faults (`tests/faults/`): pull-ups cut to 1/0.5 must fail `balanced_shifter_idle`, a level shifter that cannot flip must fail `decision_time` and `energy`, and input devices of a quarter of their area must fail `offset_sigma`, which they do (5.44 mV against 2.81 mV at tt). The rows that are not met yet (decision time at ss_cold and ss_hot after extraction, metastability, energy, the top tap's offset sigma at ss_cold and ss_hot), the faults that cannot catch while their rows fail without them, the benches not built yet (noise, and kickback under `riel:kickback:sky130`) and what the RIEL sizer still predicts short (`riel:sizer:sky130`) stand in `signoff/pending`, so `signoff run` ends with SIGNOFF OPEN and the block is not signed off. At ss_cold and ss_hot no decision is assured within the 2.0 ns window. Decisions of 20 mV miss it, and even full-scale ones end at about the capture edge, so the block does not convert at 250 MS/s at the slow corners. The kickback bench is not built. The block misses the kickback row at every tap, most at the outer taps, where the neutralisation devices do not cancel the gate charge that the input devices draw when the tail rises.

The schematic and layout parameters of both kits are written by RIEL from the specification, the characterisation and the wiring table, and each sizing report (`doc/sizing_sky130.rst`, `doc/sizing_sg13g2.rst`) gives the offset and time budgets, the energy by branch and the rows that the sizes cannot meet. On sky130 the report also sets its predictions beside the figures of the extracted block (study/calibration/), and it predicts the offset at every corner. The sg13g2 sizes are written for the block that is drawn next, and no sg13g2 layout exists yet.
