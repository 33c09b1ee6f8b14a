# jester-column

jester-column sizes, draws and signs off the column slice of an image-sensor readout: a 10-bit
column SAR ADC of the R-C combination type (a 7-bit res_xhigh_po ladder, C1 = 8 C0 and C2 = C0 in
MIM, a dynamic comparator with a 5-bit offset trim, SAR and calibration logic) on SKY130
thick-oxide devices at 3.3 V. The tool treats the slice as a population. Every figure is a spread
over corners and mismatch, and every offset is a range that trim must cover.

## Set-up

```
make          # installs the Python packages in build/venv, sizes spec/column_sar.inputs.toml and writes every view to build/
make test     # runs the tests, then the sign-off
```

The project needs the `signoff` command on PATH, with Magic, Netgen, KLayout, ngspice 45 with its
XSPICE code models, Icarus Verilog, Verilator and g++, and the SKY130 kit under `$PDK_ROOT`. `signoff run signoff/column_sar.toml` is the project's sign-off. Only
a last line of SIGNOFF PASS is signed off. What is not met or not built yet is listed in
`signoff/pending`, and no release is cut while that list holds a row.

## What is built

| cell | state |
|---|---|
| `cap_pair` | C1 and C2 with a 2-bit C2 trim bank of series chains, common-centroid in a ring of dummy units, shielded above and below on its own SHIELD port. Clean in drc, lvs and pex; the `weights` bench runs on the extracted pair at six corners |
| `ladder` | the bank's 128-unit res_xhigh_po string with half units at the ends and a ring of dummy legs (`doc/ladder.md`) |
| `tap_mux` | a column's V_M tree of 254 transmission gates, the series gate Sm, and the V_L tree with the calibration tap (`doc/tap_mux.md`) |
| `comparator` | a StrongARM latch with inverters on VDDL, the reset pair of TOP and REF, a 5-bit trim and half step on REF swung between ladder lines, and a replica of `cap_pair` on REF (`doc/comparator.md`) |
| `pixel_bias` | the column's source-follower bias sink on the bank's bias line (`doc/sampling.md`) |
| `sample_switch` | the sampling switch Ssw and a V_L / V5 selector a C2 trim bit (`doc/sampling.md`) |
| `level_shifter` | the 1.8 V to 3.3 V shifter of every control the logic drives, both polarities, held low while vddl comes up (`doc/level_shifter.md`) |

The SAR and calibration logic is `rtl/sar_logic.v` (`doc/logic.md`), with its Icarus bench in `tb/`.
`make` also compiles it with Verilator through ngspice's vlnggen into `build/cosim/` for co-simulation.

The `settling` bench times the taps of the extracted ladder under a bank's load (`doc/settling.md`),
and the `linearity` bench runs the C2 calibration and every code on the extracted pair and ladder
of each corner and mismatch sample (`doc/linearity.md`). The `offset` bench finds the extracted
comparator's offset through the extracted pair, runs its trim search and measures the residual. The
`tree_offset` bench does the same with the pair's bottom plates behind Sm and the extracted trees, with
V_M on a low, the middle and a high tap, and the trim search on the calibration's tap. The
`comparator` bench times a decision at 1/4 LSB against the logic's sampling edge. The
`sampling` bench drives the extracted sampling network from a 3T pixel neighbour on 1 pF of line,
with C1 coming back from the top tap, and measures the error of the held sample. The
`level_shifter` bench times the extracted shifter and checks that neither power-up order closes
Ssw. The `cosim` bench runs the compiled logic through d_cosim against a behavioural analog half,
calibrates it and checks its codes. Every other cell of the slice is still on the pending list.

## Make targets

| target | does |
|---|---|
| `install` | makes the venv `build/venv` and installs the project in it (the system Python is externally managed) |
| `views` | sizes the specification and writes every generated view to `build/views/`, then runs Magic for `build/gds/` and `build/mag/` |
| `update-views` | copies `build/views/` over the committed `doc/derivation.md`, `design/`, `cells/`, `layout/` and the decks in `benches/` that are views of the sizing |
| `check-layout` | the dummy-ring check and the check that no part of TOP is open from below, on the GDS of `cap_pair` |
| `logic` | the Icarus bench of the logic; any FAIL line, or no last line, fails it |
| `cosim` | compiles the logic into `build/cosim/sar_logic.so` for d_cosim |
| `test` | the Icarus bench, pytest, then `signoff run signoff/column_sar.toml` |
| `signoff` | the sign-off alone |

The sign-off's rebuilt check holds the committed views equal to the ones `make views` writes.
After a change to the tool, run `make update-views` and commit the views it updates.

## Layout of the repository

| folder | holds |
|---|---|
| `spec/` | the design inputs; the limits are in `signoff/column_sar.limits.toml`, a locked copy |
| `jester_column/` | the tool: `spec.py`, `derive.py`, `devices.py` (MIM and xhigh_po data from the kit), `mos.py` (switch data from ngspice, cached in `build/cache`), `gmid.py` (gm/ID tables per corner from ngspice and the kit's mismatch coefficients), the trim-search model `trim.py`, the routing estimate `parasitics.py`, the Elmore model `settling.py`, the pixel neighbour's and bias sink's runs `sampling.py`, the predictions `predict.py`, the behavioural converter `behaviour.py`, the list of cells `cells.py`, one module a cell in each of `sizing/`, `schematic/` and `layout/`, bench post-processors and commands in `benches/`, the layout check in `checks/` |
| `design/` | `sizing.json`, every size with the constraint that bound it, and `predictions.json`, the tap loads, the extraction-only term, the tap settling, the comparator's offset and trim and the sampling phase per corner (both generated) |
| `cells/`, `layout/` | schematic netlists and Magic Tcl (generated) |
| `rtl/`, `tb/` | the logic in Verilog, `sar_params.vh` written by the build from the sizing, and its Icarus bench |
| `benches/` | ngspice decks of the sign-off benches; their post-processors are in `jester_column/benches/`. The decks of the comparator (`offset`, `tree_offset`, `comparator`), of the sampling network, of the level shifter and of the co-simulation are views of the sizing, and the sign-off runs the copies the build writes |
| `tests/` | pytest; `tests/cases/` inputs written here, `tests/faults/` planted faults |
| `doc/` | `derivation.md` (generated), `design_review.rst`, and a note a cell (`cap_pair.md`, `comparator.md`, `sampling.md`, `level_shifter.md`), `logic.md` for the logic and `sar_logic.md`, the case its benches must catch |
