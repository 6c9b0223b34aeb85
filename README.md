# DaisyRectifier

A Tcl compiler that turns one Tcl dict per variant (`variants/<name>.tcl`) into signed-off blocks on
IHP SG13G2: on-chip RF power detector taps (charge-pump voltage doubler, N = 1..4 stages) for reading
the gain and compression of 2.4 GHz LNAs with a DC voltmeter, matched pairs of taps, and a -9 dB T
attenuator. Every size gets hand-written SPICE, GDS, kit DRC and LVS, an extracted netlist, benches over
corners and Monte Carlo against its written spec, LEF, an xschem symbol and schematic, a Verilog-A
model (OpenVAF) checked against the extracted netlist, and a datasheet.

## Fresh machine: two commands

```sh
make          # default variant (tap1_gate, the gate-biased doubler) with every view into build/ (also installs matplotlib into build/venv)
make check    # every test (CI runs exactly this through .ci/run); ends by printing the unmet list
```

Measured wall times of a clean clone (this machine):

| command | 8 cores (`JOBS=8`) | 2 cores (`taskset -c 0,1`, JOBS=2, empty HOME, rest of the machine idle) |
|---|---|---|
| `make` (includes installing matplotlib, ~25 s) | 1 min 45 s (before the LNA benches) | 3 min 15 s (before the LNA benches) |
| `make check` (15 variants, 27 tests) | about 24 min (605a380, 14 variants, JOBS=6: build 22 min, tests 1.5 min) | **58 min 13 s, 115 CPU-min (a334b18, with tap1_gate)**; 54 min 1 s, 107 CPU-min with 14 variants (6660f3d); 73 min 23 s, 145 CPU-min at 7e61678, before the benches ran only what is read |

tap1_gate, the gate-biased default, added about 8 CPU-min (its extraction, the short-form benches with the two
corners its full form found worst, the R+C comparison, DRC and LVS; its model is not built yet). At 58 min on 2
cores the check is 2 min inside its 60-minute limit: the next size needs the savings of a faster check first.

The short form's worst-corner decks (`short_extra`, blocks/tap/benches/bench.tcl) added about 50 CPU-min: per
tap-like size a compression pair at tt, -40 C (the largest decks: 200 s each on tap4_fwd), three gain corners,
a flatness, two settling, two replica and one amplitude corner. d4e7b98 took 39 CPU-min out without dropping
a spec row's corner or a check (ngspice deck time on 2 cores, 7e61678 against d4e7b98): the R+C comparison had
run every typical-corner deck of its benches and now runs only what its rows read (894 to 267 s: the output
at 50 mV alone, no heavy-load curve, no LNA sweep); the planted faults run their row at the typical corner,
where the good cell meets every row a fault names (526 to 88 s); the gain bench's transfer curve runs at
typical only in the short form, the one curve the rows read (the corners' own curves, a datasheet column,
stay in the full form: about 450 s); the model's zero-RF points are operating points (827 to 695 s, the
same levels within 1 nV); t_13 runs one re-extraction's settling bench instead of two. Earlier, the largest
item was the model accuracy transients (1 us at a 10 ps step, 18 points per variant: 2032 s of the 6648 s of
ngspice on 2 cores); they now run at the benches' step, 1/10.37 of the RF period, which moved the output
change at most 0.015 dB (tap4_fwd).

`make help` lists the targets by purpose and the knobs with their values (`VARIANT`, `JOBS`,
`PDK_ROOT`, `PYTHON_EXE`, `FAULT_VARIANT`). The flow checks its tools first and writes nothing when one
is missing: ngspice, magic, netgen, klayout, xschem, openvaf, tclsh, `$PYTHON_EXE` with `klayout.db`,
and `$PDK_ROOT/ihp-sg13g2`. `PDK=ihp-sg13g2` is set by the Makefile (the machine default is sky130A).
Long steps print progress (`bench tap1_fwd pex short: deck 12/24 done (41 s)`).

## The unmet list: no release while it holds a row

`make check` ends with **the one list of figures not yet met** (`make unmet`; committed as
docs/unmet.md by `make docs`), generated from the spec data and the check results of every size: a
size without a spec, a row that fails its limit (with the number of corners it misses at and its worst
figure), a row that could not be measured, a report row beyond the figure it is compared with, and a
size whose full form (`make characterize`) has never run. A row leaves the list only when its check
passes. **No release is tagged while the list holds a row.** `make check` passes while rows fail (the
list is the gate; tests/t_12_docs holds docs/unmet.md equal to a regeneration, so a row that starts
failing shows as a changed list); `make spec-check` and `make all-variants` fail when a size fails a
row; `make` builds every view of the default variant and prints its spec verdict.

### The specification

The detector's specification is the customer's table, copied by `make spec-fixture` into
tests/fixtures/requirements.md. Its limits hold for every detector size (tap and pair, N = 1..4, every
body mode, with or without replicas) at every corner, -40 to 85 C: every row is judged at every corner
the benches run, with no corner limit, no per-N limit and no pass/fail scope. tests/t_15_spec_table
holds the spec data to the table (figure, sense, limit converted to SI by the test, one corner just past
the limit failing the row, the gain error read through the one typical 27 C curve, the benches' corner
sets) and fails on an eased limit (planted: 0.5 mV at the corners, Cin 40 fF at N = 2, settling 1.5 us
at N = 3, a removed row, a gain error read through each corner's own curve). A size adds rows (the
multi-stage output at 1 V, a replica's reading, the current-fed body's pin voltage), each with its
reason; it never loosens one. With the limits restored, no detector size meets its table yet: the
cold and slow corners (output, flatness and settling at ss/-40 C; settling at ss/27 C with the bias at
-10 %), Cin of tap2..4_fwd and the tied tap's small-signal rows are on docs/unmet.md with their numbers.

## Data path (one folder a step)

| step | where | what |
|---|---|---|
| variant dict | `variants/` | `kind` plus that kind's keys only; read as data, never evaluated |
| validation | `lib/variant.tcl` | every key against its kind's key table: one line naming file, key, value and allowed range |
| sizing | `blocks/<kind>/sizing/` | hand analysis as code (`make sizing` -> docs/sizing/<kind>.md: tap, harvest, rfsw) |
| netlist | `lib/netlist.tcl` | the kind's device records, written as ngspice SPICE and as CDL (an unknown device model is an error) |
| leaf cells, tiler, GDS | `blocks/<kind>/layout/`, `lib/layout.tcl`, `lib/layout_build.tcl` | Magic Tcl with the kit's device generators; rule values by kit rule ID |
| DRC, LVS, extraction, area | `verify/` | kit KLayout DRC (density rules off) and LVS (deep); Magic extraction of the same GDS (capacitance: the sign-off netlist; resistance and capacitance: docs/extraction.md), sorted into a canonical order |
| benches | `blocks/<kind>/benches/`, `lib/bench.tcl` | ngspice control scripts over corners and Monte Carlo, parsed into build/<v>/<view>/*.dat |
| spec check | `blocks/<kind>/spec.tcl`, `lib/spec.tcl` | the spec as data; every corner judged; margins; the unmet list (`lib/unmet.tcl`) |
| model | `blocks/<kind>/model/`, `lib/model.tcl` | Verilog-A, its fit and its accuracy against the extracted netlist |
| views | `views/` | xschem symbol (with the netlist inside) and schematic, LEF; committed copies under views/<v>/ |
| datasheet | `blocks/<kind>/datasheet.tcl`, `lib/datasheet.tcl`, `lib/plot.py` | one page per size with plots (matplotlib) |
| tests | `tests/` | `tests/run.sh` runs every `tests/t_*`; inputs in `tests/cases/` |

Generated files go to `build/` only (git-ignored). Committed pages (docs/) change only through
`make docs`; committed views (views/) through `make views-update` and `make model`; docs/sizing/tap.md
through `make sizing`.

## Block kinds

| kind | what | variants |
|---|---|---|
| `tap` | charge-pump detector tap, N = 1..4, body tied, or in an isolated p-well held at a voltage (`body forward`) or fed a current (`body forward_i`, key `ibody` nA per stage); `replica 1` adds an identical tap with its RF input grounded (pin `out_ref`: read out - out_ref); `bias gate` (N = 1, body tied): the gate-biased doubler, Iref (key `iref` nA) into pin `iref` | tap1_gate (default), tap1..4_fwd (forward), tap1_rep (forward_i), tap1_tied |
| `harvest` | harvesting rectifier, N = 1..4, the tap's stage sized for output power into a stated load (1 Mohm at -25 dBm absorbed, 2.4 GHz); its tiler mirrors stage pairs so neighbouring hold capacitors share one Metal5 plate | harvest1..4 |
| `pair` | two taps side by side for the input and output of a stage (gain from two readings); `replica 1` gives each its replica (the gain-extraction configuration, four readings) | pair1_fwd (forward) |
| `atten` | T attenuator in rppd (R1 = R2 = 23.8, R3 = 40.6 ohm at 9 dB, 50 ohm: Testable Design of RF-ICs using BIST Technique, Figure 12 and equations (1), (2)) | att9 |
| `rfsw` | series-shunt RF switch of thick-gate sg13_hv_nmos, 50-ohm ports, 3.3 V control and its complement, rppd gate resistors (issue 15) | sw1 |
| `loopback` | loopback path of Testable Design of RF-ICs using BIST Technique (Figure 12): switch + 9 dB pad + mirrored switch, one cell (issue 15) | loop9 |

### Adding a kind: one folder plus one registry line

```
lib/registry.tcl                      + dr::registry::kind <kind> "what it is"     (the one line)
blocks/<kind>/kind.tcl                keys (table), pins, devices, describe; spec_faults, layout_faults,
                                      model_va, model_planted; optional: fault_benches (the benches of a
                                      layout fault's spec row), area_alt (keys of the layout docs/area.md
                                      compares with); sources spec.tcl
blocks/<kind>/spec.tcl                spec rows as data, spec, spec_tables, measure_<row> hooks
blocks/<kind>/layout/layout.tcl       draw (Magic), its rule entries (dr::layout::rules_add), gds_post (optional)
blocks/<kind>/benches/bench.tcl       benches, forms, decks_<bench>, parse_<bench>; templates <kind>_tb_<analysis>.spice
blocks/<kind>/model/model.tcl         model_ref, model_fit, model_check; the .va source
blocks/<kind>/datasheet*.tcl          datasheet_sections, plots
blocks/<kind>/faults.tcl              plant_<fault> (only when layout_faults is not empty)
blocks/<kind>/sizing/                 the hand analysis (optional)
variants/<name>.tcl                   kind <kind> plus its keys
```

The engines in `lib/` (validator, netlist writer, pin table, ngspice runner, bench engine, spec engine,
unmet list, model engine, datasheet, plots) and `verify/` know no kind by name; the Makefile dispatches
on nothing but the variant name and the kind's files (`lib/daisy.tcl makevars`).

## Targets you will use

| target | what |
|---|---|
| `make` / `make VARIANT=v` | every view of one variant: SPICE + CDL, GDS, DRC, LVS, extraction, area, benches and spec check, xschem symbol + netlist, LEF, Verilog-A model (the committed card, or fitted on the way for a new dict), datasheet (build/v/datasheet.md) |
| `make -j all-variants` | every variant; fails when a size fails a spec row |
| `make check` | all tests, then the unmet list |
| `make unmet` | the unmet list |
| `make docs` | copy the generated pages, datasheets and plots into docs/ (commit them) |
| `make characterize` | full-form benches (all corners, 100 Monte Carlo samples) of every size; one size: `make build/v/pex/full/spec.res`, then `make docs` commits its results as docs/full/v.res, which the unmet list reads. A size whose full form has never run stands on the unmet list. The short form runs, for every row, the corner the full form finds worst (`short_extra` in blocks/tap/benches/bench.tcl, from the full forms of tap1_fwd (240 decks, 26 min on 6 jobs) and tap2_fwd (234 decks, 76 min on 6 jobs): settling at ss/wcs with the bias at -10 %, 27 C, at ss, -40 C and at tt, -40 C; gain error at ss with the bias at +10 % and -10 %, 27 C; the multi-stage output at 1 V at ss, -40 C); t_15 fails when a row's worst corner in docs/full/ is not run by the short form, and the unmet list names it |
| `make model VARIANT=v` / `make models` | refit the Verilog-A model into views/v/ (commit it) |
| `make faults` | every planted fault, one line each: caught/missed, by what (layout faults of one variant of every kind that declares them) |
| `make sizing` | re-run the hand analyses and refresh docs/sizing/<kind>.md |
| `make help` | everything else |

## Using a block in your design

The xschem symbol `views/<v>/dr_<v>.sym` carries the cell's subcircuit in its `spice_sym_def`
attribute: place it in your schematic and xschem netlists the real cell (tests/t_45_xschem_user checks
that a user schematic simulates to the same output as the hand-written netlist).

Two user decks, run by tests/t_47_examples so they cannot go stale, from the repository root with the
kit's `.spiceinit` beside them (`cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .`):

- `docs/examples/tap1_fwd_netlist.spice`: the extracted transistor netlist (built by `make VARIANT=tap1_fwd`), as here:

```spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include build/tap1_fwd/dr_tap1_fwd.pex.spice
Vrf src 0 dc 0 sin(0 0.05 2.4e9)
Rs src rf 50
Vb vbody 0 0.6
X1 rf out 0 vbody dr_tap1_fwd
Rm out 0 10e6
Cm out 0 100f
.option reltol=1e-4 vntol=1e-9
.control
op
tran 40p 1.5u
meas tran vout avg v(out) from=1.4u to=1.5u
let change = vout - op1.v(out)
echo RES change $&change
.endc
.end
```

- `docs/examples/tap1_fwd_model.spice`: the same bench on the Verilog-A model: `.include
  views/tap1_fwd/dr_tap1_fwd_model.spice` instead of the kit libraries and the netlist, the instance
  `dr_tap1_fwd_model`, and `pre_osdi build/daisy_tap.osdi` first in `.control` (compile it once with
  `openvaf blocks/tap/model/daisy_tap.va -o build/daisy_tap.osdi`).

The detector's output is the change against the zero-RF reading (the pedestal), never the reading itself.

A tap with `body forward_i` takes its body bias as a current (ibody per stage, from the user's source, one
per body pin): the p-well junction then sets its own voltage, which rises about 2 mV/K as the die cools,
so the detector keeps its sensitivity at -40 C (docs/sizing/tap.md section 5; tap1_fwd's datasheet shows
both drives side by side). With `replica 1` the user reads `out - out_ref`: the replica follows the
pedestal over temperature, so one zero reading with the RF off holds (tap1_rep's datasheet: procedure,
residual pedestal, rejection). Its gain and model rows fail (docs/unmet.md): at mos_ss, 27 C its
transfer turns negative below about 20 mV peak, so the gain bench's input tap cannot be read back, and
the Verilog-A model was fitted for a body held at a voltage; tap1..4_fwd stay at a 0.6 V body for now.

The default variant, tap1_gate, is the gate-biased doubler (`bias gate`): M1's gate sits on a bias node
that a diode-connected replica MR makes from the reference current the user feeds into pin `iref` (50 nA,
one source per cell; the pin needs up to about 0.35 V, spec row iref_pin); M2's gate follows node a through
Cc and sits at the bias node through two rhigh stripes; Cd holds the bias node. A weak-inversion device
with a fixed gate conducts like a diode whose saturation current is about Iref, so its resistance, and with
it the settling and the output into the voltmeter, no longer follows the threshold into the cold: every row
of the specification's table passes on the extracted cell at -40, 27 and 85 C (docs/sizing/tap.md section 6
sizes it; its datasheet sets output, settling and Cin beside tap1_fwd's). Its Verilog-A model is not written
yet (daisy_tap.va describes diode-connected stages): the model row stays on the unmet list until it is.

## Results in one place

- docs/spec.md: every kind's and size's specification, every limit with its reason.
- docs/unmet.md: the figures not yet met.
- docs/datasheet/<v>.md: one datasheet per size, with plots in docs/datasheet/plots/.
- docs/sizing/tap.md, docs/sizing/harvest.md, docs/sizing/rfsw.md: why each device has its size. docs/area.md: area per
  size, the tiler's saving, and for a kind that declares `area_alt` (the harvester: `share no`) the area of the same
  dict drawn the other way.
- docs/models.md: every variant's Verilog-A model against its extracted netlist.
- docs/extraction.md: the sign-off extraction (capacitance) against a resistance-and-capacitance extraction
  of the same GDS, at the typical corner, for the rows each kind names (`rc_rows`: the tap's Cin, output at
  50 mV and flatness; the switch's loss and isolation; ...). A row the R+C netlist fails is on the unmet
  list. The sign-off stays on the C-only netlist until loop9 passes with R: its isolation with both switches
  off falls from 96 to 74 dB (limit 80 dB) because the series devices' substrate ties and the shunts share
  the switch's ground network (3.8 ohm from a series body to the gnd pin; in a hand experiment on the R+C
  netlist, not repeated by make, that network's resistance divided by ten gave 89 dB).

## Tool notes

- KLayout Python is used where Magic cannot: Magic 8.3.629 does not write the rppd marker layer
  EXTBlock (111/0), so the attenuator's `gds_post` adds it with klayout.db.
- The kit's `bondpad` model is an empty placeholder in this kit version; the detector benches load the
  output with the stated 10 Mohm || 100 fF.
- The kit draws inductors (inductor2/inductor3) but has no ngspice model for them and Magic does not
  extract them: the 2.4 GHz LNA under test of the tap benches (blocks/tap/benches/tap_lna.spice, a bench
  fixture, not a signed-off block) builds its spirals' equivalent circuit from the kit's TopMetal2 figures
  (sheet resistance, thickness, capacitance to substrate) and states the Q it gives.
- The kit LVS cannot name the isolated-well tub terminal (IHP-Open-PDK issues 875/910); the tub is tied
  to vbody in the layout and stays internal in the schematic. So the extraction has no tub/substrate
  junction either: a current-fed body (forward_i) sees only the wiring capacitance on vbody in the
  benches, not the tub's.
- Every tap of a cell has a body pin of its own (vbody, vbody_ref; vbody_a, vbody_b): fed by one current,
  a shared p-well node carried one tap's RF-driven junction current into the other's pedestal (settling
  1.2 us instead of 0.6 us at ss/-40 C, short form, extracted); the user's source feeds each pin.
- Magic extracts each rppd's body poly as a node tied to the rest by capacitors only; ngspice's operating
  point is then undefined there (27 nA into a 3.3 V control pin of sw1). The switch decks set
  `.option rshunt=1e12` (1 Tohm from every node to ground).
- Extraction reads the GDS that DRC and LVS signed off (`gds read`), not Magic's .mag database. Magic
  reads a pin drawn as a labelled rectangle back as a port, but a point label (the attenuator's and the
  switch's pins) only as text; `verify/pex.tcl` makes each pin of the pin table a port in table order.
  Resistors below 1 ohm are dropped (`extresist threshold`): on tap4_fwd that kept 86 of 407 resistors
  with the same output to 6 digits.
- Magic 8.3's `extresist` counts each net's coupling capacitance a second time, to the substrate
  (RTimothyEdwards/magic issue 550): on tap1_fwd every net's capacitance to gnd grew by exactly its
  resistor nodes' share (rf 1.75 to 2.49 fF), Cin by 10 %, and the output at 50 mV fell 5 %.
  `verify/rc_merge.tcl` keeps Magic's devices, resistors and coupling capacitors and gives each net the
  substrate capacitance of the C-only extraction, spread over its resistor nodes; tests/t_23_layout_pex
  holds every net's total to the C-only figure and catches Magic's own netlist.
- Magic writes the coupling capacitors of an extraction in an order that changes from run to run
  (address-space randomisation); `verify/pex.tcl` sorts them, so two clean builds give the same figures.
