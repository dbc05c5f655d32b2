# WALTS temperature sensor

WALTS is a nanoamp temperature sensor for an always-on sensor hub on SKY130, and the Python tool that sizes it from its specification table and takes it to extracted sign-off.

The sensor turns temperature into the frequency of a square wave. A bandgap core with a 1:8 pair of `pnp_05v5` devices sets I_PTAT = V_T ln(8)/R1, with R1 in `res_xhigh_po`. Mirror copies of I_PTAT charge two timing capacitors in a ping-pong oscillator, one against V_CTAT and one against V_PTAT = I_PTAT R_P, and a toggle latch set and reset by two comparators gives the output. The hub powers the sensor for about 51 us in every 100 ms sample period, so leakage and on-time set the average current.

| Port | Direction | Description |
|---|---|---|
| VDD_1V8 | supply | 1.7 to 1.9 V |
| VSS | ground | substrate and ground |
| PWRUP_1V8 | input | high to run, low for power-down |
| OSC_TEMP_1V8 | output | square wave whose frequency rises with temperature, held low in power-down |

The specification is `signoff/tempsens.limits.toml`, a copy of the locked table. The items that are not built or not met yet are listed in `signoff/pending`.

## Cells

| Cell | State |
|---|---|
| `bgr_core` | schematic written by WALTS, layout from a Magic generator, DRC, LVS and extraction in `signoff run` |
| `bgr_ota` | schematic written by WALTS from its gm/ID tables, layout from a Magic generator, DRC, LVS and extraction in `signoff run` |
| `bgr` | schematic written by WALTS, layout from a Magic generator that places the two cells above, DRC, LVS and extraction in `signoff run` |
| `cmp`, `relax`, `tempsens`, `sar_cdac`, `sar_cmp` | not built yet |

`bgr_core` holds Q1 and eight separate Q2 units of `pnp_05v5_W3p40L3p40` in a 3x3 common-centroid array inside a p+ guard ring on VSS, R1 as a string of `res_xhigh_po_0p69` segments and R_P as a string that mixes `res_xhigh_po_0p69` and `res_high_po_0p69` segments, interleaved in two rows with a dummy at each end of each row, and the long-channel PMOS mirror of four fingers per branch in common centroid, with its power-down pull-up. Its sizes, the law of the oscillator in both model views, its prediction check and its extracted figures are in `doc/bgr_core.md`.

| Port | Description |
|---|---|
| VDDI | mirror supply and n-well, fed by the power-down header (VDD_INT) |
| VSS | ground, PNP bases and collectors, resistor bodies |
| PWRUP | low pulls the mirror gate to VDDI and turns every branch off |
| VG | mirror gate, driven by the OTA |
| VCTAT | emitter of Q1, one OTA input and the V_CTAT reference |
| VR1 | top of R1, the other OTA input |
| VPTAT | top of R_P, the V_PTAT reference |
| ITA, ITB | timing current outputs |
| IBIAS | bias current output |

`bgr_ota` is the two-stage Miller OTA that drives VG: an `nfet_01v8_lvt` input pair of 16 fingers a side with dummies in common centroid, a PMOS mirror load and output stage, a nulling resistor of `res_xhigh_po_0p69` segments and a Miller capacitor of `cap_mim_m3_1` units. It is biased from the IBIAS branch of `bgr_core`, and in power-down it holds its output and inner nodes at VDDI. Its ports are VDDI, VSS, PWRUP, IBIAS, INP (to VR1), INN (to VCTAT) and OUT (to VG). Its sizing, headroom checks, bench and extracted figures are in `doc/bgr_ota.md`.

`bgr` is the whole bandgap: `bgr_core` and `bgr_ota` with the long-channel PMOS header that feeds VDDI from VDD_1V8, the PWRUP inverter, pull-downs that hold VDDI and VG at VSS in power-down, and the start-up circuit. Its ports are VDD, VSS, PWRUP, VDDI, VG, OTAOUT, VCTAT, VR1, VPTAT, ITA and ITB. OTAOUT is the OTA output and joins VG in the level above, so that the testbench can break the loop there. Its sizing, benches, the start-up and power-down figures, the fault `no_startup` and the crossings study are in `doc/bgr.md`.

## Set-up

The machine must already have these tools on PATH: `signoff`, `ngspice`, `xschem`, `magic`, `netgen`, `klayout`, `make` and `python3` (3.11). Two variables must be set:

| Variable | Meaning |
|---|---|
| `PDK_ROOT` | the folder that holds `sky130A` |
| `PYTHON_EXE` | a Python that has the `klayout` module, for the layout checks |

`make` and `make test` stop with a message that names either variable when it is unset. Both commands prepare their own Python environment on first use: a virtual environment in `build/venv` that sees the system packages and adds pytest, NumPy, SciPy and WALTS (`pip install -e .`), which needs PyPI once. Nothing else has to be installed by hand. `.ci/run` installs the Debian packages that the flow uses (`make`, `patch`, `rsync`, `time`) and calls `make test`.

## Use

| Command | What it does | Time on 8 cores |
|---|---|---|
| `make` | sizes the cells with WALTS, netlists the schematics, builds the layouts and runs the sign-off | about 5.5 min |
| `make test` | netlists every schematic, builds every layout, checks that sizing changes no committed file, runs pytest, the prediction check and the card check, then `signoff run signoff/tempsens.toml` | about 8 min |
| `make size` | `walts size` of every cell in sizing order: `bgr_core`, its layout and extraction (`signoff extract`), then `bgr_ota` for that extracted load, then the `bgr` header and start-up | about 1.7 min cold, 9 s repeated (`make benchmark`) |
| `make benchmark` | a cold and a repeated `make size`, timed, and the line of the cold gm/ID table sweep | about 1.9 min |
| `make check-size` | runs `walts size --check` of every cell on the committed table, which writes no generated file and fails when sizing would change one | about 1.7 min cold, 9 s with the run records of a `make size` |
| `make predict` | sizes the core and the OTA, netlists and compares WALTS's predicted I_PTAT, V_CTAT, V_PTAT and OTA DC gain with ngspice at tt, 1.8 V and 27 C, and the predicted I_PTAT with the closed loop of `bgr` | about 1.9 min |
| `make card` | runs the `bgr_core` and `bgr` benches on the netlisted schematics in both model views at every locked corner, at the card set's resistor corners and in the ratio case, and fails when an ideal-law error passes 5 C | about 1.8 min |
| `make crossings` | runs the `bgr` and `bgr_startup` benches on the extracted `bgr` at the crossings of process, passives, supply and temperature in both model views, outside `make test` (`doc/bgr.md`); `WORKERS=4` caps the ngspice runs at once | about 2.1 min on 8 workers |
| `make ota-corners` | runs the `bgr_ota` bench on the extracted `bgr_core` and `bgr_ota` at every locked corner and at -40, 27 and 125 C, and prints WALTS's predicted DC gain and phase margin beside it, outside `make test` (`doc/bgr_ota.md`); `WORKERS=4` caps the ngspice runs at once | about 20 s |
| `make guard-ring` | checks with KLayout that the PNP array of `bgr_core` lies inside a closed p+ tap ring on VSS | a few seconds |

The times are wall-clock times on this machine with the layouts and netlists already built, except that of `make test`, which is the whole `.ci/run` of commit 1b36f8f on a clean clone (7 min 58 s, 35.7 core-minutes, 12.1 of them in `signoff run`), apt and the Python environment included.

The plan keeps CI within about 100 core-minutes, so that a 2-core machine ends within the hour. The `.ci/run` of commit 1b36f8f used 35.7 core-minutes. Of the parts that this change added, the sweep of the gm/ID tables in `make check-size` used 295 s of ngspice CPU time (4.9 core-minutes, in the plan's line for the build, sizing check and pytest, with its 20 core-minutes), and `tests/test_walts_gmid_interpolation.py` 43 s (0.7 core-minutes, measured alone in the same clone). `make ota-corners` (97 s of ngspice CPU time) is not part of CI.

`signoff` is the project's sign-off. Only `SIGNOFF PASS` on the last line of `signoff run signoff/tempsens.toml` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and that is today's verdict: the five binding rows of the specification wait for the oscillator and power benches. The project's own rows of `bgr_core`, `bgr_ota` and `bgr` in `signoff/tempsens.toml` are binding too, so a change that loses one fails. The sign-off loads the kit's combined models, in which `res_xhigh_po` has no temperature coefficient, so it cannot judge the design in the view of the kit's model card. `make card` stands in for that, and `signoff/pending` holds a row for it whose reason starts with 'tool:'. A run leaves its results in `build/signoff/tempsens/`:

| File | Contents |
|---|---|
| `spec/table.md` | every row with its worst value and where it occurs |
| `spec/values.csv` | every printed figure at every corner and temperature |
| `report.json` | the verdict, the figures and each check with its items |

## Views

Generated files land in `build/`, which is never committed, with one exception. `walts size spec/tempsens.toml --cell CELL` rewrites `xschem/CELL.sch`, `xschem/CELL.sym` and `layout/CELL_sizes.tcl` of `bgr_core`, `bgr_ota` or `bgr`. These are committed, and each says that `walts size` generated it. A second run on the same table changes none of them, and `make check-size`, part of `make test`, fails when sizing the committed table would change one.

| View | How to open it, from the project root |
|---|---|
| schematic | `xschem --rcfile xschem/xschemrc xschem/bgr_core.sch` (without the project's rc file the kit's symbols, the PNP among them, are missing) |
| layout in Magic | `cd build/layout && magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc bgr_core.mag` |
| layout in KLayout | `klayout build/layout/bgr_core.gds` |
| netlist | `build/xschem/bgr_core.spice`, and the extracted one in `build/signoff/tempsens/netlists/bgr_core.spice` |

## WALTS

Every cell of WALTS is one module in `src/walts/`, named after the cell and kept beside its schematic, its generator in `layout/`, its bench in `benches/` and its rows in `signoff/tempsens.toml`. The module names the tables of `spec/tempsens.toml` that it reads (its own first) and the netlists of other cells that it needs, and it holds the sizing, the writers of the schematic, the symbol and the sizes file, and a reader of that sizes file. `walts.cells.CELLS` lists the cells in sizing order, and both `walts size spec/tempsens.toml --cell CELL` and `make size` go through it (the Makefile's `CELLS` holds the same list, and a test compares the two). `cli.py`, `schematic.py` and `layout.py` hold only the command line, the xschem sheet with the kit's device symbols, and the sizes-file format, and name no cell. A new cell is therefore a module, an entry in both lists and the size target's prerequisites.

| Cell | Tables | Netlists it needs | Parts of the sizing |
|---|---|---|---|
| `bgr_core` | `[bgr_core]` | none | `resistors.py` (R1 segments, the R_P mix over both views, the resistor rows), the mirror in `bgr_core.py` |
| `bgr_ota` | `[bgr_ota]`, `[bgr_core]` | `build/extracted/bgr_core.spice` | `core_load.py` (the extracted core as the OTA's load), `ota_headroom.py`, `ota_response.py` (loop response and compensation), `ota_gain.py` (least DC gain) |
| `bgr` | `[bgr]`, `[bgr_core]` | `build/extracted/bgr_core.spice`, `build/xschem/bgr_ota.spice` | header and start-up in `bgr.py` |

`walts size --netlist CELL=PATH` reads a needed netlist from another path. Each sizing prints its sizes and writes them to `build/walts/size/CELL.md`.

`bgr_core` chooses the R_P mix from ngspice sweeps in both model views (`libs.tech/combined` and `libs.tech/ngspice`) at every corner, and the summary gives the ideal-law error of each. `bgr_ota` is sized for the mirror gate of the extracted `bgr_core`. It reads gm/ID tables of four MOSFETs at tt, ss and ff and at -40, 27 and 125 C from `build/walts/gmid/`, or sweeps them there when the cache is missing or when the sweep settings, a sweep deck or a model file that a corner's deck loads has changed. The tables hold each device against L, V_SB, V_DS and V_GS, and the sizing reads every OTA device at its own V_DS. It accepts a size only when the headroom of the input pair's tail and drain and of the output at the lowest and highest VG holds at every locked corner, and it fails when the sign-off row `bgr_ota_gain` holds less gain than the error budget asks for. `bgr` is sized for the `[bgr]` table's header drop at the budget's active current, and its start-up chain so that the least copy of the core current beats its highest current by the table's margin at every locked corner and temperature.

`walts predict spec/tempsens.toml --netlist build/xschem/bgr_core.spice` is the prediction check, which fails when I_PTAT or V_PTAT is more than 10 % or V_CTAT more than 10 mV away from the simulation. With `--ota-netlist build/xschem/bgr_ota.spice` it also compares the OTA's predicted DC gain at both input levels with the `bgr_ota` bench on the schematics, within 4 dB, and with `--bgr-netlist build/xschem/bgr.spice` the predicted I_PTAT with the closed loop of the `bgr` bench, within 10 %. `walts card --netlist build/xschem/bgr_core.spice` is the card check behind `make card`, `walts crossings --netlist build/extracted/bgr.spice` the study behind `make crossings`, and `walts ota-corners` the comparison behind `make ota-corners`, which prints WALTS's predicted DC gain and phase margin of `bgr_ota` beside its bench on the extracted cells at every locked corner and temperature.

Each command runs its sweeps on a pool of workers, one ngspice thread each, and prints a whole line as each ngspice run starts and another, with the count of runs done and to do (`card 7/60` and the run folder), as each ends. Every run has a folder of its own, and a list of runs in which two share a folder is refused before any starts.

### Run cache

Every ngspice run keeps its result in its own run folder, together with a record (`run.json`) that holds the key of the run and the SHA-256 of every file that the run left there. The key is a SHA-256 over the ngspice executable, the `.spiceinit`, the run name, the deck, the extra files and the content of every file that the deck loads through `.lib` and `.include`, nested loads included. A run whose key is unchanged and whose folder is exactly as the run left it is not repeated, and its line reads `reused` in place of `ngspice`, so a second `make size` on an unchanged table runs no deck. A folder with an edited, missing or added file, or with a damaged record, is run again after a `rerun` line that gives the reason, and a failed run writes no record. Files that ngspice reads by other means (its spinit script, code models and shared libraries) are not in the key, so the run folders under `build/` must be deleted after ngspice is reinstalled.

`make benchmark` deletes the run folders and the gm/ID tables of the sizing, runs `make size` (cold) and then runs it again (repeated), with the layouts and the `bgr_core` extraction already built, and prints the line of the cold table sweep from the cold run's log. `make benchmark` on commit 1b36f8f in a clean clone after its `.ci/run` (8 CPUs, load average 3.29 at the start) gave:

| Step | Wall time | CPU time |
|---|---|---|
| cold `make size`, 75 ngspice runs | 102.4 s | 491.8 s user, 20.7 s system |
| its sweep of the gm/ID tables, 36 of those runs | 47.9 s | 295 s of ngspice |
| repeated `make size`, no ngspice run | 9.0 s | 10.6 s user, 1.8 s system |

The cold `make size` stays within the 2 minutes on 8 cores that it is held to. The tables hold about 6 times the points of the earlier ones at one V_DS, which took 75.2 s cold and 7.2 s repeated on commit ceef551, with load average 1.16.

A missing or garbled table, or a value outside the range that the sizing can serve, stops either command with an error that names the file, the line and the key, before any simulation runs, and then nothing is written. A garbled netlist or swept gm/ID table stops them with an error that names the file and the line, and so does an instance with `m` or `mult` other than 1, because the readers count instances. A missing ngspice, a failed ngspice run or a wrong kit under `PDK_ROOT` stops them too.

## Faults

Each fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project.

| Fault | Patch | Caught by |
|---|---|---|
| `ln8_as_8` | ln(8) replaced by 8 in WALTS | `make predict` fails on I_PTAT, V_CTAT, V_PTAT and the closed-loop I_PTAT of `bgr` |
| `no_pnp_guard_ring` | guard ring around the PNP array deleted from the generator | `make guard-ring` fails |
| `no_startup` | start-up devices removed from the `bgr` schematic writer and layout generator | the binding row `bgr_startup` fails (the core stays at zero current) |
| `ota_vdsat_least` | the OTA sizing takes the smaller of the strong- and weak-inversion saturation voltages | `make check-size` fails, because the sizing takes 12 input-pair fingers a side where the committed files hold 16 |
