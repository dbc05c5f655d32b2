# WALTS temperature sensor

WALTS is a nanoamp temperature sensor for an always-on sensor hub on SKY130, and the Python tool that sizes it from its specification table and takes it to extracted sign-off.

The sensor turns temperature into the frequency of a square wave. A bandgap core with a 1:8 pair of `pnp_05v5` devices sets I_PTAT = V_T ln(8)/R1, with R1 in `res_xhigh_po`. Mirror copies of I_PTAT charge two timing capacitors in a ping-pong oscillator, one against V_CTAT and one against V_PTAT = I_PTAT R_P, and a toggle latch set and reset by two comparators gives the output. The hub powers the sensor for about 51 us in every 100 ms sample period, so leakage and on-time set the average current.

| Port | Direction | Description |
|---|---|---|
| VDD_1V8 | supply | 1.7 to 1.9 V |
| VSS | ground | substrate and ground |
| PWRUP_1V8 | input | high to run, low for power-down |
| OSC_TEMP_1V8 | output | square wave whose frequency rises with temperature, held low in power-down |

The specification is `signoff/tempsens.limits.toml`, a copy of the locked table, and the items that are not built or not met yet are listed in `signoff/pending`.

## Cells

| Cell | State |
|---|---|
| `bgr_core` | schematic written by WALTS, layout from a Magic generator, DRC, LVS and extraction in `signoff run` |
| `bgr_ota`, `bgr`, `cmp`, `relax`, `tempsens`, `sar_cdac`, `sar_cmp` | not built yet |

`bgr_core` holds Q1 and eight separate Q2 units of `pnp_05v5_W3p40L3p40` in a 3x3 common-centroid array inside a p+ guard ring on VSS, R1 and R_P as interdigitated strings of equal `res_xhigh_po_0p69` segments with a dummy at each end, and the long-channel PMOS mirror with its power-down pull-up.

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

## Use

| Command | What it does |
|---|---|
| `make` | sizes the cells with WALTS, netlists the schematics, builds the layouts and runs the sign-off |
| `make test` | netlists every schematic, builds every layout, runs pytest and the prediction check, then `signoff run signoff/tempsens.toml` |
| `make predict` | sizes, netlists and compares WALTS's predicted I_PTAT and V_CTAT with ngspice at tt, 1.8 V and 27 C |
| `make guard-ring` | checks with KLayout that the PNP array of `bgr_core` lies inside a closed p+ tap ring on VSS |

Everything generated lands in `build/`, which is never committed.

## WALTS

WALTS is installed with `pip install -e .` and gives the command `walts` (Python 3.11). `walts size spec/tempsens.toml` rewrites `xschem/bgr_core.sch`, `xschem/bgr_core.sym` and `layout/bgr_core_sizes.tcl`, and a second run on the same table changes none of them. A missing or garbled table stops it with an error that names the file and the key, and then it writes nothing. `walts predict spec/tempsens.toml --netlist build/xschem/bgr_core.spice` is the prediction check, which fails when I_PTAT is more than 10 % or V_CTAT more than 10 mV away from the simulation. The sizes, the prediction and the extracted figures of `bgr_core` are in `doc/bgr_core.md`.

## Faults

Each fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project.

| Fault | Patch | Caught by |
|---|---|---|
| `ln8_as_8` | ln(8) replaced by 8 in WALTS | `make predict` fails on I_PTAT and V_CTAT |
| `no_pnp_guard_ring` | guard ring around the PNP array deleted from the generator | `make guard-ring` fails |

## Tools

The project needs these tools on PATH: `signoff`, `ngspice`, `xschem`, `magic`, `netgen` and `klayout`, with the SKY130 kit under `$PDK_ROOT` and a Python that has the `klayout` module in `$PYTHON_EXE`. `.ci/run` installs the Debian and Python packages that the flow uses and calls `make test`.

`signoff` is the project's sign-off. Only `SIGNOFF PASS` on the last line of `signoff run signoff/tempsens.toml` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
