# bgr_core

`bgr_core` is the part of the bandgap that sets I_PTAT, V_CTAT and V_PTAT. Q1 is one `pnp_05v5_W3p40L3p40` unit and Q2 is eight separate units of the same device, placed as a 3x3 common-centroid array with Q1 in the centre. The OTA of `bgr_ota` (next cell) holds VCTAT and VR1 equal through the mirror gate VG, so that V_T ln(8) stands across R1 and

    I_PTAT = V_T ln(8) / R1

flows in every mirror branch. A copy of I_PTAT through R_P gives V_PTAT. R1 is a string of `res_xhigh_po` segments. R_P mixes `res_xhigh_po` with `res_high_po`, whose positive temperature coefficient offsets the fall of R1 in the kit's model card, so that the oscillator's law holds in both model views (see "Resistor temperature coefficient" in the WALTS temperature sensor architecture).

All figures on this page come from the `.ci/run` of the change that wrote it, on a clean clone on 2026-12-25, unless a line names another run.

## Sizes

`walts size spec/tempsens.toml --cell bgr_core` writes the sizes into `xschem/bgr_core.sch` and `layout/bgr_core_sizes.tcl`, and its summary into `build/walts/size/bgr_core.md`.

| Part | Size |
|---|---|
| Q1, Q2 | 1 and 8 units of `pnp_05v5_W3p40L3p40`, each its own instance |
| R1 | 4 segments of `res_xhigh_po_0p69`, W = 0.69 um, L = 2.13 um, 26.87 kOhm at tt and 27 C |
| R_P | 8 segments of `res_xhigh_po_0p69` and 140 of `res_high_po_0p69`, all W = 0.69 um, L = 2.13 um, K = R_P / R1 = 9.967 at tt and 27 C (flat view) |
| Resistor array | two rows of 78 bars, each row with a dummy at both ends; four units, each one R1 segment among 2 `res_xhigh_po` and 35 `res_high_po` segments of R_P; the second row is the first reversed, so every kind of segment has its centroid in the middle |
| Mirror | six branches (VCTAT, VR1, ITA, ITB, VPTAT, IBIAS), each four `pfet_01v8` fingers of W = 2 um, L = 12 um, each its own instance |
| Mirror array | two rows of 12 fingers with a dummy at both ends; each row is symmetric about its middle, and the pairs VCTAT/VR1, ITA/ITB and VPTAT/IBIAS sit side by side and swap places in the second row |
| Power-down pull-up | `pfet_01v8`, W = 1 um, L = 1 um, from VG to VDDI, on while PWRUP is low |

WALTS takes the R1 target from V_T ln(8) / I_PTAT at the table's temperature. The segment length comes from a straight-line fit of segment resistance against L (ngspice at the core current, tt, 27 C), and the R1 segment count is the least one for which one `res_xhigh_po` segment of R_P moves K by 0.25 or less. The mirror finger width sets 2 I_D / g_m of a branch to 0.32 V at 2 uA, read from an ngspice sweep of the pfet at L = 12 um.

### The R_P mix

WALTS sweeps one segment of each candidate material (`res_xhigh_po`, `res_high_po` and `res_generic_nd`, at L and 2 L) and one PNP unit over temperature, in one ngspice run for each model view and corner. The flat view is `libs.tech/combined`, which the sign-off loads and whose `res_xhigh_po` has no temperature coefficient. The card view is `libs.tech/ngspice`, which applies tc1 = -1.47e-3 and tc2 = 2.7e-6 of the model card. The corners are tt, ss, ff, ss with low passives and ff with high passives in both views, and the card set's resistor corners ll, hh, hl and lh. A corner that a set has no section for is composed from its transistor, resistor and capacitor files, as the set's own sections are.

At each temperature WALTS solves the core with an ideal amplifier (V_BE of Q1 at I minus V_BE of a Q2 unit at I/8 equals I R1), and for each R_P string it forms f ~ I_PTAT / (V_CTAT + V_PTAT). The two-point error is the largest distance between the temperature read off the 25 and 85 C line and the true one, over -40, -15, 0, 25, 40, 60, 85, 105 and 125 C. WALTS tries both second materials and every mix in steps of four segments of each material, keeps the strings whose V_PTAT stays at or below 0.95 V at every view, corner and temperature, and takes the one with the least worst error. Among strings within 0.2 C of the best it takes the one with the least error in the ratio case (the second material's sheet moved by plus and minus 16 % against `res_xhigh_po`, tt, design review R18), then the one with fewer segments. The ratio case moves by 16 % the part of a segment's resistance that grows with L, which WALTS takes as R(2 L) - R(L) and `make card` moves by lengthening the second material's segments by 1.16 or 0.84. For the flat `res_high_po`, whose body runs over L + 0.247 um, that is 14 % of its sheet.

| R_P string | K | Worst at the corners | Ratio case | Highest V_PTAT |
|---|---|---|---|---|
| 12 `res_xhigh_po`, 132 `res_high_po` (least worst at the corners) | 10.512 | 1.86 C, card ll | 2.79 C, flat +16 % | 0.945 V |
| 8 `res_xhigh_po`, 140 `res_high_po` (chosen) | 9.967 | 1.94 C, card ll | 2.50 C, card +16 % | 0.916 V |
| 24 `res_xhigh_po`, 276 `res_generic_nd` (best of that material) | 9.714 | 2.63 C, card lh | 3.19 C, flat +16 % | 0.844 V |

These come from the sweeps of `walts size` on this change, with every candidate listed by a scratch script that is not in the repository. The chosen string is 0.08 C worse than the least worst at the corners and 0.29 C better in the ratio case. The review of the plan found 1.96 C at best with 40 % `res_high_po` at K = 11.45. WALTS's best reaches 1.86 C with about 70 % of R_P in `res_high_po`.

| Corner or case | WALTS flat | WALTS card | Bench flat | Bench card |
|---|---|---|---|---|
| tt_1v8 | 1.13 C | 1.56 C | 1.14 C | 1.52 C |
| tt_1v7 | 1.13 C | 1.56 C | 1.13 C | 1.50 C |
| tt_1v9 | 1.13 C | 1.56 C | 1.14 C | 1.52 C |
| ss_1v7 | 1.04 C | 1.59 C | 1.00 C | 1.54 C |
| ss_1v9 | 1.04 C | 1.59 C | 1.01 C | 1.57 C |
| ff_1v7 | 1.40 C | 1.53 C | 1.32 C | 1.48 C |
| ff_1v9 | 1.40 C | 1.53 C | 1.33 C | 1.50 C |
| ss_rclow_1v7 | 1.08 C | 1.82 C | 1.04 C | 1.84 C |
| ff_rchigh_1v9 | 1.22 C | 1.83 C | 1.19 C | 1.78 C |
| ll | not run | 1.94 C | 1.21 C | 1.96 C |
| hh | not run | 1.84 C | 1.04 C | 1.78 C |
| hl | not run | 1.84 C | 1.04 C | 1.78 C |
| lh | not run | 1.94 C | 1.21 C | 1.96 C |
| tt, `res_high_po` sheet +16 % | 2.50 C | 2.50 C | 2.49 C | 2.49 C |
| tt, `res_high_po` sheet -16 % | 0.35 C | 2.41 C | 0.33 C | 2.52 C |

The WALTS columns come from `walts size` in `make test` and the bench columns from `make card` in the same run. The bench figures of the two ratio rows come from `make card` on the working tree of commit 60ce5d7, where each sign runs in a folder of its own (`bgr_core_flat_tt_sheet_+16`, `bgr_core_flat_tt_sheet_-16` and their card twins). Before that commit both signs ran at once in one shared folder, so either could have read the other's output, and the shared-folder run had printed the same four figures. The bench runs the `bgr_core` bench on the netlisted schematic, so its figures hold the real mirror and an amplifier of gain 1e6, and they sit within 0.1 C of WALTS's ideal core. The worst at the corners is 1.96 C in the card view at ll and lh (-40 C), within the 2.0 C law line of the error budget. The ratio case is printed and not held to that line: 2.49 C flat (+16 %) and 2.52 C card (-16 %) on the bench. `make card` fails when any error passes 5 C.

### Hand comparison of the two views

One 2.13 um segment of each material carrying 2 uA (`tests/cases/res_segment_views.sp`, run by pytest in both views at tt) is compared with a hand calculation from the model files. The body of each segment carries the tc1 and tc2 of its card. The contacts carry none, with two exceptions. The heads of the flat `res_xhigh_po` keep tc1 = -4.3e-4 and tc2 = -1.3e-5, which take 0.47 % off at 125 C. The end of the card `res_high_po` carries a voltage polynomial in min(|V| - 1.7 V, 0.3 V) whose terms scale with temperature, and at a few mV across the segment it is evaluated far from where it was fitted. It raises the end by about 29 % and makes the card segment much flatter than its body (+1.1 % at 125 C against +4.5 % flat). The pytest holds each ratio R(T) / R(27 C) within 0.2 % of the hand value, which a factor of 2 in tc1 (2.3 % or more) or a swapped sign (4.6 % or more) breaks.

| View, material | Simulated -40 / 27 / 125 C (ohm) | Simulated ratio | Hand ratio |
|---|---|---|---|
| flat `res_xhigh_po` | 6711.7 / 6716.5 / 6684.8 | 0.99929 / 1 / 0.99528 | 1, within 0.6 % (heads only) |
| flat `res_high_po` | 1497.0 / 1528.9 / 1597.7 | 0.97912 / 1 / 1.04501 | 0.97912 / 1 / 1.04501 |
| card `res_xhigh_po` | 7260.0 / 6577.2 / 5847.9 | 1.10382 / 1 / 0.88912 | 1.10383 / 1 / 0.88912 |
| card `res_high_po` | 1552.7 / 1550.7 / 1568.5 | 1.00126 / 1 / 1.01147 | 1.00126 / 1 / 1.01147 |

In the card view R1 falls by 19.5 % from -40 to 125 C (design review R20). The figures are from the pytest run of this change.

## Bench

`benches/bgr_core.sp` closes the loop with a linear amplifier of gain 1e6 from VR1 and VCTAT to VG, and holds ITA, ITB and IBIAS at 0.6 V, the middle of a ramp. Each run makes these points, in this order:

| Point | Condition | Figures |
|---|---|---|
| power-down | PWRUP low, VDDI held at the supply, amplifier output opened, VCTAT and VR1 held at 0.6 V | current from VDDI, VG |
| active | PWRUP high | I_PTAT at ITA, the R1-branch current, V_CTAT, V_PTAT, the loop offset, VG |
| compliance | ITA at 0.9 V, the top of the highest ramp | ITA current and its fall from the 0.6 V value |
| law | dc sweep of temperature from -40 to 125 C in 5 C steps | `law_err2pt_c` over the nine points of the plan, the highest V_PTAT of those points, ITB / ITA - 1 at -40 C |

The R1-branch current is read as eight times the current of a replica Q2 unit that the bench holds at V(E2). `signoff run` notes this replica as a kit device that is in no layout. The loop offset is (V(VR1) - V(VCTAT)) over the dV_BE across R1, which is the error that the bench amplifier leaves in I_PTAT. The deck runs with gmin at 1e-15, so the leakage at the power-down point is not floored by gmin.

The deck holds several measures against convergence, each found on a run that failed without it. The amplifier reaches VG through 1 Meg and two clamp diodes on their own supply, because an unclamped output let some points land on a false root with VG near -650 V. A nodeset puts VG in the middle of its range for the first iterations, because without it about one mismatch sample in ten landed on a false root at one temperature or overflowed the resistor models on a Newton step. The power-down point comes first, from a cold start, and holds VCTAT and VR1 at 0.6 V, because at -40 C only gmin held them and the operating point fell back on a transient op. Each later group starts after a `reset`, which undoes the alters. reltol is 1e-5, so the sweep's points agree with single operating points to 1e-5. WALTS runs ngspice with `ngbehavior=hsa`, as the sign-off does, and counts a fall-back on a transient op as a failed run.

## Prediction check

`make predict` compares WALTS's predicted I_PTAT, V_CTAT and V_PTAT with ngspice on the netlisted schematic at tt, 1.8 V and 27 C, through the same bench. The check fails when I_PTAT differs by more than 10 %, V_CTAT by more than 10 mV or V_PTAT by more than 10 %. A factor of 2 in the current moves I_PTAT and V_PTAT by 50 % and V_CTAT by V_T ln(2) = 17.9 mV, so every figure fails. V_PTAT is predicted as the predicted I_PTAT times R_P, with each segment of the netlisted R_P string read from WALTS's flat tt sweep. The check refuses a netlist whose R1 string, R_P segment length or Q2 unit count differs from the sizes of the table.

| Figure | Predicted | Simulated | Difference |
|---|---|---|---|
| I_PTAT | 2.002 uA | 2.0279 uA | +1.29 % |
| V_CTAT | 0.69777 V | 0.69810 V | +0.33 mV |
| V_PTAT | 0.53608 V | 0.54307 V | +1.30 % |

The simulated current is above the prediction for two reasons. The deck `tests/cases/pnp_delta_vbe.sp` (run by pytest at tt and 27 C) puts one PNP unit at 2 uA beside one at 0.25 uA and reads a V_BE difference of 54.45 mV, 1.2 % above the V_T ln(8) = 53.78 mV that the prediction assumes. Its current gains of 14.4 and 13.6 explain only 0.1 mV of that. V_PTAT follows the current, with the same 1.3 %.

## Extracted cell

The figures below come from the bench `bgr_core` on the extracted netlist in `signoff run signoff/tempsens.toml`, read from the run logs under `build/signoff/tempsens/spec/bgr_core/`. Every project row of `bgr_core` is met, and each is binding.

| Corner | I_PTAT -40 C (uA) | I_PTAT 27 C (uA) | I_PTAT 125 C (uA) | V_CTAT -40 C (V) | V_CTAT 27 C (V) | V_CTAT 125 C (V) |
|---|---|---|---|---|---|---|
| tt_1v8 | 1.5754 | 2.0279 | 2.7085 | 0.8133 | 0.6981 | 0.5194 |
| tt_1v7 | 1.5754 | 2.0279 | 2.7084 | 0.8133 | 0.6981 | 0.5194 |
| tt_1v9 | 1.5753 | 2.0278 | 2.7085 | 0.8133 | 0.6981 | 0.5194 |
| ss_1v7 | 1.5757 | 2.0282 | 2.7087 | 0.8138 | 0.6985 | 0.5197 |
| ss_1v9 | 1.5756 | 2.0281 | 2.7088 | 0.8138 | 0.6985 | 0.5197 |
| ff_1v7 | 1.5752 | 2.0276 | 2.7081 | 0.8129 | 0.6977 | 0.5191 |
| ff_1v9 | 1.5751 | 2.0276 | 2.7082 | 0.8129 | 0.6977 | 0.5191 |
| ss_rclow_1v7 | 1.8517 | 2.3842 | 3.1861 | 0.8136 | 0.6982 | 0.5194 |
| ff_rchigh_1v9 | 1.3710 | 1.7643 | 2.3554 | 0.8130 | 0.6979 | 0.5192 |

The ratio of I_PTAT at 125 C to I_PTAT at -40 C is 1.72 at tt_1v8, close to that of an ideal PTAT current (398.15 K / 233.15 K = 1.71), because `res_xhigh_po` is flat over temperature in the combined models that the sign-off loads. The resistor corners move I_PTAT by +17.6 % and -13.0 % at 27 C, and the transistor corners and the supply move it by less than 0.1 %. The loop offset stays between 0.0006 and 0.0014 % at every corner and temperature, within the 0.01 % that the bench must reach.

### Law, V_PTAT and mismatch

| Corner | law_err2pt_c (C) | Highest V_PTAT (V) |
|---|---|---|
| tt_1v8 | 1.135 | 0.7504 |
| tt_1v7 | 1.132 | 0.7503 |
| tt_1v9 | 1.138 | 0.7504 |
| ss_1v7 | 1.004 | 0.7414 |
| ss_1v9 | 1.013 | 0.7414 |
| ff_1v7 | 1.323 | 0.7596 |
| ff_1v9 | 1.329 | 0.7597 |
| ss_rclow_1v7 | 1.041 | 0.7470 |
| ff_rchigh_1v9 | 1.190 | 0.7517 |

These are the flat view on the extracted cell, and they agree with the bench on the netlisted schematic (`make card`, flat column) to 0.01 C. The project's binding rows `bgr_core_law` and `bgr_core_vptat_max` hold the law error at 2.0 C or less and V_PTAT at 0.95 V or less at every corner.

Twenty mismatch samples at tt_1v8 give a sigma of ITB / ITA of 0.796 % (mean +0.11 %, from -1.59 to +1.42 %), within the 1 % of the row `bgr_core_mirror_sigma`. The highest V_PTAT of any sample is 0.779 V, and the law error of the samples lies between 0.80 and 1.69 C. Two earlier mirrors were run the same way: one finger of W = 4 um, L = 2 um per branch gave about 4 % in the review (R13), and four fingers of W = 2 um, L = 8 um gave 1.059 %. Four fingers of 2/12 um reach 0.796 % with the same drain area, so the power-down current did not grow.

### Mirror compliance and VG

The ITA current falls by 0.07 to 0.10 % when its output rises from 0.6 to 0.9 V, within the 1 % of the row `bgr_core_ita_compliance`. VG is the voltage that the OTA of `bgr_ota` must deliver. The long mirror needs a larger V_SG, so VG falls to 0.326 V at ss_rclow_1v7 and -40 C.

| Corner | Fall -40 C (%) | 27 C | 125 C | VG -40 C (V) | 27 C | 125 C |
|---|---|---|---|---|---|---|
| tt_1v8 | 0.091 | 0.080 | 0.076 | 0.459 | 0.497 | 0.551 |
| tt_1v7 | 0.098 | 0.089 | 0.091 | 0.359 | 0.397 | 0.451 |
| tt_1v9 | 0.086 | 0.074 | 0.067 | 0.559 | 0.597 | 0.651 |
| ss_1v7 | 0.098 | 0.089 | 0.092 | 0.346 | 0.383 | 0.436 |
| ss_1v9 | 0.087 | 0.074 | 0.067 | 0.546 | 0.583 | 0.636 |
| ff_1v7 | 0.097 | 0.088 | 0.091 | 0.372 | 0.411 | 0.467 |
| ff_1v9 | 0.086 | 0.073 | 0.067 | 0.572 | 0.611 | 0.667 |
| ss_rclow_1v7 | 0.095 | 0.088 | 0.096 | 0.326 | 0.356 | 0.399 |
| ff_rchigh_1v9 | 0.089 | 0.076 | 0.068 | 0.588 | 0.632 | 0.695 |

### Power-down current

With PWRUP low, VDDI held at the supply and the branch outputs at 0.6 V, the cell draws less than 1 pA at -40 and 27 C and 0.452 to 0.453 nA at 125 C, at every corner. The largest is 0.4527 nA, within the 0.5 nA of the row `bgr_core_pd_current`. The figure is the leakage of the 24 mirror drains, and it is 2.2 times the 0.20 nA of the single-finger mirror. At 27 C and 1.7 V the figure reads about -0.65 pA, a solver residue at the fA level. In the sensor this cell sits behind the power-down header of `bgr`, so this current is an upper bound of its share. The extracted netlist holds no n-well to substrate diode, so the mirror well's own leakage is not in this figure.

| Corner | -40 C (pA) | 27 C (pA) | 125 C (nA) |
|---|---|---|---|
| tt_1v8 | 0.22 | 0.25 | 0.4525 |
| tt_1v7 | 0.11 | -0.65 | 0.4516 |
| tt_1v9 | 0.42 | 0.45 | 0.4527 |
| ss_1v7 | 0.12 | -0.68 | 0.4515 |
| ss_1v9 | 0.44 | 0.47 | 0.4527 |
| ff_1v7 | 0.11 | -0.62 | 0.4524 |
| ff_1v9 | 0.40 | 0.43 | 0.4527 |
| ss_rclow_1v7 | 0.12 | 0.15 | 0.4524 |
| ff_rchigh_1v9 | 0.40 | 0.43 | 0.4527 |

## Layout

`layout/bgr_core.tcl` draws the cell with the kit's device generators from the sizes file and writes `build/layout/bgr_core.gds`. The PNP array sits inside a closed p+ tap ring on VSS, and the resistor array inside its own tap ring, joined to the first on metal1. The resistor rows lie 1.3 um apart, because at 1.0 um the kit's resistor marker layers of a `res_xhigh_po` bar and a `res_high_po` bar that meet corner to corner across the gap broke the rules `rpm.1a` and `urpm.1a`. The R1 and R_P strings run along the top row from the left and back along the bottom row from the right, in the order of `res_rows`, and LVS compares the order of the materials along R_P.

The mirror lies above both, in one n-well, as two rows of fingers with a VDDI tap on the outer side of each. The gate lines of both rows and one metal3 track per branch run in the channel between the rows, and each drain reaches its track through a metal2 stub and a via2. Drains face right in the bottom row and left in the top row, so that the stubs of the two rows never share a column. Every port is labelled in the top cell, the six branch nets on their metal3 tracks. The cell measures 184.7 by 37.5 um, 6926.3 um2 (the figure `bgr_core.area_um2` of `signoff run`), against 1411.4 um2 with one R_P material and one finger per branch. The mirror, at 12 um gate length, sets the width.

The generator refuses sizes that it cannot draw: an unknown letter or model, rows of unequal length, letter counts that differ from the sizes file, or a mirror row that is not symmetric.

`layout/check_guard_ring.py` (KLayout) fails unless the PNP array is enclosed by a closed p+ tap ring connected to the net labelled VSS. `make guard-ring` runs it on the built layout.
