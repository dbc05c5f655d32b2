# bgr_core

`bgr_core` is the part of the bandgap that sets I_PTAT, V_CTAT and V_PTAT. Q1 is one `pnp_05v5_W3p40L3p40` unit and Q2 is eight separate units of the same device, placed as a 3x3 common-centroid array with Q1 in the centre. The OTA of `bgr_ota` (next cell) holds VCTAT and VR1 equal through the mirror gate VG, so that V_T ln(8) stands across R1 and

    I_PTAT = V_T ln(8) / R1

flows in every mirror branch. A copy of I_PTAT through R_P = K R1 gives V_PTAT.

All figures on this page come from the `.ci/run` of the change that wrote it, on a clean clone on 2026-12-25, unless a line names another run.

## Sizes

`walts size spec/tempsens.toml` writes the sizes into `xschem/bgr_core.sch` and `layout/bgr_core_sizes.tcl`, and its summary into `build/walts/size/summary.md`.

| Part | Size |
|---|---|
| Q1, Q2 | 1 and 8 units of `pnp_05v5_W3p40L3p40`, each its own instance |
| R1 | 4 segments of `res_xhigh_po_0p69`, W = 0.69 um, L = 2.13 um, 26.87 kOhm at tt and 27 C |
| R_P | 46 segments of the same size, so K = 11.5 in steps of 0.25 |
| Resistor array | 50 segments and a dummy at each end, in two rows, R1 segments spread among the R_P segments |
| Mirror | six branches (VCTAT, VR1, ITA, ITB, VPTAT, IBIAS) of `pfet_01v8`, W = 4 um, L = 2 um, with a dummy at each end |
| Power-down pull-up | `pfet_01v8`, W = 1 um, L = 1 um, from VG to VDDI, on while PWRUP is low |

WALTS takes the R1 target from V_T ln(8) / I_PTAT at the table's temperature. The segment length comes from a straight-line fit of segment resistance against L (ngspice at the core current, tt, 27 C), and the R1 segment count is the least one for which one R_P segment moves K by 0.25 or less. The mirror width sets 2 I_D / g_m to 0.19 V at 2 uA, read from an ngspice sweep of the pfet at L = 2 um.

The table's values must lie in the ranges that the sizing can serve (for example 0.5 to 10 uA for I_PTAT, -40 to 125 C for the sizing temperature and 0.1 to 0.5 V for the mirror overdrive), and `walts` refuses any other value, naming the file, the line and the key, before it runs ngspice.

## Bench

`benches/bgr_core.sp` closes the loop with a linear amplifier of gain 1e6 from VR1 and VCTAT to VG, and holds ITA, ITB and IBIAS at 0.6 V, the middle of a ramp. Each run makes three operating points:

| Point | Condition | Figures |
|---|---|---|
| active | PWRUP high | I_PTAT at ITA, the R1-branch current, V_CTAT, V_PTAT, the loop offset |
| compliance | ITA at 0.9 V, the top of the highest ramp | ITA current and its fall from the 0.6 V value |
| power-down | PWRUP low, VDDI held at the supply, amplifier output opened | current from VDDI, VG |

The R1-branch current is read as eight times the current of a replica Q2 unit that the bench holds at V(E2). `signoff run` notes this replica as a kit device that is in no layout. The loop offset is (V(VR1) - V(VCTAT)) over the dV_BE across R1, which is the error that the bench amplifier leaves in I_PTAT. The review of the first cell read 0.2 to 0.5 % with the earlier gain of 2000. The whole deck runs with gmin at 1e-15, so the leakage at the power-down point is not floored by gmin.

## Prediction check

`make predict` compares WALTS's predicted I_PTAT and V_CTAT with ngspice on the netlisted schematic at tt, 1.8 V and 27 C, through the same bench. The check fails when I_PTAT differs by more than 10 % or V_CTAT by more than 10 mV. A factor of 2 in the current moves I_PTAT by 50 % and V_CTAT by V_T ln(2) = 17.9 mV, so both figures fail. It also fails when either figure is not a finite number, and it refuses a netlist whose R1 string or Q2 unit count differs from the sizes of the table.

| Figure | Predicted | Simulated | Difference |
|---|---|---|---|
| I_PTAT | 2.002 uA | 2.0302 uA | +1.41 % |
| V_CTAT | 0.69777 V | 0.69810 V | +0.32 mV |

The simulated current is above the prediction for two reasons. The deck `tests/cases/pnp_delta_vbe.sp` (run by pytest at tt and 27 C) puts one PNP unit at 2 uA beside one at 0.25 uA and reads a V_BE difference of 54.45 mV, 1.2 % above the V_T ln(8) = 53.78 mV that the prediction assumes. Its current gains of 14.4 and 13.6 explain only 0.1 mV of that. The ITA copy, held at 0.6 V, also carries 0.14 % more than the R1 branch at 27 C (2.0302 against 2.0274 uA in the extracted cell at tt_1v8), because the VR1 branch sits at 0.70 V and so has less source-drain voltage.

## Extracted cell

The figures below come from the bench `bgr_core` on the extracted netlist in `signoff run signoff/tempsens.toml`, read from the run logs under `build/signoff/tempsens/spec/bgr_core/`. Mismatch was not simulated.

| Corner | I_PTAT -40 C (uA) | I_PTAT 27 C (uA) | I_PTAT 125 C (uA) | V_CTAT -40 C (V) | V_CTAT 27 C (V) | V_CTAT 125 C (V) |
|---|---|---|---|---|---|---|
| tt_1v8 | 1.5796 | 2.0302 | 2.7061 | 0.8133 | 0.6981 | 0.5194 |
| tt_1v7 | 1.5800 | 2.0304 | 2.7058 | 0.8133 | 0.6981 | 0.5194 |
| tt_1v9 | 1.5793 | 2.0300 | 2.7063 | 0.8133 | 0.6981 | 0.5194 |
| ss_1v7 | 1.5802 | 2.0307 | 2.7062 | 0.8138 | 0.6985 | 0.5197 |
| ss_1v9 | 1.5795 | 2.0303 | 2.7066 | 0.8138 | 0.6985 | 0.5197 |
| ff_1v7 | 1.5798 | 2.0302 | 2.7054 | 0.8129 | 0.6977 | 0.5191 |
| ff_1v9 | 1.5791 | 2.0298 | 2.7059 | 0.8129 | 0.6977 | 0.5191 |
| ss_rclow_1v7 | 1.8569 | 2.3871 | 3.1830 | 0.8136 | 0.6982 | 0.5194 |
| ff_rchigh_1v9 | 1.3745 | 1.7662 | 2.3535 | 0.8130 | 0.6979 | 0.5192 |

The ratio of I_PTAT at 125 C to I_PTAT at -40 C is 1.71 at tt_1v8, as for an ideal PTAT current (398.15 K / 233.15 K = 1.71), because `res_xhigh_po` is flat over temperature in the kit's combined models, which the sign-off loads. The kit's model card gives it tc1 = -1.47e-3 and tc2 = 2.7e-6, and the kit's `libs.tech/ngspice` model set applies them. The deck `tests/cases/res_segment_views.sp`, run once with each model set at tt, reads one 2.13 um segment with 1 V across as 6641, 6646 and 6614 ohm at -40, 27 and 125 C in the combined set, and 7278, 6596 and 5867 ohm in `libs.tech/ngspice`. In that view the segment falls by 19 % over the range and I_PTAT rises faster than PTAT. The section "Resistor temperature coefficient" of the architecture (WALTS temperature sensor architecture) sets out how R_P is to be mixed from two materials so that the sensor holds in both views, and the issue on the resistor temperature coefficient builds it.

The resistor corners move I_PTAT by +17.6 % and -13.0 % at 27 C, and the transistor corners and the supply move it by less than 0.2 %. V_CTAT hardly moves with the corner, because it is one PNP V_BE. The loop offset stays between 0.0008 and 0.0016 % at every corner and temperature, within the 0.01 % that the bench must reach.

### Mirror compliance

The ITA current falls by 0.42 to 0.53 % when its output rises from 0.6 to 0.9 V. The largest fall is at ff_1v7 and 125 C, from 2.7054 to 2.6911 uA (0.528 %). The project's stretch row holds it at 1 % or less at every corner.

| Corner | ITA at 0.9 V, -40 C (uA) | 27 C | 125 C | Fall -40 C (%) | 27 C | 125 C |
|---|---|---|---|---|---|---|
| tt_1v8 | 1.5720 | 2.0208 | 2.6934 | 0.479 | 0.461 | 0.468 |
| tt_1v7 | 1.5718 | 2.0202 | 2.6917 | 0.519 | 0.506 | 0.521 |
| tt_1v9 | 1.5722 | 2.0214 | 2.6947 | 0.446 | 0.426 | 0.426 |
| ss_1v7 | 1.5721 | 2.0205 | 2.6923 | 0.511 | 0.498 | 0.515 |
| ss_1v9 | 1.5725 | 2.0217 | 2.6953 | 0.438 | 0.419 | 0.420 |
| ff_1v7 | 1.5715 | 2.0198 | 2.6911 | 0.528 | 0.513 | 0.528 |
| ff_1v9 | 1.5719 | 2.0210 | 2.6942 | 0.453 | 0.433 | 0.432 |
| ss_rclow_1v7 | 1.8475 | 2.3753 | 3.1665 | 0.507 | 0.498 | 0.520 |
| ff_rchigh_1v9 | 1.3682 | 1.7585 | 2.3433 | 0.460 | 0.437 | 0.433 |

### Power-down current

With PWRUP low and VDDI held at the supply, the cell draws 0.14 to 0.58 pA at -40 and 27 C and 0.201 to 0.202 nA at 125 C, at every corner. The largest is 0.2016 nA at ss_1v9 and 125 C. The project's stretch row holds it at 0.5 nA or less, the leakage budget of the whole sensor. VG sits at the supply at every corner, so every mirror branch is off. In the sensor this cell sits behind the power-down header of `bgr`, so this current is an upper bound of its share. The extracted netlist holds no n-well to substrate diode, so the mirror well's own leakage is not in this figure.

| Corner | -40 C (pA) | 27 C (pA) | 125 C (nA) |
|---|---|---|---|
| tt_1v8 | 0.22 | 0.32 | 0.201 |
| tt_1v7 | 0.14 | 0.20 | 0.201 |
| tt_1v9 | 0.40 | 0.56 | 0.202 |
| ss_1v7 | 0.15 | 0.20 | 0.201 |
| ss_1v9 | 0.41 | 0.58 | 0.202 |
| ff_1v7 | 0.14 | 0.19 | 0.201 |
| ff_1v9 | 0.38 | 0.54 | 0.202 |
| ss_rclow_1v7 | 0.15 | 0.20 | 0.201 |
| ff_rchigh_1v9 | 0.38 | 0.54 | 0.202 |

## Layout

`layout/bgr_core.tcl` draws the cell with the kit's device generators from the sizes file and writes `build/layout/bgr_core.gds`. The PNP array sits inside a closed p+ tap ring on VSS, and the resistor array inside its own tap ring, joined to the first on metal1. The mirror sits in one n-well whose tap is the VDDI line. Every port is labelled on metal1 or metal2 in the top cell. The cell measures 1411.4 um2 (the figure `bgr_core.area_um2` of `signoff run`).

`layout/check_guard_ring.py` (KLayout) fails unless the PNP array is enclosed by a closed p+ tap ring connected to the net labelled VSS. `make guard-ring` runs it on the built layout.
