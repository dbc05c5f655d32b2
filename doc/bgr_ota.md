# bgr_ota

`bgr_ota` is the amplifier that closes the bandgap loop. It holds VR1 equal to VCTAT by driving the gate VG of the `bgr_core` mirror, so that V_T ln(8) stands across R1. It is a two-stage Miller OTA with an `nfet_01v8_lvt` input pair, a PMOS mirror load, a PMOS common-source output stage and a nulling resistor in series with the Miller capacitor. Its bias is the IBIAS branch of `bgr_core`, a copy of I_PTAT, so every current in the OTA is PTAT and the gm of the weak-inversion devices stays nearly flat over temperature. The cell sits on VDD_INT behind the power-down header of `bgr`.

All figures on this page come from the `.ci/run` of commit 3a4fbfd on a clean clone on 2026-12-25, unless a line names another run. The `.ci/run` of commit ec417c2, which changed only input checks and tests, printed the same figures.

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
| M1, M2 | `nfet_01v8_lvt` | 4 / 1 um | 16 each, ABBA, a dummy at each end | input pair, M1 on INN, M2 on INP |
| MB, MT, M7 | `nfet_01v8` | 4.75 / 4 um | 2, 1, 2, in the row M7 MB MT MB M7, dummies at the ends | bias diode on IBIAS, tail (1 uA at 27 C), output sink (2 uA) |
| M3, M4 | `pfet_01v8` | 5.77 / 4 um | 2 each, M3 M4 M4 M3 | mirror load, M3 the diode on Y |
| M6 | `pfet_01v8` | 5.77 / 4 um | 8, four on each side of the load | output device, gate on X |
| RZ | `res_xhigh_po_0p69` | L = 2.13 um | 14 in series, 94.0 kOhm | nulling resistor from X to CZ |
| CC | `cap_mim_m3_1` | 24 x 24 um | 3 in parallel, 3.50 pF | Miller capacitor, top plate on CZ, bottom plate on OUT |
| MPX, MPY, MPT, MPO | `pfet_01v8` | 1 / 1 um | 1 each | pull X, Y, TAIL and OUT to VDDI while PWRUP is low |
| MNB | `nfet_01v8` | 1 / 1 um | 1 | pulls IBIAS to VSS while PWRUP is low |
| MIP, MIN | `pfet_01v8`, `nfet_01v8` | 1 / 1 um | 1 each | PWRUP inverter, PWRUPB |

M6 runs at the current density of M3 and M4, so X sits at the diode voltage of the load and the systematic offset is small. The mirror load, the output stage and the bias devices are 4 um long for gain and matching. The input pair is 1 um long and wide enough to stay in weak inversion (64 um a side).

## Sizing

`make size` runs `walts size spec/tempsens.toml --cell bgr_core`, builds the `bgr_core` layout, extracts it with `signoff extract signoff/tempsens.toml bgr_core` and then runs `walts size spec/tempsens.toml --cell bgr_ota`, which reads that extracted netlist. The second command writes `xschem/bgr_ota.sch`, `xschem/bgr_ota.sym` and `layout/bgr_ota_sizes.tcl`, and its summary into `build/walts/size/bgr_ota.md` and `bgr_ota.json`. The `[bgr_ota]` table of `spec/tempsens.toml` holds the currents, lengths, gm/ID targets, the headroom margin, the phase-margin aim and the finite-gain budget.

### gm/ID tables

WALTS sweeps `nfet_01v8_lvt`, `nfet_01v8`, `pfet_01v8` and `pfet_01v8_lvt` in ngspice on the combined model set that the sign-off loads, one finger of W = 4 um, at tt, ss and ff and at -40, 27 and 125 C. Each table holds gm/ID, drain current, g_ds and C_gg per um of width against V_GS from 0 to 1.8 V in 10 mV steps, at V_DS = 0.9 V, for L from 0.5 to 16 um in half-octave steps and V_SB from 0 to 0.7 V. C_gg is the model's intrinsic cgg plus the two overlap capacitances, which matches the gate's AC admittance to 1 %. Each device and corner is one ngspice run, and the twelve runs share a pool of workers. The tables are cached in `build/walts/gmid/` under the name of the model file and a hash of the sweep settings, so a changed setting sweeps anew. Look-ups interpolate with SciPy's `RegularGridInterpolator`, in log L and in the log of the per-width quantities that span decades. A look-up outside the table, or at another corner or temperature, fails with a message that names the device and the variable.

The half-octave length grid was chosen because the kit's length bins meet at 0.5, 1, 2, 4 and 8 um and the models bend inside each bin, so an octave grid left gm/ID up to 9.6 % off between lengths. The pytest `tests/test_walts_gmid.py` compares look-ups with direct ngspice operating points between grid points:

| Device and bias | gm/ID, table against ngspice | Current density, table against ngspice |
|---|---|---|
| `nfet_01v8_lvt`, tt, 27 C, L = 1.5 um, V_GS = 0.355 V, V_SB = 0.15 V | -0.09 % | -0.24 % |
| `pfet_01v8`, ss, -40 C, L = 3 um, V_SG = 1.275 V, V_BS = 0.25 V | -0.02 % | -0.36 % |

Between lengths, scripts that are not in the repository found current density up to 6 to 10 % off for the pfets near L = 0.6 um in deep subthreshold, and gm/ID up to 8.6 % off for `nfet_01v8_lvt` above V_GS = 1.2 V between 2 and 2.8 um, where the model itself jumps. g_ds is only rough between lengths (8 to 43 %). The OTA uses none of those regions except through g_ds.

### Operating points and the VG load

WALTS reads from the extracted `bgr_core` its R1 and R_P strings, every mirror finger whose gate is VG and the wiring capacitance of VG (0.139 pF). It sweeps the core's resistors and PNP at the five transistor and passive corners and solves the core with an ideal amplifier, as for `bgr_core`. At each of the nine locked corners and at -40, 27 and 125 C this gives I_PTAT, V_CTAT and V_PTAT, VG as the supply less the mirror's V_SG at I_PTAT, and the VG load as the C_gg of the 24 mirror fingers plus the wiring. The load is 3.11 to 3.25 pF. At tt and 27 C, without wiring, the tables give 3.044 pF and an ngspice AC run of the schematic's VG gives 3.065 pF (-0.7 %, pytest `test_walts_ota.py`). Against the `bgr_ota` bench on the extracted cells, WALTS places the tail node at 0.1349 V (tt_1v8, 27 C, 0.49 V input) where the bench reads 0.1334 V, and at 0.1811 V (ss_rclow_1v7, 125 C) where it reads 0.1791 V. WALTS's VG sits 21 to 23 mV below the bench's at those two points, because the tables hold V_DS at 0.9 V and the mirror runs at V_SD = 1.1 to 1.4 V.

### Headroom

WALTS accepts a size only when every headroom check holds at every locked corner and at -40, 27 and 125 C (design review R4 and R14). A saturation voltage is 2 / (gm/ID), and never below 4 V_T. Every check adds the table's margin of 50 mV.

| Check | Available | Needed | Least spare |
|---|---|---|---|
| tail | lowest V_CTAT of any corner at that temperature, less the pair's V_GS at its own corner with the source above the body | tail saturation voltage + margin | 0.206 V for 0.203 V at ss_rclow_1v7, 125 C |
| pair | VDDI less the load's V_SG, less the tail node at the highest V_CTAT | pair saturation voltage + margin | 0.183 V for 0.130 V at ff_1v7, -40 C |
| output low | VG | sink saturation voltage + margin | 0.307 V for 0.143 V at ss_rclow_1v7, -40 C |
| output high | VDDI less VG | output device saturation voltage + margin | 1.233 V for 0.207 V at ff_rchigh_1v9, 125 C |

The pair starts at the finger count for gm/ID = 24 at tt and 27 C, and WALTS adds fingers two at a time until every check holds. The tail check sets the pair at 16 fingers a side. `tests/test_walts_ota.py` holds each check just inside and just past its limit, moved from either side.

### Compensation and least gain

WALTS predicts the open-loop response from the node equations of X, CZ and OUT, with the mirror's pole and zero and the VG load, at every corner, temperature and input level, using the nulling resistor and the MIM capacitance of each corner's own passives. It takes the least Miller capacitance, in whole square MIM units up to 30 um, for which some count of resistor segments gives every point at least the aim of 78 degrees, and among those counts the one with the largest least margin. The aim stands above the 60 degrees of the row because the layout adds capacitance and the prediction is up to 7 degrees optimistic (below). With the passives of the typical corner at every point and an aim of 70 degrees, the first sizing reached only 62.5 degrees at ss_rclow_1v7 on the schematic.

The least DC gain comes from the error budget. VR1 sits (VG - VG0) / A away from VCTAT, VG0 being where the output rests at zero input, anywhere from 0 V to the supply. WALTS adds that error to dV_BE in the law f ~ I_PTAT / (V_CTAT + V_PTAT) at every locked corner, with VG over temperature from a parabola through its three points, and takes the largest change of the temperature read off the 25 and 85 C line. At 70 dB that change is 0.018 C, within the 0.1 C of the 0.5 C budget of OTA offset and mirror mismatch that the table gives to the finite gain, so the least gain is the floor of 70 dB. `walts size` fails when the sign-off row `bgr_ota_gain` holds less than the derived figure.

| Predicted, open loop with the VG load | Least | Where |
|---|---|---|
| DC gain | 84.8 dB | ff_rchigh_1v9, 125 C, input 0.49 V |
| Unity-gain frequency | 690 kHz | ff_rchigh_1v9, -40 C, input 0.49 V |
| Phase margin | 80.9 deg | ss_rclow_1v7, -40 C, input 0.84 V |

Against the extracted cells in `signoff run`, the predicted DC gain is 0.4 to 6.3 dB high. It is furthest off at ss_rclow_1v7, -40 C and 0.84 V (86.1 dB against 79.7 dB), where the output sink runs at V_DS = 0.33 V and the tables give its g_ds at 0.9 V. The predicted phase margin is 1.0 to 7.3 degrees high.

In the cold `make size` of `make benchmark` on commit ceef551 (8 cores, wall clock, README), `walts size --cell bgr_ota` took 26.9 s with the gm/ID tables swept anew and `bgr_core` took 32.2 s. In the repeated `make size` of the same run, with every ngspice run reused and the tables read from the cache, they took 3.1 s and 2.0 s.

### Prediction check

`make predict` runs the `bgr_ota` bench on the netlisted schematics of both cells at tt, 1.8 V and 27 C and compares the DC gain at each input level with WALTS's prediction. It fails when they differ by more than 4 dB. A factor of 2 in gain is 6 dB.

| Input | Predicted | Simulated | Difference |
|---|---|---|---|
| 0.49 V | 85.34 dB | 83.71 dB | -1.63 dB |
| 0.84 V | 85.54 dB | 82.44 dB | -3.11 dB |

## Power-down

With PWRUP low, MPO holds OUT at VDDI, which keeps the `bgr_core` mirror off beside the core's own pull-up. MPX, MPY and MPT hold X, Y and TAIL at VDDI, so the input pair has no drain-source voltage whatever its inputs, and MNB pulls IBIAS to VSS, which turns off the tail and the sink. Every node is driven, and no device of minimum length lies between the supplies. An earlier version pulled TAIL to VSS, which left the input pair with its full drain voltage and read 15.4 nA at ff and 125 C. One with TAIL left to the pair's leakage did not converge at -40 C with gmin at 1e-15.

The bench measures the power-down current from VDDI held at the supply, with gmin at 1e-15. It is 0.13 pA at -40 C, about 1 pA at 27 C and 3.06 to 3.11 nA at 125 C at every corner. At 125 C it is the junction leakage of the input pair's drains and sources. In `bgr` the header opens in power-down, so this current is not drawn from VDD_1V8.

## Layout

`layout/bgr_ota.tcl` draws the cell from `layout/bgr_ota_sizes.tcl` with the kit's device generators, and shares its helper procedures with `bgr_core` through `layout/common.tcl`. From the top down it holds the PMOS row with the PMOS switches and an n-well tap on VDDI, a wiring channel, a p+ guard ring on VSS around the input-pair row, a second channel, the bias row with the NMOS switches and the resistor meander, and the MIM array at the bottom. X and Y take the tracks next to the pair and stay apart from OUT. The metal4 that joins the top plates runs only over the MIM array, and OUT reaches the bottom plates from the side. Every port is labelled on metal in the top cell.

The cell is 4638 um2. It passes the kit's KLayout DRC deck and Magic's full rules, LVS and extraction in `signoff run`, with 507.5 fF of wiring capacitance. The coupling of CZ to OUT under the MIM (about 0.09 fF per um2 of MIM) adds about 4.5 % to the Miller capacitance.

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
| `bgr_ota_gain` | at least 70 dB | 79.74 dB | ss_rclow_1v7, -40 C |
| `bgr_ota_phase_margin` | at least 60 degrees | 74.96 deg | ss_rclow_1v7, 27 C |
| `bgr_ota_pd_output` | within 50 mV | -10.7 uV | tt_1v7, 27 C |

| Corner | DC gain (dB) | Unity-gain frequency (kHz) | Phase margin (deg) | Power-down current at -40 / 27 / 125 C (nA) |
|---|---|---|---|---|
| tt_1v8 | 82.2 to 83.8 | 677 to 952 | 81.5 to 85.2 | 0.00013 / 0.0009 / 3.08 |
| tt_1v7 | 79.9 to 82.6 | 667 to 941 | 81.6 to 85.1 | 0.00013 / 0.00089 / 3.08 |
| tt_1v9 | 83.3 to 84.6 | 686 to 961 | 81.5 to 85.3 | 0.00013 / 0.00091 / 3.08 |
| ss_1v7 | 80.1 to 82.5 | 611 to 930 | 81.5 to 86.4 | 0.00013 / 0.00071 / 3.06 |
| ss_1v9 | 83.4 to 84.7 | 631 to 949 | 81.5 to 86.7 | 0.00013 / 0.00073 / 3.06 |
| ff_1v7 | 79.7 to 82.6 | 699 to 952 | 81.7 to 84.6 | 0.00013 / 0.0012 / 3.11 |
| ff_1v9 | 83.2 to 84.6 | 718 to 973 | 81.6 to 84.7 | 0.00013 / 0.0012 / 3.11 |
| ss_rclow_1v7 | 79.7 to 82.3 | 731 to 1094 | 75.0 to 80.5 | 0.00013 / 0.00071 / 3.06 |
| ff_rchigh_1v9 | 83.2 to 84.5 | 604 to 848 | 87.3 to 90.5 | 0.00013 / 0.0012 / 3.11 |

The gain is lowest at 1.7 V and -40 C, where VG is lowest and the sink has the least drain voltage. The phase margin is lowest with low passives, where I_PTAT is 18 % higher and the Miller capacitor and nulling resistor are smaller. The loop of the whole bandgap, with the core's own transfer from VG to VR1 - VCTAT, is judged with `bgr`.
