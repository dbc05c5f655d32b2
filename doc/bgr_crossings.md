# bgr crossings

The sign-off runs the `bgr` and `bgr_startup` benches at the locked corners in the kit's combined (flat) models only. The specification's ranges of process, passives, supply and temperature allow more crossings than that table holds, and the flat models drop the temperature coefficient of `res_xhigh_po`. So we run both benches once at the crossings below, in the flat view and in the card view (`libs.tech/ngspice`), on the extracted `bgr`.

| Case | Transistors | Passives (R and C) | Supply | Temperatures |
|---|---|---|---|---|
| ss_1v7 | ss | typical | 1.7 V | -40 C |
| ff_1v7 | ff | typical | 1.7 V | 125 C |
| sf_1v7 | sf | typical | 1.7 V | -40 C |
| fs_1v7 | fs | typical | 1.7 V | -40 C |
| ss_rclow_1v7 | ss | low | 1.7 V | -40 and 125 C |
| ff_rchigh_1v9 | ff | high | 1.9 V | -40 and 125 C |
| ss_rchigh_1v7 | ss | high | 1.7 V | -40 and 125 C |
| ff_rclow_1v9 | ff | low | 1.9 V | -40 and 125 C |

The locked table holds neither sf and fs nor the last two pairings. Each case runs both benches at its own temperature and supply, except the law sweep of `bgr.sp`, which sets its own temperatures, so `law_err2pt_c` of a corner is the same at -40 and at 125 C.

## Run

The study is `make crossings WORKERS=4`, which runs `walts crossings --netlist build/extracted/bgr.spice --workers 4`. The netlist is the extracted `bgr` that `signoff extract signoff/tempsens.toml bgr` wrote from the layout of commit 97c1d71, and the benches and rows are those of commit 93f44e0. The 48 ngspice runs took 1448 s of CPU time, about 6 min on four workers while other runs shared the machine. An earlier run of the same netlist and benches on a quieter machine took 1050 s and printed the same figures.

Every row is judged against the `[[spec]]` rows of `signoff/tempsens.toml` whose names start with `bgr_` and whose figures come from these two benches. The binding rows are a phase margin of at least 45 degrees and `startup_us` and `wake_us` of at most 20 us. A run that ngspice fails, or that prints no value for a figure, fails its row. The figures that a failed run still printed are shown.

## Results

| case | view | vdd | temp | iptat_ua | vctat_v | vptat_v | vr1_vctat_mv | phase_margin_deg | loop_ugf_hz | startup_us | wake_us | ipd_na | law_err2pt_c | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_1v7 | flat | 1.7 | -40 | 1.576 | 0.8138 | 0.4101 | -0.000 | 63.0 | 1.97e+05 | 8.63 | 8.27 | 0.001 | 1.00 | pass |
| ss_1v7 | card | 1.7 | -40 | 1.455 | 0.8141 | 0.4010 | -0.003 | 63.6 | 1.79e+05 | 9.56 | 9.20 | 0.000 | 1.54 | pass |
| ff_1v7 | flat | 1.7 | 125 | 2.709 | 0.5191 | 0.7597 | 0.016 | 66.7 | 2.06e+05 | 12.22 | 11.89 | 0.352 | 1.33 | MISS: bgr_pd_current (stretch) 0.35164 nA > 0.25 |
| ff_1v7 | card | 1.7 | 125 | 3.097 | 0.5181 | 0.8245 | 0.018 | 65.3 | 2.34e+05 | 11.55 | 11.21 | 0.351 | 1.48 | MISS: bgr_pd_current (stretch) 0.35103 nA > 0.25 |
| sf_1v7 | flat | 1.7 | -40 | 1.574 | 0.8111 | 0.4145 | -0.009 | 62.9 | 1.98e+05 | 9.24 | 8.86 | 0.001 | 1.16 | FAIL: bgr: ngspice reported a failure: Warning: singular matrix:  check nodes xdut.net_47_41_1_2 and q.xdut.x242.qsky130_fd_pr__pnp_05v5_w3p40l3p40#emitter |
| sf_1v7 | card | 1.7 | -40 | 1.455 | 0.8117 | 0.4011 | -0.008 | 63.9 | 1.86e+05 | 9.34 | 9.01 | 0.000 | 1.50 | pass |
| fs_1v7 | flat | 1.7 | -40 | 1.576 | 0.8142 | 0.4152 | 0.004 | 63.0 | 2.02e+05 | 8.43 | 8.06 | 0.001 | 1.12 | pass |
| fs_1v7 | card | 1.7 | -40 | 1.456 | 0.8117 | 0.4012 | 0.005 | 61.3 | 1.96e+05 | 8.05 | 7.71 | 0.001 | 1.50 | pass |
| ss_rclow_1v7 | flat | 1.7 | -40 | 1.852 | 0.8136 | 0.4129 | -0.002 | 61.2 | 2.38e+05 | 7.14 | 6.78 | 0.001 | 1.03 | pass |
| ss_rclow_1v7 | card | 1.7 | -40 | 1.520 | 0.8150 | 0.3442 | -0.003 | 61.2 | 2.07e+05 | 8.48 | 8.11 | 0.000 | 1.85 | pass |
| ss_rclow_1v7 | flat | 1.7 | 125 | 3.187 | 0.5194 | 0.7472 | 0.024 | 64.8 | 2.37e+05 | 12.42 | 12.11 | 0.344 | 1.03 | MISS: bgr_pd_current (stretch) 0.34449 nA > 0.25 |
| ss_rclow_1v7 | card | 1.7 | 125 | 3.255 | 0.5325 | 0.7237 | 0.017 | 65.7 | 2.31e+05 | 14.74 | 14.41 | 0.347 | 1.85 | MISS: bgr_pd_current (stretch) 0.34652 nA > 0.25 |
| ff_rchigh_1v9 | flat | 1.9 | -40 | 1.371 | 0.8130 | 0.4160 | 0.013 | 65.3 | 1.75e+05 | 7.81 | 7.45 | 0.003 | 1.19 | pass |
| ff_rchigh_1v9 | card | 1.9 | -40 | 1.396 | 0.8079 | 0.4531 | 0.014 | 64.8 | 1.83e+05 | 9.69 | 9.33 | 0.004 | 1.78 | pass |
| ff_rchigh_1v9 | flat | 1.9 | 125 | 2.356 | 0.5193 | 0.7520 | 0.026 | 69.0 | 1.75e+05 | 11.20 | 10.89 | 0.354 | 1.19 | MISS: bgr_pd_current (stretch) 0.35428 nA > 0.25 |
| ff_rchigh_1v9 | card | 1.9 | 125 | 2.953 | 0.5164 | 0.9159 | 0.028 | 67.8 | 2.07e+05 | 10.49 | 10.19 | 0.355 | 1.78 | MISS: bgr_pd_current (stretch) 0.35469 nA > 0.25 |
| ss_rchigh_1v7 | flat | 1.7 | -40 | 1.372 | 0.8139 | 0.4062 | 0.001 | 64.6 | 1.66e+05 | 10.88 | 10.52 | 0.001 | 0.94 | pass |
| ss_rchigh_1v7 | card | 1.7 | -40 | 1.396 | 0.8133 | 0.4531 | -0.002 | 65.5 | 1.56e+05 | 11.14 | 10.78 | 0.000 | 1.79 | pass |
| ss_rchigh_1v7 | flat | 1.7 | 125 | 2.357 | 0.5198 | 0.7339 | 0.021 | 68.6 | 1.66e+05 | 16.01 | 15.69 | 0.344 | 0.94 | MISS: bgr_pd_current (stretch) 0.34449 nA > 0.25 |
| ss_rchigh_1v7 | card | 1.7 | 125 | 2.952 | 0.5290 | 0.9150 | 0.017 | 69.5 | 1.75e+05 | 17.88 | 17.55 | 0.347 | 1.79 | MISS: bgr_pd_current (stretch) 0.34652 nA > 0.25 |
| ff_rclow_1v9 | flat | 1.9 | -40 | 1.851 | 0.8127 | 0.4230 | 0.011 | 61.7 | 2.52e+05 | 5.84 | 5.49 | 0.003 | 1.41 | pass |
| ff_rclow_1v9 | card | 1.9 | -40 | 1.520 | 0.8096 | 0.3442 | 0.013 | 59.6 | 2.42e+05 | 7.32 | 6.96 | 0.004 | 2.02 | MISS: bgr_law (stretch) 2.0204 C > 2 |
| ff_rclow_1v9 | flat | 1.9 | 125 | 3.187 | 0.5188 | 0.7657 | 0.027 | 65.1 | 2.51e+05 | 8.91 | 8.61 | 0.354 | 1.41 | MISS: bgr_pd_current (stretch) 0.35428 nA > 0.25 |
| ff_rclow_1v9 | card | 1.9 | 125 | 3.257 | 0.5199 | 0.7242 | 0.028 | 63.2 | 2.74e+05 | 8.46 | 8.17 | 0.355 | 2.02 | MISS: bgr_pd_current (stretch) 0.35469 nA > 0.25; bgr_law (stretch) 2.0204 C > 2 |

## Misses

- **Power-down current at 125 C.** Every 125 C row draws 0.344 to 0.355 nA with PWRUP low, above the 0.25 nA of the stretch row `bgr_pd_current`. At -40 C it is at most 4 pA. The figure hardly moves with process, passives, supply or view, so it is set by leakage at 125 C and not by the crossing.
- **Law error at ff_rclow_1v9 in the card view.** The two-point error is 2.02 C, just past the 2.0 C of the stretch row `bgr_law`. The flat view of the same corner gives 1.41 C. The card view is 0.15 to 0.85 C worse than the flat view at every corner here, because it applies tc1 and tc2 of `res_xhigh_po`, and this corner has the largest error in both views. Neither the sign-off nor the locked table covers this case.
- **sf_1v7, flat, -40 C fails as a run.** During the gmin stepping of one operating point ngspice printed `Warning: singular matrix:  check nodes xdut.net_47_41_1_2 and q.xdut.x242...#emitter`. The failure rule of `walts.ngspice` passes this warning only in its one-node form (`check node X`), so the run counts as failed. Its figures agree with the neighbouring cases, and the same case passed on the netlisted schematic with a law error of 1.16 C, the value printed here. We left the rule as it is.

No binding row is missed. The worst phase margin is 59.6 degrees (ff_rclow_1v9, card, -40 C), and the worst flat one is 61.2 degrees (ss_rclow_1v7, -40 C). The longest start is 17.88 us from the supply ramp and 17.55 us on wake (ss_rchigh_1v7, card, 125 C), 2.1 us inside the 20 us row. Start-up grows with temperature and with high passives. The highest V_PTAT at a case temperature is 0.916 V (ff_rchigh_1v9, card, 125 C), against 0.95 V.

## Netlisted schematic

We first ran the study on `build/xschem/bgr.spice`. Its operating points agree with the extracted netlist's to every printed digit, the extracted phase margins are 0.2 to 0.5 degrees lower, and the extracted start times differ from the schematic's by -0.5 to +1.9 us. The card view's law sweep fell back to a transient operating point at ss_1v7, ff_1v7, ss_rclow_1v7 and ss_rchigh_1v7 and landed on a false root at one temperature, which gave law errors of 64 to 263 C. At ss_rclow_1v7, card, 85 C on the schematic, the active operating point of `bgr.sp` reads 0.513 uA with VR1 - VCTAT = -34.9 mV and a loop phase at DC of 180 degrees against the working point's 0, so the feedback there is positive and the loop cannot hold that state, and the final-value operating point of `bgr_startup.sp` lands at 2.3 pA, so neither start time is printed. The extracted netlist gives 2.796 uA and a 12.9 us start at that point. We read these as false roots of the operating-point solve and not as a start-up fault. The failure rule of `walts.ngspice` fails such a run on its `Transient op started` note, so it cannot pass unseen.
