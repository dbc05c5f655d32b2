# bgr_core

`bgr_core` is the part of the bandgap that sets I_PTAT, V_CTAT and V_PTAT. Q1 is one `pnp_05v5_W3p40L3p40` unit and Q2 is eight separate units of the same device, placed as a 3x3 common-centroid array with Q1 in the centre. The OTA of `bgr_ota` (next cell) holds VCTAT and VR1 equal through the mirror gate VG, so that V_T ln(8) stands across R1 and

    I_PTAT = V_T ln(8) / R1

flows in every mirror branch. A copy of I_PTAT through R_P = K R1 gives V_PTAT.

## Sizes

`walts size spec/tempsens.toml` writes the sizes into `xschem/bgr_core.sch` and `layout/bgr_core_sizes.tcl`.

| Part | Size |
|---|---|
| Q1, Q2 | 1 and 8 units of `pnp_05v5_W3p40L3p40`, each its own instance |
| R1 | 4 segments of `res_xhigh_po_0p69`, W = 0.69 um, L = 2.13 um, 26.87 kOhm at tt and 27 C |
| R_P | 46 segments of the same size, so K = 11.5 in steps of 0.25 |
| Resistor array | 50 segments and a dummy at each end, in two rows, R1 segments spread among the R_P segments |
| Mirror | six branches (VCTAT, VR1, ITA, ITB, VPTAT, IBIAS) of `pfet_01v8`, W = 4 um, L = 2 um, with a dummy at each end |
| Power-down pull-up | `pfet_01v8`, W = 1 um, L = 1 um, from VG to VDDI, on while PWRUP is low |

WALTS takes the R1 target from V_T ln(8) / I_PTAT at the table's temperature. The segment length comes from a straight-line fit of segment resistance against L (ngspice at the core current, tt, 27 C), and the R1 segment count is the least one for which one R_P segment moves K by 0.25 or less. The mirror width sets 2 I_D / g_m to 0.19 V at 2 uA, read from an ngspice sweep of the pfet at L = 2 um.

## Prediction check

`make predict` compares WALTS's predicted I_PTAT and V_CTAT with ngspice on the netlisted schematic at tt, 1.8 V and 27 C. The bench `benches/bgr_core.sp` closes the loop with a behavioural amplifier of gain 2000 from VR1 and VCTAT to VG, and holds ITA, ITB and IBIAS at 0.6 V. The check fails when I_PTAT differs by more than 10 % or V_CTAT by more than 10 mV. A factor of 2 in the current moves I_PTAT by 50 % and V_CTAT by V_T ln(2) = 17.9 mV, so both figures fail. The check also refuses a netlist whose R1 string or Q2 unit count differs from the sizes of the table.

| Figure | Predicted | Simulated | Difference |
|---|---|---|---|
| I_PTAT | 2.002 uA | 2.0232 uA | +1.06 % |
| V_CTAT | 0.69777 V | 0.69801 V | +0.23 mV |

These figures come from `make predict` in `.ci/run` on a clean clone on 2026-12-24. The simulated current is 1 % above the prediction. A separate ngspice run of one PNP unit at 2 uA beside one at 0.25 uA (tt, 27 C) gives a V_BE difference of 54.45 mV, 1.2 % above V_T ln(8) = 53.78 mV, which the prediction assumes. The same run puts the current gain at 14.4 and 13.6, which explains only 0.1 mV of it. In the bench run with extra prints, the amplifier leaves VR1 0.19 mV below VCTAT, so 54.26 mV stands across R1, and the ITA copy carries 0.2 % more current than R1.

## Extracted cell

The figures below come from `signoff run signoff/tempsens.toml` in the same `.ci/run`, with the bench `bgr_core` on the extracted netlist (`build/signoff/tempsens/spec/values.csv`). Mismatch was not simulated.

| Corner | I_PTAT -40 C (uA) | I_PTAT 27 C (uA) | I_PTAT 125 C (uA) | V_CTAT -40 C (V) | V_CTAT 27 C (V) | V_CTAT 125 C (V) |
|---|---|---|---|---|---|---|
| tt_1v8 | 1.571 | 2.023 | 2.701 | 0.8132 | 0.6980 | 0.5193 |
| tt_1v7 | 1.570 | 2.022 | 2.699 | 0.8132 | 0.6980 | 0.5193 |
| tt_1v9 | 1.573 | 2.025 | 2.705 | 0.8133 | 0.6980 | 0.5194 |
| ss_1v7 | 1.570 | 2.022 | 2.699 | 0.8136 | 0.6983 | 0.5196 |
| ss_1v9 | 1.573 | 2.025 | 2.705 | 0.8137 | 0.6984 | 0.5197 |
| ff_1v7 | 1.570 | 2.022 | 2.699 | 0.8128 | 0.6976 | 0.5190 |
| ff_1v9 | 1.573 | 2.025 | 2.705 | 0.8128 | 0.6977 | 0.5191 |
| ss_rclow_1v7 | 1.844 | 2.376 | 3.174 | 0.8135 | 0.6981 | 0.5193 |
| ff_rchigh_1v9 | 1.369 | 1.762 | 2.353 | 0.8129 | 0.6978 | 0.5193 |

The ratio of I_PTAT at 125 C to I_PTAT at -40 C is 1.72 at tt_1v8, against 398.15 K / 233.15 K = 1.71 for an ideal PTAT current, because `res_xhigh_po` is nearly flat over temperature. The resistor corners move I_PTAT by +17 % and -13 %, and the transistor corners and the supply move it by less than 0.2 %. V_CTAT hardly moves with the corner, because it is one PNP V_BE.

## Layout

`layout/bgr_core.tcl` draws the cell with the kit's device generators from the sizes file and writes `build/layout/bgr_core.gds`. The PNP array sits inside a closed p+ tap ring on VSS, and the resistor array inside its own tap ring, joined to the first on metal1. The mirror sits in one n-well whose tap is the VDDI line. Every port is labelled on metal1 or metal2 in the top cell. The cell measures 1411 um2.

`layout/check_guard_ring.py` (KLayout) fails unless the PNP array is enclosed by a closed p+ tap ring connected to the net labelled VSS. `make guard-ring` runs it on the built layout.
