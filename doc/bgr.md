# bgr

`bgr` is the whole bandgap. It holds `bgr_core`, the `bgr_ota` that closes its loop, the power-down header that feeds VDD_INT (VDDI) from VDD_1V8, the PWRUP inverter and pull-downs that define every node in power-down, and the start-up circuit. While PWRUP is high the header passes the supply to VDDI with a few millivolts of drop, the OTA holds VR1 at VCTAT, and the core delivers I_PTAT, V_CTAT, V_PTAT and the two timing currents. While PWRUP is low the header is off, VDDI and VG are pulled to VSS, and the cell draws only leakage.

The figures on this page come from the `signoff run signoff/tempsens.toml` of the `.ci/run` of commit 0de4a54 on a clean clone (the run called "sign-off run" below), which printed the same bgr figures as a run on the working tree of commit 733987b, and from the runs that each section names.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | VDD_1V8, the source and n-well of the header and of the PWRUP inverter |
| VSS | ground | ground and substrate |
| PWRUP | input | high to run, low for power-down, on the VDD_1V8 level |
| VDDI | output | VDD_INT behind the header, the supply of the core, the OTA and the cells that follow |
| VG | inout | mirror gate of `bgr_core`, with the power-down pull-down and the start-up pull on it |
| OTAOUT | output | OTA output; the level above joins it to VG |
| VCTAT, VR1 | output | emitter of Q1 and top of R1, the OTA inputs |
| VPTAT | output | top of R_P, the V_PTAT reference |
| ITA, ITB | output | timing currents |

OTAOUT and VG are two ports of one net that the level above joins by metal. The cell keeps them apart so that its testbench can break the loop there with a probe and measure the loop gain on the extracted layout, where no element can be put inside the cell.

## Circuit

| Device | Kind | Size (one finger) | Fingers | Role |
|---|---|---|---|---|
| XCORE | `bgr_core` | | | PNP pair, R1, R_P and the PMOS mirror (`doc/bgr_core.md`) |
| XOTA | `bgr_ota` | | | two-stage Miller OTA on VR1 and VCTAT (`doc/bgr_ota.md`) |
| MH | `pfet_01v8` | 5 / 1 um | 8 | header from VDD to VDDI, gate on PWRUPB |
| MIP, MIN | `pfet_01v8`, `nfet_01v8` | 1 / 1 um | 1 each | PWRUP inverter on VDD, output PWRUPB |
| MNV, MNG | `nfet_01v8` | 1 / 1 um | 1 each | pull VDDI and VG to VSS while PWRUPB is high |
| MW | `pfet_01v8` | 0.55 / 20 um | 3 in series | start-up pull-up of the gate SUB, gates on VSS |
| MS | `nfet_01v8` | 4.75 / 4 um | 1 | copy of the OTA bias diode, pulls SUB down once the core runs |
| MSU | `nfet_01v8` | 0.42 / 10 um | 1 | start-up pull on VG, gate on SUB |

No device of minimum length sits between VDD and VSS in power-down. The header and the inverter are 1 um long, and every other device sits behind the header on VDDI, which MNV holds at 0 V. The header and MIP share the only n-well on VDD, and the start-up pull-up has its own n-well on VDDI.

### Power-down

With PWRUP low, PWRUPB rises to VDD, the header turns off, and MNV and MNG pull VDDI and VG to VSS. The core's own pull-up on VG and the OTA's power-down switches work only while VDDI is up, so before this change VG floated once VDDI had collapsed (design review R16). Now every node of the core and the OTA sits at 0 V, either driven or between devices that are all off at 0 V, and the mirror can neither leak nor wake in an odd state.

On wake the header lifts VDDI within a few tens of nanoseconds. VG follows VDDI through the mirror's gate capacitance and the loop lands in its zero-current state, so every wake goes through the start-up. The start-up times below therefore also cover the wake that the hub makes every sample.

### Start-up

The core has a zero-current state as well as its working point, and the OTA takes its bias from the core, so in that state nothing in the loop can leave it. The start-up senses the core current through MS, a copy of the OTA's bias diode. While the core is off, MS carries nothing and the weak chain MW pulls SUB up, so MSU pulls current out of VG and turns the mirror on. Once the IBIAS branch carries more than the chain's current, MS pulls SUB down to about 10 mV and MSU is off. At the working point the start-up draws only the chain's current, at most 318 nA (ff, -40 C, 1.9 V).

MSU is 10 um long on purpose. A 1/1 um pull took VG to 0 V, the surge drove the OTA to the rail, and the loop overshot back into the zero-current state and cycled without settling. The long pull lets the loop come up while the OTA, biased by the rising core current, takes over.

## Sizing

`make size` runs `walts size spec/tempsens.toml --cell bgr` after the OTA is sized. It reads the extracted `bgr_core` from `build/extracted/bgr_core.spice` and the netlisted `bgr_ota` from `build/xschem/bgr_ota.spice`. It writes `xschem/bgr.sch`, `xschem/bgr.sym` and `layout/bgr_sizes.tcl`, and its summary into `build/walts/size/bgr.md`. The `[bgr]` table of `spec/tempsens.toml` holds the budget's active current, the header drop and the device sizes.

- The header is sized for 50 mV of drop at 73 uA, the budget's active current at `ss_rclow_1v7` and 125 C with the comparators' bias diodes counted (design review R24), at ss, 125 C and the lowest ss supply (1.7 V). One 5/1 um finger carries 10.33 uA at 50 mV there, so WALTS takes 8 fingers and predicts 44.2 mV. A pytest runs the 8 fingers at 73 uA in ngspice and holds the drop within 10 % of the prediction.
- The start-up pull-up is the fewest L = 20 um devices in series whose highest current, over every locked corner at -40, 27 and 125 C, the least copy current beats by the table's release margin of 2. The least copy current is half the IBIAS branch at the lowest I_PTAT of the locked corners (685 nA, `ff_rchigh_1v9`, -40 C), from the core sweep of the extracted `bgr_core`. Three devices carry at most 318 nA (ff, -40 C, 1.9 V), a margin of 2.15, and two would carry 480 nA.
- W = 0.42 um at L = 20 um has no valid ss model of `pfet_01v8` (its pclm turns negative), so the chain is 0.55 um wide, and the table refuses narrower.

## Layout

`layout/bgr.tcl` places `bgr_core` and `bgr_ota` as subcells side by side and draws the new devices in a strip above the core: the start-up chain in its VDDI well, MIP and the eight header fingers in the VDD well, and the NMOS devices over a VSS tap. Six metal2 columns between the two cells join PWRUP, IBIAS, VCTAT, VR1, VDDI and VSS, and a metal3 channel under the strip carries VG, VSS, SUB, PWRUPB, IBIAS and PWRUP. Each subcell port is found from its label in the loaded subcell, so a resized subcell routes without edits. The cell is 271.2 by 57.5 um (15,597 um2), and it is clean in DRC, LVS (290 devices, 11 ports) and extraction in the sign-off run.

## Testbenches

`benches/bgr.sp` closes the loop with a 0 V probe from OTAOUT to VG and runs, in order:

- the working point, with I_PTAT from ITA held at 0.6 V, V_CTAT, V_PTAT, VR1 - VCTAT, the header drop, the cell's current and the start-up gate SUB;
- the loop gain by combined injection at the probe: a voltage run gives Tv = -v(OTAOUT)/v(VG), a current run gives Ti, the ratio of the current into the OTA side to that into the core side, and T = (Tv Ti - 1)/(Tv + Ti + 2) is Middlebrook's loop gain with both sides loaded. The margins of Tv and Ti alone are printed beside that of T. At tt_1v8 and 27 C on the extracted cell T has 64.59 degrees, Tv alone 73.23 degrees and Ti alone 79.59 degrees, so voltage injection alone reads this loop 8.65 degrees high, and 7.5 to 9.3 degrees high over the locked corners and temperatures, in the sign-off of the `.ci/run` of commit d428743 (design review R25). A pytest runs these lines on a toy loop with a 100 kOhm driver into a 1 MOhm, 1 pF load and a pole in the amplifier, and holds the DC gain within 0.01 dB and each of the three margins within 0.5 degrees of its hand formula from the two-port admittances, where voltage injection alone reads the gain 0.83 dB high;
- the ideal law f ~ I_T/(V_CTAT + V_PTAT) at the nine law temperatures, each an operating point walked out from the working point at the deck's temperature over a grid of steps of at most 15 C, with nodesets at the neighbour's solution;
- the power-down point, with PWRUP, ITA and ITB at 0 V and gmin at 1e-15. A pytest holds the off header at ff, 125 C and 1.9 V against the same run at gmin 1e-18 (design review R7).

`benches/bgr_startup.sp` runs two transients from a state where every node is at 0 V. In the first the supply ramps from 0 to VDD in 1 us with PWRUP tied to it, as a supply ramp with PWRUP held high leaves the core. In the second the supply is up and PWRUP rises in 10 ns after a power-down. Each start time runs from PWRUP crossing half the supply to the last time that the ITA current lies outside 0.1 % of its final value, which comes from an operating point. A run that never settles, or whose final value is the zero-current root, gives the whole window of 30 us. Gear integration is used, because trapezoidal steps left a 0.4 % ripple on the ITA current.

The operating points of the closed loop were the hard part of these benches. The loop has a false root at low current, where the start-up and the OTA balance, and Newton steps can reach roots far outside the rails, where the voltage coefficient of the resistor models turns a segment negative (VR1 at -40 kV on the extracted cell). The nodesets on VG, VCTAT, VR1, VPTAT, VDDI, IBIAS, the OTA's X and the start-up gate, the walk in steps of 15 C, and a second solve from halfway to the neighbour for a point outside the rails give every operating point of the sign-off run, the card check and the crossings below without a transient fallback. The second solve was needed at one point, -15 C at tt_1v7, in three runs of the sign-off. Clamp diodes on the ports, as the `bgr_core` bench uses on its amplifier, spoiled the power-down point at gmin 1e-15 and were dropped.

## Results

| Row | Kind | Limit | Worst over 9 corners at -40, 27 and 125 C | Where |
|---|---|---|---|---|
| `bgr_phase_margin` | binding | at least 45 deg | 61.2 deg | `ss_rclow_1v7`, -40 C |
| `bgr_startup` | binding | at most 20 us | 14.38 us | `ss_1v7`, 125 C |
| `bgr_wake` | binding | at most 20 us | 14.04 us | `ss_1v7`, 125 C |
| `bgr_iptat` | binding | 1 to 4 uA | 1.371 to 3.187 uA | `ff_rchigh_1v9` -40 C, `ss_rclow_1v7` 125 C |
| `bgr_vctat` | binding | 0.4 to 0.9 V | 0.519 to 0.814 V | |
| `bgr_vptat` | binding | at most 0.95 V | 0.760 V | `ff_1v9`, 125 C |
| `bgr_loop_offset` | binding | -5 to 5 mV | -0.002 to 0.032 mV | |
| `bgr_startup_release` | binding | at most 0.1 V | 0.021 V | `ff_rchigh_1v9`, -40 C |
| `bgr_pd_current` | binding | at most 0.4 nA | 0.354 nA | `ff_1v9`, 125 C |
| `bgr_law` | binding | at most 2 C | 1.33 C | `ff_1v9` |
| `bgr_vptat_max` | binding | at most 0.95 V | 0.760 V | `ff_1v9` |

- The loop gain at DC is 67.1 to 72.9 dB and its unity-gain frequency 175 to 243 kHz over the locked corners in the sign-off run, and the unity-gain frequency 156 to 274 kHz at the crossings below.
- The closed-loop law agrees with the `bgr_core` bench's law, whose loop is closed by an ideal amplifier, within 0.02 C at every case of `make card` in both views.
- The power-down current is 0.7 to 4 pA at -40 and 27 C and 0.34 to 0.35 nA at 125 C at every corner. At 125 C it is the reverse current of the header's drain junctions, which sit at 0 V in the VDD well, and it hardly moves with process or supply. The row holds it to 0.4 nA, the `bgr` share of the sensor's 0.5 nA leakage budget, which leaves 0.1 nA for the PWRUP stage and the output pull-down. The header's well diode is not in the extracted netlist and comes with the `power` bench, so the sensor's budget is tight at 125 C.
- The prediction check (`make predict`) runs `benches/bgr.sp` on the netlisted `bgr` at tt, 1.8 V and 27 C and holds the closed-loop I_PTAT within 10 % of WALTS's prediction: 2.0283 uA against 2.002 uA (+1.31 %) in the `.ci/run` of commit 0de4a54.
- The sign-off run took 1223 s of CPU time (272 s elapsed on 8 cores), against 569 s before `bgr` landed. The `bgr` and `bgr_startup` benches and the fault `no_startup` are the only additions to the run, and their shares were not measured apart.

### Fault

The fault `no_startup` (`tests/faults/no_startup.patch`) removes the start-up devices from the schematic writer and the layout generator. On that copy the core stays at zero current after the supply ramp and after the wake, and `bgr_startup` prints the whole window of 30.5 us (`startup_us`) at every temperature at tt_1v8, against 7.5 to 11.9 us with the start-up. The sign-off run catches it in its `faults` check.

## Crossings

The sign-off runs the two benches at the locked corners in the flat view only. `make crossings` (`walts crossings`) runs them once more on the extracted `bgr` at the crossings that the specification's ranges allow, in the flat and in the card view. It is not part of `make test`.

| Case | Transistors | Passives (R and C) | Supply | Temperatures |
|---|---|---|---|---|
| ss_1v7 | ss | typical | 1.7 V | -40 C |
| ff_1v7 | ff | typical | 1.7 V | 125 C |
| sf_1v7, fs_1v7 | sf, fs | typical | 1.7 V | -40 C |
| ss_rclow_1v7 | ss | low | 1.7 V | -40 and 125 C |
| ff_rchigh_1v9 | ff | high | 1.9 V | -40 and 125 C |
| ss_rchigh_1v7 | ss | high | 1.7 V | -40 and 125 C |
| ff_rclow_1v9 | ff | low | 1.9 V | -40 and 125 C |

The locked table holds neither sf and fs nor the last two pairings. Each case runs both benches at its own temperature and supply, and the law sweep of `bgr.sp` sets its own temperatures. Every figure is judged against the `bgr_` rows of `signoff/tempsens.toml`, and a run that ngspice fails, or that prints no value for a figure, fails its row. The table is from `make crossings WORKERS=8` on the working tree of commit e7d086d, on the extracted `bgr` that `signoff extract` wrote to build/extracted/bgr.spice; its 48 ngspice runs took 1274 s of CPU time. The runs on a clean clone of commit b5d76ab (799 s) and on the working tree of commit 733987b (821 s) printed the same figures, with `bgr_law` still a stretch row.

| case | view | vdd | temp | iptat_ua | vctat_v | vptat_v | vr1_vctat_mv | phase_margin_deg | loop_ugf_hz | startup_us | wake_us | ipd_na | law_err2pt_c | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_1v7 | flat | 1.7 | -40 | 1.576 | 0.8138 | 0.4101 | -0.000 | 63.0 | 1.97e+05 | 8.63 | 8.27 | 0.001 | 1.00 | pass |
| ss_1v7 | card | 1.7 | -40 | 1.455 | 0.8141 | 0.4010 | -0.003 | 63.6 | 1.79e+05 | 9.56 | 9.20 | 0.000 | 1.54 | pass |
| ff_1v7 | flat | 1.7 | 125 | 2.709 | 0.5191 | 0.7597 | 0.016 | 66.7 | 2.06e+05 | 12.22 | 11.89 | 0.352 | 1.33 | pass |
| ff_1v7 | card | 1.7 | 125 | 3.097 | 0.5181 | 0.8245 | 0.018 | 65.3 | 2.34e+05 | 11.55 | 11.21 | 0.351 | 1.48 | pass |
| sf_1v7 | flat | 1.7 | -40 | 1.574 | 0.8111 | 0.4145 | -0.009 | 62.9 | 1.98e+05 | 9.23 | 8.86 | 0.001 | 1.16 | pass |
| sf_1v7 | card | 1.7 | -40 | 1.455 | 0.8117 | 0.4011 | -0.008 | 63.9 | 1.86e+05 | 9.34 | 9.01 | 0.000 | 1.50 | pass |
| fs_1v7 | flat | 1.7 | -40 | 1.576 | 0.8142 | 0.4152 | 0.004 | 63.0 | 2.02e+05 | 8.43 | 8.06 | 0.001 | 1.12 | pass |
| fs_1v7 | card | 1.7 | -40 | 1.456 | 0.8117 | 0.4012 | 0.005 | 61.3 | 1.96e+05 | 8.05 | 7.71 | 0.001 | 1.50 | pass |
| ss_rclow_1v7 | flat | 1.7 | -40 | 1.852 | 0.8136 | 0.4129 | -0.002 | 61.2 | 2.38e+05 | 7.14 | 6.78 | 0.001 | 1.03 | pass |
| ss_rclow_1v7 | card | 1.7 | -40 | 1.520 | 0.8150 | 0.3442 | -0.003 | 61.2 | 2.07e+05 | 8.48 | 8.10 | 0.000 | 1.85 | pass |
| ss_rclow_1v7 | flat | 1.7 | 125 | 3.187 | 0.5194 | 0.7472 | 0.024 | 64.8 | 2.37e+05 | 12.42 | 12.11 | 0.344 | 1.03 | pass |
| ss_rclow_1v7 | card | 1.7 | 125 | 3.255 | 0.5325 | 0.7237 | 0.017 | 65.7 | 2.31e+05 | 14.74 | 14.39 | 0.347 | 1.85 | pass |
| ff_rchigh_1v9 | flat | 1.9 | -40 | 1.371 | 0.8130 | 0.4160 | 0.013 | 65.3 | 1.75e+05 | 7.81 | 7.45 | 0.003 | 1.19 | pass |
| ff_rchigh_1v9 | card | 1.9 | -40 | 1.396 | 0.8079 | 0.4531 | 0.014 | 64.8 | 1.83e+05 | 9.69 | 9.33 | 0.004 | 1.78 | pass |
| ff_rchigh_1v9 | flat | 1.9 | 125 | 2.356 | 0.5193 | 0.7520 | 0.026 | 69.0 | 1.75e+05 | 11.20 | 10.89 | 0.354 | 1.19 | pass |
| ff_rchigh_1v9 | card | 1.9 | 125 | 2.953 | 0.5164 | 0.9159 | 0.028 | 67.8 | 2.07e+05 | 10.51 | 10.19 | 0.355 | 1.78 | pass |
| ss_rchigh_1v7 | flat | 1.7 | -40 | 1.372 | 0.8139 | 0.4062 | 0.001 | 64.6 | 1.66e+05 | 10.88 | 10.52 | 0.001 | 0.94 | pass |
| ss_rchigh_1v7 | card | 1.7 | -40 | 1.396 | 0.8133 | 0.4531 | -0.002 | 65.5 | 1.56e+05 | 11.14 | 10.78 | 0.000 | 1.79 | pass |
| ss_rchigh_1v7 | flat | 1.7 | 125 | 2.357 | 0.5198 | 0.7339 | 0.021 | 68.6 | 1.66e+05 | 16.01 | 15.70 | 0.344 | 0.94 | pass |
| ss_rchigh_1v7 | card | 1.7 | 125 | 2.952 | 0.5290 | 0.9150 | 0.017 | 69.5 | 1.75e+05 | 17.88 | 17.55 | 0.347 | 1.79 | pass |
| ff_rclow_1v9 | flat | 1.9 | -40 | 1.851 | 0.8127 | 0.4230 | 0.011 | 61.7 | 2.52e+05 | 5.84 | 5.49 | 0.003 | 1.41 | pass |
| ff_rclow_1v9 | card | 1.9 | -40 | 1.520 | 0.8096 | 0.3442 | 0.013 | 59.6 | 2.42e+05 | 7.32 | 6.96 | 0.004 | 2.02 | MISS: bgr_law (binding) 2.0202 C > 2 |
| ff_rclow_1v9 | flat | 1.9 | 125 | 3.187 | 0.5188 | 0.7657 | 0.027 | 65.1 | 2.51e+05 | 8.92 | 8.61 | 0.354 | 1.41 | pass |
| ff_rclow_1v9 | card | 1.9 | 125 | 3.257 | 0.5199 | 0.7242 | 0.028 | 63.2 | 2.74e+05 | 8.47 | 8.16 | 0.355 | 2.02 | MISS: bgr_law (binding) 2.0212 C > 2 |

- The loop starts everywhere, and the only row missed is `bgr_law` below. The worst phase margin is 59.6 degrees (ff_rclow_1v9, card, -40 C), and the longest start 17.88 us after the supply ramp and 17.55 us on wake (ss_rchigh_1v7, card, 125 C), 2.1 us inside the row. Start-up grows with temperature and with high passives, where I_PTAT is lowest for the pull-up that the start-up must beat.
- The law in the card view at ff_rclow_1v9 reads 2.02 C, just past the 2.0 C of the row `bgr_law`, where the flat view of the same case reads 1.41 C. The row is binding at the locked corners, where the sign-off judges it in the flat view and `make card` in the card view (1.96 C at worst, ll and lh). This crossing is in neither the locked table nor the card check's cases, so `make crossings` fails on it and it stays listed here as a miss.
- V_PTAT reaches 0.916 V (ff_rchigh_1v9, card, 125 C) against 0.95 V. At -40 C it falls to 0.344 V in the card view at low passives, below the 0.45 V bottom of the comparator's reference range that the `cmp` issue names, so the comparator headroom check must take it.
- A first run of this study on the benches of commit 93f44e0 fell back on transient operating points and false roots in the card view, and one run (sf_1v7, flat, -40 C) failed on a singular-matrix warning that names two nodes, which WALTS's ngspice rule now lets pass as it does the one-node form. The law walk and the nodesets above came from those runs.
