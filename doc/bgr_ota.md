# bgr_ota

`bgr_ota` is the amplifier that closes the bandgap loop. It holds VR1 equal to VCTAT by driving the gate VG of the `bgr_core` mirror, so that V_T ln(8) stands across R1. It is a two-stage Miller OTA with an `nfet_01v8_lvt` input pair, a PMOS mirror load, a PMOS common-source output stage and a nulling resistor in series with the Miller capacitor. Its bias is the IBIAS branch of `bgr_core`, a copy of I_PTAT, so every current in the OTA is PTAT and the gm of the weak-inversion devices stays nearly flat over temperature. The cell sits on VDD_INT behind the power-down header of `bgr`.

All figures on this page come from the `.ci/run` of commit 1b36f8f on a clean clone on 2026-12-25, and from `make ota-corners`, `make benchmark` and pytest with `-s` in the same clone afterwards, unless a line names another run.

| Port | Description |
|---|---|
| VDDI | supply and n-well, VDD_INT behind the header |
| VSS | ground and substrate |
| PWRUP | high to run, low for power-down |
| IBIAS | bias current in, from the IBIAS branch of `bgr_core` |
| INP | non-inverting input, to VR1 |
| INN | inverting input, to VCTAT |
| OUT | output, to the mirror gate VG |

A rise of VR1 above VCTAT raises VG and lowers the core current, which is the negative feedback of the loop.

## Circuit

| Device | Kind | Size (one finger) | Fingers | Role |
|---|---|---|---|---|
| M1, M2 | `nfet_01v8_lvt` | 4 / 1 um | 18 each, ABBA, a dummy at each end | input pair, M1 on INN, M2 on INP |
| MB, MT, M7 | `nfet_01v8` | 4.75 / 4 um | 2, 1, 2, in the row M7 MB MT MB M7, dummies at the ends | bias diode on IBIAS, tail (1 uA at 27 C), output sink (2 uA) |
| M3, M4 | `pfet_01v8` | 5.83 / 4 um | 2 each, M3 M4 M4 M3 | mirror load, M3 the diode on Y |
| M6 | `pfet_01v8` | 5.83 / 4 um | 8, four on each side of the load | output device, gate on X |
| RZ | `res_xhigh_po_0p69` | L = 2.13 um | 14 in series, 94.0 kOhm | nulling resistor from X to CZ |
| CC | `cap_mim_m3_1` | 24 x 24 um | 3 in parallel, 3.50 pF | Miller capacitor, top plate on CZ, bottom plate on OUT |
| MPX, MPY, MPT, MPO | `pfet_01v8` | 1 / 1 um | 1 each | pull X, Y, TAIL and OUT to VDDI while PWRUP is low |
| MNB | `nfet_01v8` | 1 / 1 um | 1 | pulls IBIAS to VSS while PWRUP is low |
| MIP, MIN | `pfet_01v8`, `nfet_01v8` | 1 / 1 um | 1 each | PWRUP inverter, PWRUPB |

M6 runs at the current density of M3 and M4, so X sits at the diode voltage of the load and the systematic offset is small. The mirror load, the output stage and the bias devices are 4 um long for gain and matching. The input pair is 1 um long and wide enough to stay in weak inversion (72 um a side).

## Sizing

`make size` runs `walts size spec/tempsens.toml --cell bgr_core`, builds the `bgr_core` layout, extracts it with `signoff extract signoff/tempsens.toml bgr_core` and then runs `walts size spec/tempsens.toml --cell bgr_ota`, which reads that extracted netlist. The second command writes `xschem/bgr_ota.sch`, `xschem/bgr_ota.sym` and `layout/bgr_ota_sizes.tcl`, and its summary into `build/walts/size/bgr_ota.md` and `bgr_ota.json`. The `[bgr_ota]` table of `spec/tempsens.toml` holds the currents, lengths, gm/ID targets, the headroom margin, the phase-margin aim and the finite-gain budget.

### gm/ID tables

WALTS sweeps `nfet_01v8_lvt`, `nfet_01v8`, `pfet_01v8` and `pfet_01v8_lvt` in ngspice on the combined model set that the sign-off loads, one finger of W = 4 um, at tt, ss and ff and at -40, 27 and 125 C. Each table holds gm/ID, drain current, g_ds, C_gg and the drain-gate transcapacitance C_dg per um of width against four axes:

| Axis | Grid |
|---|---|
| L | 0.5, 0.6, 0.7, 0.85, 1, 1.25, 1.5, 1.75, 2, 2.5, 3, 4, 5.5, 8, 11 and 16 um |
| V_SB | 0 to 0.8 V in 0.2 V steps |
| V_DS | 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.8, 1, 1.2, 1.5 and 1.8 V |
| V_GS | 0 to 1.8 V in 20 mV steps |

C_gg is the model's intrinsic cgg plus the two overlap capacitances, which matches the gate's AC admittance to 1 %. C_dg is the model's cdg less the drain overlap, which is what an AC run of one device reads: the drain current of a device in saturation is (gm + s C_dg) v_gs, with C_dg negative. Each device, corner and temperature is one ngspice run, which loads the corner once and sweeps V_GS at each V_DS of the grid, and the 36 runs share a pool of workers. The tables are cached in `build/walts/gmid/` under the name of the model file and a hash of the sweep settings, the sweep decks and every model file that a corner's deck loads, so a change to any of them sweeps anew.

The kit's models are binned in L. At W = 4 um the four devices change bin at 1, 2, 4 and 8 um, and `pfet_01v8_lvt` at 1.5 um as well. The models nearly meet at a bin edge but kink there, and they bend inside a bin, most of all below 1 um. Dense ngspice sweeps outside the repository, run while the grid was chosen, found the earlier half-octave grid 6 to 11 % off in current density there (`pfet_01v8` and `pfet_01v8_lvt` in subthreshold, `nfet_01v8` in its off state), and a step of 0.04 % at 2 um for `nfet_01v8_lvt` at tt and 27 C. Every bin edge is therefore a grid point, a pytest reads the bins of each device from the model file and holds them to the grid, and a look-up takes a cubic in log L through the neighbouring grid points of the bin that holds its L. Along V_DS it takes a cubic through the neighbouring points too, because g_ds falls by decades near the saturation edge, where the same sweeps found a straight line between points of the grid up to 24 % off. Along V_SB and V_GS it is linear, in the log of the quantities that span decades. A look-up outside the table fails with a message that names the device, the variable, the axis and the range.

`tests/test_walts_gmid_interpolation.py` is the check of the interpolation against a second simulation. It sweeps every device directly in ngspice at three lengths between grid points (0.55, 2.2 and 13 um), at V_DS of 0.35 and 0.9 V, V_SB of 0 and 0.3 V and V_GS on odd 10 mV steps, all between grid points, at every corner and temperature of the tables. It judges every point from 1e-11 A/um, two decades below the least current density that the project draws, up to a gm/ID of 5 /V, in saturation, where V_DS is at least the saturation voltage of the headroom checks plus their 50 mV. The limits are 3 % in current density and gm/ID and 10 % in g_ds. Every one of the twelve cases holds:

| Device | Worst current density | Worst gm/ID | Worst g_ds |
|---|---|---|---|
| `nfet_01v8_lvt` | +1.46 % (0.55 um, ss, -40 C) | -0.69 % (2.2 um, ff, 125 C) | +5.23 % (13 um, ss, 125 C) |
| `nfet_01v8` | +2.11 % (0.55 um, ff, -40 C) | +0.92 % (2.2 um, ff, -40 C) | +4.85 % (13 um, ss, 125 C) |
| `pfet_01v8` | -1.57 % (2.2 um, ff, -40 C) | -1.39 % (2.2 um, ff, -40 C) | -4.72 % (0.55 um, ff, -40 C) |
| `pfet_01v8_lvt` | -1.53 % (13 um, ss, -40 C) | -1.25 % (13 um, ff, -40 C) | -1.82 % (13 um, ss, -40 C) |

Each case judges 1104 to 1423 points. The test also holds that a table with every current 5 % high fails the comparison. Two single operating points in `tests/test_walts_gmid.py` read -0.17 % in gm/ID and +0.19 % in current density for `nfet_01v8_lvt` (tt, 27 C, L = 1.4 um, V_GS = 0.355 V, V_DS = 0.7 V, V_SB = 0.15 V) and -0.14 % and -1.15 % for `pfet_01v8` (ss, -40 C, L = 3.3 um, V_SG = 1.275 V, V_SD = 0.45 V, V_BS = 0.25 V).

The tables are drawn at W = 4 um and scaled by width. The kit's `pfet_01v8` also changes with width: at L = 4 um a finger of 5.77 um carries 16 to 32 % less current per um than one of 4 um at the same V_SG, with 20 to 36 % less g_ds per um, and the 2 um fingers of the `bgr_core` mirror carry more. The tables do not follow this, so the load and output fingers of 5.83 um and the VG of the mirror carry that error into the sizing. With this error in them, the gain predictions below read 0.07 to 0.63 dB low.

### Operating points and the VG load

WALTS reads from the extracted `bgr_core` its R1 and R_P strings, every mirror finger whose gate is VG and the wiring capacitance of VG (0.139 pF). It sweeps the core's resistors and PNP at the five transistor and passive corners and solves the core with an ideal amplifier, as for `bgr_core`. At each of the nine locked corners and at -40, 27 and 125 C this gives I_PTAT, V_CTAT and V_PTAT, VG as the supply less the mirror's V_SG at I_PTAT with its drain at VCTAT, and the VG load as the C_gg of the 24 mirror fingers at that V_SD plus the wiring. The load is 3.10 to 3.25 pF. At tt and 27 C, without wiring, the tables give 3.042 pF and an ngspice AC run of the schematic's VG gives 3.065 pF (-0.77 %, pytest `test_walts_ota.py`). The same run, with VG at the tables' V_SG for 2 uA, reads 2.306 uA in ITA, which is the width effect above.

Every OTA device is read at its own V_DS. M3 and MB are diodes, whose V_DS is their V_GS. M6 runs from VDDI to VG and M7 from VG to VSS. X sits where M6 carries its current, so M4 has M6's V_SG across it. The pair's source, the tail node, solves V_S = V_in - V_GS(V_S) with V_SB = V_S and its drain on X. The tail is a copy of the bias diode at its current density, so its saturation voltage is the diode's, read in saturation.

### Headroom

WALTS accepts a size only when every headroom check holds at every locked corner and at -40, 27 and 125 C (design review R4 and R14). A saturation voltage is 2 / (gm/ID), and never below 4 V_T. Every check adds the table's margin of 50 mV.

| Check | Available | Needed | Least spare |
|---|---|---|---|
| tail | lowest V_CTAT of any corner at that temperature, less the pair's V_GS at its own corner with the source above the body | saturation voltage of the bias diode + margin | 0.206 V for 0.203 V at ss_rclow_1v7, 125 C |
| pair | VDDI less the load's V_SG, less the tail node at the highest V_CTAT | pair saturation voltage + margin | 0.189 V for 0.130 V at ff_1v7, -40 C |
| output low | VG | sink saturation voltage + margin | 0.307 V for 0.143 V at ss_rclow_1v7, -40 C |
| output high | VDDI less VG | output device saturation voltage + margin | 1.232 V for 0.207 V at ff_rchigh_1v9, 125 C |

The pair starts at the finger count for gm/ID = 24 at tt and 27 C, and WALTS adds fingers two at a time until every check holds. The tail check sets the pair at 18 fingers a side. With the tail read at a fixed V_DS of 0.9 V it had set 16, and with the diode read at its own V_DS 16 fingers miss the check by a few millivolts. `tests/test_walts_ota.py` holds each check just inside and just past its limit, moved from either side.

### Compensation and least gain

WALTS predicts the open-loop response from the node equations of X, CZ and OUT, with the mirror's pole and zero and the VG load, at every corner, temperature and input level, using the nulling resistor and the MIM capacitance of each corner's own passives. Each transconductance carries its drain-gate transcapacitance, gm + s C_dg, which puts right-half-plane zeros at gm / |C_dg|. An injection study on the schematic at tt, 1.8 V and 27 C found them by measurement: with X and OUT held at AC ground in turn, M6 passed (gm - s 247 fF) from X to OUT and M4 (gm - s 60 fF) from Y to X, as the model's cdg less the overlap gives. Without them the prediction read 2.2 to 8.2 degrees high against the extracted cells. It takes the least Miller capacitance, in whole square MIM units up to 30 um, for which some count of resistor segments gives every point at least the aim of 72 degrees, and among those counts the one with the largest least margin.

The aim stands 12 degrees above the 60 degrees of the row, for the layout's capacitance and the model error below. It was 78 degrees while the prediction read up to 7 degrees high. With the transcapacitances in and the aim left at 78, WALTS took 4 units of 22 um (3.93 pF). In `make test` on the working tree before commit 1b36f8f, the `bgr` benches with that OTA then missed `bgr_startup` at tt_1v8 and -40 C (30.5 us against 20 us) and found the zero-current state at ff_rchigh_1v9 and -40 C. The aim of 72 degrees keeps 3 units of 24 um (3.50 pF), with which every `bgr` row holds.

The least DC gain comes from the error budget. VR1 sits (VG - VG0) / A away from VCTAT, VG0 being where the output rests at zero input, anywhere from 0 V to the supply. WALTS adds that error to dV_BE in the law f ~ I_PTAT / (V_CTAT + V_PTAT) at every locked corner, with VG over temperature from a parabola through its three points, and takes the largest change of the temperature read off the 25 and 85 C line. At 70 dB that change is 0.018 C, within the 0.1 C of the 0.5 C budget of OTA offset and mirror mismatch that the table gives to the finite gain, so the least gain is the floor of 70 dB. `walts size` fails when the sign-off row `bgr_ota_gain` holds less than the derived figure.

| Predicted, open loop with the VG load | Least | Where |
|---|---|---|
| DC gain | 79.3 dB | ss_rclow_1v7, 125 C, input 0.84 V |
| Unity-gain frequency | 726 kHz | ff_rchigh_1v9, -40 C, input 0.49 V |
| Phase margin | 74.7 deg | ss_rclow_1v7, 27 C, input 0.84 V |

In the cold `make size` of `make benchmark` (8 cores, wall clock, load average 3.3 at the start), `walts size --cell bgr_ota` took 61.5 s, 47.9 s of it the sweep of the gm/ID tables, and `bgr_core` took 27.2 s. In the repeated `make size` of the same run, with every ngspice run reused and the tables read from the cache, they took 5.8 s and 1.8 s.

### Prediction check

`make predict` runs the `bgr_ota` bench on the netlisted schematics of both cells at tt, 1.8 V and 27 C and compares the DC gain at each input level with WALTS's prediction. It fails when they differ by more than 4 dB. A factor of 2 in gain is 6 dB.

| Input | Predicted | Simulated | Difference |
|---|---|---|---|
| 0.49 V | 83.41 dB | 83.74 dB | +0.33 dB |
| 0.84 V | 82.16 dB | 82.45 dB | +0.29 dB |

## Predictions at every corner

`make ota-corners` runs the `bgr_ota` bench on the extracted `bgr_core` and `bgr_ota` at every locked corner and at -40, 27 and 125 C (27 ngspice runs, 97 s of ngspice CPU time), and prints beside it what `walts size` predicted for the same point. The aim is a gain within 1.5 dB and a margin within 3 degrees. The gain is predicted 0.07 to 0.63 dB low everywhere. The margin is predicted from 4.05 degrees low to 1.54 degrees high: at 0.84 V in within +0.01 to +1.54 degrees, at 0.49 V in within -4.05 to +0.22 degrees. Three points miss the margin aim, all at -40 C and 0.49 V in, and stay listed:

| Corner | Temperature | Input | Margin, WALTS | Margin, bench | Difference |
|---|---|---|---|---|---|
| ss_1v7 | -40 C | 0.49 V | 82.20 deg | 85.41 deg | -3.21 deg |
| ss_1v9 | -40 C | 0.49 V | 81.96 deg | 85.62 deg | -3.66 deg |
| ss_rclow_1v7 | -40 C | 0.49 V | 75.32 deg | 79.36 deg | -4.05 deg |

The prediction is low there, on the safe side. The model follows only part of the margin's change with the input level, which on the schematic at tt and 27 C is 2.6 degrees in the bench and 1 degree in the model, and that part was not traced. The whole table, as the run printed it:

| Corner | Temp (C) | Input (V) | Gain, WALTS (dB) | Gain, bench (dB) | Difference (dB) | Margin, WALTS (deg) | Margin, bench (deg) | Difference (deg) | Aim |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v8 | -40 | 0.49 | 83.48 | 83.81 | -0.34 | 82.02 | 84.21 | -2.19 | met |
| tt_1v8 | -40 | 0.84 | 81.93 | 82.18 | -0.25 | 81.27 | 81.06 | +0.21 | met |
| tt_1v8 | 27 | 0.49 | 83.41 | 83.74 | -0.33 | 82.26 | 83.17 | -0.91 | met |
| tt_1v8 | 27 | 0.84 | 82.16 | 82.45 | -0.29 | 81.25 | 80.58 | +0.67 | met |
| tt_1v8 | 125 | 0.49 | 83.16 | 83.52 | -0.35 | 83.72 | 83.69 | +0.03 | met |
| tt_1v8 | 125 | 0.84 | 82.19 | 82.51 | -0.32 | 82.55 | 81.26 | +1.29 | met |
| tt_1v7 | -40 | 0.49 | 82.18 | 82.59 | -0.41 | 82.14 | 84.07 | -1.93 | met |
| tt_1v7 | -40 | 0.84 | 79.78 | 79.91 | -0.13 | 81.49 | 81.07 | +0.42 | met |
| tt_1v7 | 27 | 0.49 | 82.08 | 82.52 | -0.44 | 82.36 | 83.08 | -0.72 | met |
| tt_1v7 | 27 | 0.84 | 80.21 | 80.52 | -0.31 | 81.42 | 80.65 | +0.77 | met |
| tt_1v7 | 125 | 0.49 | 81.70 | 82.21 | -0.51 | 83.82 | 83.67 | +0.15 | met |
| tt_1v7 | 125 | 0.84 | 80.31 | 80.75 | -0.44 | 82.69 | 81.37 | +1.32 | met |
| tt_1v9 | -40 | 0.49 | 84.34 | 84.66 | -0.32 | 81.91 | 84.34 | -2.43 | met |
| tt_1v9 | -40 | 0.84 | 83.09 | 83.34 | -0.26 | 81.12 | 81.11 | +0.01 | met |
| tt_1v9 | 27 | 0.49 | 84.27 | 84.57 | -0.30 | 82.18 | 83.25 | -1.07 | met |
| tt_1v9 | 27 | 0.84 | 83.26 | 83.53 | -0.27 | 81.14 | 80.57 | +0.57 | met |
| tt_1v9 | 125 | 0.49 | 84.10 | 84.39 | -0.29 | 83.65 | 83.68 | -0.03 | met |
| tt_1v9 | 125 | 0.84 | 83.31 | 83.58 | -0.27 | 82.46 | 81.20 | +1.25 | met |
| ss_1v7 | -40 | 0.49 | 82.12 | 82.54 | -0.42 | 82.20 | 85.41 | -3.21 | miss: margin -3.21 deg |
| ss_1v7 | -40 | 0.84 | 79.89 | 80.05 | -0.16 | 81.54 | 80.95 | +0.59 | met |
| ss_1v7 | 27 | 0.49 | 82.00 | 82.43 | -0.43 | 82.41 | 83.48 | -1.07 | met |
| ss_1v7 | 27 | 0.84 | 80.24 | 80.56 | -0.31 | 81.40 | 80.56 | +0.84 | met |
| ss_1v7 | 125 | 0.49 | 81.55 | 82.05 | -0.51 | 83.82 | 83.78 | +0.05 | met |
| ss_1v7 | 125 | 0.84 | 80.22 | 80.67 | -0.45 | 82.70 | 81.32 | +1.38 | met |
| ss_1v9 | -40 | 0.49 | 84.39 | 84.69 | -0.30 | 81.96 | 85.62 | -3.66 | miss: margin -3.66 deg |
| ss_1v9 | -40 | 0.84 | 83.17 | 83.40 | -0.23 | 81.18 | 81.02 | +0.15 | met |
| ss_1v9 | 27 | 0.49 | 84.31 | 84.58 | -0.28 | 82.23 | 83.64 | -1.41 | met |
| ss_1v9 | 27 | 0.84 | 83.32 | 83.57 | -0.25 | 81.13 | 80.51 | +0.62 | met |
| ss_1v9 | 125 | 0.49 | 84.10 | 84.38 | -0.28 | 83.67 | 83.84 | -0.16 | met |
| ss_1v9 | 125 | 0.84 | 83.34 | 83.60 | -0.26 | 82.46 | 81.17 | +1.29 | met |
| ff_1v7 | -40 | 0.49 | 82.24 | 82.64 | -0.39 | 82.20 | 83.52 | -1.32 | met |
| ff_1v7 | -40 | 0.84 | 79.65 | 79.72 | -0.07 | 81.56 | 81.21 | +0.35 | met |
| ff_1v7 | 27 | 0.49 | 82.15 | 82.59 | -0.44 | 82.35 | 82.91 | -0.56 | met |
| ff_1v7 | 27 | 0.84 | 80.15 | 80.44 | -0.29 | 81.47 | 80.75 | +0.72 | met |
| ff_1v7 | 125 | 0.49 | 81.84 | 82.32 | -0.48 | 83.82 | 83.59 | +0.22 | met |
| ff_1v7 | 125 | 0.84 | 80.37 | 80.77 | -0.40 | 82.70 | 81.44 | +1.26 | met |
| ff_1v9 | -40 | 0.49 | 84.32 | 84.63 | -0.31 | 81.97 | 83.68 | -1.71 | met |
| ff_1v9 | -40 | 0.84 | 83.03 | 83.28 | -0.25 | 81.17 | 81.14 | +0.03 | met |
| ff_1v9 | 27 | 0.49 | 84.25 | 84.55 | -0.30 | 82.18 | 82.96 | -0.79 | met |
| ff_1v9 | 27 | 0.84 | 83.21 | 83.48 | -0.28 | 81.19 | 80.65 | +0.54 | met |
| ff_1v9 | 125 | 0.49 | 84.09 | 84.39 | -0.30 | 83.64 | 83.54 | +0.10 | met |
| ff_1v9 | 125 | 0.84 | 83.27 | 83.55 | -0.28 | 82.46 | 81.25 | +1.21 | met |
| ss_rclow_1v7 | -40 | 0.49 | 81.76 | 82.31 | -0.55 | 75.32 | 79.36 | -4.05 | miss: margin -4.05 deg |
| ss_rclow_1v7 | -40 | 0.84 | 79.47 | 79.74 | -0.27 | 74.73 | 74.30 | +0.43 | met |
| ss_rclow_1v7 | 27 | 0.49 | 81.48 | 82.03 | -0.54 | 75.50 | 77.04 | -1.54 | met |
| ss_rclow_1v7 | 27 | 0.84 | 79.67 | 80.09 | -0.42 | 74.71 | 74.03 | +0.68 | met |
| ss_rclow_1v7 | 125 | 0.49 | 80.63 | 81.26 | -0.63 | 77.04 | 77.26 | -0.21 | met |
| ss_rclow_1v7 | 125 | 0.84 | 79.26 | 79.83 | -0.57 | 76.10 | 74.94 | +1.16 | met |
| ff_rchigh_1v9 | -40 | 0.49 | 84.22 | 84.54 | -0.33 | 88.01 | 89.62 | -1.61 | met |
| ff_rchigh_1v9 | -40 | 0.84 | 82.93 | 83.21 | -0.27 | 87.03 | 86.98 | +0.05 | met |
| ff_rchigh_1v9 | 27 | 0.49 | 84.17 | 84.48 | -0.31 | 88.22 | 88.93 | -0.72 | met |
| ff_rchigh_1v9 | 27 | 0.84 | 83.13 | 83.42 | -0.29 | 87.07 | 86.32 | +0.75 | met |
| ff_rchigh_1v9 | 125 | 0.49 | 84.12 | 84.41 | -0.29 | 89.42 | 89.28 | +0.14 | met |
| ff_rchigh_1v9 | 125 | 0.84 | 83.31 | 83.58 | -0.27 | 88.12 | 86.58 | +1.54 | met |

## Power-down

With PWRUP low, MPO holds OUT at VDDI, which keeps the `bgr_core` mirror off beside the core's own pull-up. MPX, MPY and MPT hold X, Y and TAIL at VDDI, so the input pair has no drain-source voltage whatever its inputs, and MNB pulls IBIAS to VSS, which turns off the tail and the sink. Every node is driven, and no device of minimum length lies between the supplies. An earlier version pulled TAIL to VSS, which left the input pair with its full drain voltage and read 15.4 nA at ff and 125 C. One with TAIL left to the pair's leakage did not converge at -40 C with gmin at 1e-15.

The bench measures the power-down current from VDDI held at the supply, with gmin at 1e-15. It is 0.14 to 0.15 pA at -40 C, 0.76 to 1.2 pA at 27 C and 3.42 to 3.47 nA at 125 C. With 16 pair fingers it was 3.06 to 3.11 nA at 125 C. At 125 C it is the junction leakage of the input pair's drains and sources. In `bgr` the header opens in power-down, so this current is not drawn from VDD_1V8.

## Layout

`layout/bgr_ota.tcl` draws the cell from `layout/bgr_ota_sizes.tcl` with the kit's device generators, and shares its helper procedures with `bgr_core` through `layout/common.tcl`. From the top down it holds the PMOS row with the PMOS switches and an n-well tap on VDDI, a wiring channel, a p+ guard ring on VSS around the input-pair row, a second channel, the bias row with the NMOS switches and the resistor meander, and the MIM array at the bottom. X and Y take the tracks next to the pair and stay apart from OUT. The metal4 that joins the top plates runs only over the MIM array, and OUT reaches the bottom plates from the side. Every port is labelled on metal in the top cell.

The cell is 5069 um2. It passes the kit's KLayout DRC deck and Magic's full rules, LVS and extraction in `signoff run`, with 529.7 fF of wiring capacitance. The coupling of CZ to OUT under the MIM (about 0.09 fF per um2 of MIM) adds about 4.5 % to the Miller capacitance.

## Bench

`benches/bgr_ota.sp` holds three cells. A reference `bgr_core` is closed by a linear amplifier of gain 1e6, as in the `bgr_core` bench, and its IBIAS branch biases the OTA under test. A second `bgr_core` is the load: its mirror gate is the OTA's output, and all its branch outputs are held, so that only its mirror takes part. The OTA has its own supply and PWRUP.

| Point | Condition | Figures |
|---|---|---|
| power-down | both cores and the OTA powered down, VDDO at the supply, inputs at 0.49 V | `ipd_na`, `out_pd_v`, `mirror_vsg_pd_v` |
| open loop, for 0.49 V and then 0.84 V on INN | an operating point with a DC loop that drives INP until the output equals the reference VG; then INP is held at that voltage and an AC source on it gives the open-loop response from 0.1 Hz to 1 GHz | `dc_gain_db` at 0.1 Hz, `ugf_hz`, `phase_margin_deg` (180 degrees plus the phase at the unity-gain frequency, taken from the phase at 0.1 Hz), and `vg_v`, `vg_diff_v`, `tail_v` |

The DC loop stands in for a large inductor and capacitor. With 1e6 H and 1e6 F the AC matrix was so ill-conditioned that the gain curve jumped by 40 dB between points. Each input level starts after a `reset`. The load core's VCTAT and VR1 are held because, left free, a Newton step overflowed its resistor models at 125 C.

## Extracted cell

The rows hold at every locked corner and at -40, 27 and 125 C, at both input levels, on the extracted netlists of both cells.

| Row | Limit | Worst | Where |
|---|---|---|---|
| `bgr_ota_gain` | at least 70 dB | 79.72 dB | ff_1v7, -40 C |
| `bgr_ota_phase_margin` | at least 60 degrees | 74.03 deg | ss_rclow_1v7, 27 C |
| `bgr_ota_pd_output` | within 50 mV | -10.7 uV | tt_1v7, 27 C |

| Corner | DC gain (dB) | Unity-gain frequency (kHz) | Phase margin (deg) | Power-down current at -40 / 27 / 125 C (nA) |
|---|---|---|---|---|
| tt_1v8 | 82.2 to 83.8 | 688 to 957 | 80.6 to 84.2 | 0.00015 / 0.00095 / 3.44 |
| tt_1v7 | 79.9 to 82.6 | 678 to 946 | 80.6 to 84.1 | 0.00014 / 0.00093 / 3.44 |
| tt_1v9 | 83.3 to 84.7 | 697 to 966 | 80.6 to 84.3 | 0.00015 / 0.00096 / 3.44 |
| ss_1v7 | 80.1 to 82.5 | 625 to 934 | 80.6 to 85.4 | 0.00014 / 0.00076 / 3.42 |
| ss_1v9 | 83.4 to 84.7 | 646 to 954 | 80.5 to 85.6 | 0.00015 / 0.00078 / 3.42 |
| ff_1v7 | 79.7 to 82.6 | 708 to 957 | 80.8 to 83.6 | 0.00014 / 0.0012 / 3.47 |
| ff_1v9 | 83.3 to 84.6 | 728 to 978 | 80.6 to 83.7 | 0.00015 / 0.0012 / 3.47 |
| ss_rclow_1v7 | 79.7 to 82.3 | 749 to 1098 | 74.0 to 79.4 | 0.00014 / 0.00076 / 3.42 |
| ff_rchigh_1v9 | 83.2 to 84.5 | 612 to 853 | 86.3 to 89.6 | 0.00015 / 0.0012 / 3.47 |

The gain is lowest at 1.7 V and -40 C, where VG is lowest and the sink has the least drain voltage. The phase margin is lowest with low passives, where I_PTAT is 18 % higher and the Miller capacitor and nulling resistor are smaller. The loop of the whole bandgap, with the core's own transfer from VG to VR1 - VCTAT, is judged with `bgr`.
