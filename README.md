# DaisyRectifier

A Tcl compiler that turns one Tcl dict per variant (`variants/<name>.tcl`) into a signed-off
on-chip RF power detector tap (charge-pump voltage doubler, 1..4 stages) or a -9 dB T attenuator
leaf on IHP SG13G2, for reading the gain and compression of 2.4 GHz LNAs with a DC voltmeter.

## Fresh machine: two commands

```sh
make          # builds the default variant (tap1_fwd: one stage, forward body bias) with every view into build/
make check    # the tests (CI runs exactly this through .ci/run)
```

`make help` lists every target. `make VARIANT=tap2_tied` builds another variant; `make -j all-variants` builds all.
The flow checks its tools first (`make toolcheck`): ngspice, magic, netgen, klayout, xschem, openvaf,
tclsh, `$PYTHON_EXE` with `klayout.db`, and `$PDK_ROOT/ihp-sg13g2`; a missing one is one line naming it.
`PDK=ihp-sg13g2` is set by the Makefile (the machine default is sky130A).

## Data path (one folder a step)

| step | folder | what |
|---|---|---|
| variant dict | `variants/` | one Tcl dict per variant: stages, w, l, nf, c1_w/c1_l, c2_w/c2_l (MIM plate, um), body tied/forward, vbody, pair, attenuator |
| rules and validation | `compiler/lib/rules.tcl`, `variant.tcl` | every limit in one place; a bad key is a one-line error naming the key and the allowed range, and nothing is written |
| specification | `spec/spec.tcl` -> `docs/spec.md` | the spec table as data (benches and checks read it) |
| sizing | `sizing/` -> `docs/sizing.md` | hand analysis as code: ngspice .op/.ac/.tran decks that size W, L, C1, C2 and bound the body-bias current (`make sizing`) |
| netlist | `compiler/lib/netlist.tcl` | one device list, written as ngspice SPICE and as CDL for LVS |
| attenuator | `compiler/lib/atten.tcl` | document 003 eqs. (1), (2); rppd geometry from the kit's sheet resistance |
| leaf cells, tiler, GDS | `layout/` | Magic Tcl with the kit's device generators |
| DRC, LVS, extraction | `verify/` | kit KLayout DRC (density off) and LVS (deep), Magic extraction |
| benches | `benches/` | ngspice control scripts `tap_tb_<analysis>`, the spec check |
| model, views | `model/`, `views/` | Verilog-A (OpenVAF) and its fitted modelcards (views/<v>/dr_<v>_model.spice), xschem symbol, LEF |
| tests | `tests/` | `tests/run.sh` runs every `tests/t_*`; `tests/cases/` holds malformed dicts with their expected errors |

Generated files go to `build/` only (git-ignored). Committed: sources, small views, reports.

## Tools

ngspice 45 (OSDI), Magic 8.3, Netgen, KLayout 0.30 with the kit's run_drc.py/run_lvs.py run by `$PYTHON_EXE`,
xschem, OpenVAF, tclsh 8.6, IHP-Open-PDK ihp-sg13g2 under `$PDK_ROOT`.

## Targets you will use

| target | what |
|---|---|
| `make` | default variant: netlists, GDS, kit DRC/LVS, extraction, area, xschem symbol and netlist, LEF, Verilog-A model, datasheet |
| `make VARIANT=v` | the same seven outputs for `variants/v.tcl` (tap1..4_fwd, tap1..4_tied, pair1_fwd, att9): SPICE, GDS, extracted netlist, LEF, symbol, .va + .osdi with the committed fitted card checked against the extracted netlist, datasheet (docs/datasheet/ for the signed-off variants, build/v/datasheet.md otherwise) |
| `make model VARIANT=v` / `make -j models` | refit the Verilog-A model of one / every variant (10-20 CPU-min a variant) into the committed card views/v/dr_v_model.spice, then check it against the extracted netlist; commit the cards |
| `make -j all-variants` | every variant |
| `make check` | all tests: validator cases, tool check, docs fresh, kit DRC (all variants in one chip run), LVS, extraction, area invariants, short benches + spec check on the extracted taps, xschem-vs-SPICE, LEF, pins across views, model accuracy of every variant's committed card, attenuator, planted faults |
| `make faults` | the six planted faults, one line each: caught/missed, by what |
| `make sizing` | re-run the hand analysis (about 10 minutes) and refresh docs/sizing.md |
| `make characterize` | full-form benches (all corners, full Monte Carlo) of the sign-off variants |
| `make help` | everything else |

`make` runs in parallel by itself (`JOBS` = cores; `make JOBS=2` to limit).

## Results in one place

- docs/spec.md: the specification, the brief's figure beside every project limit, the revisions with their reasons.
- docs/sizing.md: why each device has its size; body-bias current bound.
- docs/area.md, docs/results/layout.md: area per variant, share saved by the tiler, Cin schematic vs extracted.
- docs/results/<v>.md: bench tables and plots per sign-off variant; docs/datasheet/<v>.md: datasheets.
- docs/results/models.md: every variant's Verilog-A model against its extracted netlist (`make models`);
  `make check` (t_41) gates every variant's committed card.
- model/README.md: the Verilog-A models (one stage module chained N times per tap, the T pad), how they
  are fitted, and their accuracy per variant.

## Tool notes

- KLayout Python is used where Magic cannot do the job: Magic 8.3.629 does not write the rppd marker
  layer EXTBlock (111/0), so `layout/atten.tcl` adds it to the attenuator GDS with klayout.db; the kit
  LVS finds no resistor without it. Everything else is drawn by Magic Tcl.
- The kit's `bondpad` model is an empty placeholder in this kit version; the pad load of the benches is
  the stated 10 Mohm || 100 fF of docs/spec.md.
- The kit LVS cannot name the isolated-well tub terminal (IHP-Open-PDK issues 875/910); the tub is tied
  to vbody in the layout and stays internal in the schematic.
