# RombicCells

RombicCells is a Python library of SKY130 layout primitives and the analog blocks made from them, for the switched-capacitor front end of a 1.8 V delta-sigma modulator that must still work at 1.62 V. Each primitive is a Jinja2 SPICE template and a Python generator that writes Magic Tcl. Magic draws the cell, and the machine's sign-off command judges layout and netlist together.

The library so far holds the row engine, the two differential-pair primitives (`interdigitated_pair_1..3`, `common_centroid_pair_1..6`, the fourth with units that end on the common source column, the fifth, the OTA's new CMFB share, in two stacked rows, and the sixth with its two gates leaving at opposite ends), the ratioed current mirrors (`current_mirror_1..4`), the cascode stacks (`cascode_stack_1..4`), the p-tap and n-well guard rings (`ptap_ring_1..3`, `nwell_ring_1..3`, each drawn around another primitive), the transmission gates (`transmission_gate_1..3`, an nfet and a pfet row each in its own guard ring), the MIM capacitor arrays (`mim_array_1..3`, cap_mim_m3_1 units in mirror-symmetric columns inside a ring of dummy units), the poly resistors (`poly_resistor_1..3`, straight legs of res_xhigh_po_0p35 joined in series at alternate ends inside a p-tap ring) and the centroid check, which reads the written GDS back and compares the centroids of the two devices of each pair and each mirror and of the groups of each MIM array. The sizing code holds the folded-cascode lecture's design example and the gm/Id tables of the kit's four 1.8 V transistor flavours at every corner of the specification. The first block, the first-integrator OTA, is sized from those tables (`rombic/sizing/ota.py`, which writes `blocks/ota/sizing.toml` and `doc/ota_sizing.md`) and its schematic is built from the primitive cells (`blocks/ota/ota.spice.j2`). Every cell that it instantiates is drawn by its primitive's generator from its sizing entry and signed off on its own in `signoff/ota.toml`, and the composer (`rombic/compose.py`) places, rings, routes and labels cells into two signed-off tiles, the booster `ota_booster` and the CMFB amplifier `ota_cmfb` (`rombic/blocks/tiles.py`). The OTA's top cell `ota` is composed whole from those cells and tiles by its floorplan (`rombic/blocks/floorplan.py`, pictured in `doc/ota_floorplan.png`), clean in DRC and LVS, and `signoff run signoff/ota.toml` judges it on its extracted netlist with the `ac`, `supply`, `cmfb`, `swing`, `slew` and `noise` benches at every corner and the `offset` bench over 40 mismatch samples at tt_room. That netlist is Magic's R-C extraction with each supply shorted into one node (`rombic/coarse.py`, `make extract`), which signoff takes through its `extracted` key. The CMFB share and its sense-load diode run at L = 1 um and the booster pair at W = 1 um, and the sizing code chooses the sensor's resistance (5.83 MOhm, seven legs) by the gain budget. Every bench that runs the OTA starts its operating point from the outputs and the sense node at VCM, finds it by source stepping where Newton's method fails, and voids the run when the output common mode strays more than 0.2 V from VCM; the `swing` bench sweeps by slow transient ramps from the centre outward. Every transistor of the schematic carries the junction areas and perimeters of its drawn diffusion, and `make wiring-budget` runs the `ac` bench with the sizing's wiring budget hung on the sensitive nets. Its CMFB sensor, resistive averaging, was chosen by the CMFB study (`rombic/studies/cmfb_study.py`, `make cmfb-study`), which runs both candidate sensors through `signoff sim`. The design is described in `doc/design.md`, and `doc/design_review.rst` records the design review and what covers each finding.

## Use

| Command | What it does |
|---|---|
| `make signoff` | builds every cell (Tcl, GDS, netlist under `build/`), the OTA and its extraction, and runs `signoff run` on `signoff/primitives.toml` and `signoff/ota.toml` |
| `make test` | runs the tests (after `make lut`, whose tables the sizing tests read, and `make layouts`, whose OTA layout the layout tests read) |
| `make lut` | sweeps nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt at the 15 corners into `build/lut/` and prints a summary at L = 1 um |
| `make sizing` | sizes the OTA from the tables and writes `blocks/ota/sizing.toml` and `doc/ota_sizing.md` again |
| `make cmfb-study` | runs both CMFB sensors at every corner, the swing bench with 40 mismatch samples at ss_hot and a scan of the resistor's bridges against three resistances, judges each sensor against the 66 dB and 55 degree budget, and writes the study's tables to `build/study/cmfb.md` (`JOBS=6` for six cores; several minutes, not in CI) |
| `make wiring-budget` | runs the `ac` bench on the OTA schematic at fs_hot, ff_hot and fs_room with the `[wiring]` table of `blocks/ota/sizing.toml` as load, and fails under 62 degrees of phase margin |
| `make layouts` | builds the primitive cells, the OTA's cells and tiles, the OTA's top cell and the OTA netlist only |
| `make extract` | extracts the whole OTA with `signoff extract` (R-C) into `build/extracted/ota.spice` and writes the coarser netlist that sign-off simulates, `build/extracted/ota_coarse.spice` (run `make layouts` first) |
| `$PYTHON_EXE doc/ota_floorplan.py` | draws `doc/ota_floorplan.png` from `build/gds/ota.gds` with KLayout |
| `python -m rombic.checks.wiring ota` | reads the wiring of FP, FN, GCP, GCN and each booster's inner nets in `build/extracted/ota.spice` against the `[wiring]` budget (run `make extract` first) |
| `make check-wiring` | extracts the booster tile with `signoff extract` and reads the wiring of its inner nets against the `[wiring]` budget of `blocks/ota/sizing.toml` (run `make layouts` first) |
| `make check-supply-drop` | runs the supply bench's operating point at tt_room on Magic's full R-C netlist, `build/extracted/ota.spice`, and reports for each cell the largest drop below the VDD pin and rise above the VSS pin at any of its devices' supply terminals; fails above 1 mV, or when the netlist cannot be read or run (run `make layouts` and `make extract` first; about 80 s) |
| `make check-centroid` | reads each matched cell's GDS under `build/gds/` and checks its device centroids (run `make layouts` first) |
| `python -m rombic.checks.symmetry CELL...` | reads pair cells' GDS under `build/gds/` and compares their two drains' diffusion columns and their two gate buses' metal |
| `make benches` | writes `benches/pair.sp`, `benches/mirror.sp`, `benches/cascode.sp`, `benches/capacitor.sp` and `benches/switch.sp` again from the parameter sets |

Each target installs what it needs into a local virtual environment (`.venv`, from `requirements.txt`) on first use. CI runs `.ci/run`, which checks the tools, builds the gm/Id tables, builds every cell, the OTA and the OTA netlist from source, extracts the OTA, runs `make check-supply-drop`, `make test`, the centroid check and the wiring checks of the booster tile and of the whole OTA, then the sign-off of both configurations, and prints the pending list. The wiring misses our own budget in both, and the VCP generator's supply drop misses our own 1 mV, so CI accepts those misses while `tests/misses` lists them as `check-wiring:ota_booster`, `check-wiring:ota` and `check-supply-drop:ota`, and fails once one is met and its row is still there. CI prints both lists at the end.

## Sign-off

Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every part of the specification that is not built or not met yet. The specification's limits are the locked files `signoff/primitives.limits.toml` and `signoff/ota.limits.toml`, kept byte-equal to the project's lock (`signoff lock`).

## Tools

| Tool | Version used |
|---|---|
| ngspice | 45 |
| Magic | 8.3 |
| netgen | 1.5 |
| KLayout | 0.30 |
| signoff | the machine's sign-off command |
| Python | 3.11, with Jinja2, pytest, klayout (the KLayout 0.30 module), NumPy, SciPy and spicelib from PyPI |

The kit is read from `$PDK_ROOT/sky130A`. Every package that the plan names is served by PyPI at the version in `requirements.txt`, so none had to be replaced.
